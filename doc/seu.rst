=====================
bulqa strike engine
=====================

1 Strike
========

A particle strike on a node is modelled as a current into it that starts
at the strike time and is zero before it:

.. math::

   I(t) = \frac{Q}{\tau_a - \tau_b}\left(e^{-t/\tau_a} - e^{-t/\tau_b}\right)

``bulqa.seu.source`` writes it as an ngspice EXP current source that rises
with tau_b and falls with tau_a from the same start, which gives the
difference of the two exponentials and a breakpoint at the strike time. Its
charge is Q. The specification's pulse is the pass mark, and the 65 nm
values of the reference documents give a comparison column only.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 17 16

   * - pulse
     - charge
     - tau_a
     - tau_b
     - peak after the strike
     - charge in after 1 ns
   * - specification
     - 100 fC
     - 200 ps
     - 50 ps
     - 92 ps
     - 99.1 %
   * - reference documents, 65 nm
     - 24 fC
     - 145 ps
     - 45 ps
     - 76 ps
     - 99.9 %

The sense of a strike is taken from the struck node's voltage at the strike
time, in a run of the same stimulus without the strike. A node above VDD/2
is discharged, as an nMOS drain collecting electrons, and a node below it is
charged, as a pMOS drain. No table of senses is kept. The strike run checks
that the node stands on the same side of VDD/2 just before the strike, so a
sense taken from anything else stops the study.

A strike must land, which means that the struck node crosses VDD/2. The run
at the top of every sweep (1000 fC) and every run of the bench ``seu_dff``
(100 fC) stop the study with the node named when it does not. The runs that
``bulqa seu`` makes at 100 fC report whether they landed, because a strong
node holds against 100 fC (Q of DFF_X1 in state 0, net4 of sg13g2_dfrbp_1
in state 0).

2 Runs
======

Each run starts inside the phase in which the struck latch holds, with CLK
steady at that phase's level (high while the master holds, low while the
slave holds) and D at the stored value. The operating point holds every
storage node at its level in the stored state through ``.ic`` and solves the
rest of the cell around it. The transient then frees those nodes, so no
clock edge and no capture is simulated before the strike. The strike falls
1 ns into the run, and the phase lasts 5 ns, half of a 10 ns clock period.
Where D is to be opposite to the stored value, it changes 0.5 ns before the
strike with a 50 ps edge. The storage nodes that hold Q's value in a state
are listed in ``bulqa.catalog`` with the other nodes of the cell (section 4).

.. list-table::
   :header-rows: 1
   :widths: 24 24 24 28

   * - struck node
     - phase
     - D
     - latches judged
   * - storage node
     - its latch holds
     - the state
     - its own
   * - internal clock node
     - high and low
     - opposite
     - both, the slave alone with CLK low
   * - writer output
     - its latch holds
     - equal and opposite
     - both, the slave alone with CLK low and D opposite
   * - output stage
     - low
     - the state
     - both
   * - stack node (kit cell)
     - its latch holds
     - the state
     - both
   * - pair of storage nodes
     - the hold phase of each latch
     - the state
     - its latch, or both across the latches

With CLK low the master is open, and a D opposite to the stored value is
being written into it when the strike falls. At the slow corner an NMOS pass
device of GQFF_X1 still pulls its node up 0.5 ns after D changes, so the
master is not judged in those runs.

Each run gives three outcomes.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - outcome
     - definition
   * - state upset
     - when the run ends, some node of a judged latch is more than 10 % of
       VDD from the rail that it held before the strike, flipped or stuck
       half-way
   * - output glitch
     - Q crosses VDD/2 between the strike and the end of the run
   * - recovery time
     - from the strike to the first sample after which every node of the
       judged latches stays within 10 % of VDD of its rail, none after an
       upset

A run ends at the end of its phase, or earlier once every storage node and
Q have been within 10 % of VDD of a rail, and each other struck node within
10 % of VDD of its level before the strike, for 0.5 ns. The 0.5 ns are
counted from 1 ns after the strike, when 99 % of the charge is in, because a
node with little to restore it still drifts within its band before then. A
latch settled at its rails keeps that state until the clock changes, so the
state at the early end stands for the one at the end of the hold phase. A
latch stuck between its rails runs to the end of the phase, 5 ns. In ngspice a
settle timer (1 pF charged at 1 mA while every such node is settled, and
emptied when one is not) ends the transient through ``stop when``, and the
engine checks the settling again on the samples. After each such stop
ngspice logs "Too many iterations without convergence" and "tran simulation
interrupted", which are not failures. A run that fails to converge is
aborted with "Timestep too small", which stops the study.

All strikes of one cell and corner share one ngspice process in pipe mode,
which loads the models and the netlist once and steps node, state, charge
and sense with ``alterparam`` and ``reset``. The process runs with one thread
in its own empty folder, with the kit's ``.spiceinit``. The run without
strike, which gives each node's level just before the strike, is made once
for each phase, state, D and time of its change, and runs to the strike.

The largest time step is 5 ps. It was set by the runs below on the schematic
of DFF_X1 at the typical corner, node M in state 1, whose critical charge
for an upset is 21.48 fC, struck at 19.33 fC (0.9 of it).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - largest step
     - outcome at 19.33 fC
     - recovery time
     - critical charge
   * - 10 ps
     - recovers, no glitch
     - 425.0 ps
     - 21.48 fC
   * - 5 ps
     - recovers, no glitch
     - 422.5 ps
     - 21.48 fC
   * - 2 ps
     - recovers, no glitch
     - 419.0 ps
     - 21.48 fC
   * - 1 ps
     - recovers, no glitch
     - 418.5 ps
     - 21.48 fC

At 5 ps the outcome is that of the 1 ps run and the recovery time lies 1.0 %
above it, against the 5 % allowed.

3 Critical charge
=================

The critical charge of each node and condition is bisected twice, for a
state upset and for an output glitch, on a logarithmic scale from 0.1 to
1000 fC. A search runs both ends, then 14 midpoints, which leave the least
charge with the event within a ratio of 1.00056 of the greatest charge
without it. The two searches share the runs that fall on the same points. A
node that holds at 1000 fC is reported as above 1000 fC, and one upset at
0.1 fC as below 0.1 fC. Each node and condition also gets one run at 100 fC,
for its recovery time and whether it landed, and one at 24 fC with the 65 nm
pulse for the comparison column.

``--draw N --seed S`` strikes N drawn nodes, conditions, strike times and
charges. The charge is drawn evenly on the logarithmic scale from 0.1 to
1000 fC, and the strike time from 0.5 ns after the phase opens, so that a
new D cannot reach the closing latch, to 1 ns before it ends. The number of
upsets is a score for reviews and gates nothing.

4 Nodes
=======

The nodes of the library's flip-flops are listed by kind in
``bulqa.catalog``, and ``bulqa.seu.nodes`` reads them from there. Every net
inside DFF_X1 and GQFF_X1 belongs to exactly one kind, which a test holds
against each schematic, and a strike bench stops on an extracted netlist
that holds a net of no kind. The nodes of sg13g2_dfrbp_1 were named from its
schematic in the kit's ``sg13g2_stdcell.spice`` and are the nets of its
extracted netlist. The kit cell is simulated with RESET_B tied to VDD, as a
reference only.

.. list-table::
   :header-rows: 1
   :widths: 16 22 38 24

   * - kind
     - DFF_X1
     - GQFF_X1
     - sg13g2_dfrbp_1
   * - master storage
     - M, MN
     - MA, MB, MC, MD
     - net6 (from Db through the gate open while CLK is low), net4
   * - slave storage
     - S, SN
     - SA, SB, SC, SD
     - net5 (Q), net2
   * - internal clock
     - CLKN, CLKP
     - CLKN_A to CLKN_D, CLKP_A to CLKP_D
     - clkneg, clkpos
   * - writer output
     - DN, WM, WMN (master), WS, WSN (slave)
     - DN, WA to WD (master), WSA to WSD (slave)
     - db (master)
   * - output stage
     - Q
     - CE, PCE, NCE (C-element), Q
     - net1, Q, Q_N
   * - stack
     -
     - PMA to PMD, NMA to NMD (master), PSA to PSD, NSA to NSD (slave)
     - net7, net9, net8, net10 (master), net3, net11, net12 (slave)

In a stored state Q holds the value of M and S in DFF_X1, of MB, MD, SB and
SD in GQFF_X1, and of net4 and net5 in the kit cell. The other storage nodes
hold its complement.

5 Command
=========

``bulqa seu CELL`` strikes the netlist that ``signoff extract`` wrote to
``build/extracted/CELL.spice``. The runs of DFF_X1 in this document were
made on its schematic with ``--netlist cells/DFF_X1.spice``, before its
layout entered the library. The charges of the extracted DFF_X1 beside those
of the kit cell, single and in pairs, are in the cell datasheet, section 7.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - option
     - effect
   * - ``--single``
     - critical charges of each node alone, the default
   * - ``--pairs``
     - critical charges of each pair of storage nodes, struck at once with
       equal charge
   * - ``--draw N --seed S``
     - N drawn strikes, and their upsets printed
   * - ``--state 0|1``
     - one state only, both by default
   * - ``--node NAME``
     - these nodes only
   * - ``--corner typ``
     - typ, slow, fast or any corner of ``signoff/cells.limits.toml``
   * - ``--netlist PATH``
     - another netlist of the cell
   * - ``--out build/seu``
     - folder of the results

It prints a table and writes ``CELL_CORNER_MODE.csv``, a plot of the
waveforms of the upset of least charge (``CELL_CORNER_MODE.png``), and the
deck, commands and log of its ngspice process. A missing or garbled
netlist, an unknown node, cell or corner, a kit that is not found or a
failed ngspice run gives one line and a non-zero exit, and nothing is
written. The run folders lie in a temporary folder that is removed at the
end.

6 Sign-off benches
==================

Four command benches of ``signoff/cells.toml`` carry the strike rows of the
specification. Each runs once for each corner of its rows, on
``$SIGNOFF_HEADER`` and the netlists that ``signoff extract`` wrote, with one
ngspice process for each cell and corner, and the largest time step at
20 ps. The benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 34 28 24

   * - bench
     - strikes
     - figures
     - rows
   * - ``seu_dff``
     - every storage node of DFF_X1 at 100 fC, both states
     - ``upsets`` (state upsets), ``glitches``
     - seu_dff_control
   * - ``seu_gqff``
     - every storage, clock and writer node of GQFF_X1 at 100 fC, both
       states, in the conditions of section 2
     - ``upsets``, ``clock_upsets``, ``writer_upsets`` (state upsets plus Q
       glitches of each kind), ``recovery_ns``
     - seu_gqff, seu_gqff_clock, seu_gqff_writer, seu_gqff_recovery
   * - ``seu_pairs``
     - the twelve pairs of GQFF_X1 within a latch at 100 fC each, both
       states
     - ``upsets`` (state upsets), ``glitches``
     - seu_pairs
   * - ``seu_output``
     - bisection of the output stages of GQFF_X1 (CE, Q), DFF_X1 (Q) and
       sg13g2_dfrbp_1 (net1, Q) for a glitch of Q, and of the kit cell's
       slave nodes for an upset, both states
     - ``glitch_fC`` of each flip-flop, and each node's least charge
     - seu_output

The first three are ``benches/seu_bench.py``. ``recovery_ns`` is the longest
recovery of all strikes of the bench. An upset never recovers, so it counts
as the time from its strike to the end of its run, which is above the limit
of seu_gqff_recovery. The output-stage bench is ``benches/seu_output.py``,
whose searches are those of section 3. A strike that does not land, a node
of no known kind, a missing or garbled netlist and a failed ngspice run each
stop a bench with a non-zero exit and one line naming the cell, the corner
and the strike.

The time step of 20 ps was set on the extracted GQFF_X1 at the slow corner,
struck on MD in state 1 with CLK high, the strike with the longest recovery
of ``seu_gqff``. A second deck, written apart from the engine in
``tests/test_seu_recovery.py``, captures the state on a real clock edge,
injects the strike as a behavioural current and runs at a 1 ps step with no
stop rule. The recovery times of both are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - run
     - largest step
     - recovery (ns)
   * - second deck
     - 1 ps
     - 2.0095
   * - engine
     - 5 ps
     - 2.0125
   * - engine
     - 10 ps
     - 2.015
   * - engine (``seu_gqff``)
     - 20 ps
     - 2.020

The runs were made on the netlist extracted from the layout of commit
1bcc2bb. At 20 ps the recovery lies 0.5 % above that of the second deck,
against the 5 % allowed, and ``tests/test_seu_recovery.py`` holds it there.
On the first layout (commit 170c08b) the same strike gave 2.0635 ns in the
second deck and 2.080 ns at 20 ps, and one-off sweeps of all 84 strikes of
``seu_gqff`` at the slow corner, which are not kept, gave the same outcome
at 10 ps and at 20 ps, and so did the first 76 at 5 ps, where the run was
stopped.

7 Critical charges
==================

The table holds the least charge that upsets the struck latch, for each
storage node alone at the typical corner, from the runs of
``bulqa seu DFF_X1 --netlist cells/DFF_X1.spice --single --corner typ`` and
``bulqa seu sg13g2_dfrbp_1 --single --corner typ``. DFF_X1 is its schematic,
without wiring or junction capacitance, and the kit cell is extracted. In
both cells every charge that upsets a storage node also glitches Q, and the
least charge for a glitch lies at most 0.5 % below the one for an upset.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 18 18

   * - DFF_X1
     - sg13g2_dfrbp_1
     - DFF_X1, state 0
     - DFF_X1, state 1
     - dfrbp_1, state 0
     - dfrbp_1, state 1
   * - M
     - net4
     - 36.27 fC
     - 21.48 fC
     - 114.4 fC
     - 81.82 fC
   * - MN
     - net6
     - 21.48 fC
     - 36.27 fC
     - 18.41 fC
     - 23.36 fC
   * - S
     - net5
     - 35.39 fC
     - 20.51 fC
     - 33.11 fC
     - 21.38 fC
   * - SN
     - net2
     - 24.13 fC
     - 38.61 fC
     - 29.39 fC
     - 29.59 fC

Both cells are upset at 100 fC on every storage node except net4 of the kit
cell in state 0, which its 0.74 um nMOS holds below VDD/2. The other nodes
are in the CSV files. Their least charges for an upset are 46.90 fC (CLKN)
and 94.64 fC (WS) for DFF_X1, and 77.96 fC (clkneg), 75.16 fC (db) and
18.28 fC (net9) for the kit cell. No strike on the output stage upsets a
latch. The least charge that glitches Q from it is 74.78 fC for DFF_X1 (Q in
state 1) and 62.40 fC for the kit cell (Q in state 1).

Struck in pairs with ``--pairs``, the storage nodes of DFF_X1 at the typical
corner are upset from 10.95 fC (S and SN, state 1) and 11.13 fC (M and MN),
about half the charge of one node alone, on the schematic. In 20 draws with
seed 1, 5 strikes upset the cell.

8 Budget
========

The strike benches of the sign-off make the runs below at each corner of
their rows, counted from the catalog by ``tests/test_seu_budget.py``. Each
run without strike reaches only the strike time, and each strike run ends
0.5 ns after its latch settles, or at the end of its 5 ns phase.

.. list-table::
   :header-rows: 1
   :widths: 22 22 18 18 20

   * - bench
     - cell
     - strikes a corner
     - corners
     - strikes in all
   * - ``seu_dff``
     - DFF_X1
     - 8
     - 7
     - 56
   * - ``seu_gqff``
     - GQFF_X1
     - 84
     - 7
     - 588
   * - ``seu_pairs``
     - GQFF_X1
     - 24
     - 2
     - 48

The times below were measured with ``signoff sim`` on two cores
(``taskset -c 0,1``, ``-j 2``) or one core (``taskset -c 7``), on the
netlists that ``make cells`` extracted at commit 170c08b. Each includes
the extraction match that ``signoff sim`` makes before its benches.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - run
     - cores
     - ngspice runs
     - seconds
   * - ``seu_gqff``, seven corners
     - 2
     - 644
     - 399
   * - ``seu_pairs``, typ and slow
     - 2
     - 56
     - 32
   * - ``seu_output``, typ
     - 1
     - 230
     - 169
   * - ``seu_output``, slow
     - 1
     - 230
     - 73

A strike run of the extracted GQFF_X1 takes about 1.2 s at the 20 ps step,
against about 5 s at the 5 ps of ``bulqa seu``. The whole CI budget is in
doc/characterisation.rst section 4.
