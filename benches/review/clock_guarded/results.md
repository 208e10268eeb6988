# Results

## Strike summary

| deck              | corner | VDD (V) | T (C) | clock strikes | storage strikes | no strike | recovered | failed | longest settle (ps) |
|-------------------|--------|---------|-------|---------------|-----------------|-----------|-----------|--------|---------------------|
| split_guarded.cir | tt     | 1.20    | 25    | 32            | 16              | 4         | 52        | 0      | 1157                |
| split_guarded.cir | ss     | 1.08    | 125   | 32            | 16              | 4         | 52        | 0      | 1495                |
| split_guarded.cir | ff     | 1.32    | -40   | 32            | 16              | 4         | 52        | 0      | 907                 |
| split_guarded.cir | sf     | 1.08    | 125   | 32            | 16              | 4         | 52        | 0      | 1231                |
| split_guarded.cir | sf     | 1.32    | -40   | 32            | 16              | 4         | 52        | 0      | 959                 |
| split_guarded.cir | fs     | 1.08    | 125   | 32            | 16              | 4         | 52        | 0      | 1393                |
| split_guarded.cir | fs     | 1.32    | -40   | 32            | 16              | 4         | 52        | 0      | 1061                |

## Strikes

| deck              | condition            | corner | VDD (V) | T (C) | struck node | polarity   | node extreme (V) | past VDD/2 (ps) | master nodes crossed | slave nodes crossed | settled after (ps) | worst error at 5 ns (mV) | master at 5 ns | slave at 5 ns | outcome  |
|-------------------|----------------------|--------|---------|-------|-------------|------------|------------------|-----------------|----------------------|---------------------|--------------------|--------------------------|----------------|---------------|----------|
| split_guarded.cir | hold0_d1             | tt     | 1.20    | 25    | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | tt     | 1.20    | 25    | clkn_a      | charged    | 2.13             | 446             | 1                    | 0                   | 583                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | tt     | 1.20    | 25    | clkn_b      | charged    | 2.13             | 452             | 1                    | 0                   | 715                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | tt     | 1.20    | 25    | clkn_c      | charged    | 2.13             | 446             | 1                    | 0                   | 583                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | tt     | 1.20    | 25    | clkn_d      | charged    | 2.13             | 452             | 1                    | 0                   | 715                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | tt     | 1.20    | 25    | clkp_a      | discharged | -0.93            | 414             | 1                    | 0                   | 599                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | tt     | 1.20    | 25    | clkp_b      | discharged | -0.93            | 410             | 1                    | 0                   | 599                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | tt     | 1.20    | 25    | clkp_c      | discharged | -0.93            | 414             | 1                    | 0                   | 599                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | tt     | 1.20    | 25    | clkp_d      | discharged | -0.93            | 410             | 1                    | 0                   | 599                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold1_d0             | tt     | 1.20    | 25    | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | tt     | 1.20    | 25    | clkn_a      | charged    | 2.13             | 452             | 1                    | 0                   | 715                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | tt     | 1.20    | 25    | clkn_b      | charged    | 2.13             | 446             | 1                    | 0                   | 583                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | tt     | 1.20    | 25    | clkn_c      | charged    | 2.13             | 452             | 1                    | 0                   | 715                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | tt     | 1.20    | 25    | clkn_d      | charged    | 2.13             | 446             | 1                    | 0                   | 583                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | tt     | 1.20    | 25    | clkp_a      | discharged | -0.93            | 410             | 1                    | 0                   | 599                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | tt     | 1.20    | 25    | clkp_b      | discharged | -0.93            | 414             | 1                    | 0                   | 599                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | tt     | 1.20    | 25    | clkp_c      | discharged | -0.93            | 410             | 1                    | 0                   | 599                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | tt     | 1.20    | 25    | clkp_d      | discharged | -0.93            | 414             | 1                    | 0                   | 599                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | slave_clk_low        | tt     | 1.20    | 25    | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | tt     | 1.20    | 25    | clkn_a      | discharged | -0.93            | 430             | 0                    | 1                   | 607                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | tt     | 1.20    | 25    | clkn_b      | discharged | -0.93            | 428             | 0                    | 1                   | 693                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | tt     | 1.20    | 25    | clkn_c      | discharged | -0.93            | 430             | 0                    | 1                   | 607                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | tt     | 1.20    | 25    | clkn_d      | discharged | -0.93            | 428             | 0                    | 1                   | 693                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | tt     | 1.20    | 25    | clkp_a      | charged    | 2.13             | 434             | 0                    | 1                   | 563                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | tt     | 1.20    | 25    | clkp_b      | charged    | 2.13             | 436             | 0                    | 1                   | 637                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | tt     | 1.20    | 25    | clkp_c      | charged    | 2.13             | 434             | 0                    | 1                   | 563                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | tt     | 1.20    | 25    | clkp_d      | charged    | 2.13             | 436             | 0                    | 1                   | 637                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low_mirror | tt     | 1.20    | 25    | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | tt     | 1.20    | 25    | clkn_a      | discharged | -0.93            | 428             | 0                    | 1                   | 693                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | tt     | 1.20    | 25    | clkn_b      | discharged | -0.93            | 430             | 0                    | 1                   | 607                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | tt     | 1.20    | 25    | clkn_c      | discharged | -0.93            | 428             | 0                    | 1                   | 693                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | tt     | 1.20    | 25    | clkn_d      | discharged | -0.93            | 430             | 0                    | 1                   | 607                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | tt     | 1.20    | 25    | clkp_a      | charged    | 2.13             | 436             | 0                    | 1                   | 637                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | tt     | 1.20    | 25    | clkp_b      | charged    | 2.13             | 434             | 0                    | 1                   | 563                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | tt     | 1.20    | 25    | clkp_c      | charged    | 2.13             | 436             | 0                    | 1                   | 637                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | tt     | 1.20    | 25    | clkp_d      | charged    | 2.13             | 434             | 0                    | 1                   | 563                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | hold0_d1             | tt     | 1.20    | 25    | ma          | charged    | 2.15             | 628             | 1                    | 1                   | 803                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | tt     | 1.20    | 25    | mb          | discharged | -0.93            | 928             | 1                    | 0                   | 1157               | 0.1                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | tt     | 1.20    | 25    | mc          | charged    | 2.15             | 648             | 1                    | 1                   | 825                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | tt     | 1.20    | 25    | md          | discharged | -0.93            | 896             | 1                    | 0                   | 1129               | 0.1                      | 0              | 0             | recovers |
| split_guarded.cir | hold1_d0             | tt     | 1.20    | 25    | ma          | discharged | -0.93            | 928             | 1                    | 0                   | 1157               | 0.1                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | tt     | 1.20    | 25    | mb          | charged    | 2.15             | 628             | 1                    | 1                   | 803                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | tt     | 1.20    | 25    | mc          | discharged | -0.93            | 896             | 1                    | 0                   | 1129               | 0.1                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | tt     | 1.20    | 25    | md          | charged    | 2.15             | 648             | 1                    | 1                   | 825                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | slave_clk_low        | tt     | 1.20    | 25    | sa          | charged    | 2.15             | 584             | 0                    | 1                   | 747                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | tt     | 1.20    | 25    | sb          | discharged | -0.93            | 852             | 0                    | 1                   | 1057               | 0.1                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | tt     | 1.20    | 25    | sc          | charged    | 2.15             | 612             | 0                    | 1                   | 769                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | tt     | 1.20    | 25    | sd          | discharged | -0.93            | 812             | 0                    | 1                   | 1029               | 0.1                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low_mirror | tt     | 1.20    | 25    | sa          | discharged | -0.93            | 852             | 0                    | 1                   | 1057               | 0.1                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | tt     | 1.20    | 25    | sb          | charged    | 2.15             | 584             | 0                    | 1                   | 747                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | tt     | 1.20    | 25    | sc          | discharged | -0.93            | 812             | 0                    | 1                   | 1029               | 0.1                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | tt     | 1.20    | 25    | sd          | charged    | 2.15             | 612             | 0                    | 1                   | 769                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | hold0_d1             | ss     | 1.08    | 125   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | ss     | 1.08    | 125   | clkn_a      | charged    | 1.91             | 628             | 1                    | 0                   | 793                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | ss     | 1.08    | 125   | clkn_b      | charged    | 1.91             | 634             | 1                    | 0                   | 1027               | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | ss     | 1.08    | 125   | clkn_c      | charged    | 1.91             | 628             | 1                    | 0                   | 793                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | ss     | 1.08    | 125   | clkn_d      | charged    | 1.91             | 634             | 1                    | 0                   | 1023               | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | ss     | 1.08    | 125   | clkp_a      | discharged | -0.80            | 566             | 1                    | 0                   | 711                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | ss     | 1.08    | 125   | clkp_b      | discharged | -0.80            | 562             | 1                    | 0                   | 743                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | ss     | 1.08    | 125   | clkp_c      | discharged | -0.80            | 566             | 1                    | 0                   | 711                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | ss     | 1.08    | 125   | clkp_d      | discharged | -0.80            | 562             | 1                    | 0                   | 745                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold1_d0             | ss     | 1.08    | 125   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | ss     | 1.08    | 125   | clkn_a      | charged    | 1.91             | 634             | 1                    | 0                   | 1027               | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | ss     | 1.08    | 125   | clkn_b      | charged    | 1.91             | 628             | 1                    | 0                   | 793                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | ss     | 1.08    | 125   | clkn_c      | charged    | 1.91             | 634             | 1                    | 0                   | 1021               | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | ss     | 1.08    | 125   | clkn_d      | charged    | 1.91             | 628             | 1                    | 0                   | 793                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | ss     | 1.08    | 125   | clkp_a      | discharged | -0.80            | 562             | 1                    | 0                   | 743                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | ss     | 1.08    | 125   | clkp_b      | discharged | -0.80            | 566             | 1                    | 0                   | 711                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | ss     | 1.08    | 125   | clkp_c      | discharged | -0.80            | 562             | 1                    | 0                   | 745                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | ss     | 1.08    | 125   | clkp_d      | discharged | -0.80            | 566             | 1                    | 0                   | 711                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | slave_clk_low        | ss     | 1.08    | 125   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | ss     | 1.08    | 125   | clkn_a      | discharged | -0.80            | 586             | 0                    | 1                   | 755                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | ss     | 1.08    | 125   | clkn_b      | discharged | -0.80            | 584             | 0                    | 1                   | 969                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | ss     | 1.08    | 125   | clkn_c      | discharged | -0.80            | 588             | 0                    | 1                   | 755                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | ss     | 1.08    | 125   | clkn_d      | discharged | -0.80            | 584             | 0                    | 1                   | 963                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | ss     | 1.08    | 125   | clkp_a      | charged    | 1.91             | 608             | 0                    | 1                   | 713                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | ss     | 1.08    | 125   | clkp_b      | charged    | 1.91             | 612             | 0                    | 1                   | 909                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | ss     | 1.08    | 125   | clkp_c      | charged    | 1.91             | 608             | 0                    | 1                   | 713                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | ss     | 1.08    | 125   | clkp_d      | charged    | 1.91             | 612             | 0                    | 1                   | 905                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ss     | 1.08    | 125   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ss     | 1.08    | 125   | clkn_a      | discharged | -0.80            | 584             | 0                    | 1                   | 969                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ss     | 1.08    | 125   | clkn_b      | discharged | -0.80            | 586             | 0                    | 1                   | 755                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ss     | 1.08    | 125   | clkn_c      | discharged | -0.80            | 584             | 0                    | 1                   | 965                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ss     | 1.08    | 125   | clkn_d      | discharged | -0.80            | 588             | 0                    | 1                   | 755                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ss     | 1.08    | 125   | clkp_a      | charged    | 1.91             | 612             | 0                    | 1                   | 909                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ss     | 1.08    | 125   | clkp_b      | charged    | 1.91             | 608             | 0                    | 1                   | 713                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ss     | 1.08    | 125   | clkp_c      | charged    | 1.91             | 612             | 0                    | 1                   | 905                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ss     | 1.08    | 125   | clkp_d      | charged    | 1.91             | 608             | 0                    | 1                   | 713                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | hold0_d1             | ss     | 1.08    | 125   | ma          | charged    | 1.92             | 848             | 1                    | 1                   | 1063               | 0.1                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | ss     | 1.08    | 125   | mb          | discharged | -0.79            | 1194            | 1                    | 0                   | 1495               | 0.1                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | ss     | 1.08    | 125   | mc          | charged    | 1.92             | 878             | 1                    | 1                   | 1099               | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | ss     | 1.08    | 125   | md          | discharged | -0.79            | 1144            | 1                    | 0                   | 1441               | 0.1                      | 0              | 0             | recovers |
| split_guarded.cir | hold1_d0             | ss     | 1.08    | 125   | ma          | discharged | -0.79            | 1194            | 1                    | 0                   | 1495               | 0.1                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | ss     | 1.08    | 125   | mb          | charged    | 1.92             | 848             | 1                    | 1                   | 1063               | 0.1                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | ss     | 1.08    | 125   | mc          | discharged | -0.79            | 1144            | 1                    | 0                   | 1441               | 0.1                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | ss     | 1.08    | 125   | md          | charged    | 1.92             | 878             | 1                    | 1                   | 1099               | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | slave_clk_low        | ss     | 1.08    | 125   | sa          | charged    | 1.92             | 786             | 0                    | 1                   | 953                | 0.1                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | ss     | 1.08    | 125   | sb          | discharged | -0.79            | 1086            | 0                    | 1                   | 1341               | 0.1                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | ss     | 1.08    | 125   | sc          | charged    | 1.92             | 822             | 0                    | 1                   | 999                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | ss     | 1.08    | 125   | sd          | discharged | -0.79            | 1030            | 0                    | 1                   | 1285               | 0.1                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ss     | 1.08    | 125   | sa          | discharged | -0.79            | 1086            | 0                    | 1                   | 1341               | 0.1                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ss     | 1.08    | 125   | sb          | charged    | 1.92             | 786             | 0                    | 1                   | 953                | 0.1                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ss     | 1.08    | 125   | sc          | discharged | -0.79            | 1030            | 0                    | 1                   | 1285               | 0.1                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ss     | 1.08    | 125   | sd          | charged    | 1.92             | 822             | 0                    | 1                   | 999                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | hold0_d1             | ff     | 1.32    | -40   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | ff     | 1.32    | -40   | clkn_a      | charged    | 2.09             | 302             | 1                    | 0                   | 479                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | ff     | 1.32    | -40   | clkn_b      | charged    | 2.08             | 304             | 1                    | 0                   | 491                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | ff     | 1.32    | -40   | clkn_c      | charged    | 2.10             | 302             | 1                    | 0                   | 479                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | ff     | 1.32    | -40   | clkn_d      | charged    | 2.08             | 304             | 1                    | 0                   | 493                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | ff     | 1.32    | -40   | clkp_a      | discharged | -0.75            | 264             | 1                    | 0                   | 493                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | ff     | 1.32    | -40   | clkp_b      | discharged | -0.76            | 260             | 1                    | 0                   | 491                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | ff     | 1.32    | -40   | clkp_c      | discharged | -0.75            | 264             | 1                    | 0                   | 493                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | ff     | 1.32    | -40   | clkp_d      | discharged | -0.76            | 260             | 1                    | 0                   | 491                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold1_d0             | ff     | 1.32    | -40   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | ff     | 1.32    | -40   | clkn_a      | charged    | 2.08             | 304             | 1                    | 0                   | 491                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | ff     | 1.32    | -40   | clkn_b      | charged    | 2.09             | 302             | 1                    | 0                   | 479                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | ff     | 1.32    | -40   | clkn_c      | charged    | 2.08             | 304             | 1                    | 0                   | 493                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | ff     | 1.32    | -40   | clkn_d      | charged    | 2.10             | 302             | 1                    | 0                   | 479                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | ff     | 1.32    | -40   | clkp_a      | discharged | -0.76            | 260             | 1                    | 0                   | 491                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | ff     | 1.32    | -40   | clkp_b      | discharged | -0.75            | 264             | 1                    | 0                   | 493                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | ff     | 1.32    | -40   | clkp_c      | discharged | -0.76            | 260             | 1                    | 0                   | 491                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | ff     | 1.32    | -40   | clkp_d      | discharged | -0.75            | 264             | 1                    | 0                   | 493                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | slave_clk_low        | ff     | 1.32    | -40   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | ff     | 1.32    | -40   | clkn_a      | discharged | -0.71            | 274             | 0                    | 1                   | 495                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | ff     | 1.32    | -40   | clkn_b      | discharged | -0.72            | 272             | 0                    | 1                   | 495                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | ff     | 1.32    | -40   | clkn_c      | discharged | -0.71            | 274             | 0                    | 1                   | 495                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | ff     | 1.32    | -40   | clkn_d      | discharged | -0.72            | 272             | 0                    | 1                   | 495                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | ff     | 1.32    | -40   | clkp_a      | charged    | 2.11             | 292             | 0                    | 1                   | 477                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | ff     | 1.32    | -40   | clkp_b      | charged    | 2.10             | 294             | 0                    | 1                   | 477                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | ff     | 1.32    | -40   | clkp_c      | charged    | 2.11             | 292             | 0                    | 1                   | 477                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | ff     | 1.32    | -40   | clkp_d      | charged    | 2.10             | 294             | 0                    | 1                   | 477                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ff     | 1.32    | -40   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ff     | 1.32    | -40   | clkn_a      | discharged | -0.72            | 272             | 0                    | 1                   | 495                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ff     | 1.32    | -40   | clkn_b      | discharged | -0.71            | 274             | 0                    | 1                   | 495                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ff     | 1.32    | -40   | clkn_c      | discharged | -0.72            | 272             | 0                    | 1                   | 495                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ff     | 1.32    | -40   | clkn_d      | discharged | -0.71            | 274             | 0                    | 1                   | 495                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ff     | 1.32    | -40   | clkp_a      | charged    | 2.10             | 294             | 0                    | 1                   | 477                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ff     | 1.32    | -40   | clkp_b      | charged    | 2.11             | 292             | 0                    | 1                   | 477                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ff     | 1.32    | -40   | clkp_c      | charged    | 2.10             | 294             | 0                    | 1                   | 477                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ff     | 1.32    | -40   | clkp_d      | charged    | 2.11             | 292             | 0                    | 1                   | 477                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | hold0_d1             | ff     | 1.32    | -40   | ma          | charged    | 2.27             | 480             | 1                    | 1                   | 663                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | ff     | 1.32    | -40   | mb          | discharged | -0.97            | 712             | 1                    | 0                   | 907                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | ff     | 1.32    | -40   | mc          | charged    | 2.27             | 496             | 1                    | 1                   | 673                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | ff     | 1.32    | -40   | md          | discharged | -0.97            | 688             | 1                    | 0                   | 895                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold1_d0             | ff     | 1.32    | -40   | ma          | discharged | -0.97            | 712             | 1                    | 0                   | 907                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | ff     | 1.32    | -40   | mb          | charged    | 2.27             | 480             | 1                    | 1                   | 663                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | ff     | 1.32    | -40   | mc          | discharged | -0.97            | 688             | 1                    | 0                   | 895                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | ff     | 1.32    | -40   | md          | charged    | 2.27             | 496             | 1                    | 1                   | 673                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | slave_clk_low        | ff     | 1.32    | -40   | sa          | charged    | 2.27             | 446             | 0                    | 1                   | 637                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | ff     | 1.32    | -40   | sb          | discharged | -0.98            | 658             | 0                    | 1                   | 845                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | ff     | 1.32    | -40   | sc          | charged    | 2.27             | 470             | 0                    | 1                   | 643                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | ff     | 1.32    | -40   | sd          | discharged | -0.98            | 632             | 0                    | 1                   | 835                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ff     | 1.32    | -40   | sa          | discharged | -0.98            | 658             | 0                    | 1                   | 845                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ff     | 1.32    | -40   | sb          | charged    | 2.27             | 446             | 0                    | 1                   | 637                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ff     | 1.32    | -40   | sc          | discharged | -0.98            | 632             | 0                    | 1                   | 835                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | ff     | 1.32    | -40   | sd          | charged    | 2.27             | 470             | 0                    | 1                   | 643                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.08    | 125   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.08    | 125   | clkn_a      | charged    | 1.91             | 584             | 1                    | 0                   | 765                | 0.1                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.08    | 125   | clkn_b      | charged    | 1.91             | 588             | 1                    | 0                   | 847                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.08    | 125   | clkn_c      | charged    | 1.91             | 584             | 1                    | 0                   | 765                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.08    | 125   | clkn_d      | charged    | 1.91             | 588             | 1                    | 0                   | 845                | 0.1                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.08    | 125   | clkp_a      | discharged | -0.79            | 458             | 1                    | 0                   | 641                | 0.1                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.08    | 125   | clkp_b      | discharged | -0.79            | 458             | 1                    | 0                   | 639                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.08    | 125   | clkp_c      | discharged | -0.79            | 458             | 1                    | 0                   | 641                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.08    | 125   | clkp_d      | discharged | -0.79            | 458             | 1                    | 0                   | 639                | 0.1                      | 0              | 0             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.08    | 125   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.08    | 125   | clkn_a      | charged    | 1.91             | 588             | 1                    | 0                   | 847                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.08    | 125   | clkn_b      | charged    | 1.91             | 584             | 1                    | 0                   | 765                | 0.1                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.08    | 125   | clkn_c      | charged    | 1.91             | 588             | 1                    | 0                   | 845                | 0.1                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.08    | 125   | clkn_d      | charged    | 1.91             | 584             | 1                    | 0                   | 765                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.08    | 125   | clkp_a      | discharged | -0.79            | 458             | 1                    | 0                   | 639                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.08    | 125   | clkp_b      | discharged | -0.79            | 458             | 1                    | 0                   | 641                | 0.1                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.08    | 125   | clkp_c      | discharged | -0.79            | 458             | 1                    | 0                   | 639                | 0.1                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.08    | 125   | clkp_d      | discharged | -0.79            | 458             | 1                    | 0                   | 641                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.08    | 125   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.08    | 125   | clkn_a      | discharged | -0.79            | 476             | 0                    | 1                   | 657                | 0.1                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.08    | 125   | clkn_b      | discharged | -0.79            | 472             | 0                    | 1                   | 745                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.08    | 125   | clkn_c      | discharged | -0.79            | 476             | 0                    | 1                   | 657                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.08    | 125   | clkn_d      | discharged | -0.79            | 472             | 0                    | 1                   | 743                | 0.1                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.08    | 125   | clkp_a      | charged    | 1.91             | 564             | 0                    | 1                   | 679                | 0.1                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.08    | 125   | clkp_b      | charged    | 1.91             | 566             | 0                    | 1                   | 759                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.08    | 125   | clkp_c      | charged    | 1.91             | 564             | 0                    | 1                   | 679                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.08    | 125   | clkp_d      | charged    | 1.91             | 566             | 0                    | 1                   | 759                | 0.1                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.08    | 125   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.08    | 125   | clkn_a      | discharged | -0.79            | 472             | 0                    | 1                   | 745                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.08    | 125   | clkn_b      | discharged | -0.79            | 476             | 0                    | 1                   | 657                | 0.1                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.08    | 125   | clkn_c      | discharged | -0.79            | 472             | 0                    | 1                   | 743                | 0.1                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.08    | 125   | clkn_d      | discharged | -0.79            | 476             | 0                    | 1                   | 657                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.08    | 125   | clkp_a      | charged    | 1.91             | 566             | 0                    | 1                   | 759                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.08    | 125   | clkp_b      | charged    | 1.91             | 564             | 0                    | 1                   | 679                | 0.1                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.08    | 125   | clkp_c      | charged    | 1.91             | 566             | 0                    | 1                   | 759                | 0.1                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.08    | 125   | clkp_d      | charged    | 1.91             | 564             | 0                    | 1                   | 679                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.08    | 125   | ma          | charged    | 1.92             | 800             | 1                    | 1                   | 1001               | 0.1                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.08    | 125   | mb          | discharged | -0.78            | 976             | 1                    | 1                   | 1231               | 0.1                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.08    | 125   | mc          | charged    | 1.92             | 826             | 1                    | 1                   | 1031               | 0.1                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.08    | 125   | md          | discharged | -0.78            | 948             | 1                    | 1                   | 1205               | 0.1                      | 0              | 0             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.08    | 125   | ma          | discharged | -0.78            | 976             | 1                    | 1                   | 1231               | 0.1                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.08    | 125   | mb          | charged    | 1.92             | 800             | 1                    | 1                   | 1001               | 0.1                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.08    | 125   | mc          | discharged | -0.78            | 948             | 1                    | 1                   | 1205               | 0.1                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.08    | 125   | md          | charged    | 1.92             | 826             | 1                    | 1                   | 1031               | 0.1                      | 1              | 1             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.08    | 125   | sa          | charged    | 1.92             | 748             | 0                    | 1                   | 923                | 0.1                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.08    | 125   | sb          | discharged | -0.78            | 906             | 0                    | 1                   | 1119               | 0.1                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.08    | 125   | sc          | charged    | 1.92             | 778             | 0                    | 1                   | 953                | 0.1                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.08    | 125   | sd          | discharged | -0.78            | 870             | 0                    | 1                   | 1093               | 0.1                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.08    | 125   | sa          | discharged | -0.78            | 906             | 0                    | 1                   | 1119               | 0.1                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.08    | 125   | sb          | charged    | 1.92             | 748             | 0                    | 1                   | 923                | 0.1                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.08    | 125   | sc          | discharged | -0.78            | 870             | 0                    | 1                   | 1093               | 0.1                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.08    | 125   | sd          | charged    | 1.92             | 778             | 0                    | 1                   | 953                | 0.1                      | 0              | 1             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.32    | -40   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.32    | -40   | clkn_a      | charged    | 2.26             | 396             | 1                    | 0                   | 521                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.32    | -40   | clkn_b      | charged    | 2.26             | 400             | 1                    | 0                   | 589                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.32    | -40   | clkn_c      | charged    | 2.26             | 396             | 1                    | 0                   | 521                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.32    | -40   | clkn_d      | charged    | 2.26             | 400             | 1                    | 0                   | 591                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.32    | -40   | clkp_a      | discharged | -0.92            | 296             | 1                    | 0                   | 515                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.32    | -40   | clkp_b      | discharged | -0.93            | 296             | 1                    | 0                   | 515                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.32    | -40   | clkp_c      | discharged | -0.92            | 296             | 1                    | 0                   | 515                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.32    | -40   | clkp_d      | discharged | -0.93            | 296             | 1                    | 0                   | 515                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.32    | -40   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.32    | -40   | clkn_a      | charged    | 2.26             | 400             | 1                    | 0                   | 589                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.32    | -40   | clkn_b      | charged    | 2.26             | 396             | 1                    | 0                   | 521                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.32    | -40   | clkn_c      | charged    | 2.26             | 400             | 1                    | 0                   | 591                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.32    | -40   | clkn_d      | charged    | 2.26             | 396             | 1                    | 0                   | 521                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.32    | -40   | clkp_a      | discharged | -0.93            | 296             | 1                    | 0                   | 515                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.32    | -40   | clkp_b      | discharged | -0.92            | 296             | 1                    | 0                   | 515                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.32    | -40   | clkp_c      | discharged | -0.93            | 296             | 1                    | 0                   | 515                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.32    | -40   | clkp_d      | discharged | -0.92            | 296             | 1                    | 0                   | 515                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.32    | -40   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.32    | -40   | clkn_a      | discharged | -0.89            | 312             | 0                    | 1                   | 519                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.32    | -40   | clkn_b      | discharged | -0.90            | 308             | 0                    | 1                   | 519                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.32    | -40   | clkn_c      | discharged | -0.89            | 312             | 0                    | 1                   | 519                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.32    | -40   | clkn_d      | discharged | -0.90            | 308             | 0                    | 1                   | 519                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.32    | -40   | clkp_a      | charged    | 2.26             | 384             | 0                    | 1                   | 503                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.32    | -40   | clkp_b      | charged    | 2.26             | 386             | 0                    | 1                   | 529                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.32    | -40   | clkp_c      | charged    | 2.26             | 384             | 0                    | 1                   | 503                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.32    | -40   | clkp_d      | charged    | 2.26             | 386             | 0                    | 1                   | 531                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.32    | -40   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.32    | -40   | clkn_a      | discharged | -0.90            | 308             | 0                    | 1                   | 519                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.32    | -40   | clkn_b      | discharged | -0.89            | 312             | 0                    | 1                   | 519                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.32    | -40   | clkn_c      | discharged | -0.90            | 308             | 0                    | 1                   | 519                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.32    | -40   | clkn_d      | discharged | -0.89            | 312             | 0                    | 1                   | 519                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.32    | -40   | clkp_a      | charged    | 2.26             | 386             | 0                    | 1                   | 529                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.32    | -40   | clkp_b      | charged    | 2.26             | 384             | 0                    | 1                   | 503                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.32    | -40   | clkp_c      | charged    | 2.26             | 386             | 0                    | 1                   | 531                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.32    | -40   | clkp_d      | charged    | 2.26             | 384             | 0                    | 1                   | 503                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.32    | -40   | ma          | charged    | 2.28             | 558             | 1                    | 1                   | 723                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.32    | -40   | mb          | discharged | -0.99            | 756             | 1                    | 0                   | 959                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.32    | -40   | mc          | charged    | 2.28             | 580             | 1                    | 1                   | 745                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | sf     | 1.32    | -40   | md          | discharged | -0.99            | 734             | 1                    | 0                   | 943                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.32    | -40   | ma          | discharged | -0.99            | 756             | 1                    | 0                   | 959                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.32    | -40   | mb          | charged    | 2.28             | 558             | 1                    | 1                   | 723                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.32    | -40   | mc          | discharged | -0.99            | 734             | 1                    | 0                   | 943                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | sf     | 1.32    | -40   | md          | charged    | 2.28             | 580             | 1                    | 1                   | 745                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.32    | -40   | sa          | charged    | 2.28             | 518             | 0                    | 1                   | 677                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.32    | -40   | sb          | discharged | -0.99            | 700             | 0                    | 1                   | 889                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.32    | -40   | sc          | charged    | 2.28             | 548             | 0                    | 1                   | 697                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | sf     | 1.32    | -40   | sd          | discharged | -0.99            | 670             | 0                    | 1                   | 873                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.32    | -40   | sa          | discharged | -0.99            | 700             | 0                    | 1                   | 889                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.32    | -40   | sb          | charged    | 2.28             | 518             | 0                    | 1                   | 677                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.32    | -40   | sc          | discharged | -0.99            | 670             | 0                    | 1                   | 873                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | sf     | 1.32    | -40   | sd          | charged    | 2.28             | 548             | 0                    | 1                   | 697                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.08    | 125   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.08    | 125   | clkn_a      | charged    | 1.91             | 516             | 1                    | 0                   | 671                | 0.1                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.08    | 125   | clkn_b      | charged    | 1.90             | 520             | 1                    | 0                   | 893                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.08    | 125   | clkn_c      | charged    | 1.91             | 516             | 1                    | 0                   | 671                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.08    | 125   | clkn_d      | charged    | 1.90             | 520             | 1                    | 0                   | 891                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.08    | 125   | clkp_a      | discharged | -0.80            | 524             | 1                    | 0                   | 687                | 0.1                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.08    | 125   | clkp_b      | discharged | -0.80            | 522             | 1                    | 0                   | 687                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.08    | 125   | clkp_c      | discharged | -0.80            | 524             | 1                    | 0                   | 687                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.08    | 125   | clkp_d      | discharged | -0.80            | 522             | 1                    | 0                   | 691                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.08    | 125   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.08    | 125   | clkn_a      | charged    | 1.90             | 520             | 1                    | 0                   | 893                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.08    | 125   | clkn_b      | charged    | 1.91             | 516             | 1                    | 0                   | 671                | 0.1                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.08    | 125   | clkn_c      | charged    | 1.90             | 520             | 1                    | 0                   | 891                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.08    | 125   | clkn_d      | charged    | 1.91             | 516             | 1                    | 0                   | 671                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.08    | 125   | clkp_a      | discharged | -0.80            | 522             | 1                    | 0                   | 687                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.08    | 125   | clkp_b      | discharged | -0.80            | 524             | 1                    | 0                   | 687                | 0.1                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.08    | 125   | clkp_c      | discharged | -0.80            | 522             | 1                    | 0                   | 691                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.08    | 125   | clkp_d      | discharged | -0.80            | 524             | 1                    | 0                   | 687                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.08    | 125   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.08    | 125   | clkn_a      | discharged | -0.80            | 546             | 0                    | 1                   | 711                | 0.1                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.08    | 125   | clkn_b      | discharged | -0.80            | 544             | 0                    | 1                   | 893                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.08    | 125   | clkn_c      | discharged | -0.80            | 546             | 0                    | 1                   | 711                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.08    | 125   | clkn_d      | discharged | -0.80            | 544             | 0                    | 1                   | 893                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.08    | 125   | clkp_a      | charged    | 1.91             | 502             | 0                    | 1                   | 645                | 0.1                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.08    | 125   | clkp_b      | charged    | 1.90             | 504             | 0                    | 1                   | 789                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.08    | 125   | clkp_c      | charged    | 1.91             | 502             | 0                    | 1                   | 645                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.08    | 125   | clkp_d      | charged    | 1.90             | 504             | 0                    | 1                   | 787                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.08    | 125   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.08    | 125   | clkn_a      | discharged | -0.80            | 544             | 0                    | 1                   | 893                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.08    | 125   | clkn_b      | discharged | -0.80            | 546             | 0                    | 1                   | 711                | 0.1                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.08    | 125   | clkn_c      | discharged | -0.80            | 544             | 0                    | 1                   | 893                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.08    | 125   | clkn_d      | discharged | -0.80            | 546             | 0                    | 1                   | 711                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.08    | 125   | clkp_a      | charged    | 1.90             | 504             | 0                    | 1                   | 789                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.08    | 125   | clkp_b      | charged    | 1.91             | 502             | 0                    | 1                   | 645                | 0.1                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.08    | 125   | clkp_c      | charged    | 1.90             | 504             | 0                    | 1                   | 787                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.08    | 125   | clkp_d      | charged    | 1.91             | 502             | 0                    | 1                   | 645                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.08    | 125   | ma          | charged    | 1.92             | 728             | 1                    | 1                   | 927                | 0.1                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.08    | 125   | mb          | discharged | -0.78            | 1112            | 1                    | 0                   | 1393               | 0.1                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.08    | 125   | mc          | charged    | 1.92             | 746             | 1                    | 1                   | 951                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.08    | 125   | md          | discharged | -0.78            | 1072            | 1                    | 0                   | 1355               | 0.1                      | 0              | 0             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.08    | 125   | ma          | discharged | -0.78            | 1112            | 1                    | 0                   | 1393               | 0.1                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.08    | 125   | mb          | charged    | 1.92             | 728             | 1                    | 1                   | 927                | 0.1                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.08    | 125   | mc          | discharged | -0.78            | 1072            | 1                    | 0                   | 1355               | 0.1                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.08    | 125   | md          | charged    | 1.92             | 746             | 1                    | 1                   | 951                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.08    | 125   | sa          | charged    | 1.92             | 680             | 0                    | 1                   | 853                | 0.1                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.08    | 125   | sb          | discharged | -0.78            | 1018            | 0                    | 1                   | 1259               | 0.1                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.08    | 125   | sc          | charged    | 1.92             | 704             | 0                    | 1                   | 877                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.08    | 125   | sd          | discharged | -0.78            | 976             | 0                    | 1                   | 1225               | 0.1                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.08    | 125   | sa          | discharged | -0.78            | 1018            | 0                    | 1                   | 1259               | 0.1                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.08    | 125   | sb          | charged    | 1.92             | 680             | 0                    | 1                   | 853                | 0.1                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.08    | 125   | sc          | discharged | -0.78            | 976             | 0                    | 1                   | 1225               | 0.1                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.08    | 125   | sd          | charged    | 1.92             | 704             | 0                    | 1                   | 877                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.32    | -40   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.32    | -40   | clkn_a      | charged    | 2.25             | 336             | 1                    | 0                   | 489                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.32    | -40   | clkn_b      | charged    | 2.24             | 338             | 1                    | 0                   | 587                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.32    | -40   | clkn_c      | charged    | 2.25             | 336             | 1                    | 0                   | 489                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.32    | -40   | clkn_d      | charged    | 2.24             | 338             | 1                    | 0                   | 589                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.32    | -40   | clkp_a      | discharged | -0.96            | 354             | 0                    | 0                   | 553                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.32    | -40   | clkp_b      | discharged | -0.96            | 350             | 1                    | 0                   | 551                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.32    | -40   | clkp_c      | discharged | -0.96            | 354             | 0                    | 0                   | 553                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.32    | -40   | clkp_d      | discharged | -0.96            | 350             | 1                    | 0                   | 551                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.32    | -40   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.32    | -40   | clkn_a      | charged    | 2.24             | 338             | 1                    | 0                   | 587                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.32    | -40   | clkn_b      | charged    | 2.25             | 336             | 1                    | 0                   | 489                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.32    | -40   | clkn_c      | charged    | 2.24             | 338             | 1                    | 0                   | 589                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.32    | -40   | clkn_d      | charged    | 2.25             | 336             | 1                    | 0                   | 489                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.32    | -40   | clkp_a      | discharged | -0.96            | 350             | 1                    | 0                   | 551                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.32    | -40   | clkp_b      | discharged | -0.96            | 354             | 0                    | 0                   | 553                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.32    | -40   | clkp_c      | discharged | -0.96            | 350             | 1                    | 0                   | 551                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.32    | -40   | clkp_d      | discharged | -0.96            | 354             | 0                    | 0                   | 553                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.32    | -40   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.32    | -40   | clkn_a      | discharged | -0.95            | 368             | 0                    | 0                   | 555                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.32    | -40   | clkn_b      | discharged | -0.96            | 364             | 0                    | 1                   | 607                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.32    | -40   | clkn_c      | discharged | -0.95            | 368             | 0                    | 0                   | 555                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.32    | -40   | clkn_d      | discharged | -0.96            | 364             | 0                    | 1                   | 609                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.32    | -40   | clkp_a      | charged    | 2.25             | 326             | 0                    | 1                   | 483                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.32    | -40   | clkp_b      | charged    | 2.25             | 328             | 0                    | 1                   | 519                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.32    | -40   | clkp_c      | charged    | 2.25             | 326             | 0                    | 1                   | 483                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.32    | -40   | clkp_d      | charged    | 2.25             | 328             | 0                    | 1                   | 521                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.32    | -40   | none        | -          | -                | 0               | 0                    | 0                   | 0                  | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.32    | -40   | clkn_a      | discharged | -0.96            | 364             | 0                    | 1                   | 607                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.32    | -40   | clkn_b      | discharged | -0.95            | 368             | 0                    | 0                   | 555                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.32    | -40   | clkn_c      | discharged | -0.96            | 364             | 0                    | 1                   | 609                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.32    | -40   | clkn_d      | discharged | -0.95            | 368             | 0                    | 0                   | 555                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.32    | -40   | clkp_a      | charged    | 2.25             | 328             | 0                    | 1                   | 519                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.32    | -40   | clkp_b      | charged    | 2.25             | 326             | 0                    | 1                   | 483                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.32    | -40   | clkp_c      | charged    | 2.25             | 328             | 0                    | 1                   | 521                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.32    | -40   | clkp_d      | charged    | 2.25             | 326             | 0                    | 1                   | 483                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.32    | -40   | ma          | charged    | 2.28             | 506             | 1                    | 1                   | 679                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.32    | -40   | mb          | discharged | -0.98            | 846             | 1                    | 0                   | 1061               | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.32    | -40   | mc          | charged    | 2.28             | 522             | 1                    | 1                   | 693                | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold0_d1             | fs     | 1.32    | -40   | md          | discharged | -0.98            | 814             | 1                    | 0                   | 1035               | 0.0                      | 0              | 0             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.32    | -40   | ma          | discharged | -0.98            | 846             | 1                    | 0                   | 1061               | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.32    | -40   | mb          | charged    | 2.28             | 506             | 1                    | 1                   | 679                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.32    | -40   | mc          | discharged | -0.98            | 814             | 1                    | 0                   | 1035               | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | hold1_d0             | fs     | 1.32    | -40   | md          | charged    | 2.28             | 522             | 1                    | 1                   | 693                | 0.0                      | 1              | 1             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.32    | -40   | sa          | charged    | 2.28             | 470             | 0                    | 1                   | 643                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.32    | -40   | sb          | discharged | -0.98            | 780             | 0                    | 1                   | 975                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.32    | -40   | sc          | charged    | 2.28             | 492             | 0                    | 1                   | 655                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low        | fs     | 1.32    | -40   | sd          | discharged | -0.99            | 740             | 0                    | 1                   | 951                | 0.0                      | 1              | 0             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.32    | -40   | sa          | discharged | -0.98            | 780             | 0                    | 1                   | 975                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.32    | -40   | sb          | charged    | 2.28             | 470             | 0                    | 1                   | 643                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.32    | -40   | sc          | discharged | -0.99            | 740             | 0                    | 1                   | 951                | 0.0                      | 0              | 1             | recovers |
| split_guarded.cir | slave_clk_low_mirror | fs     | 1.32    | -40   | sd          | charged    | 2.28             | 492             | 0                    | 1                   | 655                | 0.0                      | 0              | 1             | recovers |

## Writes

| deck              | slave load | condition | corner | VDD (V) | T (C) | D to master (ps) | CLK to slave (ps) | master move (mV) | move limit (mV) | master at 5 ns | slave at 5 ns | outcome |
|-------------------|------------|-----------|--------|---------|-------|------------------|-------------------|------------------|-----------------|----------------|---------------|---------|
| shared_plan.cir   | 2f         | write_d1  | tt     | 1.20    | 25    | 170              | 216               | 20.3             | 120             | 1              | 1             | writes  |
| shared_plan.cir   | 2f         | write_d0  | tt     | 1.20    | 25    | 178              | 216               | 20.3             | 120             | 0              | 0             | writes  |
| shared_plan.cir   | 2f         | write_d1  | ss     | 1.08    | 125   | 278              | 348               | 17.0             | 108             | 1              | 1             | writes  |
| shared_plan.cir   | 2f         | write_d0  | ss     | 1.08    | 125   | 280              | 348               | 17.0             | 108             | 0              | 0             | writes  |
| shared_plan.cir   | 2f         | write_d1  | ff     | 1.32    | -40   | 118              | 146               | 24.7             | 132             | 1              | 1             | writes  |
| shared_plan.cir   | 2f         | write_d0  | ff     | 1.32    | -40   | 120              | 146               | 24.7             | 132             | 0              | 0             | writes  |
| split_guarded.cir | 2f         | write_d1  | tt     | 1.20    | 25    | 142              | 146               | 27.2             | 120             | 1              | 1             | writes  |
| split_guarded.cir | 2f         | write_d0  | tt     | 1.20    | 25    | 146              | 146               | 27.3             | 120             | 0              | 0             | writes  |
| split_guarded.cir | 2f         | write_d1  | ss     | 1.08    | 125   | 228              | 234               | 22.3             | 108             | 1              | 1             | writes  |
| split_guarded.cir | 2f         | write_d0  | ss     | 1.08    | 125   | 228              | 234               | 22.3             | 108             | 0              | 0             | writes  |
| split_guarded.cir | 2f         | write_d1  | ff     | 1.32    | -40   | 96               | 98                | 32.2             | 132             | 1              | 1             | writes  |
| split_guarded.cir | 2f         | write_d0  | ff     | 1.32    | -40   | 96               | 98                | 32.3             | 132             | 0              | 0             | writes  |

## Writes with 5 fF slave load

| deck              | slave load | condition | corner | VDD (V) | T (C) | D to master (ps) | CLK to slave (ps) | master move (mV) | move limit (mV) | master at 5 ns | slave at 5 ns | outcome |
|-------------------|------------|-----------|--------|---------|-------|------------------|-------------------|------------------|-----------------|----------------|---------------|---------|
| split_guarded.cir | 5f         | write_d1  | ss     | 1.08    | 125   | 228              | 294               | 22.3             | 108             | 1              | 1             | writes  |
| split_guarded.cir | 5f         | write_d0  | ss     | 1.08    | 125   | 228              | 294               | 22.3             | 108             | 0              | 0             | writes  |
| split_guarded.cir | 5f         | write_d1  | sf     | 1.08    | 125   | 174              | 222               | 25.0             | 108             | 1              | 1             | writes  |
| split_guarded.cir | 5f         | write_d0  | sf     | 1.08    | 125   | 184              | 222               | 24.9             | 108             | 0              | 0             | writes  |
| split_guarded.cir | 5f         | write_d1  | fs     | 1.08    | 125   | 182              | 238               | 26.2             | 108             | 1              | 1             | writes  |
| split_guarded.cir | 5f         | write_d0  | fs     | 1.08    | 125   | 194              | 238               | 26.2             | 108             | 0              | 0             | writes  |
