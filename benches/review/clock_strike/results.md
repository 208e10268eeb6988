| deck | condition | corner | struck node | polarity | charge | node extreme (V) | past VDD/2 (ps) | master nodes crossed | master at 5 ns | slave at 5 ns | outcome |
|---|---|---|---|---|---|---|---|---|---|---|---|
| shared_clock.cir | hold0_d1 | tt | none | - | 100 fC | - | 0 | 0 | 0 | 0 | recovers |
| shared_clock.cir | hold0_d1 | tt | clkn | charged | 100 fC | 2.13 | 484 | 4 | 1 | 1 | UPSET: master 1, slave 1 |
| shared_clock.cir | hold0_d1 | tt | clkp | discharged | 100 fC | -0.93 | 446 | 4 | 1 | 1 | UPSET: master 1, slave 1 |
| shared_clock.cir | hold1_d0 | tt | none | - | 100 fC | - | 0 | 0 | 1 | 1 | recovers |
| shared_clock.cir | hold1_d0 | tt | clkn | charged | 100 fC | 2.13 | 484 | 4 | 0 | 0 | UPSET: master 0, slave 0 |
| shared_clock.cir | hold1_d0 | tt | clkp | discharged | 100 fC | -0.93 | 446 | 4 | 0 | 0 | UPSET: master 0, slave 0 |
| shared_clock.cir | slave_clk_low | tt | clkn | discharged | 100 fC | -0.93 | 462 | 0 | 1 | 1 | UPSET: slave 1 |
| shared_clock.cir | slave_clk_low | tt | clkp | charged | 100 fC | 2.13 | 474 | 0 | 1 | 1 | UPSET: slave 1 |
| shared_clock.cir | hold0_d1 | ss | none | - | 100 fC | - | 0 | 0 | 0 | 0 | recovers |
| shared_clock.cir | hold0_d1 | ss | clkn | charged | 100 fC | 1.91 | 686 | 4 | 1 | 1 | UPSET: master 1, slave 1 |
| shared_clock.cir | hold0_d1 | ss | clkp | discharged | 100 fC | -0.80 | 612 | 4 | 1 | 1 | UPSET: master 1, slave 1 |
| shared_clock.cir | hold1_d0 | ss | none | - | 100 fC | - | 0 | 0 | 1 | 1 | recovers |
| shared_clock.cir | hold1_d0 | ss | clkn | charged | 100 fC | 1.91 | 686 | 4 | 0 | 0 | UPSET: master 0, slave 0 |
| shared_clock.cir | hold1_d0 | ss | clkp | discharged | 100 fC | -0.80 | 612 | 4 | 0 | 0 | UPSET: master 0, slave 0 |
| shared_clock.cir | slave_clk_low | ss | clkn | discharged | 100 fC | -0.80 | 632 | 0 | 1 | 1 | UPSET: slave 1 |
| shared_clock.cir | slave_clk_low | ss | clkp | charged | 100 fC | 1.91 | 666 | 0 | 1 | 1 | UPSET: slave 1 |
| shared_clock.cir | hold0_d1 | ff | none | - | 100 fC | - | 0 | 0 | 0 | 0 | recovers |
| shared_clock.cir | hold0_d1 | ff | clkn | charged | 100 fC | 2.00 | 328 | 4 | 1 | 1 | UPSET: master 1, slave 1 |
| shared_clock.cir | hold0_d1 | ff | clkp | discharged | 100 fC | -0.66 | 284 | 4 | 1 | 1 | UPSET: master 1, slave 1 |
| shared_clock.cir | hold1_d0 | ff | none | - | 100 fC | - | 0 | 0 | 1 | 1 | recovers |
| shared_clock.cir | hold1_d0 | ff | clkn | charged | 100 fC | 2.00 | 328 | 4 | 0 | 0 | UPSET: master 0, slave 0 |
| shared_clock.cir | hold1_d0 | ff | clkp | discharged | 100 fC | -0.66 | 284 | 4 | 0 | 0 | UPSET: master 0, slave 0 |
| shared_clock.cir | slave_clk_low | ff | clkn | discharged | 100 fC | -0.57 | 292 | 0 | 1 | 1 | UPSET: slave 1 |
| shared_clock.cir | slave_clk_low | ff | clkp | charged | 100 fC | 2.04 | 318 | 0 | 1 | 1 | UPSET: slave 1 |
| split_clock.cir | hold0_d1 | tt | none | - | 100 fC | - | 0 | 0 | 0 | 0 | recovers |
| split_clock.cir | hold0_d1 | tt | clkn_a | charged | 100 fC | 2.13 | 448 | 0 | 0 | 0 | recovers |
| split_clock.cir | hold0_d1 | tt | clkn_b | charged | 100 fC | 2.13 | 448 | 0 | 0 | 0 | recovers |
| split_clock.cir | hold0_d1 | tt | clkn_c | charged | 100 fC | 2.13 | 446 | 1 | 0 | 0 | recovers |
| split_clock.cir | hold0_d1 | tt | clkn_d | charged | 100 fC | 2.13 | 452 | 2 | mixed 1100 | mixed 0011 | UPSET: master mixed 1100, slave mixed 0011 |
| split_clock.cir | hold0_d1 | tt | clkp_a | discharged | 100 fC | -0.93 | 414 | 0 | 0 | 0 | recovers |
| split_clock.cir | hold0_d1 | tt | clkp_b | discharged | 100 fC | -0.93 | 412 | 0 | 0 | 0 | recovers |
| split_clock.cir | hold0_d1 | tt | clkp_c | discharged | 100 fC | -0.93 | 414 | 1 | 0 | 0 | recovers |
| split_clock.cir | hold0_d1 | tt | clkp_d | discharged | 100 fC | -0.93 | 410 | 1 | 0 | 0 | recovers |
| split_clock.cir | hold1_d0 | tt | none | - | 100 fC | - | 0 | 0 | 1 | 1 | recovers |
| split_clock.cir | hold1_d0 | tt | clkn_a | charged | 100 fC | 2.13 | 448 | 0 | 1 | 1 | recovers |
| split_clock.cir | hold1_d0 | tt | clkn_b | charged | 100 fC | 2.13 | 448 | 0 | 1 | 1 | recovers |
| split_clock.cir | hold1_d0 | tt | clkn_c | charged | 100 fC | 2.13 | 452 | 2 | mixed 1100 | mixed 0011 | UPSET: master mixed 1100, slave mixed 0011 |
| split_clock.cir | hold1_d0 | tt | clkn_d | charged | 100 fC | 2.13 | 446 | 1 | 1 | 1 | recovers |
| split_clock.cir | hold1_d0 | tt | clkp_a | discharged | 100 fC | -0.93 | 412 | 0 | 1 | 1 | recovers |
| split_clock.cir | hold1_d0 | tt | clkp_b | discharged | 100 fC | -0.93 | 414 | 0 | 1 | 1 | recovers |
| split_clock.cir | hold1_d0 | tt | clkp_c | discharged | 100 fC | -0.93 | 410 | 1 | 1 | 1 | recovers |
| split_clock.cir | hold1_d0 | tt | clkp_d | discharged | 100 fC | -0.93 | 414 | 1 | 1 | 1 | recovers |
| split_clock.cir | slave_clk_low | tt | clkn_a | discharged | 100 fC | -0.93 | 428 | 0 | 1 | 0 | recovers |
| split_clock.cir | slave_clk_low | tt | clkn_b | discharged | 100 fC | -0.93 | 430 | 0 | 1 | 0 | recovers |
| split_clock.cir | slave_clk_low | tt | clkn_c | discharged | 100 fC | -0.93 | 430 | 0 | 1 | 0 | recovers |
| split_clock.cir | slave_clk_low | tt | clkn_d | discharged | 100 fC | -0.93 | 428 | 0 | 1 | mixed 1100 | UPSET: slave mixed 1100 |
| split_clock.cir | slave_clk_low | tt | clkp_a | charged | 100 fC | 2.13 | 436 | 0 | 1 | 0 | recovers |
| split_clock.cir | slave_clk_low | tt | clkp_b | charged | 100 fC | 2.13 | 434 | 0 | 1 | 0 | recovers |
| split_clock.cir | slave_clk_low | tt | clkp_c | charged | 100 fC | 2.13 | 434 | 0 | 1 | 0 | recovers |
| split_clock.cir | slave_clk_low | tt | clkp_d | charged | 100 fC | 2.13 | 436 | 0 | 1 | mixed 1100 | UPSET: slave mixed 1100 |
| split_clock.cir | hold0_d1 | ss | none | - | 100 fC | - | 0 | 0 | 0 | 0 | recovers |
| split_clock.cir | hold0_d1 | ss | clkn_a | charged | 100 fC | 1.91 | 628 | 0 | 0 | 0 | recovers |
| split_clock.cir | hold0_d1 | ss | clkn_b | charged | 100 fC | 1.91 | 630 | 0 | 0 | 0 | recovers |
| split_clock.cir | hold0_d1 | ss | clkn_c | charged | 100 fC | 1.91 | 628 | 1 | 0 | 0 | recovers |
| split_clock.cir | hold0_d1 | ss | clkn_d | charged | 100 fC | 1.91 | 634 | 2 | mixed 1100 | mixed 0011 | UPSET: master mixed 1100, slave mixed 0011 |
| split_clock.cir | hold0_d1 | ss | clkp_a | discharged | 100 fC | -0.80 | 564 | 0 | 0 | 0 | recovers |
| split_clock.cir | hold0_d1 | ss | clkp_b | discharged | 100 fC | -0.80 | 564 | 0 | 0 | 0 | recovers |
| split_clock.cir | hold0_d1 | ss | clkp_c | discharged | 100 fC | -0.80 | 566 | 1 | 0 | 0 | recovers |
| split_clock.cir | hold0_d1 | ss | clkp_d | discharged | 100 fC | -0.80 | 562 | 1 | 0 | 0 | recovers |
| split_clock.cir | hold1_d0 | ss | none | - | 100 fC | - | 0 | 0 | 1 | 1 | recovers |
| split_clock.cir | hold1_d0 | ss | clkn_a | charged | 100 fC | 1.91 | 630 | 0 | 1 | 1 | recovers |
| split_clock.cir | hold1_d0 | ss | clkn_b | charged | 100 fC | 1.91 | 628 | 0 | 1 | 1 | recovers |
| split_clock.cir | hold1_d0 | ss | clkn_c | charged | 100 fC | 1.91 | 634 | 2 | mixed 1100 | mixed 0011 | UPSET: master mixed 1100, slave mixed 0011 |
| split_clock.cir | hold1_d0 | ss | clkn_d | charged | 100 fC | 1.91 | 628 | 1 | 1 | 1 | recovers |
| split_clock.cir | hold1_d0 | ss | clkp_a | discharged | 100 fC | -0.80 | 564 | 0 | 1 | 1 | recovers |
| split_clock.cir | hold1_d0 | ss | clkp_b | discharged | 100 fC | -0.80 | 564 | 0 | 1 | 1 | recovers |
| split_clock.cir | hold1_d0 | ss | clkp_c | discharged | 100 fC | -0.80 | 562 | 1 | 1 | 1 | recovers |
| split_clock.cir | hold1_d0 | ss | clkp_d | discharged | 100 fC | -0.80 | 566 | 1 | 1 | 1 | recovers |
| split_clock.cir | slave_clk_low | ss | clkn_a | discharged | 100 fC | -0.80 | 586 | 0 | 1 | 0 | recovers |
| split_clock.cir | slave_clk_low | ss | clkn_b | discharged | 100 fC | -0.80 | 588 | 0 | 1 | 0 | recovers |
| split_clock.cir | slave_clk_low | ss | clkn_c | discharged | 100 fC | -0.80 | 586 | 0 | 1 | 0 | recovers |
| split_clock.cir | slave_clk_low | ss | clkn_d | discharged | 100 fC | -0.80 | 584 | 0 | 1 | mixed 1100 | UPSET: slave mixed 1100 |
| split_clock.cir | slave_clk_low | ss | clkp_a | charged | 100 fC | 1.91 | 610 | 0 | 1 | 0 | recovers |
| split_clock.cir | slave_clk_low | ss | clkp_b | charged | 100 fC | 1.91 | 608 | 0 | 1 | 0 | recovers |
| split_clock.cir | slave_clk_low | ss | clkp_c | charged | 100 fC | 1.91 | 608 | 0 | 1 | 0 | recovers |
| split_clock.cir | slave_clk_low | ss | clkp_d | charged | 100 fC | 1.91 | 612 | 0 | 1 | mixed 1100 | UPSET: slave mixed 1100 |
| split_clock.cir | hold0_d1 | ff | none | - | 100 fC | - | 0 | 0 | 0 | 0 | recovers |
| split_clock.cir | hold0_d1 | ff | clkn_a | charged | 100 fC | 2.09 | 304 | 0 | 0 | 0 | recovers |
| split_clock.cir | hold0_d1 | ff | clkn_b | charged | 100 fC | 2.09 | 302 | 0 | 0 | 0 | recovers |
| split_clock.cir | hold0_d1 | ff | clkn_c | charged | 100 fC | 2.10 | 302 | 1 | 0 | 0 | recovers |
| split_clock.cir | hold0_d1 | ff | clkn_d | charged | 100 fC | 2.08 | 304 | 2 | mixed 1100 | mixed 0011 | UPSET: master mixed 1100, slave mixed 0011 |
| split_clock.cir | hold0_d1 | ff | clkp_a | discharged | 100 fC | -0.75 | 262 | 0 | 0 | 0 | recovers |
| split_clock.cir | hold0_d1 | ff | clkp_b | discharged | 100 fC | -0.76 | 262 | 0 | 0 | 0 | recovers |
| split_clock.cir | hold0_d1 | ff | clkp_c | discharged | 100 fC | -0.75 | 264 | 1 | 0 | 0 | recovers |
| split_clock.cir | hold0_d1 | ff | clkp_d | discharged | 100 fC | -0.76 | 260 | 1 | 0 | 0 | recovers |
| split_clock.cir | hold1_d0 | ff | none | - | 100 fC | - | 0 | 0 | 1 | 1 | recovers |
| split_clock.cir | hold1_d0 | ff | clkn_a | charged | 100 fC | 2.09 | 302 | 0 | 1 | 1 | recovers |
| split_clock.cir | hold1_d0 | ff | clkn_b | charged | 100 fC | 2.09 | 304 | 0 | 1 | 1 | recovers |
| split_clock.cir | hold1_d0 | ff | clkn_c | charged | 100 fC | 2.08 | 304 | 2 | mixed 1100 | mixed 0011 | UPSET: master mixed 1100, slave mixed 0011 |
| split_clock.cir | hold1_d0 | ff | clkn_d | charged | 100 fC | 2.10 | 302 | 1 | 1 | 1 | recovers |
| split_clock.cir | hold1_d0 | ff | clkp_a | discharged | 100 fC | -0.76 | 262 | 0 | 1 | 1 | recovers |
| split_clock.cir | hold1_d0 | ff | clkp_b | discharged | 100 fC | -0.75 | 262 | 0 | 1 | 1 | recovers |
| split_clock.cir | hold1_d0 | ff | clkp_c | discharged | 100 fC | -0.76 | 260 | 1 | 1 | 1 | recovers |
| split_clock.cir | hold1_d0 | ff | clkp_d | discharged | 100 fC | -0.75 | 264 | 1 | 1 | 1 | recovers |
| split_clock.cir | slave_clk_low | ff | clkn_a | discharged | 100 fC | -0.71 | 274 | 0 | 1 | 0 | recovers |
| split_clock.cir | slave_clk_low | ff | clkn_b | discharged | 100 fC | -0.71 | 274 | 0 | 1 | 0 | recovers |
| split_clock.cir | slave_clk_low | ff | clkn_c | discharged | 100 fC | -0.71 | 274 | 0 | 1 | 0 | recovers |
| split_clock.cir | slave_clk_low | ff | clkn_d | discharged | 100 fC | -0.72 | 272 | 0 | 1 | mixed 1100 | UPSET: slave mixed 1100 |
| split_clock.cir | slave_clk_low | ff | clkp_a | charged | 100 fC | 2.11 | 294 | 0 | 1 | 0 | recovers |
| split_clock.cir | slave_clk_low | ff | clkp_b | charged | 100 fC | 2.11 | 292 | 0 | 1 | 0 | recovers |
| split_clock.cir | slave_clk_low | ff | clkp_c | charged | 100 fC | 2.12 | 292 | 0 | 1 | 0 | recovers |
| split_clock.cir | slave_clk_low | ff | clkp_d | charged | 100 fC | 2.10 | 294 | 0 | 1 | mixed 1100 | UPSET: slave mixed 1100 |
| series_clock.cir | hold0_d1 | tt | none | - | 100 fC | - | 0 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | tt | clkn_a | charged | 100 fC | 2.13 | 458 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | tt | clkn_b | charged | 100 fC | 2.13 | 464 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | tt | clkn_c | charged | 100 fC | 2.13 | 458 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | tt | clkn_d | charged | 100 fC | 2.13 | 464 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | tt | clkp_a | discharged | 100 fC | -0.93 | 426 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | tt | clkp_b | discharged | 100 fC | -0.93 | 422 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | tt | clkp_c | discharged | 100 fC | -0.93 | 426 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | tt | clkp_d | discharged | 100 fC | -0.93 | 422 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold1_d0 | tt | none | - | 100 fC | - | 0 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | tt | clkn_a | charged | 100 fC | 2.13 | 464 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | tt | clkn_b | charged | 100 fC | 2.13 | 458 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | tt | clkn_c | charged | 100 fC | 2.13 | 464 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | tt | clkn_d | charged | 100 fC | 2.13 | 458 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | tt | clkp_a | discharged | 100 fC | -0.93 | 422 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | tt | clkp_b | discharged | 100 fC | -0.93 | 426 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | tt | clkp_c | discharged | 100 fC | -0.93 | 422 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | tt | clkp_d | discharged | 100 fC | -0.93 | 426 | 0 | 1 | 1 | recovers |
| series_clock.cir | slave_clk_low | tt | clkn_a | discharged | 100 fC | -0.93 | 442 | 0 | 1 | 0 | recovers |
| series_clock.cir | slave_clk_low | tt | clkn_b | discharged | 100 fC | -0.93 | 438 | 0 | 1 | 0 | recovers |
| series_clock.cir | slave_clk_low | tt | clkn_c | discharged | 100 fC | -0.93 | 442 | 0 | 1 | 0 | recovers |
| series_clock.cir | slave_clk_low | tt | clkn_d | discharged | 100 fC | -0.93 | 438 | 0 | 1 | 0 | recovers |
| series_clock.cir | slave_clk_low | tt | clkp_a | charged | 100 fC | 2.13 | 444 | 0 | 1 | 0 | recovers |
| series_clock.cir | slave_clk_low | tt | clkp_b | charged | 100 fC | 2.13 | 452 | 0 | 1 | 0 | recovers |
| series_clock.cir | slave_clk_low | tt | clkp_c | charged | 100 fC | 2.13 | 444 | 0 | 1 | 0 | recovers |
| series_clock.cir | slave_clk_low | tt | clkp_d | charged | 100 fC | 2.13 | 452 | 0 | 1 | 0 | recovers |
| series_clock.cir | hold0_d1 | ss | none | - | 100 fC | - | 0 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | ss | clkn_a | charged | 100 fC | 1.91 | 644 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | ss | clkn_b | charged | 100 fC | 1.91 | 654 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | ss | clkn_c | charged | 100 fC | 1.91 | 644 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | ss | clkn_d | charged | 100 fC | 1.91 | 654 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | ss | clkp_a | discharged | 100 fC | -0.80 | 584 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | ss | clkp_b | discharged | 100 fC | -0.80 | 576 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | ss | clkp_c | discharged | 100 fC | -0.80 | 584 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | ss | clkp_d | discharged | 100 fC | -0.80 | 576 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold1_d0 | ss | none | - | 100 fC | - | 0 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | ss | clkn_a | charged | 100 fC | 1.91 | 654 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | ss | clkn_b | charged | 100 fC | 1.91 | 644 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | ss | clkn_c | charged | 100 fC | 1.91 | 654 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | ss | clkn_d | charged | 100 fC | 1.91 | 644 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | ss | clkp_a | discharged | 100 fC | -0.80 | 576 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | ss | clkp_b | discharged | 100 fC | -0.80 | 584 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | ss | clkp_c | discharged | 100 fC | -0.80 | 576 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | ss | clkp_d | discharged | 100 fC | -0.80 | 584 | 0 | 1 | 1 | recovers |
| series_clock.cir | slave_clk_low | ss | clkn_a | discharged | 100 fC | -0.80 | 606 | 0 | 1 | 0 | recovers |
| series_clock.cir | slave_clk_low | ss | clkn_b | discharged | 100 fC | -0.80 | 600 | 0 | 1 | 0 | recovers |
| series_clock.cir | slave_clk_low | ss | clkn_c | discharged | 100 fC | -0.80 | 606 | 0 | 1 | 0 | recovers |
| series_clock.cir | slave_clk_low | ss | clkn_d | discharged | 100 fC | -0.80 | 598 | 0 | 1 | 0 | recovers |
| series_clock.cir | slave_clk_low | ss | clkp_a | charged | 100 fC | 1.91 | 624 | 0 | 1 | 0 | recovers |
| series_clock.cir | slave_clk_low | ss | clkp_b | charged | 100 fC | 1.91 | 636 | 0 | 1 | 0 | recovers |
| series_clock.cir | slave_clk_low | ss | clkp_c | charged | 100 fC | 1.91 | 624 | 0 | 1 | 0 | recovers |
| series_clock.cir | slave_clk_low | ss | clkp_d | charged | 100 fC | 1.91 | 636 | 0 | 1 | 0 | recovers |
| series_clock.cir | hold0_d1 | ff | none | - | 100 fC | - | 0 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | ff | clkn_a | charged | 100 fC | 2.07 | 308 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | ff | clkn_b | charged | 100 fC | 2.05 | 314 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | ff | clkn_c | charged | 100 fC | 2.07 | 308 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | ff | clkn_d | charged | 100 fC | 2.05 | 314 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | ff | clkp_a | discharged | 100 fC | -0.73 | 272 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | ff | clkp_b | discharged | 100 fC | -0.74 | 268 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | ff | clkp_c | discharged | 100 fC | -0.73 | 272 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold0_d1 | ff | clkp_d | discharged | 100 fC | -0.74 | 268 | 0 | 0 | 0 | recovers |
| series_clock.cir | hold1_d0 | ff | none | - | 100 fC | - | 0 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | ff | clkn_a | charged | 100 fC | 2.05 | 314 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | ff | clkn_b | charged | 100 fC | 2.07 | 308 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | ff | clkn_c | charged | 100 fC | 2.05 | 314 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | ff | clkn_d | charged | 100 fC | 2.07 | 308 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | ff | clkp_a | discharged | 100 fC | -0.74 | 268 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | ff | clkp_b | discharged | 100 fC | -0.73 | 272 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | ff | clkp_c | discharged | 100 fC | -0.74 | 268 | 0 | 1 | 1 | recovers |
| series_clock.cir | hold1_d0 | ff | clkp_d | discharged | 100 fC | -0.73 | 272 | 0 | 1 | 1 | recovers |
| series_clock.cir | slave_clk_low | ff | clkn_a | discharged | 100 fC | -0.66 | 282 | 0 | 1 | 0 | recovers |
| series_clock.cir | slave_clk_low | ff | clkn_b | discharged | 100 fC | -0.69 | 278 | 0 | 1 | 0 | recovers |
| series_clock.cir | slave_clk_low | ff | clkn_c | discharged | 100 fC | -0.66 | 282 | 0 | 1 | 0 | recovers |
| series_clock.cir | slave_clk_low | ff | clkn_d | discharged | 100 fC | -0.69 | 278 | 0 | 1 | 0 | recovers |
| series_clock.cir | slave_clk_low | ff | clkp_a | charged | 100 fC | 2.10 | 300 | 0 | 1 | 0 | recovers |
| series_clock.cir | slave_clk_low | ff | clkp_b | charged | 100 fC | 2.09 | 306 | 0 | 1 | 0 | recovers |
| series_clock.cir | slave_clk_low | ff | clkp_c | charged | 100 fC | 2.10 | 300 | 0 | 1 | 0 | recovers |
| series_clock.cir | slave_clk_low | ff | clkp_d | charged | 100 fC | 2.09 | 306 | 0 | 1 | 0 | recovers |
| shared_clock.cir | hold0_d1 | tt | ma | charged | 100 fC | 2.13 | 1556 | 2 | 0 | 0 | recovers |
| shared_clock.cir | hold0_d1 | tt | mb | discharged | 100 fC | -0.17 | 254 | 1 | 0 | 0 | recovers |
| shared_clock.cir | hold0_d1 | tt | mc | charged | 100 fC | 2.15 | 630 | 1 | 0 | 0 | recovers |
| shared_clock.cir | hold0_d1 | tt | md | discharged | 100 fC | -0.93 | 3967 | 2 | mixed 1100 | mixed 0011 | UPSET: master mixed 1100, slave mixed 0011 |
| shared_clock.cir | hold1_d0 | tt | ma | discharged | 100 fC | -0.17 | 254 | 1 | 1 | 1 | recovers |
| shared_clock.cir | hold1_d0 | tt | mb | charged | 100 fC | 2.13 | 1556 | 2 | 1 | 1 | recovers |
| shared_clock.cir | hold1_d0 | tt | mc | discharged | 100 fC | -0.93 | 3967 | 2 | mixed 1100 | mixed 0011 | UPSET: master mixed 1100, slave mixed 0011 |
| shared_clock.cir | hold1_d0 | tt | md | charged | 100 fC | 2.15 | 630 | 1 | 1 | 1 | recovers |

| deck | condition | corner | D to master (ps) | CLK to slave (ps) | master at 5 ns | slave at 5 ns | outcome |
|---|---|---|---|---|---|---|---|
| shared_clock.cir | write_d1 | tt | 170 | 216 | 1 | 1 | writes |
| shared_clock.cir | write_d0 | tt | 178 | 216 | 0 | 0 | writes |
| shared_clock.cir | write_d1 | ss | 278 | 348 | 1 | 1 | writes |
| shared_clock.cir | write_d0 | ss | 280 | 348 | 0 | 0 | writes |
| shared_clock.cir | write_d1 | ff | 118 | 146 | 1 | 1 | writes |
| shared_clock.cir | write_d0 | ff | 120 | 146 | 0 | 0 | writes |
| split_clock.cir | write_d1 | tt | 172 | 174 | 1 | 1 | writes |
| split_clock.cir | write_d0 | tt | 176 | 174 | 0 | 0 | writes |
| split_clock.cir | write_d1 | ss | 280 | 282 | 1 | 1 | writes |
| split_clock.cir | write_d0 | ss | 280 | 282 | 0 | 0 | writes |
| split_clock.cir | write_d1 | ff | 120 | 118 | 1 | 1 | writes |
| split_clock.cir | write_d0 | ff | 120 | 118 | 0 | 0 | writes |
| series_clock.cir | write_d1 | tt | 296 | 302 | 1 | 1 | writes |
| series_clock.cir | write_d0 | tt | 318 | 302 | 0 | 0 | writes |
| series_clock.cir | write_d1 | ss | 486 | 492 | 1 | 1 | writes |
| series_clock.cir | write_d0 | ss | 516 | 492 | 0 | 0 | writes |
| series_clock.cir | write_d1 | ff | 206 | 204 | 1 | 1 | writes |
| series_clock.cir | write_d0 | ff | 216 | 204 | 0 | 0 | writes |
