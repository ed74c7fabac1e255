"""One ngspice run of a bench deck at one corner, in a folder of its own and on one thread."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .files import read_toml

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pump.limits.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b.*$", re.IGNORECASE | re.MULTILINE)
ASSIGNMENT = r"(?<![\w.])({name})(\s*=\s*)(\{{[^}}]*\}}|\S+)"
PASSIVES = {None: "nom", "low": "low", "high": "high"}
RESCAP = {None: "typical", "low": "low", "high": "high"}


class RunError(RuntimeError):
    """A run that gave no trustworthy figures."""


SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def corners(limits=LIMITS):
    table = read_toml(limits, RunError)
    if not isinstance(table.get("corner"), list):
        raise RunError(f"{limits} names no corner")
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner, seed=1, mismatch=False):
    """Model and corner lines for the kit's combined library, as signoff writes them; device mismatch on if asked."""
    process, res, cap = corner["process"], corner.get("res"), corner.get("cap")
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{PASSIVES[res]}.spice",
             f"continuous/parameters_cap_{PASSIVES[cap]}.spice"]
    files += [f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice",
              f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}__lin.spice"]
    lines = [f"* run at {corner['name']}"]
    lines += [f".param {name}={value}" for name, value in (("MC_MM_SWITCH", int(mismatch)), ("MC_PR_SWITCH", 0),
                                                            ("corner_factor", 1), ("process_mc_factor", 1),
                                                            ("mismatch_factor", 1))]
    lines += [f".include {MODELS / name}" for name in files]
    lines += [f".option seed={seed}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return lines


def parse(text, expected):
    """The figures printed as "name = number"; every expected one must be there and finite."""
    error = ERROR.search(text)
    if error:
        raise RunError(f"ngspice: {error.group(0).strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in expected:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"figure {match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in expected if name not in figures]
    if missing:
        raise RunError(f"no value printed for {', '.join(missing)}")
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise RunError(f"{', '.join(bad)} is not finite")
    return figures


def value_text(value):
    return value if isinstance(value, str) else format(value, ".12g")


def override(texts, params):
    """The texts with each parameter's own .param value replaced; a parameter that none of them declares is refused.

    The value is replaced where it is declared, so that parameters defined from it follow.
    """
    texts = list(texts)
    for name, value in (params or {}).items():
        pattern = re.compile(ASSIGNMENT.format(name=re.escape(name)))
        found = False
        for index, text in enumerate(texts):
            lines = text.splitlines()
            for number, line in enumerate(lines):
                if line.lstrip().lower().startswith(".param") and pattern.search(line):
                    lines[number] = pattern.sub(lambda match: match.group(1) + match.group(2) + value_text(value), line)
                    found = True
            texts[index] = "\n".join(lines) + "\n"
        if not found:
            raise RunError(f"the deck declares no parameter {name}")
    return texts


def run(netlist, bench, corner, folder, expected, params=None, seed=1, mismatch=False, ngspice="ngspice"):
    """Runs the bench deck on the netlist at the corner in `folder`; the expected figures as a dict.

    `netlist` is the text of the subcircuits, or a path to read it from.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if isinstance(netlist, Path):
            netlist = netlist.read_text()
        title, *body = Path(bench).read_text().splitlines()
    except OSError as error:
        raise RunError(f"cannot read {error.filename}: {error.strerror}") from None
    deck = "\n".join([title, *header(corner, seed, mismatch), ".include netlist.spice", *body]) + "\n"
    deck, netlist = override([deck, netlist], params)
    (folder / "netlist.spice").write_text(netlist)
    (folder / "run.sp").write_text(deck)

    # start from signoff's own settings, since the extracted driver ran differently at ff_hot without them; this
    # ngspice is built with OpenMP and takes two threads unless told
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    if shutil.which(ngspice) is None:
        raise RunError(f"{ngspice} is not on PATH")
    done = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    (folder / "run.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        first = ERROR.search(done.stdout + done.stderr)
        said = f" after {first.group(0).strip()!r}" if first else ""
        raise RunError(f"ngspice exited with {done.returncode}{said}; see {folder / 'run.out'}")
    return parse(done.stdout + done.stderr, expected)
