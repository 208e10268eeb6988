# Split clock with the fully guarded Quatro latch

## Scope

These benches check whether one clock pair per storage node, as in `../clock_strike/split_clock.cir`, recovers from a 100 fC strike once both master and slave use the fully guarded Quatro latch from `../quatro_latch/quatro_guarded.cir`. They run at schematic level with the sg13_lv models. Every storage node carries 2 fF and every clock node 1 fF, except in the loaded writes, where each slave node carries 5 fF. All latch devices are 0.30 um wide; inverters and pass gates are the same as in `../clock_strike/cells.inc`.

## Files

| file                 | content                                                       |
|----------------------|---------------------------------------------------------------|
| `cells.inc`          | inverter, pass gate, plan and guarded Quatro cores, strike    |
| `split_guarded.cir`  | one clock pair per node, guarded master and slave             |
| `shared_plan.cir`    | one clock pair for all gates, plan latch, write reference     |
| `series_guarded.cir` | two series gates per path on two clock pairs, guarded latches |
| `run_guarded.py`     | run list, deck edits, four ngspice jobs at a time, tables     |
| `../runner.py`       | ngspice calls, deck edits, wave files of the review benches   |
| `results.md`         | tables written by the last run                                |

The script copies each deck into its own folder under `/tmp/review_guarded/` and sets the model corner, temperature, supply, struck node, data value, clock phase and slave load there. Each folder is deleted and created empty before the run, so no file of an earlier run is read. Run it with `python3 run_guarded.py`, with `PDK_ROOT` set. It runs `series_guarded.cir` only on the split strikes that fail. None failed, so no strike of that deck has been judged. It was run once at its default parameters, which only shows that it parses and simulates.

A failed or missing ngspice run is an error, unlike a strike that upsets the flip-flop, which is a table row. The script then stops with a one-line message naming the deck, condition, corner point, struck node, slave load and run folder. No table is written. A run has failed when ngspice exits with a non-zero status, when its log reports an error or an aborted analysis, when `waves.txt` is missing, unreadable, holds a value that is not a finite number or ends before 5 ns, when a struck node does not leave its rail in the direction of the strike, or when a write leaves a master or slave node without a VDD/2 crossing. A deck line that the script edits (`.lib cornerMOSlv.lib`, `.temp` or a `.param`) must be found exactly once, or the run is not started.

## Corner points

| corner | supply (V) | temperature (C) |
|--------|------------|-----------------|
| tt     | 1.20       | 25              |
| ss     | 1.08       | 125             |
| ff     | 1.32       | -40             |
| sf     | 1.08       | 125             |
| sf     | 1.32       | -40             |
| fs     | 1.08       | 125             |
| fs     | 1.32       | -40             |

## Conditions

| condition              | CLK at strike | before the strike                       | correct end state |
|------------------------|---------------|-----------------------------------------|-------------------|
| `hold0_d1`             | high          | master and slave hold 0, D is 1         | master 0, slave 0 |
| `hold1_d0`             | high          | master and slave hold 1, D is 0         | master 1, slave 1 |
| `slave_clk_low`        | low           | master open and at 1, slave holds 0     | master 1, slave 0 |
| `slave_clk_low_mirror` | low           | master open and at 0, slave holds 1     | master 0, slave 1 |
| `write_d1/d0`          | no strike     | D changes with CLK low, CLK rises later | both at the new D |

Each clock node is struck in all four strike conditions. Master nodes are struck in `hold0_d1` and `hold1_d0`, and slave nodes in the two `slave_clk_low` conditions. The strike starts at 1 ns. A run recovers when every storage node and every clock node is within 10 % of VDD of its pre-strike rail at 5 ns.

The write delay runs from the middle of the D edge to the last VDD/2 crossing of a master node, and from the middle of the CLK edge to the last crossing of a slave node. Master movement is the largest excursion of any master node from its level at the rising CLK edge until the end of the run.

## Findings

The split run list holds 364 runs, 52 at each of the seven corner points: 32 clock-node strikes, 16 storage-node strikes and 4 runs with no strike. All 336 strikes recover at every corner point, and the 28 runs with no strike hold their state. A struck clock node stays past VDD/2 for 260 to 630 ps. In all but eight of the 224 clock-node strikes, the opened gate then pulls one master or one slave node past VDD/2, and the guarded latch pulls it back. The eight exceptions are all at fs 1.32 V. The slowest recovery is a master-node strike at ss, settled 1495 ps after the strike. The cases that stuck with the plan latch (`clkn_d` in `hold0_d1`, `clkn_c` in `hold1_d0`, `clkn_d` and `clkp_d` in `slave_clk_low`) recover at every point here.

The guarded split flip-flop writes faster than the plan latch with the shared clock: at tt, D to master falls from 170–178 ps to 142–146 ps, and CLK to slave from 216 ps to 146 ps. With 5 fF on each slave node, both write polarities complete at ss and at sf and fs (1.08 V, 125 C). The master nodes then move by at most 26 mV against a 108 mV limit. At ss the movement is 22 mV with either slave load, so it comes from the closing master gates rather than from the slave write.

## Not covered

Strikes land at 1 ns only, never near a clock edge, and at 100 fC only. Writer outputs, the inverter after D, the series nodes inside the latch stacks and CLK itself are not struck. There are no multiple-node strikes, no mismatch or Monte Carlo runs, and no layout parasitics. The loaded write was run only at the three 1.08 V, 125 C points. The series arrangement with the guarded latch was not run.
