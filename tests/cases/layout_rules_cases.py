#!/usr/bin/env python3
#------------------------------------------------------------------------------
# layout_rules_cases.py  GDS cases with known rule answers
#------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
TOPMETAL2 = (134, 0)


def new_cell(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def draw(layout, cell, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def tie(layout, cell, left, bottom, right, top):
    draw(layout, cell, ACTIV, left, bottom, right, top)
    draw(layout, cell, PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)


# A 2 x 1 um N+ area 0.5 um from a tie with a Metal1 strap, placed far below
# the shapes under test so that every case carries both kinds of layer. Its
# LU.b worst distance is 2.5 um (far edge of the N+ to the near edge of the
# tie).
def background(layout, cell):
    draw(layout, cell, ACTIV, 0.0, -100.0, 2.0, -99.0)
    tie(layout, cell, -1.5, -100.0, -0.5, -99.0)
    draw(layout, cell, METAL1, -1.4, -99.9, -0.6, -99.1)


#------------------------------------------------------------------------------
# LU.b
#------------------------------------------------------------------------------

# Ties are 1 um squares at the origin, and the far corner of the N+ area sits
# on a 3-4-5 triangle from the tie's corner at (1, 1).
def lu_case(name, right, top):
    layout, cell = new_cell(name)
    tie(layout, cell, 0.0, 0.0, 1.0, 1.0)
    draw(layout, cell, ACTIV, right - 3.0, top - 3.0, right, top)
    draw(layout, cell, METAL1, 0.1, 0.1, 0.9, 0.9)
    return layout


def lu_wells(name):
    layout = lu_case(name, 13.0, 10.0)

    # p+ Activ in NWell beside the N+ area must not count as a tie
    cell = layout.top_cell()
    draw(layout, cell, NWELL, 13.5, 5.0, 20.0, 12.0)
    tie(layout, cell, 14.5, 7.0, 15.5, 10.0)

    # N+ Activ in NWell 60 um out must not count as N+ area
    draw(layout, cell, NWELL, 58.0, -1.0, 63.0, 2.0)
    draw(layout, cell, ACTIV, 60.0, 0.0, 61.0, 1.0)
    return layout


# An N+ band from 10 um to 25 um east of the tie, whose near end is in reach
# and whose far end is not.
def lu_band(name):
    layout, cell = new_cell(name)
    tie(layout, cell, 0.0, 0.0, 1.0, 1.0)
    draw(layout, cell, ACTIV, 11.0, 0.0, 26.0, 1.0)
    draw(layout, cell, METAL1, 0.1, 0.1, 0.9, 0.9)
    return layout


def lu_no_tie(name):
    layout, cell = new_cell(name)
    draw(layout, cell, ACTIV, 0.0, 0.0, 2.0, 1.0)
    draw(layout, cell, METAL1, 0.1, 0.1, 1.9, 0.9)
    return layout


#------------------------------------------------------------------------------
# wide-metal spacing
#------------------------------------------------------------------------------

# A wide line and a narrow neighbour at the given space over the given run.
def pair_case(name, layer, wide, narrow, space, length, run):
    layout, cell = new_cell(name)
    background(layout, cell)
    draw(layout, cell, layer, 0.0, 0.0, wide, length)
    draw(layout, cell, layer, wide + space, 0.0, wide + space + narrow, run)
    return layout


#------------------------------------------------------------------------------
# inputs that must fail
#------------------------------------------------------------------------------

def no_top_cell(path):
    layout = db.Layout()
    layout.write(path)


def no_rule_layers(name):
    layout, cell = new_cell(name)
    draw(layout, cell, GATPOLY, 0.0, 0.0, 1.0, 0.13)
    return layout


def garbled(path):
    with open(path, "w") as channel:
        channel.write("this is not a GDS stream\n" * 20)


# The first half of a good stream, cut inside its cell.
def truncated(path, source):
    with open(source, "rb") as channel:
        stream = channel.read()
    with open(path, "wb") as channel:
        channel.write(stream[:len(stream) // 2])


#------------------------------------------------------------------------------
# case list
#------------------------------------------------------------------------------

CASES = {
    "lu_pass":    lambda name: lu_case(name, 13.0, 10.0),
    "lu_fail":    lambda name: lu_case(name, 21.0, 16.0),
    "lu_wells":   lu_wells,
    "lu_band":    lu_band,
    "lu_no_tie":  lu_no_tie,
    "m1_pass":    lambda name: pair_case(name, METAL1, 0.40, 0.20, 0.23, 5.0, 5.0),
    "m1_fail":    lambda name: pair_case(name, METAL1, 0.40, 0.20, 0.20, 5.0, 5.0),
    "m2_pass":    lambda name: pair_case(name, METAL2, 0.50, 0.20, 0.26, 5.0, 5.0),
    "m2_fail":    lambda name: pair_case(name, METAL2, 0.50, 0.20, 0.20, 5.0, 5.0),
    "m2_short":   lambda name: pair_case(name, METAL2, 0.50, 0.20, 0.22, 5.0, 0.8),
    "m2_narrow":  lambda name: pair_case(name, METAL2, 0.38, 0.20, 0.22, 5.0, 5.0),
    "m3_pass":    lambda name: pair_case(name, METAL3, 12.0, 12.0, 0.70, 15.0, 15.0),
    "m3_fail":    lambda name: pair_case(name, METAL3, 12.0, 12.0, 0.50, 15.0, 15.0),
    "tm2_pass":   lambda name: pair_case(name, TOPMETAL2, 6.0, 3.0, 6.0, 60.0, 60.0),
    "tm2_fail":   lambda name: pair_case(name, TOPMETAL2, 6.0, 3.0, 4.0, 60.0, 60.0),
    "no_layers":  no_rule_layers,
}


def main(arguments):
    if len(arguments) != 1:
        print("usage: layout_rules_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)

    for name, make in CASES.items():
        make(name).write(os.path.join(folder, name + ".gds"))
    no_top_cell(os.path.join(folder, "no_top.gds"))
    garbled(os.path.join(folder, "garbled.gds"))
    truncated(os.path.join(folder, "truncated.gds"), os.path.join(folder, "m2_pass.gds"))

    missing = os.path.join(folder, "missing.gds")
    if os.path.exists(missing):
        os.remove(missing)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
