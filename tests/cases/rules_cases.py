# Layout rule test cases

# This script writes generated inputs: small GDS layouts for layout/rules.py,
# each a known answer, into the folder named on the command line.

import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    def polygon(self, layer, points):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))

    def write(self, folder):
        path = os.path.join(folder, self.name + ".gds")
        self.layout.write(path)
        print(f"wrote {path}")


# Place a substrate tie of 0.78 um Activ, the size of the kit's ptap1
def tie(case, x, y):
    case.box(ACTIV, x, y, x + 0.78, y + 0.78)
    case.box(PSD, x - 0.03, y - 0.03, x + 0.81, y + 0.81)


# Draw a square ring centred on the origin
def ring(case, layer, inner, outer):
    shape = db.DPolygon(db.DBox(-outer, -outer, outer, outer))
    shape.insert_hole(db.DBox(-inner, -inner, inner, inner))
    index = case.layout.layer(*layer)
    case.top.shapes(index).insert(shape)


# Place the N+ Activ of an NMOS, 1 um square
def nplus(case, x, y):
    case.box(ACTIV, x, y, x + 1.0, y + 1.0)


# Latch-up cases

def lu_axis(distance):
    # Put the far edge of the N+ at the distance from the tie
    case = Case(f"lu_axis_{distance:.1f}".replace(".", "p"))
    tie(case, 0, 0)
    nplus(case, 0.78 + distance - 1.0, 0)
    return case


def lu_diagonal(distance):
    # Put the far N+ corner on the diagonal from the tie corner, where a square
    # or octagonal grow of the tie would reach too far
    case = Case(f"lu_diagonal_{distance:.1f}".replace(".", "p"))
    tie(case, 0, 0)
    step = round(distance / math.sqrt(2.0), 3)
    nplus(case, 0.78 + step - 1.0, 0.78 + step - 1.0)
    return case


def lu_several():
    case = Case("lu_several")
    tie(case, 0, 0)
    nplus(case, 10, 0)
    nplus(case, 30, 0)
    nplus(case, -30, 0)
    nplus(case, 0, 40)
    return case


def lu_strip():
    # Run one N+ strip from 10 um to 30 um, so only its far part is beyond reach
    case = Case("lu_strip")
    tie(case, 0, 0)
    case.box(ACTIV, 10.78, 0, 30.78, 1)
    return case


def lu_nwell():
    case = Case("lu_nwell")
    tie(case, 0, 0)
    case.box(NWELL, 28.76, -2, 33, 3)
    nplus(case, 30, 0)
    return case


def lu_pwell_block():
    case = Case("lu_pwell_block")
    tie(case, 0, 0)
    case.box(PWELL_BLOCK, 28, -2, 33, 3)
    nplus(case, 30, 0)
    return case


def lu_pmos_tie():
    # Put P+ Activ in an NWell beside the N+, which is no substrate tie
    case = Case("lu_pmos_tie")
    tie(case, 0, 0)
    nplus(case, 40, 0)
    case.box(NWELL, 43, -1, 46, 2)
    case.box(ACTIV, 44, 0, 45, 1)
    case.box(PSD, 43.8, -0.2, 45.2, 1.2)
    return case


def lu_ring(inner):
    # Put N+ at the centre of a ring tie, whose hole must stay open
    case = Case(f"lu_ring_{inner:.0f}")
    half = inner / 2.0
    ring(case, ACTIV, half, half + 1.0)
    ring(case, PSD, half - 0.2, half + 1.2)
    nplus(case, -0.5, -0.5)
    return case


def lu_npn(distance):
    # Draw the layers of an npn13G2 cell, an Activ and pSD ring around a
    # collector N+ bar under nSD:block, then an NMOS distance um right of the ring
    case = Case(f"lu_npn_{distance:.0f}")
    ring(case, ACTIV, 2.5, 3.0)
    ring(case, PSD, 2.3, 3.2)
    case.box(ACTIV, -0.9, 1.0, 0.9, 1.3)
    case.box(NSD_BLOCK, -1.0, -2.3, 1.0, 0.9)
    nplus(case, 3.0 + distance, 0)
    return case


def lu_hierarchy():
    # Instance one N+ cell twice, once within reach and once beyond
    case = Case("lu_hierarchy")
    tie(case, 0, 0)
    device = case.layout.create_cell("device")
    case.box(ACTIV, 0, 0, 1, 1, cell=device)
    for x in (10.0, 30.0):
        case.top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, 0.0)))
    return case


# Metal cases

def wide_pair(name, layer, width, space, run, neighbour=0.2, length=None):
    # Draw a wide line and a neighbour above it over the given run
    case = Case(name)
    length = length or run + 4.0
    case.box(layer, 0, 0, length, width)
    case.box(layer, 2.0, width + space, 2.0 + run, width + space + neighbour)
    return case


def m1_both_wide():
    case = Case("m1_both_wide")
    case.box(METAL1, 0, 0, 5, 0.4)
    case.box(METAL1, 0, 0.61, 5, 1.01)
    return case


def m1_several():
    # Put neighbours on both sides of one wide line, and a second wide pair apart
    case = Case("m1_several")
    case.box(METAL1, 0, 0, 5, 0.4)
    case.box(METAL1, 0, 0.61, 5, 0.81)
    case.box(METAL1, 0, -0.41, 5, -0.21)
    case.box(METAL1, 0, 10, 5, 10.5)
    case.box(METAL1, 0, 10.71, 5, 10.91)
    return case


def m1_notch():
    # Fold a narrow finger back beside the wide part of the same polygon
    case = Case("m1_notch")
    case.polygon(METAL1, [(0, 0), (0, 0.4), (5, 0.4), (5, 0.61), (0, 0.61), (0, 0.81),
                          (5.3, 0.81), (5.3, 0)])
    return case


def m1_stub():
    # Run a narrow neighbour beside a narrow stub of a wide line
    case = Case("m1_stub")
    case.box(METAL1, 0, 0, 5, 0.4)
    case.box(METAL1, 2, 0.4, 2.2, 3)
    case.box(METAL1, 2.41, 0.61, 2.61, 3)
    return case


def m1_layers_apart():
    case = Case("m1_layers_apart")
    case.box(METAL1, 0, 0, 5, 0.4)
    case.box(METAL2, 0, 0.61, 5, 0.81)
    return case


def mn_layers():
    # Put one Mn.e violation on each of Metal2 to Metal5
    case = Case("mn_layers")
    for layer in (METAL2, METAL3, METAL4, METAL5):
        case.box(layer, 0, 0, 5, 0.4)
        case.box(layer, 0, 0.63, 5, 0.83)
    return case


def metal_hierarchy():
    case = Case("metal_hierarchy")
    line = case.layout.create_cell("line")
    case.box(METAL1, 0, 0, 5, 0.4, cell=line)
    case.top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(0.0, 0.0)))
    case.box(METAL1, 0, 0.61, 5, 0.81)
    return case


def tm2_ind():
    case = wide_pair("tm2_ind", TOPMETAL2, 6.0, 4.9, 60.0, neighbour=2.0)
    case.box(IND, -1, -1, 70, 15)
    return case


def mixed():
    case = lu_several()
    case.name = "mixed"
    case.box(METAL1, 0, 50, 5, 50.4)
    case.box(METAL1, 0, 50.61, 5, 50.81)
    case.box(METAL1, 0, 49.59, 5, 49.79)
    case.box(METAL2, 0, 60, 20, 70.5)
    case.box(METAL2, 2, 71, 17, 71.5)
    return case


def empty():
    case = Case("empty")
    other = case.layout.create_cell("other")
    case.box(METAL1, 0, 0, 1, 1, cell=other)
    return case


# Label two pins on Metal1, as a drawn block labels its ports
def labelled():
    case = Case("labelled")
    case.box(METAL1, 0, 0, 2, 0.5)
    case.box(METAL1, 0, 2, 2, 2.5)
    for name, y in (("in", 0.25), ("out", 2.25)):
        index = case.layout.layer(8, 25)
        case.top.shapes(index).insert(db.DText(name, db.DTrans(db.DVector(1, y))))
    return case


def build_cases():
    cases = [
        lu_axis(19.8), lu_axis(20.2),
        lu_diagonal(19.8), lu_diagonal(20.2),
        lu_several(), lu_strip(), lu_nwell(), lu_pwell_block(), lu_pmos_tie(),
        lu_ring(38.0), lu_ring(42.0),
        lu_npn(15.0), lu_npn(25.0),
        lu_hierarchy(),
        wide_pair("m1_space_0p23", METAL1, 0.4, 0.23, 2.0),
        wide_pair("m1_space_0p21", METAL1, 0.4, 0.21, 2.0),
        wide_pair("m1_run_0p99", METAL1, 0.4, 0.21, 0.99),
        wide_pair("m1_run_1p00", METAL1, 0.4, 0.21, 1.0),
        wide_pair("m1_run_1p01", METAL1, 0.4, 0.21, 1.01),
        wide_pair("m1_width_0p30", METAL1, 0.30, 0.21, 2.0),
        wide_pair("m1_width_0p31", METAL1, 0.31, 0.21, 2.0),
        m1_both_wide(), m1_several(), m1_notch(), m1_stub(), m1_layers_apart(),
        wide_pair("m1_f_0p59", METAL1, 10.5, 0.59, 15.0),
        wide_pair("m1_f_both_rules", METAL1, 10.5, 0.21, 15.0),
        wide_pair("m2_e_0p25", METAL2, 0.4, 0.25, 2.0),
        wide_pair("m2_e_0p23", METAL2, 0.4, 0.23, 2.0),
        wide_pair("m2_e_width_0p39", METAL2, 0.39, 0.23, 2.0),
        mn_layers(),
        wide_pair("m2_f_0p61", METAL2, 10.5, 0.61, 15.0),
        wide_pair("m2_f_0p59", METAL2, 10.5, 0.59, 15.0),
        wide_pair("m2_f_width_10p0", METAL2, 10.0, 0.59, 15.0),
        wide_pair("m2_f_width_10p1", METAL2, 10.1, 0.59, 15.0),
        wide_pair("m2_f_run_10p0", METAL2, 10.5, 0.59, 10.0),
        wide_pair("m2_f_run_10p1", METAL2, 10.5, 0.59, 10.1),
        wide_pair("m5_f_0p61", METAL5, 10.5, 0.61, 15.0),
        wide_pair("m5_f_0p59", METAL5, 10.5, 0.59, 15.0),
        wide_pair("tm2_5p1", TOPMETAL2, 6.0, 5.1, 60.0, neighbour=2.0),
        wide_pair("tm2_4p9", TOPMETAL2, 6.0, 4.9, 60.0, neighbour=2.0),
        wide_pair("tm2_run_49", TOPMETAL2, 6.0, 4.9, 49.0, neighbour=2.0, length=64.0),
        wide_pair("tm2_width_5p0", TOPMETAL2, 5.0, 4.9, 60.0, neighbour=2.0),
        wide_pair("tm2_width_5p1", TOPMETAL2, 5.1, 4.9, 60.0, neighbour=2.0),
        tm2_ind(),
        metal_hierarchy(), mixed(), empty(), labelled(),
    ]
    return cases


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 tests/cases/rules_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)

    # Write the layouts
    for case in build_cases():
        case.write(folder)

    # Write a garbled file and a GDS cut short after its header
    garbled = os.path.join(folder, "garbled.gds")
    with open(garbled, "w") as stream:
        stream.write("this is not a GDS file\n")
    print(f"wrote {garbled}")

    good = os.path.join(folder, "m1_space_0p21.gds")
    truncated = os.path.join(folder, "truncated.gds")
    with open(good, "rb") as source, open(truncated, "wb") as stream:
        stream.write(source.read()[:40])
    print(f"wrote {truncated}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
