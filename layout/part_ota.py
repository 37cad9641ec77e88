import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import box, label, new_layout  # noqa: E402

NAME = "int1_ota"
PADS = ["vdd", "vbp", "vbpc", "inp", "outn", "outp", "inn", "cmc", "vbnc", "vss"]
WIDTH = 47.0
CENTRE = WIDTH / 2
GAP = 0.4
PAD_HEIGHT = 1.0

# metal3 trunks as (x, width), in mirrored pairs about the centre line
TRUNKS = {
    "vdd": (1.0, 2.0), "vss": (WIDTH - 1.0, 2.0),
    "vbp": (CENTRE - 18.0, 0.6), "vbnc": (CENTRE + 18.0, 0.6),
    "vbpc": (CENTRE - 13.5, 0.6), "cmc": (CENTRE + 13.5, 0.6),
    "inp": (CENTRE - 9.0, 0.6), "inn": (CENTRE + 9.0, 0.6),
    "outn": (CENTRE - 4.5, 0.6), "outp": (CENTRE + 4.5, 0.6),
    "topn": (CENTRE - 2.25, 0.6), "topp": (CENTRE + 2.25, 0.6),
    "foldn": (CENTRE - 2.25, 0.6), "foldp": (CENTRE + 2.25, 0.6),
    "tail": (CENTRE, 0.6), "sink": (CENTRE, 0.6),
}


def snap(value):
    return round(value / 0.005) * 0.005


def abba(fingers, first, second):
    """Four instances, first and second as (source, drain, gate); the right half mirrors the left."""
    return [(fingers, *first, False), (fingers, *second, False), (fingers, *second, True), (fingers, *first, True)]


class Ota:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell(NAME)
        self.targets = []

    def instance(self, kind, params, trans):
        device = self.layout.create_cell(kind, "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(device.cell_index(), trans))
        return device

    def via(self, name, x, y):
        box(self.cell, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def rail(self, net, x1, x2, y, height):
        if net in TRUNKS:
            x, width = TRUNKS[net]
            x1, x2 = min(x1, x - width / 2), max(x2, x + width / 2)
        rail = pya.DBox(x1, y - height / 2, x2, y + height / 2)
        box(self.cell, "Metal2", rail.left, rail.bottom, rail.right, rail.top)
        self.targets.append((net, rail))

    def row(self, kind, length, finger, y, units):
        """Instances left to right, each (fingers, source, drain, gate, mirrored). Returns stripes and gates."""
        pitch = length + 0.38
        widths = [snap(ng * pitch + 0.3) for ng, *_ in units]
        x = snap(CENTRE - (sum(widths) + GAP * (len(units) - 1)) / 2)
        stripes, gates = [], []
        for (ng, source, drain, gate, mirrored), width in zip(units, widths):
            params = {"w": f"{round(ng * finger, 3):g}u", "l": f"{length:g}u", "ng": str(ng)}
            self.instance(kind, params, pya.DTrans(2, True, x + width, y) if mirrored else pya.DTrans(x, y))
            for k in range(ng + 1):
                index = ng - k if mirrored else k
                stripes.append((snap(x + 0.15 + k * pitch), drain if index % 2 else source))
            gates.append((gate, [snap(x + 0.34 + j * pitch) for j in range(ng)], x, x + width))
            x += width + GAP
        if kind == "pmos":
            box(self.cell, "pSD", gates[0][2] - 0.18, y - 0.3, gates[-1][3] + 0.18, y + finger + 0.3)
        return stripes, gates

    def straps(self, stripes, y, height, nets, margin=0.35):
        """Metal2 rails across the fingers, each with a via on every stripe of its net."""
        pitch = (height - 2 * margin) / len(nets)
        width = round(min(0.6, pitch - 0.3), 2)
        left = min(x for x, _ in stripes) - 0.2
        right = max(x for x, _ in stripes) + 0.2
        for k, net in enumerate(nets):
            centre = snap(y + margin + pitch * (k + 0.5))
            self.rail(net, left, right, centre, width)
            for x, owner in stripes:
                if owner == net:
                    box(self.cell, "Metal1", x - 0.105, centre - 0.145, x + 0.105, centre + 0.145)
                    self.via("Via1", x, centre)

    def poly(self, top, fingers, length):
        """Poly strip over the finger ends, one contact per finger. Returns the metal1 strip's ends."""
        reach = max(0.0, 0.15 - length / 2)
        box(self.cell, "GatPoly", fingers[0] - reach, top + 0.12, fingers[-1] + length + reach, top + 0.48)
        for x in fingers:
            centre = x + length / 2
            box(self.cell, "Cont", centre - 0.08, top + 0.25, centre + 0.08, top + 0.41)
        return fingers[0] + length / 2 - 0.13, fingers[-1] + length / 2 + 0.13

    def gate(self, top, gates, length):
        """One gate net along the whole row, fed from its trunk."""
        net = gates[0][0]
        fingers = [x for _, group, _, _ in gates for x in group]
        left, right = self.poly(top, fingers, length)
        x = TRUNKS[net][0]
        left, right = min(left, x - 0.4), max(right, x + 0.4)
        box(self.cell, "Metal1", left, top + 0.2, right, top + 0.46)
        self.via("Via1", x, top + 0.33)
        self.rail(net, x - 0.3, x + 0.3, top + 0.33, 0.4)

    def tap(self, kind, x1, x2, y, net):
        self.instance(kind, {"w": f"{round(x2 - x1, 3):g}u", "l": "1u"}, pya.DTrans(x1, y))
        count = int((x2 - x1 - 0.8) / 0.8) + 1
        step = (x2 - x1 - 0.8) / (count - 1)
        for k in range(count):
            self.via("Via1", snap(x1 + 0.4 + k * step), y + 0.5)
        self.rail(net, x1 + 0.2, x2 - 0.2, y + 0.5, 0.4)

    def resistor(self, y):
        """The rppd bent twice and turned on its side; returns its ends, left first."""
        # l is per stripe: three stripes and two bends of 2w + ps make the 115 um centre line that LVS measures
        device = self.layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": "37.55u", "b": "2"})
        outline = device.dbbox().transformed(pya.DTrans(1, False, 0, 0))
        trans = pya.DTrans(1, False, snap(CENTRE - outline.center().x), snap(y - outline.bottom))
        self.cell.insert(pya.DCellInstArray(device.cell_index(), trans))
        metal = pya.Region(device.begin_shapes_rec(self.layout.layer(8, 0)))
        ends = [polygon.bbox().to_dtype(self.layout.dbu).transformed(trans) for polygon in metal.each_merged()]
        return sorted(ends, key=lambda end: end.left)

    def trunks(self, height):
        ports = {}
        for net, (x, width) in TRUNKS.items():
            reached = [target for owner, target in self.targets
                       if owner == net and target.left <= x - width / 2 + 1e-6 and x + width / 2 <= target.right + 1e-6]
            bottom = min(target.bottom for target in reached) - 0.1
            top = height if net in PADS else max(target.top for target in reached) + 0.1
            box(self.cell, "Metal3", x - width / 2, bottom, x + width / 2, top)
            for target in reached:
                for offset in ((-0.41, 0.0, 0.41) if width >= 2 else (0.0,)):
                    self.via("Via2", x + offset, target.center().y)
            if net in PADS:
                half = max(width, 1.0) / 2
                pad = pya.DBox(x - half, height - PAD_HEIGHT, x + half, height)
                box(self.cell, "Metal3", pad.left, pad.bottom, pad.right, pad.top)
                ports[net] = ("Metal3", pad)
        return ports


def draw(layout):
    ota = Ota(layout)

    # common-mode resistor
    for net, end in zip(("sink", "cmc"), ota.resistor(0.0)):
        centre = end.center()
        ota.via("Via1", centre.x, centre.y)
        ota.rail(net, centre.x - 0.25, centre.x + 0.25, centre.y, 0.4)

    # sinks on cmc
    y8 = 3.3
    stripes, gates = ota.row("nmosHV", 0.45, 2.0, y8, abba(10, ("vss", "foldp", "cmc"), ("vss", "foldn", "cmc")))
    ota.straps(stripes, y8, 2.0, ["vss", "foldp", "foldn"], margin=0.2)
    ota.gate(y8 + 2.0, gates, 0.45)
    low = gates[0][2]
    ota.tap("ptap1", low, WIDTH - low, y8 + 2.82, "vss")

    # long sinks
    y7 = y8 + 4.61
    stripes, gates = ota.row("nmosHV", 0.7, 10.0, y7, abba(10, ("vss", "foldp", "sink"), ("vss", "foldn", "sink")))
    ota.straps(stripes, y7, 10.0, ["vss", "foldp", "foldn"] * 2)
    ota.gate(y7 + 10.0, gates, 0.7)

    # nmos cascodes
    y6 = y7 + 10.95
    stripes, gates = ota.row("nmosHV", 0.45, 5.0, y6, abba(10, ("foldp", "outp", "vbnc"), ("foldn", "outn", "vbnc")))
    ota.straps(stripes, y6, 5.0, ["foldp", "outp", "foldn", "outn"])
    ota.gate(y6 + 5.0, gates, 0.45)
    low = gates[0][2]
    ota.tap("ptap1", low, WIDTH - low, y6 + 5.82, "vss")

    # input pair with its own well on the tail
    well = y6 + 5.82 + 1.0 + 0.6
    y5 = well + 0.31 + 1.0 + 0.65
    dummy = (2, "tail", "tail", "tail", False)
    units = [dummy, *abba(15, ("tail", "foldn", "inp"), ("tail", "foldp", "inn")), dummy]
    stripes, gates = ota.row("pmos", 0.2, 10.0, y5, units)
    ota.straps(stripes, y5, 10.0, ["tail", "foldn", "foldp"] * 2)
    top = y5 + 10.0
    rails = {"inp": top + 0.95, "inn": top + 1.55}
    for net, fingers, x1, x2 in gates:
        left, right = ota.poly(top, fingers, 0.2)
        box(ota.cell, "Metal1", left, top + 0.2, right, top + 0.46)
        if net == "tail":
            # dummy gate onto its middle stripe, so that LVS drops the shorted device
            middle = snap(x1 + 0.15 + 0.58)
            box(ota.cell, "Metal1", middle - 0.08, top - 0.5, middle + 0.08, top + 0.3)
            continue
        for x in (snap(x1 + (x2 - x1) / 4), snap(x2 - (x2 - x1) / 4)):
            box(ota.cell, "Metal1", x - 0.15, top + 0.2, x + 0.15, rails[net] + 0.2)
            ota.via("Via1", x, rails[net])
    for net in ("inp", "inn"):
        spans = [(x1, x2) for owner, _, x1, x2 in gates if owner == net]
        ota.rail(net, min(x1 for x1, _ in spans), max(x2 for _, x2 in spans), rails[net], 0.3)
    left, right = gates[0][2], gates[-1][3]
    ota.tap("ntap1", left, right, well + 0.31, "tail")
    box(ota.cell, "NWell", left - 0.31, well, right + 0.31, top + 0.31)

    # tail source in two rows, its well 1.8 um above the tail well
    y4 = top + 2.42
    for y in (y4, y4 + 12.3):
        stripes, gates = ota.row("pmos", 0.35, 10.0, y, [(50, "vdd", "tail", "vbp", False)])
        ota.straps(stripes, y, 10.0, ["vdd", "tail"] * 3)
        ota.gate(y + 10.0, gates, 0.35)
        ota.tap("ntap1", gates[0][2], gates[0][3], y + 10.65, "vdd")
    low, high = gates[0][2], gates[0][3]

    # pmos cascodes
    y2 = y4 + 24.6
    stripes, gates = ota.row("pmos", 0.3, 8.5, y2, abba(10, ("topp", "outp", "vbpc"), ("topn", "outn", "vbpc")))
    ota.straps(stripes, y2, 8.5, ["topp", "outp", "topn", "outn"] * 2)
    ota.gate(y2 + 8.5, gates, 0.3)

    # current sources
    y1 = y2 + 9.45
    stripes, gates = ota.row("pmos", 0.35, 10.0, y1, abba(10, ("vdd", "topp", "vbp"), ("vdd", "topn", "vbp")))
    ota.straps(stripes, y1, 10.0, ["vdd", "topp", "topn"] * 2)
    ota.gate(y1 + 10.0, gates, 0.35)
    ota.tap("ntap1", low, high, y1 + 10.65, "vdd")
    box(ota.cell, "NWell", low - 0.31, y4 - 0.31, high + 0.31, y1 + 11.96)

    ports = ota.trunks(y1 + 12.2)
    return ota.cell, ports
