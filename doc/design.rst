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
     - The whole-cell schematic, its subcircuits, ports and I/Q sequence, the
       bias, IF loads, QVCO core and start-up circuit, and the DC point at
       every corner against the prediction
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
   * - Design review findings
     - doc/design_review.rst
     - The findings of the reviews of the plan, and the test or run that carries
       each
