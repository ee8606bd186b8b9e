"""Core-seconds of the CI steps and of one bench run.

Each step runs as a child process in turn; its cost is the CPU time of that
child and everything it waited for, read from the kernel's child usage, so it
does not move with other load on a shared machine the way wall time does. The
table is printed and appended to runs/benchmark.csv with the commit and date.
"""

import csv
import datetime
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

from eggstack.errors import EggstackError

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "runs" / "benchmark.csv"
FIELDS = ["date", "commit", "cores", "step", "core_seconds", "wall_seconds"]


def steps(python):
    return [
        ("pytest", [python, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-m", "not after_signoff"]),
        ("layout", [python, "-m", "eggstack.cli", "layout", "tank"]),
        ("extract", [python, "-m", "eggstack.extract", "tank"]),
        ("check-extracted", [python, "-m", "eggstack.study", "--impedance"]),
        ("tank bench, tt, lscale 1", [python, "-m", "eggstack.study", "--one", "tt", "1.0"]),
        ("hand", [python, "-m", "eggstack.cli", "hand", "specs/l1_lowif.toml", "--out", "build/hand/qlmv.toml",
                  "--tank", "build/hand/tank.toml"]),
        ("op bench, tt", ["signoff", "sim", "signoff/qlmv.toml", "op", "--schematic", "--corner", "tt"]),
    ] + [
        (f"{bench} bench, {corner}", ["signoff", "sim", "signoff/qlmv.toml", bench, "--schematic", "--corner", corner]
         + (["--at", "lscale=1.0"] if bench == "tuning" else []))
        for bench in ("match", "tuning", "startup") for corner in ("tt", "slow", "fast")
    ] + [
        (f"{bench} bench, {corner}", ["signoff", "sim", "signoff/qlmv.toml", bench, "--schematic", "--corner", corner,
                                      "--samples", "0"])
        for bench in ("conversion", "twotone", "compression") for corner in ("tt", "slow", "fast")
    ] + [
        ("signoff run", ["signoff", "run", "signoff/qlmv.toml"]),
    ]


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(name, command):
    before = children_seconds()
    started = time.monotonic()
    try:
        process = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise EggstackError(command[0], f"not found on PATH (benchmark step {name})") from None
    wall = time.monotonic() - started
    core = children_seconds() - before
    if process.returncode != 0 and not sim_ran_the_bench(command, process):
        raise EggstackError(command[0], f"benchmark step {name!r} failed with exit code {process.returncode}")
    return core, wall


def sim_ran_the_bench(command, process):
    """signoff sim exits 1 when a row is missed, and when the bench's post step refuses the record that the
    simulation wrote; the simulation ran to its end in both cases, so the step still measures the bench."""
    lines = process.stdout.strip().splitlines()
    return (command[:2] == ["signoff", "sim"] and process.returncode == 1 and bool(lines)
            and lines[-1].startswith("Not a sign-off.")
            and any(" missed " in line or "the post of bench" in line for line in lines))


def commit():
    process = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    if process.returncode != 0:
        raise EggstackError(ROOT, "not a git checkout, so the run cannot be named")
    return process.stdout.strip() + ("+changes" if dirty else "")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    chosen = set(argv)
    (ROOT / "build" / "hand").mkdir(parents=True, exist_ok=True)
    tank = ROOT / "build" / "hand" / "tank.toml"
    tank.write_text((ROOT / "design" / "tank.toml").read_text())
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    # each step's row is appended as soon as it is measured, so a step that fails keeps those before it
    count = 0
    try:
        name = commit()
        for step, command in steps(sys.executable):
            if chosen and step.split(",")[0] not in chosen and step not in chosen:
                continue
            core, wall = measure(step, command)
            append({"date": date, "commit": name, "cores": os.cpu_count(), "step": step,
                    "core_seconds": f"{core:.1f}", "wall_seconds": f"{wall:.1f}"})
            count += 1
            print(f"{step:28s} {core:9.1f} core-s {wall:8.1f} s wall", flush=True)
    except EggstackError as error:
        print(f"eggstack: {error}", file=sys.stderr)
        print(f"appended {count} rows to {RECORD.relative_to(ROOT)} before the failure", file=sys.stderr)
        return 1
    print(f"appended {count} rows to {RECORD.relative_to(ROOT)} (run {date}, commit {name})")
    return 0


def append(row, record=RECORD):
    record.parent.mkdir(exist_ok=True)
    new = not record.exists()
    with open(record, "a", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        if new:
            writer.writeheader()
        writer.writerow(row)


if __name__ == "__main__":
    sys.exit(main())
