# Latch-up and wide-metal space rules

import math
import os
import sys

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"

# Layers of the kit's layer properties
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal1.slit": (8, 24),
    "Metal2": (10, 0),
    "Metal2.slit": (10, 24),
    "Metal3": (30, 0),
    "Metal3.slit": (30, 24),
    "Metal4": (50, 0),
    "Metal4.slit": (50, 24),
    "Metal5": (67, 0),
    "Metal5.slit": (67, 24),
    "TopMetal2": (134, 0),
    "TopMetal2.slit": (134, 24),
}

# LU.b, maximum distance from N+Activ in PWell to a substrate tie
TIE_REACH_UM = 20.0
CIRCLE_VERTICES = 512

# Print no more than this many locations of one rule
LISTED = 20

# Wide-metal space rules as (rule, layer, space, width above, run above) in um.
# A gap that breaks both rules of a layer counts once under each. The rules
# document gives the TopMetal2 rule as TM2.bR, a recommended rule that is not
# checked inside IND, and that exception is kept here.
SPACE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.60, 10.0, 10.0),
    ("Mn.e", "Metal2", 0.24, 0.39, 1.0),
    ("Mn.f", "Metal2", 0.60, 10.0, 10.0),
    ("Mn.e", "Metal3", 0.24, 0.39, 1.0),
    ("Mn.f", "Metal3", 0.60, 10.0, 10.0),
    ("Mn.e", "Metal4", 0.24, 0.39, 1.0),
    ("Mn.f", "Metal4", 0.60, 10.0, 10.0),
    ("Mn.e", "Metal5", 0.24, 0.39, 1.0),
    ("Mn.f", "Metal5", 0.60, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


class LayoutError(Exception):
    pass


def to_dbu(value_um, dbu):
    count = value_um / dbu
    if abs(count - round(count)) > 1e-6:
        raise LayoutError(f"{value_um} um is not a whole number of database units of {dbu} um")
    return int(round(count))


def load_cell(path, cell_name):
    if not os.path.isfile(path):
        raise LayoutError(f"no such file: {path}")

    # Check the GDS header record first, because KLayout reads other formats too
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head != GDS_HEADER:
        raise LayoutError(f"{path} is not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path} is not a readable GDS file: {error}")
    print(f"read {path}, database unit {layout.dbu} um, {layout.cells()} cells")

    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"no cell {cell_name} in {path}")

    # Flatten the cell in memory
    cell.flatten(True)
    print(f"flattened {cell_name}")

    # Refuse a cell without geometry
    if all(db.Region(cell.shapes(index)).is_empty() for index in layout.layer_indexes()):
        raise LayoutError(f"cell {cell_name} in {path} is empty")
    return layout, cell


def read_layers(layout, cell):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.shapes(index))
        print(f"layer {name} {number}/{datatype}: {region.count()} shapes")
        regions[name] = region
    return regions


def circle(radius):
    # Circumscribe the circle, so that a point exactly at the radius is never flagged.
    # The polygon overshoots by less than 2 database units.
    outer = radius / math.cos(math.pi / CIRCLE_VERTICES) + 1.0
    points = []
    for k in range(CIRCLE_VERTICES):
        angle = 2.0 * math.pi * k / CIRCLE_VERTICES
        points.append(db.Point(round(outer * math.cos(angle)), round(outer * math.sin(angle))))
    return db.Polygon(points)


def lu_b_violations(regions, cell, dbu):
    activ = regions["Activ"]
    psd = regions["pSD"]

    # Build PWell as the rules document derives it. Its LU.b covers N+Activ
    # inside PWell rather than all N+ outside a well, so N+ under PWell:block,
    # where no well is implanted, is not checked.
    chip = db.Region(cell.bbox().enlarged(1, 1))
    pwell = (chip - (regions["NWell"] + regions["PWell.block"])) + regions["PWell"]

    # N+Activ is Activ outside pSD and nSD:block. In PWell this is the source,
    # drain and channel Activ of an NMOS and the collector contact Activ of an
    # npn13G2. An ntap sits in NWell and a PMOS is P+ in NWell, so neither counts.
    nplus = (activ - (psd + regions["nSD.block"])) & pwell

    # A substrate tie is the part of P+Activ that lies in PWell, whether or not
    # it is contacted. This holds the ptap and the npn13G2's own Activ and pSD
    # ring, which the rules document names the NPN substrate tie.
    ties = (activ & psd) & pwell
    print(f"LU.b: {nplus.merged().count()} N+Activ regions in PWell, {ties.merged().count()} substrate tie regions")

    # Grow the ties by the reach and keep what N+ lies beyond
    reach = ties.minkowski_sum(circle(to_dbu(TIE_REACH_UM, dbu))).merged()
    beyond = (nplus - reach).merged()
    print(f"LU.b: {beyond.count()} N+Activ regions beyond {TIE_REACH_UM} um of a substrate tie")
    for polygon in list(beyond.each())[:LISTED]:
        print(f"LU.b violation in {polygon.bbox().to_dtype(dbu)}")
    return beyond.count()


def wide_space_pairs(metal, space, width, run):
    # Open the metal by half the width, so that a line exactly at the width drops out
    if width % 2:
        raise LayoutError(f"width threshold of {width} database units is odd")
    wide = metal.sized(-width // 2).sized(width // 2) & metal
    wide_edges = metal.edges() & wide.edges()

    # Find every facing pair closer than the space over a run above the limit.
    # space_check finds each gap once and includes the notches of one polygon.
    pairs = metal.space_check(space, False, db.Region.Projection, None, run + 1, None)

    # Keep a pair when one of its edges lies on a wide part for more than the run
    kept = db.EdgePairs()
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            covered = db.Edges([edge]) & wide_edges
            if sum(part.length() for part in covered.each()) > run:
                kept.insert(pair)
                break
    return kept


def metal_space_violations(regions, dbu):
    total = 0
    for rule, layer, space, width, run in SPACE_RULES:

        # Take the slits out of the drawn metal
        metal = regions[layer] - regions[layer + ".slit"]
        pairs = wide_space_pairs(metal, to_dbu(space, dbu), to_dbu(width, dbu), to_dbu(run, dbu))
        if rule == "TM2.bR":
            pairs = pairs.not_inside(regions["IND"])

        # Report the rule and its first locations
        print(f"{rule} on {layer}: space below {space} um beside a line wider than {width} um "
              f"over a run above {run} um, {pairs.count()} edge pairs")
        for pair in list(pairs.each())[:LISTED]:
            print(f"{rule} violation on {layer} at {pair.to_dtype(dbu)}")
        total += pairs.count()
    return total


def netlist_ports(path, cell_name):
    if not os.path.isfile(path):
        raise LayoutError(f"no such netlist: {path}")
    with open(path) as stream:
        lines = stream.read().splitlines()

    # Join the continuation lines of the subcircuit header
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell_name:
            ports = fields[2:]
            for following in lines[number + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            if not ports:
                raise LayoutError(f"subcircuit {cell_name} in {path} has no ports")
            return ports
    raise LayoutError(f"no subcircuit {cell_name} in {path}")


def check_labels(layout, cell, ports):
    # Read the port labels, which sit on the metals' pin datatype 25 in the top cell
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 25:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    missing = [port for port in ports if port not in labels]
    extra = sorted(labels - set(ports))
    if missing or extra:
        raise LayoutError(f"the GDS is not the layout of the netlist: ports without a label {missing}, "
                          f"labels that are no port {extra}")
    print(f"every one of the {len(ports)} ports of the netlist is labelled in the GDS")


def main(arguments):
    if len(arguments) == 4 and arguments[2] == "--netlist":
        path, cell_name, _, netlist = arguments
    elif len(arguments) == 2:
        path, cell_name = arguments
        netlist = None
    else:
        print("usage: python3 layout/rules.py GDS CELL [--netlist NETLIST]", file=sys.stderr)
        return 2

    try:
        layout, cell = load_cell(path, cell_name)

        # Tie the measured GDS to the netlist that the benches simulate
        if netlist is not None:
            check_labels(layout, cell, netlist_ports(netlist, cell_name))
        regions = read_layers(layout, cell)
        lu_b = lu_b_violations(regions, cell, layout.dbu)
        metal = metal_space_violations(regions, layout.dbu)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    print(f"lu_b_violations = {lu_b}")
    print(f"metal_space_violations = {metal}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
