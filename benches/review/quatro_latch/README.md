# Quatro latch strike study

## 1 Design

These decks strike a standalone Quatro latch at schematic level with the
kit's sg13_lv models. Two topologies are compared.

| deck | topology |
|---|---|
| `quatro_plan.cir` | guards on C and D only (P5, N5, P6, N6); P1 and P2 sized by `wp12` |
| `quatro_guarded.cir` | a series guard on every node: A and B also get a PMOS and an NMOS gated as C and D are |

Every NMOS and every PMOS other than P1 and P2 is 0.30 um wide with
L = 0.13 um. Each node carries `cnode` (5 fF or 2 fF) to ground. The state is
set with `.ic`, the strike comes at 1 ns and the state is read at 6 ns. The
strike is the specification's double exponential (200 ps and 50 ps), as an
EXP current source. `strike_check.cir` holds its integral to the charge, and
`drive_check.cir` measures on-currents that confirm fs as fast NMOS and slow
PMOS.

## 2 Running

`run_review.sh` runs every campaign through `run_strikes.py`, at most three
ngspice processes at a time, each single-threaded in its own folder under
`$REVIEW_SCRATCH` (default `/tmp/review_quatro`). Each run folder is deleted
and created empty before its run, so a run never reads a file left by an
earlier one. The ngspice call, the run folder and the pool of jobs are
those of `../runner.py`, which the clock benches share.

A failed or missing ngspice run is an error, unlike a strike that leaves the
latch stuck or flipped, which is a table row. `run_strikes.py` then stops with
a one-line message naming the deck, corner, supply point, struck node and
state and the run folder, writes no table, and `run_review.sh` stops with it.
A run has failed when any of the following holds.

- ngspice exits with a non-zero status, or its log reports an error, an
  aborted analysis or a failed measurement.
- `nodes.txt` is missing, empty or unreadable, holds a value that is not a
  finite number or ends before the stop time of the `tran` line.
- A measurement of `strike_check.cir` or `drive_check.cir` is missing from
  the log.
- A line the script edits (`.lib cornerMOSlv.lib`, `.temp`, `tran` or a
  `.param`) is not found exactly once in the deck.

The CSV files in `results/` are copied from the scratch folder by
`run_review.sh` once every campaign has finished.

## 3 Results

An outcome is `recovered` when every node is back within 10 % of VDD of its
rail before the strike, `stuck` otherwise and `flipped` when the latch ends in
the other state. The main findings are listed below, each with its file.

| finding | file |
|---|---|
| With P1 and P2 at 1.0 um, 100 fC on D in state 0 or on C in state 1 leaves the latch near {1, 1, 0, 0} at tt, with 5 fF and with 2 fF. Sticking starts at 20 fC (5 fF) and 16 fC (2 fF). | `tt_plan.csv`, `tt_plan_threshold.csv` |
| The stuck state is still there after 1 us. | `long_plan_d0.csv` |
| No P1 and P2 width from 0.15 to 3.0 um recovers all eight strikes. Below 0.76 um A in state 0 sticks, below 0.56 um D in state 0 flips, and from 0.56 um up it sticks. | `tt_plan_width.csv` |
| The smallest width that recovers A in state 0 within 5 ns is 0.8 um at tt, 1.0 um at ss 1.20 V 25 C, 0.9 um at fs. At fs a 0.8 um latch sticks. | `corner_plan.csv`, `corner_plan_width_a0.csv`, `corner_plan_width_b1.csv` |
| Near the smallest width, the A strike recovers only after tens of nanoseconds (25 ns at tt and 65 ns at fs with 0.6 um). | `long_plan_a0_nom.csv`, `long_plan_a0_ss.csv` |
| The fully guarded latch, every device 0.30 um, recovers every node in both states at tt, ss, ff, sf and fs, each at 1.20 V 25 C, 1.08 V 125 C and 1.32 V -40 C, with 5 fF and 2 fF. The longest recovery is 1617 ps (ss, 1.08 V, 125 C, 5 fF). | `tt_guarded.csv`, `corner_guarded.csv` |

Not run: NMOS sizes other than 0.30 um, the reverse order of the series
stacks, mismatch, and charges other than 100 fC away from tt.
