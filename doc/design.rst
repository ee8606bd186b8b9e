eggstack design notes
=====================

The QLMV cell stacks a differential LNA, I and Q Gilbert mixers and a
gate-modulated QVCO on one tail current. The first block built is the QVCO's LC
tank, because it carries the two riskiest parts of the design: our own model of
the kit's inductor2, and a cell with kit inductors that must pass KLayout LVS,
our own extraction and sign-off. Each core of the QVCO has its own instance
of the tank (XTANKI and XTANKQ in the whole-cell schematic).

The cell
--------

The whole-cell schematic as built, its ports, bias and DC point at every
corner are described in The QLMV cell. The rules by which ``eggstack hand``
sizes it, the start point's predicted figures and their check against ngspice
are in Start point (eggstack hand). The benches that measure the cell's rows
on the schematic, and their figures at every corner, are in Benches on the
schematic.

The specification on the schematic
----------------------------------

Every row of the specification has a bench, and ``doc/spec_table.rst`` gives
the worst figure of each row at each corner from the last signoff run of CI,
written by ``python3 -m eggstack.spectable``. ``doc/bench_figures.rst``
(``python3 -m eggstack.benchtable``) gives the other figures that each bench
printed in the same run, place by place. The LO benches behind the gain,
phase, IIP3, P1dB and supply rows are described in LO benches on the
schematic.

On the schematic the cell meets s11, lo_low, lo_high, the start-up rows,
supply_current and phase_error at every corner, and every mismatch sample
leaves its wrong-sense start for the port table's sense. It misses the
conversion gain and the phase error in some mismatch samples, and the two-tone
bench prints no IIP3, because its drift limit refuses the records where the RF
pushes the LO. ``signoff/pending`` holds each of these with its figures.

Conversion gain
---------------

The start point predicts more conversion gain than the conversion bench
reads, at every corner (Start point (eggstack hand), section Start point,
against Specification table on the schematic). On the first whole schematic,
where the I and Q quads shared the LNA drains, the gap at tt was about 9 dB,
and ammeters on the branches showed most of it in the commutation: the
switches of both quads on one drain tied the mixer outputs into a ring in
which the IF current circulated (The QLMV cell, section Split LNA drains).
With the drains split that ring is gone. What remains is the overlap of the
two switches of one pair near the LO's crossings, which the start point's
gain model does not hold yet; the model of the commutation over the LO cycle
is the next step (plan:proof:gain_hand in ``signoff/pending``).

Documents
---------

Each part of the cell gets a document of its own as it is built.

.. list-table::
   :header-rows: 1

   * - Document
     - File
     - Contents
   * - Inductor model
     - doc/inductor.rst
     - Our lumped model of the kit's inductor2, its geometry, formulas and
       constants, the model values of the coils, the second calculation and
       the coupling between coils
   * - QVCO tank
     - doc/tank.rst
     - The tank's ports and design point, its layout, the tuning study on the
       schematic and the tank after extraction, with the span tables that the
       study writes
   * - Own extraction of the tank
     - doc/extraction.rst
     - How our own extracted netlist is made around the kit inductors, and its
       capacitance and coil Q
   * - Run cost and sign-off
     - doc/flow.rst
     - The core-seconds of each step of the flow, and what sign-off passes and
       what stands open
   * - The QLMV cell
     - doc/cell.rst
     - The whole-cell schematic, its subcircuits, ports, split LNA drains and
       rotation sense, the bias, IF loads, QVCO core and start-up circuit, and
       the DC point at every corner against the prediction
   * - Start point (eggstack hand)
     - doc/hand.rst
     - How the start-point solver characterises the devices and sizes the
       cell, its predictions, the start point's tables and the input match
       against ngspice
   * - Benches on the schematic
     - doc/benches.rst
     - The match, tuning and start-up benches of the whole cell, their
       figures at every corner against the start point, start-up at the slow
       corner, the tuning sweep, the S11 proof, the ls_halved fault and the
       benches' run cost
   * - LO benches on the schematic
     - doc/lo_benches.rst
     - The conversion, two-tone and compression benches, their LO trim, the
       wrong-sense start, the fit of their records, the time step and the run
       cost
   * - Specification table on the schematic
     - doc/spec_table.rst
     - Every row at each corner from the last signoff run (generated)
   * - Bench figures on the schematic
     - doc/bench_figures.rst
     - The figures each bench printed at every corner, lscale and mismatch
       sample of the last signoff run (generated)
   * - Design review findings
     - doc/design_review.rst
     - The findings of the reviews of the plan, and the test or run that carries
       each
