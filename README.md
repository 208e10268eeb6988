# bulqa

bulqa builds an upset-hardened flip-flop library for the IHP SG13G2 process
(sg13_lv devices, 1.2 V core) on its own 12-track row template, and the test
die that characterises it. The guard-gated Quatro flip-flop GQFF_X1 is the
central cell. DICE, feedback-transistor DICE, unguarded Quatro and an
unhardened reference flip-flop stand beside it, and every one is compared
after extraction with the kit's sg13g2_dfrbp_1.

The library so far holds INV_X1, the well-tie cell TAP, the filler FILL, the
Muller C-element MULLERC2_X1, the reference flip-flop DFF_X1 and GQFF_X1,
each characterised at the typical, slow and fast corners by the project's
own ngspice benches on the extracted netlists. GQFF_X1 is drawn two rows
high, and its strike benches run on its extracted netlist at all seven
corners of the specification. The cells still to come, and every figure of
the specification not met yet, are listed in signoff/pending.

## 1 Requirements

The tools below must be on the machine. The Python packages are installed
into a virtual environment by the Makefile.

| tool | use |
|---|---|
| Python 3.11 | bulqa and its pinned packages (pyproject.toml) |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | models, layer table, DRC and LVS decks |
| ngspice | characterisation by bulqa, and the sign-off |
| KLayout, Magic, Netgen | used by the sign-off |
| OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` | the routed block |
| `signoff` | the project's sign-off command |

## 2 Use

The commands below set up and run bulqa on a fresh machine.

| command | result |
|---|---|
| `make cells` | creates `.venv`, installs bulqa, builds GDS, LEF and CDL of every built cell into `build/lib`, extracts them with `signoff extract`, and writes Liberty at three corners and Verilog from the extracted netlists |
| `make block` | places and routes the block in `block/` with OpenROAD-flow-scripts on a copy of the kit's platform that holds the library's views, into `build/block` |
| `make test` | builds, runs the tests and `make block`, then `signoff run signoff/cells.toml` on what was just built |

`make test` is the test command that CI runs. `make views` copies the built
LEF, Liberty and Verilog into the committed `lef/`, `lib/` and `verilog/`
folders, which the sign-off compares with the ones just built. The CDL
netlists in `build/lib/cdl` are written from the schematics in `cells/` and
are not committed.

While a cell is being drawn, `bulqa cells check INV_X1 --corners typ,slow`
runs the drawn checks (but routed) and the models checks of `signoff` on
that cell and TAP at the named corners, and passes its output and exit status
through unchanged. Its verdict is SIGNOFF PARTIAL, because the rows of the
specification and the routed block are judged only by the full run of
`make test`. A cell that is not built yet is refused
with its row of signoff/pending.

`bulqa seu GQFF_X1 --state 0 --single --pairs --corner typ` strikes every
internal node of a flip-flop on its extracted netlist and bisects the
critical charge of each node, for a state upset and for a glitch at Q. It
writes a table, CSV and a plot of the lowest-charge upset under `build/seu`.
doc/seu.rst gives the strike model, and the datasheet the figures.

## 3 Sign-off

Sign-off is the machine's `signoff` command, which the project needs and does
not contain. Its last line is the verdict. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item stands in
signoff/pending with its reason, and it is not a sign-off.

## 4 Documents

| document | contents |
|---|---|
| doc/datasheet.rst | the cells, their circuits and sizing, and the comparison with sg13g2_dfrbp_1 |
| doc/template.rst | row template: height, site, rails, wells, pins, taps, the cell generator |
| doc/characterisation.rst | characterisation benches, their definitions and the CI budget |
| doc/seu.rst | the strike engine, critical charges and its CI budget |
| doc/design_review.rst | failing cases found against the design, their fixes and the runs that cover them |
