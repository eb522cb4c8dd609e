#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

import klayout.db as db

# IHP SG13G2 GDS LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

GDS_HEADER = b"\x00\x06\x00\x02"  # HEADER record, the first record of every GDS stream

NMOS_REASON = "not inside a closed p+ substrate ring that holds no n-well"
PMOS_REASON = "not inside a closed n-well tie ring that holds no nmos gate"
FAR_REASON = "{area:.4f} um2 more than {limit:.3f} um from a tie of its ring"

RULES = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "lib", "rules.tcl"))
LATCHUP_VALUE = re.compile(r"\s*\{\s*([1-9][0-9]*)\s+[\w.]+\s*\}\s*")  # nm, rule name


class ReadError(Exception):
    pass


# RULES
def latchup_distance(path, name):
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise ReadError(f"cannot read rules file {path}: {error.strerror}") from error

    entries = re.findall(rf"^[ \t]*{name}\b(.*)$", text, re.MULTILINE)
    if len(entries) != 1:
        raise ReadError(f"expected one {name} entry in {path}, found {len(entries)}")
    value = LATCHUP_VALUE.fullmatch(entries[0])
    if value is None:
        raise ReadError(f"cannot parse {name} entry in {path}: {name}{entries[0]}")
    return int(value.group(1))


# LAYOUT INPUT
def load_layout(path):
    if not os.path.isfile(path):
        raise ReadError(f"no such file: {path}")
    with open(path, "rb") as stream:
        header = stream.read(len(GDS_HEADER))
    if header != GDS_HEADER:
        raise ReadError(f"not a GDS stream: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise ReadError(f"cannot read GDS {path}: {error}") from error
    return layout


def pick_cell(layout, path, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise ReadError(f"no cell {name} in {path}")
        return cell

    tops = list(layout.top_cells())
    if not tops:
        raise ReadError(f"no cells in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise ReadError(f"several top cells in {path} ({names}), choose one with --cell")
    return tops[0]


def flat_region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# RINGS
def side_bands(ring, hole):
    inner = hole.bbox()
    outer = ring.bbox()
    return [
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
        db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        db.Box(inner.left, inner.top, inner.right, outer.top),
    ]


def contacted(ring, hole, contacts):
    # Require a Cont wholly on the ring along each of the four sides of the hole,
    # between its corners, because a loop of bare or partly contacted diffusion is no tie ring.
    ring_region = db.Region(ring)
    rim = db.Region(hole).sized(1)
    ring_contacts = contacts.inside(ring_region)
    for band in side_bands(ring, hole):
        strip = (ring_region & db.Region(band)).interacting(rim)
        if ring_contacts.overlapping(strip).is_empty():
            return False
    return True


def closed_rings(ties, contacts):
    holes = []
    for ring in ties.each():
        for n in range(ring.holes()):
            hole = db.Polygon(list(ring.each_point_hole(n)))
            if contacted(ring, hole, contacts):
                holes.append(db.Region(hole))
    return holes


def enclosed(gate, holes):
    gate_region = db.Region(gate)
    return any((gate_region - hole).is_empty() for hole in holes)


def position(shape, dbu):
    box = shape.bbox()
    return ((box.left + box.right) * dbu / 2, (box.bottom + box.top) * dbu / 2)


# LATCH-UP REACH
def disc(radius):
    # Corners are rounded towards the centre, so the polygon stays inside the circle. The reach is
    # exact along the axes and less than three database units short elsewhere, which can only add failures.
    quarter = math.ceil(math.pi / 4 / math.acos(1 - 1 / radius))
    corners = []
    for step in range(quarter):
        angle = math.pi / 2 * step / quarter
        corners.append((int(radius * math.cos(angle)), int(radius * math.sin(angle))))

    points = []
    for _ in range(4):
        points += [db.Point(x, y) for x, y in corners]
        corners = [(-y, x) for x, y in corners]
    return db.Polygon(points)


def reach(ties, radius):
    pieces = ties.decompose_convex_to_region()
    # Without this, minkowski_sum merges the pieces back into rings with holes first,
    # which gives the same result more than ten times slower.
    pieces.merged_semantics = False
    grown = pieces.minkowski_sum(disc(radius))
    grown.merge()
    return grown


# CHECK
def check(layout, cell, substrate, well):
    activ = flat_region(layout, cell, ACTIV)
    poly = flat_region(layout, cell, GATPOLY)
    contacts = flat_region(layout, cell, CONT)
    psd = flat_region(layout, cell, PSD)
    nwell = flat_region(layout, cell, NWELL)

    gates = activ & poly
    pmos = gates.inside(nwell)
    nmos = gates.not_inside(nwell)

    # Poly over a ring cuts it, because the implant is blocked under the gate.
    p_ties = (activ & psd) - nwell - poly
    n_ties = (activ & nwell) - psd - poly

    p_holes = [hole for hole in closed_rings(p_ties, contacts) if (nwell & hole).is_empty()]
    n_holes = [hole for hole in closed_rings(n_ties, contacts) if nmos.overlapping(hole).is_empty()]

    n_actives = (activ - nwell - psd).interacting(nmos)
    p_actives = (activ & psd & nwell).interacting(pmos)

    area_unit = layout.dbu * layout.dbu

    failures = []
    for kind, gates, holes, reason, actives, ties, distance in (
        ("nmos", nmos, p_holes, NMOS_REASON, n_actives, p_ties, substrate),
        ("pmos", pmos, n_holes, PMOS_REASON, p_actives, n_ties, well),
    ):
        radius = math.floor(distance / 1000 / layout.dbu + 1e-9)
        limit = radius * layout.dbu
        unenclosed = db.Region()
        for gate in gates.each():
            if not enclosed(gate, holes):
                failures.append((kind, "gate", position(gate, layout.dbu), reason))
                unenclosed.insert(gate)

        # The kit's LU.b check flags only N+ active shapes that do not touch the grown ptap region,
        # so a shape that is partly out of reach passes there. Here the part left over after
        # subtracting the grown ties is reported. Ties are grown once for the whole cell rather than
        # ring by ring: an active is measured only when its gates sit in a closed ring, and every tie
        # outside that ring is farther away than the ring itself.
        far = actives.not_interacting(unenclosed) - reach(ties, radius)
        for piece in far.each():
            far_reason = FAR_REASON.format(area=piece.area() * area_unit, limit=limit)
            failures.append((kind, "active", position(piece, layout.dbu), far_reason))
    failures.sort()
    return nmos.count(), pmos.count(), failures


def main():
    parser = argparse.ArgumentParser(
        description="Check that every MOS gate sits in its own closed guard ring, within latch-up distance of its ties."
    )
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="top cell to check (default: the single top cell)")
    parser.add_argument(
        "--rules", default=RULES, help=f"rules file with the latchup_substrate and latchup_tie entries (default: {RULES})"
    )
    args = parser.parse_args()

    try:
        substrate = latchup_distance(args.rules, "latchup_substrate")
        well = latchup_distance(args.rules, "latchup_tie")
        layout = load_layout(args.gds)
        cell = pick_cell(layout, args.gds, args.cell)
        nmos_count, pmos_count, failures = check(layout, cell, substrate, well)
    except ReadError as error:
        print(f"guard_check: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"guard_check: check did not run on {args.gds}: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    if nmos_count + pmos_count == 0:
        print(f"guard_check: no MOS gates (GatPoly over Activ) in cell {cell.name} of {args.gds}", file=sys.stderr)
        return 2

    for kind, part, (x, y), reason in failures:
        print(f"FAIL {kind} {part} at ({x:.3f}, {y:.3f}): {reason}")
    print(f"guard_check {cell.name}: {nmos_count} nmos, {pmos_count} pmos gates, {len(failures)} failures")
    print("FAIL" if failures else "PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
