eggstack design notes
=====================

The QLMV cell stacks a differential LNA, I and Q Gilbert mixers and a
gate-modulated QVCO on one tail current. The first block built is the QVCO's LC
tank, because it carries the two riskiest parts of the design: our own model of
the kit's inductor2, and a cell with kit inductors that must pass KLayout LVS,
our own extraction and sign-off. Each core of the QVCO will instantiate one
tank.

The tank
--------

One tank is one core's resonator. Each side has a coil from the tank node (TP or
TN) to its supply-side end (AP or AN), a PMOS varactor bank whose gates are
AC-coupled to the tank node through a cap_cmim and biased at VSS through rppd,
and a cap_cmim bypass from the A node to VSS. The A nodes are the IF outputs of
the finished cell, and at the LO they must be an AC ground, so the bypass is
about 20 to 25 pF per side.

The varactors have drain, source and well on VTUNE. With the gate held at VSS,
the gate-to-well voltage runs from 0 to -1.2 V as VTUNE rises, from the
depletion dip into inversion, so the capacitance rises and the LO frequency
falls as VTUNE rises. A gate on the tank DC would fold back near VTUNE 1 V.

.. list-table:: Ports of the tank
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - TP, TN
     - inout
     - Tank nodes, to the core drains and the mixer gates
   * - AP, AN
     - inout
     - Supply-side ends of the coils (A nodes), the IF outputs of the cell
   * - VTUNE
     - input
     - Varactor control, 0 to 1.2 V
   * - VSS
     - supply
     - Ground and substrate

The sizes live in ``design/tank.toml``. ``python3 -m eggstack.netlist`` writes
the schematic ``cells/tank.spice`` from it, and ``layout/tank.py`` draws the GDS
from the same file, so a change of size moves both views. ``eggstack.design``
refuses a design point that the kit's PCells cannot draw, naming the file and
the key.


Inductor model
--------------

The kit has no simulation model for the SG13_dev inductor2 spiral, so we wrote one.
``models/inductor2.lib`` defines ``.subckt inductor2 p m sub`` with the PCell's
parameters as the kit's symbol netlists them (``w s d nr_r``), so a schematic line
such as ``XL1 TP AP VSS inductor2 w=10u s=2.1u d=170u nr_r=4`` needs no change.
Inside is a lumped pi model: the series inductance and resistance from ``p`` to
``m``, and from each terminal an oxide capacitance to an internal substrate node,
which reaches ``sub`` through a substrate resistance in parallel with a substrate
capacitance. The same closed forms are coded in ``eggstack/inductor.py``, which the
sizing code and the tests call.

.. list-table:: Model parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``w``, ``s``, ``d``, ``nr_r``
     - 10u, 2.1u, 170u, 4
     - PCell width, spacing, inner diameter and turns
   * - ``oxide``
     - 1
     - scales the oxide capacitance; the extracted netlist sets 0
   * - ``fskin``
     - 1.572e9
     - frequency at which the skin-effect factor is evaluated
   * - ``lscale`` (global ``.param``)
     - 1
     - multiplies every inductance; benches and signoff restate it after the library

Geometry as drawn
~~~~~~~~~~~~~~~~~

The PCell draws a symmetric octagonal spiral on TopMetal2. Each turn is a regular
octagon; ``d`` is the inner turn's distance across flats, and every further turn
is ``2 (w + s + 0.01 um)`` wider, so the outer diameter is
``d + 2 n w + 2 (n - 1)(s + 0.01 um)``. The two halves change turns at ``n - 1``
crossovers, where one conductor stays on TopMetal2 and the other drops to TopMetal1
through TopVia2 arrays. The terminals are TopMetal1 leads from the inner turn down
to pins at the bottom edge. We drew the PCell in KLayout with w 10 um, s 2.1 um,
d 176 um and four turns: TopMetal2 spans -134.33 to 134.33 um in x (268.66 um
outside) and 30 to 298.66 um in y, and the pins are centred at x = -26.11 and
26.11 um, as the flow notes state.

The closed forms for the drawn centre-line length and metal area were compared
with PCell drawings of seven geometries (one to six turns, w 2 to 10 um, s 2.1 to
3 um). They match the drawn TopMetal2 and TopMetal1 areas within 0.1 %, the
outer extent exactly, and the TopVia2 count exactly.

The PCell quietly raises ``d`` to its own floor, which for more than two turns
depends on ``w`` and ``s``: at w 10 um and s 2.1 um it draws at least 150.115 um
whatever ``d`` is given. ``check_geometry`` therefore refuses such a ``d`` as well
as turns below 1 or not whole, ``w`` below 2 um, ``s`` below 2.1 um and ``d``
below 15.48 um.

Formulas
~~~~~~~~

The inductance is the modified Wheeler formula for an octagonal spiral (Mohan et
al., "Simple Accurate Expressions for Planar Spiral Inductances", IEEE Journal of
Solid-State Circuits, 1999):

.. math::

   L = \mathrm{lscale}\; K_1 \mu_0 n^2 \frac{d_\mathrm{avg}}{1 + K_2 \rho},
   \quad d_\mathrm{avg} = \frac{d_\mathrm{out} + d}{2},
   \quad \rho = \frac{d_\mathrm{out} - d}{d_\mathrm{out} + d},
   \quad K_1 = 2.25,\ K_2 = 3.55

The series resistance is the sheet resistance times the squares of the drawn
centre-line path on each layer, times a skin-effect factor
:math:`t / (\delta (1 - e^{-t/\delta}))` (Yue and Wong, "Physical Modeling of
Spiral Inductors on Silicon", IEEE Transactions on Electron Devices, 2000), plus
the TopVia2 arrays (25 vias per array at w 10 um). The factor is evaluated once at
``fskin``, so the resistance is constant within a run, and a transient at the LO
sees the LO value. At 1572 MHz the skin depth is 2.3 um in TopMetal2 and the
factor 1.79. The resistor carries the TopMetal2 temperature coefficient.

The oxide capacitance is :math:`\varepsilon_0 \varepsilon_\mathrm{ox}
(A_\mathrm{TM2}/h_\mathrm{TM2} + A_\mathrm{TM1}/h_\mathrm{TM1})` from the drawn
areas, half at each terminal. For the substrate we take the metal footprint as a
disk of the same area (radius :math:`a`) on a half-space of bulk silicon, the
spreading resistance :math:`\rho/(4a)` and capacitance :math:`4 \varepsilon_\mathrm{Si} a`,
and give each terminal half of it: :math:`R_\mathrm{sub} = \rho/(2a)` and
:math:`C_\mathrm{sub} = 2 \varepsilon_\mathrm{Si} a`. The 3.75 um epitaxial layer
is thin against :math:`a` (about 100 um) and is left out.
``substrate_network(w_um, s_um, d_um, turns)`` returns these two values, through
which our own extraction returns each spiral half's capacitance to VSS.

.. list-table:: Constants and their sources in the kit
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - TopMetal2 sheet resistance
     - 11 mohm/sq (7.5 to 14.5)
     - SG13G2 Process Specification, section 2.13 (RSTM2); parasitics ITF; Magic extract tech
   * - TopMetal2 thickness
     - 3.0 um
     - SG13G2 Process Specification, section 2.16 (TTM2); parasitics ITF
   * - TopMetal2 temperature coefficient
     - 3800 ppm/K
     - SG13G2 Process Specification, section 2.13 (TC1RSTM2)
   * - TopMetal1 sheet resistance, thickness
     - 18 mohm/sq, 2.0 um
     - SG13G2 Process Specification, sections 2.13 and 2.16; parasitics ITF
   * - TopVia2 resistance
     - 1.1 ohm per via
     - parasitics ITF
   * - TopMetal2 bottom above silicon
     - 11.23 um
     - the kit's KLayout cross-section stack for EM work, sum of the layers below; the ITF stack gives the same
   * - TopMetal1 bottom above silicon
     - 6.43 um
     - the same stack, less TopVia2 (2.8 um) and TopMetal1 (2.0 um)
   * - Oxide permittivity
     - 4.1
     - SG13G2 Process Specification, figure 1.1.1; parasitics ITF
   * - Substrate resistivity
     - 50 ohm cm (37.5 to 62.5)
     - SG13G2 Process Specification, section 2.13 (RSBLK)
   * - Silicon permittivity
     - 11.9
     - SG13G2 Process Specification, figure 1.1.1

The TopMetal2 height agrees with Magic's area capacitance to substrate for metal7
(3.233 aF/um2), which is :math:`\varepsilon_0 \cdot 4.1 / 11.23\ \mu\mathrm{m}`.

Numbers
~~~~~~~

All figures at 27 °C, lscale 1 and oxide 1. Q is :math:`-\mathrm{Im}\,Y_{11} /
\mathrm{Re}\,Y_{11}` with the other terminal and ``sub`` grounded; the series Q is
:math:`\omega L / R`. The substrate values are per terminal; the oxide capacitance
is the total, of which each terminal gets half.

.. list-table:: Model values at 1572 MHz
   :header-rows: 1

   * - Coil (w, s, d, turns)
     - Outer
     - L
     - R (DC)
     - R
     - Series Q
     - Q
     - Oxide C
     - Rsub
     - Csub
   * - Tank coil (10, 2.1, 220, 4)
     - 312.66 um
     - 7.449 nH
     - 4.54 ohm
     - 7.70 ohm
     - 9.56
     - 8.27
     - 127.5 fF
     - 2294 ohm
     - 23.0 fF
   * - First tank coil (10, 2.1, 170, 4)
     - 262.66 um
     - 5.560 nH
     - 3.81 ohm
     - 6.39 ohm
     - 8.59
     - 7.88
     - 106.1 fF
     - 2529 ohm
     - 20.8 fF
   * - Flow-notes coil (10, 2.1, 176, 4)
     - 268.66 um
     - 5.781 nH
     - 3.90 ohm
     - 6.55 ohm
     - 8.72
     - 7.95
     - 108.7 fF
     - 2497 ohm
     - 21.1 fF
   * - Smallest six-turn coil (10, 2.1, 150.12, 6)
     - 291.22 um
     - 10.52 nH
     - 5.81 ohm
     - 9.77 ohm
     - 10.6
     - 8.19
     - 162.0 fF
     - 2044 ohm
     - 25.8 fF

For the flow-notes coil Magic found 103 fF on the coil's TopMetal2, against 108.7 fF
of oxide capacitance here (which includes the TopMetal1 leads and no fringe).

The six-turn coil of the design review (finding R10), 10 um wide and 260 um
outside, gives 8.30 nH by the formula (d 118.9 um). The PCell cannot draw it: six
turns at w 10 um and s 2.1 um need d of at least 150.115 um, so the smallest such
coil is 291.22 um outside and 10.52 nH. The review's four-turn coil about 262 um
outside is our first tank coil, 5.56 nH; the tank study later enlarged it to
d 220 um (section Tank study).

Second calculation
~~~~~~~~~~~~~~~~~~

The inductance was also computed from the drawn segments by the partial-inductance
method. ``centre_segments`` builds the current path from pin to pin as the PCell
draws it (half-turns, 45-degree crossovers on TopMetal2 and TopMetal1, vias and
leads); its TopMetal2 and TopMetal1 lengths match the closed forms, and with the
metal past each via centre added back they give the drawn areas of the committed
dump within 0.1 %. Each segment's self partial inductance is the rectangular-bar
formula (two filaments at the bar's geometric mean distance, 0.2235 (w + t)). The
mutual partial inductance of every pair, parallel and 45-degree alike, is the
Neumann integral, taken in closed form along one filament and by Gauss-Legendre
quadrature along the other, with each segment split into three filaments across
its width.

.. list-table:: Second calculation
   :header-rows: 1

   * - Calculation
     - d 170 um (dumped PCell)
     - d 220 um (tank coil)
   * - Modified Wheeler formula
     - 5.560 nH
     - 7.449 nH
   * - Partial inductances, pin to pin
     - 5.295 nH (-4.8 %)
     - 7.063 nH (-5.2 %)
   * - Partial inductances, spiral without leads
     - 5.156 nH (-7.3 %)
     - 6.934 nH (-6.9 %)

The test holds the two within 15 % on the committed dump of the d 170 um coil. For the PCell's default geometry (w 2 um,
s 2.1 um, d 15.48 um, one turn) the formula gives 35.1 pH, the partial
inductances 39.2 pH and the DC resistance 0.64 ohm, against the PCell's own
estimate fields of 33.3 pH and 0.578 ohm.

Coupling between coils
~~~~~~~~~~~~~~~~~~~~~~

``mutual_inductance`` sums the same Neumann integrals between the segments of two
coils, and ``coupling_coefficient`` divides by the coil's own partial inductance.
Each coil's path is closed by a straight segment between its pins, which stands in
for the circuit outside; without it the two open ends couple like long wires and
dominate at a distance. Far apart the result follows the dipole formula
:math:`M = -\mu_0 A^2 / (4 \pi r^3)`, with :math:`A` the enclosed area of the
octagons and the lead loop, to 0.3 % at 3 mm.

.. list-table:: Two identical coils side by side, same orientation
   :header-rows: 1

   * - Edge spacing
     - k, d 170 um
     - k, d 220 um (tank coil)
   * - 30 um
     - -0.031
     - -0.034
   * - 60 um
     - -0.020
     - -0.024

The coupling is negative because side by side the field of one coil returns
through the other. It is larger than the 0.01 to 0.02 the design review estimated
for 30 um.

``python3 -m eggstack.inductor --layout build/gds/tank.json`` takes the coils as
the layout script placed them. In the tank the two coils face each other across
the device strip, about 393 um apart, and give k = +0.0026 for the paths from
each tank node to its A node. The differential LO drives the two paths in
opposite senses, so each side sees about L (1 - k), and the LO moves up by about
0.13 % (2 MHz). No coupling is put into any netlist yet.

What was run
~~~~~~~~~~~~

No field solver is installed, and the kit's openEMS and Palace folders are empty,
so no number here comes from an EM simulation. The numbers were made as follows:

* PCell geometry: ``klayout -zz -r tests/fixtures/dump_inductor2.py`` with the kit's
  SG13_dev library (KLayout 0.30.8), which also wrote the committed dump of the first
  tank coil (d 170 um).
* Model values, partial inductances and k: ``python3 -m eggstack.inductor --spacing 30 60``
  and the same with ``--d 176``, ``--d 220`` and ``--d 150.12 --turns 6`` (about 3 CPU
  seconds each), and ``--layout build/gds/tank.json`` on the layout of commit fdfa546 (k +0.0026).
* The model file: batch ngspice through ``eggstack.spice.run``, an ``.ac`` at 1 MHz
  and at 1572 MHz, with ``alterparam lscale`` 0.9 and 1.1, ``oxide=0`` and
  ``.temp 85`` (0.02 CPU seconds per run). L, R and Y11 agree with the Python within
  0.01 %.

The tests in ``tests/test_inductor.py`` run all of this except the KLayout drawing
in about 5 s.

Tank layout
-----------

The tank cell is drawn by ``layout/tank.py``, a KLayout Python script that
reads ``design/tank.toml`` and places a kit SG13_dev PCell for every device.
Every size and count comes from the design file, so a new design point needs no
change to the script::

   klayout -zz -r layout/tank.py -rd design=design/tank.toml -rd out=build/gds/tank.gds

The script loads the kit library itself from ``$PDK_ROOT`` when KLAYOUT_PATH
does not name it. Beside the GDS it writes ``build/gds/tank.json``, which the
own extraction reads. A failed run removes both files, so no later step can
read a stale layout.

Floorplan
~~~~~~~~~

The N side is drawn once and placed twice, the P side as its mirror image
about the vertical symmetry axis. The coils sit left and right of the device
strip, each turned so that its terminal edge faces the axis. The left pin of
each coil (LA in the PCell) is the tank node and the right pin (LB) the
supply-side end.

Within one side the capacitor arrays are aligned to a TopMetal1 feed bar on
their outer edge. The coupling capacitor lies below the line through the coil's
centre and the bypass array above it. Each feed bar joins its coil terminal by
a straight TopMetal1 route 30 um long, so the tank node stays short and the two
sides match. The varactor bank and the gate bias resistor sit between the
coupling array and the axis. VTUNE reaches the axis on a Metal2 strap below
the banks, and VSS crosses it on the Metal5 of the bypass plates.

.. list-table:: Parts of one side
   :header-rows: 1

   * - Part
     - PCell
     - Drawn as
   * - Coil
     - inductor2
     - one PCell, turned so that its terminals face the axis
   * - Varactor bank
     - pmos (sg13_lv_pmos), ntap1
     - ``count`` PCells stacked in columns of at most 150 um. Each has a poly
       gate strap with two contacts per finger (one where the gate is
       shorter than 0.64 um), a 2.4 um Metal1 gate bar, and an ntap1 below
       its source-drain bar. A 2 um Metal2 spine joins the gate bars, and a
       1 um spine the VTUNE bars.
   * - Coupling capacitor
     - cmim (cap_cmim)
     - top plate on the tank node, bottom plate (Metal5) on the varactor
       gates, reached from the gate spine through a 4 by 8 via stack
   * - Gate bias resistor
     - rppd, ptap1
     - straight (b = 0), with the PCell's own l. Its ground end is on a ptap1
       that is tied to the bypass plates on Metal5.
   * - Bypass capacitors
     - cmim (cap_cmim)
     - ``count`` PCells on one Metal5 plate (VSS), with their top plates
       bridged to the feed bar on TopMetal1

Counts are drawn as parallel PCells. The kit's LVS deck extracts each of them,
and signoff merges parallel devices before it compares them with the
schematic's ``m``.

Ports
~~~~~

Each port is labelled in the top cell on the text purpose (25) of its metal.

.. list-table:: Port labels
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - TP, TN
     - TopMetal1
     - tank-node route at the coil terminal
   * - AP, AN
     - TopMetal1
     - supply-end route at the coil terminal
   * - VTUNE
     - Metal2
     - strap below the banks, on the axis
   * - VSS
     - Metal5
     - strap across the axis on the bypass plates

The gate path carries the whole varactor current, so every ohm in it comes
straight off the tank's Q: at 1.45 GHz and 1.3 pF the varactor is about 85 ohm,
and 10 ohm in series makes it a capacitor of Q 8, as lossy as the coil. The
first layout had about that much (a 0.6 um Metal1 bar, one contact per finger,
a 2 by 2 via stack onto a 0.6 um Metal5 strap), and the extracted tank kept only
0.64 of the schematic's peak impedance at VTUNE 1 V (slow corner, lscale 0.9).
The drawing above brings it to 0.83 or more (section After extraction).

Coil interface
~~~~~~~~~~~~~~

``build/gds/tank.json`` gives, for each coil (XLP and XLN), the origin and
orientation of the PCell in the top cell, its parameters w, s, d and nr_r, the
net of its left and right TopMetal1 pin with the pin centres, and the box of its
IND marker. Orientation follows KLayout: the PCell is mirrored about its x axis
first when ``mirror`` is true, then turned counter-clockwise by
``rotation_deg``. The file also gives the cell's bounding box and size and the
number of PCells of each kind.

Coil clearance
~~~~~~~~~~~~~~

Before anything is written, the script measures the distance from each coil's
IND marker to every other part of both sides and to the other coil. It stops
with an error below 30 um. The two feed routes are exempt from the distance but
must not enter a marker. ``layout/floorplan.py`` holds the geometry, which the
tests in ``tests/test_floorplan.py`` exercise on their own shapes.

Results
~~~~~~~

The figures are from the ``signoff run signoff/qlmv.toml`` of the benchmark run
of 2026-12-19 22:40 UTC (commit d70a9b8), on the layout of the current design
point (three varactor PCells per side, a 60 um coupling capacitor, four 60 um
bypass capacitors, a 7.5 um rppd and coils of d 220 um).

.. list-table:: Sign-off of the tank layout
   :header-rows: 1

   * - Check
     - Result
     - Wall time
   * - drc (kit KLayout decks, main and maximal rules)
     - no violation
     - 13 s
   * - lvs (kit KLayout deck, for the inductors)
     - 10 devices and 6 ports match
     - 14 s
   * - layout script
     - 1078.56 um by 372.68 um, 0.402 mm2
     - 3 s

While the script was written (2026-12-19), four other design points were
drawn into scratch projects, which are not kept, and run through the same
checks. They covered a single one-finger varactor, 40 varactors in
three columns, two and four coupling capacitors, three to nine bypass
capacitors, rppd lengths from 2 to 150 um and coils of one to four turns. All
passed DRC and LVS, except that a coil of w 30 um and d 300 um fails Slt.c.TM2
and GFil.i inside the inductor2 PCell itself.

Own extraction of the tank
--------------------------

Magic cannot extract the SG13_dev inductors, so the tank is signed off with a
netlist of our own, ``build/extract/tank.spice``, which ``make extract`` writes
with ``python3 -m eggstack.extract tank``. It reads the layout
``build/gds/tank.gds``, the layout script's sidecar ``build/gds/tank.json`` (the
coils' instance names, sizes and terminal nets and positions) and the schematic
``cells/tank.spice`` for the subcircuit name and port order.

What Magic does with a spiral
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We read the IHP Magic technology and extracted one inductor2 (w 10 um, s 2.1 um,
d 176 um, four turns) with a ptap1 on VSS:

* The IND marker (27/0), its pin and text layers and NoRCX are ignored when the
  GDS is read, so Magic makes no device of the coil. The kit's
  ``ihp-sg13g2-ind.tcl`` is a generator for inductors drawn in Magic and does
  not extract one from a GDS.
* The spiral is read as ordinary TopMetal2, TopVia2 and TopMetal1 wire, so the
  two terminals end up on one net. The whole coil showed 102.9 fF to VSS and the
  warning that its terminal labels are shorted.
* The PCell's nofill layers (x/23) become Magic's obstruction types, which are
  not electrical but still block the fringe field. With them in place Magic finds
  little more than the parallel-plate capacitance of the metal. With them removed
  the same cut spiral showed 122 and 127 fF per half and 74.5 fF between the
  halves, against 50.6, 52.2 and 13.2 fF with them.

We keep every layer as drawn, so our numbers are comparable with the Magic
extraction that signoff takes as its reference, and with the model's oxide
capacitance, which is also computed from the metal area. The kit's own texts
inside the marker (63/0, 27/2, 27/25) are dropped from the copy, because Magic
moves a label from empty space onto whatever it finds below.

Method
~~~~~~

For each coil, ``extract/cut.py`` (a KLayout script) flattens a copy of the
layout and finds the IND marker that holds both terminals. The midpoint along the
winding lies on the perpendicular bisector of the two terminals, because the
spiral is symmetric about it. Each place where TopMetal2 crosses that line is a
candidate cut. We keep the candidate that separates the two terminals (traced
through TopVia2 and TopMetal1) with the most even split of TopMetal2 area, and
refuse the coil if that split is worse than 5 %. The cut is a gap as wide as the
spiral's spacing. Each half then gets a TopMetal2 label with its terminal's net.
A second copy holds only the cut spirals, with every layer inside their markers.

``extract/extract.tcl`` runs Magic three times on these copies:

.. list-table:: Magic runs
   :header-rows: 1

   * - Run
     - Copy
     - Gives
   * - capacitance
     - cut layout
     - devices and the capacitance between nets
   * - spirals alone
     - cut spirals only
     - each half's own capacitance to the substrate
   * - resistance (``extresist``)
     - cut layout
     - resistor networks of the other nets

The resistance run leaves out the coil nets and VSS. The inductor model holds the
spiral's series resistance, and Magic would mesh it a second time. On VSS, Magic
meshes the substrate ties with 390 ohm to 8.4 kohm resistors, which would lift the
bypass capacitors' bottom plates off the bench's ground. The capacitance of a net
with a resistor network is spread over its pieces in proportion to the pieces'
own capacitance, as signoff does for its own RC netlists. If the resistance run
crashes, writes no resistor or does not match the capacitance run, the netlist is
written from the capacitance run alone, and the run prints why. On the tank the
resistance run worked, so the netlist holds RC for VTUNE and the two varactor gate
nets (966 resistors) and lumped capacitance on TP, TN, AP, AN and VSS.

The netlist contains:

* Magic's devices and its wiring resistance and capacitance.
* One ``inductor2`` per coil between its terminals, with the PCell's w, s, d and
  nr_r and ``oxide=0``.
* For each spiral half, its own Magic capacitance taken off its net's capacitor
  to VSS and placed instead in series with the model's substrate network (R in
  parallel with C, from ``eggstack.inductor.substrate_network``) to VSS.

The last point keeps the coils' substrate loss. In the model the substrate
resistance is reached only through the oxide capacitance, so ``oxide=0`` alone
would leave the extracted coils lossless to the substrate.

Results
~~~~~~~

These figures come from ``python3 -m eggstack.extract tank`` and the
``signoff run signoff/qlmv.toml`` of the benchmark run of 2026-12-19 22:40 UTC
(commit d70a9b8) on the current tank design point (two coils of w 10 um,
s 2.1 um, d 220 um and four turns). The pex check passed. Magic's figure for
the whole layout is the sum of the capacitors in the flat netlist that
signoff's own Magic run wrote in that run.

.. list-table:: Capacitance
   :header-rows: 1

   * - Quantity
     - fF
   * - Magic, whole layout (signoff's reference)
     - 547.4
   * - Magic, cut copy
     - 580.0
   * - Netlist, Magic's wiring with the halves taken out
     - 338.0
   * - Netlist, spiral halves (59.3, 61.5, 59.6 and 61.6)
     - 242.0
   * - Netlist, model substrate capacitors (4 x 23.0)
     - 91.9
   * - Netlist as signoff counts it (``tank.wiring_fF``)
     - 671.9

signoff counts every capacitor of the netlist as wiring, so the substrate
capacitors of the model are included in its 671.9 fF. Without them the netlist
still holds 580.0 fF, over twice the half of 547.4 fF that the rule asks for.

The coil Q is compared at 1572 MHz by an ngspice ``.ac`` run from the tank-side
terminal with the supply end and VSS grounded. For the extracted coil the deck
takes the ``inductor2`` line, the half's capacitance with its substrate network
and the capacitance between the coil's two nets from the written netlist. The
model runs at ``oxide=1``.

.. list-table:: Coil Q at 1572 MHz
   :header-rows: 1

   * - Coil
     - Extracted
     - Model
   * - XLP (TP to AP)
     - 8.234
     - 8.273
   * - XLN (TN to AN)
     - 8.227
     - 8.273

``make extract`` refuses to write a netlist whose coils miss the model by more
than 3 %, and a test holds the same bound. On the first tank coil (d 170 um), changing the half
capacitance by 20 % moves Q by +1.1 and -1.5 %, and returning the half straight to
VSS without the substrate network raises Q by 5.0 % (8.283). The tolerance thus
covers a fair difference between Magic's capacitance and the model's area formula
and still fails if the network is left out. Magic's fringe capacitance without the
nofill layers (about 2.5 times the half) would lower Q by 5.6 % and fail it too.

The whole extraction took 6.8 CPU seconds in the benchmark run (section Run cost).

Tank study
----------

The tables of this section name the runs that made them. The other figures
(settling times, the pair's conductance, the first coil's peak impedance and the
earlier design points) come from scratch runs of these benches made while the
tank was sized on 2026-12-19, whose folders are not kept. The C-V table and the
LC reading come from the C-V and LC benches of ``tests/test_tank_benches.py``,
run at the current design point on 2026-12-19; every pytest run repeats them.

Design point
~~~~~~~~~~~~

Each side of the tank is one inductor2 coil from the tank node to its A node,
a cap_cmim coupling capacitor to the varactor gates, a bank of sg13_lv_pmos
varactors with drain, source and well on VTUNE, an rppd resistor that holds the
gates at VSS, and a cap_cmim bypass from the A node to VSS.

.. list-table:: Sizes per side (design/tank.toml)
   :header-rows: 1

   * - Part
     - Size
     - Value
   * - Coil
     - w 10 um, s 2.1 um, d 220 um, 4 turns (313 um outside)
     - 7.57 nH and 9.0 ohm as seen at 1572 MHz by an .ac of the model, Q 8.3
   * - Coupling capacitor
     - one 60 x 60 um unit
     - 5.4 pF
   * - Varactor bank
     - 3 units of w 50 um, l 1 um, 10 fingers (5 um each)
     - 0.42 to 1.38 pF through the coupler, large signal
   * - Gate bias
     - rppd w 0.5 um, l 7.5 um
     - 3.9 kohm (3.5 to 4.4 over the corners)
   * - A-node bypass
     - four 60 x 60 um units
     - 21.6 pF, plus the 1 pF IF load

The gate bias resistor was shortened from 40 um to 7.5 um. With the gates
biased at VSS, each VTUNE step first moves the gates with it, and they return
with the time constant of the bias resistor and the gate capacitance. At 40 um
that was about 120 ns, which a PLL would see as a slow pole in the tuning path
and which the stepped bench would have to wait out at every step. At 7.5 um it
is 24 to 29 ns. Seen through the coupler, the resistor takes about 20 % off the
tank's parallel resistance near VTUNE 0, where the swing has margin, and about
5 % at the low end of the band.

Varactor C-V
~~~~~~~~~~~~

The large-signal C-V bench (``benches/varactor_cv.sp``) drives the P-side
branch of the cell, copied from ``cells/tank.spice``, from the tank side with
0.96 V DC and 0.3 V peak at 1572 MHz. C is the part of the fundamental current
in quadrature with the drive, over omega times the drive amplitude, averaged
over periods 40 to 80. VTUNE is stepped from 0 to 1.2 V in 25 points.

.. list-table:: Capacitance seen through the coupler
   :header-rows: 1

   * - Corner
     - C at VTUNE 0 (fF)
     - Greatest C (fF)
     - Ratio
     - Fall by 1.2 V
   * - tt
     - 417.8
     - 1375.2
     - 3.29
     - 0.02 %
   * - slow
     - 424.7
     - 1369.1
     - 3.22
     - none
   * - fast
     - 412.0
     - 1376.9
     - 3.34
     - 0.22 %

The curve rises from the depletion dip into inversion at every corner and has
no fold of the kind that the gate on the tank DC produced. Above about 1.0 V
the kit's PMOS capacitance flattens and falls slightly, so the strict test of a
rising curve is kept as an expected failure at tt and fast, and a second test
holds the fall below 1 % of the swing. In the tuning bench this fall shows as
the frequency climbing back by at most 1.23 MHz over the last steps (fast
corner), against a tuning slope near 1 GHz/V in the middle of the range. A
longer varactor does not remove the fall. In C-V runs of this bench made while
sizing (2026-12-19, fast corner, three units of 50 um2 of gate each at l of 0.5, 1
and 2 um) each curve fell by 0.31 to 0.32 % of
its swing above VTUNE 1.0 V.

Tuning bench
~~~~~~~~~~~~

The tuning bench (``benches/tank_tuning.sp``) runs the tank with testbench
parts in place of the rest of the cell.

.. list-table:: Testbench parts
   :header-rows: 1

   * - Part
     - Stands in for
     - Value
   * - 0.45 pF from TP and from TN
     - core, mixer and coupling loads
     - ideal capacitors
   * - 0.53 mA source from VDD, 1.6 kohm to 0.96 V, 1 pF on AP and AN
     - PMOS load, load resistor with CMFB, specified IF load
     - ideal elements
   * - sg13_lv_nmos pair, w 60 um, l 0.13 um, 12 fingers
     - the core
     - 1.06 mA ideal tail
   * - 1 pF gate couplers, 1.5 kohm to VBG 1.06 V
     - the AC-coupled core gates
     - ideal elements
   * - 0.2 V step to 0 at t = 0 on the return of the TP load
     - the start-up kick
     - ideal source

The A nodes see no LO ground other than the cell's bypass, since the IF load
stand-ins are a current source and a 1.6 kohm resistor. The kick leaves 0.2 V
on one load capacitor only, so the bench starts from its balanced operating
point with an asymmetric charge on TP. The transient runs at a 5 ps maximum
step. VTUNE stays at 0 for 200 ns and then rises by 50 mV every 80 ns to 1.2 V,
for 2.12 us in all.

Each step is measured over its last 16 ns. The frequency is the number of whole
periods between the first and the last rising zero crossing of the
differential tank voltage in that window, over the time between them. A step
whose differential peak is below 50 mV prints no frequency, and the study then
fails the run. The same measurement, in ``benches/lo_frequency.inc``, reads an
ideal 1572.42 MHz LC pair (``benches/lc_step.sp``) as 1572.10 MHz at the same
step.

An 80 ns step leaves the bias of the varactor gates not quite settled in the
steep part of the curve. On an earlier design point at tt, a 200 ns step moved
the middle steps by up to 1.35 MHz and the first and last steps by less than
0.1 MHz, so the span figures do not depend on it. One run cost 43 CPU seconds
on its own in the benchmark run, and 51 to 67 with all nine runs of the study
sharing the cores.

Sizing
~~~~~~

The span table below comes from ``python3 -m eggstack.study``. On the schematic
the tank covers 1525.25 to 1619.59 MHz at every corner and lscale, with 86 MHz
to spare at the low end (fast, lscale 0.9) and 131 MHz at the high end (fast,
lscale 1.1).

The coil was enlarged from d 170 um to d 220 um for start-up margin, not for
span. At 0.53 mA per side the testbench pair gives about -2.5 mS of
differential conductance at the slow corner (an .ac run of the pair alone at
1.55 GHz). With the 170 um coil and six varactor units, the tank's differential
peak impedance at VTUNE 1.2 V fell to 436 ohm at the slow corner and lscale
0.9, and the bench stopped oscillating there. The least differential LO peak
over the nine runs is now 0.30 to 0.54 V, at VTUNE 1.2 V, so the 0.6 V of the
plan holds only near the top of the band.

The varactor was then lengthened from l 0.5 um to 1 um at the same gate area.
The greatest capacitance stays, and the least falls by about 85 fF (table
above), which raises the top of the band by about 60 MHz. We did this because
the extracted tank at tt read 1333.6 to 1696.1 MHz against 1357.7 to
1787.5 MHz for the schematic (``--one tt 1.0 --extracted`` at commit 546952f),
and the same shift would have left the top of the band 3 to 13 MHz short at
lscale 1.1.

Not run yet
~~~~~~~~~~~

The benches use the tank alone. The real core, mixers and start-up circuit
were not simulated with it, and the 0.45 pF load stands for them. The coil
numbers are those of the project's inductor model, which no field solver has
checked. No mismatch sample was run.

.. include:: tank_span.rst

After extraction
----------------

The tank is checked on our own extracted netlist as well as on the schematic,
because the wiring adds capacitance and, in the varactor's gate path, loss.

``python3 -m eggstack.study --impedance`` drives a differential AC current
between TP and TN of both netlists (``benches/tank_impedance.sp``, with the
tuning bench's loads, lscale 1) and compares the peak impedance. ``make test``
runs it after the extraction and fails where the extracted tank keeps less than
0.8 of the schematic's peak, which still leaves the core most of its start-up
loop gain. A test reads an ideal 1 kohm RLC tank through the same bench as
1 kohm within 1 %. The table is from the run of 2026-12-19 22:15 UTC at commit
763f7f9. The small-signal peak at VTUNE 0 lies near 2 GHz, well above the
large-signal LO, because the depleted varactor's small-signal capacitance is
lower than its average over an LO swing.

======  =========  ===============  ========  ===============  ========  =====
Corner  VTUNE (V)  Schematic (ohm)  at (MHz)  Extracted (ohm)  at (MHz)  Ratio
======  =========  ===============  ========  ===============  ========  =====
tt      0.0        1462             2002      1306             1884      0.893
tt      0.6        861              1432      737              1400      0.857
tt      1.2        837              1410      715              1380      0.855
slow    0.0        1284             1994      1141             1876      0.889
slow    0.6        745              1440      647              1406      0.869
slow    1.2        714              1408      619              1376      0.868
fast    0.0        1739             2010      1565             1892      0.900
fast    0.6        1072             1428      894              1396      0.834
fast    1.2        1058             1416      881              1388      0.832
======  =========  ===============  ========  ===============  ========  =====

The ratio is lowest at the high end of the varactor capacitance, where most of
the tank current flows through the gate path. In scratch .ac runs made while
the gate path was redrawn (2026-12-19, same loads, lscale 0.9), shorting every
wiring resistor of the extracted netlist brought the slow corner at VTUNE 1 V and lscale 0.9 from
564 to 625 ohm, against 652 ohm for the schematic at its own, 2 % higher,
frequency, so the rest of the gap is the wiring capacitance and the coil's
lower Q at the lower frequency.

The tuning study on the extracted netlist (table below) covers the band at
every corner and lscale, with 53 MHz to spare at the high end (fast, lscale 1.1)
and 113 MHz at the low end (fast, lscale 0.9). The wiring lowers the whole span
by 1.5 to 5 %, most at the top, where the fixed capacitance weighs most. The
least LO peak falls from 0.30 V to 0.25 V (slow, lscale 0.9), so the core's
start-up margin at the bottom of the band is the figure to watch when the real
core replaces the testbench pair.

One extracted run costs 590 to 840 CPU seconds, against about 60 for the
schematic, because the extraction keeps every varactor finger as a device (60
against 2) and about 500 wiring resistors. The nine runs took about 7,000 CPU
seconds, so this study is a make target and not part of CI; the impedance check
is the part of it that CI runs.

.. include:: tank_span_extracted.rst

Run cost
--------

The cost of each step is measured by ``python3 -m eggstack.benchmark``, which
runs the steps one after the other and reads the CPU time of each child process
and everything it waited for. Core-seconds do not move with other load on a
shared machine the way wall time does. Every run appends its rows, with the
date and commit, to ``runs/benchmark.csv``.

.. list-table:: Benchmark runs of 2026-12-19 22:40 UTC (commit d70a9b8) and 22:43 UTC (commit 55568fc, the check of the extracted tank), 8 cores
   :header-rows: 1

   * - Step
     - Core-seconds
     - Wall seconds
   * - pytest (whole suite)
     - 80.7
     - 81.2
   * - layout of the tank
     - 3.2
     - 3.2
   * - own extraction of the tank
     - 6.8
     - 6.3
   * - peak impedance of the extracted tank against the schematic
     - 8.6
     - 1.7
   * - one tank bench run (tt, lscale 1, 2.12 us at 5 ps)
     - 43.0
     - 43.0
   * - ``signoff run signoff/qlmv.toml``, with its faults check
     - 73.4
     - 34.9

The full tank study is nine bench runs, about 550 CPU seconds in the study run
of the span table, and is not part of CI, nor is the study on the extracted
netlist (about 7,000 CPU seconds). CI runs pytest, the layout, the extraction,
the impedance check and signoff, about 173 core-seconds, so about 1.5 minutes of
work on a 2-core machine, with about one more minute to set up the Python
packages and the Debian packages.

Sign-off
--------

``signoff run signoff/qlmv.toml`` lists two cells. The tank passes drc, lvs and
pex. The whole cell ``qlmv`` is listed with the files it will have, so its
missing layout, schematic and LEF fail and stand in ``signoff/pending``, and so
do the rows of the specification, whose benches are not built yet. The verdict
is therefore SIGNOFF OPEN, and nothing is signed off.

One planted fault guards the tank. ``tests/faults/thin_gate_path.patch`` draws
the varactor gate path as thin as the first layout did, and the faults check
requires ``make check-extracted`` to fail on it. The five faults of the plan
test parts that are not built yet and stand in ``signoff/pending``.
