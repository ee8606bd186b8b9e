import os
import sys
import tempfile
from pathlib import Path


def write_atomic(path, text):
    """Write text to path through a temporary file, so a failure leaves no half-written output."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        # mkstemp makes the file private; give it the mode an ordinary write would
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(temporary, 0o666 & ~umask)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def fragment_main(make, argv, default, options=None, program="eggstack"):
    """Command line of a document generator: make(**options) returns the text, written to argv[0] or default.

    options maps each '--name' the command takes to its default; make receives them as name=value.
    """
    from eggstack.errors import EggstackError

    argv = list(argv)
    options = dict(options or {})
    for option in options:
        if option in argv:
            at = argv.index(option)
            if at + 1 >= len(argv):
                print(f"{program}: {option} needs a value", file=sys.stderr)
                return 2
            options[option] = argv[at + 1]
            del argv[at:at + 2]
    out = Path(argv[0]) if argv else default
    try:
        text = make(**{option.lstrip("-"): value for option, value in options.items()})
    except EggstackError as error:
        print(f"eggstack: {error}", file=sys.stderr)
        return 1
    write_atomic(out, text)
    print(text)
    return 0
