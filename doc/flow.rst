Run cost and sign-off
=====================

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
of the span table (QVCO tank, section Tank tuning span), and is not part of CI,
nor is the study on the extracted netlist (about 7,000 CPU seconds). CI runs
pytest, the layout, the extraction, the impedance check and signoff, about 173
core-seconds, so about 1.5 minutes of work on a 2-core machine, with about one
more minute to set up the Python packages and the Debian packages.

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
