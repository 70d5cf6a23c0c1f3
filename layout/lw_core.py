# Brokaw core layout

import pya

GRID = 0.005
WIRE = 0.3
PAD = 0.4
CUT = 0.19
TRACK = 0.7

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
SPACING = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21}
PORTS = ("avdd avss pd_h pdb_h short5 short4 short3 short2 short1 short0 bias_ea sense start "
         "vref_core divider_top").split()

# Devices of lw_core, lw_trim and lw_ea
# A MOS line gives the total width, the fingers of each unit and one x for each unit of its row,
# and its nets as drain, gate, source and bulk. An rhigh line gives its series units instead of
# fingers. A cmim line gives its nets as top and bottom plate.
DEVICES = """
# name                kind   w     l      ng  row     x                  nets
XM5                   nmos   80    0.45   8   trim    2.0                trim_top short5 t4 avss
XM4                   nmos   80    0.45   8   trim    12.5               t4 short4 t3 avss
XM3                   nmos   80    0.45   8   trim    23.0               t3 short3 t2 avss
XM2                   nmos   80    0.45   8   trim    33.5               t2 short2 t1 avss
XM1                   nmos   80    0.45   8   trim    44.0               t1 short1 t0 avss
XM0                   nmos   80    0.45   8   trim    54.5               t0 short0 avss avss
TIE_trim              ptap   -     -      -   trim    0,9.9,20.4,30.9,41.4,51.9,62.4  avss
XRtail                rhigh  0.5   370    8   trim    101.0              bias_ea tail_gate
XRcas                 rhigh  0.5   90     2   trim    112.5              pbias pcas

XMcas1                nmos   10    1      2   core_n  2.0                sense1 vcas collector1 avss
XMcas_sense           nmos   1.25  1      1   core_n  6.3                sense vcas collector_sense avss
XMcas2                nmos   10    1      2   core_n  9.2                sense2 vcas collector2 avss
XMpd_collector1       nmos   0.5   0.45   1   core_n  13.5               collector1 pd_h avss avss
XMpd_collector_sense  nmos   0.5   0.45   1   core_n  15.9               collector_sense pd_h avss avss
XMpd_collector2       nmos   0.5   0.45   1   core_n  18.3               collector2 pd_h avss avss
XMbias                nmos   4     8      1   core_n  21.9               bias_ea bias_ea avss avss
XMfollow_sink         nmos   2     8      1   core_n  31.9               follow_gate bias_ea avss avss
XMpd_bias             nmos   1     0.45   1   core_n  43.0               bias_ea pd_h avss avss
XMpd_vcas             nmos   1     0.45   1   core_n  45.4               vcas pd_h avss avss
XMpd_vbase            nmos   1     0.45   1   core_n  47.8               vbase pd_h avss avss
TIE_core_n            ptap   -     -      -   core_n  0,19.9,41.0,49.4   avss

XMfollow_diode        pmos   4     8      1   core_p  2.4                follow_gate follow_gate avdd avdd
XMfollow_source       pmos   4     8      1   core_p  12.4               vcas follow_gate avdd avdd
XMpd_follow           pmos   1     0.45   1   core_p  22.3               follow_gate pdb_h avdd avdd
XMfollower            pmos   4     10     1   core_p  30.0               avss vbase vcas vcas
TIE_core_p            ntap   -     -      -   core_p  0,24.5             avdd
TIE_follower          ntap   -     -      -   core_p  41.6               vcas

XMinn                 nmos   20    5      1   ea_n1   2,23,32,53         fold_a sense2 tail avss
XMinp                 nmos   20    5      1   ea_n1   9,16,39,46         fold_b sense1 tail avss
XMtail                nmos   4     8      1   ea_n1   62.0               tail tail_gate avss avss
XMpsink               nmos   4     8      1   ea_n1   72.0               pcas bias_ea avss avss
TIE_ea_n1             ptap   -     -      -   ea_n1   0,29.5,59.6,81.1   avss

XMmirror_a            nmos   4     25     1   ea_n2   2,83               mirror_a mirror_a avss avss
XMmirror_b            nmos   4     25     1   ea_n2   29,56              mirror_b mirror_a avss avss
TIE_ea_n2             ptap   -     -      -   ea_n2   14.5:2.9,41.5:2.9,68.5:2.9,95.5:2.9  avss

XMmirror_ca           nmos   8     2      1   ea_n3   2.0,13.7           mirror_gate mirror_gate mirror_a avss
XMmirror_cb           nmos   8     2      1   ea_n3   5.9,9.8            first mirror_gate mirror_b avss
XMkick_diode          nmos   4     8      1   ea_n3   19.2               start start avss avss
XMkick                nmos   2     8      1   ea_n3   29.2               fold_b start avss avss
XMpd_out              nmos   1     0.45   1   ea_n3   40.5               vref_core pd_h avss avss
XMpd_start            nmos   1     0.45   1   ea_n3   42.9               start pd_h avss avss
XMpd_tail             nmos   1     0.45   1   ea_n3   45.3               tail_gate pd_h avss avss
XMpd_mirror_gate      nmos   1     0.45   1   ea_n3   47.7               mirror_gate pd_h avss avss
XMpd_mirror_a         nmos   1     0.45   1   ea_n3   50.1               mirror_a pd_h avss avss
XMpd_mirror_b         nmos   1     0.45   1   ea_n3   52.5               mirror_b pd_h avss avss
TIE_ea_n3             ptap   -     -      -   ea_n3   0,17.1,38.5,54.1   avss

XMpdiode              pmos   4     6      1   ea_p    2.4                pbias pbias avdd avdd
XMsource_a            pmos   4     6      1   ea_p    10.5,36.5          fold_a pbias avdd avdd
XMsource_b            pmos   4     6      1   ea_p    18.5,28.5          fold_b pbias avdd avdd
XMcas_a               pmos   8     2      1   ea_p    46.2,57.9          mirror_gate pcas fold_a avdd
XMcas_b               pmos   8     2      1   ea_p    50.1,54.0          first pcas fold_b avdd
XMout                 pmos   20    2      4   ea_p    61.8               vref_core first avdd avdd
XMpd_pbias            pmos   1     0.45   1   ea_p    72.9               pbias pdb_h avdd avdd
XMpd_first            pmos   1     0.45   1   ea_p    75.3               first pdb_h avdd avdd
XMpd_fold_a           pmos   1     0.45   1   ea_p    77.7               fold_a pdb_h avdd avdd
XMpd_fold_b           pmos   1     0.45   1   ea_p    80.1               fold_b pdb_h avdd avdd
TIE_ea_p              ntap   -     -      -   ea_p    0,26.34,44.0,82.0  avdd

XCtail                cmim   16    16     -   caps    1.0                tail_gate avss
XCc                   cmim   22.4  22.4   -   caps    19.6               vref_core mirror_b
"""

# Resistor kinds as width, slot pitch, pad centre and pad half width across, pad centre beyond the body
RESISTORS = {"rsil": (0.5, 0.7, 0.25, 0.23, 0.2), "rhigh": (0.5, 0.7, 0.25, 0.23, 0.28),
             "rppd": (1.0, 1.2, 0.5, 0.48, 0.28)}

# Rows of the right column from the bottom up, each above its own channel
ROWS = ["trim", "core_n", "core_p", "ea_n1", "ea_n2", "ea_n3", "ea_p", "caps"]

# Refuse to run without the kit's library or an output path
if pya.Library.library_by_name("SG13_dev") is None:
    raise RuntimeError("no SG13_dev library; set KLAYOUT_PATH to the kit's klayout folder")
if "output" not in globals():
    raise RuntimeError("no output path; pass it with -rd output=PATH")

layout = pya.Layout()
layout.dbu = 0.001
INDEX = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
PIN_TEXT = {name: layout.layer(spec[0], 25) for name, spec in LAYERS.items() if name in METALS}
VARIANTS = {}


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{value:g}u"


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in VARIANTS:
        VARIANTS[key] = layout.create_cell(name, "SG13_dev", params)
    return VARIANTS[key]


class Block:
    def __init__(self, name):
        self.name = name
        self.cell = layout.create_cell(name)
        self.wires = []
        self.pins = []

    def box(self, layer, x1, y1, x2, y2, net=None):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(INDEX[layer]).insert(box)
        if net is not None and layer in SPACING:
            self.wires.append((layer, net, box))

    def mark(self, layer, net, x1, y1, x2, y2):
        self.wires.append((layer, net, pya.DBox(x1, y1, x2, y2)))

    def hline(self, layer, x1, x2, y, net, width=WIRE):
        self.box(layer, x1, y - width / 2, x2, y + width / 2, net)

    def vline(self, layer, x, y1, y2, net, width=WIRE):
        self.box(layer, x - width / 2, y1, x + width / 2, y2, net)

    def via(self, x, y, bottom, top, net, bottom_pad=True):
        for level in range(bottom, top):
            self.box(CUTS[level - 1], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        for level in range(bottom if bottom_pad else bottom + 1, top + 1):
            self.box(METALS[level - 1], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, net)

    def pin(self, net, x, y, bottom=1):
        self.via(x, y, bottom, 3, net)
        self.pins.append((net, snap(x), snap(y)))

    def place(self, cell, x, y, rotation=0):
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, False, x, y)))


def runs(values):
    start = 0
    for index in range(1, len(values) + 1):
        if index == len(values) or values[index] != values[start]:
            yield start, index - 1, values[start]
            start = index


def spread(count, total):
    return [int((k + 0.5) * total / count) for k in range(count)]


# npn array
def npn_nets(row, column):
    if row in (0, 14) or column in (0, 13):
        return ("avss", "avss", "avss")
    position = (row - 1) // 4 if row < 7 else (row - 2) // 4
    group = (column - 1) // 4
    if row == 7:
        if group == 1 and (column - 1) % 4 in (1, 2):
            return ("collector_sense", "vbase", "emitter1")
        return ("avss", "avss", "avss")
    if position == 1 and group == 1:
        return ("collector1", "vbase", "emitter1")
    return ("collector2", "vbase", "emitter2")


def npn_array():
    block = Block("npn_array")
    unit = pcell("npn13G2", Nx=1)
    tie = pcell("ptap1", w="0.78u", l="0.78u")

    # Open a tie column at both edges and between the centroid positions
    tie_gap = 1.2
    column_x = []
    x = 2 * tie_gap + 3.35
    for column in range(14):
        if column in (5, 9):
            x += tie_gap
        column_x.append(x)
        x += 6.7
    row_y = [3.33 + row * 7.11 for row in range(15)]
    tie_x = [column_x[0] - 3.35 - tie_gap / 2, column_x[5] - 3.35 - tie_gap / 2,
             column_x[9] - 3.35 - tie_gap / 2, column_x[13] + 3.35 + tie_gap / 2]

    def gap(column):
        return column_x[column] + 3.35

    lines = [("avss", x) for x in tie_x] + [
        ("vbase", gap(0)), ("vbase", gap(12)), ("vbase", gap(6) + 1.05),
        ("collector2", gap(2) - 0.35), ("emitter2", gap(2) + 0.35),
        ("collector2", gap(10) - 0.35), ("emitter2", gap(10) + 0.35),
        ("collector1", gap(6) - 1.05), ("emitter1", gap(6) - 0.35),
        ("collector_sense", gap(6) + 0.35),
    ]
    top = row_y[-1] + 2.5
    for x in tie_x:
        block.box("pSD", x - tie_gap / 2, row_y[0] - 3.33, x + tie_gap / 2, row_y[-1] + 3.78)
    for net, x in lines:
        block.vline("Metal3", x, -1.0, top, net)
        block.pin(net, x, -1.0, bottom=3)

    # Units with their terminals marked
    for row, y in enumerate(row_y):
        for column, x in enumerate(column_x):
            collector, base, emitter = npn_nets(row, column)
            block.place(unit, x, y)
            block.mark("Metal1", collector, x - 0.925, y + 1.01, x + 0.925, y + 1.25)
            block.mark("Metal1", base, x - 0.975, y - 1.26, x + 0.975, y - 1.02)
            block.mark("Metal1", emitter, x - 0.35, y - 0.785, x + 0.35, y + 0.77)
            block.mark("Metal2", emitter, x - 0.925, y - 0.785, x + 0.925, y + 0.77)

            # Short a dummy's collector, base and emitter
            if collector == "avss":
                block.box("Metal1", x + 0.6, y - 1.26, x + 0.85, y + 1.25, "avss")
                block.box("Via1", x + 0.63, y - 0.095, x + 0.82, y + 0.095)

        # Ties of this row
        for x in tie_x:
            block.place(tie, x - 0.39, y + 2.11)
            block.mark("Metal1", "avss", x - 0.25, y + 2.2, x + 0.25, y + 2.8)
            block.via(x, y + 2.5, 1, 3, "avss")

        # Strips of collectors, bases and emitters along the row
        nets = [npn_nets(row, column) for column in range(14)]
        for kind, (layer, offset, half) in enumerate([("Metal1", 1.13, 0.925), ("Metal1", -1.14, 0.975),
                                                       ("Metal2", 0.0, 0.925)]):
            for first, last, net in runs([terminals[kind] for terminals in nets]):
                if net == "avss" and kind < 2:
                    continue
                x1, x2 = column_x[first] - half, column_x[last] + half
                taps = [x for name, x in lines if name == net and x1 - 3.4 < x < x2 + 3.4]
                if not taps:
                    raise RuntimeError(f"npn strip of {net} in row {row} reaches no line")
                x1, x2 = min([x1] + taps), max([x2] + taps)
                if kind < 2:
                    block.box(layer, x1, y + offset - 0.12, x2, y + offset + 0.12, net)
                    for x in taps:
                        block.via(x, y + offset, 1, 3, net)
                else:
                    block.hline(layer, x1, x2, y, net)
                    for x in taps:
                        block.via(x, y, 2, 3, net)
    return block


# Resistor arrays
def resistor_array(name, kind, length, slots, chains, near, ties=True):
    # Each slot names its chain, and a chain gives its node nets and the end of its first node
    block = Block(name)
    width, pitch, centre, half, offset = RESISTORS[kind]
    unit = pcell(kind, w=um(width), l=um(length))
    end_y = {"bottom": -offset, "top": length + offset}
    outward = {"bottom": -1, "top": 1}

    def pad_x(slot):
        return slot * pitch + centre

    for slot in range(len(slots)):
        block.place(unit, slot * pitch, 0)

    # Join each node at its end, from the first unit of a chain on
    members = {}
    for slot, chain in enumerate(slots):
        members.setdefault(chain, []).append(slot)
    joins = {"bottom": [], "top": []}
    terminals = []
    for chain, units in members.items():
        nodes, first = chains[chain]
        if len(nodes) != len(units) + 1:
            raise RuntimeError(f"chain {chain} of {name} has {len(units)} units for {len(nodes)} nodes")
        for node, net in enumerate(nodes):
            end = ("bottom", "top")[(node + (first == "top")) % 2]
            around = [units[i] for i in (node - 1, node) if 0 <= i < len(units)]
            label = net or f"{name}.{chain}.{node}"
            for slot in around:
                block.mark("Metal1", label, pad_x(slot) - half, end_y[end] - 0.13, pad_x(slot) + half,
                           end_y[end] + 0.13)
            if len(around) == 2:
                joins[end].append((around[0], around[1], label))
            if net:
                terminals.append((around[0], end, net))

    # Adjacent units join in Metal1, others on Metal2 tracks
    levels = {}
    for end in joins:
        y, out = end_y[end], outward[end]
        lanes = []
        for a, b, net in sorted(joins[end]):
            if b - a == 1:
                block.box("Metal1", pad_x(a) - half, y - 0.13, pad_x(b) + half, y + 0.13, net)
                continue
            track = next((t for t, last in enumerate(lanes) if last < a), len(lanes))
            lanes[track:track + 1] = [b]
            track_y = y + out * TRACK * track
            for slot in (a, b):
                if track:
                    block.vline("Metal1", pad_x(slot), y, track_y + out * 0.15, net, width=0.26)
                block.via(pad_x(slot), track_y, 1, 2, net, bottom_pad=False)
            block.hline("Metal2", pad_x(a), pad_x(b), track_y, net)
        levels[end] = len(lanes)

    # Bring each terminal out at the near end, around a side from the far end
    exit_y = end_y[near] + outward[near] * (TRACK * max(levels[near] - 1, 0) + 0.8)
    far = "top" if near == "bottom" else "bottom"
    right_edge = (len(slots) - 1) * pitch + 2 * centre + 0.2
    sides = {"left": 0, "right": 0}
    depth = 0
    for slot, end, net in terminals:
        x = pad_x(slot)
        if end == near:
            block.vline("Metal1", x, end_y[end], exit_y, net, width=0.26)
            block.pin(net, x, exit_y)
            continue
        side = "left" if slot < len(slots) / 2 else "right"
        if side == "left":
            side_x = -1.0 - TRACK * sides[side]
        else:
            side_x = right_edge + 0.8 + TRACK * sides[side]
        sides[side] += 1
        far_y = end_y[far] + outward[far] * (TRACK * max(levels[far] - 1, 0) + 0.8 + TRACK * depth)
        depth += 1
        block.vline("Metal1", x, end_y[far], far_y, net, width=0.26)
        block.via(x, far_y, 1, 2, net)
        block.hline("Metal2", x, side_x, far_y, net)
        block.via(side_x, far_y, 2, 3, net)
        block.vline("Metal3", side_x, far_y, exit_y, net)
        block.pin(net, side_x, exit_y, bottom=3)

    # Tie the substrate at both sides of the near end
    tie = pcell("ptap1", w="0.78u", l="0.78u")
    for x in (-1.0 - TRACK * sides["left"] - 0.6, right_edge + 0.8 + TRACK * sides["right"] + 0.6):
        if not ties:
            break
        block.place(tie, x - 0.39, exit_y - 0.39)
        block.mark("Metal1", "avss", x - 0.25, exit_y - 0.3, x + 0.25, exit_y + 0.3)
        block.pin("avss", x, exit_y)
    return block


def chain(start, count, end, taps=None):
    nodes = [start] + [None] * (count - 1) + [end]
    for index, net in (taps or {}).items():
        nodes[index] = net
    return nodes


def large_array():
    # RL1 and RL2 in ABBA order, two dummies at each end
    loads = ["RL1" if k % 4 in (0, 3) else "RL2" for k in range(44)]
    slots = ["DL"] * 2 + loads + ["DR"] * 2
    chains = {"RL1": (chain("avdd", 22, "sense1"), "bottom"), "RL2": (chain("avdd", 22, "sense2"), "bottom"),
              "DL": (chain("avss", 2, "avss"), "bottom"), "DR": (chain("avss", 2, "avss"), "bottom")}
    return resistor_array("large_array", "rsil", 329, slots, chains, "bottom")


def divider_array():
    # R4 spread through R5, two dummies at each end
    units = ["R5"] * 71
    for slot in spread(8, 71):
        units[slot] = "R4"
    slots = ["DL"] * 2 + units + ["DR"] * 2
    chains = {"R4": (chain("divider_top", 8, "vbase"), "bottom"), "R5": (chain("vbase", 63, "avss"), "bottom"),
              "DL": (chain("avss", 2, "avss"), "bottom"), "DR": (chain("avss", 2, "avss"), "bottom")}
    return resistor_array("divider_array", "rppd", 34.3, slots, chains, "bottom")


def small_arrays():
    # R1 spread through R2 and the trim segments, in two rows of one unit length
    trim = {197 - 130: "trim_top", 229 - 130: "t4", 245 - 130: "t3", 253 - 130: "t2",
            257 - 130: "t1", 259 - 130: "t0"}
    rows = []
    for name, r1_count, r1_nodes, b_nodes, near, first in [
        ("small_low", 30, chain("emitter2", 30, "r1_mid"), chain("emitter1", 130, "b_mid"), "bottom",
         "bottom"),
        ("small_high", 29, chain("r1_mid", 29, "emitter1"), chain("b_mid", 130, "avss", trim), "top",
         "bottom"),
    ]:
        active = ["B"] * (r1_count + 130)
        for slot in spread(r1_count, len(active)):
            active[slot] = "R1"
        slots = ["DL"] * 2 + active + ["DR"] * 2
        chains = {"R1": (r1_nodes, first), "B": (b_nodes, first),
                  "DL": (chain("avss", 2, "avss"), near), "DR": (chain("avss", 2, "avss"), near)}
        rows.append(resistor_array(name, "rsil", 32.8, slots, chains, near))
    return rows


# MOS, cap and rhigh rows
def mos(block, kind, w, l, ng, x, nets):
    drain, gate, source, bulk = nets
    finger = w / ng
    pitch = l + 0.38
    block.place(pcell("nmosHV" if kind == "nmos" else "pmosHV", w=um(w), l=um(l), ng=ng), x, 0)
    bars = [x + 0.15 + k * pitch for k in range(ng + 1)]
    gate_y, drain_y, source_y = finger + 0.33, finger + 0.63, -0.6

    # Sources down to their bus, drains up to theirs
    for k, bar in enumerate(bars):
        net = drain if k % 2 else source
        block.mark("Metal1", net, bar - 0.08, 0, bar + 0.08, finger)
        if k % 2:
            block.box("Metal1", bar - 0.08, finger, bar + 0.08, drain_y + 0.15, net)
        else:
            block.box("Metal1", bar - 0.08, source_y - 0.15, bar + 0.08, 0, net)
    drains, sources = bars[1::2], bars[0::2]
    if ng > 1:
        block.hline("Metal1", drains[0] - 0.08, drains[-1] + 0.08, drain_y, drain)
        block.hline("Metal1", sources[0] - 0.08, sources[-1] + 0.08, source_y, source)

    # Join the gates above the channel and contact them at the left
    block.box("GatPoly", x - 0.8, finger + 0.18, bars[-1] - 0.19, finger + 0.48)
    block.box("Cont", x - 0.73, gate_y - 0.08, x - 0.57, gate_y + 0.08)
    block.pin(gate, x - 0.65, gate_y)
    block.pin(drain, drains[-1], drain_y)
    block.pin(source, sources[0], source_y)
    return (x - 0.85, x + ng * pitch + 0.35, finger)


def cmim(block, w, l, x, nets):
    top_net, bottom_net = nets
    block.place(pcell("cmim", w=um(w), l=um(l)), x, 0)
    block.mark("Metal5", bottom_net, x - 0.6, -0.6, x + w + 0.6, l + 0.6)

    # Bottom plate down through a Metal5 tab
    xb = x + 1.5
    block.box("Metal5", xb - 0.5, -1.6, xb + 0.5, -0.6, bottom_net)
    block.via(xb, -1.2, 3, 5, bottom_net)
    block.pins.append((bottom_net, snap(xb), -1.2))

    # Top plate out on TopMetal1 to an island of Metal5
    xt = x + w - 2.0
    block.box("TopMetal1", xt - 0.9, -3.9, xt + 0.9, 1.0)
    block.box("TopVia1", xt - 0.21, -3.41, xt + 0.21, -2.99)
    block.box("Metal5", xt - 0.5, -3.7, xt + 0.5, -2.7, top_net)
    block.via(xt, -3.2, 3, 5, top_net)
    block.pins.append((top_net, snap(xt), -3.2))
    return (x - 0.6, x + w + 0.6, l)


def device_lines():
    for line in DEVICES.strip().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, kind, w, l, ng, row, positions, *nets = line.split()
        places = []
        for place in positions.split(","):
            x, _, y = place.partition(":")
            places.append((float(x), float(y or 0)))
        yield dict(name=name, kind=kind, w=w, l=l, ng=ng, row=row, places=places, nets=nets)


def device_row(row, lines):
    block = Block(row)
    extents = []
    wells = {}
    for line in lines:
        kind, places, nets = line["kind"], line["places"], line["nets"]
        if kind == "nmos" and nets[3] != "avss":
            raise RuntimeError(f"{line['name']} has its bulk at {nets[3]}, but every NMOS sits in the avss substrate")
        for x, y in places:
            if kind in ("nmos", "pmos"):
                w = float(line["w"]) / len(places)
                x1, x2, height = mos(block, kind, w, float(line["l"]), int(line["ng"]), x, nets)
                extents.append((x1, x2, line["name"]))
                if kind == "pmos":
                    wells.setdefault(nets[3], []).append((x1 - 0.15, -1.0, x2 + 0.6, height + 1.0))
            elif kind == "ptap":
                block.place(pcell("ptap1", w="0.78u", l="0.78u"), x, y)
                block.mark("Metal1", "avss", x + 0.14, y + 0.09, x + 0.64, y + 0.69)
                block.pin("avss", x + 0.39, y + 0.39)
                if y == 0:
                    extents.append((x, x + 0.78, line["name"]))
            elif kind == "ntap":
                block.place(pcell("ntap1", w="1u", l="1u"), x, y)
                block.mark("Metal1", nets[0], x + 0.08, y + 0.03, x + 0.92, y + 0.97)
                block.pin(nets[0], x + 0.5, y + 0.5)
                extents.append((x, x + 1.0, line["name"]))
                wells.setdefault(nets[0], []).append((x - 0.7, -1.0, x + 1.7, 1.7))
            elif kind == "cmim":
                x1, x2, _ = cmim(block, float(line["w"]), float(line["l"]), x, nets)
                extents.append((x1, x2, line["name"]))

    # Check the clearance between neighbours along the row
    extents.sort()
    for (a1, a2, a), (b1, b2, b) in zip(extents, extents[1:]):
        if b1 - a2 < 0.3:
            raise RuntimeError(f"{a} and {b} in row {row} are {b1 - a2:.2f} um apart")

    # One thick-oxide area over the row, one well for each bulk net
    mos_lines = [line for line in lines if line["kind"] in ("nmos", "pmos", "ptap", "ntap")]
    if mos_lines:
        bbox = block.cell.dbbox()
        block.box("ThickGateOx", bbox.left - 0.4, bbox.bottom - 0.4, bbox.right + 0.4, bbox.top + 0.4)
    areas = {net: pya.DBox(min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes),
                           max(b[3] for b in boxes)) for net, boxes in wells.items()}
    for net, area in areas.items():
        for other, other_area in areas.items():
            if net < other and area.enlarged(pya.DVector(1.8, 1.8)).overlaps(other_area):
                raise RuntimeError(f"the wells of {net} and {other} in row {row} are closer than 1.8 um")
        block.box("NWell", area.left, area.bottom, area.right, area.top)
    return block


def rhigh_strip(line):
    units = int(line["ng"])
    length = float(line["l"]) / units
    top, bottom = line["nets"]
    return resistor_array(line["name"], "rhigh", length, [line["name"]] * units,
                          {line["name"]: (chain(top, units, bottom), "bottom")}, "bottom")


# Channels of Metal2 tracks, stubs of Metal3 and risers of Metal4
class Channel:
    def __init__(self, name, held):
        self.name = name
        self.held = held
        self.pins = []
        self.sides = {}
        self.y = None

    def add(self, pins, side):
        for net, px, py in pins:
            self.pins.append((net, px, py, side))
            self.sides.setdefault(net, set()).add(side)

    def order(self):
        # Put the nets reached from below at the bottom, those from above at the top
        rank = {frozenset(["below"]): 0, frozenset(["below", "above"]): 1, frozenset(["above"]): 2}
        first = {}
        for index, (net, x, y, side) in enumerate(self.pins):
            first.setdefault(net, index)

        # Keep a stub from above clear of a stub from below at the same place
        over = {net: set() for net in first}
        for a, xa, _, side_a in self.pins:
            for b, xb, _, side_b in self.pins:
                if side_a == "above" and side_b == "below" and a != b and abs(xa - xb) < 0.65:
                    over[a].add(b)
        self.nets = []
        waiting = sorted(first, key=lambda net: (rank[frozenset(self.sides[net])], first[net]))
        while waiting:
            net = next((n for n in waiting if not over[n] - set(self.nets)), None)
            if net is None:
                raise RuntimeError(f"channel {self.name} has crossing stubs among {waiting}")
            self.nets.append(net)
            waiting.remove(net)

    def height(self):
        return TRACK * (len(self.held) + 1)

    def track_y(self, net):
        return self.y + TRACK * (self.nets.index(net) + 1)


def main():
    top = layout.create_cell("lw_core")
    wires = []

    def put(block, x, y):
        top.insert(pya.DCellInstArray(block.cell.cell_index(), pya.DTrans(x, y)))
        for layer, net, box in block.wires:
            wires.append((layer, net, box.moved(pya.DVector(x, y))))
        return [(net, snap(px + x), snap(py + y)) for net, px, py in block.pins]

    # Build every block at its own origin
    print("lw_core: drawing the npn array, the resistor arrays and the device rows")
    large = large_array()
    small_low, small_high = small_arrays()
    divider = divider_array()
    npn = npn_array()
    lines = list(device_lines())
    unknown = {line["row"] for line in lines} - set(ROWS)
    if unknown:
        raise RuntimeError(f"devices in unknown rows: {sorted(unknown)}")
    rows = {row: device_row(row, [line for line in lines if line["row"] == row]) for row in ROWS}
    strips = [(rhigh_strip(line), line) for line in lines if line["kind"] == "rhigh"]
    strip_blocks = [strip for strip, _ in strips]

    # Give each channel the blocks whose pins it takes
    feeds = {"bottom": [(large, "above"), (small_low, "above")],
             "trim": [(small_high, "below"), (rows["trim"], "above")] + [(strip, "above") for strip in strip_blocks],
             "divider": [(divider, "above")], "npn": [(npn, "above")]}
    for row in ROWS[1:]:
        feeds[row] = [(rows[row], "above")]
    channels = {name: Channel(name, {net for block, _ in feed for net, _, _ in block.pins})
                for name, feed in feeds.items()}
    blocks = [large, small_low, small_high, divider, npn] + list(rows.values()) + strip_blocks
    bbox = {block.name: block.cell.dbbox() for block in blocks}

    # Find the risers: a net that two channels hold
    holders = {}
    for channel in channels.values():
        for net in sorted(channel.held):
            holders.setdefault(net, []).append(channel.name)
    upper = set(ROWS[1:])
    left = [net for net, names in holders.items() if len(names) > 1 and not set(names) <= upper]
    right = [net for net, names in holders.items() if len(names) > 1 and set(names) <= upper]

    # Stack the right column above the bottom channel, each block above its channel
    x_right = bbox["large_array"].right + 1.2 + TRACK * len(left) + 0.6
    relative = {"large_array": (-bbox["large_array"].left, channels["bottom"].height() - bbox["large_array"].bottom)}
    channels["bottom"].y = 0.0
    y = channels["bottom"].height()

    def stack(name, x, y):
        relative[name] = (x - bbox[name].left, y - bbox[name].bottom)
        return y + bbox[name].height()

    y = stack("small_low", x_right, y)
    y = stack("small_high", x_right, y + 0.6)
    for name, block in [("trim", "trim"), ("divider", "divider_array"), ("npn", "npn_array")] + \
            [(row, row) for row in ROWS[1:]]:
        channels[name].y = y
        y += channels[name].height()
        if name == "trim":
            for strip, line in strips:
                stack(strip.name, x_right + line["places"][0][0], y)
        y = stack(block, x_right, y)
    risers = {}
    for index, net in enumerate(left):
        risers[net] = x_right - 1.2 - TRACK * index
    width_upper = max(relative[row][0] + bbox[row].right for row in ROWS[1:])
    for index, net in enumerate(right):
        risers[net] = width_upper + 1.0 + TRACK * index

    # Insert the blocks and order the tracks by their pins
    placed = {}
    for block in blocks:
        placed[block.name] = put(block, *relative[block.name])
    for name, feed in feeds.items():
        for block, side in feed:
            channels[name].add(placed[block.name], side)
        channels[name].order()

    # Draw the stubs, the tracks and the risers
    print(f"lw_core: routing {len(channels)} channels and {len(risers)} risers")
    router = Block("routing")
    spans = {}
    for name, channel in channels.items():
        for net, x, y, side in channel.pins:
            track_y = channel.track_y(net)
            router.vline("Metal3", x, min(y, track_y), max(y, track_y), net)

            # Join a stub to a via of its net close by, since two vias there would be too close
            landed = spans.setdefault((name, net), [])
            near = [other for other in landed if abs(other - x) < 0.65]
            if near:
                router.hline("Metal3", x, near[0], track_y, net, width=PAD)
            else:
                router.via(x, track_y, 2, 3, net)
                landed.append(x)
    for net, x in risers.items():
        ends = []
        for name in holders[net]:
            track_y = channels[name].track_y(net)
            router.via(x, track_y, 2, 4, net)
            spans[(name, net)].append(x)
            ends.append(track_y)
        router.vline("Metal4", x, min(ends), max(ends), net)
    for (name, net), stops in spans.items():
        router.hline("Metal2", min(stops) - 0.2, max(stops) + 0.2, channels[name].track_y(net), net)

    # Label the ports on their tracks
    for port in PORTS:
        name = next((name for name in channels if port in channels[name].nets), None)
        if name is None:
            raise RuntimeError(f"port {port} has no track")
        x = min(spans[(name, port)])
        y = channels[name].track_y(port)
        router.cell.shapes(PIN_TEXT["Metal2"]).insert(pya.DText(port, pya.DTrans(x, y)))
    put(router, 0, 0)

    check_shorts(wires)

    # Flatten into one cell and write it
    top.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index() and cell.parent_cells() == 0:
            cell.delete()
    box = top.dbbox()
    print(f"lw_core: {box.width():.1f} um by {box.height():.1f} um, {box.area():.0f} um2")
    layout.write(output)
    print(f"lw_core: wrote {output}")


# Refuse two nets whose drawn wiring touches or comes closer than the metal spacing
def check_shorts(wires):
    regions = {}
    for layer, net, box in wires:
        regions.setdefault(layer, {}).setdefault(net, pya.Region()).insert(box.to_itype(layout.dbu))
    problems = []
    for layer, nets in regions.items():
        grow = round(SPACING[layer] / 2 / layout.dbu) - 1
        grown = {net: region.sized(grow) for net, region in nets.items()}
        names = sorted(grown)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                if not grown[a].bbox().overlaps(grown[b].bbox()):
                    continue
                clash = grown[a] & grown[b]
                if not clash.is_empty():
                    spot = clash.bbox().to_dtype(layout.dbu)
                    problems.append(f"{layer}: {a} and {b} near {spot.center()}")
    for problem in problems[:40]:
        print(f"lw_core: short or space error on {problem}")
    if problems:
        raise RuntimeError(f"{len(problems)} shorts or space errors between nets")
    print("lw_core: no two nets of the drawn wiring touch")


main()
