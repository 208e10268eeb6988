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
over one worker per core.

The delay, slew and energy tables of one arc are measured by one ngspice
process per cell, corner and side state. The process loads the models once
and steps the 7 x 7 points of the kit's grid (input transition 0.0186 to
2.5074 ns, load 0.001 to 0.3 pF) with ``alterparam`` and ``reset``. Each
point is one transient with a rising and a falling input edge. A second
process per cell and corner measures the leakage of every input state and
the capacitance of every input pin.

Each input edge is a straight ramp whose 20 to 80 % time equals the table's
transition, so the full ramp lasts the transition divided by 0.6. The time
step is at most 5 ps, and at most a fifth of the ramp. After each edge the
bench waits 2 ns plus 40 ns per pF of load, and a point whose output is not
within 2 % of VDD of its rail at the end of that wait stops the run.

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
     - 50 % of the input edge to 50 % of the output edge
   * - rise_transition, fall_transition
     - 20 to 80 % time of the output edge
   * - rise_power, fall_power
     - energy drawn from VDD between the input edge and the next one, less
       the leakage over that time, and less the load's C x VDD\ :sup:`2` on
       the edge that charges it (pJ)
   * - leakage_power
     - power of every source in a static input state, the input drivers
       included, because gate leakage is drawn from the driving cell's supply
       (pW)
   * - cell_leakage_power
     - mean of the states' leakage
   * - rise_capacitance, fall_capacitance
     - charge drawn from the input driver over VDD, with the input ramped at
       0.0966 ns and the output loaded with 1 fF (pF)
   * - capacitance
     - mean of the rise and fall values

Where an input switches the output in more than one state of the other
inputs, each state is simulated and every table holds the greatest value of
those states at each point. At small input transitions the energy of a
falling output of INV_X1 is negative, because the rising input returns the
charge of the gate-to-source and wiring capacitance to VDD. The sum of the
rise and fall energy of an arc is the energy of one full cycle.

The Verilog models take their function from the catalog and their specify
delays from the typical Liberty, at input transition 0.3294 ns and load
0.0648 pF.

TAP and FILL have no device and no logic. Their Liberty entries hold their
area and their measured leakage of 0, and they are marked ``dont_use`` and
``dont_touch`` (FILL also ``is_filler_cell``). The sign-off judges them by the
bench ``benches/supply_current.sp``, whose rows ``tap_supply`` and
``fill_supply`` bound the static current between their rails at 1 pA at every
corner.

3 CI budget
===========

The counts below are those of ``bulqa cells char`` for the cells built so
far. A run is one transient or one operating point.

=========  ======================  ===========  ==========
cell       process                 a corner     three
                                                corners
=========  ======================  ===========  ==========
INV_X1     table A to Y            1 (49 runs)  3 (147)
INV_X1     leakage and pins        1 (3 runs)   3 (9)
TAP        leakage                 1 (1 run)    3 (3)
FILL       leakage                 1 (1 run)    3 (3)
total                              4 (54 runs)  12 (162)
=========  ======================  ===========  ==========

The minutes below were measured on two cores of this machine, with each
stage of ``make test`` started under ``taskset -c 0,1`` and the virtual
environment already installed, on commit c512c5d (INV_X1 and TAP).

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - stage
     - minutes
   * - ``make cells``: layout, extraction and characterisation with 2 workers
     - 0.26
   * - ``pytest``
     - 0.74
   * - ``signoff run signoff/cells.toml``
     - 0.27
