"""Capacitance of the MIM devices alone in an extracted netlist, against the drawn-area hand figure.

Magic's extraction with the kit's technology adds the met4-to-met3 overlap between the two plates over the whole
capm area, where capm shields met4 from met3. This check sums the cap_mim_m3_1 devices with the kit's typical
model (2 fF/um2 over W + dW by L + dW, dW = 0.15 um) and leaves the wiring capacitance out.
"""

import argparse
import re
import sys
from pathlib import Path

MODEL = "sky130_fd_pr__cap_mim_m3_1"
AREA_CAP = 2.0e-3             # pF/um2, typical
WIDTH_OFFSET = 0.15           # um, typical


class CheckError(Exception):
    pass


def devices(text, cell):
    """(w, l) in um of every MIM device in the subcircuit `cell`."""
    found, inside, closed = [], False, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            closed = closed or inside
            inside = False
            continue
        if inside and MODEL in words:
            values = dict(re.findall(r"\b([wl])=(\S+)", line.lower()))
            try:
                found.append((float(values["w"]), float(values["l"])))
            except (KeyError, ValueError):
                raise CheckError(f"line {number}: cannot read the size of {line.strip()!r}") from None
    if not closed:
        raise CheckError(f"no complete subcircuit {cell}")
    if not found:
        raise CheckError(f"subcircuit {cell} holds no {MODEL}")
    return found


def capacitance_pf(sizes):
    return sum(AREA_CAP * (w + WIDTH_OFFSET) * (l + WIDTH_OFFSET) for w, l in sizes)


def judge(netlist, cell, hand_pf, limit_pct):
    """The devices' capacitance, its error against the hand figure in %, and whether it lies within the limit."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {netlist}: {error.strerror}") from None
    total = capacitance_pf(devices(text, cell))
    error = 100 * (total - hand_pf) / hand_pf
    return total, error, abs(error) <= limit_pct


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("--hand-pf", type=float, required=True, help="drawn capm area times 2 fF/um2, in pF")
    parser.add_argument("--limit-pct", type=float, default=2.0)
    args = parser.parse_args(argv)
    try:
        total, error, within = judge(args.netlist, args.cell, args.hand_pf, args.limit_pct)
    except CheckError as problem:
        print(f"mim_devices: cannot run: {problem}", file=sys.stderr)
        return 2
    print(f"{args.cell}: devices {total:.4g} pF, hand {args.hand_pf:.4g} pF, error {error:+.3f} % "
          f"(limit {args.limit_pct:g} %): {'met' if within else 'missed'}")
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
