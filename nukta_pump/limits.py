"""Rows of the specification and of the project's own configurations, as the code judges a bench's figures."""

import dataclasses
from pathlib import Path

from .files import read_toml

ROOT = Path(__file__).resolve().parents[1]


class LimitsError(ValueError):
    """A configuration that cannot be read, or a figure that a row needs and a run did not give."""


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    corners: tuple | None
    stretch: bool
    unit: str
    at: dict | None = None
    samples: int | None = None

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def bounds(self):
        parts = ([f"at least {self.low:g}"] if self.low is not None else []) + \
                ([f"at most {self.high:g}"] if self.high is not None else [])
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")


def read(path):
    return read_toml(path, LimitsError)


def rows(config="pump", root=ROOT):
    """Every [[spec]] row of signoff/CONFIG.toml and of the files it includes, locked rows first."""
    table = read(Path(root) / "signoff" / f"{config}.toml")
    included = table.get("include", [])
    specs = []
    for path in [included] if isinstance(included, str) else included:
        specs += read(Path(root) / path).get("spec", [])
    specs += table.get("spec", [])
    found = []
    for spec in specs:
        try:
            bench, figure = spec["figure"].split(".", 1)
            found.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"),
                             tuple(spec["corners"]) if "corners" in spec else None, spec.get("stretch", False),
                             spec.get("unit", ""), spec.get("at"), spec.get("samples")))
        except (KeyError, ValueError):
            raise LimitsError(f"signoff/{config}.toml: a row without a figure of the form BENCH.NAME: {spec}") from None
    return found


def bench_rows(bench, config="pump", root=ROOT):
    """The binding rows on the named bench's figures in one run, so neither stretch nor mismatch rows."""
    chosen = [row for row in rows(config, root) if row.bench == bench and not row.stretch and row.samples is None]
    if not chosen:
        raise LimitsError(f"signoff/{config}.toml has no binding row on bench {bench}")
    return chosen


def misses(chosen, figures, corner):
    """The rows that the figures of one run at `corner` miss, as text; none for a pass."""
    found = []
    for row in chosen:
        if row.corners is not None and corner not in row.corners:
            continue
        if row.figure not in figures:
            raise LimitsError(f"row {row.name} needs {row.bench}.{row.figure}, which the run did not give")
        value = figures[row.figure]
        if not row.holds(value):
            found.append(f"{row.name}: {row.figure} = {value:.4g}, not {row.bounds()}")
    return found
