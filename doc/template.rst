==========================
bulqa row template
==========================

1 Row and site
==============

Every cell of the library is drawn on one row template of 12 Metal1 tracks.
The height leaves room for tap stripes between the redundant node pairs of
the hardened latches. The library has its own site, so rows of this library
never mix with the kit's 3.78 um rows. The values are held in
``bulqa/template.py``, which every generator reads.

The row is described by the values below.

======================  ==========================  ===============================
item                    value                       note
======================  ==========================  ===============================
cell height             5.04 um                     12 tracks of 0.42 um
site                    ``HardenedSite``            0.48 x 5.04 um, CLASS CORE
site symmetry           Y
cell symmetry           X Y
cell width              whole number of sites
cell origin             lower left corner           prBoundary from 0, 0
======================  ==========================  ===============================

2 Supply rails
==============

VSS runs along the lower edge and VDD along the upper edge, both on Metal1
over the full cell width. Each rail is drawn 1.12 um wide inside the cell,
measured from the edge. Flipped rows that abut therefore share a rail of
2.24 um.

Note that the first plan of the template called for 1.12 um across an abutted
edge, that is 0.56 um inside each cell. A trial build of INV_X1 and TAP with
``RAIL_WIDTH = 0.56``, run through the kit's ``run_drc.py`` with density off,
gave Cnt.b, Cnt.d, Cnt.f, Cnt.g2, Cnt.j, Act.c, pSD.c, pSD.i and LU.a
violations in the inverter and pSD.c and LU.a in the tie. The same build with
1.12 um was clean there and in ``signoff run``, so 1.12 um inside each cell is
the template value. The wide rails leave 2.80 um between them, so the
hardened cells drawn by bulqa's own generator are to be tried with 0.56 um
rails beside the flexcell cells. That width enters the template only once the
two kinds abut cleanly in ``signoff run``.

3 Wells and implants
====================

The wells and implants are placed as listed below. Abutted flipped rows share
one NWell.

======================  ==========================================================
layer                   placement
======================  ==========================================================
NWell                   lower edge at 2.52 um, over the upper part of the cell
                        and 0.31 um beyond its top and side edges
pSD, p-tap row          covers the cell from its lower edge up to 0.585 um
pSD, PMOS               from 2.52 um up to 4.45 um, at least at the side
                        edges, and 0.075 um beyond them
n-tap row               free of pSD above 4.45 um
======================  ==========================================================

4 Tap policy
============

Every cell ties its own wells with a p-tap row under VSS and an n-tap row
under VDD. Each tap row reaches to within 0.105 um of both side edges, so a
lone cell passes LVS with its wells tied and no cell relies on a neighbour.
Extra ties also lower the well resistance, which limits well debiasing after
a strike.

TAP is a CLASS CORE WELLTAP cell of two sites that holds only the tap rows.
The block flow places it at each row end and every 100 um. Since every cell
ties its own wells, the taps only end the rows, and a denser pitch would
leave no gap wide enough for the flip-flops. A one-site tie fails Act.d on
its own, so TAP is never narrower than two sites.

FILL is a CLASS CORE SPACER cell of one site with rails and NWell only. It
holds no device, so it needs neither implants nor tap rows, and the template
test holds it to the outline, rails and NWell alone. It passes the kit's DRC
deck between taps and beside every other cell in the sign-off.

Inside the hardened cells, p-tap and n-tap stripes are placed between the
diffusions of same-state node pairs (A and C, B and D of each latch).

5 Pins
======

Signal pins are Metal1 shapes. Every signal pin must contain at least one
crossing of the Metal2 tracks, which lie at x = 0.24 + k x 0.48 um and
y = k x 0.42 um from the cell origin. It must also hold a Via1 landing on one
of those track lines: the Via1 cut with its Metal1 enclosure (V1.c on two
sides, V1.c1 on the other two) inside the pin, and no Metal2 of the cell
within Mn.b of the via's Metal2 pad. A pin that only touches a crossing with
its edge leaves the block's router no access point. Metal2 is used only
where a cell needs it. LEF pins are taken from the ports that
``bulqa/catalog.py`` lists, never from every label, so the storage-node
labels inside the hardened cells never become pins.

6 Cells drawn by bulqa
======================

Cells with latches are drawn by bulqa's own generator
(``bulqa/layout/generator.py``) from a recipe in ``bulqa/layout/recipes.py``
that lists diffusion stations and gates in one row, NMOS below and PMOS
above. Every rule value is read from the kit's DRC deck settings. Devices sit
as near their rail as a drain contact off the rail allows, so narrow devices
leave the channel between the bands free for Metal1. Each gate is contacted
in the channel, and a column whose NMOS and PMOS gates differ (a transmission
gate) is contacted once below and once above the channel. Wiring is routed on
a grid of half the gate pitch in Metal1 and Metal2, with negotiated sharing
until no two nets come within one grid step. A spread recipe leaves a free
grid column on each side of a signal station, which the routing of the
flip-flops needs. Each port gets a reserved pin square on a track crossing
before routing.

Metal2 keeps its spacing (Mn.b) off both rail bands, because a block's
power grid drops via stacks onto the rails wherever its straps cross them.
The stacks' pads are wider than 0.39 um, so a run longer than Mn.e_cr
(1.0 um) keeps Mn.e (0.24 um) off the bands. Only via pads come nearer.

A recipe may also ask for Metal3, over Via2. It then routes on rows of half
the track pitch (0.21 um), where a via pad keeps other nets two rows away, and
no via lands on a via just taken, because a lone Metal2 pad fails Mn.d. Metal2
and Metal3 keep off the rail bands as above and keep half of Mn.e from both
side edges. Each pin keeps its Metal2 track clear from its landing to the
nearer rail and Metal3 clear round the landing, so the block's router
reaches it on Metal2 through a rail or by a via stack from Metal4. GQFF_X1 is
the only drawn cell that uses Metal3.

A recipe can break the diffusion with a p-tap stripe across the NMOS band and
an n-tap stripe across the PMOS band, tied to VSS and VDD. The p-tap has its
own pSD, and the PMOS band's pSD is cut around the n-tap over its full
height. The PMOS band's pSD is therefore held at the side edges of a cell
only, where cells meet.

6.1 Two-row cells
-----------------

A cell too large for one row (GQFF_X1) is drawn two rows high, 10.08 um, with
VSS at both edges and VDD in the middle. The lower band is a row of the
template and the upper band the same row mirrored about the middle rail, so
the middle rail is 2.24 um wide, as where two rows abut, and one NWell runs
from 2.52 to 7.56 um. Its LEF has SYMMETRY Y alone, because a flip about X
would put it on rows whose lower edge is VDD.

Nets of both bands cross the middle rail on GatPoly jumpers, never on Metal2
or Metal3, because a block's power grid drops via stacks onto the middle rail
as onto any other. A jumper is contacted on Metal1 in each band on the highest
0.21 um row whose pad keeps M1.b off the rail (3.57 and 6.51 um), and jumpers
stand on every second routing column in zones free of diffusion, at the same
place in both bands. Each n-tap row is cut once across a zone, from Gat.d
before the first jumper to Gat.d past the last. Pieces left between jumpers
0.52 um apart would fail Act.d. Both n-tap rows keep their contacts
elsewhere, and every tap stripe of either band still ties the NWell.

The template values hold band by band: the check mirrors the upper band
about the middle rail and judges each band as a one-row cell, cut off at
the NWell overhang past its VDD edge.

7 Checks
========

``tests/test_template.py`` reads every built GDS and holds each cell to the
values above: outline, rails, NWell edge and overhang, the pSD bands of the
p-tap row and the PMOS, the pSD-free n-tap row, the tap-row inset, the
Metal2 and Metal3 keep-outs and the pin rule. The LEF is judged against the layout by the lef check of the sign-off,
not by this test. Each value is also tested with a cell altered just past
it, and each of the cases below must fail.

======================  ==========================================================
value                   altered cell
======================  ==========================================================
width                   0.01 um off the site grid, wider and narrower
rail                    inner edge 0.01 um short, VSS and VDD
NWell lower edge        0.01 um up and down
NWell overhang          0.01 um more and less at the left, right and top edges
pSD, p-tap row          upper edge 0.01 um short
pSD, PMOS               lower edge 0.01 um up and down
pSD-free n-tap row      PMOS pSD 0.01 um above 4.45 um
tap-row inset           p-tap and n-tap rows 0.01 um short of either side, in
                        INV_X1 and TAP
Metal2 over a rail      a Metal2 square 0.01 um inside the keep-out, at both
                        rails, and the same in Metal3
long run near a rail    Metal2 and Metal3 runs of 1.01 um (fails) and 0.99 um
                        (passes) 0.02 um inside Mn.e of either rail band
pin                     a Metal1 bar that misses the nearest track crossing by
                        0.01 um, a bar 0.20 um wide (0.21 um needed for a Via1
                        landing), and a pin under the cell's own Metal2
TAP width               one site
two rows                a gap of 0.5 um in the upper VSS rail, Metal2 0.005 um
                        inside the middle rail's keep-out (fails) and just
                        outside it (passes), and a two-row cell judged as one
                        row, in a two-row test cell drawn by the generator
======================  ==========================================================
