Run cost and sign-off
=====================

Run cost
--------

The cost of each step is measured by ``python3 -m eggstack.benchmark``, which
runs the steps one after the other and reads the CPU time of each child process
and everything it waited for. Core-seconds do not move with other load on a
shared machine the way wall time does. Every run appends its rows, with the
date and commit, to ``runs/benchmark.csv``.

.. list-table:: Benchmark runs of 2026-12-20 05:05 UTC (commit 3b697e7 with the bench tests not yet committed) and 05:19 UTC (commit 3531af8), 8 cores
   :header-rows: 1

   * - Step
     - Core-seconds
     - Wall seconds
   * - pytest (whole suite, 444 tests)
     - 130.4
     - 108.8
   * - layout of the tank
     - 2.2
     - 2.2
   * - own extraction of the tank
     - 4.7
     - 4.4
   * - peak impedance of the extracted tank against the schematic
     - 3.9
     - 0.9
   * - ``eggstack hand specs/l1_lowif.toml`` (two characterisation passes)
     - 36.1
     - 12.5
   * - DC bench, tt
     - 1.9
     - 1.2
   * - match bench, tt / slow / fast
     - 2.0 / 2.1 / 2.0
     - 1.3 each
   * - tuning bench, lscale 1, tt / slow / fast
     - 28.6 / 25.1 / 27.0
     - 27.9 / 24.4 / 26.2
   * - start-up bench, tt / slow / fast
     - 63.2 / 53.2 / 66.7
     - 62.4 / 52.5 / 65.8
   * - ``signoff run signoff/qlmv.toml``, with its spec runs and faults
     - 453.8
     - 105.1

The full tank study is nine bench runs, 384 CPU seconds in the study run of
2026-12-20 that wrote the span table (QVCO tank, section Tank tuning span), and
is not part of CI,
nor is the study on the extracted netlist (about 7,000 CPU seconds) or the
tuning sweep of the whole cell (about 2,800 CPU seconds, Benches on the
schematic, section The tuning sweep). CI runs pytest, the layout, the
extraction, the impedance check and signoff, about 595 core-seconds by the
table, so about 5 minutes of work on a 2-core machine, with one to two more
minutes to set up the Python packages and the Debian packages. The run of
``.ci/run`` on a clean clone on 2026-12-20 (commit 5ff9044, 8 cores) took
3 min 40 s of wall time and 9 min 21 s of user time.

The conversion, two-tone and compression benches add 19 spec runs to the
signoff run, about 4,000 core-seconds as measured on the machine of the
session that built them (LO benches on the schematic, section Run cost).
That machine was about three times slower than the one of the table above:
it read 87 core-seconds for a tuning run at tt (a run of 2026-12-20 09:18
UTC, commit 1e81a02) and 521 s for pytest without the after-signoff checks
(10:37 UTC, commit 653283a). On it, CI's
whole work comes to about 6,300 core-seconds, which a 2-core machine of
that speed would finish in about 55 minutes, inside the hour but
well past the plan's allocation of 3,600 core-seconds for the benches on the
extracted cell. The run of ``.ci/run`` on a clean clone on 2026-12-20
(commit 6948151, 8 cores, same machine) took 18 min 31 s of wall time and
77 min 10 s of user time, about 4,700 core-seconds, less than that estimate.

The split-drain cell with its sense pairs has eight more transistor
instances, and its trimmed LO benches cost more. The run of ``.ci/run`` on a
clean clone with an empty HOME at commit 254f8d6 (2026-12-20, 8 cores, with
one single-threaded benchmark run beside it) took 29 min 42 s of wall time and
126 min 55 s of user and system time, about 7,600 core-seconds, so a 2-core
machine of that speed would need more than the hour. Cutting the spec runs to
fit the hour is the next step.
The benchmark rows of the changed benches are in ``runs/benchmark.csv``
(run of 2026-12-20 23:05 UTC, commit 6e71d31).

Sign-off
--------

``signoff run signoff/qlmv.toml`` lists two cells. The tank passes drc, lvs and
pex (``signoff run --only drc,lvs,pex,faults`` of 2026-12-20).

The whole cell ``qlmv`` has no layout yet, so it is listed with
``layout = ""`` and its schematic ``cells/qlmv.spice``. signoff then runs each row's bench on the
schematic at every corner, and at every lscale for the LO rows, and holds the
figures to the row as the item ROW/schematic. The row itself fails until the
cell has a layout and an extracted netlist, so every row stands open in
``signoff/pending`` with its figure on the schematic, and the verdict cannot
be SIGNOFF PASS until the layout exists.

signoff runs six benches of the whole cell. The match bench gives s11 and
the stretch row noise_figure, the tuning bench lo_low and lo_high, and the
start-up bench startup_time and startup_residual (Benches on the schematic).
The conversion bench gives supply_current, gain_i, gain_q and phase_error at
every corner and phase_error_mismatch in 10 mismatch samples at tt, the
two-tone bench iip3_i and iip3_q, and the compression bench the stretch row
p1db (LO benches on the schematic). ``doc/spec_table.rst`` holds every row at
each corner from the signoff run of CI on a clean clone (2026-12-20 23:19 UTC,
commit 254f8d6), and ``doc/bench_figures.rst`` every figure of its runs. The op
bench is listed too, but no row
uses it, so signoff does not run it. After signoff run, ``make test`` runs the
checks on its figures (``pytest -m after_signoff``): every LO row must have a
figure at every corner (the IIP3 rows are listed misses, because the two-tone
bench refuses its records), there must be ten distinct mismatch samples, every
phase figure must show the port table's rotation sense, and two listed misses
compare the IIP3 with P1dB + 9.64 dB and the gain with the start point.

Two planted faults are run. ``tests/faults/thin_gate_path.patch`` draws the
tank's varactor gate path as thin as the first layout did, and the faults
check requires ``make check-extracted`` to fail on it, which it did in the
``signoff run --only drc,lvs,pex,faults`` of 2026-12-20.
``tests/faults/ls_halved.patch`` halves the inductance of the LNA's
degeneration coils and requires spec:s11/schematic to fail. The match bench
keeps the worst S11 under -10 dB at every corner with the fault, as the start
point predicted, so the fault is a listed miss (Design review findings, D4),
and it stands under qlmv:faults:ls_halved in ``signoff/pending``. The fault ``tests/faults/mixer_pair.patch`` cuts the I mixer's switching
pair on the drain DPI to the minimum width, and ``tests/test_faults.py`` checks
that it applies and changes that pair alone. Its two [[fault]] entries, which
would require spec:gain_i/schematic and spec:phase_error/schematic to fail,
are not in ``signoff/qlmv.toml`` yet: gain_i fails at every corner without the
fault, so no item of it can go from pass to fail, and the entry could only be
missed. The patch waits under plan:fault:mixer_pair. The three other faults of
the plan test parts that are not built yet and stand in ``signoff/pending``.
