Inductor model
==============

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
   * - ``rsh_rhigh`` (global ``.param``)
     - none
     - set by the kit's resistor corner library, selects the metal sheet resistance (section Sheet corners)

Geometry as drawn
-----------------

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
--------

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
     - 11 mohm/sq typical, 14.5 at wcs, 7.5 at bcs
     - SG13G2 Process Specification, section 2.13 (RSTM2, typical and range); parasitics ITF; Magic extract tech
   * - TopMetal2 thickness
     - 3.0 um
     - SG13G2 Process Specification, section 2.16 (TTM2); parasitics ITF
   * - TopMetal2 temperature coefficient
     - 3800 ppm/K
     - SG13G2 Process Specification, section 2.13 (TC1RSTM2)
   * - TopMetal1 sheet resistance, thickness
     - 18 mohm/sq typical (scaled with TopMetal2), 2.0 um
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

Sheet corners
-------------

The TopMetal2 sheet resistance spans 7.5 to 14.5 mohm/sq around its typical 11
mohm/sq. We tie the high value to the slow corner and the low value to the fast
corner. The slow corner then combines the weakest transistors, the highest
temperature and the lossiest coils, so the tank's parallel resistance and the
loop gain are lowest and both the start-up margin and the LO swing are smallest.
The fast corner combines the strongest transistors with the least lossy coils and
gives the largest swing. Each corner therefore bounds its side of the range.

The corner reaches the model through the kit's resistor corner library
(cornerRES.lib), whose section the specification's corner table selects (res
``wcs`` at slow, ``bcs`` at fast, ``typ`` at tt). Its global parameter
``rsh_rhigh`` is 1360 ohm/sq in ``res_typ``, 1700 in ``res_wcs`` and 1020 in
``res_bcs``, a symmetric ±25 %. The model maps it linearly onto the metal sheet:

.. math::

   R_\mathrm{sheet,TM2} = 11\ \mathrm{m\Omega/sq} \left(1 + \frac{3.5}{11}\,
   \frac{\mathrm{rsh\_rhigh} - 1360}{340}\right)

which gives exactly 11, 14.5 and 7.5 mohm/sq. TopMetal1 (18 mohm/sq typical) is
scaled by the same factor. The TopVia2 arrays keep 1.1 ohm per via, and the skin
factor stays at its typical value, as it does over temperature. A thinner or more
resistive metal would also move the skin depth, which narrows the spread at the
LO, so keeping the factor fixed errs on the pessimistic side at both ends. The
temperature coefficient applies on top of the corner.

Of the section's parameters, ``res_area`` and ``res_rpara`` are 1 in every corner
and cannot carry one. ``rsh_rsil`` (±14 %) and ``rsh_rppd`` (±10 %) are
symmetric as well and would serve, but we take ``rsh_rhigh`` because its spread
is the closest to that of TopMetal2 (±32 %), and because the cell has no rhigh
resistor. Its rppd resistors therefore do not move together with the coils in a
statistical run.

The mismatch sections (``res_typ_mismatch``, ``res_wcs_mismatch``,
``res_bcs_mismatch``) set ``rsh_rhigh`` to the corner value and apply mismatch
only inside each kit resistor, so the coils keep the corner sheet. In
``res_typ_stat`` the kit draws ``rsh_rhigh`` with a one-sigma of 8.33 %, a third
of its corner spread, and the coil sheet follows with a one-sigma of 1.17
mohm/sq. The value is drawn anew for every ngspice run and at every ``reset`` of
a Monte Carlo loop, and it is the same for every coil in the deck.

A deck that includes the model without the resistor corner library fails in
ngspice with ``Undefined parameter [rsh_rhigh]``. In Python the corner is the
``corner`` argument (``"typ"``, ``"wcs"`` or ``"bcs"``, default ``"typ"``) of
``series_resistance``, ``pi_model`` and ``quality_factor``, and the three sheet
values stand in ``SHEET_CORNERS``. Any other name is refused. ``pi_model`` and
``quality_factor`` also pass ``temperature`` on to the series resistance.

Numbers
-------

All figures at 27 °C, the typical sheet, lscale 1 and oxide 1. Q is :math:`-\mathrm{Im}\,Y_{11} /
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

At the sheet corners, each at its own corner temperature, the coils of the cell
give the following Q at the GPS L1 carrier (1575.42 MHz, with ``fskin`` at the
same frequency).

.. list-table:: Q at 1575.42 MHz at the sheet corners
   :header-rows: 1

   * - Coil (w, s, d, turns)
     - L
     - typ, 11 mohm/sq, 27 °C
     - wcs, 14.5 mohm/sq, 85 °C
     - bcs, 7.5 mohm/sq, -40 °C
   * - Tank coil (10, 2.1, 220, 4)
     - 7.449 nH
     - 8.28
     - 5.43
     - 14.41
   * - LNA gate coil Lg (6, 2.1, 164.93, 8)
     - 20.82 nH
     - 6.31
     - 4.41
     - 9.71
   * - LNA degeneration coil Ls, each half (12, 2.1, 108.29, 2)
     - 0.900 nH
     - 4.87
     - 3.08
     - 9.26

These values were made on 2026-12-20 by ``python3 -m eggstack.inductor`` with
``--corner`` and ``--temperature`` (section What was run), with the Lg and Ls
geometries of the design point of that day.

The six-turn coil of the design review (finding R10), 10 um wide and 260 um
outside, gives 8.30 nH by the formula (d 118.9 um). The PCell cannot draw it: six
turns at w 10 um and s 2.1 um need d of at least 150.115 um, so the smallest such
coil is 291.22 um outside and 10.52 nH. The review's four-turn coil about 262 um
outside is our first tank coil, 5.56 nH; the tank study later enlarged it to
d 220 um (QVCO tank, section Tank study).

Second calculation
------------------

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
----------------------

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
------------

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
  0.01 %, at each of the sections ``res_typ``, ``res_wcs`` and ``res_bcs``.
* The sheet corners: ngspice in the three mismatch sections and with three samples
  of ``res_typ_stat``, and without the resistor corner library, which fails as
  stated.
* Q at the sheet corners (2026-12-20): ``python3 -m eggstack.inductor --w 10 --d 220
  --turns 4 --frequency 1575.42e6 --corner wcs --temperature 85`` and the same for
  each coil and corner. The test
  ``test_model_file_gives_the_python_q_at_each_corner_and_its_temperature`` runs
  the model file at the same points and agrees within 0.001 %.

The tests in ``tests/test_inductor.py`` run all of this except the KLayout drawing
in about 10 s.
