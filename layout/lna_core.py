#!/usr/bin/env python3
"""Layout of lna_core on sky130A, written as GDS with gdstk."""
import datetime
import math
import sys
from collections import namedtuple
from pathlib import Path

import gdstk

# layers, and the datatype of labels on any of them
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "poly_res": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABEL = 5

# devices: W per finger or unit, L, fingers or units, and nets (drain gate source body; a resistor's
# top and bottom ends as drawn; a MIM's top and bottom plates)
NFET, LVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
HIGH_PO, MIM = "sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1"
Device = namedtuple("Device", "model width length count nets")
DEVICES = {
    "M1": Device(LVT, 9.6, 0.2, 16, ("out_cg", "cg_gate", "in", "in")),
    "M3": Device(NFET, 1.4, 0.5, 48, ("in", "src_gate", "deg", "vss")),
    "M3r": Device(NFET, 1.4, 0.5, 1, ("src_ref", "src_ref", "deg_r", "vss")),
    "M2": Device(LVT, 6.5, 0.15, 64, ("cs_drain", "cs_gate", "vss", "vss")),
    "M4": Device(LVT, 6.5, 0.15, 64, ("out_cs", "cas_gate", "cs_drain", "vss")),
    "M2r": Device(LVT, 6.5, 0.15, 4, ("cs_rdrain", "cs_ref", "vss", "vss")),
    "M4r": Device(LVT, 6.5, 0.15, 4, ("cs_ref", "cas_gate", "cs_rdrain", "vss")),
    "R1": Device(HIGH_PO, 5, 6, 2, ("out_cg", "vdd")),
    "R2": Device(HIGH_PO, 5, 6, 8, ("vdd", "out_cs")),
    "Rd": Device(HIGH_PO, 5, 5, 3, ("deg", "vss")),
    "Rdr": Device(HIGH_PO, 5, 5, 16, ("deg_r", "vss")),
    "Rb": Device(HIGH_PO, 1, 29.615, 1, ("cs_gate", "cs_ref")),
    "Cc": Device(MIM, 50, 50, 1, ("cs_gate", "in")),
}
DUMMY_UNITS = 1

# DC current in mA of the common-gate branch (R1, M1, M3, Rd), the common-source branch (R2, M4, M2)
# and the supply, and the strap width it needs in um per mA
CURRENT = {"cg": 1.7, "cs": 7.5, "supply": 9.5}
DENSITY = {"met1": 1.0, "met2": 1.0, "met3": 0.5, "met4": 0.5}

# Magic extracts poly resistors of these widths as the kit's fixed-width models, which ngspice
# simulates without noise.
FIXED_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# rules and pitches (um)
GRID = 0.005
SD, ENDCAP = 0.34, 0.15       # source or drain between gates with one contact column, poly past the diffusion
PAD_W, PAD_H, PAD_GAP = 0.27, 0.33, 0.25
ISLAND_GAP = 0.6
TAP, TAP_OVERHANG, TAP_END = 0.6, 0.3, 1.2
GAP, TRACK, STRIP, BAR, BAND = 0.3, 0.5, 0.26, 0.5, 0.5
SPLIT = 1.0                   # around the first gate track on a side, which other gates' stubs cross
RING = (0.34, 0.7, 1.4, 1.8)  # well ring from diffusion and tap: nwell inside, n-tap, dnwell edge, nwell outside
HEAD = 2.1                    # resistor poly past the id layer at each end
SLOT, SLOT_SPACE, SLOT_INSET = (0.19, 2.0), 0.52, 0.02
UNIT_GAP, TAP_GAP, TAP_RING = 0.5, 0.6, 0.41
LAND = 0.6                    # outer rail over a resistor head
STUB = 1.0                    # narrow met1 and met2 at resistor heads, clear of the wide-metal spacing
SPACE = 1.5                   # between blocks
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}
INSET = {"via1": (0.055, 0.085), "via2": (0.065, 0.085), "via3": (0.065, 0.09)}  # short side, long side
METALS = ["met1", "met2", "met3", "met4"]

Island = namedtuple("Island", "length width lvt regions gates")
Row = namedtuple("Row", "islands body gates tracks quiet doubled", defaults=(frozenset(),))


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def overlap(a, b):
    return (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))


def width(layer, current):
    return math.ceil(current * DENSITY[layer] / GRID - 1e-6) * GRID


class Block:
    """Shapes with named pins, turned and placed as one piece."""

    def __init__(self):
        self.shapes, self.labels, self.pins = [], [], {}

    def rect(self, layer, box, pin=None):
        box = tuple(map(snap, box))
        self.shapes.append(gdstk.rectangle(box[:2], box[2:], layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))
        if pin:
            self.pins.setdefault(pin, []).append(box)
        return box

    def pin(self, name, index=0):
        return self.pins[name][index]

    def cuts(self, layer, box):
        """As many cuts as fit in the box, centred; returns their extent."""
        size, space = CUTS[layer]
        pitch = size + space
        nx, ny = (int((extent + space) / pitch + 1e-6) for extent in (box[2] - box[0], box[3] - box[1]))
        if not nx or not ny:
            raise ValueError(f"no room for {layer} in {box}")
        x0, y0 = (low + math.floor((high - low - n * pitch + space) / 2 / GRID + 1e-6) * GRID
                  for low, high, n in ((box[0], box[2], nx), (box[1], box[3], ny)))
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, (x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size))
        return (snap(x0), snap(y0), snap(x0 + nx * pitch - space), snap(y0 + ny * pitch - space))

    def stack(self, box, low, high):
        """Metal from low to high over the box, with vias between."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            self.rect(METALS[level], box)
        for level in range(first, last):
            short, long = INSET[f"via{level + 1}"]
            along = box[2] - box[0] >= box[3] - box[1]
            self.cuts(f"via{level + 1}", grow(box, -(long if along else short), -(short if along else long)))

    def label(self, net, layer, box):
        self.labels.append(gdstk.Label(net, (snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)),
                                       layer=LAYERS[layer][0], texttype=LABEL))

    def extent(self, layers=LAYERS):
        numbers = {LAYERS[layer] for layer in layers}
        corners = [shape.bounding_box() for shape in self.shapes if (shape.layer, shape.datatype) in numbers]
        return (min(c[0][0] for c in corners), min(c[0][1] for c in corners),
                max(c[1][0] for c in corners), max(c[1][1] for c in corners))

    def size(self):
        x0, y0, x1, y1 = self.extent()
        return x1 - x0, y1 - y0

    def turn(self, quarters):
        """Turns counterclockwise about the origin."""
        for _ in range(quarters % 4):
            for shape in self.shapes:
                shape.rotate(math.pi / 2)
            self.pins = {name: [(-b[3], b[0], -b[1], b[2]) for b in boxes] for name, boxes in self.pins.items()}

    def place(self, core, x, y):
        """Moves the lower left corner to (x, y) and adds the shapes to core."""
        x0, y0, _, _ = self.extent()
        dx, dy = snap(x - x0), snap(y - y0)
        for shape in self.shapes:
            shape.translate(dx, dy)
        self.pins = {name: [tuple(snap(v + d) for v, d in zip(b, (dx, dy, dx, dy))) for b in boxes]
                     for name, boxes in self.pins.items()}
        core.shapes += self.shapes
        return self


# transistor rows
def chain(units):
    """Fingers on one diffusion, every other unit mirrored so that neighbours share a source or drain."""
    regions, gates = [], []
    for k, (ends, nets) in enumerate(units):
        if k % 2:
            ends, nets = ends[::-1], nets[::-1]
        if regions and regions[-1] != ends[0]:
            raise ValueError(f"finger {k} starts on {ends[0]} next to {regions[-1]}")
        regions += ends[1:] if regions else ends
        gates += nets
    return regions, gates


def fingers(name):
    drain, gate, source, _ = DEVICES[name].nets
    return [([source, drain], [gate])] * DEVICES[name].count


def cascode(lower, upper):
    a, b = DEVICES[lower], DEVICES[upper]
    if (a.count, a.width, a.length, a.nets[0]) != (b.count, b.width, b.length, b.nets[2]):
        raise ValueError(f"{upper} does not stack on {lower}")
    return [([a.nets[2], a.nets[0], b.nets[0]], [a.nets[1], b.nets[1]])] * a.count


def island(name, units):
    """One diffusion with a dummy gate (None) at each end."""
    device = DEVICES[name]
    regions, gates = chain(units)
    return Island(device.length, device.width, device.model == LVT,
                  regions[:1] + regions + regions[-1:], [None] + gates + [None])


def rows():
    """M2r and M4r sit at the centre of the M2 and M4 row, M3r between the halves of M3. Each cs_drain
    region lies between an M2 and an M4 finger, so the DC goes through the diffusion, and cs_drain
    and cs_rdrain are contacted only under their narrow tracks, which keeps their capacitance low.
    Gate tracks are listed from the diffusion out, below and above. Only cs_gate is contacted at both
    ends of the CS row, so that no cas_gate metal runs beside it below the diffusion. M3's drains
    climb to in on met3 over the diffusion, clear of the deg strips."""
    stack, mirror = cascode("M2", "M4"), cascode("M2r", "M4r")
    source = fingers("M3")
    half, split = len(stack) // 2, (len(source) + 1) // 2
    # the CS row's source and drain tracks are doubled on met4, because met3 alone at the full width
    # does not fit over the diffusion
    cs, cg, cg3 = width("met3", CURRENT["cs"] / 2), width("met2", CURRENT["cg"]), width("met3", CURRENT["cg"])
    return {
        "cs": Row([island("M2", stack[:half] + mirror + stack[half:])], "vss",
                  (["cs_gate"], ["cs_gate", "cas_gate", "cs_ref"]),
                  [("vss", "met3", cs), ("cs_rdrain", "met2", TRACK), ("cs_drain", "met2", TRACK),
                   ("cs_ref", "met2", TRACK), ("out_cs", "met3", cs)], {"cs_drain", "cs_rdrain"}, {"vss", "out_cs"}),
        "m3": Row([island("M3", source[:split]), island("M3r", fingers("M3r")), island("M3", source[split:])],
                  "vss", (["src_ref", "src_gate"], []), [("in", "met3", cg3), ("deg", "met2", cg),
                  ("deg_r", "met2", TRACK), ("src_ref", "met2", TRACK)], set()),
        "m1": Row([island("M1", fingers("M1"))], "in", (["cg_gate"], ["cg_gate"]),
                  [("in", "met3", cg3), ("out_cg", "met3", cg3)], set()),
    }


def island_span(isl):
    return len(isl.gates) * (isl.length + SD) + SD


def draw_island(block, x, y, isl, gates, reach, metal):
    """Diffusion, poly and contacts, each gate contacted on the sides that list its net (a dummy's on
    every side that has gates); returns strips and pads. Above the diffusion, two neighbouring gates on
    the same net share one pad and stub, which halves the stubs that run between those of other gate
    nets there. The pad keeps a licon for each gate."""
    pitch = isl.length + SD
    box = block.rect("diff", (x, y, x + island_span(isl), y + isl.width))
    if isl.lvt:
        block.rect("lvtn", grow(box, 0.18))
    strips = []
    for i, net in enumerate(isl.regions):
        centre = x + i * pitch + SD / 2
        low, high = reach.get(net, (y + 0.06, y + isl.width - 0.06))
        li = block.rect("li", grow(block.cuts("licon", (centre - 0.085, low, centre + 0.085, high)), 0, 0.08))
        low, high = metal.get(net, li[1::2])
        block.cuts("mcon", (li[0], low + 0.03, li[2], high - 0.03))
        strips.append((net, centre, low, high))
    pads = []
    half = max(isl.length, PAD_W) / 2
    paired, i = set(), 0
    while i < len(isl.gates) - 1:
        if isl.gates[i] in gates[1] and isl.gates[i + 1] == isl.gates[i]:
            paired.add(i)
        i += 2 if i in paired else 1
    for i, net in enumerate(isl.gates):
        left = x + i * pitch + SD
        centre = left + isl.length / 2
        sides = [side for side, nets in zip((-1, 1), gates) if nets and (net is None or net in nets)]
        ends = [PAD_GAP if side in sides else ENDCAP for side in (-1, 1)]
        block.rect("poly", (left, y - ends[0], left + isl.length, y + isl.width + ends[1]))
        for side in sides:
            if side > 0 and i - 1 in paired:
                continue
            middle = y - PAD_GAP - PAD_H / 2 if side < 0 else y + isl.width + PAD_GAP + PAD_H / 2
            extra = pitch if side > 0 and i in paired else 0
            block.rect("poly", (centre - half, middle - PAD_H / 2, centre + extra + half, middle + PAD_H / 2))
            contact = (centre - 0.085, middle - 0.085, centre + extra + 0.085, middle + 0.085)
            block.cuts("licon", contact)
            block.rect("li", grow(contact, 0, 0.08))
            middle_x = centre + extra / 2
            block.cuts("mcon", (middle_x - 0.085, middle - 0.085, middle_x + 0.085, middle + 0.085))
            if net:
                pads.append((net, middle_x, side))
                continue

            # A dummy's gate joins the outer contact column beside it, so all its terminals are
            # shorted and LVS drops it.
            _, column, low, high = strips[0] if i == 0 else strips[-1]
            far, near = middle + side * 0.145, middle - side * 0.145
            inner = low + 0.2 if side < 0 else high - 0.2
            block.rect("met1", (min(column, centre) - STRIP / 2, min(far, near),
                                max(column, centre) + STRIP / 2, max(far, near)))
            block.rect("met1", (column - STRIP / 2, min(far, inner), column + STRIP / 2, max(far, inner)))
    return strips, pads


def tap_strip(block, box, implant, metal=True):
    """A tap with one line of contacts along it; returns its met1, if any."""
    block.rect("tap", box)
    block.rect(implant, grow(box, 0.125))
    x0, y0, x1, y1 = box
    xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
    along = x1 - x0 >= y1 - y0
    line = (x0 + 0.12, yc - 0.085, x1 - 0.12, yc + 0.085) if along else (xc - 0.085, y0 + 0.12, xc + 0.085, y1 - 0.12)
    li = block.rect("li", grow(block.cuts("licon", line), 0.08))
    if metal:
        block.cuts("mcon", grow(li, -0.03, -0.08) if along else grow(li, -0.08, -0.03))
        return block.rect("met1", (li[0], yc - 0.2, li[2], yc + 0.2) if along else (xc - 0.2, li[1], xc + 0.2, li[3]))


def draw_row(row):
    """A row of islands between two body taps. Pins: tracks by net, 'bar NET' for the bar that joins
    a net's met2 tracks at the left end, 'body' for the bar that joins the taps at the right end.
    A row whose body is not vss has its own well, which is kept small: its one body tap stands at the
    right end, and the gate tracks lie outside the well."""
    block = Block()
    span = sum(map(island_span, row.islands)) + ISLAND_GAP * (len(row.islands) - 1)
    height = row.islands[0].width
    below, above = row.gates
    over, own = bool(above), row.body != "vss"
    taps = [] if own else [tap_strip(block, (-TAP_OVERHANG, 0, span + TAP_END, TAP), "psdm")]

    # gate tracks below, from the tap up
    gate_track, level = {}, TAP
    for k, net in reversed(list(enumerate(below))):
        level += SPLIT if k == 0 else GAP
        gate_track[net, -1] = (level, level + TRACK)
        level += TRACK
    diff_y = level + GAP + PAD_H + PAD_GAP

    # Source and drain tracks run over the diffusion when the gates are contacted at both ends,
    # else above it. A met3 track always lies over the diffusion, at its bottom or top in the first
    # case and in its middle in the second, and each of its strips climbs to it in a met2 band.
    sd = {}
    if over:
        low, high = diff_y + 0.1, diff_y + height - 0.1
        sizes = [BAND if layer == "met3" else size for _, layer, size in row.tracks]
        spacing = (high - low - sum(sizes)) / (len(sizes) - 1)
        if spacing < GAP or sum(size for _, layer, size in row.tracks if layer == "met3") > high - low - GAP:
            raise ValueError(f"the tracks of {row.tracks[0][0]} and the rest do not fit over the diffusion")
        y = low
        for k, ((net, layer, size), band) in enumerate(zip(row.tracks, sizes)):
            y0 = (low if k == 0 else high - size) if layer == "met3" else y
            sd[net] = (layer, y0, y0 + size, (y, y + band) if layer == "met3" else None)
            y += band + spacing
        level = diff_y + height + PAD_GAP + PAD_H + GAP
        for k, net in enumerate(above):
            gate_track[net, 1] = (level, level + TRACK)
            level += TRACK + (SPLIT if k == 0 else GAP)
    else:
        level, middle = diff_y + height + ENDCAP + GAP, diff_y + height / 2
        for net, layer, size in row.tracks:
            if layer == "met3":
                sd[net] = (layer, middle - size / 2, middle + size / 2, (middle - BAND / 2, middle + BAND / 2))
                continue
            sd[net] = (layer, level, level + size, None)
            level += size + GAP
    end = (span + TAP_END - TAP, diff_y, span + TAP_END, diff_y + height)
    taps.append(tap_strip(block, end if own else (-TAP_OVERHANG, level, span + TAP_END, level + TAP), "psdm"))

    # Islands. In a row contacted on one side the fingers carry tens of microamps, so the li takes
    # the current along each strip, and its met1 covers only the band or the end toward the track.
    # That keeps the met1 of neighbouring strips from running side by side.
    reach = {net: (sd[net][1] - 0.1, sd[net][2] + 0.1) for net in row.quiet}
    metal = {} if over else {net: band or (diff_y + height - 0.4, diff_y + height) for net, (*_, band) in sd.items()}
    strips, pads, x = [], [], 0
    for isl in row.islands:
        found = draw_island(block, x, diff_y, isl, row.gates, reach, metal)
        strips += found[0]
        pads += found[1]
        x += island_span(isl) + ISLAND_GAP
    block.rect("nsdm", (-0.125, diff_y - 0.125, span + 0.125, diff_y + height + 0.125))
    for middle in [diff_y - PAD_GAP - PAD_H / 2] + [diff_y + height + PAD_GAP + PAD_H / 2] * over:
        block.rect("npc", (strips[0][1] - 0.185, middle - 0.185, strips[-1][1] + 0.185, middle + 0.185))

    # strips and gate stubs, with their vias
    members = {}
    for net, centre, low, high in strips:
        layer, y0, y1, band = sd[net]
        top = high + 0.03 if over or band else y1
        strip = block.rect("met1", (centre - STRIP / 2, low - 0.03, centre + STRIP / 2, top))
        if band:
            block.stack((centre - 0.165, band[0], centre + 0.165, band[1]), "met1", "met3")
        else:
            block.stack((strip[0], y0, strip[2], y1), "met1", "met2")
        members.setdefault((net, 0), []).append(centre)
    for net, centre, side in pads:
        near = diff_y - PAD_GAP - 0.02 if side < 0 else diff_y + height + PAD_GAP + 0.02
        y0, y1 = gate_track[net, side]
        block.rect("met1", (centre - STRIP / 2, min(y0, near), centre + STRIP / 2, max(y1, near)))
        block.stack((centre - STRIP / 2, y0, centre + STRIP / 2, y1), "met1", "met2")
        members.setdefault((net, side), []).append(centre)

    # tracks, and bars for nets with several
    tracks = [(net, "met2", *gate_track[net, side], members[net, side]) for net, side in gate_track]
    tracks += [(net, layer, y0, y1, members[net, 0]) for net, (layer, y0, y1, _) in sd.items()]
    count = {}
    for net, layer, *_ in tracks:
        count[net] = count.get(net, 0) + (layer == "met2")
    barred = [net for net in count if count[net] > 1 and net != row.body]
    bar_x = {net: -TAP_OVERHANG - (k + 1) * (BAR + 0.4) for k, net in enumerate(barred)}
    for net, layer, y0, y1, xs in tracks:
        x0 = bar_x[net] if net in bar_x else (min(xs) - 0.2 if layer == "met2" else -0.2)
        track = block.rect(layer, (x0, y0, max(xs) + 0.2 if layer == "met2" else span + 0.2, y1), pin=net)
        if net in row.doubled:
            block.stack(track, "met3", "met4")
    for net, x in bar_x.items():
        spans = [(y0, y1) for name, layer, y0, y1, _ in tracks if name == net and layer == "met2"]
        bar = block.rect("met1", (x, min(spans)[0], x + BAR, max(s[1] for s in spans)), pin="bar " + net)
        for y0, y1 in spans:
            block.stack((bar[0], y0, bar[2], y1), "met1", "met2")

    # body bar
    block.pins["taps"] = taps
    body = taps[0] if own else block.rect("met1", (taps[0][2] - BAR, taps[0][1], taps[0][2], taps[1][3]))
    block.pins["body"] = [body]
    if row.body in sd:
        layer, y0, y1, _ = sd[row.body]
        block.rect(layer, (span, y0, body[2], y1))
        block.stack((body[0], y0, body[2], y1), "met1", layer)
    return block


def draw_ring(block, net):
    """Deep n-well under the block, in an n-well ring whose n-tap has met1 (pin 'ring') on the right side,
    clear of the gate stubs. The ring hugs the diffusion and tap, because the p-well inside is the row's
    body, and its junction to the deep n-well is most of that net's capacitance."""
    box = block.extent(("diff", "tap"))
    inside, tap_in, edge, outside = RING
    block.rect("dnwell", grow(box, edge))
    x0, y0, x1, y1 = grow(box, outside)
    wall = outside - inside
    for band in ((x0, y0, x1, y0 + wall), (x0, y1 - wall, x1, y1), (x0, y0, x0 + wall, y1), (x1 - wall, y0, x1, y1)):
        block.rect("nwell", band)
    x0, y0, x1, y1 = grow(box, edge)
    t = edge - tap_in
    for side in ((x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1), (x0, y0 + t, x0 + t, y1 - t)):
        tap_strip(block, side, "nsdm", metal=False)
    block.pins["ring"] = [tap_strip(block, (x1 - t, y0 + t, x1, y1 - t), "nsdm")]


# resistors and capacitors
def res_unit(block, x, width, length):
    """One res_high_po with its body's lower left corner at (x, 0); returns its two met1 head pads."""
    if any(abs(width - fixed) <= 0.01 + 1e-9 for fixed in FIXED_WIDTHS):
        raise ValueError(f"poly resistor width {width} um extracts as a fixed-width model")
    block.rect("poly", (x, -HEAD, x + width, length + HEAD))
    block.rect("poly_res", (x, 0, x + width, length))
    slots = int((width - 0.16 + SLOT_SPACE + 1e-9) // (SLOT[0] + SLOT_SPACE))
    first = x + snap((width - slots * SLOT[0] - (slots - 1) * SLOT_SPACE) / 2)
    pads = {}
    for end, edge, sign in (("bottom", 0, -1), ("top", length, 1)):
        low, high = sorted((edge + sign * SLOT_INSET, edge + sign * (SLOT_INSET + SLOT[1])))
        for left in (first + i * (SLOT[0] + SLOT_SPACE) for i in range(slots)):
            block.rect("licon", (left, low, left + SLOT[0], high))
        low, high = sorted((edge - sign * 0.06, edge + sign * HEAD))
        block.rect("li", (x, low, x + width, high))
        low, high = sorted((edge, edge + sign * HEAD))
        pads[end] = block.rect("met1", (x + 0.05, low, x + width - 0.05, high))
        block.cuts("mcon", grow(pads[end], -0.07))
    return pads


def res_row(block, count, width, length):
    """Equal units side by side in a p-tap ring (pins 'ring': bottom, top, left, right); returns their pads."""
    pitch = width + UNIT_GAP
    pads = [res_unit(block, i * pitch, width, length) for i in range(count)]
    poly = (0, -HEAD, count * pitch - UNIT_GAP, length + HEAD)
    block.rect("rpm", grow(poly, 0.2))
    block.rect("npc", grow(poly, 0.095))
    x0, y0, x1, y1 = grow(poly, TAP_GAP)
    r = TAP_RING
    sides = ((x0 - r, y0 - r, x1 + r, y0), (x0 - r, y1, x1 + r, y1 + r), (x0 - r, y0, x0, y1), (x1, y0, x1 + r, y1))
    for side in sides:
        block.rect("tap", side)
        block.rect("li", side)
        block.rect("met1", side, pin="ring")
        block.cuts("licon", grow(side, -0.12))
        block.cuts("mcon", grow(side, -0.12))
    block.rect("psdm", grow(poly, TAP_GAP + r + 0.125))
    return pads


def interleave(major, minor, count_major, count_minor):
    """Mirror-symmetric order of two unit groups, the minor group spread through the major one."""
    count = count_major + count_minor
    centre = (count - 1) / 2
    places = set()
    for i in range(count_minor):
        ideal = (i + 0.5) * count / count_minor - 0.5
        places.add(math.floor(ideal) if ideal > centre else math.ceil(ideal))
    return [minor if i in places else major for i in range(count)]


def load_array():
    """R1 and R2 interdigitated, dummies on vdd at both ends. R1 is drawn turned over, so out_cg runs
    along the top heads and out_cs along the bottom ones, with the array between the two outputs.
    The top vdd rail is the cell's supply strap; a riser over the left dummy joins the bottom one."""
    block = Block()
    unit = DEVICES["R2"]
    ends = ["dummy"] * DUMMY_UNITS
    roles = ends + interleave("R2", "R1", DEVICES["R2"].count, DEVICES["R1"].count) + ends
    pads = res_row(block, len(roles), unit.width, unit.length)
    top, cg, cs = unit.length, width("met3", CURRENT["cg"]), width("met3", CURRENT["cs"])
    rails = {("top", "out_cg"): (top + 0.2, top + 0.2 + cg),
             ("top", "vdd"): (top + HEAD - LAND, top + HEAD - LAND + width("met3", CURRENT["supply"])),
             ("bottom", "vdd"): (-0.2 - cg, -0.2),
             ("bottom", "out_cs"): (-HEAD + LAND - cs, -HEAD + LAND)}
    users = {}
    for role, unit_pads in zip(roles, pads):
        for end, net in zip(("top", "bottom"), ("vdd", "vdd") if role == "dummy" else DEVICES[role].nets):
            pad, (y0, y1) = unit_pads[end], rails[end, net]
            block.stack((pad[0], max(y0, pad[1]), pad[2], min(y1, pad[3])), "met1", "met3")
            users.setdefault((end, net), []).append(pad)
    for (end, net), (y0, y1) in rails.items():
        block.rect("met3", (users[end, net][0][0], y0, users[end, net][-1][2], y1), pin=f"{net} {end}")
    middle = (pads[0]["top"][0] + pads[0]["top"][2]) / 2
    block.rect("met3", (middle - cg / 2, rails["bottom", "vdd"][0], middle + cg / 2, rails["top", "vdd"][1]))
    return block


def degeneration_array():
    """Rd (deg to vss, units in parallel) split around Rdr (deg_r to vss, units in series), dummies on vss.
    deg runs on met2 just past the top heads, so that deg_r can land on its unit's head inside it."""
    block = Block()
    rd, rdr = DEVICES["Rd"], DEVICES["Rdr"]
    left = rd.count // 2
    ends = ["dummy"] * DUMMY_UNITS
    roles = ends + ["Rd"] * left + ["Rdr"] * rdr.count + ["Rd"] * (rd.count - left) + ends
    pads = res_row(block, len(roles), rd.width, rd.length)
    ring_bottom, ring_top = block.pin("ring", 0), block.pin("ring", 1)
    deg = (rd.length + HEAD + GAP, rd.length + HEAD + GAP + width("met2", CURRENT["cg"]))
    vss = (-HEAD + LAND - width("met3", CURRENT["supply"]), -HEAD + LAND)

    # Rdr in series, from deg_r to the ring
    chain = [unit for role, unit in zip(roles, pads) if role == "Rdr"]
    block.pins["deg_r"] = [chain[0]["top"]]
    for i in range(len(chain) - 1):
        end = "bottom" if i % 2 == 0 else "top"
        block.rect("met1", (chain[i][end][0], chain[i][end][1], chain[i + 1][end][2], chain[i][end][3]))
    last = chain[-1]["bottom" if len(chain) % 2 else "top"]
    middle = (last[0] + last[2]) / 2
    reach = (ring_bottom[1], last[3]) if len(chain) % 2 else (last[1], ring_top[3])
    block.rect("met1", (middle - STUB / 2, reach[0], middle + STUB / 2, reach[1]))

    # Rd units and dummies
    used = []
    for role, unit in zip(roles, pads):
        middle = (unit["top"][0] + unit["top"][2]) / 2
        if role == "Rd":
            pad = unit["top"]
            block.rect("met2", (middle - STUB, pad[1], middle + STUB, deg[1]))
            block.stack((middle - STUB, pad[1], middle + STUB, pad[3]), "met1", "met2")
            block.stack((unit["bottom"][0], unit["bottom"][1], unit["bottom"][2], vss[1]), "met1", "met3")
            used.append(pad)
        elif role == "dummy":
            block.pins["dummy"] = [(unit["bottom"][0], unit["bottom"][3], unit["top"][2], unit["top"][1])]
            block.rect("met1", (middle - STUB / 2, ring_bottom[1], middle + STUB / 2, ring_top[3]))
    block.rect("met2", (used[0][0], deg[0], used[-1][2], deg[1]), pin="deg")
    block.rect("met3", (ring_bottom[0], vss[0], ring_bottom[2], vss[1]), pin="vss")
    block.stack((ring_bottom[0] + 1, ring_bottom[1], ring_bottom[2] - 1, ring_bottom[3]), "met1", "met3")
    return block


def bias_resistor():
    """Rb, one straight res_high_po in its own p-tap ring; pins its ends by net."""
    block = Block()
    rb = DEVICES["Rb"]
    pads = res_row(block, 1, rb.width, rb.length)[0]
    for net, end in zip(rb.nets, ("top", "bottom")):
        block.stack(pads[end], "met1", "met2")
        block.pins[net] = [pads[end]]
    return block


def mim(name):
    """cap_mim_m3_1: capm on the met3 bottom plate, the top plate on met4 through via3."""
    block = Block()
    device = DEVICES[name]
    capm = block.rect("capm", (0, 0, device.width, device.length))
    block.rect("met3", grow(capm, 0.2), pin=device.nets[1])
    block.cuts("via3", grow(block.rect("met4", grow(capm, -0.195), pin=device.nets[0]), -0.09))
    return block


# floorplan and straps
def build():
    """The degeneration array runs down the right edge. Left of it the load
    array and M1 sit over the M2 and M4 row, which has Rb (under its bars), Cc and M3 hung below it."""
    core = Block()
    plan = rows()
    cs, m3, m1 = (draw_row(plan[name]) for name in ("cs", "m3", "m1"))
    draw_ring(m1, "vdd")
    load, deg, rb, cc = load_array(), degeneration_array(), bias_resistor(), mim("Cc")
    m3.turn(3)
    deg.turn(1)

    # placement
    top = deg.size()[1]
    cs_top = top - max(load.size()[1], m1.size()[1]) - SPACE
    cs.place(core, 0, cs_top - cs.size()[1])
    hang = cs.extent()[1] - SPACE
    bar = cs.pin("bar cs_gate")
    rb.place(core, max(0, (bar[0] + bar[2] - rb.size()[0]) / 2), hang - rb.size()[1])
    cc.place(core, rb.extent()[2] + SPACE, hang - cc.size()[1])
    m3.place(core, cc.extent()[2] + SPACE, hang - m3.size()[1])
    load.place(core, 0, top - load.size()[1])
    m1.place(core, load.extent()[2] + SPACE, cs_top + SPACE)
    deg.place(core, max(block.extent()[2] for block in (cs, m1, m3)) + SPACE, 0)

    # vdd
    rail, ring = load.pin("vdd top"), m1.pin("ring")
    corner = (ring[0], ring[3] - 0.6, ring[2], ring[3])
    core.stack(corner, "met1", "met3")
    core.rect("met3", (rail[2], rail[1], ring[2], rail[3]))
    core.rect("met3", (ring[0], corner[1], ring[2], rail[3]))
    core.label("vdd", "met3", rail)

    # out_cg
    rail, drain = load.pin("out_cg top"), m1.pin("out_cg")
    core.rect("met3", (rail[0], rail[1], drain[0] + 1.5, rail[3]))
    core.rect("met3", (drain[0], min(rail[1], drain[1]), drain[0] + 1.5, max(rail[3], drain[3])))
    core.label("out_cg", "met3", rail)

    # out_cs
    rail, track = load.pin("out_cs bottom"), cs.pin("out_cs")
    middle, half = (rail[0] + rail[2]) / 2, width("met3", CURRENT["cs"]) / 2
    core.rect("met4", (middle - half, track[1], middle + half, rail[3]))
    core.stack((middle - half, rail[1], middle + half, rail[3]), "met3", "met4")
    core.label("out_cs", "met3", rail)

    # vss, with M3's taps
    track, rail = cs.pin("vss"), deg.pin("vss")
    full = width("met3", CURRENT["cs"])
    core.rect("met3", (track[2], track[3] - full, rail[2], track[3]))
    body, ring = m3.pin("body"), deg.pin("ring", 1)
    core.rect("met1", (body[0], body[1], ring[2], body[3]))
    core.label("vss", "met3", rail)

    # resistor rings to the row's taps
    for ring, tap in ((load.pin("ring", 0), cs.pin("taps", 1)), (rb.pin("ring", 1), cs.pin("taps", 0))):
        x = max(ring[0], tap[0]) + 0.5
        core.rect("met1", (x, min(ring[1], tap[1]), x + STUB, max(ring[3], tap[3])))

    # in, down past the row's right end and across the top of M3 to Cc
    source, drain, cap = m1.pin("in"), m3.pin("in"), cc.pin("in")
    x, size = cs.extent()[2] + 2 * SPACE, width("met4", CURRENT["cg"])
    y = m3.extent()[3] + (SPACE - size) / 2
    core.rect("met3", (source[0], source[1], x + size, source[3]))
    core.stack((x, source[1], x + size, source[3]), "met3", "met4")
    across = core.rect("met3", (cap[2] - 1.0, y, x + size, y + size))
    core.rect("met3", (cap[2] - 1.0, cap[3] - 1.0, cap[2], y))
    core.rect("met3", (drain[0], drain[3] - 1.0, drain[2], y))
    core.stack((x, across[1], x + size, across[3]), "met3", "met4")
    core.rect("met4", (x, across[1], x + size, source[3]))
    core.label("in", "met3", across)

    # deg and deg_r
    track, rail = m3.pin("deg"), deg.pin("deg")
    across = core.rect("met3", (track[0], track[1], rail[2], track[1] + width("met3", CURRENT["cg"])))
    core.stack(overlap(across, track), "met2", "met3")
    core.stack(overlap(across, rail), "met2", "met3")
    track, pad = m3.pin("deg_r"), deg.pin("deg_r")
    y = (pad[1] + pad[3]) / 2
    core.rect("met2", (track[0], min(track[1], y - TRACK / 2), track[2], max(track[3], y + TRACK / 2)))
    across = core.rect("met3", (track[0], y - TRACK / 2, pad[2], y + TRACK / 2))
    core.stack((track[0], across[1], track[2], across[3]), "met2", "met3")
    core.stack(overlap(across, pad), "met1", "met3")

    # cs_gate to Cc's top plate
    track, plate = cs.pin("cs_gate"), cc.pin("cs_gate")
    middle = (plate[0] + plate[2]) / 2
    core.stack((middle - 1.0, track[1], middle + 1.0, track[3]), "met2", "met4")
    core.rect("met4", (middle - 1.0, plate[3] - 1.0, middle + 1.0, track[3]))

    # Rb to the row's bars
    low = rb.pin("ring", 1)[3] + 0.35
    for net in ("cs_gate", "cs_ref"):
        pad, bar = rb.pin(net), cs.pin("bar " + net)
        core.rect("met1", (bar[0], low, bar[2], bar[1] + 0.5))
        core.rect("met2", (min(bar[0], pad[0]), pad[1], max(bar[2], pad[2]), pad[1] + TRACK))
        core.rect("met2", (bar[0], pad[1], bar[2], low + 0.5))
        core.stack((bar[0], low, bar[2], low + 0.5), "met1", "met2")

    # gate ports
    for block, net in ((cs, "cs_gate"), (cs, "cas_gate"), (cs, "cs_ref"), (m1, "cg_gate"), (m3, "src_ref"),
                       (m3, "src_gate")):
        bar = "bar " + net in block.pins
        core.label(net, "met1" if bar else "met2", block.pin("bar " + net if bar else net))
    return core


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("lna_core", unit=1e-6, precision=1e-9)
    core = build()
    library.new_cell("lna_core").add(*core.shapes, *core.labels)
    # fixed timestamp, so that the same table always gives the same GDS
    library.write_gds(out, timestamp=datetime.datetime(2000, 1, 1))
