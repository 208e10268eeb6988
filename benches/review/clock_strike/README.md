# Clock-node strike on the Quatro flip-flop

## Scope

These benches test a 100 fC strike on an internal clock node of the Quatro master-slave flip-flop. They run at schematic level with the sg13_lv models at tt (1.20 V, 25 C), ss (1.08 V, 125 C) and ff (1.32 V, -40 C). The master and slave are both guard-gated Quatro latches with 2 fF on every storage node and 1 fF on every internal clock node. Each storage node is written through its own transmission gate.

## Files

| file               | content                                                          |
|--------------------|------------------------------------------------------------------|
| `cells.inc`        | inverter, transmission gate, Quatro core, strike source          |
| `shared_clock.cir` | one CLKN/CLKP pair for all gates, as in the plan                 |
| `split_clock.cir`  | one CLKN/CLKP pair per storage node, shared by master and slave   |
| `series_clock.cir` | two series gates per path, on two different clock pairs          |
| `strike_check.cir` | integral of the EXP strike current                               |
| `run_strikes.py`   | run list, deck edits, three ngspice jobs at a time, tables       |
| `../runner.py`     | ngspice calls, deck edits and wave files of all review benches   |
| `results.md`       | tables written by the last run                                   |

The script sets the corner, charge, struck node (`pick`), data value and clock phase in a copy of each deck. Each run gets its own folder under `/tmp/review_clock/`, which is deleted and created empty before the run, so no file of an earlier run is read. Run it with `python3 run_strikes.py`, with `PDK_ROOT` set.

A failed or missing ngspice run is an error, unlike a strike that upsets the flip-flop, which is a table row. The script then stops with a one-line message naming the deck, condition, corner, struck node and run folder. No table is written. A run has failed when ngspice exits with a non-zero status, when its log reports an error or an aborted analysis, when `waves.txt` is missing, unreadable, holds a value that is not a finite number or ends before 5 ns, or when a write leaves a master or slave node without a VDD/2 crossing. A deck line that the script edits (`.lib cornerMOSlv.lib`, `.temp` or a `.param`) must be found exactly once, or the run is not started.

## Conditions

| condition       | CLK at strike | before the strike                      | correct end state            |
|-----------------|---------------|----------------------------------------|------------------------------|
| `hold0_d1`      | high          | master and slave hold 0, D is 1        | master 0, slave 0            |
| `hold1_d0`      | high          | master and slave hold 1, D is 0        | master 1, slave 1            |
| `slave_clk_low` | low           | master open and at 1, slave holds 0    | master 1, slave 0            |
| `write_d1/d0`   | no strike     | D changes with CLK low, CLK rises later | both at the new D            |

The strike starts at 1 ns and the state is read at 5 ns.

## Findings

With the shared clock buffer, a strike on CLKN or CLKP opens all four master gates. The master and slave then take the new D at every corner, in both data polarities.

With one clock pair per node, each strike reaches one storage node only. This still fails when the struck pair is that of the guard node that the write pulls from 1 to 0 (MD in state 0, MC in state 1). The struck clock node stays past VDD/2 for 300 to 630 ps, and the writer holds the guard node low for that time. P1 or P2 (1.0 um) then overpowers N1 or N2 and lifts A or B, which turns off the guard's only pull-up. The latch ends with A and B both high and C and D floating low. A direct 100 fC strike on MD gives the same end state at tt.

Two series pass gates per path, on different clock pairs, leave no single clock node that can complete a write path. All strikes on this arrangement recover at every corner, and no master node crosses VDD/2. The cost is a slower write: D to master rises from 170 ps to about 300 ps at tt and from 280 ps to about 500 ps at ss.
