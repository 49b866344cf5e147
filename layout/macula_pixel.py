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
MIRROR_GROUPS = {"pd": 19, "vmem": 28, "branch0": 1, "branch1": 2, "branch2": 4, "branch3": 8, "branch4": 16}
CENTRE_ROWS = 3

# mirror floorplan, in um along a unit from its drain column toward the vmem wire
HALF_GAP = 4.65
STRIP_CLEAR = 0.45
GATE_LINES = -0.6
DUMP_LINE = -2.8
PD_LINE = -3.5
JOIN_LINES = 2.0
CAP_CLEAR = 2.0

# core devices from left to right: name, w, l, fingers, source, gate, drain and, for a pmos in
# its own well, body; m copies are drawn as fingers, and more than FOLD fingers are folded in two.
# A source given as a pair names the first column and then the others.
FOLD = 12

# one slice a trim bit: level shift
TRIM_SLICES = [(
    ("pmos", [(f"XMtrim_invp{bit}", 0.15, 1.0, 1, "avdd", f"trim{bit}", f"trim{bit}_inv"),
              (f"XMtrim_bufp{bit}", 0.15, 0.13, 1, "avdd", f"trim{bit}_inv", f"trim{bit}_avdd")]),
    ("nmos", [(f"XMtrim_invn{bit}", 0.15, 0.13, 1, "avss", f"trim{bit}", f"trim{bit}_inv"),
              (f"XMtrim_bufn{bit}", 0.15, 0.13, 1, "avss", f"trim{bit}_inv", f"trim{bit}_avdd")]))
    for bit in range(5)]

DUMP_LOAD = [("XMdump_load", 0.15, 10.0, 1, "dump", "avss", "avss")]

# firing core: a pmos row facing down over an nmos row facing up, with a channel of its own
# between them, so that starved and the firing path are short local wires. The kick chain is on
# the left, the starved devices with their feet in the middle and the boost arrays on the right.
# Sources and drains are swapped where that brings a terminal next to its partner.
CORE_NMOS = [
    ("XMreset_src", 10.0, 2.0, 10, "avss", "vrefr", "reset_mid"),
    ("XMack_invn", 0.15, 0.13, 1, "avss", "ack", "ack_n"),
    ("XMreq", 2.0, 0.13, 1, "req_n", "gate", "avss"),
    ("XMn6", 1.0, 0.13, 1, "gate", "drive", "avss"),
    ("XMn5", 0.3, 0.13, 1, "drive", "kick", "avss"),
    ("XMn4", 0.5, 0.13, 1, "kick", "vout_b", "avss"),
    ("XMn3", 0.3, 0.13, 1, "vout_b", "vout", "avss"),
    ("XMreset_ack", 2.0, 0.5, 1, "reset_mid", "ack", "reset_drain"),
    ("XMreset_top", 3.0, 0.13, 1, "reset_drain", "reset_gate", "vmem"),
    ("XMreset_pass_n", 0.3, 0.13, 1, "vout", "ack", "reset_gate"),
    ("XMreset_clear", 0.15, 0.13, 1, "reset_gate", "ack_n", "avss"),
    ("XMstarve2", 1.0, 2.0, 1, "avss", "vbn_starve", "foot2"),
    ("XMdown2", 0.3, 0.13, 1, "foot2", "starved", "vout"),
    ("XMdown2_reset", 0.5, 0.13, 1, "vout", "starved", "foot2_reset"),
    ("XMdown2_switch", 1.0, 0.13, 1, "foot2_reset", "ack", "avss"),
    ("XMregen_switch", 0.5, 0.13, 1, "regen_limit", "ack_n", "regen"),
    ("XMregen", 0.5, 0.13, 1, "regen", "vout", "starved"),
    ("XMdown1", 0.3, 0.13, 1, "starved", "vmem", "foot1"),
    ("XMstarve1", 1.0, 2.0, 1, "foot1", "vbn_starve", "avss"),
    ("XMdown1_switch", 0.5, 0.13, 1, "starved", "ack", "foot1_boost"),
    ("XMstarve1_boost", 20.0, 2.0, 20, "avss", "vbn_starve", "foot1_boost"),
    ("XMregen_limit", 5.0, 2.0, 5, "avss", "vbn_starve", "regen_limit"),
]
CORE_PMOS = [
    ("XMack_invp", 0.15, 1.0, 1, "avdd", "ack", "ack_n"),
    ("XMp6", 2.0, 0.13, 1, "gate", "drive", "avdd"),
    ("XMp5", 0.6, 0.13, 1, "drive", "kick", "avdd"),
    ("XMp4", 1.0, 0.13, 1, "kick", "vout_b", "avdd"),
    ("XMp3", 0.5, 0.13, 1, "vout_b", "vout", "avdd"),
    ("XMreset_lift", 0.15, 0.5, 1, "avdd", "reset_gate", "reset_drain"),
    ("XMreset_pass_p", 0.5, 0.13, 1, "vout", "ack_n", "reset_gate"),
    ("XMup2", 0.5, 0.13, 1, "vout", "starved", "avdd"),
    ("XMkeep_switch", 0.5, 0.13, 1, "avdd", "ack_n", "keep"),
    ("XMkeep", 0.5, 0.13, 1, "keep", "vout", "starved"),
    ("XMup1_switch", 0.5, 0.13, 1, "starved", "ack_n", "starved_boost"),
    # XMup1 is the first finger of its twenty copies, with a drain of its own
    ("XMup1_boost", 3.15, 1.0, 21, ("starved", "starved_boost"), "vmem", "avdd"),
]
# pmos devices placed no further left than an nmos device under them, and how far beyond it;
# the ack inverter's offset keeps its two gate risers a pitch apart
CORE_ALIGN = {"XMack_invp": ("XMack_invn", 0.1), "XMp6": ("XMn6", 0), "XMp3": ("XMn3", 0), "XMup2": ("XMdown2", 0)}
# joined arrays that reach their partner from the right end
STRAP_RIGHT = {"XMreset_src"}
# local tracks from the pmos side down, starved lowest beside the quiet feet and away from vout;
# the other nets rise straight to the channel
CORE_TRACKS = ["gate kick keep starved_boost", "reset_gate", "vout", "drive vout_b reset_drain", "ack_n", "reset_mid regen_limit",
               "foot2 foot2_reset regen foot1 foot1_boost", "starved"]

# rows beside the mirror face down onto the channel, rows under it face up; each row is a run
# of one kind with its own rail
UPPER_ROWS = [("pmos", DUMP_LOAD)]
LOWER_ROWS = [*[row for pair in TRIM_SLICES[:3] for row in pair], ("core", None),
              *[row for pair in TRIM_SLICES[3:] for row in pair]]

# MIM capacitors beside the vmem wire: name, side, top plate, bottom plate and the side they take
CAPACITORS = [("XCmem", 8.1, "vmem", "avss", 1), ("XCfb", 3.63, "kick", "vmem", -1)]

# channel tracks from the top, with empty ones beside pd and vmem; nets that lie side by side
# share a track, and vmem is the lowest, right over the core
TRACKS = ["pd", "vrefr", "avdd", "", "dump", "avss", *[f"trim{bit}_avdd" for bit in range(5)],
          " ".join(f"trim{bit}" for bit in range(5)), *[f"trim{bit}_inv" for bit in range(5)],
          "vbn_starve", "ack", "req_n", "", "kick", "", "", "vmem"]

# labelled nets: the ports and the inner nets that benches probe
PORTS = "avdd avss pd ack req_n vbn_starve vrefr trim0 trim1 trim2 trim3 trim4".split()
PROBES = ["vmem", "kick", "vout", "dump"]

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


def fail(message):
    # klayout -zz ends quietly with status 0 on SystemExit, which would leave an old GDS in place
    raise RuntimeError(message)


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


def gate_contact(unit, x, y, finger, upward, at=None, strap=True):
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
    if strap and len(unit.poly) > 1:
        end = max(unit.poly[-1].right, middle + half)
        rect("poly", x + unit.poly[0].left, y + edge, x + end, y + edge + toward * 0.16)
    square("cont", x + middle, y + centre, 0.16)
    square("metal1", x + middle, y + centre, WIRE, 0.36)
    return x + middle, y + centre


# mirror
def distance(spot):
    return (spot[0] * 1.1) ** 2 + (spot[1] * (UNIT_L + 1.0) / 2) ** 2


def opposite(spot):
    return (-spot[0], -spot[1])


def centroid_plan():
    """spots (row from the centre, and column -1, 0 or 1) of every group, each group centred on the array"""
    rows = CENTRE_ROWS
    while 2 * rows <= 4 * sum(MIRROR_GROUPS.values()):
        plan = try_plan(rows)
        if plan:
            return rows, plan
        rows += 2
    fail("no common-centroid plan for the mirror")


def try_plan(rows):
    # Two columns face each other across the vmem wire. The middle rows hold one unit each,
    # centred on the array, since an odd group needs a spot on the centre.
    free = {(row, column) for row in range(-(rows // 2), rows // 2 + 1)
            for column in ((0,) if abs(row) <= CENTRE_ROWS // 2 else (-1, 1))}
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


def draw_mirror(centre, y0):
    """the array, its dummies and an n-tap ring; returns the metal2 wires (net, x, top), the metal3
    lines (net, x, top), the ring and the plan. Each column has its gate and avdd wires on its outer
    side and its pd wire over the units near their drains. Every trim unit has its join and dump
    switches in the gap beside its drain, where the vmem wire runs down the middle."""
    unit = device("pmos", UNIT_W, UNIT_L)
    source, drain, poly = unit.columns[0], unit.columns[-1], unit.poly[0]
    tip = (drain.left + drain.right) / 2
    reach = tip + HALF_GAP
    # column: sign of the unit's x axis, its origin and the side of its drain wires
    frames = {-1: (1, centre - reach, -1), 1: (-1, centre + reach, 1), 0: (1, centre - unit.width / 2, 1)}
    outer = {"avdd": reach + 0.35, "gate": reach + 0.85}
    pd_offset = HALF_GAP - PD_LINE
    rows, plan = centroid_plan()
    owner = {spot: net for net, spots in plan.items() for spot in spots}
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

    vias, lines = {}, {}
    for row in range(total):
        middle = row - 1 - rows // 2
        for column in ((0,) if abs(middle) <= CENTRE_ROWS // 2 else (-1, 1)):
            net = owner.get((middle, column), "avdd")
            sign, origin, side = frames[column]
            y = row_y[row]

            def local(layer, x0, y0, x1, y1):
                rect(layer, origin + sign * x0, y + y0, origin + sign * x1, y + y1)

            def wire(name, x, level):
                square("via1", x, y + level, VIA)
                vias[(name, x)] = max(vias.get((name, x), y + level), y + level)

            def line(name, at, level, pad):
                """a via2, with a via1 and a metal2 pad under it if asked, onto a metal3 line"""
                x = origin + sign * at
                if pad:
                    square("via1", x, y + level, VIA)
                    square("metal2", x, y + level, 0.56, WIRE)
                square("via2", x, y + level, VIA)
                lines[(name, x)] = max(lines.get((name, x), y + level), y + level)

            turn = db.DTrans.M90 if sign < 0 else db.DTrans.R0
            top.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(turn, origin, y)))
            # a short gate tab at the source end keeps the long gate off the wiring
            tab, level = poly.left + 0.15, unit.edge("metal1", True) + 0.36
            local("poly", poly.left, unit.edge("poly", True), tab + 0.15, level + 0.15)
            square("cont", origin + sign * tab, y + level, 0.16)
            gate = "gate" if net != "avdd" else "avdd"
            # the middle rows reach the wires of the left column
            avdd_x, gate_x = centre - sign * outer["avdd"], centre - sign * outer[gate]
            rect("metal1", gate_x - sign * VIA_END, y + level - 0.13, origin + sign * (tab + 0.13), y + level + 0.13)
            local("metal1", tab - 0.13, level - 0.18, tab + 0.13, level + 0.18)
            rect("metal1", avdd_x - sign * VIA_END, y + source.bottom, origin + sign * source.right, y + source.top)
            wire("avdd", avdd_x, band)
            wire(MIRROR_GATE if gate == "gate" else "avdd", gate_x, level)
            if net == "avdd":
                local("metal1", source.left, drain.bottom, drain.right, drain.top)
                continue
            if net.startswith("branch"):
                bit = int(net[len("branch"):])
                draw_switches(local, wire, line, origin, sign, y, tip, centre, bit, reverse=column == 0)
                continue
            x = centre if net == "vmem" else centre + side * pd_offset
            end = (x - origin) * sign
            local("metal1", min(end - VIA_END, drain.left), drain.bottom, max(end + VIA_END, drain.right), drain.top)
            wire(net, x, band)

    # one implant over each part of the array, since the gaps between the units' own are under pSD.b
    implant = unit.boxes("psd")[0]
    edges = [0, *cuts, total]
    for low, high in zip(edges, edges[1:]):
        rect("psd", centre - reach + implant.left, row_y[low] + implant.bottom,
             centre + reach - implant.left, row_y[high - 1] + implant.top)
    ring = guard_ring(centre - outer["gate"] - 1.0, y0 + implant.bottom - 1.0,
                      centre + outer["gate"] + 1.0, row_y[-1] + pad_top + 1.0)
    strips = [row_y[cut - 1] + pad_top + 0.18 + 0.25 for cut in cuts]
    for level in strips:
        tap(ring.left + 0.5, level - 0.25, ring.right - 0.5, level + 0.25, well=True)
    wires = []
    for (net, x), high in vias.items():
        if net == "avdd":
            for level in [ring.bottom + 0.25, ring.top - 0.25, *strips]:
                square("via1", x, level, VIA)
            high = ring.top - 0.25
        wires.append((net, x, high + VIA_END))
    return wires, [(net, x, high + VIA_END) for (net, x), high in lines.items()], ring, rows, plan


def draw_switches(local, wire, line, origin, sign, y, tip, middle, bit, reverse):
    """join and dump switch of one trim unit beside its drain column at tip, in the unit's frame.
    Seen from the drain the strip holds dump, branch and vmem, with the dump switch's gate line,
    the dump line and the pd wire over the unit and the join's gate line toward the vmem wire. The
    middle unit turns the strip round (vmem, branch, dump) and takes lines of its own past it."""
    if bit == 0 and not reverse:
        fail("the single unit of branch0 belongs in the middle row")
    switch = device("pmos", UNIT_W, 0.13)
    band, lane = 0.15, 0.64
    start = tip + STRIP_CLEAR
    centre_at = (middle - origin) * sign

    def dot(layer, at, level, size):
        square(layer, origin + sign * at, y + level, size)

    turn = db.DTrans.M90 if sign < 0 else db.DTrans.R0
    for shift in (0.0, 0.57):
        top.insert(db.DCellInstArray(switch.cell.cell_index(), db.DTrans(turn, origin + sign * (start + shift), y)))
    gates = (f"trim{bit}_inv", f"trim{bit}_avdd") if reverse else (f"trim{bit}_avdd", f"trim{bit}_inv")

    # gate landings: the first jogs onto the shared column, the second past the far column
    local("poly", start + 0.37, 0.405, start + 0.75, lane + 0.15)
    local("poly", start + 0.94, 0.405, start + 1.07, lane - 0.15)
    local("poly", start + 0.94, lane - 0.15, start + 1.6, lane + 0.15)
    pads = (start + 0.6, start + 1.45)
    for at in pads:
        dot("cont", at, lane, 0.16)
        local("metal1", at - 0.13, lane - 0.18, at + 0.13, lane + 0.18)

    # branch node: drain column to the shared column on metal2
    for at in (tip, start + 0.72):
        local("metal1", at - 0.18, band - 0.13, at + 0.18, band + 0.13)
        dot("via1", at, band, VIA)
    local("metal2", tip - VIA_END, band - 0.13, start + 0.72 + VIA_END, band + 0.13)

    if not reverse:
        # dump rises beside the drain and runs out over the unit
        dump_at, gate_at = tip + DUMP_LINE, tip + GATE_LINES - 0.5 * (bit - 1)
        local("metal1", start + 0.07, band - 0.13, start + 0.23, lane + 0.13)
        local("metal1", dump_at - VIA_END, lane - 0.13, start + 0.23, lane + 0.13)
        line("dump", dump_at, lane, True)
        # dump switch gate out on metal2
        dot("via1", pads[0], lane, VIA)
        local("metal2", gate_at - VIA_END, lane - 0.13, pads[0] + VIA_END, lane + 0.13)
        line(gates[0], gate_at, lane, False)
        # join gate in on metal1, vmem along the band
        join_at = start + JOIN_LINES + 0.5 * (bit - 1)
        local("metal1", pads[1], lane - 0.13, join_at + VIA_END, lane + 0.13)
        line(gates[1], join_at, lane, True)
        local("metal1", start + 1.21, band - 0.13, centre_at + VIA_END, band + 0.13)
        wire("vmem", middle, band)
        return

    # turned strip: vmem back over the unit in the gate lane, lines past the dump column
    local("metal1", start + 0.07, band - 0.13, start + 0.23, lane + 0.13)
    local("metal1", centre_at - VIA_END, lane - 0.13, start + 0.23, lane + 0.13)
    wire("vmem", middle, lane)
    dump_at, inv_at, avdd_at = start + 2.0, start + 2.5, start + 3.2
    local("metal1", start + 1.21, band - 0.13, dump_at + VIA_END, band + 0.13)
    line("dump", dump_at, band, True)
    dot("via1", pads[0], lane, VIA)
    local("metal2", pads[0] - VIA_END, lane - 0.13, inv_at + VIA_END, lane + 0.13)
    line(gates[0], inv_at, lane, False)
    local("metal1", pads[1], lane - 0.13, avdd_at + VIA_END, lane + 0.13)
    line(gates[1], avdd_at, lane, True)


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
def halves(kind, w, l, fingers):
    """a device, or the two halves that a long run of fingers is folded into"""
    if fingers <= FOLD:
        return device(kind, w, l, fingers), None
    back = (fingers - 1) // 2
    return (device(kind, round(w * (fingers - back) / fingers, 3), l, fingers - back),
            device(kind, round(w * back / fingers, 3), l, back))


def fold_shift(front, back, upward):
    """offset of the far half, which shares a gate strap with the near one"""
    if upward:
        return front.edge("poly", False) - 0.16 - back.edge("poly", True)
    return front.edge("poly", True) + 0.16 - back.edge("poly", False)


def far_edge(front, back, layer, upward):
    if back is None:
        return front.edge(layer, not upward)
    return fold_shift(front, back, upward) + back.edge(layer, not upward)


def rail_depth(kind, entries, upward):
    """distance from the channel side of a row to the middle of its rail"""
    units = [halves(kind, *entry[1:4]) for entry in entries]
    # the rail's tap keeps clear of the pmos implant or the nmos gates
    guard, margin = ("psd", 0.6) if kind == "pmos" else ("poly", 0.7)
    if upward:
        return max(unit.height - far_edge(unit, back, guard, upward) for unit, back in units) + margin
    return max(far_edge(unit, back, guard, upward) for unit, back in units) + margin


def draw_row(kind, entries, x0, y0, upward, align=None):
    """devices aligned on the channel side at y0, their rail on the far side, each no further left
    than align asks. Returns the terminals for the channel (net, x, y) and the row's right end"""
    rail_net = RAILS[kind]
    toward = 1 if upward else -1
    units = [halves(kind, *entry[1:4]) for entry in entries]
    rail = y0 - toward * rail_depth(kind, entries, upward)
    terminals, wells, x = [], [], x0
    for (unit, back), (name, w, l, fingers, source, gate, drain, *own) in zip(units, entries):
        own_well = bool(own) and own[0] != rail_net
        if own_well and kind != "pmos":
            fail(f"{name}: only a pmos can have a body of its own")
        x += WELL_GAP if own_well else 0
        x = max(x, (align or {}).get(name, x))
        y = y0 - unit.height if upward else y0
        unit.place(x, y)
        placed[name] = x
        first, source = source if isinstance(source, tuple) else (source, source)
        nets = [drain if index % 2 else source if index else first for index in range(fingers + 1)]
        if back:
            # The far half sits one finger along, so that each of its columns lies under a column of
            # the near half on the same net; both halves share one gate strap.
            pitch, shift = unit.columns[1].left - unit.columns[0].left, fold_shift(unit, back, upward)
            back.place(x + pitch, y + shift)
            strap = y + unit.edge("poly", not upward)
            rect("poly", x + unit.poly[0].left, strap, x + unit.poly[-1].right, strap - toward * 0.16)
            for box, near, net in zip(back.columns, unit.columns[1:], nets[1:]):
                if net != rail_net:
                    rect("metal1", x + near.left, y + shift + (box.top if upward else box.bottom),
                         x + near.right, y + (near.bottom if upward else near.top))
        level = y + unit.edge("metal1", upward) - toward * 0.13
        columns = {}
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
            columns.setdefault(net, []).append(via_x)
        for net, xs in columns.items():
            if len(xs) > 1 and l >= 0.6:
                # the columns of a long array join on metal2 and leave as one terminal
                for via_x in xs:
                    square("via1", via_x, level, VIA)
                rect("metal2", xs[0] - VIA_END, level - 0.13, xs[-1] + VIA_END, level + 0.13)
                xs = [xs[-1] if name in STRAP_RIGHT else xs[0]]
            terminals += [(net, via_x, level) for via_x in xs]
        if fingers > 1 and l < 0.6:
            # short fingers leave no room for a wire between them, so the gate leaves past the last one
            terminals.append((gate, *gate_contact(unit, x, y, fingers - 1, upward, at=unit.columns[-1].right + 0.47)))
            x += 0.6
        else:
            terminals.append((gate, *gate_contact(unit, x, y, 0, upward, strap=back is None)))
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


def draw_core(x0, rail):
    """the firing core under the channel, the middle of its pmos rail at rail. Returns the
    terminals for the channel (net, x, y), the local tracks, their spans and the right end"""
    top_y0 = rail - rail_depth("pmos", CORE_PMOS, False)
    # the local tracks come as close to the rows as the gate pads allow
    local_y0 = top_y0 - 0.75
    bottom_y0 = local_y0 - 0.4 - len(CORE_TRACKS) * PITCH - 0.65
    bottom, bottom_right = draw_row("nmos", CORE_NMOS, x0, bottom_y0, upward=True)
    align = {name: placed[other] + offset for name, (other, offset) in CORE_ALIGN.items()}
    above, top_right = draw_row("pmos", CORE_PMOS, x0 + 1.0, top_y0, upward=False, align=align)
    local = set(track_levels(CORE_TRACKS, local_y0))
    upper, lower, outside = [], [], []
    for net, x, y in above:
        if net in local:
            square("via1", x, y, VIA)
            upper.append((net, x, y + VIA_END))
        else:
            stack(x, y, "metal1", "metal4")
            outside.append((net, x, y))
    for net, x, y in bottom:
        stack(x, y, "metal1", "metal4")
        (lower if net in local else outside).append((net, x, y))

    # A net on both a local track and the channel rises once, from one of its own nmos risers
    # where the metal4 above it is free, or else from the nearest free place.
    channel = {net for names in TRACKS for net in names.split()}
    level = track_levels(CORE_TRACKS, local_y0)
    risers = []
    for net in sorted(local & channel):
        xs = [x for other, x, _ in upper + lower if other == net]
        if not xs:
            continue
        middle = (min(xs) + max(xs)) / 2
        taken = [x for other, x, _ in lower if other != net and level[other] >= level[net]]
        taken += [x for _, x, _ in outside + risers]
        own = sorted((x for other, x, _ in lower if other == net), key=lambda x: abs(x - middle))
        clear = [x for x in own if all(abs(x - other) >= PITCH + 0.1 for other in taken)]
        x = clear[0] if clear else min((free_x(middle, [*taken], toward) for toward in (-1, 1)),
                                       key=lambda x: abs(x - middle))
        risers.append((net, x, level[net]))
    outside += risers
    for (net, x, _), (other, second, _) in zip(*[sorted(outside, key=lambda item: item[1])[i:] for i in (0, 1)]):
        if 0.005 < second - x < PITCH:
            fail(f"{net} and {other} rise too close at x = {x:.2f}")
    level, spans = draw_channel(upper, lower, risers, local_y0, CORE_TRACKS)
    return outside, level, spans, max(top_right, bottom_right)


# capacitors
def free_x(x, taken, toward=-1):
    """the nearest place from x in the direction toward that keeps a pitch from every other metal4 wire"""
    x = nm(x) / 1000
    while any(abs(x - other) < PITCH + 0.1 for other in taken):
        x += toward * 0.1
    taken.append(x)
    return x


def draw_cap(side, upper, lower, centre, y, toward, taken):
    """one MIM capacitor beside the vmem wire at centre, on the side toward, the lower edge of its
    plate at y. The vmem plate drops onto the wire through a via stack and the other plate reaches
    its track on metal4 further out; returns the drops (net, x, y) and the levels of the stacks"""
    cap = device("cmim", side, side)
    plate = cap.boxes("metal5")[0]
    x0 = centre + CAP_CLEAR - plate.left if toward > 0 else centre - CAP_CLEAR - plate.right
    y0 = y - plate.bottom
    cap.place(x0, y0)
    edges = {1: x0 + plate.right, -1: x0 + plate.left}
    drops, joints = [], []
    for net, level in ((lower, y0 + plate.bottom + 0.4), (upper, y0 + side / 2)):
        x = centre if net == "vmem" else free_x(edges[toward] + toward * 0.8, taken, toward)
        outward = 1 if x > x0 + side / 2 else -1
        if net == lower:
            # bottom plate: a metal5 tab near its lower edge
            rect("metal5", x + outward * 0.3, level - 0.3, edges[outward] - outward * 0.1, level + 0.3)
        else:
            # top plate: a topmetal1 tab to a metal5 island
            rect("topmetal1", x + outward * 0.82, level - 0.82, x0 + side / 2, level + 0.82)
            square("topvia1", x, level, 0.42)
            square("metal5", x, level, 0.8)
        if net == "vmem":
            stack(x, level, "metal2", "metal5")
            joints.append(level)
        else:
            square("via4", x, level, VIA)
            square("metal4", x, level, 0.5)
            drops.append((net, x, level))
    return drops, joints


def track_levels(tracks, y0):
    return {net: y0 - 0.4 - index * PITCH for index, names in enumerate(tracks) for net in names.split()}


def draw_channel(upper, lower, drops, y0, tracks=TRACKS):
    """one metal3 track a net; metal2 wires come down from the mirror and the rows above,
    metal4 wires up from the rows below and down from the capacitors"""
    level = track_levels(tracks, y0)
    unknown = sorted({net for net, _, _ in upper + lower + drops} - set(level))
    if unknown:
        fail(f"nets without a track: {' '.join(unknown)}")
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
    for names in tracks:
        pieces = sorted(extent[net] + (net,) for net in names.split() if net in extent)
        for (_, end, net), (start, _, other) in zip(pieces, pieces[1:]):
            if start - end < 0.3:
                fail(f"{net} and {other} overlap on their shared track")
    return level, spans


def build():
    # lower band first: rows facing up under the channel
    lower = []
    x = 0.0
    channel_bottom = -0.4 - len(TRACKS) * PITCH
    for kind, entries in LOWER_ROWS:
        if kind == "core":
            terminals, core_level, core_spans, right = draw_core(x + 1.2, channel_bottom - 1.6)
            lower += terminals
            x = right + ROW_GAP
            continue
        terminals, right = draw_row(kind, entries, x, channel_bottom - 1.2, upward=True)
        for net, via_x, y in terminals:
            stack(via_x, y, "metal1", "metal4")
            lower.append((net, via_x, y))
        x = right + ROW_GAP

    # upper band: the mirror centred over the vmem devices, rows facing down beside it
    taps = [x for net, x, _ in lower if net == "vmem"]
    centre = min(taps, key=lambda x: abs(x - (min(taps) + max(taps)) / 2))
    wires, lines, ring, rows, plan = draw_mirror(centre, 2.0)
    upper = [wire for wire in wires if wire[0] != "vmem"]
    # the switch lines leave the array on metal3 and drop to the channel on metal2
    turn = ring.bottom - 0.5
    for net, x, high in lines:
        rect("metal3", x - WIRE / 2, turn - VIA_END, x + WIRE / 2, high)
        square("via2", x, turn, VIA)
        upper.append((net, x, turn + VIA_END))
    x = ring.right + 2.0
    for kind, entries in UPPER_ROWS:
        terminals, right = draw_row(kind, entries, x, 1.2, upward=False)
        for net, via_x, y in terminals:
            square("via1", via_x, y, VIA)
            upper.append((net, via_x, y + VIA_END))
        x = right + ROW_GAP

    # capacitors on both sides of the vmem wire, over the mirror's lowest rows
    taken = [x for _, x, _ in lower]
    drops, joints = [], []
    for name, side, top_plate, bottom_plate, toward in CAPACITORS:
        found, levels = draw_cap(side, top_plate, bottom_plate, centre, ring.bottom + 1.5, toward, taken)
        drops += found
        joints += levels

    # The vmem wire leaves the mirror at the lowest capacitor stack and crosses the channel on metal5,
    # down to the riser of the vmem device under the mirror's centre.
    level, spans = draw_channel(upper, lower, drops, 0.0)
    high = max(high for net, _, high in wires if net == "vmem")
    rect("metal2", centre - WIRE / 2, min(joints) - VIA_END, centre + WIRE / 2, high)
    rect("metal5", centre - WIRE / 2, level["vmem"] - VIA_END, centre + WIRE / 2, min(joints))
    square("via4", centre, level["vmem"], VIA)
    for name, region in regions.items():
        top.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
    for net in PORTS + PROBES:
        if net in spans:
            label(net, "metal3", min(spans[net]), level[net])
        else:
            label(net, "metal3", min(core_spans[net]), core_level[net])
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box = top.dbbox()
    print(f"macula_pixel: {box.width():.2f} x {box.height():.2f} um, mirror of {rows} rows "
          f"with {len(plan['avdd'])} dummies inside, written to {OUTPUT}")


build()
