Design review findings
======================

The plan of the QLMV cell was read against its requirements before any design
work, and each finding was shown with a failing case. This table is the
project's own record of those findings: what failed, what the plan does about
it, and which test or run in this project carries the finding. Where the part
that a finding concerns is not built yet, the part that will carry its test is
named, and that part stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Carried by
   * - R1
     - With each core gate tied to the opposite tank node through the coupling
       PMOS, the coils short the pair at DC and 3 MHz, so each core is a DC
       cross-coupled pair on the IF loads. A reduced I-channel deck showed
       -434 ohm per side at 1 kHz and latched outputs 0.49 V apart.
     - blocker
     - Core gates are AC-coupled through cap_cmim after the coupling PMOS and
       biased through rppd from their own bias node, with the high-pass corner
       near 100 MHz or higher.
     - The core gates are AC-coupled in qlmv_core (The QLMV cell, section
       QVCO core). ``benches/op.sp`` drives a differential current into each
       IF pair from 1 kHz to 30 MHz at every corner, and the least real part
       per side is positive, 36 to 49 ohm (The QLMV cell, section DC point at
       every corner). The start-up bench fails when either IF pair keeps an
       offset of 10 mV or more once the LO has settled, or when a slow
       oscillation swings the 4 ns means of the IF outputs by 10 mV or more
       over the last 100 ns. At every corner it reads offsets of -1.18 to
       1.35 mV and swings of 1.6 to 4.1 mV (Benches on the schematic, section
       Figures at every corner). ``tests/test_benches.py`` holds both limits just inside
       and just outside on an ideal source.
   * - R2
     - From the DC operating point the start-up capacitor is already charged,
       so the cell rests at balance and no LO appears (3e-14 V after 1 us in a
       modelled core).
     - blocker
     - Every LO bench sets the labelled start-up node SUCAP to 0 V by .ic and
       waits out the start-up time. A bench with no LO fails.
     - The start-up circuit is built (qlmv_startup, with SUCAP labelled at
       the top level of the cell). Every LO bench of the whole cell either
       kicks the QVCO by .ic v(x1.sucap)=0 from the DC point (the tuning
       bench and the tuning sweep) or starts from a supply ramp (the start-up
       bench), and each oscillates at every corner (Benches on the
       schematic). A bench with no LO prints no figure. The tuning bench
       prints no range unless all three points oscillate, and the start-up
       bench prints no settle time below 50 mV of LO. ``tests/test_benches.py``
       runs both on ideal cells without a kick or without an LO. The tank's
       own tuning bench applies the same rule. It starts from an asymmetric
       initial condition, and its frequency reader fails when no oscillation
       is found (tests/test_study.py).
   * - R3
     - At about 30 core-seconds per us of transient, a 72-run search at full
       bench length takes about 3 hours on 2 cores, far past CI's hour.
     - blocker
     - The budget is kept in core-seconds and measured. CI runs a short-form
       search, and every transient is sized by step counts.
     - Partly carried now. Run cost and sign-off (section Run cost) records
       the core-seconds of one tank bench run and of the whole signoff run,
       and Benches on the schematic and LO benches on the schematic (sections
       Run cost) those of one run of each bench of the whole cell. With the
       conversion, two-tone and compression benches the spec runs on the
       schematic come to about 5,300 core-seconds on the machine that measured
       them, against the plan's 2,500. The search budget waits for
       plan:step:size_ci.
   * - R4
     - With 5.7 pF per A node, 17.8 ohm at 1572 MHz sits in series with the
       coil's 54 ohm, the tank sees 3.2 to 4.1 nH, the LO moves 10 % and the A
       nodes carry LO into the PMOS loads.
     - major
     - About 20 to 25 pF per A node, counted in series with each coil in the
       tank equation, and the IF pole budgeted in gain and phase.
     - The tank carries the bypass (design/tank.toml, about 20 to 25 pF per
       side), and the tank study runs with it. The start-point solver counts
       the A node's reactance in series with each coil and predicts the LO at
       VTUNE 0 and 1.2 V at every corner and lscale (Start point (eggstack
       hand), section Tank). The prediction lies 1.1 to 5.6 % above the
       tuning bench, so it misses 2 % at VTUNE 0 at every corner and lscale
       but one, and at VTUNE 1.2 V at slow (Benches on the schematic, section
       Figures at every corner). ``tests/test_hand.py`` holds it at tt,
       lscale 1, as a strict expected failure. The A-node LO amplitude waits
       for plan:bench:conversion.
   * - R5
     - A 3 MHz current injected at the mixer outputs reaches the IF outputs at
       only 0.74 to 0.82 of its value, so the planned 27.3 dB ends near 24.4 to
       25.3 dB before the IF pole.
     - major
     - About 30 dB of ideal Gm R / pi (input Q near 2.5, IF load near
       1.6 kohm per side), budgeted with transfer, pole and commutation losses.
     - The start-point solver sizes the IF load for 2 kohm per side at tt
       (if_load_ohm in the specification file) and predicts the gain with the
       transfer, pole and commutation losses. The prediction is 26.7 dB at tt
       and 28.6 dB at fast, but 24.6 dB at slow (Start point (eggstack hand),
       section Start point). The conversion bench reads about 9 dB less at tt
       (17.45 dB), and eggstack design notes (section Conversion gain against
       the start point) splits the gap into the LNA's transconductance
       (-3.5 dB), the commutation of the RF current into IF current (-6.7 dB)
       and the IF load (+1.0 dB). The 1 dB agreement is a listed miss,
       ``tests/test_after_signoff.py::test_conversion_gain_agrees_with_the_start_point``,
       run on the figures of every signoff run.
   * - R6
     - At ss and 85 C the saturation voltages leave 0.09 V for the IF swing,
       M_b falls into triode and the 1:105 mirror gives 0.93 to 1.29 mA
       instead of 2.1 mA.
     - major
     - DC margins become constraints at every corner, the core gates sit about
       0.1 V above the tank DC, and the stack current comes from a replica of
       M_b and one LNA device fed from IREF.
     - The stack current comes from the level-shifted replica (The QLMV
       cell, section Bias). ``benches/op.sp`` prints the vds - vdsat margins
       at every corner beside the solver's prediction, and every margin meets
       its rule (The QLMV cell, section DC point at every corner). Holding the
       margins as constraints of the search waits for plan:step:size.
   * - R7
     - With the varactor gate on the tank DC and 0.3 V of LO, the capacitance
       is least near VTUNE 0.9 to 1.1 V and rises again by 1.2 V, so the LO
       frequency folds back and the PLL would see its gain change sign.
     - major
     - Varactor gates are AC-coupled through cap_cmim and biased at VSS
       through rppd, so the curve runs from the depletion dip into inversion.
     - tests/test_tank_benches.py runs the large-signal C-V of the tank's
       varactor branch at tt, slow and fast. The fold of the plan is gone, but
       above VTUNE 1.0 V the curve flattens and falls by 0.02 % (tt) and
       0.22 % (fast) by 1.2 V, so the strict rising test is a listed expected
       failure at those corners, and a second test holds the fall under 1 %.
       In the tank study the LO climbs back by up to 1.23 MHz over the last
       steps. The whole cell's 25-step sweep at 5 ps (``make tuning-sweep``,
       ``doc/tuning_sweep.rst``) shows the LO climbing back by 0.08 to
       0.18 MHz above VTUNE 1 V at tt and by 0.66 to 0.84 MHz at fast. At
       slow its steps between VTUNE 0 and 0.3 V are irregular, with a rise of
       117 MHz at lscale 0.9 and a peak down to 0.13 V at lscale 1.0, which
       the three-point tuning bench does not see (Benches on the schematic,
       section The tuning sweep). The VCO gain still changes sign, and this
       stays open (plan:check:varactor_fold).
   * - R8
     - Signoff holds the own extracted netlist to at least half of Magic's
       wiring capacitance, and the spirals hold 0.9 to 2.6 pF of TopMetal2.
       Cutting the spirals out of the extraction loses all of it.
     - major
     - The extraction copy cuts each spiral once at its midpoint and labels
       each half with its terminal's net; the inductor2 instances carry
       oxide=0.
     - make extract and the pex item of signoff run on the tank, with both
       femtofarad figures in Own extraction of the tank (section Results).
   * - R9
     - An ideal 1572 MHz tank reads 5 MHz low at a 20 ps maximum step and
       within 0.3 MHz at 5 ps, as large as the margin at the low end of the
       tuning span.
     - major
     - Tuning benches run at a 5 ps maximum step; trim and record share one
       step.
     - tests/test_tank_benches.py: an LC-only deck at the tank bench's 5 ps
       step reads within 1 MHz of 1/(2 pi sqrt(LC)). The whole cell's tuning
       bench runs at a fixed 10 ps step and takes out the trapezoidal rule's
       warp (review D3). ``tests/test_benches.py`` requires it to read an
       ideal 2 nH, 5.125 pF tank within 1 MHz, where the 10 ps step alone
       reads 1.28 MHz low. Against the 5 ps sweep it reads 0.0 to 0.8 MHz
       higher at every corner and lscale, except at slow, lscale 0.9, where
       the sweep's highest reading falls on an irregular step (Benches on the
       schematic, section The tuning sweep).
   * - R10
     - Six turns, 10 um wide, 260 um outside is 8.3 nH by the modified Wheeler
       formula, not 5.5 nH, and the 18 nH Lg carries 10 to 15 ohm that
       Re Zin = gm Ls / Cgs leaves out.
     - minor
     - Geometries are quoted from the model, and the hand solver adds the coil
       series resistance to Re Zin.
     - tests/test_inductor.py (the 8.3 nH case and the second calculation
       from the drawn segments). The start-point solver's nodal model adds the
       coils' series resistance through our inductor2 model, and
       tests/test_hand.py holds its w0 and Re Zin against an ngspice .ac run
       of the whole schematic (Start point (eggstack hand), section Check
       against ngspice).
   * - R11
     - The off start-up device draws -40 to -77 pA, which reads as a missing
       unit prefix in uA and cannot be probed by name after extraction.
     - minor
     - The start-up circuit has its own supply port VDDS, fed through an
       ammeter, printed as a magnitude and listed in as_printed.
     - VDDS is a port of the cell and feeds only qlmv_startup.
       ``benches/op.sp`` feeds it from VDD through an ammeter and prints the
       magnitude of its current as vdds_ua, 0.16 to 0.28 nA over the corners
       at the DC point (``make dc-point`` run of 2026-12-20 04:58 UTC, commit
       ab18eee with changes). The startup_residual row takes residual_ua from
       the start-up bench, the magnitude of the mean current through the VDDS
       ammeter over the last 100 ns, once the LO has settled. It reads 0.0032
       to 0.0072 uA at every corner (Benches on the schematic, section
       Figures at every corner), and residual_ua is listed in as_printed in
       ``signoff/qlmv.toml``.

Second review
-------------

These cases came from a second reading of the plan and the specification. Each
was checked against what is built so far; the verdict names the run or the part
that carries it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - #
     - Case
     - Verdict
     - Carried by
   * - S1
     - The coils are coupled magnetically (k of about 0.01 to 0.02 at 30 um),
       yet every inductor2 instance is isolated in every netlist, so LO
       self-mixing into Lg and coupling between the I and Q tanks pass
       unseen.
     - Holds and is open. ``python3 -m eggstack.inductor --layout`` computes k
       between every pair of drawn coils with the partial-inductance sum. Two
       tank coils side by side at 30 um give k = -0.034, more than the case
       assumed. In the tank as drawn the two coils are about 393 um apart and
       give k = +0.0026, which moves the LO by about 0.13 %. The runs are
       named in Inductor model (section What was run). No netlist
       carries the coupling yet.
     - The whole-cell layout and its benches (plan:step:layout,
       plan:bench:conversion), where coil placement and winding sense must
       cancel the coupling and the mutual inductances must enter the simulated
       netlists.
   * - S2
     - Two cores coupled with one inversion have two quadrature modes, and the
       plan never fixes whether I leads or lags Q. A phase figure read as
       ||phase| - 90| passes both modes.
     - Held for the first whole schematic, whose QVCO ran in either sense
       depending on small details of its start (the corner, VTUNE, the time
       step and the mismatch sample). Fixed by a sense pair in each core.
     - The cell's port table states which IF output leads for RF above LO,
       and a sense pair in each core makes that sense the only one that
       lasts (The QLMV cell, sections Ports and Rotation sense). Every
       trimmed LO bench starts the cell in the other sense and its post step
       fails unless that start took, the conversion bench reads the signed
       phase of the IF outputs against the port table, so a run that keeps
       the other sense fails the phase_error row at every corner and in every
       mismatch sample, and the start-up bench fails when the Q core's LO
       does not lead the I core's after its supply ramp. Tests on ideal cells
       hold each of these (``tests/test_benches.py``, ``tests/test_lobench.py``).
   * - S3
     - With the LO trimmed by interpolation and a fixed 1 us FFT, a 100 kHz
       trim error leaks the negative-frequency image into the 3 MHz bin and
       moves the I and Q phases by up to 1.9 degrees; 16 kHz already swamps the
       IM3 bins.
     - Holds for the plan; fixed in the LO benches.
     - ``eggstack/lobench.py`` and ``eggstack/lofit.py`` (LO benches on the
       schematic, section Fit and figures). The trimmed LO is read before the
       RF comes on and must lie within 200 kHz of its target. The LO of the
       record is read over its whole length, its two halves must agree within
       300 kHz (1.5 MHz in the two-tone record, whose LO the tones modulate at
       their spacing), and DC, the IF tones and the IM3 products are fitted
       at the frequencies that follow from it. ``tests/test_lobench.py`` holds
       every LO limit just inside and just past, and reads a known phase with
       the LO 60 kHz off its target within 0.1 degree.
   * - S4
     - In the inductor model the substrate resistance is reached only through
       the oxide capacitance, so with oxide=0 the extracted netlist's coils
       lose their substrate loss while Magic's capacitors go straight to VSS.
     - Holds; fixed in the own extraction.
     - make extract returns each spiral half's own capacitance to VSS through
       the model's substrate network, and a test compares the extracted coil's
       Q with the schematic model at oxide=1 (Own extraction of the tank,
       sections Method and Results).

Review of 2026-12-20
--------------------

The plan was read again with the tank as built and the three issues that build
the whole cell at schematic level, and each case was shown with small ngspice
runs of the tank study's circuit and of single switches at the three corners.
The fix is what the plan now says.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Carried by
   * - D1
     - The CI search's short form cannot fit its allotment. With about 50
       transistor instances at 10 to 13.5 core-seconds per instance for 2 us at
       5 ps, 72 short transients at the tuning step cost 5,400 to 7,300
       core-seconds and 24 two-tone records of 1 us another 1,500 to 2,000,
       against 1,500 in all. A 0.3 us transient cannot hold the 0.2 us
       start-up and two 80 ns trim points either.
     - blocker
     - The size step measures one candidate's cost first and builds the short
       form from it. Every candidate still runs every corner, with analyses
       cheap enough for 24 evaluations, and the short form's choice is never
       the design that is signed off.
     - Not built yet. It waits for the search (plan:step:size,
       plan:step:size_ci).
   * - D2
     - An .ac run of the tank study's circuit (1 pF gate couplers, 1.5 kohm
       bias, corner near 96 MHz) with a differential current into the A nodes
       is positive at 1 kHz but crosses zero at 51 to 58 MHz and reads -14 to
       -30 ohm at 100 MHz. Halving the bias resistor passes only narrowly, and
       it lowers the least LO peak from 0.303 to 0.237 V (slow, lscale 0.9)
       and the IF pole from 5.35 to 4.2 MHz.
     - major
     - The check is for the latch at DC and the IF, so it covers 1 kHz to
       30 MHz, ten times the IF, at every corner. Above the coupling corner the
       negative resistance is the oscillator's own and reaches the IF outputs
       only through the bypass. The start-up bench fails on a settled
       oscillation at any frequency other than the LO's, and the solver counts
       the core's negative capacitance at the A node in the IF pole.
     - ``benches/op.sp`` checks 1 kHz to 30 MHz at every corner (The QLMV
       cell, section DC point at every corner). The solver's IF pole counts
       the capacitance of the A node and the tank node less the core's
       negative capacitance, and lies at 4.0 to 5.4 MHz (Start point
       (eggstack hand), sections Conversion gain and Start point). The
       start-up bench fails when the 4 ns means of the IF outputs swing by
       10 mV or more over the last 100 ns, which catches a settled
       oscillation well below the LO, and reads 1.6 to 4.1 mV at every corner
       (Benches on the schematic). It does not look for a second oscillation
       at a frequency that the 4 ns windows average out, so that part of the
       fix is not carried.
   * - D3
     - Even in short forms the specification benches exceed the schematic
       budget. Tuning at the fine step over 9 runs costs 990 to 1,340
       core-seconds, conversion over 13 runs 690 to 920, two-tone over 3 runs
       280 to 380 and compression over 3 runs 640 to 860, or 2,700 to 3,600
       with start-up against 2,500, before fault reruns and extraction.
     - major
     - Each bench issue measures one run of each bench at each step before it
       fixes the bench's form, and records the table. The CI allocation is set
       from those measurements. The two-tone record stays at 1 us, and the
       tuning bench may run at a coarser fixed step if its frequency is
       corrected for the trapezoidal rule's warp and the correction is checked
       against the 5 ps sweep at every corner.
     - Benches on the schematic (section Run cost) records one run of each
       bench of the whole cell at each step. The tuning bench runs at a fixed
       10 ps step with the warp taken out, 25 to 43 core-seconds a run
       against 55 to 76 at 5 ps, and is checked against the 5 ps sweep at
       every corner and lscale (``doc/tuning_sweep.rst``). A start-up run
       costs 70 to 105 and a match run about 1, so signoff's 3 match, 9
       tuning and 3 start-up runs come to 438 to 705 core-seconds. LO
       benches on the schematic (section Run cost) records one run of the
       conversion, two-tone and compression benches, measured on a machine
       about three times slower: 157 core-seconds for each of the first two
       and 324 for compression at tt, at a 20 ps step held fixed. The same
       document (section Time step) holds their gain, phase and IM3 against
       runs at 10, 5 and 2.5 ps. The spec runs exceed the plan's 2,500
       core-seconds on that machine.
   * - D4
     - Once 10 to 15 ohm of Lg resistance is counted in the 50 ohm, a centred
       match at Q 2 or 2.5 gives a worst S11 of -11.4 to -12.8 dB over the
       band with Ls halved, which meets the row. Without the coil resistance
       the same fault read -9.0 dB and was caught.
     - major
     - ``eggstack hand`` predicts the S11 with Ls halved at every corner
       before the fault is added. spec:s11 fails if any corner fails. If none
       does, the fault is a listed miss, and the design is never narrowed to
       catch it.
     - The solver's prediction with Ls halved is -20.0 dB at tt, -23.6 dB at
       slow and -12.6 dB at fast, so the fault is predicted to be missed at
       every corner (Start point (eggstack hand), section S11 with Ls halved).
       The fault now exists (``tests/faults/ls_halved.patch``, the [[fault]]
       ls_halved of ``signoff/qlmv.toml``), and the match bench reads
       -22.47 dB at tt, -21.41 dB at slow and -13.94 dB at fast with it, so
       it is missed at every corner, as predicted (Benches on the schematic,
       section The ls_halved fault). signoff's faults check finds no item of
       spec:s11/schematic that goes from pass to fail, and the miss stands
       under qlmv:faults:ls_halved in ``signoff/pending``.
   * - noted
     - With the body effect, a switch with its source near 0.43 V has a
       threshold of 0.448 to 0.501 V, so its overdrive at a 0.96 V gate is
       0.03 to 0.08 V. It still commutates fully at 0.25 V of differential LO,
       but a 70 mV drop needs 96 to 144 um, and the two switch gates on each
       tank node load it with 0.31 to 0.38 pF, most of the 0.45 pF that the
       tank study allowed for every fixed load.
     - noted, not a fault
     - The tank is sized against the loads of the devices actually chosen.
     - The solver sizes the switches from the DC drop at their real
       gate-source voltage, with the unit's source at the LNA drain so that
       the body effect is counted, and counts their large-signal gate
       capacitance in the tank's fixed load (Start point (eggstack hand),
       sections Switches and Tank). The design point has 145 um switches, and
       the fixed load per tank side is 465 to 529 fF over the corners (Start
       point (eggstack hand), section Start point).

Reviews of the plan after the first whole schematic
---------------------------------------------------

The first whole schematic missed three binding rows, and scratch probes traced
them to the switches' ring on the shared LNA drains, the QVCO's two senses and
the LO's phase modulation by the RF. The plan was changed for each, and two
further readings of the changed plan, with calculations from the plan alone,
gave the findings below. The fix is what the plan now says.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Carried by
   * - E1
     - No switch gate bias both closes the DC column at slow and keeps the
       switches out of triode at fast. With the switch gates 0.2 V below the
       tank, the LNA drains fall to 0.25 to 0.29 V and the LNA keeps 0.06 to
       0.08 V of vds against 0.14 to 0.17 V of vdsat; the LNA's 50 mV rule
       at slow needs the gates near the tank DC, where the quads form the
       ring.
     - blocker
     - Each LNA device is split into an I half and a Q half with their own
       drains, so no I switch shares a drain with a Q switch. The switch gate
       bias stays a solver choice within the column's rules.
     - The split drains are in qlmv_lna (The QLMV cell, section Split LNA
       drains). ``benches/op.sp`` prints the LNA's margin at every corner
       against its rule (The QLMV cell, section DC point at every corner).
       The ring model of the overlap of one pair's switches is not built; it
       waits for plan:proof:gain_hand.
   * - E2
     - A floor of 2 to 3 mrad of LO phase wander is -60 to -56.5 dBc, so a
       rule that withholds every IM3 product within 10 dB of it prints no
       figure for any IIP3 above about -25 dBm, good ones included.
     - blocker
     - Where a product lies within 10 dB of the floor, the two-tone bench
       prints a lower bound from the sum of product and floor, marked as a
       bound, which meets the row when it lies above -32 dBm.
     - Not built. It waits for the two-tone bench's floor measurement
       (plan:check:im3_floor).
   * - E3
     - The evidence that the RF pushes the LO rests on one 20 ps run; runs in
       one sense read -36.6, -42.1 and -48.3 dBc at 10, 5 and 2.5 ps.
     - major
     - The IIP3 work starts by measuring the LO's phase modulation at 1 MHz
       with the RF off and on, in one sense, at 20, 10 and 5 ps.
     - Not built (plan:check:im3_floor). The wrong-sense start of section
       Rotation sense of The QLMV cell gives those runs one sense.
   * - E4
     - Start-up at slow had 4 ns left, and a sense pair that takes 18 to 22 %
       of each core's current lowers the slow corner's loop gain further.
     - major
     - Buy start-up time at its cause before the pair goes in, and hold
       settle_ns at slow with the pair in place.
     - The bias kick brings VBT up early, and the solver widens the cores
       until its loop gain at slow reaches its rule with the pair in place
       (The QLMV cell, section Start-up circuit; Start point (eggstack hand),
       section Cores, coupling devices and sense pairs). The start-up bench
       judges startup_time at every corner on the cell with the pair, in
       signoff's run (Specification on the schematic).
   * - E5
     - The tank's merged extraction cost 2.4 to 3.0 times its schematic, so
       the planned allocation on an extracted cell needs 6,500 to 8,100
       core-seconds for what costs 2,700 on the schematic.
     - blocker
     - The schematic forms are cut further before the layout arrives,
       keeping every corner, sample and row; the first extracted run of each
       bench form is measured before the table is fixed.
     - Not built. It waits for the LO benches' shorter forms and the
       whole-cell extraction (plan:step:layout).
   * - G1
     - A move that adds gain can fail lo_low: 125 um switches on a 12.7 pF
       bypass read 1526.3 MHz at fast, lscale 0.9, against 1525.25 MHz, and
       the moves' table printed no tuning beside the gain.
     - major
     - Every move is judged with every row printed beside it, tuning at
       every corner and lscale included.
     - signoff's run prints every row at every corner and lscale beside the
       others (Specification on the schematic). The gain moves of the next
       issue are judged the same way.
   * - G2
     - With the sense pair the LO dies at slow, lscale 0.9, VTUNE 1.1 and
       1.2 V, where the loop gain is gm times Rp; fixed capacitance changes
       neither.
     - major
     - The solver prints the tank's Rp where the loop gain is least and names
       the lever; a scratch run shows the cure before the search.
     - The solver's report gives the tank's loss by part at the slow
       corner's least loop gain and names the coil as the lever (Start
       point (eggstack hand)). The tank coil was widened from 10 to 12 um at
       the same inductance, the widest that keeps the coil's no-fill area
       inside the kit's limit, and the cores were widened with the pair in
       place (QVCO tank; Start point (eggstack hand), section Cores, coupling
       devices and sense pairs). The tuning bench judges lo_low at slow,
       lscale 0.9, and prints no range unless every point oscillates.
   * - G3
     - The RF's rectified DC term steps the LO's mean when the RF turns on,
       and its slow settling puts -32 to -34 dBc into the IM3 bins, which an
       RF-off twin never sees.
     - major
     - The RF-on LO phase is fitted as the beat and its harmonics plus a slow
       term, and the figure is withheld when the slow term's sidebands lie
       less than 10 dB below the product.
     - Not built (plan:check:im3_floor).
   * - G4
     - Push paths measured one node at a time can count one ripple twice or
       hide each other when in antiphase.
     - major
     - The paths are kept as phasors, tied nodes count as one, and the sum
       must match the measured push.
     - Not built; it waits for the IIP3 work on the push path.
   * - G5
     - A Dask worker runs tasks in threads, so a run folder per worker is
       shared, a remote worker may hold other tools or models, and Optuna
       does not promise a reproducible distributed study.
     - major
     - Run folders are keyed by candidate, corner and sample, tool and model
       hashes are recorded with each result, seeds derive from the search
       seed, and a distributed TPE run is recorded as such.
     - Not built (plan:step:size).
