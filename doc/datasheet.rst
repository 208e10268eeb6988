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
corners, in the sign-off run of commit 13e4747.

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

On the write bench (rows transfer and transfer_q) of the sign-off run of
commit b5c9b88, with 5 fF on each slave node, the master nodes of the
extracted GQFF_X1 moved by at most 8.09 % of VDD (fs, 1.32 V, -40 C) and Q
took both values at all five slow and skewed corners. The NMOS pass devices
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
3       SB                              SC, C-element and output
4       clock pair A, SA                clock pair D, SD
======  ==============================  ==============================

Each master node group holds its writer, its pass device, its two guard
columns and the slave writer that it feeds (MA feeds SB, MB SA, MC SD and
MD SC), so no writer output crosses the middle rail. Eleven jumpers in four
zones carry MA, MD, D and DN, then MB and MC, then SB, SC and CLK, then SA
and SD. Every storage node and every clock node is labelled on its Metal1.

The figures below were measured with ``bulqa cells nodes GQFF_X1`` on the
GDS that ``make cells`` drew at commit ff85027, in the ``.ci/run`` of a clean
clone of that commit, and on the netlist that ``signoff extract`` wrote from
it. The table lists the least edge-to-edge distance between the drain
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
SB/SD  11.745       10.124       9.502
=====  ===========  ===========  ==========

The wiring capacitance that extraction adds to each storage node is listed
below. Four of the eight nodes carry more than the 6 fF budget (design
review rows 29, 48 and 50), which stays open in signoff/pending until the
upset bench judges recovery on the extracted cell.

=====  ===========  =====  ===========
node   wiring (fF)  node   wiring (fF)
=====  ===========  =====  ===========
MA     7.474        SA     5.461
MB     6.321        SB     6.120
MC     5.714        SC     5.319
MD     8.169        SD     5.992
=====  ===========  =====  ===========

The cell is 68 sites wide, 329.01 um2 inside its outline and 335.26 um2 in
the bounding box that row gqff_area reads, with the NWell's overhang past
the side edges. Its outline is 6.25 times the 52.62 um2 of sg13g2_dfrbp_1
(goal gqff_area_ratio), against the 3.0 times of row gqff_area. The clock
nets carry 30.5 fF of wiring in all.

6 Comparison with sg13g2_dfrbp_1
================================

DFF_X1 and the kit's sg13g2_dfrbp_1, extracted with ``signoff extract`` and
with RESET_B tied high, run side by side on the bench
``benches/compare_dff.sp``. Each Q carries 20 fF, CLK has a 10 ns period and
D changes 4 ns after every rising edge, so that each edge captures the
opposite of Q. Clock-to-Q is the worse of the rising and falling Q, and the
energy is that drawn from each cell's own supply over four cycles, divided
by four. Leakage is taken at the operating point with CLK and D low. The
figures below were printed by the sign-off run of commit 13e4747
(``signoff run signoff/cells.toml``, stretch rows ``dff_clk_to_q`` and
``dff_energy``). The areas are those of the layouts and of the kit's
Liberty.

=================================  ===========  ==============  =======
figure                             DFF_X1       sg13g2_dfrbp_1  ratio
=================================  ===========  ==============  =======
area (um2)                         101.61       52.62           1.93
clock-to-Q at 20 fF, typical (ps)  300.2        220.9           1.36
clock-to-Q at 20 fF, slow (ps)     482.4        344.7           1.40
energy per cycle, typical (fJ)     98.48        69.73           1.41
leakage, typical (pW)              408.1        592.3           0.69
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
