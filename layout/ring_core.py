import math
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44),
}
METALS = ["met1", "met2", "met3", "met4"]
# cut, its size, and the half sizes of the pads below and above it
VIAS = {"met2": ("via", 0.15, (0.16, 0.16), (0.16, 0.16)),
        "met3": ("via2", 0.2, (0.185, 0.14), (0.165, 0.165)),
        "met4": ("via3", 0.2, (0.19, 0.16), (0.165, 0.165))}
STRIP = 0.29
BAR_GAP, BAR = 0.34, 0.33
STRAP, STRAP_SPACE = 0.28, 0.14
LINE = 0.5

layout = db.Layout()
layout.dbu = 0.001


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def label(cell, metal, x, y, text):
    cell.shapes(layout.layer(LAYERS[metal][0], 5)).insert(db.DText(text, snap(x), snap(y)))


def spread(start, end, size, space):
    """Left edges of as many cuts of size as fit between start and end, centred."""
    count = max(1, math.floor((end - start - size) / (size + space) + 1e-9) + 1)
    first = (start + end) / 2 - (count * size + (count - 1) * space) / 2
    return [first + n * (size + space) for n in range(count)]


def via(cell, x, y, low, high):
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for lower, upper in zip(levels, levels[1:]):
        cut, size, (lx, ly), (ux, uy) = VIAS[upper]
        rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        rect(cell, lower, x - lx, y - ly, x + lx, y + ly)
        rect(cell, upper, x - ux, y - uy, x + ux, y + uy)
    if "met3" in levels[1:-1]:
        rect(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def wire(cell, metal, x1, y1, x2, y2, width):
    """A straight wire between two points on one axis."""
    half = width / 2
    rect(cell, metal, min(x1, x2) - half * (y1 != y2), min(y1, y2) - half * (x1 != x2),
         max(x1, x2) + half * (y1 != y2), max(y1, y2) + half * (x1 != x2))


# devices
# The kit's KLayout PCells import gdsfactory, which the machine's Python lacks, so the devices are drawn here from
# the layer rules, after the geometry of Magic's own device generators.

def contacts(cell, x, y1, y2):
    """licon, li, mcon and met1 along a diffusion strip centred on x."""
    licons = spread(y1 + 0.06, y2 - 0.06, 0.17, 0.17)
    for y in licons:
        rect(cell, "licon", x - 0.085, y, x + 0.085, y + 0.17)
    rect(cell, "li", x - 0.085, licons[0] - 0.08, x + 0.085, licons[-1] + 0.25)
    mcons = spread(licons[0] - 0.08, licons[-1] + 0.25, 0.17, 0.19)
    for y in mcons:
        rect(cell, "mcon", x - 0.085, y, x + 0.085, y + 0.17)
    low, high = mcons[0] - 0.06, mcons[-1] + 0.23
    if high - low < 0.34:
        low, high = (low + high) / 2 - 0.17, (low + high) / 2 + 0.17
    rect(cell, "met1", x - 0.13, low, x + 0.13, high)
    return low, high


class Row:
    """A diffusion of height w from (x, y). items alternate strip nets and (gate net, length); each net's strips are
    joined by a met2 strap across the diffusion, and each gate net's fingers by a contacted poly bar above the
    diffusion, or below it for the nets in below. The nets in first take the lowest straps in order, a tuple of
    nets sharing one; otherwise the straps are centred."""

    def __init__(self, cell, x, y, w, items, kind, lvt=False, below=(), first=(), straps=True):
        self.cell, self.y, self.top = cell, y, y + w
        strips, gates, at = [], [], x
        for item in items:
            if isinstance(item, tuple):
                gates.append((item[0], at, item[1]))
                at += item[1]
            else:
                strips.append((item, at + STRIP / 2))
                at += STRIP
        self.x, self.end = x, at
        rect(cell, "diff", x, y, at, y + w)
        rect(cell, "nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, at + 0.125, y + w + 0.125)
        if lvt:
            rect(cell, "lvtn", x - 0.18, y - 0.18, at + 0.18, y + w + 0.18)

        # straps
        for _, centre in strips:
            low, high = contacts(cell, centre, y, y + w)
        self.strips, self.straps = strips, {}
        groups = [group if isinstance(group, tuple) else (group,) for group in first]
        taken = {net for group in groups for net in group}
        groups += [(net,) for net in dict.fromkeys(net for net, _ in strips) if net not in taken]
        groups = groups if straps else []
        slots = spread(low + 0.03, high - 0.03, STRAP, STRAP_SPACE)
        if len(slots) < len(groups):
            raise ValueError(f"a diffusion {w} um high holds {len(slots)} straps, not {len(groups)}")
        slots = slots if first else slots[(len(slots) - len(groups)) // 2:]
        for group, slot in zip(groups, slots):
            for net in group:
                places = [centre for each, centre in strips if each == net]
                for centre in places:
                    rect(cell, "via", centre - 0.075, slot + 0.065, centre + 0.075, slot + 0.215)
                self.straps[net] = [slot + STRAP / 2, places[0] - 0.16, places[-1] + 0.16]
                self.strap(net, places[0], places[-1])

        # gate bars
        self.bars = {}
        for net in dict.fromkeys(net for net, _, _ in gates):
            mine = [(left, length) for each, left, length in gates if each == net]
            under = net in below
            bar = y - BAR_GAP - BAR if under else y + w + BAR_GAP
            for left, length in mine:
                low, high = (bar, y + w + 0.13) if under else (y - 0.13, bar + BAR)
                rect(cell, "poly", left, low, left + length, high)
            left, right = mine[0][0], mine[-1][0] + mine[-1][1]
            if right - left < 0.27:
                left, right = (left + right) / 2 - 0.135, (left + right) / 2 + 0.135
            rect(cell, "poly", left, bar, right, bar + BAR)
            licons = spread(left + 0.05, right - 0.05, 0.17, 0.17)
            for at in licons:
                rect(cell, "licon", at, bar + 0.08, at + 0.17, bar + 0.25)
            rect(cell, "npc", licons[0] - 0.1, bar - 0.02, licons[-1] + 0.27, bar + BAR + 0.02)
            rect(cell, "li", licons[0] - 0.08, bar + 0.08, licons[-1] + 0.25, bar + 0.25)
            mcons = spread(licons[0] - 0.08, licons[-1] + 0.25, 0.17, 0.19)
            for at in mcons:
                rect(cell, "mcon", at, bar + 0.08, at + 0.17, bar + 0.25)
            left, right = mcons[0] - 0.06, mcons[-1] + 0.23
            if right - left < 0.4:
                left, right = (left + right) / 2 - 0.2, (left + right) / 2 + 0.2
            rect(cell, "met1", left, bar + 0.035, right, bar + 0.295)
            self.bars[net] = [bar + BAR / 2, left, right]

    def strap(self, net, x1, x2):
        """Stretch a net's strap to cover x1 to x2."""
        y, left, right = self.straps[net]
        left, right = min(left, x1 - 0.16), max(right, x2 + 0.16)
        self.straps[net] = [y, left, right]
        rect(self.cell, "met2", left, y - STRAP / 2, right, y + STRAP / 2)

    def drop(self, net, x, high="met3"):
        """A via from the net's strap up to met3 (or met4) at x."""
        y = self.straps[net][0]
        self.strap(net, x, x)
        via(self.cell, x, y, "met2", high)
        return y

    def tie(self, net, x, high="met3"):
        """A via stack from the net's gate bar up to met3 (or met4) at x."""
        y, left, right = self.bars[net]
        if not left + 0.16 <= x <= right - 0.16:
            rect(self.cell, "met1", min(left, x - 0.2), y - 0.13, max(right, x + 0.2), y + 0.13)
        via(self.cell, x, y, "met1", high)
        return y


def tap(cell, x1, y1, x2, y2, kind, inset=0.12, whole=False):
    """A contacted tap, p+ in the substrate or n+ in a well, along its longer side; contacts keep inset from its ends,
    and li and met1 run its whole length where it meets its neighbour's end to end."""
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    flat = x2 - x1 > y2 - y1
    start, end = (x1, x2) if flat else (y1, y2)
    across = ((y1 + y2) if flat else (x1 + x2)) / 2 - 0.085

    def along(layer, a1, b1, a2, b2):
        rect(cell, layer, *((a1, b1, a2, b2) if flat else (b1, a1, b2, a2)))

    licons = spread(start + inset, end - inset, 0.17, 0.17)
    for at in licons:
        along("licon", at, across, at + 0.17, across + 0.17)
    along("li", start if whole else licons[0] - 0.08, across, end if whole else licons[-1] + 0.25, across + 0.17)
    mcons = spread(licons[0] - 0.08, licons[-1] + 0.25, 0.17, 0.19)
    for at in mcons:
        along("mcon", at, across, at + 0.17, across + 0.17)
    along("met1", start if whole else mcons[0] - 0.06, across - 0.045, end if whole else mcons[-1] + 0.23,
          across + 0.215)


def frame(cell, x1, y1, x2, y2, kind, sides="lrbt", inset=0.12):
    """A tap ring 0.41 wide inside the box, on the sides named (left, right, bottom, top)."""
    for side, box in (("b", (x1, y1, x2, y1 + 0.41)), ("t", (x1, y2 - 0.41, x2, y2))):
        if side in sides:
            tap(cell, *box, kind, inset=inset, whole=True)
    for side, x in (("l", x1 + 0.205), ("r", x2 - 0.205)):
        if side in sides:
            tap(cell, x - 0.205, y1 + 0.41 * ("b" in sides), x + 0.205, y2 - 0.41 * ("t" in sides), kind, inset=0.35)
            rect(cell, "li", x - 0.085, y1 + 0.12, x + 0.085, y2 - 0.12)
            rect(cell, "met1", x - 0.13, y1 + 0.075, x + 0.13, y2 - 0.075)


def resistor(cell, x, y, w, l):
    """A p+ poly resistor (res_high_po) w wide, its body from y to y + l, contacted at both heads. The body marker
    runs from one head's contacts to the other's, which is the l that Magic reports. Returns the heads' centres."""
    rect(cell, "poly", x - w / 2, y - 2.08, x + w / 2, y + l + 2.08)
    rect(cell, "polyres", x - w / 2, y, x + w / 2, y + l)
    rect(cell, "psdm", x - w / 2 - 0.11, y - 2.19, x + w / 2 + 0.11, y + l + 2.19)
    rect(cell, "npc", x - w / 2 - 0.095, y - 2.175, x + w / 2 + 0.095, y + l + 2.175)
    heads = []
    for low in (y - 2.0, y + l):
        for at in spread(x - w / 2 + 0.05, x + w / 2 - 0.05, 0.19, 0.17):
            rect(cell, "licon", at, low, at + 0.19, low + 2.0)
        rect(cell, "li", x - w / 2, low - 0.08, x + w / 2, low + 2.08)
        for at in spread(low + 0.01, low + 1.99, 0.17, 0.19):
            rect(cell, "mcon", x - 0.085, at, x + 0.085, at + 0.17)
        rect(cell, "met1", x - 0.13, low - 0.05, x + 0.13, low + 2.05)
        heads.append(low + 1.0)
    return heads


def lift(cell, x, y, line, low="met3"):
    """From a via landing at (x, y) on low, met3 along x to the met4 line at y = line."""
    if low != "met3":
        via(cell, x, y, low, "met3")
    wire(cell, "met3", x, y, x, line, 0.33)
    if abs(y - line) < 0.4:
        rect(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    via(cell, x, line, "met3", "met4")


# the ring stage

PITCH = 12.0
TRACKS, TRACK, SHIELD, TRACK_SPACE = 8, 0.16, 0.14, 0.3
CHANNEL = 38.05
DRIVE, RECEIVE = 2.125, 3.5


def shield(n):
    """Bottom of the channel's nth shield; a track lies above each and a dummy track below the first."""
    return CHANNEL + TRACK + TRACK_SPACE + n * (TRACK + SHIELD + 2 * TRACK_SPACE)


def track(n):
    """Centre of the channel's nth track, -1 and TRACKS being the dummies at its edges."""
    return shield(n) + SHIELD + TRACK_SPACE + TRACK / 2


TOP = track(TRACKS) + TRACK / 2
WELL = TOP + 0.5


def loads():
    """The triode loads and band fingers of one output, right of the stage's centre line, from the n-well's bottom."""
    cell = layout.create_cell("ring_loads")
    gate = ("vbp", 0.5)
    band0 = Row(cell, 0.5, 2.98, 1.68, ["vdd", gate, "out", gate, "lf0"], "p")
    bands = Row(cell, 2.77, 1.16, 3.5, ["out", gate, "lf2", gate, "out", gate, "lf1"], "p")
    main = Row(cell, 0.5, 6.6, 6.72, ["out", gate, "lf3", gate, "out", gate, "vdd", gate, "out", gate, "vdd"], "p",
               below=("vbp",))
    upper = Row(cell, 0.5, 15.1, 4, ["vdd", ("bandb3", 0.35), "lf3", ("bandb3", 0.35), "vdd", ("bandb3", 0.35), "lf3",
                                     ("bandb3", 0.35), "vdd", ("bandb2", 0.35), "lf2", ("bandb2", 0.35), "vdd"], "p",
                below=("bandb3", "bandb2"))
    switch0 = Row(cell, 0.5, 20.8, 2, ["lf0", ("bandb0", 0.35), "vdd"], "p", below=("bandb0",))
    switch1 = Row(cell, 1.9, 20.8, 4, ["vdd", ("bandb1", 0.35), "lf1"], "p", below=("bandb1",))
    for row in (bands, main, upper, switch1):
        rect(cell, "lvtn", 0.32, row.y - 0.18, row.end + 0.18, row.top + 0.18)
    rect(cell, "psdm", band0.end, band0.y - 0.125, bands.x, band0.top + 0.125)
    rect(cell, "psdm", switch0.end, switch0.y - 0.125, switch1.x, switch0.top + 0.125)

    # band fingers' middle nodes
    wire(cell, "met1", 1.285, 21.7, 2.045, 21.7, 0.26)
    for net, rows, x in (("lf0", (band0, switch0), 0.645), ("lf1", (bands, switch1), 4.495),
                         ("lf2", (bands, upper), 2.915), ("lf3", (main, upper), 1.435)):
        ends = [row.drop(net, x) for row in rows]
        wire(cell, "met3", x, ends[0], x, ends[1], 0.33)

    # output, supply and gates to their lines
    for row in (band0, bands, main):
        row.drop("out", DRIVE)
    # the main load's thirteenth unit, beside band 0's finger, to the well tap
    wire(cell, "met1", 0.645, 0.505, 0.645, band0.y + 0.3, 0.26)
    wire(cell, "met1", band0.bars["vbp"][2], bands.bars["vbp"][0], bands.bars["vbp"][1], bands.bars["vbp"][0], 0.26)
    bands.tie("vbp", 3.705, "met4")
    main.tie("vbp", 3.705, "met4")
    for row in (main, upper, switch1):
        row.drop("vdd", 3.705, "met4")
    upper.tie("bandb3", 2.175, "met4")
    lift(cell, 3.705, upper.tie("bandb2", 3.705), 13.745)
    switch1.tie("bandb1", 2.365, "met4")
    lift(cell, 1.5, switch0.tie("bandb0", 1.5), 19.445)
    lines = [("vbp", 5.63, 1.43), ("vdd", main.straps["vdd"][0], LINE), ("bandb2", 13.745, LINE),
             ("bandb3", upper.bars["bandb3"][0], LINE), ("vdd", upper.straps["vdd"][0], LINE), ("bandb0", 19.445, LINE),
             ("bandb1", switch1.bars["bandb1"][0], LINE), ("vdd", switch1.straps["vdd"][0], LINE)]
    return cell, lines, main.straps["out"][0]


def stage():
    """One stage between x = 0 and PITCH: tail and pair in the substrate, the channel that the ring's outputs run
    along, and the loads in the n-well above, the n side mirrored from the p side."""
    cell = layout.create_cell("ring_stage")
    centre = PITCH / 2
    lines = [("vss", 0.205, LINE), ("band0", 1.05, LINE), ("band1", 1.85, LINE), ("band2", 2.65, LINE),
             ("vbn", 11.905, LINE), ("band3", 12.795, LINE), ("vbn", 22.15, 1.19)]

    # tail: main fingers and band fingers, each band's in series with its switch
    low_bands = Row(cell, centre - 4.05, 3.08, 8.32, ["vss", ("band1", 0.15), "tf1", ("vbn", 1), "tail", ("vbn", 1),
                                                      "tf2", ("band2", 0.15), "vss", ("band2", 0.15), "tf2", ("vbn", 1),
                                                      "tail"], "n", below=("band1", "band2"))
    band0 = Row(cell, low_bands.end + 0.7, 3.4, 4, ["tail", ("vbn", 1), "tf0", ("band0", 0.15), "vss"], "n",
                below=("band0",))
    band3 = Row(cell, centre - 3.605, 13.3, 8, ["vss", ("band3", 0.15), "tf3", ("vbn", 1), "tail", ("vbn", 1), "tf3",
                                                 ("band3", 0.15), "vss", ("band3", 0.15), "tf3", ("vbn", 1), "tail",
                                                 ("vbn", 1), "tf3", ("band3", 0.15), "vss"], "n", below=("band3",),
                first=("tail",))
    main = Row(cell, centre - 4.015, 23.0, 52 / 6, ["tail", ("vbn", 1), "vss", ("vbn", 1), "tail", ("vbn", 1), "vss",
                                                     ("vbn", 1), "tail", ("vbn", 1), "vss", ("vbn", 1), "tail"], "n",
               below=("vbn",), first=("tail",))
    pair = ["tail"]
    for gate, out in (("ina", "outn"), ("inb", "outp")):
        pair += [(gate, 0.3), out, (gate, 0.3), "tail"] * 4
    pair = Row(cell, centre - 4.865, 32.2, 5, pair, "n", lvt=True, first=("tail", ("outn", "outp")))
    # one implant across the gap under the pair, which is narrower than nsdm's spacing
    rect(cell, "nsdm", main.x - 0.125, main.top, main.end + 0.125, pair.y)

    ends = [row.drop("tail", centre) for row in (low_bands, band3, main, pair)]
    wire(cell, "met3", centre, ends[0], centre, ends[-1], 0.33)
    wire(cell, "met1", low_bands.end - STRIP / 2, 5.4, band0.x + STRIP / 2, 5.4, 0.26)
    wire(cell, "met1", band0.end - STRIP / 2, 5.4, PITCH, 5.4, 0.26)
    for row in (low_bands, band3, main):
        lines.append(("vss", row.drop("vss", 4.0, "met4"), LINE))
    low_bands.tie("vbn", 4.0, "met4")
    lift(cell, 8.8, band0.tie("vbn", 8.8), 11.905)
    band3.tie("vbn", 4.0, "met4")
    band3.tie("band3", 4.0, "met4")
    main.tie("vbn", 8.0, "met4")
    for row, net, x, line in ((low_bands, "band1", 2.315, 1.85), (low_bands, "band2", 5.555, 2.65),
                              (band0, "band0", 9.685, 1.05)):
        lift(cell, x, row.tie(net, x), line)

    # substrate ties
    tap(cell, 0, 0, PITCH, 0.41, "p", whole=True)
    for x in (0, PITCH):
        tap(cell, x - 0.205, 0.41, x + 0.205, 37.8, "p", inset=0.35)
        rect(cell, "met1", x - 0.13, 0.1, x + 0.13, 1.0)
    for x in (1.0, 11.0):
        via(cell, x, 0.205, "met1", "met4")

    # outputs: the pair's drains and inputs, and the channel's shields and dummies
    for side in (-1, 1):
        x = centre + side * RECEIVE
        wire(cell, "met3", x, pair.tie("ina" if side < 0 else "inb", x), x, TOP, 0.33)
    for n in (-1, TRACKS):
        rect(cell, "met2", 0, track(n) - TRACK / 2, PITCH, track(n) + TRACK / 2)
    for n in range(TRACKS + 1):
        rect(cell, "met2", 0, shield(n), PITCH, shield(n) + SHIELD)

    # loads in the n-well
    half, more, out = loads()
    lines += [(net, WELL + y, width) for net, y, width in more]
    cell.insert(db.DCellInstArray(half.cell_index(), db.DTrans(centre, WELL)))
    cell.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90, centre, WELL)))
    for side, net in ((-1, "outn"), (1, "outp")):
        x = centre + side * DRIVE
        wire(cell, "met3", x, pair.drop(net, x), x, WELL + out, 0.33)
    rect(cell, "nwell", -0.4, WELL, PITCH + 0.4, WELL + 26.1)
    tap(cell, 0, WELL + 0.3, PITCH, WELL + 0.71, "n", whole=True)
    tap(cell, 0, WELL + 25.4, PITCH, WELL + 25.81, "n", whole=True)
    for x in (0, PITCH):
        tap(cell, x - 0.205, WELL + 0.71, x + 0.205, WELL + 25.4, "n", inset=0.35)
        rect(cell, "met1", x - 0.13, WELL + 0.4, x + 0.13, WELL + 1.4)
        rect(cell, "met1", x - 0.13, WELL + 24.7, x + 0.13, WELL + 25.7)
    lines += [("vdd", WELL + 0.505, LINE), ("vdd", WELL + 25.605, LINE)]
    for x in (1.0, 11.0):
        for y in (WELL + 0.505, WELL + 25.605):
            via(cell, x, y, "met1", "met4")

    # lines across the stage, the supplies' tied to the side taps
    for net, y, width in lines:
        rect(cell, "met4", 0, y - width / 2, PITCH, y + width / 2)
        if net in ("vss", "vdd") and y > 1:
            for x in (0, PITCH):
                via(cell, x, y, "met1", "met4")
    return cell, lines


# around the stages

HOLE = (8.0, 5.0)
SWITCH_W = 0.5


def injection():
    """The injection switch (stage 1's) and the three dummies in a p-well isolated by deep n-well, the well's hole
    from (0, 0). Returns the cell, the foot of each output's riser and of the vss risers beside the outer two, the
    x of the injection gate's exit below, and the height at which rest, pwell and dnw leave on the left at x = -2.5."""
    cell = layout.create_cell("ring_injection")
    width, height = HOLE
    rect(cell, "dnwell", -1.5, -1.5, width + 1.5, height + 1.5)
    for box in ((-1.9, -1.9, width + 1.9, 0), (-1.9, height, width + 1.9, height + 1.9), (-1.9, 0, 0, height),
                (width, 0, width + 1.9, height)):
        rect(cell, "nwell", *box)
    frame(cell, -1.2, -1.2, width + 1.2, height + 1.2, "n")
    frame(cell, 0.3, 0.3, width - 0.3, height - 0.3, "p")

    # switches, each output led to its riser. Stages 1 and 3 are turned round, so that the risers next to each other
    # across two switches carry outputs 45 degrees apart, where in order they would be 135 degrees apart.
    risers, gates = {}, []
    for n, x in enumerate((1.3, 2.9, 4.5, 6.1)):
        gate = "inj" if n == 1 else "rest"
        ends = [f"s{n}p", f"s{n}n"][::-1 if n % 2 else 1]
        switch = Row(cell, x, 2.0, SWITCH_W, [ends[0], (gate, 0.15), ends[1]], "n", lvt=True, below=(gate,),
                     straps=False)
        for (net, centre), rise, step in zip(switch.strips, (2.9, 3.4), (-0.18, 0.18)):
            rect(cell, "met1", centre - 0.13, 2.2, centre + 0.13, rise + 0.16)
            via(cell, centre, rise, "met1", "met2")
            wire(cell, "met2", centre, rise, centre + step, rise, 0.28)
            via(cell, centre + step, rise, "met2", "met3")
            risers[net] = (centre + step, 2.9)
        gates.append((gate, switch.bars[gate]))

    # the rest level, the well bias and the deep n-well tie out to the left, injection out below
    rest = [(left + right) / 2 for gate, (_, left, right) in gates if gate == "rest"]
    for x in rest:
        via(cell, x, 1.495, "met1", "met2")
        wire(cell, "met2", x, 1.495, x, 1.0, 0.28)
    wire(cell, "met2", -2.5, 1.0, rest[-1], 1.0, 0.28)
    inject = sum(gates[1][1][1:]) / 2
    via(cell, inject, 1.495, "met1", "met3")
    wire(cell, "met3", inject, 1.495, inject, -2.5, 0.33)
    for x, y in ((0.505, 3.5), (-0.995, 4.5)):
        via(cell, x, y, "met1", "met2")
        wire(cell, "met2", -2.5, y, x, y, 0.28)
    beside = [(x, 2.9) for x in (min(x for x, _ in risers.values()) - 0.8, max(x for x, _ in risers.values()) + 0.8)]
    return cell, risers, beside, inject, {"rest": 1.0, "pwell": 3.5, "dnw": 4.5}


def bias():
    """The rest-level divider, the well's bias and the deep n-well's tie, as res_high_po stripes, body from y = 0:
    the tie (2 um) then nine 20 um stripes in series, 60 um from vdd to rest, 20 to the well, 100 to vss.
    Returns the cell and where each node can be reached on met1."""
    cell = layout.create_cell("ring_bias")
    tie = resistor(cell, 1.0, 0, 2.0, 2.0)
    places = [3.0 + n * 1.15 for n in range(9)]
    heads = [resistor(cell, x, 0, 0.5, 20.0) for x in places]
    rect(cell, "rpm", -0.46, -2.28, places[-1] + 0.71, 22.28)
    for n in range(8):
        rect(cell, "li", places[n], *((-2.08, places[n + 1], 0.08) if n % 2 else (19.92, places[n + 1], 22.08)))
    rect(cell, "li", 1.0, -2.08, places[0], 0.08)
    return cell, {"vdd": (1.0, tie[0]), "dnw": (1.0, tie[1]), "rest": (places[2], heads[2][1]),
                  "pwell": (places[3], heads[3][0]), "vss": (places[8], heads[8][1])}


def capacitor(cell, x, y, size):
    """A square cap_mim_m3_1 of side size with its capm from (x, y); the met3 bottom plate is left to the caller."""
    rect(cell, "capm", x, y, x + size, y + size)
    for cx in spread(x + 0.3, x + size - 0.3, 0.2, 0.2):
        for cy in spread(y + 0.3, y + size - 0.3, 0.2, 0.2):
            rect(cell, "via3", cx, cy, cx + 0.2, cy + 0.2)
    rect(cell, "met4", x + 0.195, y + 0.195, x + size - 0.195, y + size - 0.195)


def inverter(cell, x, y):
    """A band bit's complement: an nfet 0.5/0.15 from (x, y) and a pfet 1/0.15 above it, the gate contacted between
    them. Returns the gate's and the output's met1 centres."""
    upper = y + 1.4
    for low, high, kind in ((y, y + 0.5, "n"), (upper, upper + 1, "p")):
        rect(cell, "diff", x, low, x + 0.73, high)
        rect(cell, "nsdm" if kind == "n" else "psdm", x - 0.125, low - 0.125, x + 0.855, high + 0.125)
        for centre in (x + 0.145, x + 0.585):
            contacts(cell, centre, low, high)
    rect(cell, "poly", x + 0.29, y - 0.13, x + 0.44, upper + 1.13)
    gate = y + 0.95
    rect(cell, "poly", x - 0.02, gate - 0.165, x + 0.44, gate + 0.165)
    rect(cell, "licon", x + 0.06, gate - 0.085, x + 0.23, gate + 0.085)
    rect(cell, "npc", x - 0.04, gate - 0.185, x + 0.33, gate + 0.185)
    rect(cell, "li", x - 0.02, gate - 0.085, x + 0.31, gate + 0.085)
    rect(cell, "mcon", x + 0.06, gate - 0.085, x + 0.23, gate + 0.085)
    rect(cell, "met1", x, gate - 0.145, x + 0.29, gate + 0.145)
    wire(cell, "met1", x + 0.585, y + 0.25, x + 0.585, upper + 0.5, 0.26)
    wire(cell, "met1", x + 0.145, y + 0.25, x + 0.145, y - 0.8, 0.26)
    wire(cell, "met1", x + 0.145, upper + 0.5, x + 0.145, upper + 1.8, 0.26)
    return (x + 0.145, gate), (x + 0.585, y + 0.95)


# the block

OUTPUTS = ["s0p", "s0n", "s1p", "s1n", "s2p", "s2n", "s3p", "s3n"]
ISLAND = (-10.9, 30.2)
BANK = (-13.59, 3.2)
LEFT, RIGHT = -11.0, 4 * PITCH


def ring_core():
    top = layout.create_cell("ring_core")
    ring, lines = stage()
    for n in range(4):
        top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans(n * PITCH, 0)))

    # each stage's outputs, and its inputs from the stage before (crossed into stage 0)
    taps = []
    for n in range(4):
        x = n * PITCH + PITCH / 2
        before = [f"s{n - 1}p", f"s{n - 1}n"] if n else ["s3n", "s3p"]
        for net, at in ((f"s{n}n", x - DRIVE), (f"s{n}p", x + DRIVE), (before[0], x - RECEIVE),
                        (before[1], x + RECEIVE)):
            taps.append((net, at))

    # the channel's ends: outputs over the injection switches on the left, shields and dummies to vss on the right.
    # Every output's track runs from the first riser on any track to the last, and each riser crosses the whole
    # channel, between shields, with dummies at the outer edges of the tracks and of the switches' risers, so that
    # all eight carry the same wire.
    for n in range(-1, TRACKS + 1):
        ends = []
        if n in (-1, TRACKS):
            rect(top, "met2", LEFT, track(n) - TRACK / 2, 0, track(n) + TRACK / 2)
            ends.append(track(n))
        if n >= 0:
            rect(top, "met2", LEFT, shield(n), 0, shield(n) + SHIELD)
            ends.append(shield(n) + SHIELD / 2)
        for y in ends:
            rect(top, "met2", RIGHT, y - SHIELD / 2, RIGHT + 1.0, y + SHIELD / 2)
            via(top, RIGHT + 0.8, y, "met2", "met3")
    island, risers, beside, inject, exits = injection()
    hx, hy = ISLAND
    top.insert(db.DCellInstArray(island.cell_index(), db.DTrans(hx, hy)))
    for net, (x, y) in risers.items():
        wire(top, "met3", hx + x, hy + y, hx + x, TOP, 0.33)
        taps.append((net, hx + x))
    pad = VIAS["met3"][2][0]
    start, end = min(at for _, at in taps) - pad, max(at for _, at in taps) + pad
    for net in OUTPUTS:
        rect(top, "met2", start, track(OUTPUTS.index(net)) - TRACK / 2, end, track(OUTPUTS.index(net)) + TRACK / 2)
        label(top, "met2", start + 0.1, track(OUTPUTS.index(net)), net)
    for net, at in taps:
        via(top, at, track(OUTPUTS.index(net)), "met2", "met3")
    for x, y in beside:
        wire(top, "met3", hx + x, hy + y, hx + x, TOP, 0.33)
        via(top, hx + x, track(TRACKS), "met2", "met3")
    wire(top, "met3", hx + inject, hy - 2.5, hx + inject, -1.0, 0.33)
    label(top, "met3", hx + inject, -0.8, "inj")

    # bias resistors and capacitors
    bank, nodes = bias()
    bx, by = BANK
    top.insert(db.DCellInstArray(bank.cell_index(), db.DTrans(bx, by)))
    node = {net: (bx + x, by + y) for net, (x, y) in nodes.items()}
    frame(top, -15.0, 0, 0, 38.01, "p", sides="lbt", inset=0.35)
    rect(top, "met3", -12.4, WELL + 1.0, -2.0, WELL + 22.9)
    capacitor(top, -12.2, WELL + 1.2, 10.0)
    capacitor(top, -12.2, WELL + 12.7, 10.0)
    wire(top, "met3", -12.0, WELL + 1.0, -12.0, 37.805, 0.33)
    via(top, -12.0, 37.805, "met1", "met3")
    rest, pwell, supply = -14.7, -13.9, -13.1
    wire(top, "met4", -12.0, WELL + 17.7, rest, WELL + 17.7, 0.5)
    wire(top, "met4", -12.0, WELL + 6.2, pwell, WELL + 6.2, 0.5)
    rect(top, "met4", supply - 0.2, WELL + 0.255, 0, WELL + 0.755)
    for x, y1, y2 in ((rest, 24.0, WELL + 17.7), (pwell, 2.6, WELL + 6.2), (supply, 1.4, WELL + 0.505)):
        wire(top, "met4", x, y1, x, y2, 0.4)
    for x, y, target in ((rest, hy + exits["rest"], None), (rest, 24.0, node["rest"][0]),
                         (pwell, hy + exits["pwell"], None), (pwell, 2.6, node["pwell"][0]),
                         (supply, 1.4, node["vdd"][0])):
        via(top, x, y, "met2", "met4")
        wire(top, "met2", x, y, target if target else hx - 2.5, y, 0.28)
        if target:
            via(top, target, y, "met1", "met2")
    dnw = node["dnw"][0]
    wire(top, "met2", hx - 2.5, hy + exits["dnw"], dnw, hy + exits["dnw"], 0.28)
    via(top, dnw, hy + exits["dnw"], "met2", "met3")
    wire(top, "met3", dnw, hy + exits["dnw"], dnw, node["dnw"][1], 0.33)
    via(top, dnw, node["dnw"][1], "met1", "met3")
    wire(top, "met1", node["vss"][0], node["vss"][1] + 0.6, 0, node["vss"][1] + 0.6, 0.26)

    # band bit complements
    frame(top, 50.3, 39.0, 58.0, 39.41, "p", sides="b")
    frame(top, 50.3, 43.0, 58.0, 43.41, "n", sides="b")
    rect(top, "nwell", 50.0, 40.9, 58.3, 43.7)
    # the substrate tap's via to vss drops between the ties of the first two shields
    tie = (shield(0) + SHIELD + shield(1)) / 2
    wire(top, "met1", RIGHT + 0.8, tie, RIGHT + 0.8, 39.205, 0.26)
    wire(top, "met1", RIGHT + 0.8, 39.205, 50.5, 39.205, 0.26)
    wire(top, "met1", RIGHT + 1.5, 43.205, 50.5, 43.205, 0.26)
    via(top, RIGHT + 0.8, tie, "met1", "met3")
    via(top, RIGHT + 1.5, 43.205, "met1", "met3")
    line = {net: y for net, y, _ in lines}
    for bit in range(4):
        x = 51.0 + bit * 1.8
        (gx, gy), (ox, oy) = inverter(top, x, 40.0)
        for (px, py), step, net in (((gx, gy), -0.3, f"band{bit}"), ((ox, oy + 0.55), 0.3, f"bandb{bit}")):
            via(top, px, py, "met1", "met2")
            wire(top, "met2", px, py, px + step, py, 0.28)
            lift(top, px + step, py, line[net], "met2")
            rect(top, "met4", RIGHT, line[net] - LINE / 2, px + step + 0.25, line[net] + LINE / 2)

    # supplies and biases joined at the right
    for net, x, low, high in (("vss", RIGHT + 0.8, 0.205, track(TRACKS)), ("vbn", RIGHT + 1.5, 11.905, 22.15),
                              ("vdd", RIGHT + 1.5, 43.205, WELL + 25.605)):
        wire(top, "met3", x, low, x, high, 0.33)
        for each, y, width in lines:
            if each == net:
                rect(top, "met4", RIGHT, y - width / 2, x + 0.25, y + width / 2)
                via(top, x, y, "met3", "met4")
    for net in ("vss", "vdd", "vbn", "vbp", "band0", "band1", "band2", "band3"):
        label(top, "met4", RIGHT - 0.5, line[net] if net != "vbn" else 11.905, net)
    return top


if __name__ == "__main__":
    ring_core()
    path = Path(__file__).resolve().parents[1] / "build" / "gds" / "ring_core.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
