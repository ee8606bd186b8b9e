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


def fragment_main(make, argv, default):
    """Command line of a document generator: make() returns the text, written to argv[0] or default."""
    from eggstack.errors import EggstackError

    out = Path(argv[0]) if argv else default
    try:
        text = make()
    except EggstackError as error:
        print(f"eggstack: {error}", file=sys.stderr)
        return 1
    write_atomic(out, text)
    print(text)
    return 0
