Benches on the schematic
========================

Three benches measure the rows of the whole cell that need no RF with the LO
running: the match bench for S11 and the noise figure, the tuning bench for
the LO span, and the start-up bench for the start-up time and the residual
current of the start-up circuit. They are the [[bench]] entries match, tuning
and startup of ``signoff/qlmv.toml``, plain ngspice decks that place the cell
as ``X1`` and print their figures as ``name = number``. signoff supplies the
models, the corner, the lscale of the LO rows and ``cells/qlmv.spice``. The
conversion, two-tone and compression benches, which trim the LO and record
the IF outputs, are described in LO benches on the schematic. The op bench of
the file, ``benches/op.sp``, gives the DC point (The QLMV cell, section DC
point at every corner). No row uses it, so signoff does not run it.

Every bench loads the cell as the specification does. IREF sinks 20 uA from
VDD, VDDS is fed from VDD through the ammeter VSU, each IF output has 1 pF to
ground and each IF pair 20 kohm across. In the LO benches RFP and RFN each
have 50 ohm to ground. The cell has no layout yet, so signoff judges every row
on the schematic (Run cost and sign-off, section Sign-off).

Match bench
-----------

``benches/match.sp`` places a 50 ohm port source on RFP and one on RFN. After
the operating point, an .sp run over 1565 to 1585 MHz in 81 points gives the
differential reflection in the 100 ohm system,
Sdd11 = (S11 - S12 - S21 + S22) / 2, and the bench prints its worst point as
``s11_worst_db`` with its frequency. S11 by .sp linearises the cell at its DC
point, where the QVCO rests at balance. The plan's second figure, S11 from a
transient with the LO running, is not printed by any bench yet.

The noise figure comes from three more analyses at 1575.42 MHz. An .ac run
drives the two ports in antiphase and reads the differential transfer to the
LNA drains, v(x1.dp) - v(x1.dn). A .noise run at the drains gives the
circuit's own output noise, because ngspice holds a port source's z0 without
noise. A second .noise run, of an isolated 100 ohm resistor, gives 4kT times
100 ohm at the corner's temperature. The bench then prints::

   nf_db = 10 log10(1 + circuit noise / (source noise x transfer))

It prints no noise figure when no signal reaches the drains.

``tests/test_benches.py`` runs the deck on small cells with known answers. A
resistive divider of 75 ohm per side must read -13.98 dB and a noise figure of
5.74 dB, and a reactance beside 50 ohm must put the worst point on the band
edge with more reflection. A cell with no path to the drains must print no
noise figure, and a 100 ohm resistor between two ports shows that the ports
add no noise of their own.

Tuning bench
------------

``benches/tuning.sp`` starts from the DC point with SUCAP at 0 V by .ic, so the
start-up device kicks the QVCO at once. VTUNE holds 0 V for 200 ns while the LO
settles, then steps to 1.1 V, near the greatest capacitance, and to 1.2 V, for
80 ns each. Each of the three points is read over its last 16 ns from the
rising zero crossings of the I core's differential tank voltage,
v(x1.tpi) - v(x1.tni). The run holds a fixed 10 ps step, and the bench takes
out the trapezoidal rule's warp at that step::

   f = tan(pi f_read h) / (pi h),  h = 10 ps

The lscale of the lo_low and lo_high rows (0.9, 1.0 and 1.1) reaches the coil
model from the rows' at table.

The bench prints the frequency and differential peak of each point. It prints
``f_low_mhz`` and ``f_high_mhz``, the least and greatest of the three, only when
all three points oscillate with a peak above 50 mV. Otherwise it names each
point without an oscillation, and the rows get no figure. The 1.1 V point is
there because the LO does not fall steadily up to 1.2 V at every corner
(Design review findings, R7). At fast the 1.1 V point is the lowest of the
three.

``tests/test_benches.py`` runs the deck on an ideal tank of 2 nH and 5.125 pF
(1572.02 MHz), which the trapezoidal rule at 10 ps rings 1.28 MHz low, and
requires the bench to read it within 1 MHz after the correction. The same file
checks that a tank without a kick, or one that dies after the first point,
gives no range, and that the range is the least and greatest point whichever
way the tank tunes.

Start-up bench
--------------

``benches/startup.sp`` has no initial condition. VDD, VDDS and IREF ramp from
zero in 100 ns, VTUNE sits at 0.6 V, and the transient runs for 1.2 us at a
10 ps step. The final LO amplitude is half the peak-to-peak of the I core's
differential tank voltage over the last 100 ns. The bench steps back from the
end in 4 ns windows and stops at the first window whose amplitude lies more
than 10 % from the final one. ``settle_ns`` runs from the end of the ramp to the
end of that window. ``residual_ua`` is the magnitude of the mean current
through VSU into VDDS over the last 100 ns. It is a few nA, which reads in uA
like a missing unit prefix, so ``signoff/qlmv.toml`` lists it in as_printed.

The bench also prints the LO peak and frequency, the lead of the Q core's
differential LO over the I core's from their rising zero crossings, the mean
offset of each IF pair over the last 100 ns, and the slow swing at the IF
outputs, the largest departure of a 4 ns mean of either pair from that offset.
The 4 ns means average out the LO, so the swing sees only an oscillation well
below it. The bench prints neither ``settle_ns`` nor ``residual_ua``, and the
rows get no figure, when

* either IF pair keeps an offset of 10 mV or more,
* the Q core's LO does not lead the I core's by 90 degrees within 45,
* the slow swing reaches 10 mV, or
* the final differential LO peak is below 50 mV.

``tests/test_benches.py`` runs the deck on an ideal quadrature source and
holds each of these limits just inside and just outside. A Q core that lags
reads 270 degrees and fails.

Figures at every corner
-----------------------

The worst figure of each row at each corner stands in Specification table on
the schematic, and every figure that these benches printed, at each corner,
lscale and sample, in Bench figures on the schematic. Both are generated from
the last signoff run (``python3 -m eggstack.spectable`` and
``python3 -m eggstack.benchtable``). The start point's predictions of the same
figures are in Start point (eggstack hand), section Start point.

The start point predicts the LO too high everywhere, by a few per cent, more at
VTUNE 0 than at 1.2 V. ``tests/test_hand.py`` holds the prediction against the
tuning bench at tt, lscale 1, within 2 % as a strict expected failure. The
start point does not predict the noise figure, the start-up time or the
residual current.

Start-up at the slow corner
---------------------------

The start-up time is longest at slow, where the bias and the CMFB loop come up
slowly and the LO with them. The replica unit charges VBL and VBT from IREF
alone, with the LNA gates' DC blocks and the bias decoupling behind them, and
until VBT is up the CMFB tails are off, VC sits near VDD and no current flows
through the column. The start-up device's kick then comes while the cores
carry no current, so the LO grows from its balance point once the column has
settled. The bias kick of the start-up circuit charges VBL early and brings
the column up before the LO is needed (The QLMV cell, section Start-up
circuit). The CMFB loop still rings once the column starts, which is an open
design item (The QLMV cell, section IF loads and common-mode feedback).

The tuning sweep
----------------

``make tuning-sweep`` runs ``benches/tuning_sweep.sp`` and the tuning bench at
every corner and lscale and writes the table below with
``python3 -m eggstack.sweep``. The sweep starts like the tuning bench, holds
VTUNE at 0 for 200 ns and then steps it by 50 mV every 80 ns to 1.2 V, 25 steps
in one transient at a 5 ps maximum step without warp correction. It is not
part of ``make test``.

In the run of the table below the LO falls with VTUNE at every step but at the
ends of the range. At tt it climbs back by 0.09 to 0.14 MHz above 1.1 V, and at
fast by 0.86 to 1.02 MHz above 1 V; this is the fall of the varactor curve of
Design review findings, R7. At slow it climbs by 0.23 to 3.88 MHz between
VTUNE 0 and 0.05 V, most at lscale 0.9, and falls steadily from there, with a
least peak of 0.15 V at lscale 0.9 near 1.2 V. The VCO gain thus changes sign
near one end of VTUNE at every corner, and this stays open under
plan:check:varactor_fold in ``signoff/pending``.

The three-point bench reads only VTUNE 0, 1.1 and 1.2 V. Its f_low and f_high
lie within 0.6 MHz of the sweep's at every corner and lscale but one: at slow,
lscale 0.9, the sweep's greatest reading falls at VTUNE 0.05 V, 3.3 MHz above
the bench's f_high at VTUNE 0. There the bench's figure is the lower one, so
lo_high is judged on the safe side.

.. include:: tuning_sweep.rst

The S11 proof
-------------

The match bench's S11 is checked by a second derivation.
``benches/s11_proof.sp`` runs the .sp analysis with a port on each of RFP and
RFN, then opens the ports and runs an .ac analysis with a differential current
into the two pins, and writes both with wrdata. ``eggstack/sparams.py`` turns
the four S-parameters into the mixed-mode Sdd11 with scikit-rf's se2gmm, and
the .ac differential impedance into a reflection coefficient against 100 ohm.
The two must agree within 0.02 dB and 0.2 degree at both band edges and at the
worst point found by either.

At tt the two derivations agree within 4e-9 dB (a run of 2026-12-20).
``tests/test_sparams.py`` runs the proof at tt and holds its worst point within
0.05 dB of the match bench. It also applies five mistakes to the tt data and
requires each to fail the comparison: S21 taken for the figure, S21 read where
S11 belongs, the single-ended S11 of one port, and the reflection against half
or against twice the reference. S21 read where S11 belongs only reverses the
sign of Sdd11, so the phase alone must catch it. Relabelling the two ports, or
taking S22 for S11, is no mistake for this symmetric cell, and the test
requires it to pass.

The ls_halved fault
-------------------

``tests/faults/ls_halved.patch`` gives both degeneration coils Ls half their
inductance and keeps their resistance, and its [[fault]] in
``signoff/qlmv.toml`` requires the schematic item spec:s11/schematic to fail.
The figures below are the match bench's in the faults check of the signoff
run of CI on a clean clone (2026-12-20 23:19 UTC, commit 254f8d6), beside the
start point's prediction (Start point (eggstack hand), section Start point).

.. list-table:: Worst S11 with Ls halved (dB)
   :header-rows: 1

   * - Corner
     - Nominal, bench
     - Ls halved, bench
     - Ls halved, predicted
   * - tt
     - -22.06
     - -24.95
     - -22.0
   * - slow
     - -15.11
     - -19.26
     - -21.3
   * - fast
     - -26.68
     - -15.12
     - -13.3

The fault stays under the -10 dB of the row at every corner, so spec:s11
misses it, as the start point predicted (Start point (eggstack hand), section
S11 with Ls halved). Nearly half of the 50 ohm per side comes from the coils'
resistance, which halving Ls leaves in place, and at tt and slow the smaller
Ls even moves the match toward the centre of the band. Such a fault is a
listed miss, and the design is never narrowed to catch it (Design review
findings, D4). signoff's faults check reports that no item of
spec:s11/schematic went from pass to fail, and the miss stands under
qlmv:faults:ls_halved in ``signoff/pending``.

Run cost
--------

The figures below are the ngspice CPU time of single runs, as
``eggstack.spice.run`` reports it, on 2026-12-20 on the present design point
or that of commit e1f40fa.

.. list-table:: Cost of one run
   :header-rows: 1

   * - Bench
     - Form
     - Core-seconds per run
   * - op
     - .op and .ac
     - about 1
   * - match
     - .op, .sp, .ac and two .noise
     - about 1
   * - ``benches/lna_input.sp``
     - .ac
     - 0.5
   * - ``benches/s11_proof.sp``
     - .op, .sp and .ac
     - about 1
   * - tuning
     - three points, 360 ns at 10 ps
     - 25 to 43
   * - tuning at 5 ps
     - three points, 360 ns at 5 ps
     - 55 to 76 (60.5 at tt, 54.7 at slow, 75.8 at fast, lscale 1, commit e1f40fa)
   * - startup
     - 1.2 us at 10 ps
     - 70 to 105
   * - ``benches/tuning_sweep.sp``
     - 25 steps, 2.12 us at 5 ps
     - 307 to 376, about 3,300 for the nine runs of ``make tuning-sweep``
   * - scratch transient of the whole cell
     - 300 ns at 10 ps
     - 25 to 35

In the tuning runs at both steps on the design point of commit e1f40fa, the
warp-corrected 10 ps form read within 1.5 MHz of the 5 ps form at every point
(1813.8 against 1815.3 MHz at tt, VTUNE 0), for about half the cost. The run
that wrote ``doc/tuning_sweep.rst`` names its own costs, 281 to 323
core-seconds per sweep and 25 to 32 per tuning run. The benchmark run of
2026-12-20 05:05 UTC (commit 3b697e7 with changes, ``runs/benchmark.csv``),
which counts the whole child process, read 2.0 to 2.1 core-seconds per match
run, 25.1 to 28.6 per tuning run at lscale 1 and 53.2 to 66.7 per start-up run.

signoff's spec runs of these benches are 3 match runs, 9 tuning runs (three
corners and three lscales) and 3 start-up runs. At the cost per run above they
come to 438 to 705 core-seconds (3, 225 to 387 and 210 to 315). The plan keeps
about 2,500 core-seconds for every spec bench on the schematic, and we aim to
spend about 1,000 of them on these three, so they fit with 295 to 562 to spare.
The whole ``signoff run`` of the benchmark run of 2026-12-20 05:19 UTC (commit
3531af8), with its faults and the tank's checks, took 453.8 core-seconds. The
fit rests on the coarser tuning step. At 5 ps the nine tuning runs
alone would cost 495 to 684, and the three benches 708 to 1,002. The total
leaves out the fault reruns, and the op bench, which signoff does not run.
