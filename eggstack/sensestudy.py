"""The sense pair's width against the rotation sense the cell settles in (make sense-study).

The start-point solver sizes the cell again with the design point's cores and each sense pair
width of the study, by its own rules for the pair's coupler, bias and lag. Each variant runs
benches/sense.sp at every corner, a wrong-sense start and a free run, and the rows go to
runs/sense_study.csv with the solver's least amplitude ratio beside them. doc/sense_study.rst
is written from the last run in that file.
"""

import csv
import datetime
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from eggstack import hand, lobench, qlmv, spice
from eggstack.benchmark import commit
from eggstack.design import load_qlmv, load_tank
from eggstack.errors import EggstackError
from eggstack.fileio import write_atomic
from eggstack.netlist import tank_netlist
from eggstack.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "l1_lowif.toml"
TANK = ROOT / "design" / "tank.toml"
BENCH = ROOT / "benches" / "sense.sp"
BUILD = ROOT / "build" / "sense_study"
RECORD = ROOT / "runs" / "sense_study.csv"
OUT = ROOT / "doc" / "sense_study.rst"
FIELDS = ["date", "commit", "corner", "core_w_um", "sense_w_um", "least_ratio", "start_q_phase_deg",
          "end_q_phase_deg", "sense", "core_seconds"]
FRACTIONS = (1 / 3, 1 / 2, 2 / 3, 5 / 6, 1.0)


def widths_around(design_w):
    """Fractions of the design point's sense width on the solver's finger grid."""
    return sorted({hand.FINGER_UM * max(1, round(design_w * fraction / hand.FINGER_UM)) for fraction in FRACTIONS})


def variant(spec, chars, tank, core_w, sense_w, folder):
    """The cell's netlists with sense_w um pairs beside core_w um cores, and the solver's least ratio by corner."""
    point = hand.solve(spec, chars, tank, widths=(core_w, sense_w))
    tt = chars["tt"]
    entries = hand.design_devices(spec, point, tt.mim_f_per_um2, tt.rppd_ohm_per_square)
    path = Path(folder) / "qlmv.toml"
    write_atomic(path, hand.design_text(spec, point, entries, TANK, SPEC))
    cell = load_qlmv(path)
    ratios = {}
    for row in point.predicted["senses"]:
        ratios[row["corner"]] = min(ratios.get(row["corner"], math.inf), row["ratio"])
    return [tank_netlist(cell.tank), qlmv.qlmv_netlist(cell, source=str(path))], ratios


def run_one(corner, cells, folder):
    result = qlmv.run_bench(BENCH, corner, folder, cells=cells)
    try:
        figures = lobench.sense(folder)
    except EggstackError as error:
        if "has not settled" not in error.cause:
            raise
        figures = {"start_q_phase_deg": math.nan, "end_q_phase_deg": math.nan, "sense": "unsettled"}
    return figures, result.seconds


def study(widths=None, build=BUILD):
    spec = load_spec(SPEC)
    tank = load_tank(TANK)
    corners = spice.corners(spec.limits_path)
    chars, point, _ = hand.characterise_and_solve(spec, corners, tank, build=Path(build) / "devices")
    core_w = point.sizes["core_w_um"]
    widths = widths or widths_around(point.sizes["sense_w_um"])
    jobs = []
    for width in widths:
        folder = Path(build) / f"sense_{width:g}"
        cells, ratios = variant(spec, chars, tank, core_w, width, folder)
        jobs += [(width, corner, cells, ratios[corner.name], folder / corner.name) for corner in corners]
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        futures = [(width, corner, ratio, pool.submit(run_one, corner, cells, folder))
                   for width, corner, cells, ratio, folder in jobs]
        results = [(width, corner.name, ratio, *future.result()) for width, corner, ratio, future in futures]
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    return record_rows(results, core_w, date, commit())


def record_rows(results, core_w, date, name):
    """Rows of runs/sense_study.csv from (width, corner, least ratio, figures, core-seconds) of each run."""
    return [{"date": date, "commit": name, "corner": corner, "core_w_um": f"{core_w:g}",
             "sense_w_um": f"{width:g}", "least_ratio": f"{ratio:.3f}",
             "start_q_phase_deg": f"{figures['start_q_phase_deg']:.1f}",
             "end_q_phase_deg": f"{figures['end_q_phase_deg']:.1f}", "sense": f"{figures['sense']}",
             "core_seconds": f"{seconds:.1f}"}
            for width, corner, ratio, figures, seconds in results]


def append(rows, record=RECORD):
    record = Path(record)
    new = not record.exists()
    record.parent.mkdir(parents=True, exist_ok=True)
    with open(record, "a", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        if new:
            writer.writeheader()
        writer.writerows(rows)


def last_run(record=RECORD):
    """The rows of the last run in the record, by its date and commit."""
    try:
        with open(record, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise EggstackError(record, f"cannot be read ({error.strerror}); run make sense-study first") from None
    for number, row in enumerate(rows, start=2):
        if set(row) != set(FIELDS) or any(value in (None, "") for value in row.values()):
            raise EggstackError(record, f"line {number} does not hold the fields {', '.join(FIELDS)}")
    if not rows:
        raise EggstackError(record, "holds no run")
    last = (rows[-1]["date"], rows[-1]["commit"])
    return [row for row in rows if (row["date"], row["commit"]) == last]


SENSE_NAMES = {"1": "port table's", "0": "wrong (kept)", "unsettled": "neither"}


def table(rows, corners):
    widths = sorted({float(row["sense_w_um"]) for row in rows})
    by = {(float(row["sense_w_um"]), row["corner"]): row for row in rows}
    first = rows[0]
    run = f"run of {first['date']} UTC, commit {first['commit']}"
    lines = ["Sense pair width and the settled sense",
             "--------------------------------------",
             "",
             f"Generated by ``python3 -m eggstack.sensestudy`` from ``runs/sense_study.csv`` ({run}); "
             "do not edit.",
             f"Each run starts in the wrong sense beside {first['core_w_um']} um cores and runs free; the cell "
             "shows the sense it settled in, and the solver's least ratio of the two senses' amplitudes at "
             "that corner stands in brackets.",
             "",
             f".. list-table:: Settled sense by sense pair width ({run})",
             "   :header-rows: 1",
             "",
             "   * - Sense pair (um)"]
    lines += [f"     - {corner}" for corner in corners]
    for width in widths:
        lines.append(f"   * - {width:g}")
        for corner in corners:
            row = by.get((width, corner))
            if row is None:
                lines.append("     - not run")
                continue
            if row["sense"] not in SENSE_NAMES:
                raise EggstackError(RECORD, f"the sense {row['sense']!r} at {corner}, {width:g} um is not one of "
                                            f"{', '.join(SENSE_NAMES)}")
            lines.append(f"     - {SENSE_NAMES[row['sense']]} ({float(row['least_ratio']):.2f})")
    return "\n".join(lines) + "\n"


def write_table(record=RECORD, out=OUT):
    corners = [corner.name for corner in spice.corners(spice.LIMITS)]
    write_atomic(out, table(last_run(record), corners))


def main(argv=None):
    """python3 -m eggstack.sensestudy [--widths 10,15,20] | --table."""
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        if argv == ["--table"]:
            write_table()
        else:
            widths = None
            if argv[:1] == ["--widths"] and len(argv) == 2:
                try:
                    widths = [float(value) for value in argv[1].split(",")]
                except ValueError:
                    raise EggstackError("--widths", f"{argv[1]!r} is not a list of widths in um") from None
            elif argv:
                print("usage: python3 -m eggstack.sensestudy [--widths 10,15,20] | --table", file=sys.stderr)
                return 2
            append(study(widths))
            write_table()
    except EggstackError as error:
        print(f"eggstack: {error}", file=sys.stderr)
        return 1
    print(OUT.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
