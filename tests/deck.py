import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE | re.MULTILINE)


def run_deck(deck, stand_in, folder, extra=()):
    """Runs a bench deck with a stand-in netlist included after its title line, and any extra lines after that.

    Returns whether the run failed, and the figures it printed as "name = number".
    """
    lines = (ROOT / deck).read_text().splitlines()
    text = "\n".join([lines[0], f".include {stand_in}", *extra, *lines[1:]]) + "\n"
    path = Path(folder) / "run.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    failed = result.returncode != 0 or bool(ERROR.search(result.stdout + result.stderr))
    return failed, figures
