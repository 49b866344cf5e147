import math
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = Path(globals().get("output", ROOT / "build/gds/macula_pixel.gds"))

# mirror unit and groups, drain net: units
UNIT_W = 0.15
UNIT_L = 40.0
MIRROR_GATE = "pd"
MIRROR_GROUPS = {"pd": 25, "vmem": 28, "branch0": 1, "branch1": 2, "branch2": 4, "branch3": 8, "branch4": 16}
MIRROR_COLUMNS = 5
DUMMY_COLUMNS = False

# core devices from left to right: name, w, l, fingers, source, gate, drain and, for a pmos in
# its own well, body; m copies are drawn as fingers

# one slice a trim bit: level shift, dump and join switches
TRIM_SLICES = [(
    ("pmos", [(f"XMtrim_invp{bit}", 0.15, 1.0, 1, "avdd", f"trim{bit}", f"trim{bit}_inv"),
              (f"XMtrim_bufp{bit}", 0.15, 0.13, 1, "avdd", f"trim{bit}_inv", f"trim{bit}_avdd"),
              (f"XMdump{bit}", 0.15, 0.13, 1, "dump", f"trim{bit}_avdd", f"branch{bit}"),
              (f"XMjoin{bit}", 0.15, 0.13, 1, f"branch{bit}", f"trim{bit}_inv", "vmem")]),
    ("nmos", [(f"XMtrim_invn{bit}", 0.15, 0.13, 1, "avss", f"trim{bit}", f"trim{bit}_inv"),
              (f"XMtrim_bufn{bit}", 0.15, 0.13, 1, "avss", f"trim{bit}_inv", f"trim{bit}_avdd")]))
    for bit in range(5)]

# membrane core, its pmos and nmos side by side around the starved node and vout
CORE_PMOS = [
    ("XMdump_load", 0.15, 10.0, 1, "dump", "avss", "avss"),
    ("XMack_invp", 0.15, 1.0, 1, "avdd", "ack", "ack_n"),
    ("XMkeep_switch", 0.5, 0.13, 1, "avdd", "ack_n", "keep"),
    ("XMkeep", 0.5, 0.13, 1, "keep", "vout", "starved"),
    ("XMup1_boost", 3.0, 1.0, 20, "avdd", "vmem", "starved_boost"),
    ("XMup1_switch", 0.5, 0.13, 1, "starved_boost", "ack_n", "starved"),
    ("XMup1", 0.15, 1.0, 1, "avdd", "vmem", "starved"),
    ("XMreset_lift", 0.15, 0.5, 1, "avdd", "vout", "reset_drain"),
    ("XMp6", 2.0, 0.13, 1, "avdd", "drive", "gate"),
    ("XMp5", 0.6, 0.13, 1, "avdd", "kick", "drive"),
    ("XMp4", 1.0, 0.13, 1, "avdd", "vout_b", "kick"),
    ("XMp3", 0.5, 0.13, 1, "avdd", "vout", "vout_b"),
    ("XMup2", 0.5, 0.13, 1, "avdd", "starved", "vout"),
]
CORE_NMOS = [
    ("XMdown2", 0.3, 0.13, 1, "foot2", "starved", "vout"),
    ("XMstarve2", 1.0, 2.0, 1, "avss", "vbn_starve", "foot2"),
    ("XMdown2_reset", 0.5, 0.13, 1, "foot2_reset", "starved", "vout"),
    ("XMdown2_switch", 1.0, 0.13, 1, "avss", "ack", "foot2_reset"),
    ("XMregen", 0.5, 0.13, 1, "regen", "vout", "starved"),
    ("XMregen_switch", 0.5, 0.13, 1, "regen_limit", "ack_n", "regen"),
    ("XMregen_limit", 5.0, 2.0, 5, "avss", "vbn_starve", "regen_limit"),
    ("XMdown1", 0.3, 0.13, 1, "foot1", "vmem", "starved"),
    ("XMstarve1", 1.0, 2.0, 1, "avss", "vbn_starve", "foot1"),
    ("XMdown1_switch", 0.5, 0.13, 1, "foot1_boost", "ack", "starved"),
    ("XMstarve1_boost", 20.0, 2.0, 20, "avss", "vbn_starve", "foot1_boost"),
    ("XMn3", 0.3, 0.13, 1, "avss", "vout", "vout_b"),
    ("XMn4", 0.5, 0.13, 1, "avss", "vout_b", "kick"),
    ("XMn5", 0.3, 0.13, 1, "avss", "kick", "drive"),
    ("XMn6", 1.0, 0.13, 1, "avss", "drive", "gate"),
    ("XMreq", 2.0, 0.13, 1, "avss", "gate", "req_n"),
    ("XMreset_top", 3.0, 0.13, 1, "reset_drain", "vout", "vmem"),
    ("XMreset_ack", 2.0, 0.5, 1, "reset_mid", "ack", "reset_drain"),
    ("XMreset_src", 10.0, 2.0, 10, "avss", "vrefr", "reset_mid"),
    ("XMack_invn", 0.15, 0.13, 1, "avss", "ack", "ack_n"),
]

# rows beside the mirror face down onto the channel, rows under it face up; each row is a run
# of one kind with its own rail
UPPER_ROWS = []
LOWER_ROWS = [*[row for pair in TRIM_SLICES for row in pair], ("pmos", CORE_PMOS), ("nmos", CORE_NMOS)]

# MIM capacitors: name, side, top plate, bottom plate and place; those over the mirror are
# stacked at its right edge, those over the core from the device named
CAPACITORS = [("XCfb", 3.63, "kick", "vmem", "core"), ("XCmem", 8.1, "vmem", "avss", "core")]
CORE_CAPS = "XMup1"

# channel tracks from the top, with empty ones beside pd, vmem and the firing path; nets that lie
# side by side share a track
TRACKS = ["pd", "", "branch0", "branch1", "branch2", "branch3", "branch4", "avdd", "", "", "vmem", "", "",
          "dump", "avss", *[" ".join(f"trim{bit}{end}" for bit in range(5)) for end in ("_avdd", "_inv", "")],
          "vrefr", "reset_mid", "reset_drain", "vbn_starve", "ack_n", "ack", "", "foot1_boost", "starved_boost",
          "keep", "foot2_reset", "regen_limit", "regen", "foot1", "foot2", "", "req_n", "", "gate", "", "drive", "",
          "kick", "", "vout_b", "", "vout", "", "starved"]

# labelled nets: the ports and the inner nets that benches probe
PORTS = "avdd avss pd ack req_n vbn_starve vrefr trim0 trim1 trim2 trim3 trim4".split()
PROBES = ["vmem", "kick", "vout"]

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
          "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
          "topvia1": (125, 0), "topmetal1": (126, 0)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
RAILS = {"pmos": "avdd", "nmos": "avss"}
WIRE = 0.26
PITCH = 0.5
VIA = 0.19
VIA_END = 0.145
GAP = 0.8
WELL_GAP = 2.0
ROW_GAP = 2.5
CLEAR = 1.5
TAP_REACH = 36.0

if "SG13_dev" not in db.Library.library_names():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path += [str(kit), str(kit / "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("macula_pixel")
regions = {name: db.Region() for name in LAYERS}
variants = {}
placed = {}


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x0, y0, x1, y1):
    regions[layer].insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def square(layer, x, y, width, height=None):
    # the centre goes on the grid first, so that every cut keeps its exact size
    height = width if height is None else height
    x, y = nm(x) / 1000, nm(y) / 1000
    rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def stack(x, y, bottom, upper):
    """vias from one metal to another at one point, with small pads between"""
    first, last = METALS.index(bottom), METALS.index(upper)
    for level in range(first, last):
        square(f"via{level + 1}", x, y, VIA)
        if level > first:
            square(METALS[level], x, y, WIRE, 0.56)


def contacts_along(x0, y0, x1, y1, step=0.36):
    count = int(max(abs(x1 - x0), abs(y1 - y0)) / step) + 1
    for index in range(count):
        t = index / (count - 1) if count > 1 else 0.5
        square("cont", x0 + (x1 - x0) * t, y0 + (y1 - y0) * t, 0.16)


def tap(x0, y0, x1, y1, well):
    """n-tap in an n-well or p-tap in the substrate, under metal1"""
    rect("activ", x0, y0, x1, y1)
    rect("metal1", x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        contacts_along(x0 + 0.25, (y0 + y1) / 2, x1 - 0.25, (y0 + y1) / 2)
    else:
        contacts_along((x0 + x1) / 2, y0 + 0.25, (x0 + x1) / 2, y1 - 0.25)
    if well:
        rect("nwell", x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)
    else:
        rect("psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)


def label(text, layer, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(db.Text(text, db.Trans(db.Point(nm(x), nm(y)))))


class Device:
    """one kit PCell variant and the boxes of its layers, in um"""

    def __init__(self, kind, params):
        self.cell = layout.create_cell(kind, "SG13_dev", params)
        self.activ = self.boxes("activ")
        self.poly = self.boxes("poly")
        self.columns = self.boxes("metal1")
        self.width = max((box.right for box in self.activ), default=0)
        self.height = max((box.top for box in self.activ), default=0)

    def boxes(self, layer):
        found = {shape.dbox for shape in self.cell.each_shape(layout.layer(*LAYERS[layer])) if shape.is_box()}
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def edge(self, layer, upward):
        return max(box.top for box in self.boxes(layer)) if upward else min(box.bottom for box in self.boxes(layer))

    def place(self, x, y):
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(x, y)))


def device(kind, w, l, fingers=1):
    key = (kind, w, l, fingers)
    if key not in variants:
        params = {"w": f"{w:g}u", "l": f"{l:g}u"}
        if kind != "cmim":
            params["ng"] = str(fingers)
        variants[key] = Device(kind, params)
    return variants[key]


def gate_contact(unit, x, y, finger, upward, at=None):
    """poly landing, contact and metal1 pad beyond the diffusion, over the finger's middle or at
    a given place along it; returns the pad's centre"""
    poly = unit.poly[finger]
    toward = 1 if upward else -1
    centre = unit.edge("metal1", upward) + toward * 0.36
    edge = unit.edge("poly", upward)
    middle = (poly.left + poly.right) / 2 if at is None else at
    half = max(0.15, (poly.right - poly.left) / 2) if at is None else 0.15
    rect("poly", x + middle - half, y + centre - 0.15, x + middle + half, y + centre + 0.15)
    if poly.left < middle < poly.right:
        rect("poly", x + max(poly.left, middle - half), y + edge, x + min(poly.right, middle + half), y + centre)
    if len(unit.poly) > 1:
        strap = max(unit.poly[-1].right, middle + half)
        rect("poly", x + unit.poly[0].left, y + edge, x + strap, y + edge + toward * 0.3)
    square("cont", x + middle, y + centre, 0.16)
    square("metal1", x + middle, y + centre, WIRE, 0.36)
    return x + middle, y + centre


# mirror
def distance(spot):
    return (spot[0] * 1.1) ** 2 + (spot[1] * (UNIT_L + 1.0)) ** 2


def opposite(spot):
    return (-spot[0], -spot[1])


def centroid_plan(columns):
    """spots (row and column from the centre) of every group, each group centred on the array"""
    rows = 1
    while rows * columns <= 4 * sum(MIRROR_GROUPS.values()):
        plan = try_plan(rows, columns)
        if plan:
            return rows, plan
        rows += 2
    raise SystemExit("no common-centroid plan for the mirror")


def try_plan(rows, columns):
    free = {(row, column) for row in range(-(rows // 2), rows // 2 + 1)
            for column in range(-(columns // 2), columns // 2 + 1)}
    if len(free) < sum(MIRROR_GROUPS.values()):
        return None
    plan = {net: [] for net in [*MIRROR_GROUPS, "avdd"]}

    def take(net, spots):
        free.difference_update(spots)
        plan[net] += spots

    odd = sorted((net for net, count in MIRROR_GROUPS.items() if count % 2), key=MIRROR_GROUPS.get)
    take(odd[0] if odd else "avdd", [(0, 0)])
    for net in odd[1:]:
        # Another odd group takes three outer spots that add up to zero and leaves their
        # mirror images to dummies, so its centroid stays on the centre as well.
        outer = sorted(free, key=distance, reverse=True)
        triple = next(((p, q, (-p[0] - q[0], -p[1] - q[1])) for p in outer for q in outer
                       if len({p, q, opposite(p), opposite(q), (-p[0] - q[0], -p[1] - q[1]), (p[0] + q[0], p[1] + q[1])}) == 6
                       and {opposite(p), opposite(q), (-p[0] - q[0], -p[1] - q[1]), (p[0] + q[0], p[1] + q[1])} <= free),
                      None)
        if triple is None:
            return None
        take(net, list(triple))
        take("avdd", [opposite(spot) for spot in triple])
    pairs = sorted({min(spot, opposite(spot)) for spot in free}, key=lambda spot: (distance(spot), spot))
    wanted = {net: (count - len(plan[net])) // 2 for net, count in MIRROR_GROUPS.items()}
    share = sum(wanted.values())
    if share > len(pairs):
        return None
    dealt = dict.fromkeys(wanted, 0)
    for index, spot in enumerate(pairs):
        net = "avdd"
        if index < share:
            # pairs go out from the centre to each group in proportion to its size
            net = max((net for net in wanted if dealt[net] < wanted[net]),
                      key=lambda net: (wanted[net] * (index + 1) / share - dealt[net], wanted[net]))
            dealt[net] += 1
        take(net, [spot, opposite(spot)])
    return plan


def draw_mirror(x0, y0):
    """the array, its dummies and an n-tap ring; returns the column wires (net, x, top), the ring and the plan.
    Each column has its gate and avdd wires on its left and the drain wires on its right."""
    unit = device("pmos", UNIT_W, UNIT_L)
    source, drain, poly = unit.columns[0], unit.columns[-1], unit.poly[0]
    # vmem keeps the drain wires between itself and the gate wire, and some room on its other side
    drains = [net for net in MIRROR_GROUPS if net != "vmem"][::-1]
    wire_x = {"avdd": -0.35, "gate": -0.85, "vmem": unit.width + 0.35}
    wire_x |= {net: unit.width + 0.35 + CLEAR + index * PITCH for index, net in enumerate(drains)}
    column_pitch = nm(max(wire_x.values()) + 1.35 + 0.0049) / 1000
    rows, plan = centroid_plan(MIRROR_COLUMNS)
    owner = {spot: net for net, spots in plan.items() for spot in spots}
    extra = 1 if DUMMY_COLUMNS else 0
    columns = MIRROR_COLUMNS + 2 * extra
    pad_top = unit.edge("metal1", True) + 0.54
    row_pitch = nm(max(pad_top + 0.18 - source.bottom, pad_top - 0.03 + 0.18 - poly.bottom) + 0.0049) / 1000
    band = (source.bottom + source.top) / 2

    # n-tap strips across a tall array, in pairs placed symmetrically so that no centroid moves
    total = rows + 2
    pairs = 0 if total * row_pitch < TAP_REACH else math.ceil((total * row_pitch / TAP_REACH - 1) / 2)
    cuts = sorted({round(index * total / (2 * pairs + 1)) for index in range(1, pairs + 1)}
                  | {total - round(index * total / (2 * pairs + 1)) for index in range(1, pairs + 1)})
    strip = nm(pad_top + 0.18 + 0.5 + 0.3 - unit.boxes("psd")[0].bottom + 0.0049) / 1000 - row_pitch
    row_y = [y0 + row * row_pitch + strip * sum(cut <= row for cut in cuts) for row in range(total)]

    reach = {}
    for row in range(total):
        for column in range(columns):
            net = owner.get((row - 1 - rows // 2, column - extra - MIRROR_COLUMNS // 2), "avdd")
            gate = "gate" if net != "avdd" else "avdd"
            x, y = x0 + column * column_pitch, row_y[row]
            unit.place(x, y)
            # a short gate tab at the source end keeps the long gate off the wiring
            gate_x, gate_y = gate_contact(unit, x, y, 0, upward=True, at=poly.left + 0.15)
            rect("metal1", x + wire_x[gate] - VIA_END, gate_y - 0.13, gate_x + 0.13, gate_y + 0.13)
            rect("metal1", x + wire_x["avdd"] - VIA_END, y + source.bottom, x + source.right, y + source.top)
            if net == "avdd":
                rect("metal1", x + source.left, y + drain.bottom, x + drain.right, y + drain.top)
            else:
                rect("metal1", x + drain.left, y + drain.bottom, x + wire_x[net] + VIA_END, y + drain.top)
            for wire, level in (("avdd", y + band), (net, y + band), (gate, gate_y)):
                square("via1", x + wire_x[wire], level, VIA)
                reach[(column, wire)] = max(reach.get((column, wire), level), level)

    # one implant over each part of the array, since the gaps between the units' own are under pSD.b
    implant = unit.boxes("psd")[0]
    right = x0 + (columns - 1) * column_pitch
    edges = [0, *cuts, total]
    for low, high in zip(edges, edges[1:]):
        rect("psd", x0 + implant.left, row_y[low] + implant.bottom, right + implant.right, row_y[high - 1] + implant.top)
    ring = guard_ring(x0 + wire_x["gate"] - 1.0, y0 + implant.bottom - 1.0,
                      right + max(wire_x.values()) + 1.0, row_y[-1] + pad_top + 1.0)
    strips = [row_y[cut - 1] + pad_top + 0.18 + 0.25 for cut in cuts]
    for level in strips:
        tap(ring.left + 0.5, level - 0.25, ring.right - 0.5, level + 0.25, well=True)
    wires = []
    for (column, net), high in reach.items():
        x = x0 + column * column_pitch + wire_x[net]
        if net == "avdd":
            for level in [ring.bottom + 0.25, ring.top - 0.25, *strips]:
                square("via1", x, level, VIA)
            high = ring.top - 0.25
        wires.append((MIRROR_GATE if net == "gate" else net, x, high + VIA_END))
    return wires, ring, rows, plan


def guard_ring(x0, y0, x1, y1, width=0.5):
    """an n-tap ring in its own n-well"""
    for box in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        rect("activ", *box)
        rect("metal1", *box)
    middle = width / 2
    contacts_along(x0 + middle, y0 + middle, x1 - middle, y0 + middle)
    contacts_along(x0 + middle, y1 - middle, x1 - middle, y1 - middle)
    contacts_along(x0 + middle, y0 + middle + 0.36, x0 + middle, y1 - middle - 0.36)
    contacts_along(x1 - middle, y0 + middle + 0.36, x1 - middle, y1 - middle - 0.36)
    rect("nwell", x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)
    return db.DBox(x0, y0, x1, y1)


# core rows
def draw_row(kind, entries, x0, y0, upward):
    """devices aligned on the channel side at y0, their rail on the far side.
    Returns the terminals for the channel (net, x, y) and the row's right end"""
    rail_net = RAILS[kind]
    toward = 1 if upward else -1
    units = [device(kind, *entry[1:4]) for entry in entries]
    # the rail's tap keeps clear of the pmos implant or the nmos gates
    guard, margin = ("psd", 0.6) if kind == "pmos" else ("poly", 0.7)
    if upward:
        rail = min(y0 - unit.height + unit.edge(guard, False) for unit in units) - margin
    else:
        rail = max(y0 + unit.edge(guard, True) for unit in units) + margin
    terminals, wells, x = [], [], x0
    for unit, (name, w, l, fingers, source, gate, drain, *own) in zip(units, entries):
        own_well = bool(own) and own[0] != rail_net
        if own_well and kind != "pmos":
            raise SystemExit(f"{name}: only a pmos can have a body of its own")
        x += WELL_GAP if own_well else 0
        y = y0 - unit.height if upward else y0
        unit.place(x, y)
        placed[name] = x
        nets = [drain if index % 2 else source for index in range(fingers + 1)]
        level = y + unit.edge("metal1", upward) - toward * 0.13
        for index, (box, net) in enumerate(zip(unit.columns, nets)):
            middle = x + (box.left + box.right) / 2
            if net == rail_net:
                rect("metal1", x + box.left, y + (box.bottom if upward else box.top), x + box.right, rail)
                continue
            if fingers == 1:
                # the jog keeps the wires of source, gate and drain a pitch apart
                via_x = middle - 0.3 if index == 0 else middle + 0.3
                rect("metal1", min(via_x - VIA_END, x + box.left), level - 0.13,
                     max(via_x + VIA_END, x + box.right), level + 0.13)
            else:
                via_x = middle
                square("metal1", via_x, level, WIRE, 0.36)
            terminals.append((net, via_x, level))
        if fingers > 1 and l < 0.6:
            # short fingers leave no room for a wire between them, so the gate leaves past the last one
            terminals.append((gate, *gate_contact(unit, x, y, fingers - 1, upward, at=unit.columns[-1].right + 0.47)))
            x += 0.6
        else:
            terminals.append((gate, *gate_contact(unit, x, y, fingers // 2, upward)))
        if own_well:
            tap_x = x + unit.width + 0.85
            tap(tap_x - 0.25, level - 0.25, tap_x + 0.25, level + 0.25, well=True)
            rect("nwell", x - 0.31, y - 0.31, tap_x + 0.5, y + unit.height + 0.31)
            terminals.append((own[0], tap_x, level))
            x = tap_x + 0.25 + WELL_GAP
        else:
            wells.append((x, x + unit.width))
            x += unit.width + GAP
    right = x - GAP
    # the rail's tap and the row's n-well stop short of a well of its own
    pieces = []
    for left, end in wells:
        if pieces and left - pieces[-1][1] < GAP + 3.0:
            pieces[-1][1] = end
        else:
            pieces.append([left, end])
    for left, end in pieces:
        tap(left - 0.5, rail - 0.25, end + 0.5, rail + 0.25, well=kind == "pmos")
        if kind == "pmos":
            rect("nwell", left - 0.8, y0 + toward * 0.8, end + 0.8, rail - toward * 0.6)
    rect("metal1", x0 - 1.2, rail - 0.25, right + 0.5, rail + 0.25)
    terminals.append((rail_net, x0 - 0.85, rail))
    return terminals, right


# capacitors
def free_x(x, taken):
    """the nearest place left of x that keeps a pitch from every other metal4 wire"""
    x = nm(x) / 1000
    while any(abs(x - other) < PITCH + 0.1 for other in taken):
        x -= 0.1
    taken.append(x)
    return x


def draw_cap(side, upper, lower, x0, y, taken):
    """one MIM capacitor with its lower left corner at (x0, y); each plate reaches its track on metal4.
    Returns the drops (net, x, y) and the capacitor's box"""
    cap = device("cmim", side, side)
    plate = cap.boxes("metal5")[0]
    cap.place(x0, y)
    # bottom plate: a metal5 tab near its lower edge
    level = y + plate.bottom + 0.4
    x = free_x(x0 + plate.left - 0.8, taken)
    rect("metal5", x - 0.3, level - 0.3, x0 + plate.left + 0.1, level + 0.3)
    square("via4", x, level, VIA)
    square("metal4", x, level, 0.5)
    drops = [(lower, x, level)]
    # top plate: a topmetal1 tab to a metal5 island further out
    level = y + side / 2
    x = free_x(x - CLEAR, taken)
    rect("topmetal1", x - 0.82, level - 0.82, x0 + side / 2, level + 0.82)
    square("topvia1", x, level, 0.42)
    square("metal5", x, level, 0.8)
    square("via4", x, level, VIA)
    square("metal4", x, level, 0.5)
    drops.append((upper, x, level))
    return drops, plate.moved(x0, y)


def draw_channel(upper, lower, drops, y0):
    """one metal3 track a net; metal2 wires come down from the mirror and the rows above,
    metal4 wires up from the rows below and down from the capacitors"""
    level = {net: y0 - 0.4 - index * PITCH for index, names in enumerate(TRACKS) for net in names.split()}
    unknown = sorted({net for net, _, _ in upper + lower + drops} - set(level))
    if unknown:
        raise SystemExit(f"nets without a track: {' '.join(unknown)}")
    spans = {}
    for net, x, y in upper:
        rect("metal2", x - WIRE / 2, level[net] - VIA_END, x + WIRE / 2, y)
        square("via2", x, level[net], VIA)
        spans.setdefault(net, []).append(x)
    for net, x, y in lower + drops:
        rect("metal4", x - WIRE / 2, min(y, level[net]) - VIA_END, x + WIRE / 2, max(y, level[net]) + VIA_END)
        square("via3", x, level[net], VIA)
        spans.setdefault(net, []).append(x)
    extent = {}
    for net, xs in spans.items():
        # a track with one via is stretched to the least metal3 area
        left = min(xs) - VIA_END
        extent[net] = (left, max(max(xs) + VIA_END, left + 0.6))
        rect("metal3", extent[net][0], level[net] - WIRE / 2, extent[net][1], level[net] + WIRE / 2)
    for names in TRACKS:
        pieces = sorted(extent[net] + (net,) for net in names.split() if net in extent)
        for (_, end, net), (start, _, other) in zip(pieces, pieces[1:]):
            if start - end < 0.3:
                raise SystemExit(f"{net} and {other} overlap on their shared track")
    return level, spans


def build():
    # upper band: mirror and rows facing down
    wires, ring, rows, plan = draw_mirror(2.0, 2.0)
    upper = list(wires)
    x = ring.right + 2.0
    for kind, entries in UPPER_ROWS:
        terminals, right = draw_row(kind, entries, x, 1.2, upward=False)
        for net, via_x, y in terminals:
            square("via1", via_x, y, VIA)
            upper.append((net, via_x, y + VIA_END))
        x = right + ROW_GAP

    # lower band: rows facing up under the channel
    lower = []
    x = ring.left + 1.5
    channel_bottom = -0.4 - len(TRACKS) * PITCH
    for kind, entries in LOWER_ROWS:
        terminals, right = draw_row(kind, entries, x, channel_bottom - 1.2, upward=True)
        for net, via_x, y in terminals:
            stack(via_x, y, "metal1", "metal4")
            lower.append((net, via_x, y))
        x = right + ROW_GAP

    # capacitors: one stack over the mirror's right edge and one over the core from CORE_CAPS
    taken = [x for _, x, _ in lower]
    drops = []
    stacks = {"mirror": (ring.right - 2.1, ring.bottom + 1.5), "core": (placed.get(CORE_CAPS, ring.left) + 3.0, channel_bottom - 6.0)}
    for name, side, top_plate, bottom_plate, over in CAPACITORS:
        x, y = stacks[over]
        found, box = draw_cap(side, top_plate, bottom_plate, x - side if over == "mirror" else x, y, taken)
        stacks[over] = (x, box.top + 2.5)
        drops += found

    level, spans = draw_channel(upper, lower, drops, 0.0)
    for name, region in regions.items():
        top.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
    for net in PORTS + PROBES:
        label(net, "metal3", min(spans[net]), level[net])
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box = top.dbbox()
    print(f"macula_pixel: {box.width():.2f} x {box.height():.2f} um, mirror of {rows} x {MIRROR_COLUMNS} units "
          f"with {len(plan['avdd'])} dummies inside, written to {OUTPUT}")


build()
