#!/usr/bin/env python3
#------------------------------------------------------------------------------
# layout_rules.py  latch-up and wide-metal spacing of drawn cells
#------------------------------------------------------------------------------

import math
import os
import sys

import klayout.db as db

#------------------------------------------------------------------------------
# kit layers and rule values
#------------------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "DigiSub":     (60, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

LU_B_DISTANCE = 20.0

# rule      layer        space   width   run (um)
SPACING_RULES = [
    ("M1.e",   "Metal1",     0.22,   0.30,   1.0),
    ("M2.e",   "Metal2",     0.24,   0.39,   1.0),
    ("M3.e",   "Metal3",     0.24,   0.39,   1.0),
    ("M4.e",   "Metal4",     0.24,   0.39,   1.0),
    ("M5.e",   "Metal5",     0.24,   0.39,   1.0),
    ("M1.f",   "Metal1",     0.60,  10.0,   10.0),
    ("M2.f",   "Metal2",     0.60,  10.0,   10.0),
    ("M3.f",   "Metal3",     0.60,  10.0,   10.0),
    ("M4.f",   "Metal4",     0.60,  10.0,   10.0),
    ("M5.f",   "Metal5",     0.60,  10.0,   10.0),
    ("TM2.bR", "TopMetal2",  5.0,    5.0,   50.0),
]

METALS = sorted({layer for _, layer, _, _, _ in SPACING_RULES})

# The disk is a polygon drawn around the circle, so growing a tie by it
# reaches at least the Euclidean distance in every direction and at most
# 1/cos(pi/1024) - 1 = 0.0005 % further.
DISK_SIDES = 1024

# Spaces are searched out to this multiple of the rule value, so a wide line
# whose nearest neighbour is further away reports no worst space.
SEARCH_FACTOR = 4.0


class NotMeasured(Exception):
    pass


#------------------------------------------------------------------------------
# reading
#------------------------------------------------------------------------------

def read_cell(path):
    if not os.path.isfile(path):
        raise NotMeasured("no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise NotMeasured("not a readable GDS file (%s)" % str(error).splitlines()[0])
    tops = layout.top_cells()
    if len(tops) != 1:
        raise NotMeasured("%d top cells, expected exactly one" % len(tops))
    top = tops[0]

    shapes = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index))
            region.merge()
        shapes[name] = region
    return top.name, layout.dbu, top.bbox(), shapes


#------------------------------------------------------------------------------
# LU.b
#------------------------------------------------------------------------------

def disk(radius):
    outer = radius / math.cos(math.pi / DISK_SIDES)
    points = []
    for i in range(DISK_SIDES):
        angle = 2.0 * math.pi * i / DISK_SIDES
        points.append(db.Point(round(outer * math.cos(angle)),
                               round(outer * math.sin(angle))))
    return db.Polygon(points)


# Grows the ties by a disk as a strip along every edge and a disk on every
# vertex. This is the shape that Region.minkowski_sum gives, but that call
# is hundreds of times slower on guard rings.
def uncovered(nplus, ties, radius):
    grown = ties.edges().extended(0, 0, radius, radius, False) + ties
    circle = disk(radius)
    for polygon in ties.each():
        points = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points += polygon.each_point_hole(hole)
        for point in points:
            grown.insert(circle.moved(point.x, point.y))
    return nplus - grown


# N+ area is Activ without pSD or nSD block, and a tie is Activ under pSD,
# both taken in the p-well (the cell extent less NWell, PWell block and the
# DigiSub border), as the kit derives them. The worst distance is found by
# bisection, to one database unit, on how far the ties must grow to cover
# every part of the N+ area. A violating area is an N+ polygon with any part further
# than 20 um from every tie, which is stricter than the kit's deck, whose
# octagon growth only flags N+ shapes that no grown tie touches at all.
# Contacts on the tie and its connection to ground are not checked.
def latchup(dbu, extent, shapes):
    activ = shapes["Activ"]
    if activ.is_empty():
        raise NotMeasured("no Activ (1/0) drawn")

    digisub = shapes["DigiSub"]
    pwell = (db.Region(extent) - shapes["PWell.block"] - shapes["NWell"]
             - (digisub - digisub.sized(-1)))
    nplus = (activ - shapes["pSD"] - shapes["nSD.block"]) & pwell
    ties = activ & shapes["pSD"] & pwell
    if nplus.is_empty():
        return None, 0, "no N+ Activ outside NWell"
    if ties.is_empty():
        return None, nplus.count(), "no substrate tie, distance unbounded"

    far = uncovered(nplus, ties, round(LU_B_DISTANCE / dbu))
    violations = nplus.interacting(far).count()

    box = (nplus + ties).bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height())) + 1
    if not uncovered(nplus, ties, high).is_empty():
        raise NotMeasured("ties grown by the cell diagonal leave N+ uncovered")
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu, violations, None


#------------------------------------------------------------------------------
# wide-metal spacing
#------------------------------------------------------------------------------

# Wide lines are the parts of the layer that survive shrinking and regrowing
# by half the width limit. Every edge of the layer is checked against the
# wide lines with a Euclidean separation check that keeps only edge pairs
# whose projection exceeds the run limit. Violations are counted as merged
# error markers, so one gap between two wide lines counts once. Spaces
# further than SEARCH_FACTOR times the rule value, corner-to-corner spaces
# and edges at 90 degrees or more to each other are not reported.
def spacing(dbu, shapes, layer, space, width, run):
    metal = shapes[layer]
    if metal.is_empty():
        return None, 0, "no %s drawn" % layer

    half = round(width / 2.0 / dbu)
    lines = metal - shapes["IND"] if layer == "TopMetal2" else metal
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return None, 0, "no %s line wider than %g um" % (layer, width)

    # Shielding must stay off, because a line that is in both inputs hides
    # the gap between two wide lines. A space seen through a nearer shape is
    # never the smallest, so the worst space is unchanged.
    limit = round(space / dbu)
    pairs = metal.separation_check(wide, round(SEARCH_FACTOR * limit),
                                   min_projection=round(run / dbu) + 1,
                                   shielded=False)
    if pairs.is_empty():
        return None, 0, "no space under %g um beside a wide line" % (SEARCH_FACTOR * space)

    worst = min(pair.distance() for pair in pairs.each())
    markers = pairs.with_distance(0, limit, False).polygons().merged()
    return worst * dbu, markers.count(), None


#------------------------------------------------------------------------------
# reporting
#------------------------------------------------------------------------------

def result_line(cell, rule, worst, violations, note):
    text = "%s %s worst_um=%s violations=%d" % (
        cell, rule, "none" if worst is None else "%.3f" % worst, violations)
    if note:
        text += ' note="%s"' % note
    return text


def check_file(path):
    try:
        cell, dbu, extent, shapes = read_cell(path)
    except NotMeasured as reason:
        print('%s not_measured reason="%s"' % (path, reason))
        return False

    passed = True
    try:
        worst, violations, note = latchup(dbu, extent, shapes)
        print(result_line(cell, "LU.b", worst, violations, note))
        passed = violations == 0
    except NotMeasured as reason:
        print('%s LU.b not_measured reason="%s"' % (cell, reason))
        passed = False

    if all(shapes[layer].is_empty() for layer in METALS):
        for rule, _, _, _, _ in SPACING_RULES:
            print('%s %s not_measured reason="none of %s drawn"'
                  % (cell, rule, ", ".join(METALS)))
        return False

    for rule, layer, space, width, run in SPACING_RULES:
        worst, violations, note = spacing(dbu, shapes, layer, space, width, run)
        print(result_line(cell, rule, worst, violations, note))
        passed = passed and violations == 0
    return passed


def main(paths):
    if not paths:
        print("usage: layout_rules.py CELL.gds [CELL.gds ...]", file=sys.stderr)
        return 2
    passed = True
    for path in paths:
        passed = check_file(path) and passed
    print("RULES PASS" if passed else "RULES FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
