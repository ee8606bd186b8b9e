import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eggstack.errors import EggstackError  # noqa: E402


def fails(call, path, *words):
    """Run call, which must raise an EggstackError naming path and holding every one of words."""
    with pytest.raises(EggstackError) as caught:
        call()
    message = str(caught.value)
    assert message.startswith(f"{path}: "), message
    for word in words:
        assert word in message, message
    return message


def with_values(tmp_path, changes, design=ROOT / "design" / "tank.toml"):
    """Copy of a design point with some keys set: {(table, key): value}."""
    lines = design.read_text().splitlines()
    for (table, key), value in changes.items():
        start = lines.index(f"[{table}]")
        for number in range(start + 1, len(lines)):
            if lines[number].split("=")[0].strip() == key:
                lines[number] = f"{key} = {value}"
                break
        else:
            raise AssertionError(f"[{table}] {key} not in the design point")
    path = tmp_path / design.name
    path.write_text("\n".join(lines) + "\n")
    return path
