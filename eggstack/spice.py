"""Batch ngspice runs at the corners of the specification table.

Each run gets its own folder, a copy of the kit's .spiceinit (which loads the
PSP and resistor OSDI models) and one thread. The deck's figures are read from
lines of the form 'name = value'; a run that fails, or prints no figure that
the caller asked for, raises an error naming the deck and its log.
"""

import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from eggstack.design import read_toml
from eggstack.errors import EggstackError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "qlmv.limits.toml"
INDUCTOR_MODEL = ROOT / "models" / "inductor2.lib"

MOS_SECTION = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
PASSIVE_SECTION = {None: "typ", "typ": "typ", "wcs": "wcs", "bcs": "bcs"}

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EggstackError("PDK_ROOT", "the environment variable is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise EggstackError(kit, "the ihp-sg13g2 kit is not installed there")
    return kit


def corners(limits=LIMITS):
    data = read_toml(limits)
    table = data.get("corner")
    if not isinstance(table, list) or not table:
        raise EggstackError(limits, "no [[corner]] table")
    result = []
    for entry in table:
        try:
            process = entry["process"]
            result.append(Corner(
                name=entry["name"],
                process=process,
                vdd=float(entry["vdd"]),
                temp=float(entry["temp"]),
                res=PASSIVE_SECTION[entry.get("res")],
                cap=PASSIVE_SECTION[entry.get("cap")],
            ))
        except (KeyError, TypeError, ValueError) as error:
            raise EggstackError(limits, f"corner {entry.get('name', '?')} is incomplete or garbled ({error})") from None
        if process not in MOS_SECTION:
            raise EggstackError(limits, f"corner {entry['name']} has unknown process {process!r}")
    return result


def corner(name, limits=LIMITS):
    for entry in corners(limits):
        if entry.name == name:
            return entry
    raise EggstackError(limits, f"no corner named {name!r}")


def header(corner, include=(INDUCTOR_MODEL,), params=None):
    """Model lines for one corner, placed ahead of a deck's circuit."""
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    lines = [
        f".lib {models / 'cornerMOSlv.lib'} {MOS_SECTION[corner.process]}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
    ]
    lines += [f".include {Path(path).resolve()}" for path in include]
    lines.append(f".temp {corner.temp:g}")
    lines.append(f".param vdd={corner.vdd:g}")
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    kit = pdk_root()
    text = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    text += "\nset num_threads=1\n"
    (Path(folder) / ".spiceinit").write_text(text)


@dataclass
class Result:
    figures: dict
    log: str
    folder: Path
    seconds: float


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def _wait(process, timeout):
    """Wait for one child and return its own CPU seconds and exit code (None on time-out)."""
    deadline = time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return usage.ru_utime + usage.ru_stime, process.returncode
        if time.monotonic() > deadline:
            process.kill()
            process.wait()
            return 0.0, None
        time.sleep(0.05)


def run(deck, folder, name="run", expect=(), timeout=1800):
    """Run one deck text in folder and return its figures.

    The time-out is a guard against a hung process, not a bound on the work:
    decks bound their work by step counts.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    stdout_path = folder / f"{name}.out"
    try:
        with open(stdout_path, "w") as stream:
            process = subprocess.Popen(
                ["ngspice", "-b", deck_path.name],
                cwd=folder, env=environment, stdout=stream, stderr=subprocess.STDOUT, text=True,
            )
    except FileNotFoundError:
        raise EggstackError("ngspice", "not found on PATH") from None
    seconds, returncode = _wait(process, timeout)
    if returncode is None:
        raise EggstackError(deck_path, f"ngspice did not finish in {timeout} s (log {stdout_path})")
    log = stdout_path.read_text(errors="replace")
    stdout_path.replace(log_path)
    errors = [line for line in log.splitlines()
              if re.search(r"^\s*Error|error:|Fatal|could not find|no such|simulation\(s\) aborted|Unknown subckt|unknown subckt", line)
              and "warning" not in line.lower()]
    if returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit code {returncode}"
        raise EggstackError(deck_path, f"ngspice failed: {first} (log {log_path})")
    figures = parse_figures(log)
    missing = [key for key in expect if key not in figures]
    if missing:
        raise EggstackError(deck_path, f"no figure printed for {', '.join(missing)} (log {log_path})")
    return Result(figures=figures, log=log, folder=folder, seconds=seconds)


def compose(bench, corner, params=None, cells=(), include=(INDUCTOR_MODEL,)):
    """Deck text: the bench's title line, the model header, the cells, then the rest of the bench.

    An .include of a file beside the bench is copied in, because the run folder is elsewhere, and
    $ROOT names the project's root, as it does in signoff's runs.
    """
    bench = Path(bench)
    try:
        text = bench.read_text()
    except OSError as error:
        raise EggstackError(bench, f"cannot be read ({error.strerror})") from None
    title, _, body = text.partition("\n")
    if not title.strip() or title.startswith((".", "*")):
        raise EggstackError(bench, "the first line must be the deck's title")

    lines = []
    for line in body.replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and (bench.parent / words[1]).is_file():
            lines.append((bench.parent / words[1]).read_text().rstrip("\n"))
        else:
            lines.append(line)

    parts = [title, header(corner, include=include, params=params).rstrip("\n")]
    parts += [cell.rstrip("\n") for cell in cells]
    parts += lines
    return "\n".join(parts) + "\n"
