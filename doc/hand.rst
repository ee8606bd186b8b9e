Start point (eggstack hand)
===========================

``eggstack hand specs/l1_lowif.toml`` finds the cell's start point from the
report's equations. It reads the band, the source, the IF load, the current
budget and the rules of its [hand] table from the specification file, and the
rows from the limits file. It characterises one unit of each device role with
ngspice at every corner, sizes the cell one rule at a time, and predicts the
match, the LO span, the DC column, the gain, the IF impedance and the current
at every corner. It writes the design point ``design/qlmv.toml``, rewrites
``design/tank.toml`` only when the tank must move, and with ``--doc`` writes
its tables as ``doc/start_point.rst`` (section Start point below). The search
(``eggstack size``, not built yet) is to start from this point.

Each rule below is what ``eggstack/hand.py`` does, in the order in which it
does it. The sizes quoted are those of ``design/qlmv.toml``, which the run of
section Start point wrote, some of them rounded; resistances and capacitances
are held in the design file only as drawn dimensions.

Device characterisation
-----------------------

One ngspice run per corner (tt, slow and fast as the limits file defines them)
sweeps the gate of one unit device for each role, at the terminal voltages of
its place in the planned DC column, in 5 mV steps. It reads the current,
gm, gmb, gds, the gate capacitances with their overlap parts, the drain
capacitance and vdsat at every point, per um of width. A device of any width
is then read by interpolation in current density (or in gate voltage) and
scaled with its width.

.. list-table:: Roles of the characterisation (planned DC column, V)
   :header-rows: 1

   * - Role
     - Device
     - Unit
     - Drain
     - Source
     - Gate swept
   * - lna
     - sg13_lv_nmos, l 0.13 um
     - the LNA's finger count and finger width
     - 0.45
     - 0.20
     - 0.3 to 1.0
   * - tail
     - sg13_lv_nmos, l 0.13 um
     - 10 fingers of the LNA's width
     - 0.20
     - 0
     - 0.2 to 0.9
   * - replica
     - sg13_lv_nmos, l 0.13 um
     - one finger of the LNA's width
     - 0.77
     - 0.47
     - 0.67 to 1.37
   * - cmfb_tail
     - sg13_lv_nmos, l 0.13 um
     - 10 fingers of the LNA's width
     - 0.46
     - 0
     - 0.2 to 0.9
   * - core
     - sg13_lv_nmos, l 0.13 um
     - 10 fingers of 5 um
     - 0.96
     - 0.52
     - 0.8 to 1.3
   * - switch
     - sg13_lv_nmos, l 0.13 um
     - 10 fingers of 5 um
     - 0.52
     - 0.45
     - 0.6 to 1.4
   * - load
     - sg13_lv_pmos, l 0.5 um, well on source
     - 10 fingers of 5 um
     - 0.96
     - 1.20
     - 0 to 0.9
   * - coupling
     - sg13_lv_pmos, l 0.13 um, well on source
     - 4 fingers of 5 um
     - 0.95
     - 0.96
     - -0.2 to 0.7

The voltages follow from the rules, except the replica's, which are fixed near
the planned VBT, and the CMFB tail's drain, which is taken 0.5 V below the tank
DC as the amplifier's tail node. The A nodes sit at VDD less the load's
source-drain voltage (0.96 V), VBG 0.11 V above them, the core sources 0.55 V
below VBG, the LNA drains one switch drop (70 mV) below the core sources, and
the tail node at 0.20 V. Every NMOS has its body on VSS, so the body effect of
each role is that of its place in the column.

The same run measures the MIM capacitance per area (a 20 by 20 um cap_cmim by
.ac at 1 MHz), the rppd sheet resistance (20 squares at 1 V), and two
large-signal capacitances under an LO of 0.35 V peak per side. One is a
varactor unit of the tank at VTUNE 0 and 1.2 V, with its gate at VSS as in the
tank. The other is a switch gate at the tank DC with its source at the LNA
drain. Each is the fundamental current in quadrature with the drive over 40
periods, after 20 periods of settling.

The drive is half of lo_peak_v, the differential LO peak of the [hand] table,
which is 0.70 V. It was 0.40 V at commit e1f40fa. The tuning and start-up
benches read differential peaks of about 0.5 to 0.9 V at most corners (Benches
on the schematic), and 0.70 V takes the capacitances nearer to that swing.

The kit's device adds a fixed overlap capacitance of its own to that of its
fingers, so a unit's capacitance per width depends on its finger count. The
units therefore have many fingers, and the LNA unit has the LNA's own finger
count and width, while its replica has exactly one finger. The finger width is
only known once the LNA is sized, so the solver runs twice. The first pass uses
5 um fingers, and the second characterises the LNA, its replica, M_b's unit and
the CMFB tail's unit again at the finger width the first pass chose, and solves
again.

Sizing rules
------------

LNA
~~~

The LNA has one finger per reference current. Each side of the pair is an I
half and a Q half with common gate and source and drains of their own (The
QLMV cell, section Split LNA drains), and each half carries a quarter of the
tail budget: 2.16 mA / 4 / 20 uA, rounded, or 27 fingers. The mirror ratio is
then 108 and the tail current 2.16 mA. The width of one side is found at tt for
a gm/Id of 15 /V within the search bounds, and divided into its 54 fingers on a
0.01 um grid. The device unit that the solver characterises is one half, so the
overlap capacitance that the kit's model adds per device is counted once per
half. The two halves of a side see equal drains, so the match model treats them
as one device whose drain carries the four switch sources of both quads.

Switches
~~~~~~~~

Each of the eight switches carries an eighth of the tail current at the DC
point, and its drain-source drop there must be 70 mV. The switch unit sits with
its gate at the tank DC and its source at the LNA drain, so its gate-source
voltage (0.51 V) and its body effect are those of the cell. The width is the
tail current over eight, over 70 mV, over the unit's current per um at that
drop, rounded to 5 um fingers. The design point has 150 um in 30 fingers.

Input match
~~~~~~~~~~~

The total gate-source capacitance of each half follows from the input Q of 2.5
at the RF, C = 1 / (2 w Q Rs) with Rs = 50 ohm, or 0.404 pF. Cex is that total
less the device's own Cgs, about 0.12 pF at the design point, so Cex is
about 0.28 pF. The DC block's reactance at the RF is half of Rs, 25 ohm (4.04 pF),
and the gate bias rppd from VBL is 20 kohm. Both come from the [hand] table
(block_x_over_rs and lna_gate_bias_kohm).

The match is solved on the nodal model of one half in ``eggstack/match.py``.
The pin feeds the DC block, then Lg, to the gate. The gate has the bias
resistor and Cgb to ground, Cgs with Cex to the source, and Cgd to the drain,
which is the Miller path. The drain is loaded by the resistance of the four
switch sources on it (1 / (gm + gmb + gds) of each, at the DC point), and the
device is gm and gmb controlled sources with gds. Ls runs from the source to the
tail node, which is ground for the differential input. Both coils are our
inductor2 model (Inductor model, section Formulas), with its oxide and
substrate network and its series resistance at the corner's temperature and
TopMetal2 sheet (Inductor model, section Sheet corners). One solve gives Zin
and the drain current per volt at the pin. The match is sized at tt, on the
typical sheet, and the other corners are predicted with their own sheet.

The solver starts from the textbook values, Ls = Rs C / gm and
Lg = 1 / (w^2 C) - Ls, with Lg raised by the inductance that cancels the DC
block's reactance. It then runs Newton's method on Lg and Ls until Re Zin is
within 0.05 ohm of 50 ohm and Im Zin within 0.05 ohm of zero at the RF. Each
step is limited to 0.7 to 1.3 times Lg and 0.5 to 2 times Ls.

Each trial inductance is drawn as a coil by inverting our model. The first
time, the solver takes the geometry of highest model Q at the RF among widths
of 4 to 15 um and 1 to 10 turns at s 2.1 um, whose inductance is within 0.5 %
and whose outer diameter stays within 400 um for Lg and 200 um for Ls. After
that it keeps the width and turns and moves only d, unless d would leave the
range that the PCell draws within that outer diameter, in which case it
chooses again.

.. list-table:: Coils of the design point (our model at 1575.42 MHz and 27 C)
   :header-rows: 1

   * - Coil
     - Geometry
     - Outside
     - L
     - Series R
   * - Lg, each half
     - w 6 um, s 2.1 um, d 166.49 um, 8 turns
     - 292 um
     - 21.0 nH
     - 22.9 ohm
   * - Ls, each half
     - w 12 um, s 2.1 um, d 108.29 um, 2 turns
     - 161 um
     - 0.90 nH
     - 1.8 ohm

The two gate coils are single coils, one per half. Each Lg sits in series with
its own gate, between that half's DC block and gate. A symmetric coil between
RFP and RFN would need a centre tap to reach the gates and would carry the
currents of both halves in one spiral, which is a different circuit from this
one. We did not draw or simulate a differential coil.

Tail and level shift
~~~~~~~~~~~~~~~~~~~~

M_b's replica unit has k fingers of the LNA's finger width per reference
current, and M_b has 2 x 54 x k fingers. For k from 1 to 4, VBT is the
gate-source voltage of the k-finger unit at IREF at tt, and the shift
resistance is set so that the tail node lands at 0.20 V at tt. It is VBT plus
the replica's gate-source voltage less the LNA device's at its own current,
less 0.20 V, over IREF. The solver takes the least k for which M_b keeps a
vds - vdsat margin of 40 mV at the slow corner. The design point has k = 3, so
M_b has 324 fingers (1053 um), and the shift is 13.97 kohm. The bias scheme
itself is described in The QLMV cell, section Bias.

IF loads
~~~~~~~~

The PMOS loads have l = 0.5 um. The width is the least, rounded up to 10 um,
whose vdsat at a quarter of the tail current at the slow corner leaves the
planned 0.24 V source-drain voltage with a 50 mV margin. The load resistor per
side then brings the IF load at tt to the 2 kohm per side of the [hand] table
(if_load_ohm), with the PMOS output resistance and half of the specified
20 kohm across counted in parallel. The design point has 330 um loads and
5.31 kohm resistors.

Cores, coupling devices and sense pairs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each tank side carries a quarter of the tail current, which its core device
and its sense device share in proportion to their widths, because both have
their gates at VBG, their sources on the same mixer output and their drains on
the same tank node. The core's least width is the one that gives a gm/Id of
13.8 /V at tt (core_gm_over_id), on the 5 um grid within the search bounds.
The parts around a core follow from its width.

* The gate coupler is 5 times the core's gate capacitance, and the gate bias
  rppd puts the high-pass corner of coupler and gate at 150 MHz.
* The coupling PMOS has its gate at VCP, 0.25 V (coupling_bias_v). Its width
  gives it an on-resistance of 0.17 times the core gate's reactance at the LO
  (coupling_ratio), taken at the slow corner, where the on-resistance is
  greatest. Its own gate coupler is 5 times its gate capacitance, with 20 kohm
  of bias from VCP (coupling_coupler_ratio and coupling_gate_bias_kohm).
* The capacitor between the two sources of a core has a reactance of a fifth
  of 1/gm of core and sense device together at the LO.

The sense pair's coupler is 20 times its gate capacitance
(sense_coupler_ratio), its gate bias is 20 kohm from VBG
(sense_gate_bias_kohm), and its lag resistor is solved so that the gate lags
the other core's tank node by 30 degrees at the LO (sense_lag_deg), with the
bias resistor counted.

The solver models each tank side with the two rotation senses
(``eggstack/qvco.py``). In the port table's sense the other core's tank runs
90 degrees ahead, so the sense pair's current, lagged by the RC, adds to the
core's negative conductance. In the other sense it subtracts. For each sense
and each corner, at VTUNE 0 and 1.2 V, the model gives two pairs of figures:

* small signal at the DC point: the frequency where the side's net
  susceptance crosses zero, and its net conductance there, with the core's and
  the sense pair's transconductance through their gate paths, the coil with
  the A node in series and its oxide and substrate, the varactor path, the
  fixed load and the output conductance of both devices;
* fully switching: each device's drain current as a square wave of twice its
  share, whose fundamental 4 I / pi takes the phase of its gate, and the
  frequency where the tank's admittance takes the phase of that current, with
  the differential amplitude there.

The sense pair is the least width on the 5 um grid whose port-table sense has
at least 1.3 times the amplitude of the other sense at every corner and both
VTUNE ends (sense_amplitude_ratio). The rule is set from the sense study (The
QLMV cell, section Rotation sense, with its table): beside the design point's
cores the model's least ratio at fast is about 1.22 for the narrowest pair that
left the wrong sense there, and the rule's 1.3 asks for a pair half as wide
again.

The core is then widened in 5 um steps, the sense pair chosen again each time,
until the least small-signal loop gain at slow, over every lscale and VTUNE 0
and 1.2 V, reaches 1.22 (core_loop_gain). The loop gain is the negative
conductance of core and sense pair in the port table's sense over the tank's
conductance. The report prints that tank's parallel resistance and its loss by
part at the place of the least loop gain, and names the largest part as the
lever. The coil takes about 70 % of the loss there and is the lever. More fixed
capacitance does not help, because the loop gain at a given frequency is gm
times Rp, and Rp is set by the coil and the losses beside it.

The model's loop gain reads high. Against ``benches/modes.sp`` at tt its net
conductance lies about 0.8 mS per side below the bench's, while its split
between the two senses agrees within 10 % (section Check against ngspice). The
rule of 1.22 is set with that offset in view, so that the modes bench's loop
gain at slow stays above 1.

Tank
~~~~

The tank is sized against the loads of the devices just chosen, at every
corner. The fixed load of one tank side is the gate capacitance of two switches
under the LO, the core's drain, the opposite core gate through its coupler, the
other core's coupling gate through its coupler, and the coupling PMOS channel.
The varactor branch is the large-signal varactor capacitance at VTUNE 0 and
1.2 V in series with its coupler. The A node holds the bypass, the specified
1 pF load and the PMOS load's drain capacitance.

The LO of one side is solved for its own frequency. The coil's model inductance
at lscale is reduced by the A node's reactance in series, L - 1/(w^2 C_A), and
resonated with the fixed load, the varactor branch and the coil model's oxide
capacitance at its tank end. The solver repeats this until the frequency moves
by less than 1 kHz, at VTUNE 0 and 1.2 V for every corner and lscale, and
compares the results with the lo_low and lo_high rows.

The tank stays as it is when its least margin is at least 2 % of the LO. Only
otherwise does the solver try every varactor count within the search bounds
with couplers of 40, 50, 60 and 70 um, take the one with the largest least
margin, and rewrite ``design/tank.toml``. At the design point the tank did not
move. Its least predicted margins are 61 MHz at the low end (slow, lscale 0.9)
and 160 MHz at the high end (fast, lscale 1.1). The prediction lies 1.1 to
5.6 % above the tuning bench, so on the schematic the high end keeps only
66 MHz (Benches on the schematic, section Figures at every corner).

CMFB, ladder and start-up
~~~~~~~~~~~~~~~~~~~~~~~~~

Each CMFB amplifier gets half of the 60 uA CMFB budget. Its tail is made of
fingers of the LNA's finger width with the gate on VBT. The solver reads the
current of one finger from the cmfb_tail sweep at the VBT of tt, with the drain
at 0.46 V, and the tail gets 30 uA over that current, rounded, in fingers. At
the design point one finger carries 10.0 uA, so the tail has 3 fingers
(9.75 um) and 30.1 uA. The input pair and the mirror are fixed at w 10 um,
l 0.5 um in 2 fingers, and VC has 2 pF to VDD.

The ladder carries the bias budget less IREF, 40 uA. Its four rppd put VCM at
VDD less the planned 0.24 V across the loads, VBG 0.11 V above VCM and VCP at
0.25 V, which gives 3.25, 2.75, 17.75 and 6.25 kohm from the top. Every bias
node has 2 pF to VSS.

The start-up circuit has fixed sizes. The injecting PMOS and its dummy are
w 2 um, l 0.13 um, the charging PMOS is w 0.5 um, l 4 um, and the capacitor on
SUCAP is 1 pF. The bias kick is a PMOS of w 0.5 um, l 0.13 um with its own
charging PMOS and 1 pF capacitor of the same sizes.

Predictions
-----------

Conversion gain
~~~~~~~~~~~~~~~

The gain per channel starts from Gm R / pi, where Gm is the drain current per
pin volt from the nodal model at the RF, and R is the IF load per side at the
corner (load resistor, PMOS output resistance and half of the 20 kohm across),
which follows the rppd spread and the PMOS output resistance of its corner.
Three losses come off it.

* IF transfer. The common-gate input resistance of the core and sense devices
  together, (1 + R gds) / (gm + gmb + gds), is set against the shunt of the
  switches between the two mixer outputs. The shunt is averaged over 64 phases
  of an LO of 0.70 V differential peak (lo_peak_v), with the two switches of
  each path in series and two paths in parallel. The transfer is the share of
  the IF current that passes up through the cores.
* IF pole. The coil is a short at the IF, so each IF output carries the
  capacitance of its A node and of its tank node. The A node holds the bypass,
  the specified 1 pF and the PMOS drain, and the tank node holds the tank
  side's fixed load and the mean of its varactor branch at VTUNE 0 and 1.2 V.
  Below the gate coupling corner the opposite side's voltage reaches each core
  gate through the coupler and its bias resistor, so the core presents a
  negative capacitance gm R_bias C_coupler at the A node. The pole is set by R
  and the IF output's capacitance less that negative capacitance, and the loss
  is its magnitude at 3 MHz.
* Commutation, a fixed 0.3 dB from the specification file.

The start point's table of the conversion gain gives each factor at every
corner. The model has no commutation over the LO cycle yet: the overlap of the
two switches of a pair near the LO's crossings, and the gap where neither
conducts, are not in it, and it reads several dB above the conversion bench
(plan:proof:gain_hand in ``signoff/pending``).

The solver also predicts the least real part of each IF side's impedance. It
takes the corner's load per side and IF output capacitance, as in the gain, and
the core's current through the gate coupling of the opposite side, at 10 points
per decade from 1 kHz to 25.1 MHz and at 30 MHz.

S11 with Ls halved
~~~~~~~~~~~~~~~~~~

At each corner the solver rebuilds the input half with the corner's device,
its MIM and rppd spread and the coil resistance at the corner's temperature
and sheet, and reads the worst S11 over 1565 to 1585 MHz against 50 ohm per
half. It then halves the model inductance of Ls, keeping its resistance, and
reads the worst S11 again. The fault is caught at a corner only where that
figure is above the -10 dB of the s11 row. The start point's table of the
input match gives both figures at every corner, and predicts the fault missed
at every corner. Nearly half of the 50 ohm comes from the coils' resistance,
which halving Ls leaves in place. The Ls-halved fault is therefore a listed
miss (Design review findings, D4). The fault is planted as ls_halved, and the
match bench misses it at every corner, as predicted (Benches on the
schematic, section The ls_halved fault).

.. include:: start_point.rst

Check against ngspice
---------------------

The predicted w0 and Re Zin are held against ``benches/lna_input.sp``, an .ac
run of the whole schematic at its DC point. The bench drives a differential AC
current into RFP and RFN, takes half of the differential impedance as each
half's Zin, and reads w0 where its imaginary part crosses zero from below. The
figures below were made on 2026-12-20 at 04:10 UTC at commit e1f40fa, at the
three corners, with::

   PDK_ROOT=/opt/pdk build/venv/bin/python -c "from eggstack import qlmv, spice; [print(c, qlmv.run_bench('benches/lna_input.sp', spice.corner(c), '/tmp/refresh_lna_'+c, expect=['f0_mhz','re_zin_ohm']).figures) for c in ('tt','slow','fast')]"

The predicted columns are those of the start point of the same commit. At tt
they are also those of section Start point today. At slow and fast both the
prediction and the .ac run were made before the coil model had its sheet
corners, so those two rows compare the two on the typical sheet. They have not
been repeated with the corner sheets, under which the start point now predicts
1560 MHz and 64.6 ohm at slow and 1595 MHz and 44.1 ohm at fast.

.. list-table:: Input match, predicted against ngspice .ac (commit e1f40fa)
   :header-rows: 1

   * - Corner
     - w0 predicted (MHz)
     - w0 .ac (MHz)
     - Re Zin predicted (ohm)
     - Re Zin .ac (ohm)
   * - tt
     - 1580
     - 1576.59
     - 53.0
     - 55.41
   * - slow
     - 1553
     - 1549.37
     - 56.2
     - 58.51
   * - fast
     - 1599
     - 1597.09
     - 49.2
     - 51.78

The prediction is within 0.3 % in w0 and 4 to 5 % low in Re Zin at every
corner of that run. We have not traced the difference in Re Zin.
``tests/test_hand.py`` holds w0 within 5 % and Re Zin within 20 % of the .ac
run at tt, and checks that a prediction with Cex doubled or with Lg and Ls
swapped fails that comparison. On the present model, with the corner sheets,
the start point's worst S11 lies within 2.1 dB of the match bench at every
corner, and its LO lies 1.1 to 5.6 % above the tuning bench (Benches on the
schematic, section Figures at every corner).

The two rotation senses are held against ``benches/modes.sp``, an .ac run of
the whole schematic at its DC point. It drives the I and Q tank pairs with AC
currents 90 degrees apart, first with the Q pair ahead (the port table's
sense) and then behind, and reads the frequency where the I pair's admittance
has no imaginary part and the conductance per side there. ``tests/test_hand.py``
runs it at tt at VTUNE 0 and 1.2 V. The solver's frequencies must lie within
8 % of the bench's and its split between the two senses' conductances within
25 %, which a sense pair of the wrong sign or half the strength would miss. Its
net conductance of the port table's sense is held within 20 % as a strict
expected failure: it lies about 0.8 mS per side more negative than the bench's,
so the solver's loop gain at slow reads high, and its frequencies lie 3 to
5 % above the bench's. The cause of both is open.
