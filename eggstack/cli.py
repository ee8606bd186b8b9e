"""Command line of eggstack: eggstack hand|size|verify|layout|extract|study|signoff|views."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from eggstack.errors import EggstackError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("tank",)

# steps of the plan that have no code yet, with their pending row
NOT_BUILT = {
    "size": "plan:step:size",
    "verify": "plan:step:verify",
    "views": "plan:step:views",
}


def kit_environment():
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["KLAYOUT_PATH"] = str(Path(environment["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")
    return environment


def run_tool(command, what):
    try:
        process = subprocess.run(command, cwd=ROOT, env=kit_environment())
    except FileNotFoundError:
        raise EggstackError(command[0], f"not found on PATH (needed for {what})") from None
    if process.returncode != 0:
        raise EggstackError(command[0], f"{what} failed with exit code {process.returncode}")


def layout(cell):
    from eggstack.design import load_tank

    design = ROOT / "design" / f"{cell}.toml"
    load_tank(design)
    script = ROOT / "layout" / f"{cell}.py"
    if not script.is_file():
        raise EggstackError(script, "layout script not found")
    out = ROOT / "build" / "gds" / f"{cell}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    run_tool(["klayout", "-zz", "-r", str(script), "-rd", f"design={design}", "-rd", f"out={out}"],
             f"layout of {cell}")
    if not out.is_file():
        raise EggstackError(out, f"the layout script {script} wrote no GDS")
    print(f"wrote {out.relative_to(ROOT)}")


def signoff():
    from eggstack.netlist import write_tank
    from eggstack.qlmv import write_qlmv

    write_tank(ROOT / "design" / "tank.toml", ROOT / "cells" / "tank.spice")
    write_qlmv(ROOT / "design" / "qlmv.toml", ROOT / "cells" / "qlmv.spice")
    for cell in CELLS:
        layout(cell)
        run_tool([sys.executable, "-m", "eggstack.extract", cell], f"extraction of {cell}")
    try:
        process = subprocess.run(["signoff", "run", "signoff/qlmv.toml"], cwd=ROOT, env=kit_environment())
    except FileNotFoundError:
        raise EggstackError("signoff", "not found on PATH") from None
    return process.returncode


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0] == "hand":
        from eggstack import hand
        return hand.main(argv[1:])
    parser = argparse.ArgumentParser(prog="eggstack", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("hand", help="start point of the QLMV cell from a specification file (eggstack hand -h)")
    for name in NOT_BUILT:
        commands.add_parser(name, help=f"not built yet ({NOT_BUILT[name]})")
    layout_parser = commands.add_parser("layout", help="build the GDS of a cell under build/gds")
    layout_parser.add_argument("cells", nargs="*", default=list(CELLS))
    extract_parser = commands.add_parser("extract", help="own extracted netlist of a cell under build/extract")
    extract_parser.add_argument("cells", nargs="*", default=list(CELLS))
    study_parser = commands.add_parser("study", help="tank tuning study at every corner and lscale")
    study_parser.add_argument("--extracted", action="store_true", help="on the own extracted netlist")
    commands.add_parser("signoff", help="build what sign-off reads, then run signoff and return its verdict")
    args = parser.parse_args(argv)

    try:
        if args.command in NOT_BUILT:
            print(f"eggstack: '{args.command}' is not built yet (signoff/pending: {NOT_BUILT[args.command]})",
                  file=sys.stderr)
            return 2
        if args.command == "layout":
            for cell in args.cells:
                if cell not in CELLS:
                    raise EggstackError(f"design/{cell}.toml", f"no layout script for cell {cell!r}")
                layout(cell)
            return 0
        if args.command == "extract":
            for cell in args.cells:
                run_tool([sys.executable, "-m", "eggstack.extract", cell], f"extraction of {cell}")
            return 0
        if args.command == "study":
            from eggstack import study
            return study.main(["--extracted"] if args.extracted else [])
        if args.command == "signoff":
            return signoff()
    except EggstackError as error:
        print(f"eggstack: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
