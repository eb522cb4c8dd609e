#!/usr/bin/env python3
import argparse
import os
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


class ReadError(Exception):
    pass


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


def position(gate, dbu):
    box = gate.bbox()
    return ((box.left + box.right) * dbu / 2, (box.bottom + box.top) * dbu / 2)


# CHECK
def check(layout, cell):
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

    failures = []
    for kind, region, holes, reason in (
        ("nmos", nmos, p_holes, NMOS_REASON),
        ("pmos", pmos, n_holes, PMOS_REASON),
    ):
        for gate in region.each():
            if not enclosed(gate, holes):
                failures.append((kind, position(gate, layout.dbu), reason))
    failures.sort()
    return nmos.count(), pmos.count(), failures


def main():
    parser = argparse.ArgumentParser(description="Check that every MOS gate sits in its own closed guard ring.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="top cell to check (default: the single top cell)")
    args = parser.parse_args()

    try:
        layout = load_layout(args.gds)
        cell = pick_cell(layout, args.gds, args.cell)
        nmos_count, pmos_count, failures = check(layout, cell)
    except ReadError as error:
        print(f"guard_check: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"guard_check: check did not run on {args.gds}: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    if nmos_count + pmos_count == 0:
        print(f"guard_check: no MOS gates (GatPoly over Activ) in cell {cell.name} of {args.gds}", file=sys.stderr)
        return 2

    for kind, (x, y), reason in failures:
        print(f"FAIL {kind} gate at ({x:.3f}, {y:.3f}): {reason}")
    print(f"guard_check {cell.name}: {nmos_count} nmos, {pmos_count} pmos gates, {len(failures)} failures")
    print("FAIL" if failures else "PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
