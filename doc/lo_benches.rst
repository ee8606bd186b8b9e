LO benches on the schematic
===========================

Three benches measure the rows that need the LO running: ``conversion`` for
the conversion gain of each channel, the I/Q phase error and the supply
current, ``twotone`` for the IIP3 of each channel and ``compression`` for the
input P1dB of the I output. They are the [[bench]] entries of the same names
in ``signoff/qlmv.toml``. Each deck trims the free-running LO to 1572.42 MHz,
switches the RF on and records the tank and IF voltages with wrdata. The post
step ``python -m eggstack.lobench BENCH`` then fits the record and prints the
figures. The cell is loaded as in the other benches (Benches on the
schematic), and the RF comes from a 100 ohm differential source, two
behavioural sources of 50 ohm each whose EMF is held on the node AMP.

Trim and record
---------------

The trim and the circuit around the cell are shared, in
``benches/lo_trim.inc`` and ``benches/lo_bench.inc``. Each bench is one
transient whose step is held at 20 ps (section Time step), started from the
DC point with the start-up node SUCAP set to 0 V, so the start-up device
kicks the QVCO at t = 0, and with the QVCO driven in the wrong sense until
100 ns (section Wrong-sense start). From 160 ns on, the run stops every 60 ns
and reads the LO from the
rising zero crossings of the I tank, v(x1.tpi) - v(x1.tni), over the last
60 ns. Once two readings at one VTUNE agree within 100 kHz (or within a tenth
of their distance from the target while that is large), VTUNE takes a secant
step towards 1572.42 MHz, and the trim ends when a settled reading lies within
100 kHz of it. The first step takes a slope of -1100 MHz/V, as does any step
whose secant slope lies outside a quarter to four times that. VTUNE starts at
0.365 V, near the answer at tt, where 11 of the 13 conversion runs sit.

We wait for two agreeing readings because the LO does not follow VTUNE at
once. The varactor gates return to their bias with a time constant near 27 ns
(QVCO tank, section Sizing), and at slow the LO is still settling from its
kick for the first 600 to 900 ns. A trim that has not ended by 2.5 us writes
no record, and the bench prints no figure.

The RF stays off during the trim, so the trim reads the free-running LO,
which is what the rows mean by an LO trimmed to 1572.42 MHz. The RF is
switched on at the end of the trim (rf_on), and the record starts 100 ns
later, once the IF pole near 4.5 MHz has settled. It covers two IF periods
(667 ns) in the conversion bench and 1 us, one period of the 1 MHz tone
spacing, in the two-tone bench. The conversion tone is -60 dBm and the two
tones are -50 dBm each. The compression bench holds each of its seven power
steps, -62 to -14 dBm in 8 dB steps, for 1.3 IF periods plus 40 ns.

Fit and figures
---------------

``eggstack/lobench.py`` reads the record and the settings that the deck
writes beside it (``BENCH.par``). It judges the LO first.

.. list-table:: LO checks of eggstack.lobench
   :header-rows: 1

   * - Check
     - Limit
     - Why
   * - Free-running LO over the last trim window before rf_on
     - within 200 kHz of 1572.42 MHz
     - The IF then lies within 7 % of 3 MHz.
   * - LO of the record's two halves (conversion)
     - differ by at most 300 kHz
     - A drift is common to I and Q, so it moves neither the phase error nor
       a gain ratio. 300 kHz over the record shifts the IF tone's phase by at
       most 4 degrees, which takes under 0.03 dB off its fitted amplitude.
   * - LO of the record's two halves (twotone)
     - differ by at most 100 kHz
     - An IM3 product 40 dB below its tone is far more sensitive than a gain.
       An LO that steps by 2 kHz halfway through the record moves it by
       0.45 dB, and one that steps by 10 kHz by 2.1 dB
       (``tests/test_lobench.py``). The limit catches a trim that has not
       settled, and the bench prints the drift beside the IIP3 figures.
   * - LO of the two halves of each power step (compression)
     - differ by at most 600 kHz
     - The RF pulls the LO further at every step, so each step is fitted at
       its own LO. An LO that steps by 600 kHz halfway through a step moves
       P1dB by under 0.05 dB. A strong tone can pull the LO off altogether
       (at slow and -22 dBm), so the sweep ends below the first step
       that fails, and P1dB must lie below that step.

DC and the tones are then fitted by least squares at the frequencies that
follow from the measured LO (``eggstack/lofit.py``), so a trim error or a pull
of the LO by the RF moves the fit with the IF instead of leaking between FFT
bins. Each sample is weighted by the time it stands for and by a Hann window.

.. list-table:: Figures
   :header-rows: 1

   * - Bench
     - Figure
     - From
   * - conversion
     - ``gain_i_db``, ``gain_q_db``
     - the IF tone of v(ifip) - v(ifin) (and of the Q pair) against the RF
       tone of v(rfp) - v(rfn), both fitted beside the LO at its own frequency
   * - conversion
     - ``phase_error_deg``
     - the phase of the Q IF tone against the I IF tone, signed, against the
       port table's -90 degrees for RF above LO (The QLMV cell, section
       Ports). The wrong sequence reads near 180 degrees.
   * - conversion
     - ``idd_ma``
     - the mean current from VDD over the record; VDDS and IREF are fed from
       VDD, so both are counted
   * - conversion
     - ``a_lo_mv``
     - the LO amplitude at the A nodes (IFIP, IFIN, IFQP, IFQN), the largest
       of the four
   * - twotone
     - ``iip3_i_dbm``, ``iip3_q_dbm``
     - P_in + (P_fund - P_IM3) / 2 for each IM3 product (2 and 5 MHz) against
       its neighbouring fundamental, the worse of the two
   * - compression
     - ``p1db_dbm``
     - the gain of each step, interpolated to 1 dB below the mean of the
       first two steps, which must agree within 0.3 dB (the cell's gain falls
       by 0.26 dB between the first two steps at slow)
   * - all
     - ``lo_trim_mhz``, ``lo_mhz``, ``lo_pull_khz``, ``lo_drift_khz``,
       ``lo_q_phase_deg``
     - the trimmed LO, the LO in the record, its pull by the RF, its drift,
       and the phase of the Q tank against the I tank

``tests/test_lobench.py`` runs the fit on synthetic records. A known I/Q
phase with the LO 60 kHz off its target reads true within 0.1 degree, a known
IM3 level within 0.5 dB, and a memoryless cubic gives IIP3 9.45 dB above
P1dB, within 0.3 dB of 9.64. Each LO limit is held just inside and just past,
in both signs. A reversed sequence reads 180 degrees. I worse than Q, Q worse
than I, and the upper IM3 product worse than the lower and the other way
round each pick the worse figure. A missing, short or garbled record or
settings file fails with the file named.

Mismatch
--------

The phase_error_mismatch row runs the conversion bench in signoff's 10
mismatch samples at tt. signoff loads the kit's mismatch sections and sets
``.option seed`` for each sample, and the deck sets no seed of its own. The
trim stops and resumes one transient and never resets the circuit, so each
sample keeps its mismatch throughout. The after-signoff check
``tests/test_after_signoff.py`` requires ten figures that all differ, so a
seed that failed to reach the samples would show.

Wrong-sense start
-----------------

A quadrature oscillator can settle with the Q tank leading the I tank by 90
degrees or lagging it, and only the first is the port table's (The QLMV cell,
sections Ports and Rotation sense). The sense pairs of the cores make it the
only one that lasts, and every trimmed LO bench shows that, at every corner and
in every mismatch sample, by starting the cell in the other sense. Until
100 ns two behavioural current sources drive the I and Q tank pairs with 1 mA
at the LO target, the Q pair 90 degrees behind the I pair, and then release;
the drive rises over its first 2 ns so that the DC point does not see it.

The deck writes the two tank pairs up to its first trim reading to
``lo_start.txt``. The post step fits both at the LO target over the last 40 ns
of the drive and fails, printing no figure, unless the Q tank lags the I tank
there by 90 degrees within 45, so a drive too weak to take the cell into the
wrong sense cannot pass unseen. It prints that phase as start_q_phase_deg.
The conversion bench then reads the signed phase of the IF outputs against the
port table: a cell that left the wrong sense reads a small phase error, and a
cell that kept it reads near 180 degrees and fails the phase_error rows. The
tests on ideal cells in ``tests/test_benches.py`` drive two passive tanks and
read the injection's sequence back, run an ideal quadrature source that leaves
the wrong sense and one that keeps it, and refuse a cell that was in the
port table's sense from the start; ``tests/test_lobench.py`` holds the start
check's limit just inside and just past on synthetic records.

Time step
---------

The plan lets these benches run at 20 ps because the trim takes out the
trapezoidal rule's frequency warp along with every other LO error. That holds
only while the step stays at 20 ps. Left to its truncation-error control,
ngspice rejected and shortened about a third of the 20 ps steps as the IF
envelope changed (99,530 steps accepted and 36,872 rejected in 1.34 us of a
conversion run at tt on 2026-12-20 09:19 UTC, where a held step takes
67,000). The warp is about 5 MHz at 20 ps and a quarter of that at 10 ps, so
the LO was frequency-modulated by the signal. In the first two-tone runs
the LO moved by 0.9 MHz on average and by 0.68 MHz between the halves of the
record, which put sidebands on the IM3 frequencies and read IIP3 10 dB too
low. ``benches/lo_bench.inc`` therefore loosens the truncation-error control
(``.option trtol=50``) so that the step stays at h, and the LO pull and drift
fall to tens of kHz.

We compared the figures at tt against finer steps. These runs were made on
the cell before its split drains and sense pairs, whose QVCO landed in either
rotation sense from run to run, and the senses differ in gain, so figures can
only be compared within one sense.

.. list-table:: Conversion bench at tt against the time step (runs of 2026-12-20, commit 1359810 with the changes named)
   :header-rows: 1

   * - Step
     - Mode (Q tank against I)
     - gain_i (dB)
     - Phase error from the mode's quadrature (deg)
     - LO pull by the RF (kHz)
     - Core-seconds
   * - 20 ps, step control on
     - +90
     - 17.35
     - 0.41
     - +270
     - 250 to 380 (eight runs at once)
   * - 20 ps, step held
     - +90
     - 17.45
     - 0.11
     - +32
     - 165
   * - 20 ps, step control on
     - -90
     - 14.67
     - 0.72
     - -120
     - 285 (five runs at once)
   * - 10 ps, step control on
     - -90
     - 15.24
     - 0.08
     - +51
     - 348
   * - 5 ps, step control on
     - -90
     - 15.30
     - 0.02
     - +16
     - 568

In the -90 mode the 10 ps and 5 ps runs agree within 0.06 dB and 0.06
degree, while 20 ps with the step control on reads 0.6 dB low and 0.7 degree
off. In the +90 mode, holding the step at 20 ps moves the gain by 0.1 dB and
the phase error from 0.41 to 0.11 degree. No held 20 ps run landed in the
-90 mode and no fine-step run in the +90 mode, so the held step is checked
against the finer steps only through the size of these shifts, which are far
inside what the gain and phase rows need.

.. list-table:: Two-tone bench at tt against the time step (same runs)
   :header-rows: 1

   * - Step
     - Mode
     - iip3_i (dBm)
     - IM3 (dBc)
     - LO drift between halves (kHz)
     - Core-seconds
   * - 20 ps, step control on
     - +90
     - -43.85
     - -12.3
     - 684
     - 300 to 400
   * - 20 ps, step held
     - +90
     - -33.63
     - -32.7
     - 63
     - 204
   * - 10 ps, step control on
     - -90
     - -33.32
     - -33.4
     - 53
     - 428
   * - 10 ps, step held
     - -90
     - -31.69
     - -36.6
     - 32
     - 422
   * - 5 ps, step control on
     - -90
     - -28.96
     - -42.1
     - 11
     - 737
   * - 5 ps, step held
     - -90
     - -28.93
     - -42.1
     - 11
     - 708
   * - 2.5 ps, step held
     - -90
     - -25.86
     - -48.3
     - 8
     - 1,279
   * - 20 ps, step held, Gear-2 in place of the trapezoidal rule
     - +90
     - -34.28
     - -31.4
     - 65
     - 192

The IM3 products have not converged with the step. In the -90 mode, with the
step held, they fall by about 6 dB each time the step halves, from -36.6 dBc
at 10 ps to -42.1 at 5 ps and -48.3 at 2.5 ps, and the LO's drift within the
record falls with them. The held 20 ps run, in the other mode, reads
-32.7 dBc, on the same trend, and Gear-2 at 20 ps reads as the trapezoidal
rule does. So most of what the 20 ps bench reads as IM3 is numerical, and its
IIP3 is a pessimistic bound, about 8 dB below the 2.5 ps run at tt. Where the cell's own IM3 lies we do
not know yet, except that it is below -48 dBc at -50 dBm per tone, which
puts IIP3 above -26 dBm at tt. The bench stays at 20 ps in CI because three
two-tone runs at 5 ps would cost about 2,100 core-seconds and at 2.5 ps about
3,800, more than CI's budget leaves (section Run cost), and the iip3 rows
stand open with this reason.

Figures at every corner
-----------------------

``doc/spec_table.rst`` gives every row at each corner, and
``doc/bench_figures.rst`` every figure of these benches at each corner and
mismatch sample, from the signoff run of CI on a clean clone that each names.

On the split-drain cell with its sense pairs, every corner and every mismatch
sample leaves its wrong-sense start and settles in the port table's sense, and
the phase error at the three corners is a fraction of a degree. The conversion
gain still misses its row at every corner (eggstack design notes, section
Conversion gain). In the mismatch samples the LO itself leaves quadrature by
several degrees in some samples (the Q tank against the I tank in the bench
figures), and the phase error follows; the accuracy under mismatch is open.
The two-tone bench prints no IIP3 at tt and slow: the RF pushes the LO by more
than its 100 kHz drift limit, so the post step refuses the record, and
judging that push as part of the figure is open (plan:check:im3_floor).

IIP3 against compression
------------------------

For a memoryless third-order nonlinearity the two-tone IIP3 lies 9.64 dB
above the single-tone P1dB. ``eggstack.lobench.iip3_proof`` holds the two
figures to that within 4 dB, because fifth-order terms and the clipping of
the IF loads move real circuits by a few dB either way, while a 10 dB slip,
or a fundamental and an IM3 product taken for each other, lies well outside.
On a synthetic memoryless cubic the whole chain (records, fits, IIP3 and
P1dB) gives 9.45 dB, within 0.3 dB of 9.64 (``tests/test_lobench.py``).

On the cell the comparison fails, as a listed miss in
``tests/test_after_signoff.py``. P1dB comes from the gain of single tones,
which the held step reads within 0.1 dB (section Time step), but the 20 ps
IIP3 is step-limited. At tt the signoff run of CI on a clean clone (2026-12-20
11:55 UTC, commit 6948151) reads IIP3 -33.6 dBm against
P1dB -32.3 dBm, so IIP3 - P1dB = -1.3 dB instead of 9.64. At slow it is
+2.1 dB and at fast -3.1 dB.

Run cost
--------

The benchmark runs of 2026-12-20 11:41 UTC (commit d0e7885 with the changes
of b9bfcf9) and 11:48 UTC (commit b9bfcf9) measured one signoff run of each
bench at tt with ``python3 -m eggstack.benchmark``, while one to six other
ngspice runs shared the machine's 8 cores. The single runs of section Time
step read 165 to 204 core-seconds for the same decks with eight to ten runs
sharing the machine. That machine read 87 core-seconds for a tuning run at tt
that read 25 to 29 in the benchmark run of 2026-12-20 05:05 UTC (Benches on
the schematic, section Run cost), so its figures are about three times those
of the earlier tables.

.. list-table:: Cost of one run of the LO benches at tt, 20 ps held (runs/benchmark.csv)
   :header-rows: 1

   * - Bench
     - Simulated time
     - Core-seconds per run
   * - conversion
     - about 1.35 us (trim 0.52 us, RF settling 0.1 us, record 0.67 us)
     - 156.8
   * - twotone
     - about 1.7 us (record 1 us)
     - 156.8
   * - compression
     - about 3.9 us (seven steps of 0.47 us)
     - 324.1

signoff's spec runs of these benches are 13 conversion runs (three corners
and ten samples), three two-tone runs and three compression runs, about
3,500 to 4,000 core-seconds on that machine, against the 1,500 the plan set for them.
With the match, tuning and start-up runs (about 1,300 core-seconds on that
machine) the spec runs come to about 5,300, against 2,500 for all spec
benches on the schematic. The plan's budget cannot be met at the present
forms on that machine, and the forms are already short: the conversion record
is two IF periods, the two-tone record the 1 us that the plan fixes, and the
compression steps 1.3 IF periods. The slow corner costs more, because its LO
settles for 0.6 to 0.9 us before the trim can start.
