=============================
bulqa cell characterisation
=============================

1 Benches
=========

Every built cell is characterised by ``bulqa cells char`` at the typical
(tt, 1.20 V, 25 C), slow (ss, 1.08 V, 125 C) and fast (ff, 1.32 V, -40 C)
corners, on the netlist that ``signoff extract`` writes to
``build/extracted``. The decks load the kit's ``cornerMOSlv.lib`` section of
the corner and run in their own folders under ``build/char``, each with a
copy of the kit's ``.spiceinit`` set to one thread. The processes are spread
over one worker per core, and the flip-flops' clock-to-Q tables, the longest
processes, are started first.

1.1 Combinational cells
-----------------------

The delay, slew and energy tables of one arc are measured by one ngspice
process per cell, corner and side state. The process loads the models once
and steps the 7 x 7 points of the kit's grid (input transition 0.0186 to
2.5074 ns, load 0.001 to 0.3 pF) with ``alterparam`` and ``reset``. Each
point is one transient with a rising and a falling input edge. A second
process per cell and corner measures the leakage of every input state and
the capacitance of every input pin.

Each input edge is a straight ramp whose 20 to 80 % time equals the table's
transition, so the full ramp lasts the transition divided by 0.6. After
each edge the bench waits 2 ns plus 40 ns per pF of load, and a point whose
output is not within 2 % of VDD of its rail at the end of that wait stops
the run. Every transient integrates by Gear's rule and lets the
truncation-error test set its step, up to 50 ps (section 1.4).

1.2 Sequential cells
--------------------

A sequential cell is driven through a fixed sequence of input edges, one
after the other, at every point of its table. The measured edges are ramped
at the table's transition and the others at 0.0966 ns. After an edge that
may move the output the bench waits 2 ns plus 40 ns per pF of load, and
after any other edge 2 ns. The output must be within 2 % of VDD of its
expected rail at the end of every wait. The tables are stepped with
``alterparam`` and ``reset`` in one process, as for the combinational cells.

The arc tables of MULLERC2_X1 take one process per input, with the sequence
below for input A (B likewise).

=====  ===============  ============  =========================
edge   input            ramp          Y at the end of the wait
=====  ===============  ============  =========================
1      B rises          0.0966 ns     0, held
2      A rises          table         1, measured
3      B falls          0.0966 ns     1, held
4      A falls          table         0, measured
=====  ===============  ============  =========================

A flip-flop holds its state in storage nodes that the catalog names, and
the benches group them by latch and by polarity as below. A netlist
without these nets is refused before any run.

========  ==================  ==============  ==================  ==============
cell      master, level of D  master, other   slave, level of Q   slave, other
========  ==================  ==============  ==================  ==============
DFF_X1    M                   MN              S                   SN
GQFF_X1   MB, MD              MA, MC          SB, SD              SA, SC
========  ==================  ==============  ==================  ==============

Every flip-flop run starts from the operating point of a held state, so no
clock pulse is needed to store the state. A held output has two solutions,
so the operating point starts from a ``.nodeset`` of every storage node. The
slave nodes are set to the stored Q, and the master nodes to D while CLK
is low and to the stored Q while CLK is high. Q is checked within 2 % of
VDD of the held level just before the first edge.

The clock-to-Q table of each flip-flop is one process. Each point starts
with Q = 0 held, D high and CLK low, and steps through the sequence below.

=====  ===============  ============  =========================
edge   input            ramp          Q at the end of the wait
=====  ===============  ============  =========================
1      CLK rises        table         1, measured
2      CLK falls        0.0966 ns     1
3      D falls          0.0966 ns     1
4      CLK rises        table         0, measured
=====  ===============  ============  =========================

A second process per sequential cell and corner takes the leakage of every
held state by operating point, from a ``.nodeset`` of the output
(MULLERC2_X1) or of the storage nodes, and the output is checked
afterwards. For a flip-flop the same process then steps the 7 input
transitions, at 1 fF on Q, through every edge of D and CLK that leaves Q
where it is. The transient of each transition starts with Q = 0 held and D
and CLK low.

=====  ===============  =========================  ==================
edge   input            state                      Q
=====  ===============  =========================  ==================
1      CLK rises        D and Q low                0
2      D rises          CLK high                   0
3      D falls          CLK high                   0
4      CLK falls        D and Q low                0
5      D rises          CLK low                    0
6      CLK rises        not measured               1
7      CLK falls        D and Q high               1
8      CLK rises        D and Q high               1
9      CLK falls        not measured               1
10     D falls          CLK low                    1
=====  ===============  =========================  ==================

Setup, hold and pulse width take one process per table, six in all. Each
search chooses its next run from the last one, so these processes run
ngspice in pipe mode and feed it one run at a time. The lines sent are kept
in ``commands.sp`` and every try in ``tries.csv``, beside the deck and its
log. Section 3 gives the searches.

Any error stops the characterisation with one line naming the cell, the
corner and the deck, and no Liberty or Verilog is written. Errors are a
failed or aborted ngspice run, a missing, garbled or repeated record, an
output off its rail, a held state that is not held, and a search that ends
without a passing point, without a failing point, or with a failing point
above a passing one.

1.3 Integration and time step
-----------------------------

Every characterisation transient integrates by Gear's rule with ngspice's
options ``reltol=3e-4 chgtol=1e-17 trtol=1``, from a first step of 1 ps,
and its step may grow to 50 ps where nothing moves
(``bulqa.char.spice.SOLVER``). The nodes of these cells hold a few fC, below
ngspice's default ``chgtol`` of 10 fC, so with the defaults the
truncation-error test hardly bounds the step on an edge; with a charge
tolerance of 0.01 fC that test sets the step. Gear's rule replaced the
trapezoidal rule, under which a capacitor's current rings from step to step,
so that the supply current read at one time point at the end of each window,
taken off the energy as leakage, read up to four orders above the leakage.
The 50 ps bound keeps the slew of a slow edge, read between time points,
within 0.1 %: the 1.39 ns slew of ``tests/cases/rc_fixture.spice`` came out
0.08 % short at 50 ps and 1.1 % short at 200 ps.

The table below compares these settings and the trapezoidal rule at a
fixed 5 ps step (the settings of the Liberty of commit 1bcc2bb) with a run
at a step of 0.5 ps or less, on decks that ``bulqa cells char`` wrote for
the extracted cells of commit 1bcc2bb, run alone with ``ngspice -b`` with
each transient line set to the method. The first row is seven points of
GQFF_X1's clock-to-Q table at typ (transition index 0, 3 and 6 against load
index 0, 3 and 6, less two), the others all 49 points of a table. The figure
is the greatest difference over the points, and the time that of one core
for the seven GQFF_X1 points, both methods run at the same time.

======================  ==============  =================  =================
deck                    figure          trapezoidal, 5 ps  Gear, up to 50 ps
======================  ==============  =================  =================
GQFF_X1 CLK_Q typ       delay           0.03 %             0.04 %
GQFF_X1 CLK_Q typ       slew            1.30 %             0.72 %
GQFF_X1 CLK_Q typ       input charge    1.03 %             0.07 %
GQFF_X1 CLK_Q typ       time            65.5 s             33.6 s
INV_X1 A_Y typ          delay           0.96 %             0.50 %
INV_X1 A_Y typ          slew            7.59 %             1.07 %
INV_X1 A_Y typ          leakage read    147 nA             51.4 pA
INV_X1 A_Y fast         delay           1.63 %             0.64 %
INV_X1 A_Y fast         slew            12.62 %            1.29 %
MULLERC2_X1 A_Y fast    delay           0.13 %             0.08 %
MULLERC2_X1 A_Y fast    slew            1.97 %             0.58 %
DFF_X1 CLK_Q fast       delay           0.12 %             0.10 %
DFF_X1 CLK_Q fast       slew            3.60 %             0.87 %
======================  ==============  =================  =================

The reference runs stepped at 0.5 ps (GQFF_X1, DFF_X1) and 0.25 ps (INV_X1,
MULLERC2_X1) under the trapezoidal rule, and read 51.4 pA as INV_X1's
leakage at typ. The greatest slew errors of the 5 ps step lie at the
lightest load, where INV_X1's output moves in 6 to 7 ps at the fastest input
edge. ``tests/test_char.py`` holds the leakage read against an operating
point and the energy of an RC fixture against its hand value, and
``tests/test_char_sequential.py`` holds DFF_X1's clock-to-Q delays and slews
against a plain transient at a 2.5 ps step, within 1 %.

2 Figures
=========

The figures are written to Liberty as defined below. A delay may be
negative, where a slow input edge meets a light load.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - definition
   * - cell_rise, cell_fall
     - 50 % of the input edge to 50 % of the output edge, for a flip-flop
       from the rising CLK edge (``rising_edge``)
   * - rise_transition, fall_transition
     - 20 to 80 % time of the output edge
   * - rise_power, fall_power of an arc
     - energy drawn from VDD between the input edge and the next one, less
       the leakage over that time, and less the load's C x VDD\ :sup:`2` on
       the edge that charges it (pJ)
   * - rise_power, fall_power of an input pin
     - the same for an edge that leaves the output where it is, per input
       transition at 1 fF, with the state as its ``when`` (flip-flops
       only)
   * - leakage_power
     - power of every source in a static state, the input drivers
       included, because gate leakage is drawn from the driving cell's supply
       (pW); for a sequential cell each held output is a state of its own
   * - cell_leakage_power
     - mean of the states' leakage
   * - rise_capacitance, fall_capacitance
     - charge drawn from the input driver over VDD, with the input ramped at
       0.0966 ns and the output loaded with 1 fF (pF); for MULLERC2_X1 on the
       edges that move Y, for a flip-flop on the edges with the other input
       low
   * - capacitance
     - mean of the rise and fall values
   * - setup_rising
     - least time from 50 % of D to 50 % of the rising CLK edge at which the
       flip-flop passes (section 3), D rising (rise_constraint) or falling
   * - hold_rising
     - least time from 50 % of the rising CLK edge to 50 % of D changing
       back at which the flip-flop passes, D rising or falling
   * - min_pulse_width
     - least CLK high (rise_constraint) or low pulse, 50 % to 50 %, at which
       the flip-flop passes, the greater of Q rising and Q falling

Where an input switches the output in more than one state of the other
inputs, each state is simulated and every table holds the greatest value of
those states at each point. At small input transitions the energy of a
falling output of INV_X1 is negative, because the rising input returns the
charge of the gate-to-source and wiring capacitance to VDD. The sum of the
rise and fall energy of an arc is the energy of one full cycle.

MULLERC2_X1 holds its state in a ``statetable`` with the internal node IQ,
and Y is its ``state_function``. Its arcs A to Y and B to Y are
``positive_unate``, each with the side state that lets it switch, the other
input already at the new level and the output at the old one. DFF_X1 and
GQFF_X1 each have an ``ff`` group with ``next_state : "D"`` and
``clocked_on : "CLK"``. Their constraint tables take the transitions
0.0186, 0.3294 and 2.5074 ns of D (index_1) and CLK (index_2), and their
width tables those of CLK.

The Verilog models take their function from the catalog and hold a state in
a reg where the cell has one. Their specify delays come from the typical
Liberty at input transition 0.3294 ns and load 0.0648 pF, and the
``$setuphold`` and ``$width`` limits of the flip-flops at transitions of
0.3294 ns.

TAP and FILL have no device and no logic. Their Liberty entries hold their
area and their measured leakage of 0, and they are marked ``dont_use`` and
``dont_touch`` (FILL also ``is_filler_cell``). The sign-off judges them by the
bench ``benches/supply_current.sp``, whose rows ``tap_supply`` and
``fill_supply`` bound the static current between their rails at 1 pA at every
corner.

3 Constraint searches
=====================

Every constraint run starts from a held state with the old Q, as in
section 1.2, and applies the constrained edges with 1 fF on Q. The held
state of each run is given below.

==============  ======  =========  ==============================================
run             CLK     D          constrained edges
==============  ======  =========  ==============================================
setup           low     old level  D to the new level, then CLK rises
hold            low     new level  CLK rises, then D back to the old level
high pulse      low     new level  CLK rises and falls, Q moves on the rise
low pulse       high    new level  CLK falls and rises, Q moves on the rise
==============  ======  =========  ==============================================

A run passes when Q ends within 2 % of VDD of its new rail 2.04 ns after
the last edge, and its clock-to-Q is at most 1.10 times the settled value.
The settled value is measured in the same process for each CLK transition,
with the D edge ending 2 ns before the CLK ramp starts (setup), with no D
edge after the clock (hold), or with a pulse as long as the CLK ramp plus
2.04 ns (widths). Each width pulse has both of its ramps in full, so a
width is never less than the CLK ramp (the transition divided by 0.6), and
a pass at that floor ends its search.

Each point is searched in six runs, fewer once the bracket is 1 ps wide or
less, and up to eight more while a bracket is wider than 10 ps. Its table
value is the least passing value tried, so it lies above the constraint by
at most its bracket. The first run is at the seed. Until a run has passed and another has failed,
each further run steps away from the seed toward the other outcome by the
first step, then twice as far, and so on. Once the result is bracketed, a
run is placed by a secant through the logarithm of the clock-to-Q excess of
the two runs nearest the bracket. The bracket is halved instead where the
secant falls within a tenth of its ends, or where the last two runs placed
inside it fell on the same side, since the secant then creeps toward that
end.

The middle point of a table is searched first, then the points one step
from it, then the corners. A constraint moves less than in proportion to
the transition, so a point beyond the middle takes 0.35 of the straight
line through the middle and the point across it.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - point
     - seed
     - first step
   * - middle (0.3294 ns, 0.3294 ns)
     - 0 ns
     - 0.1 ns
   * - one step toward 0.0186 ns
     - value of the middle
     - 0.2 x the change of transition
   * - one step toward 2.5074 ns
     - value of the middle, plus 0.35 of the line through the point
       across it
     - 0.2 x the change from the middle
   * - corner
     - value of the middle, plus its two neighbours' changes from it
     - 0.2 x the sum of those changes

No first step is less than 0.02 ns. Widths are seeded by their excess over
the floor, so the middle starts at its floor. The final brackets of the
Liberty in ``lib/``, from the least passing value down to the greatest
failing one, are given below. The other points were widths that passed at
their floor.

=========  ========  ==============  ===========  ==========
cell       brackets  median (ps)     widest (ps)  floor
=========  ========  ==============  ===========  ==========
DFF_X1     120       5.8             9.8          24
GQFF_X1    122       6.2             10.0         22
=========  ========  ==============  ===========  ==========

With six runs only, 15 of GQFF_X1's 122 brackets were wider than 100 ps,
and its setup at the slow corner, near 1 ns, ended with a bracket of
1436 ps (D at 0.3294 ns, CLK at 2.5074 ns), because the middle point takes
five runs to step past it (0, 0.1, 0.3, 0.7 and 1.5 ns). The runs that
narrow a wide bracket lowered GQFF_X1's constraints by up to 0.61 ns at
slow, 0.20 ns at typ and 0.07 ns at fast, and DFF_X1's by up to 0.04 ns.

4 CI budget
===========

The counts below are those of ``bulqa cells char`` for each cell and corner.
A run is one transient or one operating point. A search may stop early, so
its counts are bounds, and the last column gives those of the run named at
the end of this section at the typical, slow and fast corners.

============  =======================  =========  ==========  =============
cell          process                  processes  runs, most  runs
============  =======================  =========  ==========  =============
INV_X1        table A to Y             1          49          49
INV_X1        leakage and pins         1          3           3
TAP           leakage                  1          1           1
FILL          leakage                  1          1           1
MULLERC2_X1   tables A to Y, B to Y    2          98          98
MULLERC2_X1   leakage                  1          6           6
DFF_X1        table CLK to Q           1          49          49
DFF_X1        leakage and pins         1          15          15
DFF_X1        setup and hold tables    4          516         245, 269, 240
DFF_X1        width tables             2          196         51, 55, 48
GQFF_X1       table CLK to Q           1          49          49
GQFF_X1       leakage and pins         1          15          15
GQFF_X1       setup and hold tables    4          516         267, 285, 256
GQFF_X1       width tables             2          196         54, 75, 56
total                                  23         1710        903, 970, 886
============  =======================  =========  ==========  =============

Three corners take 69 processes and, in that run, 2759 runs. A run of the
extracted GQFF_X1 takes 3 to 4 ms of processor time per time point, and
the truncation-error test places about 300 points on each input edge of the
clock-to-Q table.

GQFF_X1 was characterised alone at three corners with 2 workers on two
cores, by ``taskset -c 2,3 .venv/bin/bulqa cells char --cells GQFF_X1
--jobs 2``, three times: with a clock pulse that stores the old state
before every flip-flop run and a fixed 5 ps step (commit 64ba7ad), with
every run from a held state and the same step (commit 0ad4629), and with
every run from a held state under the integration of section 1.3
(commit 344c1b9). The table below gives the process minutes of the three
runs, each the sum over the three corners of a process's time from the
start to the end of its run folder, with the simulated time of the typical
corner. The first run simulated 4497 ns at typ and the other two 2474 ns.

=========================  ==========  ===============  =====================
process                    runs        simulated (ns)   process minutes
                                                        pulse, held, Gear
=========================  ==========  ===============  =====================
table CLK to Q             49          936              33.7, 20.5, 10.6
leakage and pins           15          211              6.2, 5.4, 2.6
setup and hold tables      226 to 228  1121             54.8, 34.7, 19.4
width tables               44 to 54    206              10.6, 6.8, 4.2
total                      334 to 346  2474             105.3, 67.4, 36.8
=========================  ==========  ===============  =====================

The minutes below were measured on two cores of this machine, with the
virtual environment already installed.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - stage
     - minutes
   * - ``make cells``: layout, extraction and characterisation of INV_X1,
       TAP and FILL with 2 workers, on commit c512c5d
     - 0.26
   * - ``pytest``, on commit c512c5d
     - 0.74
   * - ``signoff run signoff/cells.toml``, on commit c512c5d
     - 0.27
   * - characterisation of the five cells at three corners with 2 workers,
       on commit 753d3a3 with the sequential benches added to the working
       tree (27.5 minutes of processor time)
     - 13.8
   * - characterisation of GQFF_X1 alone at three corners with 2 workers,
       each run after a clock pulse, on commit 64ba7ad (103.7 minutes of
       processor time)
     - 52.7
   * - the same with every run from a held state, on commit 0ad4629 (66.4
       minutes of processor time)
     - 34.1
   * - the same under the integration of section 1.3, on commit 344c1b9
       (36.5 minutes of processor time)
     - 18.8

The stages of ``.ci/run`` were timed on two cores (``taskset -c 0,1``)
from clean clones with an empty HOME, and are listed below for commit
a528416 beside the figures before the integration of section 1.3. Those
came from the CI run of commit 004e61d for the virtual environment and
``make cells``, and from runs of ``pytest``, ``make block`` and
``signoff run signoff/cells.toml`` on commit ec253ac in the same folder.
The whole ``.ci/run`` of commit f11dde6 took 41.7 minutes on six cores
(``taskset -c 2-7``).

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - stage
     - 004e61d, ec253ac (min)
     - a528416 (min)
   * - virtual environment
     - 13.1, with the layout
     - 1.0
   * - ``bulqa cells build``, GQFF_X1 drawn beside the other cells
     - in the row above
     - 4.8
   * - ``signoff extract`` and ``bulqa cells char`` of the six cells at
       three corners
     - 52.7
     - 20.4
   * - ``pytest`` (471 tests and one listed miss on a528416)
     - 5.5
     - 2.8
   * - ``make block``
     - 1.4
     - 0.9
   * - ``signoff run signoff/cells.toml``, with the strike benches and the
       three faults
     - 15.8
     - 8.3
   * - total
     - 88.5
     - 38.3

The characterisation takes half of CI on two cores, and GQFF_X1 about three
quarters of it. No corner, table or check was dropped to shorten it: the
step follows the truncation-error test (section 1.3), the write and
comparison benches integrate the same way, and the cells are drawn in
parallel.

The Liberty and Verilog in ``lib/`` and ``verilog/`` were written by
``taskset -c 0,1 .venv/bin/bulqa cells char --jobs 2`` on the search of
section 3 with its narrowing runs (commit a528416), on the extracted
netlists of the six cells with the widened C-element of GQFF_X1 (layout of
commit 1bcc2bb), in 21.8 minutes on two cores (43.0 minutes of processor
time).
