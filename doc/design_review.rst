=========================
bulqa design review table
=========================

1 Findings
==========

Each row below is a failing case found against the design, with its
severity, the fix taken or the reason for none, and the test or run that
covers it. Where the covering part is not built yet, the row names the part
that will carry it and the matching entry of signoff/pending. The first nine
rows come from the review of the architecture before any design work, whose
cases were shown by short schematic-level ngspice runs with the kit's models
or by arithmetic. Row 10 was found while the row template was drawn. Rows 11
to 13 are cases of a second review of the plan, each run at schematic level
with the decks under ``benches/review``. Rows 14 to 19 come from a review of
the plan as changed by rows 10 to 13, made by arithmetic and by schematic-level
runs whose decks are not kept in the repository. Rows 20 to 22 are findings
16 to 18 of the design review of the architecture, section "Second round,
after the first cells", shown there by arithmetic and by schematic-level runs
that are not kept here. Rows 23 to 25 were found while the cells of bulqa's
own generator and the routed block were drawn. Rows 26 to 30 come from the
review of a change of plan that let hardened cells wire on Metal3, made on a
trial GQFF_X1 by block, DRC and extraction runs. The change was not taken.
Rows 31 to 36 come from the review of a second proposal, in which Metal2 and
Metal3 keep off the rail bands and each pin keeps a Metal2 track clear. That
review ran one power grid, three routing runs on LEF abstracts and one DRC run
of drawn cases. It found the power grid's stacks inside the rails, narrow
wires clean when abutted in every flip, and a block of 13 abstracts of 63
sites routed with no violation when each pin kept 1.2 um of Metal2 and Metal3
clear. The generator carries the second proposal, but GQFF_X1 has not routed
with it yet (row 25). Rows 37 to 40 come from the review of a third proposal,
a template of 16 tracks (6.72 um) for every cell, made on a GQFF_X1 drawn at
that height in a scratch copy by strike, characterisation and block runs that
are not kept in the repository. That change was not taken. Rows 41 to 44 come
from the review of a fourth proposal, GQFF_X1 drawn two rows high with GatPoly
jumpers under the middle rail, made by five DRC runs of drawn cases, seven
OpenROAD placement runs of two-row stand-ins and one ngspice run, none kept in
the repository. Rows 45 to 48 were found while that cell was drawn. Row 49 is
the folded floorplan of GQFF_X1, and rows 50 to 54 come from the review of it,
made by seven schematic-level and extracted ngspice runs and by arithmetic,
none kept in the repository. Rows 55 and 56 were found while it was drawn,
and rows 57 and 58 in the drain spacing report after it was drawn. Rows 59
to 61 are findings 19 to 21 of the design review of the architecture,
section "Third round, after GQFF_X1 was first drawn". Rows 62 and 63 were
found while the strike benches of GQFF_X1 were run, row 64 when the
characterisation's transients were compared with runs at a finer step, and
row 65 when GQFF_X1's constraint brackets were counted. Rows 66 to 72 come
from the review of the one-row generator before it is built, made by runs
of the kit's DRC deck and its maximal rules on drawn cases, by OpenROAD's
tapcell on the block's floorplan and by arithmetic, none kept in the
repository.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Slave nodes written from the master nodes through nMOS passes join two
       equal latches at the clock edge. A GQFF with 0.30 um latch devices and
       2 fF added on SB and SD kept Q stuck at tt and ss, and at ss the slave
       wrote the master back. Two DICE latches joined this way failed too.
     - critical
     - Every storage node is written by its own inverter through its own
       clocked pass device, fed from the previous stage's node of the
       opposite state (SA from MB, SB from MA, SC from MD, SD from MC), in
       every flip-flop. The rule is part of each flip-flop's catalog entry.
     - Spec rows ``transfer`` and ``transfer_q`` (``benches/transfer.sp``,
       5 fF on every slave node, both polarities) on the extracted DFF_X1 and
       GQFF_X1 at the slow and skewed corners, and
       ``tests/test_transfer_bench.py``.
   * - 2
     - A 100 fC strike with the specification's pulse holds a slave node that
       drives Q through one inverter past VDD/2 for 250 to 450 ps, so DICE and
       TDICE glitch Q whatever the interlock does, and the unguarded Quatro
       flips by design. One zero-glitch row for every hardened cell fails on
       a clean build.
     - critical
     - One row per cell. GQFF_X1 is bound on state upsets and output
       glitches, DICEFF_X1 and TDICEFF_X1 on state upsets with glitches
       printed, QUATROFF_X1 is a stretch row, and both layout faults point at
       ``seu_gqff``.
     - Spec row ``seu_gqff`` (bench ``seu_gqff``: 0 upsets of 16 storage
       strikes at each of the seven corners, with Q glitches counted), and
       the faults ``delete_n6`` and ``bypass_celement``. Not built yet:
       ``cells:spec:seu_dice``, ``cells:spec:seu_tdice``,
       ``brief:stretch:seu_quatro``.
   * - 3
     - Separate ngspice runs for 7 x 7 tables, 4 x 4 constraint grids and
       11-step bisections come to about 13,000 runs for five flip-flops at
       three corners, about 124 minutes on 2 cores against a 60-minute CI.
     - critical
     - One ngspice process per table, cell and corner, stepping with
       ``alter`` and ``alterparam`` so the models load once; constraints on a
       3 x 3 subset with at most six runs per point; the budget kept as
       counts and measured seconds.
     - The CI budget tables of doc/characterisation.rst section 4, measured
       on 2 cores with DFF_X1 characterised at three corners. The second
       flip-flop's counts come with its Liberty:
       ``cells:liberty:GQFF_X1/*``.
   * - 4
     - A guard-gated Quatro latch struck on A in state 0 is left with A
       floating high when N2 is as strong as P2. The C-element holds Q, so a
       Q-only bench passes while the latch waits for a second strike.
     - major
     - Three outcomes per strike (state upset including a stuck half-flip,
       output glitch, recovery time) and a recovery limit of 2.0 ns.
     - The strike engine's outcomes, held by ``tests/test_seu_engine.py``
       and ``tests/test_seu_dff.py`` on DFF_X1; spec rows ``seu_gqff`` and
       ``seu_gqff_recovery`` on the extracted GQFF_X1; the fault
       ``delete_n6``, whose latch is left upset by strikes on MA and SA with
       Q = 1 at typ and is caught as a state upset by
       ``tests/test_strike_sweep.py``.
   * - 5
     - A strike of the wrong sense pushes a node towards its own rail, Q never
       moves and the node reads as immune up to 1000 fC.
     - major
     - The sense is taken from the node's voltage before the strike, a run
       whose struck node does not cross VDD/2 at the specification's charge
       fails, and DFF_X1 is a control that must upset.
     - Spec row ``seu_dff_control`` (bench ``seu_dff``), every strike of
       the benches ``seu_gqff`` and ``seu_pairs``, which stop on a strike
       that does not land, the capacitor strike and sense tests in
       ``tests/test_seu_search.py`` and ``tests/test_seu_engine.py``, and the
       planted fault ``halve_charge``, which the integral test in
       ``tests/test_seu_source.py`` catches.
   * - 6
     - Under a layout fault a bench reaches only nets labelled in the top
       cell, so a probe of ``xdut.sa`` voids the run, and a crash is no
       catch.
     - major
     - Generators label every storage node on its Metal1 in the top cell.
       The LEF writer takes pins from the catalog's ports only.
     - ``tests/test_lef.py`` (an inner label never becomes a pin),
       ``tests/test_template.py`` (GQFF_X1 labels every storage and clock
       node on its Metal1), and the faults ``delete_n6`` and
       ``bypass_celement``, run end to end by ``signoff run``, whose benches
       reach the storage nodes of the damaged layout.
   * - 7
     - A layout fault with no build command leaves the copy's extracted
       netlist unpatched, so the fault reads as not caught; with the whole
       build as its command each fault repeats characterisation.
     - major
     - Each layout fault removes its gates from the copy's built GQFF_X1 in
       seconds (``tests/faults/remove_gates.py``), where a redraw takes
       8 minutes, and runs ``signoff extract`` on it alone, with relative
       paths.
     - The faults check of ``signoff run`` with ``delete_n6`` and
       ``bypass_celement``.
   * - 8
     - The fast corner's Liberty was to ship unchecked although the die's
       hold timing rests on it.
     - major
     - All three corners are characterised and signed off.
     - Three ``[[corner]]`` entries in signoff/cells.limits.toml and the
       liberty item of ``signoff run signoff/cells.toml`` on the Liberty of
       all three, GQFF_X1's included.
   * - 9
     - sg13g2_io rails join only through abutting corner and filler cells,
       so a lab ring without them leaves sides isolated and LVS reports
       opens.
     - major
     - Both die uses have a complete ring, each with its own configuration,
       differing only in seal ring, fill and density.
     - Whole-die LVS of both configurations. Not built yet:
       ``brief:die:bench_probe``, ``brief:die:shuttle_submit``.
   * - 10
     - The template's rails of 0.56 um inside each cell, drawn by
       c4m-flexcell, break Cnt, Act, pSD and LU rules in INV_X1 and TAP.
     - major
     - Rails are 1.12 um inside each cell (2.24 um across an abutted edge).
     - ``signoff run`` drc and abutment on INV_X1 and TAP, and
       ``tests/test_template.py`` (a rail 0.01 um narrow fails).
   * - 11
     - Guard-gated Quatro latch in state 0, P1 and P2 sized to recover a
       strike on A. A 100 fC strike on D lets P1 lift A to about 1.09 V, which
       turns off P6, the only pull-up of D, while N6 is off because C is low.
       The latch stays near {1, 1, 0, 0} (still there after 1 us), and the
       mirror strike on C in state 1 does the same. It sticks from 20 fC with
       5 fF per node. No P1 and P2 width from 0.15 to 3.0 um recovers all
       eight node and state strikes at tt, because state 0 wants P1 stronger
       than N1 and the D strike wants the reverse.
     - critical
     - Every node of the GQFF_X1 latches is guarded: A gets a PMOS gated by B
       in series with P1 and an NMOS gated by D in series with N1, and B a
       PMOS gated by A in series with P2 and an NMOS gated by C in series with
       N2. With all devices at 0.30 um, every node in both states recovered at
       tt, ss, ff, sf and fs, at three supply and temperature points each,
       within 1617 ps. Recovery then needs no width ratio. The rule is part of
       the GQFF_X1 catalog entry.
     - ``benches/review/quatro_latch`` (``tt_plan.csv``, ``tt_plan_width.csv``,
       ``corner_guarded.csv``). Spec rows ``seu_gqff`` (met at all seven
       corners on the extracted cell) and ``seu_gqff_recovery`` (2.08 ns at
       slow, ``cells:spec:seu_gqff_recovery``).
   * - 12
     - CLK high, the flip-flop holds 0 and D is already 1. A 100 fC strike on
       the one internal CLKN (charged) or CLKP (discharged) stays past VDD/2
       for 280 to 690 ps and opens all four master pass gates at once, so D
       is written into every master node and the slave follows. Q changes
       without a clock edge at tt, ss and ff, in both polarities, and the
       same strike with CLK low writes the slave early. No row struck a clock
       node. One clock pair per storage node was not enough with the latch of
       row 11, because opening one gate reproduced its sticky strike.
     - critical
     - Each storage node has its own clock buffer pair for its master and
       slave pass gates, and the latch of row 11 is used. With both, all 336
       strikes on every clock and storage node, in both clock phases and
       states, and the 28 runs with no strike recovered at tt, ss, ff and
       the four skewed corner points,
       and both write polarities worked at ss, sf and fs with 5 fF on every
       slave node (master moved at most 26 mV). New spec rows
       ``seu_gqff_clock``, ``seu_dice_clock`` and ``seu_tdice_clock`` strike
       every internal clock node. The rule is part of each hardened
       flip-flop's catalog entry.
     - ``benches/review/clock_strike`` (shared and split clocks with the plan
       latch), ``benches/review/clock_guarded`` (split clock with the
       guarded latch). Spec row ``seu_gqff_clock`` (bench ``seu_gqff``: 0
       upsets of 32 clock strikes at each of the seven corners). Not built
       yet: ``cells:spec:seu_dice_clock``, ``cells:spec:seu_tdice_clock``.
   * - 13
     - Plan latch with P1 and P2 at 0.8 um, the smallest width that recovers
       a strike on A in state 0 at tt. At fs (1.20 V 25 C and 1.32 V -40 C)
       the same strike sticks, and at ss 1.20 V 25 C even 0.9 um sticks,
       yet tt, ss and ff at their own points would have passed a 0.8 um
       design whose write and recovery rest on the PMOS-to-NMOS ratio.
     - major
     - The latch of row 11 removes the ratio. Four skewed corners are added
       for the strike rows and the write bench: sf and fs at 1.08 V 125 C and
       at 1.32 V -40 C. Every ``seu_*`` row without a corner list holds at all
       seven corners, and ``transfer`` holds at the slow and skewed corners.
     - ``benches/review/quatro_latch`` (``corner_plan_width_a0.csv``,
       ``corner_guarded.csv``), ``benches/review/clock_guarded``. The
       corners in signoff/cells.limits.toml, spec row ``transfer`` on the
       extracted GQFF_X1 at sf and fs, and bench ``seu_gqff`` at all four
       skewed corners.
   * - 14
     - GQFF_X1 with guarded latches and a clock pair per node has about 90
       devices (45 pairs): 34 in the writers and pass gates, 32 in the two
       latches, 16 in the clock buffers and 8 in the C-element. At the kit's
       densest flip-flop (sg13g2_sdfbbp_1, 1.46 sites a pair) that is 66
       sites, or 160 um2, and at sg13g2_dfrbp_1's density 77 sites, or
       186 um2, against the 157.9 um2 (65 sites) of ``gqff_area``, before any
       guard stripe. The plan's own count of about 46 was already short.
     - critical
     - A device budget is set before GQFF_X1 is drawn, from nMOS-only pass
       devices (the two-stack keepers are easier to write) and the 8-device
       C-element. The per-node clock pairs stay, because a shared clock node
       opens two nodes of one latch. The limit is not eased. If the budget
       cannot meet it, the figures go to the users with the row left open.
     - Spec row ``gqff_area`` (``cells:spec:gqff_area``, 367.72 um2 for the
       two-row layout of 80 devices), and the lvs check, which matches the
       drawn GQFF_X1 to its schematic of 80 devices.
   * - 15
     - One transient per strike case costs 3.6 s for GQFF_X1, 2.6 s for
       DICE and 1.4 s for sg13g2_dfrbp_1 (15 ns, schematic netlist, one
       thread). Seven corners, the three clock rows, the faults at seven
       corners and transfer at five come to about 1,754 runs and 5,101 CPU
       seconds, 42.5 minutes on 2 cores for the strikes alone, against the
       17 minutes of the sign-off line and a 60-minute CI.
     - major
     - The upset bench chains independent strikes inside one transient per
       cell and corner, two hold phases in each 10 ns cycle, and the CI
       budget line is set from measured figures before the second hardened
       cell's strikes enter CI. No corner or row is dropped.
     - The strikes of one cell and corner share one ngspice process, each
       run starts from the held state (row 60), and the bench ``seu_gqff``
       takes 6 min 39 s for its 588 strikes at seven corners on two cores
       (doc/seu.rst section 8).
   * - 16
     - With 1.12 um rails inside each cell, 2.80 um are left between the
       rails, five Metal1 tracks (y = 1.68 to 3.36 um) and one contact band of
       0.68 um per half. The kit's 3.78 um row keeps 3.34 um and six tracks,
       so the 12-track template has less room for the hardened cells' guard
       stripes than the kit's row.
     - major
     - The rails stay 1.12 um for every cell, and the 0.56 um rail was not
       tried. MULLERC2_X1 and DFF_X1 route in one row with free columns
       beside their stations (row 24), and GQFF_X1 is drawn two rows high
       with its devices in two bands (rows 41 to 48).
     - The drawn checks of the sign-off on every cell, and
       ``cells:spec:gqff_area`` for the area the second row costs.
   * - 17
     - With the guarded latch, deleting N6 no longer restores the basic
       Quatro path. A strike on MA or SA in state 0 leaves the latch stuck
       near {1, 1, 0, 0}, with A and B floating at 1.22 to 1.69 V, at all
       seven corners, and Q never moves.
     - minor
     - The fault is still caught, by the state-upset outcome of a storage
       sweep on the extracted cell.
     - Fault ``delete_n6``: strikes on MA and SA with Q = 1 leave their
       latch upset at typ, and ``tests/test_strike_sweep.py`` fails with
       "state upset".
   * - 18
     - Both nodes of a pair struck with 100 fC each: all six pairs of the
       guarded latch upset, and after an opposite-state pair all four nodes
       are left undriven between -0.31 and 1.50 V until the next write. With
       the plan's latch five of six pairs upset.
     - minor
     - None in the circuit, because ``seu_pairs`` is a stretch row. The
       datasheet and the node spacing report will state that every pair
       upsets, not only A with C and B with D.
     - Stretch row ``seu_pairs`` (bench ``seu_pairs``: all 24 pair strikes
       upset at typ and slow, 8 glitch Q) and the pair table of the
       datasheet, section 5.4.
   * - 19
     - The clock rows named neither the latch judged after a clock-node
       strike nor when D changes, and the TDICE latches' clocked feedback
       devices were outside the one-node rule.
     - minor
     - Both latches are judged, D changes at least 0.5 ns before the strike,
       and the rule covers every clocked device of a latch, feedback devices
       included. The rows and the catalog rule say so.
     - Spec rows ``seu_*_clock``.

   * - 20
     - CLK high and D equal to the stored value. The writer output shared by
       MA and MC sits at VDD, and a 100 fC strike takes it to between
       -0.7 and -0.97 V. Both off pass devices then see 0.7 to 0.97 V from
       gate to source and open, the same-state pair is written together, and
       Q changes with no clock edge (fs, 1.08 V, 125 C, nMOS-only passes, and
       110 fC with transmission gates). A writer of MA alone recovered at
       500 fC. No row struck a writer output.
     - critical
     - Every master node has its own writer, and no node outside a latch
       reaches two storage nodes through off devices. Writer outputs are
       struck with D equal and opposite to the stored value. The rule is part
       of each hardened flip-flop's catalog entry.
     - Spec row ``seu_gqff_writer`` (bench ``seu_gqff``: 0 upsets of 36
       writer strikes, D equal and opposite, at each of the seven corners).
       Not built yet: ``cells:spec:seu_dice_writer``,
       ``cells:spec:seu_tdice_writer``.
   * - 21
     - State 0 with CLK high. A strike on the C-element output, held high
       through two series PMOS, takes it to -0.15 V at 20 fC at ss, 1.08 V,
       125 C, and Q to 0.92 V. The C-element masks strikes on the latch nodes
       only, not on its own output or on Q.
     - major
     - The output stage of every flip-flop is struck, its least glitch charge
       is printed by its own row, the GQFF_X1 output stage is sized from it,
       and the datasheet states which nodes the masking covers.
     - Stretch row ``seu_output`` (bench ``seu_output``): with the C-element
       of row 59, CE glitches Q from 43.23 fC at typ and 28.23 fC at slow,
       against 33.32 and 21.75 fC for the kit cell's slave (19.33 and
       12.91 fC before); datasheet section 5.3.
   * - 22
     - The CI budget lines added to exactly 50 minutes with no line for the
       whole-die DRC and LVS, and a measured strike run of 1.06 to 1.55 s with
       a 10 to 20 ps step put the strike line at 11 to 16 minutes against 8.
     - major
     - The budget is rebalanced to 50 minutes with a die line, and the die
       enters CI only after its runs are measured. No corner or row is
       dropped.
     - The measured CI budget tables, doc/characterisation.rst section 4
       (``.ci/run`` of 11.9 minutes on eight cores on a clean clone of commit
       13e4747, with the strike row and fault in it) and doc/seu.rst section
       8. The die line stays open until the die is drawn and its runs are
       measured (``brief:die:bench_probe``).

   * - 23
     - The block's router stopped with "No access point" on pin A of the
       first MULLERC2_X1. The pin held the Metal2 track crossing at
       (2.16, 2.52) um, but only 0.08 um of Metal1 lay beyond it, and a
       Via1 landing needs 0.105 um, while the cell's own Metal2 came within
       Mn.b of any other landing.
     - major
     - The template asks of every signal pin a Via1 landing on a Metal2
       track line with the cell's Metal2 clear of it, and the generator
       reserves a pin square on a crossing for each port before routing.
     - ``tests/test_template.py`` (a pin 0.20 um wide, a pin under
       Metal2), ``tests/test_generator.py``, and the routed check once the
       drawn cells enter the block.
   * - 24
     - DFF_X1 drawn with gates every 0.52 um does not route in Metal1 and
       Metal2: 38 to 46 crowded grid nodes remain after 150 negotiation
       passes, because every station's link between its NMOS and PMOS
       contacts sits beside two gate contacts.
     - major
     - A spread recipe leaves free grid columns beside each signal
       station. With Metal2 also kept off the rails (row 26), DFF_X1 needs
       three grid steps there, and routes and passes the kit's DRC and LVS
       at 42 sites (101.6 um2), against 29 sites for sg13g2_dfrbp_1 with
       reset in its own 3.78 um row.
     - ``tests/test_generator.py`` (the tight DFF_X1 is given up), the
       drc and lvs checks of the sign-off.
   * - 25
     - GQFF_X1 with its 80 devices in one row does not route in Metal1 and
       Metal2: 148 crowded grid nodes remain after 60 passes at 45.12 um
       width (spread), 296 at 32.16 um (tight). Between 9 and 12 nets cross
       one column, depending on the order of the node groups, against about
       eight free horizontal tracks.
     - critical
     - Open. The generator can wire on Metal3 off the rail bands, on rows of
       half the track pitch (rows 31 to 36). The node groups were put in the
       order with the fewest nets crossing a column found by a search of
       swaps (11, in ``recipes.GQFF_ORDER``). Routed with the generator's
       slow schedule, 236 crowded nodes remained after 163 passes at 45.60 um
       and 396 after 184 passes at 32.64 um, and 244 after all 300 passes on
       the coarser rows at 45.60 um. The crowding was spread along the whole
       cell, on every layer. In scratch runs with the template's height
       changed in memory, the same recipe on Metal1 to Metal3 still left 180
       to 222 crowded nodes at 12 tracks (59.04 and 72.48 um) and 37 to 57 at
       14 tracks (45.60 and 59.04 um), and routed at 16 tracks and 45.60 um
       (rows 37 to 40). Two DFF_X1 stacked into one double-height cell passed
       the drawn checks of the sign-off, but OpenROAD's detailed placement put
       them on rows whose edges are VDD, VSS and VDD (row 40). GQFF_X1 is now
       drawn two rows high, its master in the lower band and its clock pairs
       and slave in the upper, and routes at 76 sites (rows 41 to 48).
     - ``make cells`` draws GQFF_X1, and the drc, lvs, pex, lef and abutment
       checks of the sign-off pass on it.
   * - 26
     - A trial GQFF_X1 wired on Metal1 to Metal3 passed the kit's DRC and
       LVS alone at 62 sites (150.0 um2). Placed eight times in a block, the
       power grid's via stacks every 23.04 um landed on its Metal2 and
       Metal3 inside the rail bands and shorted VDD to VSS, while the router
       reported no violation. Flipped rows sharing the VDD edge broke M2.b,
       M3.b and V2.b, and DFF_X1 had Metal2 up to 4.70 um, over its VDD
       rail.
     - critical
     - Metal2 keeps Mn.b off both rail bands in every cell, and the
       template test holds it. No cell wires on Metal3.
     - ``tests/test_template.py`` (Metal2 0.01 um inside the keep-out at
       both rails), ``tests/test_generator.py``.
   * - 27
     - In the same block the router found no access point for D, CLK and Q
       of the trial GQFF_X1, although every pin held a Via1 landing on a
       track crossing. The cell's Metal2 and Metal3 closed the landing's
       tracks. The router reached them only with Metal2 and Metal3 cleared
       for 1.2 um around each landing.
     - critical
     - None yet for a cell of that density. The generator keeps Metal2 out
       of Mn.b around each pin's via pad, which serves MULLERC2_X1 and
       DFF_X1 as far as the routed check shows.
     - The routed check of the sign-off once GQFF_X1 enters the block
       (``cells:routed:uses/GQFF_X1``).
   * - 28
     - TAP placed every 40 sites leaves gaps of 38 sites at most, so the
       block cannot place a cell of 62 sites (GQFF_X1) or 42 (DFF_X1).
     - critical
     - TAP ends the rows and repeats every 100 um, because every cell ties
       its own wells.
     - The routed check of the sign-off once DFF_X1 is in the block.
   * - 29
     - In the extracted trial GQFF_X1 the master storage nodes carry 8.0 to
       11.7 fF and the slave nodes 3.9 to 4.7 fF, against the budget of
       about 6 fF, with recovery at the slow corner at 1.97 ns of 2.0 ns
       with 6 fF.
     - major
     - None yet. The generator needs a bound on the wire of storage nodes,
       and the extracted capacitance of each node is to be checked before
       the strike rows run. The two-row layout still exceeds it (row 48).
     - ``brief:case:gqff_node_wiring``.
   * - 30
     - The LEF abstracts carry no antenna gate or diffusion areas, so the
       block's antenna check counts nothing on the library's pins.
     - minor
     - None yet.
     - ``brief:view:lef_antenna`` in signoff/pending.
   * - 31
     - The block's power grid drops Via1 arrays whose Metal2 pad (1.64 by
       2.21 um) ends 1.105 um into the cell. A cell wire at 1.33 um running
       more than 1.0 um beside it is 0.225 um away, under M2.e (0.24 um beside
       metal wider than 0.39 um).
     - major
     - Metal2 and Metal3 runs longer than Mn.e_cr keep Mn.e off the rail
       bands. The generator's wires lie at 1.37 um or more from the edge, and
       only via pads of 0.29 um reach 1.335 um.
     - ``tests/test_template.py`` (runs of 1.01 and 0.99 um, 0.02 um inside
       Mn.e, both rails and both metals).
   * - 32
     - A pin keep-out reaching 1.2 um on Metal2 and Metal3 is 2.69 um tall,
       more than the 2.38 um band between the rails, so each pin cuts every
       Metal2 and Metal3 track over 2.69 um of width where 9 to 12 nets cross.
     - major
     - With Metal3, a pin keeps its own Metal2 track clear from the landing
       to the nearer cell edge, and Metal3 clear round it for a via stack's
       pad. The pin takes the crossing whose kept track shuts the fewest
       terminals of other nets.
     - None yet. The routed check once GQFF_X1 enters the block
       (``cells:routed:uses/GQFF_X1``).
   * - 33
     - Metal2 or Metal3 wider than 0.39 um kept 0.105 um from a side edge
       comes 0.21 um from an abutted neighbour's wire, under Mn.e.
     - minor
     - Metal2 and Metal3 keep half of Mn.e (0.12 um) from both side edges.
     - ``tests/test_generator.py`` (side edges), the abutment check.
   * - 34
     - A Via1 and Via2 stacked with pads of Vn.a and Vn.c1 alone fail M2.d
       and M3.d, and two Via2 of one net on adjacent nodes fail V2.b.
     - minor
     - No via lands on a via just taken, and vias of one net on adjacent
       nodes are refused at either level.
     - ``tests/test_generator.py`` (stacked vias), the drc check.
   * - 35
     - The order A, B, D, C puts D two groups from A and B two from C, and B
       next to D, so it does not place every ring neighbour beside its node.
     - minor
     - The group order is chosen by the fewest nets crossing a column, with a
       tap stripe between each same-state pair. The drain spacing of each
       pair is reported by ``bulqa cells nodes`` once the cell is drawn.
     - ``bulqa cells nodes GQFF_X1`` (datasheet section 5.1) and
       tests/test_nodes.py.
   * - 36
     - The plan's template table places TAP every 40 sites, while the
       project's template and block place it every 100 um. A GQFF_X1 of 62 to
       65 sites does not fit between taps 40 sites apart.
     - minor
     - The project keeps 100 um (row 28), stated once in doc/template.rst.
     - The routed check (block/platform/tapcell.tcl).
   * - 37
     - GQFF_X1 drawn on 16 tracks at 45.60 um (306.43 um2) passed the kit's
       DRC and LVS alone, but its extracted wiring adds up to 87.7 fF, 38 fF
       of it on the clock nets. Against sg13g2_dfrbp_1 extracted the same
       way, clock-to-Q at 20 fF was 2.48 times at typ (rise) and 2.71 times
       at slow, and energy per cycle 3.14 times at typ, against 2.0. Without
       the wiring the cell was at 1.22 and 0.98 times.
     - critical
     - The 16-track template is not taken. Any layout of GQFF_X1 is judged by
       gqff_clk_to_q and gqff_energy with its extraction, and the generator
       needs a bound on the total and clock-net wire, not only on the storage
       nodes.
     - The spec rows gqff_clk_to_q and gqff_energy in signoff/pending.
   * - 38
     - At 6.72 um only 48 sites fit row gqff_area (157.9 um2). The narrowest
       16-track width tried, 32.64 um, is already 219.3 um2 and did not
       route, so the row could never be met there.
     - major
     - A template that cannot meet gqff_area at any width tried is not
       taken. The 12-track template fits 65 sites.
     - ``cells:spec:gqff_area`` in signoff/pending.
   * - 39
     - The 16-track cell's storage nodes MB and MC carry 8.25 and 7.56 fF.
       Struck at 100 fC at ss, sf and fs (1.08 V, 125 C), MC recovered in
       1.851 ns against 1.847 ns for the schematic with 6 fF added, so the
       6 fF figure is a proxy with almost no margin to the 2.0 ns row.
     - minor
     - seu_gqff_recovery is judged on the extracted netlist of whatever
       layout is taken, never on the 6 fF proxy.
     - ``cells:spec:seu_gqff_recovery`` in signoff/pending.
   * - 40
     - Free detailed placement left 2 of 4 double-height cells (VSS, VDD,
       VSS) on rows whose edges are VDD, VSS and VDD, and check_placement
       passed. Snapped to even row boundaries first, all 4 sat on matching
       rails. Routing across the middle rail was not tried.
     - minor
     - A double-height cell needs the project's own check of placed rails in
       the block flow, because the placer does not flag joined rails. Row 42
       gives the two-row LEF SYMMETRY Y, which keeps the placer off those
       rows.
     - ``tests/test_generator.py`` (the two-row LEF), and
       ``cells:routed:uses/GQFF_X1`` for the block.
   * - 41
     - Eight jumpers 0.52 um apart, with each n-tap row cut round each
       jumper by Gat.d, leave tap pieces of 0.25 by 0.30 um, under Act.d
       (0.122 um2). The kit's deck reported 14 Act.d and 14 pSD.g errors; cut
       once across the zone, the same drawn case was clean.
     - major
     - Each n-tap row is cut once across a jumper zone, from Gat.d before
       its first jumper to Gat.d past its last.
     - ``tests/test_generator.py`` (the tap gap round a jumper), the drc
       check on GQFF_X1.
   * - 42
     - With SYMMETRY X Y, OpenROAD's detailed placement put 9 of 12 two-row
       stand-ins flipped (MX) on rows whose lower edge is VDD, and
       check_placement passed. With SYMMETRY Y alone all 12 sat on even rows
       unflipped, also after improve_placement and optimize_mirroring.
     - major
     - A two-row cell's LEF has SYMMETRY Y alone. The block keeps its own
       check of placed rails to come with GQFF_X1.
     - ``tests/test_generator.py`` (the two-row LEF), and
       ``cells:routed:uses/GQFF_X1``.
   * - 43
     - The proposal set no bound on the wire of the eight nets crossing the
       middle rail. From row 37, the energy limit leaves about 41 fF of wire
       and clock-to-Q about 54 fF, and a jumper of 200 ohm and 1 fF on
       CLKN_k delayed the CLKP_k inverter by 10 ps at ss (one run).
     - major
     - Each clock pair stands in the slice of the nodes it serves, beside
       that slice's jumper zone. The extracted clock nets carry 27.6 fF in
       all (CLK 6.75 fF), but no bound is set, because the clock-to-Q and
       energy benches are still to come.
     - ``cells:spec:gqff_clk_to_q`` and ``cells:spec:gqff_energy``.
   * - 44
     - The two-row height, the middle rail and the tap gap were written in
       no statement of the template.
     - minor
     - doc/template.rst section 6.1 states them, ``bulqa/template.py``
       holds the two-row symmetry and the rail bands, and the catalog gives
       each cell its row count.
     - ``tests/test_generator.py`` (two-row cases of the template check).
   * - 45
     - A route that stepped off its via's landing on Metal2 and back put a
       Via1 and a Via2 on one node with a stub of 0.117 and 0.127 um2, under
       M2.d (0.144 um2), in the first two-row GQFF_X1. The kit's deck found
       both.
     - minor
     - The route search carries the node where a via entered a layer while
       the path is within one step of it, and no via stands on that node.
     - ``tests/test_generator.py`` (no via returns to its landing), the drc
       check on GQFF_X1.
   * - 46
     - With one jumper zone for all eight crossing nets, every master clock
       and slave writer output runs to the middle of the cell, so up to 14
       nets cross one column of the lower band (counted from the recipe). At
       70 sites, 202 to 207 grid nodes were still crowded after 50 to 70
       passes.
     - major
     - Two slices (nodes A and B, then C and D), each with its own zone that
       carries its two master clocks up and its two slave writer outputs
       down. GQFF_X1 routes with a spread of 3 at 76 sites. With a spread of
       2 (62 sites), 24 to 40 crowded nodes were left after 310 to 370
       passes in three scratch runs of other group orders.
     - ``make cells``, which stops if GQFF_X1 does not route, and the drawn
       checks of the sign-off.
   * - 47
     - The write bench measured each master node in a loop under the same
       vector names, so a node missing from the netlist left the previous
       node's figures in place and printed a passing excursion.
     - minor
     - Each node's measures are cleared first, so a failed measure leaves an
       ngspice error, which voids the run.
     - ``tests/test_transfer_bench.py`` (a stand-in without MD).
   * - 48
     - Extraction adds 6.12 to 9.18 fF to seven of the eight storage nodes of
       the two-row GQFF_X1 (MB 9.18, SC 8.50, MC 7.97, SB 7.85 fF), over the
       6 fF budget. At schematic level, recovery at the slow corner took
       2.17 ns with 8 fF added.
     - major
     - Each latch is folded across the middle rail (row 49), which brings
       the worst node to 8.17 fF, with four nodes over the budget.
     - ``brief:case:gqff_node_wiring``, and ``seu_gqff_recovery`` on the
       extracted cell with the upset bench.
   * - 49
     - In one row per latch, the ring A, B, C, D always has one edge across
       the whole band, here B to C, so MB and MC ran 41 and 33 um in the
       76-site layout and carried 9.18 and 7.97 fF.
     - major
     - Each latch is folded into two columns across the middle rail (A and
       B below, D and C above), with A to D and B to C on jumpers and a tap
       stripe between the columns, so same-state pairs lie diagonally. The
       cell routes at 68 sites (329.01 um2) with storage wiring of 5.32 to
       8.17 fF and drain spacing of 7.77 to 9.50 um, against 12.79 to
       14.85 um before. Eight other folded orders and spreads were tried in
       scratch runs. One of them routed, with 7.69 fF on its worst node but
       a write bench it failed (row 56).
     - ``bulqa cells nodes GQFF_X1`` (datasheet section 5.1),
       ``tests/test_generator.py`` (a stripe between the columns of each
       same-state pair).
   * - 50
     - With the first folded layout's wiring added to the schematic, MD
       struck at 100 fC in state 1 recovered in 2.005 ns at ss, 1.08 V,
       125 C, against the 2.0 ns of seu_gqff_recovery, MA in 1.912 ns and
       SB in 1.889 ns. With 6.3 fF on MD it took 1.87 ns. A jumper of
       200 ohm and 0.3 fF on MA and MD moved recovery by 0.06 ps.
     - major
     - None yet beyond the fold. The layout taken carries 8.17 fF on MD,
       more than the trial (row 56).
     - ``brief:case:gqff_node_wiring``, and ``seu_gqff_recovery`` on the
       extracted cell with the upset bench.
   * - 51
     - The 76-site layout, extracted and run on the stimulus of
       compare_dff.sp, put SB 26.5 and 27.2 ps from SD at typ and 43.1 and
       44.7 ps at slow, against 5 and 10 ps. Each fF on a clock pair's
       nets moved the skew by 2 to 10 ps.
     - major
     - None yet. The loads of clock pairs B and D, which clock SB and SD,
       must be matched, and the skew bench reports gqff_skew for the layout
       taken.
     - ``cells:spec:gqff_skew_typ``, ``cells:spec:gqff_skew_slow``.
   * - 52
     - On the same runs, clock-to-Q at 20 fF was 3.14 times sg13g2_dfrbp_1's
       at typ and 3.41 times at slow, and energy per cycle 2.73 times at
       typ, against 2.0. With 4 fF more on CLKP_A and CLKP_D they rose to
       3.26, 3.53 and 2.91.
     - major
     - None yet. The gap is too large for the floorplan alone to close.
     - ``cells:spec:gqff_clk_to_q``, ``cells:spec:gqff_energy``.
   * - 53
     - Row gqff_area reads the bounding box, 373.97 um2 for the 76-site
       layout, not the 367.72 um2 inside its outline, because the NWell
       overhangs the side edges.
     - minor
     - The pending row and the datasheet give both figures.
     - ``cells:spec:gqff_area``.
   * - 54
     - The fold cuts the drain spacing of same-state pairs by 39 to 41 %,
       and the n-tap rows under the middle rail are cut at each jumper zone,
       among them the zone between the diagonal pairs of the master. With
       100 fC on MA at fs, 1.08 V, 125 C, the latch held with 20 fC shared
       onto MC and flipped with 40 fC.
     - minor
     - None. The tap stripes between the columns stay whole in both bands,
       and the spacing is measured on the layout taken.
     - ``bulqa cells nodes GQFF_X1`` (datasheet section 5.1), and stretch row
       ``seu_pairs``.
   * - 55
     - In a folded trial the notch fill joined two via pads of one net, a
       column and two rows apart, by a neck 0.03 um wide, which failed M2.a.
     - minor
     - Vias of one net a column apart and up to two rows apart on the finer
       rows count as too close, and the net routes again without one of the
       two sites.
     - ``tests/test_generator.py`` (vias a column and two rows apart), the
       drc check on GQFF_X1.
   * - 56
     - In the folded trial with the C-element at the end of the upper band,
       MB coupled 0.55 and 0.52 fF to CLKN_B and CLKN_C, and on the write
       bench it moved by 11.26 % of VDD at fs, 1.32 V, -40 C and 10.42 % at
       slow, against 10 %. A node with less wire of its own moves further
       for the same coupling.
     - major
     - The order taken puts the C-element beside SC, before the stripe. Its
       master nodes move by at most 8.09 % of VDD on the write bench (fs,
       1.32 V, -40 C).
     - Spec row transfer.
   * - 57
     - The drain spacing report took the NMOS and PMOS drains of a node
       together, so each pair's figure was the distance from an NMOS drain
       of one node to a PMOS drain of the other, across the NWell edge. It
       gave 7.77 um for MA/MC, whose NMOS drains lie 10.14 um and PMOS
       drains 8.13 um apart.
     - minor
     - The report gives the least distance between NMOS drains, between
       PMOS drains and between any drains of each pair.
     - ``tests/test_nodes.py`` (drains of each kind nearer in turn, and an
       NMOS drain below a PMOS drain of the other node); datasheet section
       5.1.
   * - 58
     - A storage-node label written in another case, ``ma`` for MA, was not
       found, so the spacing report failed on a cell whose netlist, read as
       SPICE, names the node without regard to case.
     - minor
     - Labels are matched without regard to case.
     - ``tests/test_nodes.py`` (labels ``ma`` and ``Mc``).
   * - 59
     - Q = 1 (the latch's state 0), 100 fC on SB at ss, 1.08 V, 125 C, with
       6 fF added: recovery 1.97 ns with the planned 0.30 / 0.45 um
       C-element, 2.04 ns at 0.50 / 0.74 um, 2.07 ns at 0.60 / 0.90 um and
       2.18 ns at 0.90 / 1.35 um, against 2.0 ns. SB and SD carry the
       C-element's gates, and each fF or width step costs about 0.1 ns.
     - major
     - The output stage gains charge on CE's side first, and SB and SD are
       budgeted from a slow-corner strike on the extracted cell. The output
       inverter in two fingers and MOS capacitors on CE fell short, and the
       two fingers did not route. The C-element at 0.80 / 1.20 um, drawn at
       the end of the upper band, meets the kit slave's charge at typ and
       slow, and SB and SD recover in 1.76 and 1.69 ns at slow.
     - Bench ``seu_output`` and bench ``seu_gqff`` (SB and SD strikes, row
       ``seu_gqff_recovery``) on the extracted cell; datasheet section 5.3.
   * - 60
     - The strike rows need 84 runs a corner for each hardened flip-flop
       (16 storage, 32 clock, 36 writer strikes), at 0.65 to 1.55 s a run
       10.5 to 25 minutes on 2 cores for five flip-flops against a
       10-minute line.
     - major
     - Each run starts from the held state by initial conditions with CLK
       steady, so no capture is simulated, and stops 0.5 ns after its latch
       settles. The bench step of 20 ps was set against a 1 ps deck. The
       strikes of a cell and corner share one ngspice process.
     - ``tests/test_seu_budget.py`` (the runs counted from the catalog and
       the benches, and the held-state start), ``tests/test_seu_recovery.py``
       (the step), and the strike line of the CI budget, doc/seu.rst
       section 8.
   * - 61
     - With TAP (two sites) every 40 sites, 38 sites lie free between taps
       against 65 for a one-row GQFF_X1, and OpenROAD's tapcell spaces taps
       at twice its -distance.
     - major
     - Taps stand at the row ends and at a pitch wider than the widest
       cell, because every cell ties its own wells. The block uses
       -distance 100.
     - Not built yet: the block case that places GQFF_X1 between two
       interior taps (``cells:routed:uses/GQFF_X1``).
   * - 62
     - A clock strike with CLK low, Q = 1 and D at 0 from 0.5 ns before it
       stopped the bench on the extracted GQFF_X1 at ss, 1.08 V, 125 C: MA
       stood at 0.894 V when the strike fell, because its NMOS pass device
       was still writing the open master, and the bench refused a latch not
       at its rails.
     - minor
     - A master open while D takes the opposite value is being written, not
       holding, so those runs judge the slave alone. Every other run judges
       the latches it did.
     - ``tests/test_seu_search.py`` (conditions by kind); doc/seu.rst
       section 2.
   * - 63
     - A pair strike on the extracted GQFF_X1 at typ ended after its first
       point, with "pause requested" and one row of waveforms, after a run
       whose stop condition was met on its last step, and the study stopped.
     - minor
     - The engine makes such a run once more, from its reset. A second
       short run still stops the study.
     - ``tests/test_seu_engine.py`` (a run cut short by a stale pause).

   * - 64
     - The characterisation read each window's leakage from the supply
       current at one time point, which under the trapezoidal rule at a
       5 ps step rang to 147 nA where INV_X1 leaks 51.4 pA. The Liberty
       written that way differs from that of the fix by up to 0.0015 pJ in
       an energy (GQFF_X1 at fast) and by up to 138 % of an entry (INV_X1's
       fall_power at slow). The same step read INV_X1's 6 ps output edges
       up to 12.6 % slow at fast.
     - major
     - Every characterisation transient integrates by Gear's rule and lets
       the truncation-error test set the step, up to 50 ps (doc/characterisation.rst
       section 1.3), which also halved the processor time of the Liberty.
     - ``tests/test_char.py`` (leakage read against an operating point,
       energy of an RC fixture against its hand value);
       ``tests/test_char_sequential.py`` (clock-to-Q delays and slews
       against a 2.5 ps plain transient).

   * - 65
     - Six runs a point left 15 of GQFF_X1's 122 constraint brackets wider
       than 100 ps, up to 1436 ps for its setup at slow (D at 0.3294 ns,
       CLK at 2.5074 ns), where the middle point takes five runs to step
       past a setup near 1 ns. The Liberty value is the bracket's passing
       end, so those setups stood up to 0.61 ns above what a narrowed
       search finds.
     - major
     - A bracket still wider than 10 ps after six runs gets up to eight
       more. Every bracket of the committed Liberty is now 10 ps or less.
     - ``tests/test_char_sequential.py`` (a wide bracket narrowed, a
       bracket just past 10 ps, the count of narrowing runs);
       doc/characterisation.rst section 3.

   * - 66
     - Keeping every layer inside the outline, the 65-site route to
       gqff_area, breaks the kit's well rules. With the NWell of the built
       cells cut back to their outlines the maximal deck finds FILL NW.a 1
       (0.48 um against 0.62 um), TAP NW.e 3, INV_X1 NW.c 1 and NW.e 3,
       MULLERC2_X1 NW.c 2 and NW.e 3 and DFF_X1 NW.c 1 and NW.e 3, and two
       abutted rows still give NW.e 4 at the end taps (0.105 um against
       0.24 um).
     - major
     - Open. Either every cell keeps its n-tap and PMOS Activ 0.24 and
       0.31 um inside its side and top edges (0.41 um of GQFF_X1's width),
       or GQFF_X1 fits 60 sites with the overhang kept.
     - The one-row generator; ``cells:spec:gqff_area`` in signoff/pending.
   * - 67
     - 21 of the 42 rules that the generator reads or the one-row plan needs
       (NW.a, NW.c, NW.d, NW.e, pSD.i, pSD.j, pSD.k, Act.d, Gat.c, Cnt.f and
       M1.d among them) are checked only by the kit's maximal deck, not by
       ``ihp-sg13g2.drc`` alone, which found nothing on the cells of row 66.
     - minor
     - Every own check of a drawn case runs the maximal rules too. The
       sign-off drc check already runs them, as its ``extra`` run of
       ``rule_decks/sg13g2_maximal.drc`` beside the main deck.
     - ``signoff run signoff/cells.toml`` (drc).
   * - 68
     - One tap stripe between same-state pairs keeps them 1.02 um apart in a
       one-row latch drawn clean in both decks, against 10.14 um (NMOS) and
       8.13 um (PMOS) in the two-row GQFF_X1. Row 54 flipped the latch with
       40 fC shared onto a same-state node.
     - major
     - Open. Each latch is ordered A, B, stripe, C, D or its mirror, so a
       whole opposite-state group and a stripe lie between each same-state
       pair, with a floor on the drain spacing held by a test, and
       ``seu_pairs`` is run at typ and slow before the one-row cell is taken.
     - The one-row generator; ``tests/test_nodes.py`` and ``seu_pairs``.
   * - 69
     - Metal1 over the device rows adds no track at GQFF_X1's widths. Two
       Metal1 tracks pass a station whose NMOS and PMOS drains are linked,
       both off the diffusion, and a track over the diffusion needs a device
       of 0.62 um, which 6 of GQFF_X1's 80 devices are.
     - major
     - Open. The recipe check counts, before routing, the nets crossing each
       column against 2 Metal1 tracks past a link and 5 Metal2 tracks
       between the rail keep-outs, and stops the build past them.
     - The one-row generator.
   * - 70
     - At the contacted gate pitch a gate contact between the rows cannot
       stand beside a linked station: M1.b at 0.51 and 0.52 um pitch, none
       at 0.68 um. GQFF_X1 has 27 nets whose NMOS and PMOS drains meet, so
       at least 26 gates need 2.08 um more, against 1.21 um of slack at 60
       sites from a tightest row of 57.5 sites.
     - major
     - Open. At 60 sites at least 11 of those gates take their contact
       outside the span of the links or reach a neighbour on GatPoly. The
       60-site width is a target that may fail, with row 66 as the fallback.
     - The one-row generator; ``cells:spec:gqff_area``.
   * - 71
     - The block places no interior tap: OpenROAD's tapcell on its 96-site
       core with ``-distance 100`` puts taps at the row ends only, and it
       spaces taps at the distance given in alternate rows and twice it in
       the others. With ``-distance 33`` and a 160-site core the interior
       taps of the even rows lie 31.68 um apart, against 31.20 um for a
       65-site GQFF_X1.
     - major
     - Open. The block takes a core and tap distance that leave an interior
       gap wider than the one-row GQFF_X1, or places it and its two taps by
       hand.
     - ``cells:routed:uses/GQFF_X1`` in signoff/pending.
   * - 72
     - DFF_X1's target of 63 um2 (1.2 times sg13g2_dfrbp_1) is its outline;
       read from the bounding box, as gqff_area is, 26 sites give 70.08 um2
       (1.33 times).
     - minor
     - The goal ``dff_area_ratio`` reads the outline of both cells, DFF_X1's
       and the kit's Liberty area, as ``gqff_area_ratio`` does.
     - Goal ``dff_area_ratio`` in signoff/cells.toml.
   * - 73
     - The leakage ratio of 0.69 set DFF_X1 with Q low against
       sg13g2_dfrbp_1 with Q high, the states that the comparison bench's
       operating point leaves.
     - minor
     - The ratio is withdrawn.
     - Datasheet section 6.

2 Checked and found sound
=========================

The review of the changed plan found the results below at schematic level,
with the sizes it chose outside the latch (writers 0.30 and 0.45 um, pass
gates 0.30 um, clock inverters 0.30 and 0.45 um). None of them failed.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - check
     - runs
     - result
   * - guarded GQFF_X1, every storage node, both states, seven corners,
       100 fC
     - 112
     - no upset and no glitch, longest recovery 1.37 ns (slow, SD, state 0)
   * - the same with wiring capacitance added on every node at slow
     - 8
     - 1.97 ns with 6 fF and 2.17 ns with 8 fF, so extraction must add less
       than about 6 fF per node to meet 2.0 ns
   * - GQFF_X1 clock strikes, eight clock nodes, both phases and states,
       seven corners
     - 224
     - no upset and no glitch
   * - DICE with a clock pair per node, the same strikes
     - 224
     - no state upset, nine Q glitches, which ``seu_dice_clock`` does not
       bind
   * - write bench with 5 fF on every slave node, GQFF_X1 and DICE, seven
       corners
     - 28
     - Q follows, master excursion at most 4.05 % of VDD (fs)
   * - energy per cycle with D toggling, against sg13g2_dfrbp_1, typ
     - 16
     - 1.79 times at 1 fF and 1.67 times at 20 fF (limit 2.0)
   * - clock-to-Q at 20 fF against sg13g2_dfrbp_1
     - same runs
     - 1.67 times at typ and 1.64 times at slow (limit 2.0)
   * - SB-to-SD skew over 30 mismatch samples, typ
     - 60
     - mean plus three sigma 11.5 ps (limit 20 ps)
