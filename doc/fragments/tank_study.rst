Tank sizing and tuning benches
==============================

Design point
------------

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
     - 7.57 nH, 9.0 ohm, Q 8.3 at 1572 MHz
   * - Coupling capacitor
     - one 60 x 60 um unit
     - 5.4 pF
   * - Varactor bank
     - 3 units of w 100 um, l 0.5 um, 20 fingers (5 um each)
     - 0.50 to 1.38 pF through the coupler, large signal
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
------------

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
     - 497.9
     - 1378.1
     - 2.77
     - 0.02 %
   * - slow
     - 499.9
     - 1371.1
     - 2.74
     - none
   * - fast
     - 497.6
     - 1381.0
     - 2.78
     - 0.20 %

The curve rises from the depletion dip into inversion at every corner and has
no fold of the kind that the gate on the tank DC produced. Above about 1.0 V
the kit's PMOS capacitance flattens and falls slightly, so the strict test of a
rising curve is kept as an expected failure at tt and fast, and a second test
holds the fall below 1 % of the swing. In the tuning bench this fall shows as
the frequency climbing back by at most 0.94 MHz over the last steps (fast
corner), against a tuning slope near 1 GHz/V in the middle of the range.

Tuning bench
------------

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
0.1 MHz, so the span figures do not depend on it. One run costs 45 to 53 CPU
seconds.

Sizing
------

The span table comes from ``python3 -m eggstack.study`` and is kept with its
command in the study section. The tank covers 1525.25 to 1619.59 MHz at every
corner and lscale, with 88 MHz to spare at the low end (fast, lscale 0.9) and
74 MHz at the high end (fast, lscale 1.1).

The coil was enlarged from d 170 um to d 220 um for start-up margin, not for
span. At 0.53 mA per side the testbench pair gives about -2.5 mS of
differential conductance at the slow corner (an .ac run of the pair alone at
1.55 GHz). With the 170 um coil and six varactor units, the tank's differential
peak impedance at VTUNE 1.2 V fell to 436 ohm at the slow corner and lscale
0.9. There a 40 um testbench pair stopped oscillating from VTUNE 0.5 V, and the
60 um pair kept only 53 mV at VTUNE 1.2 V. With the 220 um coil, three units
and the 60 um coupler it is 649 ohm (1114 ohm at VTUNE 0). The differential LO
peak is 0.51 to 0.72 V at VTUNE 0 and 0.30 to 0.54 V at VTUNE 1.2 V over the
nine runs, so the 0.6 V of the plan holds only near the top of the band.

Not run yet
-----------

The benches use the tank alone. The real core, mixers and start-up circuit
were not simulated with it, and the 0.45 pF load stands for them. The coil
numbers are those of the project's inductor model, which no field solver has
checked.
