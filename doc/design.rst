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

Every row of the specification now has a bench, and ``doc/spec_table.rst``
gives the worst figure of each row at each corner from the signoff run of CI
on a clean clone (2026-12-20 11:55 UTC, commit 6948151), written by
``python3 -m eggstack.spectable``. The LO benches behind the gain,
phase, IIP3, P1dB and supply rows are described in LO benches on the
schematic. On the schematic the cell meets s11, lo_low, lo_high, the
start-up rows and supply_current, and misses the conversion gain by 3 to
12 dB. The IIP3 rows are missed at tt and slow at the two-tone bench's 20 ps
step, which reads the IM3 products too high to settle them. The phase error
is met at tt and fast and in five of the ten mismatch samples. It reads near
180 degrees wherever the QVCO starts in its other quadrature mode (slow and
three samples), and 5.2 and 8.3 degrees in two samples whose IF paths are
mismatched.

Conversion gain against the start point
---------------------------------------

The start point predicts 26.7 dB of conversion gain per channel at tt, and
the conversion bench reads 17.4 to 17.5 dB there (signoff run of 2026-12-20 11:01 UTC, commit 653283a), so the prediction
misses by about 9 dB, far outside the 1 dB that the plan holds it to (Design
review findings, R5). To see where the gain goes, we ran the conversion bench
at tt once more with the currents of the degeneration coils Ls and of the I
tank's coils recorded beside its usual vectors (the bench's deck with six
more saves, 2026-12-20, commit 1359810 with the fixed step). The run landed
in the port table's mode and read 17.45 dB. Its gain splits into three
factors, each against the start point's model.

.. list-table:: Conversion gain at tt, bench against the start point
   :header-rows: 1

   * - Stage
     - Bench
     - Start point
     - Difference (dB)
   * - LNA: differential current in Ls per differential pin voltage
     - 43.4 mS
     - 65 mS
     - -3.5
   * - Commutation: 3 MHz current in the I tank's coils per RF current in Ls
     - 0.114
     - 0.247 (1/pi, IF transfer 0.80, commutation 0.97)
     - -6.7
   * - IF load: IF voltage per coil current, with the IF pole
     - 1514 ohm
     - 1345 ohm (1620 ohm, pole 0.83 at 3 MHz)
     - +1.0
   * - Conversion gain
     - 17.45 dB
     - 26.7 dB
     - -9.2

The current in Ls is the LNA's source current, which also carries the gate
current through Cgs and Cex, about 7 % of the drain current in quadrature,
so the LNA row reads about 0.6 dB high and the commutation row as much low.

Most of the gap is in the commutation. The start point models the switches
as a quad driven by a full swing and counts only the IF current that returns
through overlapping switches. In the cell each LNA drain feeds four switches,
two in each quad, whose gates are the tank nodes of the two cores. The LO at
those gates is a sine of about 0.35 V per side on a gate with almost no DC
overdrive (the switches' margin is -57 to -82 mV at the DC point, Start point
(eggstack hand), section DC column), so for much of each period two or more
switches conduct at once and the RF current divides between the quads and
between the two sides of each quad instead of being steered. The capacitance
at the LNA drains (the switches' sources and the LNA's drain junctions) takes
part of the RF current as well. We have not split the commutation loss
between these causes. The LNA's transconductance is 3.5 dB below the model's,
which assumes the input Q of 2.5 at every corner. The two QVCO modes differ in
gain as well: runs in the other mode read 15.2 to 15.3 dB at tt (LO benches on
the schematic, section The two QVCO modes).

The gain is the row the search must recover, and these three factors say
where: a larger LO swing at the switch gates or a higher switch bias, fewer
or smaller switches per drain, and an LNA with more transconductance at the
same input Q.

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
   * - Design review findings
     - doc/design_review.rst
     - The findings of the reviews of the plan, and the test or run that carries
       each
