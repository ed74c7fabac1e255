"""Guard-ring deck: a closed n-tap ring on every deep n-well and a closed p-tap ring in every isolated p-well."""

import argparse
import sys

import klayout.db as db

DNWELL, NWELL, DIFF, TAP, POLY, LI = (64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20)
NSDM, PSDM = (93, 44), (94, 20)
GDS_HEADER = b"\x00\x06\x00\x02"


class CannotRun(Exception):
    pass


def load(path, top):
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise CannotRun(f"cannot open {path}: {error.strerror}")
    if header != GDS_HEADER:
        raise CannotRun(f"{path} is not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {error}")

    if top:
        if not layout.has_cell(top):
            raise CannotRun(f"{path} has no cell {top}")
        return layout, layout.cell(top)
    tops = layout.top_cells()
    if not tops:
        raise CannotRun(f"{path} has no top cell")
    if len(tops) > 1:
        raise CannotRun(f"{path} has {len(tops)} top cells, name one with --top")
    return layout, tops[0]


def shapes(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def encloses(ring, inner):
    """True when the merged ring has a hole and every inner polygon lies in one of its holes."""
    holes = ring.holes()
    return not holes.is_empty() and inner.not_inside(holes).is_empty()


def check(layout, cell):
    """The violations as (rule, box, text), and the number of wells judged."""
    layer = {spec: shapes(layout, cell, spec) for spec in (DNWELL, NWELL, DIFF, TAP, POLY, LI, NSDM, PSDM)}
    deep_wells = layer[DNWELL]
    ntap = layer[TAP] & layer[NSDM] & layer[NWELL]
    ptap = layer[TAP] & layer[PSDM]
    pwells = deep_wells - layer[NWELL]
    gates = layer[POLY] & layer[DIFF]
    li = layer[LI]
    violations = []

    # n-tap ring of each deep n-well
    for deep in deep_wells.each():
        area = db.Region(deep)
        ring = ntap.overlapping(area)
        inner = pwells.overlapping(area)
        if not encloses(ring, inner):
            violations.append(("dnw.ring", deep.bbox(), "deep n-well without a closed n-tap ring around its p-wells"))
        elif not encloses(ring & li, inner):
            violations.append(("dnw.ring.li", deep.bbox(), "n-tap ring of the deep n-well without a closed li strap"))

    # p-tap ring of each isolated p-well
    for well in pwells.each():
        area = db.Region(well)
        ring = ptap & area
        inner = gates.overlapping(area)
        if not encloses(ring, inner):
            violations.append(("pwell.ring", well.bbox(), "isolated p-well without a closed p-tap ring around its gates"))
        elif not encloses(ring & li, inner):
            violations.append(("pwell.ring.li", well.bbox(), "p-tap ring of the isolated p-well without a closed li strap"))

    return violations, deep_wells.count() + pwells.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only one)")
    parser.add_argument("--allow-empty", action="store_true", help="pass a layout with no deep n-well to judge")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.top)
        violations, judged = check(layout, cell)
        if not judged and not args.allow_empty:
            raise CannotRun(f"{cell.name} has no deep n-well or isolated p-well to judge")
    except CannotRun as error:
        print(f"guard_ring: cannot run: {error}", file=sys.stderr)
        return 2

    for rule, where, text in violations:
        print(f"{rule} {where.to_dtype(layout.dbu)} um: {text}")
    print(f"guard_ring: {len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
