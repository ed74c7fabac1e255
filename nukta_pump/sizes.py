"""The chosen sizes of the pump, read by schematic and layout alike."""

import json
from pathlib import Path

from .files import read_toml

DEFAULT = Path(__file__).resolve().parent.parent / "sizes" / "pump.toml"

DEVICE = ["w", "l", "fingers"]
CLOCKGEN_CELLS = ["inverter", "nand2", "nand3", "plain", "phase_nand2", "phase_inverter", "pfet_nand2", "nfet_nand2",
                  "nfet_inverter", "feedback_inverter"]
MONITOR_TABLES = ["divider", "divider_pfet", "input", "replica", "load", "mirror", "hysteresis", "switch", "second_pfet", "second_nfet", "detector_pfet",
                  "detector_nfet", "clear", "inverter_nfet", "inverter_pfet", "driver_nfet", "driver_pfet"]
REQUIRED = {
    "core": ["branches"],
    "core.nfet": DEVICE,
    "core.pfet": DEVICE,
    "core.flying": ["unit", "units"],
    "core.boost": ["unit", "units"],
    "core.clamp": DEVICE + ["gating"],
    "core.startup": DEVICE,
    "output.mim": ["unit", "units"],
    "output.pfet": DEVICE,
    **{f"clockgen.{cell}.{kind}": DEVICE for cell in CLOCKGEN_CELLS for kind in ("nfet", "pfet")},
    **{f"monitor.{table}": DEVICE for table in MONITOR_TABLES},
    "monitor.limiter": DEVICE + ["replica"],
    "monitor.compensation": ["unit"],
    "monitor.load": DEVICE + ["replica"],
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


def read(path):
    return read_toml(path, SizesError)


def load(path=DEFAULT):
    return check(read(path))


def point(path):
    """A point of a study or sweep: the tables of its file laid over the chosen sizes."""
    return check(merged(read(DEFAULT), read(path)))


def merged(base, changes):
    """The base sizes with the tables of `changes` laid over them, neither changed."""
    result = {key: merged(value, {}) if isinstance(value, dict) else value for key, value in base.items()}
    for key, value in changes.items():
        if isinstance(value, dict) and isinstance(result.get(key), dict):
            result[key] = merged(result[key], value)
        else:
            result[key] = merged(value, {}) if isinstance(value, dict) else value
    return result


def tables(sizes, prefix=""):
    """(dotted name, values) of every table that holds values, in order."""
    values = {key: value for key, value in sizes.items() if not isinstance(value, dict)}
    if values and prefix:
        yield prefix, values
    for key, value in sizes.items():
        if isinstance(value, dict):
            yield from tables(value, f"{prefix}.{key}" if prefix else key)


def dump(sizes, path, note):
    """Writes the checked sizes as TOML, with a first comment line."""
    check(sizes)
    lines = [f"# {note}"]
    for dotted, values in tables(sizes):
        lines += ["", f"[{dotted}]"]
        lines += [f"{key} = {json.dumps(value)}" for key, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")
