======================
bulqa cell datasheet
======================

1 Library
=========

The library is drawn on the 12-track row template of ``doc/template.rst`` for
sg13_lv devices at 1.2 V. Every device has L = 0.13 um. The cells built so far
are listed below, with the area of their layout.

===========  ==================================  =====  ===========  =======  ================
cell         function                            sites  area (um2)   devices  layout
===========  ==================================  =====  ===========  =======  ================
INV_X1       Y = !A                              3      7.26         2        c4m-flexcell
TAP          well ties                           2      4.84         0        c4m-flexcell
FILL         filler                              1      2.42         0        c4m-flexcell
MULLERC2_X1  static Muller C-element of A, B     11     26.61        12       bulqa generator
DFF_X1       rising-edge D flip-flop             42     101.61       32       bulqa generator
GQFF_X1      guarded Quatro D flip-flop          68     329.01       80       bulqa generator,
                                                                              two rows
===========  ==================================  =====  ===========  =======  ================

GQFF_X1 is two rows high (10.08 um), so its sites count twice in its area
(section 5). The cells drawn by bulqa's generator are wider than the kit's,
because every signal station is given free routing columns beside it and
Metal2 keeps off the rails (design review rows 24 and 26).

2 INV_X1
========

The inverter is c4m-flexcell's inverter at drive 1 on the template.

=======  =========  =============================================
device   W (um)     reason
=======  =========  =============================================
N1, P1   1.32       the widest device of the flexcell row, the X1 drive of
                    the library
=======  =========  =============================================

3 MULLERC2_X1
=============

The C-element is a static complementary gate on an inner node X with an
output inverter. X is pulled low through N1 and N2 (A and B) or through N3
(Y) with N4 or N5 (A or B), and pulled high through the dual PMOS network, so
X = !(A&B | Y&(A|B)) and Y = !X. In a hold state only the network that
agrees with Y conducts, so no ratio decides the state and no device fights
another. Y follows the inputs as below.

===  ===  ==========
A    B    Y
===  ===  ==========
0    0    0
1    1    1
0    1    held
1    0    held
===  ===  ==========

The devices are sized as listed below.

===============  =========  ===================================================
devices          W (um)     reason
===============  =========  ===================================================
N1 to N5         0.64       two in series on every path, and X loads only the
                            output inverter's gates (2.64 um), so half the
                            output stage's NMOS width is enough
P1 to P5         0.96       1.5 times the stack NMOS, for the PMOS's lower
                            mobility
N6, P6           1.32       the output inverter at the drive of INV_X1
===============  =========  ===================================================

4 DFF_X1
========

DFF_X1 is the unhardened reference flip-flop. Its storage nodes M and MN
(master) and S and SN (slave) are each written by their own inverter through
their own transmission gate: M from D, MN from DN, S from MN and SN from M.
The master is open while CLK is low and the slave while CLK is high, and Q is
driven from SN. No latch is joined node to node to another, so the slave is
written by its writers alone and loads the master only with their gates.

The devices are sized as listed below.

========================================  ===========  ======================================
devices                                   W (um)       reason
========================================  ===========  ======================================
clock pair, data inverter, writers        0.42 / 0.64  NMOS / PMOS, small logic with
                                                       the PMOS 1.5 times wider
transmission gates                        0.42 / 0.64  each node's own gate, which overrides
                                                       its keeper together with the writer
keepers (M and MN, S and SN)              0.30 / 0.30  weak, so that the writer through its
                                                       gate wins; both nodes of a latch
                                                       are written at once
output inverter                           1.32 / 1.32  the drive of INV_X1
========================================  ===========  ======================================

On the write bench (rows transfer and transfer_q), with 5 fF on each slave
node, the master nodes move by at most 3.87 % of VDD (fs, 1.32 V, -40 C)
while the slave is written, and Q takes both values at the slow and skewed
corners, in the sign-off run in ``.ci/run`` of commit 6d1cb8b.

5 GQFF_X1
=========

GQFF_X1 holds two fully guarded Quatro latches. In a state the nodes hold
{A, B, C, D} = {0, 1, 0, 1}, and B and D carry D. Every node has a pull-up of
two PMOS in series and a pull-down of two NMOS in series, gated by the other
nodes as the catalog lists, so recovery after a strike rests on no
PMOS-to-NMOS ratio. Each node is written by its own inverter through its own
NMOS pass device, and each node k has its own clock pair (CLKN_k from CLK,
CLKP_k from CLKN_k) for its master and slave pass devices. SB and SD drive a
four-device C-element, whose output CE gives Q = !CE through an inverter.

The device count was fixed before layout as listed below.

====================================================  =======
group                                                 devices
====================================================  =======
data inverter and four master writers                 10
eight NMOS pass devices                               8
two guarded latches                                   32
four slave writers                                    8
four clock pairs                                      16
C-element and output inverter                         6
total                                                 80
====================================================  =======

With NMOS pass devices the design has 80 devices in place of 88 with
transmission gates. The sizes and their reasons are listed below.

==============================  ===========  ==========================================
devices                         W (um) N/P   reason
==============================  ===========  ==========================================
master and slave writers        0.30 / 0.45  each writes one node through its NMOS
                                             pass device over the guarded latch
NMOS pass devices               0.30         NMOS alone holds the write bench at the
                                             slow and skewed corners (below), which
                                             saves eight devices
latch, pull-ups and pull-downs  0.30 / 0.30  every node is guarded, so recovery rests
                                             on no width ratio
clock pairs                     0.30 / 0.45  each drives one master and one slave
                                             pass device
C-element                       0.30 / 0.45  holds CE only while SB and SD disagree;
                                             0.80 / 1.20 meets the output stage's
                                             target but is not drawn yet (section 5.3)
output inverter                 1.32 / 1.32  the drive of INV_X1
==============================  ===========  ==========================================

On the write bench (rows transfer and transfer_q) of the sign-off run in
``.ci/run`` of commit 6d1cb8b, with 5 fF on each slave node, the master
nodes of the extracted GQFF_X1 moved by at most 8.92 % of VDD (fs, 1.32 V,
-40 C) and Q took both values at all five slow and skewed corners. The NMOS pass devices
are therefore kept.

5.1 Layout
----------

GQFF_X1 is drawn two rows high, with VSS at both edges and VDD in the middle
(doc/template.rst section 6.1). Each latch is folded across the middle rail
into two columns, as listed below, so that every edge of its ring A, B, C,
D is short. A and B are neighbours along the lower band, D and C along the
upper band, and A with D and B with C are joined by GatPoly jumpers under
the middle rail. A tap stripe stands between the two columns of each latch
in both bands, so each same-state pair lies diagonally, in different bands
and on either side of a stripe.

======  ==============================  ==============================
column  lower band                      upper band
======  ==============================  ==============================
1       data inverter, MA               MD
2       MB, clock pair B                MC, clock pair C
3       SB                              SC
4       clock pair A, SA                clock pair D, SD, C-element and
                                        output
======  ==============================  ==============================

Each master node group holds its writer, its pass device, its two guard
columns and the slave writer that it feeds (MA feeds SB, MB SA, MC SD and
MD SC), so no writer output crosses the middle rail. Eleven jumpers in four
zones carry MA, MD, D and DN, then MB and MC, then SB, SC and CLK, then SA
and SD. Every storage node and every clock node is labelled on its Metal1.

The figures below were measured with ``bulqa cells nodes GQFF_X1`` on the
GDS that the generator drew from the recipe of commit 1bcc2bb, and on the
netlist that ``signoff extract`` wrote from it. The table lists the least edge-to-edge distance between the drain
diffusions of each same-state pair: between the NMOS drains of the two nodes
(outside NWell), between their PMOS drains (inside NWell), and between any
drains of the two. The least of any drains falls between an NMOS drain of
one node and a PMOS drain of the other in every pair.

=====  ===========  ===========  ==========
pair   NMOS (um)    PMOS (um)    any (um)
=====  ===========  ===========  ==========
MA/MC  10.139       8.129        7.769
MB/MD  11.124       9.371        8.834
SA/SC  10.139       8.129        7.769
SB/SD  10.139       8.129        7.769
=====  ===========  ===========  ==========

The wiring capacitance that extraction adds to each storage node is listed
below. Four of the eight nodes carry more than the 6 fF budget (design
review rows 29, 48 and 50). MD sets the longest recovery at every corner,
2.02 ns at the slow corner against 2.0 ns (section 5.2).

=====  ===========  =====  ===========
node   wiring (fF)  node   wiring (fF)
=====  ===========  =====  ===========
MA     6.689        SA     5.274
MB     6.228        SB     7.700
MC     5.628        SC     5.212
MD     7.651        SD     5.087
=====  ===========  =====  ===========

The cell is 68 sites wide, 329.01 um2 inside its outline and 335.26 um2 in
the bounding box that row gqff_area reads, with the NWell's overhang past
the side edges. Its outline is 6.25 times the 52.62 um2 of sg13g2_dfrbp_1
(goal gqff_area_ratio), against the 3.0 times of row gqff_area. The clock
nets carry 28.7 fF of wiring in all, and CE 1.52 fF.

5.2 Strikes
-----------

The C-element masks a strike on any latch node at Q, and every node of both
latches is guarded, so no single strike on a storage, clock or writer node
upsets GQFF_X1. The bench ``seu_gqff`` strikes each of those nodes once at
100 fC in both states, in the conditions of doc/seu.rst section 2, on the
extracted cell. Its figures at the seven corners are listed below, from
``signoff sim signoff/cells.toml seu_gqff`` on the netlist extracted from
the layout of commit 1bcc2bb. An upset counts a state upset of the judged
latches or a glitch of Q.

=================  =======  ============  =============  ==============
corner             storage  clock nodes   writer nodes   recovery (ns)
                   upsets   upsets        upsets
=================  =======  ============  =============  ==============
typ_1p20V_25C      0 of 16  0 of 32       0 of 36        1.48
slow_1p08V_125C    0 of 16  0 of 32       0 of 36        2.02
fast_1p32V_m40C    0 of 16  0 of 32       0 of 36        1.12
sf_1p08V_125C      0 of 16  0 of 32       0 of 36        1.60
sf_1p32V_m40C      0 of 16  0 of 32       0 of 36        1.20
fs_1p08V_125C      0 of 16  0 of 32       0 of 36        1.84
fs_1p32V_m40C      0 of 16  0 of 32       0 of 36        1.34
=================  =======  ============  =============  ==============

Rows seu_gqff, seu_gqff_clock and seu_gqff_writer are met at every corner.
The longest recovery follows MD struck with Q = 1 and CLK high at every
corner, and at the slow corner it is 2.02 ns against the 2.0 ns of row
seu_gqff_recovery. MD carries 7.65 fF of wiring, with SB the most of any
storage node (section 5.1). SB and SD, which also carry the C-element's
gates, recover in 1.76 and 1.69 ns there. With 6.3 fF on MD a schematic-level run recovered in
1.87 ns (design review row 50). The row stays open in signoff/pending until
the dense layout shortens MD.

The stack nodes between series devices and the output stage were struck
by ``bulqa seu GQFF_X1 --single --corner typ --step 20`` with their nodes
named, on the same netlist. No stack node upsets the cell or glitches Q up
to 1000 fC in either state, and each recovers from 100 fC within 1.20 ns
(PSB with Q = 1). The output stage's least charges are listed below.

=====  ======================  ======================
node   glitch, Q = 0 (fC)      glitch, Q = 1 (fC)
=====  ======================  ======================
CE     43.23                   60.84
PCE    106.3                   above 1000
NCE    above 1000              117.6
Q      159.4                   74.44
=====  ======================  ======================

A strike on the output stage never upsets a latch. NCE with Q = 1 and Q
with Q = 0 hold 100 fC without crossing VDD/2.

5.3 Output stage
----------------

The C-element masks strikes on the latch nodes only. A strike on its output
CE or on Q glitches Q as in any cell, so the output stage is sized from the
least charge that glitches Q from CE. It must be at least the charge that
upsets the slave of sg13g2_dfrbp_1 on the same bench, taken as the greatest
of the least charges of its slave nodes net5 and net2 in either state,
because the hardened cell's output must be no weaker than the kit cell's
own storage. SB and SD carry the C-element's gates and are among the
slowest nodes to recover, so every fF on them costs recovery at the slow
corner (design review row 59).

The trials below were bisected on the netlist that ``make cells`` extracted
at commit 170c08b (C-element 0.30 / 0.45 um, output inverter 1.32 um), with
the named devices resized in the netlist and the wiring left as it was.
They were one-off runs of ``bench.bisect`` at the bench's 20 ps step and
are not kept. The first row is the bench ``seu_output`` itself, run by
``signoff sim`` on that netlist, as is the kit cell's row.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - output stage (C-element N / P, inverter, extra load on CE)
     - CE, Q = 0, typ (fC)
     - CE, Q = 1, typ (fC)
     - CE, worse, slow (fC)
     - SD recovery, slow (ns)
     - target met
   * - 0.30 / 0.45, 1.32 um
     - 19.33
     - 24.10
     - 12.91
     - 1.635
     - no
   * - 0.30 / 0.45, two fingers of 1.32 um
     - 23.00
     - 27.43
     -
     -
     - no
   * - 0.30 / 0.45, two fingers, MOS capacitors of 2.64 um on CE
     - 29.84
     - 33.62
     -
     -
     - no
   * - 0.30 / 0.90, 1.32 um
     - 32.80
     - 24.36
     -
     -
     - no
   * - 0.60 / 0.90, 1.32 um
     - 33.02
     - 44.33
     - 21.52
     -
     - no
   * - 0.60 / 0.90, two fingers
     - 36.97
     - 47.75
     - 24.60
     - 1.715
     - yes
   * - 0.80 / 1.20, 1.32 um
     - 42.29
     - 59.72
     - 27.34
     - 1.754
     - yes
   * - sg13g2_dfrbp_1 slave, greatest of net5 and net2
     - 33.32
     -
     - 21.75
     -
     -

The output inverter's second finger and MOS capacitors load CE alone, as
the plan orders, but they fall short of the target without a wider
C-element, and they add columns to a cell already over its area. The first
generator did not route the two fingers with the C-element at
0.60 / 0.90 um (4 crowded nodes left after 300 passes), nor either wider
C-element in the place of the old one (7 and 8 left). The C-element at
0.80 / 1.20 um routes at the end of the upper band, in the same 68 sites,
and is drawn.

The drawn output stage is listed below beside DFF_X1's and the kit cell's,
from ``signoff sim signoff/cells.toml seu_output seu_pairs`` on the netlists
extracted from the layout of commit 1bcc2bb. Each figure is the least
charge on that node that glitches Q, in the worse state, and for the kit
cell's slave the greatest of the least charges that upset it.

===================================  ===========  ===========
node                                 typ (fC)     slow (fC)
===================================  ===========  ===========
GQFF_X1 CE                           43.23        28.23
GQFF_X1 Q                            74.44        44.63
DFF_X1 Q                             76.05        46.22
sg13g2_dfrbp_1 net1                  69.67        43.37
sg13g2_dfrbp_1 Q                     62.61        36.81
sg13g2_dfrbp_1 slave (upset)         33.32        21.75
===================================  ===========  ===========

CE now takes 1.30 times the kit slave's charge at both corners, against
19.33 and 12.91 fC before. The wider C-element adds 1.25 um of gate to each
of SB and SD, which recover in 1.76 and 1.69 ns at the slow corner
(section 5.2), so the budget of SB and SD is their load as drawn, 7.70 and
5.09 fF of wiring with the C-element's gates, with 0.24 ns of recovery in
hand. The C-element's area cost is nil, because the cell keeps its 68 sites.
Its clock-to-Q cost is negative, because the wider C-element drives CE
harder. At an input transition of 0.3294 ns the clock-to-Q of the committed
Liberty lies 3 to 6 % below that of a one-off characterisation of the first
layout (``bulqa cells char --cells GQFF_X1`` on the netlist of commit
170c08b, not kept), over the whole load range at typ and slow.

5.4 Node pairs
--------------

A particle that deposits charge on two nodes at once can defeat a latch
that survives any one strike. Each pair of the four nodes of a latch was
struck at once with equal charge, by
``bulqa seu GQFF_X1 --pairs --corner typ --step 20`` on the netlist
extracted from the layout of commit 1bcc2bb, while its latch holds and D
equals the stored value. The table lists the least charge on each node of
the pair that leaves the latch upset at the end of its hold phase, and the
least that glitches Q. At 100 fC on each node every pair leaves its latch
upset until the latch is next written, so none returns to its state by its
next open phase, and the glitch columns say whether Q moves.

=====  ===============  ===============  ===============  ===============
pair   upset, Q = 0     upset, Q = 1     glitch, Q = 0    glitch, Q = 1
       (fC)             (fC)             (fC)             (fC)
=====  ===============  ===============  ===============  ===============
MA+MB  12.95            12.82            above 1000       above 1000
MA+MC  22.35            33.64            22.35            33.64
MA+MD  13.68            14.82            above 1000       above 1000
MB+MC  13.02            12.22            above 1000       above 1000
MB+MD  35.45            23.11            35.45            23.11
MC+MD  13.03            13.46            above 1000       above 1000
SA+SB  12.49            13.07            above 1000       above 1000
SA+SC  20.58            32.40            20.58            32.40
SA+SD  11.44            12.62            above 1000       above 1000
SB+SC  13.58            13.50            above 1000       above 1000
SB+SD  35.57            24.72            35.01            22.42
SC+SD  11.64            12.05            above 1000       above 1000
=====  ===============  ===============  ===============  ===============

Every pair upsets its latch from 11.4 to 35.6 fC, the least about half the
charge that upsets one storage node of the kit cell. A pair of opposite
state (A with B or D, C with B or D) leaves the C-element's inputs apart, so
Q holds at any charge up to 1000 fC. A same-state pair (A with C, B with
D) flips the latch cleanly, and Q follows. The bench ``seu_pairs`` repeats the 24 strikes at
100 fC at the typical and slow corners for row seu_pairs.

The share of the six pairs of a latch that a cell survives is listed below
beside the DNU columns of Table 4 of "A low power and soft error resilience
guard-gated Quatro-based flip-flop in 45 nm CMOS technology" (Section 3.1),
whose GQFF guards C and D only and was struck with 2 fC and a 3 ps and 1 ps
pulse at 45 nm. The paper's figures are a comparison only. For GQFF_X1 a
pair counts as survived at Q when Q holds at 100 fC on each node, and at
the latch when the latch is back at its state by the end of the hold
phase.

=====================================  ===============  ===============
pairs survived                         state 0 (Q = 1)  state 1 (Q = 0)
=====================================  ===============  ===============
paper's GQFF, at Q (Table 4)           50 %             50 %
GQFF_X1, at Q (this section)           67 %             67 %
GQFF_X1, at the latch                  0 %              0 %
=====================================  ===============  ===============

The paper's state 0 is {A, B, C, D} = {0, 1, 0, 1} (Section 3), which is
Q = 1 in GQFF_X1, because B and D carry Q.

6 Comparison with sg13g2_dfrbp_1
================================

DFF_X1 and the kit's sg13g2_dfrbp_1, extracted with ``signoff extract`` and
with RESET_B tied high, run side by side on the bench
``benches/compare_dff.sp``. Each Q carries 20 fF, CLK has a 10 ns period and
D changes 4 ns after every rising edge, so that each edge captures the
opposite of Q. Clock-to-Q is the worse of the rising and falling Q, and the
energy is that drawn from each cell's own supply over four cycles, divided
by four. Leakage is taken at the operating point with CLK and D low, which
leaves DFF_X1 with Q low and sg13g2_dfrbp_1 with Q high, and the leakage row
therefore gives no ratio. The figures below were printed by the sign-off run
in ``.ci/run`` of commit 6d1cb8b on two cores
(``signoff run signoff/cells.toml``, stretch rows ``dff_clk_to_q`` and
``dff_energy``). The areas are those of the layouts and of the kit's Liberty.

=================================  ===========  ==============  =======
figure                             DFF_X1       sg13g2_dfrbp_1  ratio
=================================  ===========  ==============  =======
area (um2)                         101.61       52.62           1.93
clock-to-Q at 20 fF, typical (ps)  300.3        220.9           1.36
clock-to-Q at 20 fF, slow (ps)     482.5        344.7           1.40
energy per cycle, typical (fJ)     98.47        69.72           1.41
leakage, typical (pW)              408.1        592.3           \-
=================================  ===========  ==============  =======

7 Critical charge
=================

The least charge that upsets the struck latch, with the specification's
pulse (200 ps and 50 ps) at the typical corner, is listed below for the
storage nodes of both cells, each struck while its latch holds and D equals
the stored value. For DFF_X1 it was bisected by
``bulqa seu DFF_X1 --single --corner typ`` on the netlist extracted at
commit 13e4747, for sg13g2_dfrbp_1 by
``bulqa seu sg13g2_dfrbp_1 --single --corner typ`` with the engine of commit
c3e96a5. The master nodes of the kit cell are net4 and net6 and its slave
nodes net5 and net2, as its schematic names them in the extracted netlist.
doc/seu.rst gives the method and the other nodes.

===========  ==============  ==============  ===========  ==============  ==============
DFF_X1 node  state 0 (fC)    state 1 (fC)    kit node     state 0 (fC)    state 1 (fC)
===========  ==============  ==============  ===========  ==============  ==============
M            41.30           26.36           net4         114.4           81.82
MN           25.67           40.57           net6         18.41           23.36
S            37.56           22.61           net5         33.11           21.38
SN           26.60           41.35           net2         29.39           29.59
===========  ==============  ==============  ===========  ==============  ==============

Struck in pairs, both nodes of a pair at once with the same charge, the two
cells in state 0 at the typical corner need the charges below. They were
bisected by ``bulqa seu DFF_X1 --state 0 --single --pairs --corner typ`` and
``bulqa seu sg13g2_dfrbp_1 --state 0 --single --pairs --corner typ`` with
the engine of commit 61be955, on extracted netlists equal to those that
``make cells`` wrote on a clean clone of that commit. Their single-node
charges in state 0 equal those above. A pair of one master and one slave
node is struck with CLK high and with CLK low, and the table gives the
lesser charge.

=================  ===========  ====================  ===========
DFF_X1 pair        upset (fC)   kit pair              upset (fC)
=================  ===========  ====================  ===========
M and MN           13.15        net4 and net6         14.86
S and SN           12.94        net5 and net2         13.82
M and S            37.90        net4 and net5         33.11
M and SN           26.60        net4 and net2         29.36
MN and S           25.81        net6 and net5         14.91
MN and SN          25.80        net6 and net2         18.43
=================  ===========  ====================  ===========

Both nodes of one latch of DFF_X1 struck together upset it at 0.51 (master)
and 0.49 (slave) of the charge of the weaker node alone. The kit cell's slave
pair upsets at 0.47 of net2 alone, and its master pair at 0.81 of net6 alone.
