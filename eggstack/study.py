"""Tuning study of the tank alone, at every corner and lscale of the tuning rows.

Each run puts cells/tank.spice on the tuning bench, which steps VTUNE through
25 values in one transient and prints the LO frequency and amplitude of each
step. The runs share the cores, one thread each, each in its own folder under build/study/,
and the span table goes to doc/tank_span.rst. A step without
oscillation, or a log line that cannot be read, fails its run.
"""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from eggstack import spice
from eggstack.design import load_tank, read_toml
from eggstack.errors import EggstackError
from eggstack.fileio import write_atomic
from eggstack.netlist import tank_netlist

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DESIGN = ROOT / "design" / "tank.toml"
CELL = ROOT / "cells" / "tank.spice"
EXTRACTED = ROOT / "build" / "extract" / "tank.spice"
BUILD = ROOT / "build" / "study"
FRAGMENT = ROOT / "doc" / "tank_span.rst"
EXTRACTED_FRAGMENT = ROOT / "doc" / "tank_span_extracted.rst"
COMMAND = "python3 -m eggstack.study"

STEPS = 25
AMPLITUDE_MIN_V = 0.05
PERIODS_MIN = 8
CV_POINTS = 25
CV_RESOLUTION = 1e-4
CV_FOLD_LIMIT = 0.01
PARALLEL_RUNS = os.cpu_count() or 1

# peak impedance after extraction, against the schematic
IMPEDANCE_VTUNE = (0.0, 0.6, 1.2)
IMPEDANCE_KEEP = 0.8
SWEEP_MHZ = (800.0, 3200.0)

STEP_LINE = re.compile(r"^\s*(vtune|amp|periods|f_mhz|c_ff)_(\d+)\s*=(.*)$")
NO_OSCILLATION = re.compile(r"no oscillation at step (\d+)")


@dataclass(frozen=True)
class Step:
    vtune: float
    amplitude: float
    periods: int
    f_mhz: float


@dataclass(frozen=True)
class Tuning:
    steps: tuple
    f_low_mhz: float
    f_high_mhz: float
    seconds: float = 0.0
    a_peak_mv: tuple = ()


# deck composition

def relative(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT)
    except ValueError:
        return path


def tank_cell(design=DESIGN, cell=CELL):
    """The tank netlist, refused when it no longer matches the design file."""
    cell = Path(cell)
    try:
        text = cell.read_text()
    except OSError as error:
        raise EggstackError(cell, f"cannot be read ({error.strerror})") from None
    expected = tank_netlist(load_tank(design))

    def circuit(netlist):
        return [line for line in netlist.splitlines() if line.strip() and not line.startswith("*")]

    if circuit(text) != circuit(expected):
        raise EggstackError(cell, f"does not match {relative(design)}; run python3 -m eggstack.netlist")
    return text


def extracted_cell(path=None):
    """The own extracted netlist of the tank, which make extract writes."""
    path = Path(path or EXTRACTED)
    try:
        text = path.read_text()
    except OSError as error:
        raise EggstackError(path, f"cannot be read ({error.strerror}); run make extract first") from None
    if not re.search(r"^\.subckt\s+tank\s+TP\s+TN\s+AP\s+AN\s+VTUNE\s+VSS\s*$", text, re.M | re.I):
        raise EggstackError(path, "holds no subcircuit 'tank TP TN AP AN VTUNE VSS'")
    return text


def varactor_branch(cell_text, source=CELL):
    """The TP-side varactor branch of the tank, as the subcircuit varactor_branch TP VTUNE VSS."""
    devices = {}
    for line in cell_text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and "GP" in words[1:-1]:
            model = next((word for word in words[1:] if "=" not in word and word not in
                          ("TP", "GP", "VTUNE", "VSS")), None)
            devices.setdefault(model, []).append(line.strip())
    wanted = ("cap_cmim", "sg13_lv_pmos", "rppd")
    if sorted(devices) != sorted(wanted) or any(len(devices[model]) != 1 for model in wanted):
        raise EggstackError(source, f"the GP branch is not one {', one '.join(wanted)} (found {devices})")
    lines = [".subckt varactor_branch TP VTUNE VSS"]
    lines += [devices[model][0] for model in wanted]
    lines.append(".ends varactor_branch")
    return "\n".join(lines) + "\n"


# reading the logs

def step_values(text, source, names):
    """Per-step figures name_k = value of the given names, as {name: {k: value}}.

    A line that starts like a step figure but does not hold one number fails.
    """
    values = {name: {} for name in names}
    for number, line in enumerate(text.splitlines(), start=1):
        match = STEP_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(3))
        except ValueError:
            raise EggstackError(source, f"line {number} is garbled: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise EggstackError(source, f"line {number} is not a finite number: {line.strip()!r}")
        values[match.group(1)][int(match.group(2))] = value
    return values


def span(frequencies):
    """Least and greatest of a list of frequencies."""
    frequencies = list(frequencies)
    if not frequencies:
        raise ValueError("no frequencies")
    return min(frequencies), max(frequencies)


def tuning_result(text, source, steps=STEPS, amplitude_min=AMPLITUDE_MIN_V):
    """Steps, f_low_mhz and f_high_mhz from a tuning log; any step without oscillation fails."""
    silent = NO_OSCILLATION.search(text)
    if silent:
        raise EggstackError(source, f"no oscillation at step {silent.group(1)}")
    values = step_values(text, source, ("vtune", "amp", "periods", "f_mhz"))
    result = []
    for k in range(steps):
        missing = [name for name in values if k not in values[name]]
        if missing:
            raise EggstackError(source, f"step {k} printed no {', '.join(missing)}; no oscillation was measured")
        step = Step(values["vtune"][k], values["amp"][k], int(values["periods"][k]), values["f_mhz"][k])
        if step.amplitude < amplitude_min:
            raise EggstackError(source, f"no oscillation at step {k}: differential peak {step.amplitude:g} V "
                                        f"is below {amplitude_min:g} V")
        if step.periods < PERIODS_MIN:
            raise EggstackError(source, f"step {k} holds {step.periods} whole periods, fewer than {PERIODS_MIN}")
        if step.f_mhz <= 0:
            raise EggstackError(source, f"step {k} reads {step.f_mhz:g} MHz")
        result.append(step)
    extra = sorted(k for name in values for k in values[name] if k >= steps)
    if extra:
        raise EggstackError(source, f"step {extra[0]} is beyond the {steps} steps of the bench")
    low, high = span(step.f_mhz for step in result)
    return Tuning(steps=tuple(result), f_low_mhz=low, f_high_mhz=high)


def cv_curve(text, source, points=CV_POINTS):
    """(VTUNE, capacitance in fF) pairs from a C-V log."""
    values = step_values(text, source, ("vtune", "c_ff"))
    curve = []
    for k in range(points):
        if k not in values["vtune"] or k not in values["c_ff"]:
            raise EggstackError(source, f"point {k} printed no capacitance")
        curve.append((values["vtune"][k], values["c_ff"][k]))
    return curve


def falls(values, tolerance=CV_RESOLUTION):
    """Indices where a value lies more than tolerance (relative) below the greatest value before it."""
    result = []
    greatest = None
    for k, value in enumerate(values):
        if greatest is not None and value < greatest * (1 - tolerance):
            result.append(k)
        greatest = value if greatest is None else max(greatest, value)
    return result


def fold_back(values):
    """Largest fall below the greatest value so far, as a fraction of the whole swing."""
    values = list(values)
    swing = max(values) - min(values)
    if swing <= 0:
        raise ValueError("the values do not change")
    greatest = values[0]
    largest = 0.0
    for value in values:
        greatest = max(greatest, value)
        largest = max(largest, greatest - value)
    return largest / swing


def reversal(frequencies):
    """Largest rise of the frequency above its least value so far, as VTUNE rises."""
    least = None
    largest = 0.0
    for f in frequencies:
        if least is not None:
            largest = max(largest, f - least)
        least = f if least is None else min(least, f)
    return largest


# runs

def run_cv(corner, folder):
    cell = tank_cell()
    deck = spice.compose(BENCHES / "varactor_cv.sp", corner, cells=[varactor_branch(cell)], include=())
    result = spice.run(deck, folder, "varactor_cv")
    return cv_curve(result.log, f"{folder / 'varactor_cv.sp'} (log {folder / 'varactor_cv.log'})")


def run_lc(folder):
    deck = spice.compose(BENCHES / "lc_step.sp", spice.corner("tt"), include=())
    result = spice.run(deck, folder, "lc_step", expect=["f_exact_mhz", "f_mhz_0"])
    return result.figures["f_mhz_0"], result.figures["f_exact_mhz"]


def run_tuning(corner, lscale, folder, cell=None):
    cell = tank_cell() if cell is None else cell
    deck = spice.compose(BENCHES / "tank_tuning.sp", corner, params={"lscale": lscale}, cells=[cell])
    result = spice.run(deck, folder, "tuning", expect=["a_peak_first_mv", "a_peak_last_mv"])
    tuning = tuning_result(result.log, f"{folder / 'tuning.sp'} (log {folder / 'tuning.log'})")
    a_peak = (result.figures["a_peak_first_mv"], result.figures["a_peak_last_mv"])
    return Tuning(tuning.steps, tuning.f_low_mhz, tuning.f_high_mhz, result.seconds, a_peak)


def run_coil(folder, design=DESIGN):
    coil = load_tank(design).coil
    params = {"coil_w": f"{coil.w_um:g}u", "coil_s": f"{coil.s_um:g}u", "coil_d": f"{coil.d_um:g}u",
              "coil_turns": coil.turns, "lscale": 1}
    deck = spice.compose(BENCHES / "coil_q.sp", spice.corner("tt"), params=params)
    result = spice.run(deck, folder, "coil_q", expect=["coil_q", "coil_l_nh", "coil_r_ohm"])
    return result.figures


def tuning_rows(limits=spice.LIMITS):
    """Required low and high frequencies and the lscale values of the tuning rows."""
    data = read_toml(limits)
    rows = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    try:
        low = float(rows["lo_low"]["max"])
        high = float(rows["lo_high"]["min"])
        lscales = [float(value) for value in rows["lo_low"]["at"]["lscale"]]
    except (KeyError, TypeError, ValueError) as error:
        raise EggstackError(limits, f"the lo_low and lo_high rows are incomplete ({error})") from None
    return low, high, lscales


def folder_name(corner, lscale):
    return f"{corner}_lscale{lscale:g}"


# peak impedance

@dataclass(frozen=True)
class Impedance:
    corner: str
    vtune: float
    schematic_ohm: float
    extracted_ohm: float
    schematic_mhz: float
    extracted_mhz: float

    @property
    def ratio(self):
        return self.extracted_ohm / self.schematic_ohm


def run_impedance(corner, vtune, cell, folder):
    """Peak differential impedance (ohm) and its frequency (MHz) of one tank netlist."""
    deck = spice.compose(BENCHES / "tank_impedance.sp", corner, params={"vtune": vtune, "lscale": 1}, cells=[cell])
    result = spice.run(deck, folder, "impedance", expect=["zmax_ohm", "fres_mhz"])
    ohms, mhz = result.figures["zmax_ohm"], result.figures["fres_mhz"]
    if not (ohms > 0 and SWEEP_MHZ[0] < mhz < SWEEP_MHZ[1]):
        raise EggstackError(folder / "impedance.sp", f"no resonance inside {SWEEP_MHZ[0]:g} to {SWEEP_MHZ[1]:g} MHz "
                                                     f"(peak {ohms:g} ohm at {mhz:g} MHz)")
    return ohms, mhz


def impedance_rows(corners, vtunes=IMPEDANCE_VTUNE, build=BUILD / "impedance"):
    cells = {"schematic": tank_cell(), "extracted": extracted_cell()}
    jobs = {}
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        for corner in corners:
            for vtune in vtunes:
                for name, cell in cells.items():
                    folder = build / f"{corner.name}_vtune{vtune:g}_{name}"
                    jobs[corner.name, vtune, name] = pool.submit(run_impedance, corner, vtune, cell, folder)
        values = {key: job.result() for key, job in jobs.items()}
    return [Impedance(corner.name, vtune, *(values[corner.name, vtune, "schematic"][0],
                                            values[corner.name, vtune, "extracted"][0],
                                            values[corner.name, vtune, "schematic"][1],
                                            values[corner.name, vtune, "extracted"][1]))
            for corner in corners for vtune in vtunes]


def least_ratio(rows):
    if not rows:
        raise ValueError("no impedance rows")
    return min(rows, key=lambda row: row.ratio)


def judge_impedance(rows, keep=IMPEDANCE_KEEP):
    """Raise when the extracted tank keeps less than keep of the schematic's peak impedance anywhere."""
    low = [row for row in rows if row.ratio < keep]
    if low:
        where = ", ".join(f"{row.corner} VTUNE {row.vtune:g} V ({row.ratio:.3f})" for row in low)
        raise EggstackError(relative(EXTRACTED), f"keeps less than {keep:g} of the schematic's peak impedance "
                                                 f"at {where}")


def impedance_table(rows):
    header = ("Corner", "VTUNE (V)", "Schematic (ohm)", "at (MHz)", "Extracted (ohm)", "at (MHz)", "Ratio")
    body = [(row.corner, f"{row.vtune:.1f}", f"{row.schematic_ohm:.0f}", f"{row.schematic_mhz:.0f}",
             f"{row.extracted_ohm:.0f}", f"{row.extracted_mhz:.0f}", f"{row.ratio:.3f}") for row in rows]
    return simple_table(header, body)


# report

def print_tuning(name, tuning):
    print(f"# {name}: {tuning.seconds:.1f} CPU s")
    print(f"f_low_mhz = {tuning.f_low_mhz:.2f}")
    print(f"f_high_mhz = {tuning.f_high_mhz:.2f}")
    for k, step in enumerate(tuning.steps):
        print(f"f_mhz_{k} = {step.f_mhz:.2f}")
    if tuning.a_peak_mv:
        print(f"a_peak_first_mv = {tuning.a_peak_mv[0]:.1f}")
        print(f"a_peak_last_mv = {tuning.a_peak_mv[1]:.1f}")


def simple_table(header, rows):
    """An RST simple table of text cells."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(title.ljust(width) for title, width in zip(header, widths)), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join(line.rstrip() for line in lines)


def table(results, low, high):
    header = ("Corner", "lscale", "f_low (MHz)", "f_high (MHz)", "Low end", "High end",
              "Rise (MHz)", "Least peak (V)", "A-node LO (mV)", "CPU (s)")
    rows = []
    for (corner, lscale), tuning in results.items():
        rows.append((corner, f"{lscale:.1f}", f"{tuning.f_low_mhz:.1f}", f"{tuning.f_high_mhz:.1f}",
                     "met" if tuning.f_low_mhz <= low else "missed",
                     "met" if tuning.f_high_mhz >= high else "missed",
                     f"{reversal(step.f_mhz for step in tuning.steps):.2f}",
                     f"{min(step.amplitude for step in tuning.steps):.3f}",
                     f"{max(tuning.a_peak_mv):.0f}" if tuning.a_peak_mv else "",
                     f"{tuning.seconds:.0f}"))
    return simple_table(header, rows)


def run_name():
    import datetime

    from eggstack.benchmark import commit

    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"run of {date}, commit {commit()}"


def fragment(results, coil, low, high, run="this run", extracted=False):
    tank = load_tank(DESIGN)
    title = "Tank tuning span after extraction" if extracted else "Tank tuning span"
    netlist = "the own extracted netlist ``build/extract/tank.spice``" if extracted else "``cells/tank.spice``"
    option = " --extracted" if extracted else ""
    covered = all(t.f_low_mhz <= low and t.f_high_mhz >= high for t in results.values())
    seconds = [tuning.seconds for tuning in results.values()]
    lines = [
        f".. Generated by {COMMAND}{option} from design/tank.toml; rerun the command instead of editing.",
        "",
        title,
        "-" * len(title),
        "",
        f"The table was made by ``{COMMAND}{option}`` ({run}). Each row is one run of the tuning bench",
        f"(``benches/tank_tuning.sp``) on the tank of {netlist}, with every inductance",
        f"scaled by lscale. The rows lo_low and lo_high require the lowest frequency at or below",
        f"{low:.2f} MHz and the highest at or above {high:.2f} MHz.",
        "",
        table(results, low, high),
        "",
        "Rise is the largest amount by which the frequency climbs back while VTUNE rises. Least",
        "peak is the smallest differential LO amplitude of the 25 steps, and A-node LO the larger",
        "differential peak left on AP and AN at the first and the last step.",
        "",
        f"The tank alone {'covers' if covered else 'does not cover'} the band at every corner and lscale.",
        f"One bench run took {min(seconds):.0f} to {max(seconds):.0f} CPU seconds.",
        "",
        f"The coil (inductor2, w {tank.coil.w_um:g} um, s {tank.coil.s_um:g} um, d {tank.coil.d_um:g} um,",
        f"{tank.coil.turns} turns) has L = {coil['coil_l_nh']:.2f} nH, R = {coil['coil_r_ohm']:.2f} ohm",
        f"and Q = {coil['coil_q']:.1f} at 1572 MHz, from an .ac run of the coil model with its far end",
        "and substrate grounded.",
        "",
    ]
    return "\n".join(lines)


def run_all(corners, lscales, build=BUILD, cell=None, suffix=""):
    cell = tank_cell() if cell is None else cell
    jobs = {}
    failures = []
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        coil_job = pool.submit(run_coil, build / "coil")
        for corner in corners:
            for lscale in lscales:
                folder = build / (folder_name(corner.name, lscale) + suffix)
                jobs[(corner.name, lscale)] = pool.submit(run_tuning, corner, lscale, folder, cell)
        results = {}
        for key, job in jobs.items():
            try:
                results[key] = job.result()
            except EggstackError as error:
                failures.append(f"{key[0]} lscale {key[1]:g}: {error}")
        try:
            coil = coil_job.result()
        except EggstackError as error:
            failures.append(f"coil Q: {error}")
            coil = None
    return results, coil, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eggstack.study", description=__doc__.splitlines()[0])
    parser.add_argument("--one", nargs=2, metavar=("CORNER", "LSCALE"),
                        help="run the tuning bench once and print its figures")
    parser.add_argument("--impedance", action="store_true",
                        help="compare the peak impedance of the extracted tank with the schematic's")
    parser.add_argument("--extracted", action="store_true",
                        help=f"put the own extracted netlist {relative(EXTRACTED)} on the bench")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        if args.impedance:
            rows = impedance_rows(spice.corners())
            print(impedance_table(rows))
            worst = least_ratio(rows)
            print(f"least ratio {worst.ratio:.3f} at {worst.corner} VTUNE {worst.vtune:g} V, "
                  f"limit {IMPEDANCE_KEEP:g}")
            judge_impedance(rows)
            return 0
        low, high, lscales = tuning_rows()
        if args.one:
            corner = spice.corner(args.one[0])
            try:
                lscale = float(args.one[1])
            except ValueError:
                raise EggstackError("--one", f"lscale {args.one[1]!r} is not a number") from None
            cell, label = None, ""
            if args.extracted:
                cell, label = extracted_cell(), "_extracted"
            tuning = run_tuning(corner, lscale, BUILD / (folder_name(corner.name, lscale) + label), cell)
            print_tuning(f"{corner.name} lscale {lscale:g}{label.replace('_', ' ')}", tuning)
            return 0

        corners = spice.corners()
        cell, suffix, output = None, "", FRAGMENT
        if args.extracted:
            cell, suffix, output = extracted_cell(), "_extracted", EXTRACTED_FRAGMENT
        results, coil, failures = run_all(corners, lscales, cell=cell, suffix=suffix)
    except EggstackError as error:
        print(f"eggstack study: {error}", file=sys.stderr)
        return 1

    for (corner, lscale), tuning in results.items():
        print_tuning(f"{corner} lscale {lscale:g}", tuning)
    if failures:
        for failure in failures:
            print(f"eggstack study: {failure}", file=sys.stderr)
        print(f"eggstack study: {len(failures)} run(s) failed; {relative(output)} was not written",
              file=sys.stderr)
        return 1

    print()
    print(table(results, low, high))
    print(f"coil_q = {coil['coil_q']:.2f}")
    print(f"coil_l_nh = {coil['coil_l_nh']:.3f}")
    write_atomic(output, fragment(results, coil, low, high, run=run_name(), extracted=args.extracted))
    print(f"wrote {relative(output)}")
    missed = [key for key, t in results.items() if t.f_low_mhz > low or t.f_high_mhz < high]
    if missed:
        names = ", ".join(f"{corner} lscale {lscale:g}" for corner, lscale in missed)
        print(f"eggstack study: the tank misses the band at {names}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
