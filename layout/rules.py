#!/usr/bin/env python3
"""Substrate tie distance and wide-line spacing checks on one drawn SG13G2 block."""

import argparse
import sys

import klayout.db as db

# Layers and derived layers follow the kit's KLayout DRC deck. Rule values are those of
# "IHP SG13G2 Open Source Layout Rules", Rev. 0.4, sections 5.16, 5.17, 5.25 and 7.2.2.
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "TM2": (134, 0)}

TIE_REACH = 20.0

# rule, metal, line wider than, run longer than, min space (um)
WIDE_SPACE = (
    [("M1.e", 1, 0.30, 1.0, 0.22)]
    + [(f"M{n}.e", n, 0.39, 1.0, 0.24) for n in range(2, 6)]
    + [(f"M{n}.f", n, 10.0, 10.0, 0.60) for n in range(1, 6)]
    + [("TM2.bR", "TM2", 5.0, 50.0, 5.0)]
)


class CheckError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{path} has no cell {cell_name}")
        return layout, cell

    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, name the one to check")
    return layout, layout.cell(tops[0])


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def far_from_ties(layout, cell):
    # N+Activ is Activ without pSD or nSD:block, PWell is everything outside NWell and PWell:block
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    outside = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    nplus = activ - psd - shapes(layout, cell, NSD_BLOCK) - outside
    ties = (activ & psd) - outside

    # We grow the ties by a 128-gon inscribed in the 20 um circle, so a diagonal
    # distance is measured true to within 6 nm and never in the layout's favour.
    reach = round(TIE_REACH / layout.dbu)
    disk = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), 128)
    far = nplus - ties.minkowski_sum(disk)
    return [("LU.b", piece.bbox()) for piece in far.merged().each()]


def narrow_spaces(layout, cell, rule, metal, width, run, space):
    lines = shapes(layout, cell, METALS[metal])
    dbu = layout.dbu
    half = round(width / 2 / dbu)
    run = round(run / dbu)
    wide_edges = lines.sized(-half).sized(half).edges()

    # Every close pair over a long run is kept when one side runs along a wide line
    # for more than the run. A separation check against the wide lines alone would
    # miss two wide lines side by side, because each shields the other.
    pairs = lines.space_check(round(space / dbu), False, db.Metrics.Projection, None, run + 1, None)
    found = []
    for pair in pairs.each():
        along = max((db.Edges([edge]) & wide_edges).length() for edge in (pair.first, pair.second))
        if along > run:
            found.append((rule, pair.bbox()))
    return found


def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    found = far_from_ties(layout, cell)
    for rule in WIDE_SPACE:
        found += narrow_spaces(layout, cell, *rule)
    boxes = [(rule, box.to_dtype(layout.dbu)) for rule, box in found]
    return cell.name, sorted(boxes, key=lambda item: (item[0], item[1].left, item[1].bottom))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    args = parser.parse_args()

    try:
        cell_name, found = check(args.gds, args.cell)
    except CheckError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for rule, box in found:
        print(f"{rule} ({box.left:.3f}, {box.bottom:.3f}) ({box.right:.3f}, {box.top:.3f}) um")
    if found:
        print(f"{cell_name}: {len(found)} violations of LU.b and wide-line space")
        return 1
    print(f"{cell_name}: clean for LU.b and wide-line space")
    return 0


if __name__ == "__main__":
    sys.exit(main())
