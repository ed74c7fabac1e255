"""The chosen sizes of the pump, read by schematic and layout alike."""

import tomllib
from pathlib import Path

DEFAULT = Path(__file__).resolve().parent.parent / "sizes" / "pump.toml"

REQUIRED = {
    "core": ["branches"],
    "core.nfet": ["w", "l", "fingers"],
    "core.pfet": ["w", "l", "fingers"],
    "core.flying": ["unit", "units"],
    "core.startup": ["w", "l", "fingers"],
    "output.mim": ["unit", "units"],
    "output.pfet": ["w", "l", "fingers"],
}


class SizesError(ValueError):
    pass


def section(sizes, dotted):
    table = sizes
    for key in dotted.split("."):
        if not isinstance(table, dict) or key not in table:
            raise SizesError(f"the sizes have no [{dotted}]")
        table = table[key]
    return table


def check(sizes):
    for dotted, keys in REQUIRED.items():
        table = section(sizes, dotted)
        missing = [key for key in keys if key not in table]
        if missing:
            raise SizesError(f"[{dotted}] lacks {', '.join(missing)}")
    return sizes


def load(path=DEFAULT):
    try:
        with open(path, "rb") as stream:
            return check(tomllib.load(stream))
    except OSError as error:
        raise SizesError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: {error}") from None


def dump(sizes, path, note):
    """Writes the sizes as TOML, with a first comment line."""
    lines = [f"# {note}"]
    for dotted in REQUIRED:
        table = section(sizes, dotted)
        lines += ["", f"[{dotted}]"]
        lines += [f"{key} = {value!r}" for key, value in table.items() if not isinstance(value, dict)]
    Path(path).write_text("\n".join(lines) + "\n")
