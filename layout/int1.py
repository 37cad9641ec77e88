import os

import pya

OUTPUT = os.environ.get("INT1_GDS", "build/gds/int1.gds")

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


# drawing helpers
def box(cell, name, x1, y1, x2, y2):
    shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(cell.layout().layer(*LAYERS[name])).insert(shape)
    return shape


# the device pcells take their params as strings, such as {"w": "2u", "l": "0.13u", "ng": "2"}
def place(cell, kind, params, x, y, rotation=0, mirror=False):
    device = cell.layout().create_cell(kind, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(rotation, mirror, x, y)))


def via(cell, bottom, top, x, y, columns=1, pads=True):
    """Via stack centred on (x, y), with a 0.4 um pad on every metal between, for the minimum-area rules.

    Without pads, for vias that land on lines and tracks long enough for the area rules.
    """
    place(cell, "via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": 1}, x, y)
    for metal in STACK[STACK.index(bottom) + 1:STACK.index(top) + 1] if pads else []:
        if metal != "TopMetal1":
            box(cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def cut(cell, name, x, y):
    box(cell, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(cell, net, x1, y1, x2, y2):
    box(cell, "Metal3", x1, y1, x2, y2)
    box(cell, "Metal3.pin", x1, y1, x2, y2)
    cell.shapes(cell.layout().layer(*LAYERS["Metal3.text"])).insert(pya.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))


# switches
SWITCH_CENTRE = 49.0
SWITCH_PAD_PITCH = 1.6
PAD_BOTTOM, PAD_TOP = 32.7, 33.7
VDD_RAIL = (31.3, 32.1)
VSS_RAIL = (14.5, 15.3)
N_TOP = 17.8
P_BOTTOM = 28.95
SLOT_BASE, SLOT_PITCH = 18.6, 0.5
PLATE_VIA = 12.5
ISLAND = 13.35

SIDE_PADS = ([f"ga{k}p" for k in range(9)] + [f"dp{k}" for k in range(9)]
             + ["vinp", "bp", "tp", "xp", "outp"])
CENTRE_PADS = {"vcmi": -11.4, "refp": -9.8, "p1": -8.2, "p1b": -6.6, "p1e": -5.0, "p2": -3.4, "p2b": -1.8,
               "p2e": -0.2, "vdd": 1.9, "vss": 4.5, "vcm": 6.6, "vbn": 8.2, "cmc": 9.8, "refn": 11.4}
POWER_PAD_WIDTH = 2.0

# channel tracks, bottom up: nets reached only from the nmos row below the pmos-only ones, so that a
# pmos line and an nmos line of different nets never share a stretch of the channel
SLOTS = {"refn": 0, "vcmi": 1, "guard": 1, "p1e": 2, "bottom": 2, "p2e": 3, "vinp": 3, "p2": 4, "bp": 5,
         "vbn": 5, "tp": 6, "outp": 6, "dp0": 6, "xp": 7, "cmc": 7, "dp1": 7, "p1b": 8, "p1": 9, "pass": 10,
         "rtp": 10, "dp2": 10, "gate": 11, "rbp": 11, "vcm": 12, "dp3": 12, "dp4": 13, "dp5": 14, "dp6": 15,
         "dp7": 16, "dp8": 17, "top": 18, "p2b": 18, "refp": 19}

BOOTSWITCH = {
    "xdischarge": ("nmos", -33.6, 1, 1, "p1b", ("vss", "guard"), -1),
    "xguard": ("nmos", -32.09, 1, 1, "vdd", ("guard", "gate"), -1),
    "xground": ("nmos", -30.58, 1, 1, "p1b", ("bottom", "vss"), -1),
    "xpassstart": ("nmos", -29.07, 0.5, 1, "p1", ("bottom", "pass"), -1),
    "xpasstrack": ("nmos", -27.56, 0.5, 1, "gate", ("pass", "bottom"), -1),
    "xinput": ("nmos", -26.05, 1, 1, "gate", ("vinp", "bottom"), -1),
    "xmain": ("nmos", -24.54, 4, 2, "gate", ("bp", "vinp", "bp"), -1),
    "xcharge": ("pmos", -30.42, 6, 4, "gate", ("top", "vdd", "top", "vdd", "top"), 1),
    "xtransfer": ("pmos", -26.97, 0.5, 1, "pass", ("top", "gate"), 1),
    "xpassup": ("pmos", -23.3, 0.5, 1, "p1", ("pass", "vdd"), -1),
}

SAMPLING = {
    "xbp": (-22.52, 6, 3, "p2", ("bp", "refn", "bp", "refn")),
    "xrp": (-19.99, 4, 2, "p1e", ("vcmi", "tp", "vcmi")),
    "xtp": (-17.97, 10, 5, "p2e", ("tp", "xp", "tp", "xp", "tp", "xp")),
}

TRANSMISSION_GATES = {
    "xs1t": (-14.4, "p1", "p1b", ("vcm", "rtp")),
    "xs2t": (-12.3, "p2", "p2b", ("rtp", "outp")),
    "xs1b": (-10.2, "p1", "p1b", ("vbn", "rbp")),
    "xs2b": (-8.1, "p2", "p2b", ("rbp", "cmc")),
}

# origin x, origin y, size, (top plate net, riser x), (bottom plate net, riser x)
# The kit's MIM draws its Metal5 plate 0.6 um past the MIM, so the plates are wide lines that keep at least
# 0.24 um between them (M5.e): xccp0 sits 7.24 um from xccp1, and its plate stops 0.12 um short of the mirror
# line, where the n half's xccp0 plate faces it.
CAPACITORS = {
    "xboot": (-34.06, 0.6, 11.6, ("top", -25.0), ("bottom", -29.8)),
    "xcrp": (-21.01, 6.4, 5.8, ("rtp", -18.6), ("rbp", -17.0)),
    "xccp1": (-13.76, 6.4, 5.8, ("outp", -12.2), ("cmc", -9.0)),
    "xccp0": (-6.52, 6.4, 5.8, ("outp", -2.6), ("cmc", -5.8)),
}


def side_x(index):
    return -13.0 - (len(SIDE_PADS) - 1 - index) * SWITCH_PAD_PITCH


def mirrored(net):
    if net.startswith("ga"):
        return net[:-1] + "n"
    if net.startswith("dp"):
        return "dn" + net[2:]
    return {"vinp": "vinn", "bp": "bn", "tp": "tn", "xp": "xn", "outp": "outn"}[net]


def slot_y(net):
    return SLOT_BASE + SLOTS[net] * SLOT_PITCH


def transistor(cell, terminals, kind, x, width, fingers, gate, stripes, length=0.13, side=-1, gate_top="Metal1"):
    finger = width / fingers
    pitch = length + 0.38
    span = 0.3 + fingers * pitch
    lower = kind == "nmos"
    y = N_TOP - finger if lower else P_BOTTOM
    place(cell, kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}, x, y)

    # gate bar and contact on the channel side
    contact_x = x - 0.26 if side < 0 else x + span + 0.26
    contact_y = N_TOP + 0.33 if lower else P_BOTTOM - 0.33
    box(cell, "GatPoly", min(contact_x - 0.15, x + 0.34), contact_y - 0.15,
        max(contact_x + 0.15, x + span - 0.34), contact_y + 0.15)
    via(cell, "GatPoly", gate_top, contact_x, contact_y, pads=False)
    if gate:
        terminals.append((gate, contact_x, contact_y))

    # supply stripes leave on the far side, the rest into the channel
    for i, net in enumerate(stripes):
        if net in ("vss", "vdd"):
            terminals.append((net, x + 0.15 + i * pitch, y if lower else y + finger))
        else:
            terminals.append((net, x + 0.15 + i * pitch, N_TOP if lower else P_BOTTOM))


def capacitor(cell, risers, x, y, size, top, bottom):
    place(cell, "cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, x, y)
    net, riser_x = top
    box(cell, "TopMetal1", riser_x - 0.82, y + size - 1.2, riser_x + 0.82, ISLAND + 0.82)
    via(cell, "Metal3", "TopMetal1", riser_x, ISLAND)
    risers.append((net, riser_x, ISLAND))
    net, riser_x = bottom
    via(cell, "Metal3", "Metal5", riser_x, PLATE_VIA)
    risers.append((net, riser_x, PLATE_VIA))


def connect(cell, terminals, risers, drops):
    spans = {}

    # metal1 lines to rails and tracks
    for net, x, y in terminals:
        if net == "vss":
            box(cell, "Metal1", x - 0.08, VSS_RAIL[1], x + 0.08, y)
            continue
        if net == "vdd":
            box(cell, "Metal1", x - 0.08, y, x + 0.08, VDD_RAIL[0])
            continue
        box(cell, "Metal1", x - 0.08, y, x + 0.08, slot_y(net))
        via(cell, "Metal1", "Metal2", x, slot_y(net), pads=False)
        spans.setdefault(net, []).append(x)

    # metal3 risers from the capacitors and drops from the pads
    for net, x, y in risers:
        box(cell, "Metal3", x - 0.15, y, x + 0.15, slot_y(net))
        via(cell, "Metal2", "Metal3", x, slot_y(net), pads=False)
        spans[net].append(x)
    for net, x in drops:
        box(cell, "Metal3", x - 0.15, slot_y(net), x + 0.15, PAD_BOTTOM)
        via(cell, "Metal2", "Metal3", x, slot_y(net), pads=False)
        spans[net].append(x)

    # tracks; shared ones run to the centre line and past the mirrored pad
    for net, xs in spans.items():
        if net in CENTRE_PADS:
            xs = xs + [0.0, -abs(CENTRE_PADS[net])]
        right = 0.0 if net in CENTRE_PADS else max(xs) + 0.15
        box(cell, "Metal2", min(xs) - 0.15, slot_y(net) - 0.13, right, slot_y(net) + 0.13)


def draw_switch_half(layout):
    cell = layout.create_cell("int1_switches_half")
    terminals, risers, drops = [], [], []
    left = side_x(0) - 0.8

    # pads
    for i, net in enumerate(SIDE_PADS):
        box(cell, "Metal3", side_x(i) - 0.3, PAD_BOTTOM, side_x(i) + 0.3, PAD_TOP)
        if not net.startswith("ga"):
            drops.append((net, side_x(i)))

    # dac switch pairs, gates straight under their pads
    for k in range(9):
        gate_x = side_x(k)
        transistor(cell, terminals, "nmos", gate_x + 0.26, 0.5, 1, None, ("refn", f"dp{k}"))
        transistor(cell, terminals, "pmos", gate_x + 0.26, 1, 1, None, ("refp", f"dp{k}"), gate_top="Metal3")
        box(cell, "Metal1", gate_x - 0.08, N_TOP + 0.33, gate_x + 0.08, P_BOTTOM - 0.33)
        box(cell, "Metal2", gate_x - 0.25, P_BOTTOM - 0.48, gate_x + 0.25, P_BOTTOM - 0.18)
        box(cell, "Metal3", gate_x - 0.15, P_BOTTOM - 0.43, gate_x + 0.15, PAD_BOTTOM)

    # bootstrapped switch
    for kind, x, width, fingers, gate, stripes, side in BOOTSWITCH.values():
        transistor(cell, terminals, kind, x, width, fingers, gate, stripes, side=side)

    # the well of xcharge and xtransfer floats with the top plate
    box(cell, "Metal1", -26.9, P_BOTTOM + 0.5, -26.74, 30.2)
    place(cell, "ntap1", {"w": "1u", "l": "1u"}, -27.32, 30.1)
    box(cell, "NWell", -30.73, P_BOTTOM - 0.31, -25.85, 31.34)

    # sampling and top-plate switches
    for x, width, fingers, gate, stripes in SAMPLING.values():
        transistor(cell, terminals, "nmos", x, width, fingers, gate, stripes)

    # common-mode feedback transmission gates
    for x, n_gate, p_gate, stripes in TRANSMISSION_GATES.values():
        transistor(cell, terminals, "nmos", x, 1, 1, n_gate, stripes, length=0.5)
        transistor(cell, terminals, "pmos", x, 1, 1, p_gate, stripes, length=0.5, side=1)

    # capacitors
    for x, y, size, top, bottom in CAPACITORS.values():
        capacitor(cell, risers, x, y, size, top, bottom)

    # supply rails and ties
    box(cell, "Metal1", left, VSS_RAIL[0], 0, VSS_RAIL[1])
    for x in range(-48, 0, 4):
        place(cell, "ptap1", {"w": "1u", "l": "1u"}, x, VSS_RAIL[0] - 0.1)
    box(cell, "Metal1", left, VDD_RAIL[0], 0, VDD_RAIL[1])
    for x in (-47.0, -43.0, -39.5, -36.3, -22.3, -18.3, -14.3, -10.3, -6.3, -2.3):
        place(cell, "ntap1", {"w": "1u", "l": "1u"}, x, VDD_RAIL[0] - 0.1)

    # the checker grows a buried layer 1 um inside wells this tall; the well reaches past the rail so
    # that layer covers the ties' own buried layer instead of leaving narrow slivers
    box(cell, "NWell", side_x(0) - 0.05, P_BOTTOM - 0.31, side_x(8) + 1.38, VDD_RAIL[1] + 1.34)
    box(cell, "NWell", -23.61, P_BOTTOM - 0.31, 0, VDD_RAIL[1] + 1.34)

    connect(cell, terminals, risers, drops)
    return cell


def draw_switches(layout):
    cell = layout.create_cell("int1_switches")
    half = draw_switch_half(layout)
    cell.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(SWITCH_CENTRE, 0)))
    cell.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90, SWITCH_CENTRE, 0)))
    ports = {}
    for i, net in enumerate(SIDE_PADS):
        x = side_x(i)
        ports[net] = pya.DBox(SWITCH_CENTRE + x - 0.3, PAD_BOTTOM, SWITCH_CENTRE + x + 0.3, PAD_TOP)
        ports[mirrored(net)] = pya.DBox(SWITCH_CENTRE - x - 0.3, PAD_BOTTOM, SWITCH_CENTRE - x + 0.3, PAD_TOP)

    # centre pads onto the shared tracks and rails
    for net, offset in CENTRE_PADS.items():
        x = SWITCH_CENTRE + offset
        half_width = POWER_PAD_WIDTH / 2 if net in ("vdd", "vss") else 0.3
        ports[net] = box(cell, "Metal3", x - half_width, PAD_BOTTOM, x + half_width, PAD_TOP)
        if net in ("vdd", "vss"):
            rail = VDD_RAIL if net == "vdd" else VSS_RAIL
            box(cell, "Metal3", x - 0.5, (rail[0] + rail[1]) / 2, x + 0.5, PAD_BOTTOM)
            via(cell, "Metal1", "Metal3", x, (rail[0] + rail[1]) / 2, columns=3, pads=False)
        else:
            box(cell, "Metal3", x - 0.15, slot_y(net), x + 0.15, PAD_BOTTOM)
            via(cell, "Metal2", "Metal3", x, slot_y(net), pads=False)
    return cell, ports


# ota
OTA_PADS = ["vdd", "vbp", "vbpc", "inp", "outn", "outp", "inn", "cmc", "vbnc", "vss"]
OTA_WIDTH = 68.6
OTA_CENTRE = OTA_WIDTH / 2
DEVICE_GAP = 0.4

# metal3 trunks as (x, width), in mirrored pairs about the centre line
TRUNKS = {
    "vdd": (1.0, 2.0), "vss": (OTA_WIDTH - 1.0, 2.0),
    "vbp": (OTA_CENTRE - 27.0, 0.6), "vbnc": (OTA_CENTRE + 27.0, 0.6),
    "vbpc": (OTA_CENTRE - 20.25, 0.6), "cmc": (OTA_CENTRE + 20.25, 0.6),
    "inp": (OTA_CENTRE - 13.5, 0.6), "inn": (OTA_CENTRE + 13.5, 0.6),
    "outn": (OTA_CENTRE - 6.75, 0.6), "outp": (OTA_CENTRE + 6.75, 0.6),
    "topn": (OTA_CENTRE - 3.375, 0.6), "topp": (OTA_CENTRE + 3.375, 0.6),
    "foldn": (OTA_CENTRE - 3.375, 0.6), "foldp": (OTA_CENTRE + 3.375, 0.6),
    "tail": (OTA_CENTRE, 0.6), "sink": (OTA_CENTRE, 0.6),
}


def snap(value):
    return round(value / 0.005) * 0.005


def abba(fingers, first, second):
    """Four instances, first and second as (source, drain, gate); the right half mirrors the left."""
    return [(fingers, *first, False), (fingers, *second, False), (fingers, *second, True), (fingers, *first, True)]


class Ota:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("int1_ota")
        self.targets = []

    def rail(self, net, x1, x2, y, height):
        if net in TRUNKS:
            x, width = TRUNKS[net]
            x1, x2 = min(x1, x - width / 2), max(x2, x + width / 2)
        self.targets.append((net, box(self.cell, "Metal2", x1, y - height / 2, x2, y + height / 2)))

    def row(self, kind, length, finger, y, units):
        """Instances left to right, each (fingers, source, drain, gate, mirrored). Returns stripes and gates."""
        pitch = length + 0.38
        widths = [snap(ng * pitch + 0.3) for ng, *_ in units]
        x = snap(OTA_CENTRE - (sum(widths) + DEVICE_GAP * (len(units) - 1)) / 2)
        stripes, gates = [], []
        for (ng, source, drain, gate, mirrored), width in zip(units, widths):
            params = {"w": f"{round(ng * finger, 3):g}u", "l": f"{length:g}u", "ng": str(ng)}
            if mirrored:
                place(self.cell, kind, params, x + width, y, 2, True)
            else:
                place(self.cell, kind, params, x, y)
            for k in range(ng + 1):
                index = ng - k if mirrored else k
                stripes.append((snap(x + 0.15 + k * pitch), drain if index % 2 else source))
            gates.append((gate, [snap(x + 0.34 + j * pitch) for j in range(ng)], x, x + width))
            x += width + DEVICE_GAP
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
                    cut(self.cell, "Via1", x, centre)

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
        cut(self.cell, "Via1", x, top + 0.33)
        self.rail(net, x - 0.3, x + 0.3, top + 0.33, 0.4)

    def tap(self, kind, x1, x2, y, net):
        place(self.cell, kind, {"w": f"{round(x2 - x1, 3):g}u", "l": "1u"}, x1, y)
        count = int((x2 - x1 - 0.8) / 0.8) + 1
        step = (x2 - x1 - 0.8) / (count - 1)
        for k in range(count):
            cut(self.cell, "Via1", snap(x1 + 0.4 + k * step), y + 0.5)
        self.rail(net, x1 + 0.2, x2 - 0.2, y + 0.5, 0.4)

    def resistor(self, y):
        """The rppd bent twice and turned on its side; returns its ends, left first."""
        # l is per stripe: three stripes and two bends of 2w + ps make the 115 um centre line that LVS measures
        device = self.layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": "37.55u", "b": "2"})
        outline = device.dbbox().transformed(pya.DTrans(1, False, 0, 0))
        trans = pya.DTrans(1, False, snap(OTA_CENTRE - outline.center().x), snap(y - outline.bottom))
        self.cell.insert(pya.DCellInstArray(device.cell_index(), trans))
        metal = pya.Region(device.begin_shapes_rec(self.layout.layer(*LAYERS["Metal1"])))
        ends = [polygon.bbox().to_dtype(self.layout.dbu).transformed(trans) for polygon in metal.each_merged()]
        return sorted(ends, key=lambda end: end.left)

    def trunks(self, height):
        ports = {}
        for net, (x, width) in TRUNKS.items():
            reached = [target for owner, target in self.targets
                       if owner == net and target.left <= x - width / 2 + 1e-6 and x + width / 2 <= target.right + 1e-6]
            bottom = min(target.bottom for target in reached) - 0.1
            top = height if net in OTA_PADS else max(target.top for target in reached) + 0.1
            box(self.cell, "Metal3", x - width / 2, bottom, x + width / 2, top)
            for target in reached:
                for offset in ((-0.41, 0.0, 0.41) if width >= 2 else (0.0,)):
                    cut(self.cell, "Via2", x + offset, target.center().y)
            if net in OTA_PADS:
                half = max(width, 1.0) / 2
                ports[net] = box(self.cell, "Metal3", x - half, height - 1.0, x + half, height)
        return ports


def draw_ota(layout):
    ota = Ota(layout)

    # common-mode resistor
    for net, end in zip(("sink", "cmc"), ota.resistor(0.0)):
        centre = end.center()
        cut(ota.cell, "Via1", centre.x, centre.y)
        ota.rail(net, centre.x - 0.25, centre.x + 0.25, centre.y, 0.4)

    # sinks on cmc
    y8 = 3.3
    stripes, gates = ota.row("nmosHV", 0.45, 2.0, y8, abba(15, ("vss", "foldp", "cmc"), ("vss", "foldn", "cmc")))
    ota.straps(stripes, y8, 2.0, ["vss", "foldp", "foldn"], margin=0.2)
    ota.gate(y8 + 2.0, gates, 0.45)
    low = gates[0][2]
    ota.tap("ptap1", low, OTA_WIDTH - low, y8 + 2.82, "vss")

    # long sinks
    y7 = y8 + 4.61
    stripes, gates = ota.row("nmosHV", 0.7, 10.0, y7, abba(15, ("vss", "foldp", "sink"), ("vss", "foldn", "sink")))
    ota.straps(stripes, y7, 10.0, ["vss", "foldp", "foldn"] * 2)
    ota.gate(y7 + 10.0, gates, 0.7)

    # nmos cascodes, output rails outermost
    y6 = y7 + 10.95
    stripes, gates = ota.row("nmosHV", 0.45, 5.0, y6, abba(15, ("foldp", "outp", "vbnc"), ("foldn", "outn", "vbnc")))
    ota.straps(stripes, y6, 5.0, ["outp", "foldp", "foldn", "outn"])
    ota.gate(y6 + 5.0, gates, 0.45)
    low = gates[0][2]
    ota.tap("ptap1", low, OTA_WIDTH - low, y6 + 5.82, "vss")

    # input pair with its own well on the tail
    well = y6 + 5.82 + 1.0 + 0.6
    y5 = well + 0.31 + 1.0 + 0.65
    # 45 fingers a side cannot form two equal halves. The ABBA halves take 22 each and a mirrored pair
    # of single fingers sits at the centre, which puts the two centroids 0.05 finger apart.
    first, second = ("tail", "foldn", "inp"), ("tail", "foldp", "inn")
    halves = abba(22, first, second)
    dummy = (2, "tail", "tail", "tail", False)
    units = [dummy, *halves[:2], (1, *first, False), (1, *second, True), *halves[2:], dummy]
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
        # one riser on a single-finger device, where two would stand 0.14 um apart (M1.b)
        risers = [snap((x1 + x2) / 2)] if len(fingers) == 1 else [snap(x1 + (x2 - x1) / 4), snap(x2 - (x2 - x1) / 4)]
        for x in risers:
            box(ota.cell, "Metal1", x - 0.15, top + 0.2, x + 0.15, rails[net] + 0.2)
            cut(ota.cell, "Via1", x, rails[net])
    for net in ("inp", "inn"):
        spans = [(x1, x2) for owner, _, x1, x2 in gates if owner == net]
        ota.rail(net, min(x1 for x1, _ in spans), max(x2 for _, x2 in spans), rails[net], 0.3)
    left, right = gates[0][2], gates[-1][3]
    ota.tap("ntap1", left, right, well + 0.31, "tail")
    box(ota.cell, "NWell", left - 0.31, well, right + 0.31, top + 0.31)

    # tail source in two rows, the upper one mirrored, its well 1.8 um above the tail well
    y4 = top + 2.42
    for y, mirrored in ((y4, False), (y4 + 12.3, True)):
        stripes, gates = ota.row("pmos", 0.35, 10.0, y, [(75, "vdd", "tail", "vbp", mirrored)])
        ota.straps(stripes, y, 10.0, ["vdd", "tail"] * 3)
        ota.gate(y + 10.0, gates, 0.35)
        ota.tap("ntap1", gates[0][2], gates[0][3], y + 10.65, "vdd")
    low, high = gates[0][2], gates[0][3]

    # pmos cascodes, output rails outermost
    y2 = y4 + 24.6
    stripes, gates = ota.row("pmos", 0.3, 8.5, y2, abba(15, ("topp", "outp", "vbpc"), ("topn", "outn", "vbpc")))
    ota.straps(stripes, y2, 8.5, ["outp", "topp", "topn", "outn"])
    ota.gate(y2 + 8.5, gates, 0.3)

    # current sources
    y1 = y2 + 9.45
    stripes, gates = ota.row("pmos", 0.35, 10.0, y1, abba(15, ("vdd", "topp", "vbp"), ("vdd", "topn", "vbp")))
    ota.straps(stripes, y1, 10.0, ["vdd", "topp", "topn"] * 2)
    ota.gate(y1 + 10.0, gates, 0.35)
    ota.tap("ntap1", low, high, y1 + 10.65, "vdd")
    box(ota.cell, "NWell", low - 0.31, y4 - 0.31, high + 0.31, y1 + 11.96)

    return ota.cell, ota.trunks(y1 + 12.2)


# mim array
UNIT_SIZE = 5.8
# bottom plates 1.2 um apart along a row, to keep their side coupling low
PITCH_X = 8.2
PITCH_Y = 9.8
COLUMNS = 13
ROWS = 9
ARRAY_LEFT = 11.0
ARRAY_BOTTOM = 20.7
CAP_PAD_PITCH = 3.0

# p units of the 7 x 11 array inside the dummy ring, by array row from the bottom:
# S is a Cs1 unit, I a Ci1 unit, digit k the DAC unit k. Every n unit sits where its p unit lands
# when turned 180 degrees about the array centre. Array row 3 holds dummies only, so the used rows
# lie at whole pitches from the centre and the nine DAC units of a side can centre in y.
P_ROWS = {0: "SI0II1SI2SI", 4: "II3II4SII5I", 5: "6SISI7ISS8I"}

# track heights from the unit's MIM corner, p orientation
BOTTOM_TRACKS = {"out": 5.6, "b": 3.6}
DAC_TRACKS = (2.4, 1.2, 0.0)
TOP_TRACKS = {"t": -1.2, "x": -1.9}
METAL3_TRACKS = ("t", "x", "out")

SPINE = ["d%d" % k for k in range(9)] + ["b", "t", "x", "out"]
CAP_PADS = ["dp%d" % k for k in range(9)] + ["bp", "tp", "xp", "outp", "vss", "outn", "xn", "tn", "bn"] \
    + ["dn%d" % k for k in range(8, -1, -1)]

ARRAY_X = ARRAY_LEFT + (COLUMNS - 1) * PITCH_X / 2 + UNIT_SIZE / 2
ARRAY_Y = ARRAY_BOTTOM + (ROWS - 1) * PITCH_Y / 2 + UNIT_SIZE / 2


def side_net(base, side):
    if base.startswith("d"):
        return "d" + side + base[1:]
    return base + side


def plates(kind):
    if kind == "S":
        return "t", "b"
    if kind == "I":
        return "x", "out"
    return "t", "d" + kind


def spine_offset(base):
    # The out, x, t and b spines keep 2.6 um from the dummy ring and from each other, as those couplings
    # load the integrator, but x and t stay close, since they are joined while it integrates.
    offset = 3.4
    for name in SPINE[::-1]:
        if name == base:
            return offset
        offset += 3.0 if name in ("out", "t", "b") else 0.7


def turn(side, x, y):
    if side == "n":
        return 2 * ARRAY_X - x, 2 * ARRAY_Y - y
    return x, y


def unit_origin(row, column):
    return ARRAY_LEFT + column * PITCH_X, ARRAY_BOTTOM + row * PITCH_Y


def draw_caps(layout):
    cell = layout.create_cell("int1_caps")

    # unit array
    used = set()
    for row, pattern in P_ROWS.items():
        for column in range(len(pattern)):
            used.add((row + 1, column + 1))
            used.add((ROWS - 2 - row, COLUMNS - 2 - column))
    for row in range(ROWS):
        for column in range(COLUMNS):
            place(cell, "cmim", {"w": f"{UNIT_SIZE:g}u", "l": f"{UNIT_SIZE:g}u"}, *unit_origin(row, column))

    # plate taps and row tracks, drawn for p and turned for n
    # Bottom-plate tracks run under their own row, where the plates shield them from the top plates;
    # their vias sit in the Metal5 rim outside the MIM. The out track passes under the other plates and
    # the other tracks under the Ci1 plates, so out runs in Metal3 and the rest in Metal2, well below.
    reach = {}
    for side in ("p", "n"):
        for row, pattern in P_ROWS.items():
            x0, y0 = unit_origin(row + 1, 0)
            tracks = dict(BOTTOM_TRACKS, **TOP_TRACKS)
            tracks.update(("d" + kind, y) for kind, y in zip(filter(str.isdigit, pattern), DAC_TRACKS))
            ends = {}
            for column, kind in enumerate(pattern):
                x = x0 + (column + 1) * PITCH_X
                top, bottom = plates(kind)
                metal = "Metal3" if bottom in METAL3_TRACKS else "Metal2"
                via(cell, metal, "Metal5", *turn(side, x - 0.3, y0 + tracks[bottom]))
                box(cell, "TopMetal1", *turn(side, x + 2.08, y0 + tracks[top]), *turn(side, x + 3.72, y0 + 1.0))
                via(cell, "Metal3", "TopMetal1", *turn(side, x + 2.9, y0 + tracks[top]))
                ends[bottom] = x - 0.3
                ends[top] = x + 2.9

            for base, end in ends.items():
                metal = "Metal3" if base in METAL3_TRACKS else "Metal2"
                spine = ARRAY_LEFT - spine_offset(base)
                y = y0 + tracks[base]
                box(cell, metal, *turn(side, spine - 0.2, y - 0.2), *turn(side, end + 0.2, y + 0.2))
                via(cell, metal, "Metal5", *turn(side, spine, y))
                net = side_net(base, side)
                reach[net] = max(reach.get(net, 0.0), turn(side, spine, y)[1])

    # spines, lanes and pads
    ports = {}
    for index, net in enumerate(CAP_PADS):
        pad = ARRAY_X + (index - CAP_PADS.index("vss")) * CAP_PAD_PITCH
        via(cell, "Metal3", "Metal5", pad, 0.5)
        ports[net] = box(cell, "Metal3", pad - 0.5, 0.0, pad + 0.5, 1.0)
    for side, sign in (("p", 1), ("n", -1)):
        for base in SPINE:
            net = side_net(base, side)
            x = ARRAY_X + sign * (ARRAY_LEFT - spine_offset(base) - ARRAY_X)
            y = ARRAY_BOTTOM - spine_offset(base)
            pad = ports[net].center().x
            box(cell, "Metal5", x - 0.2, y - 0.2, x + 0.2, reach[net] + 0.2)
            box(cell, "Metal5", x - 0.2 * sign, y - 0.2, pad + 0.2 * sign, y + 0.2)
            box(cell, "Metal5", pad - 0.2, 0.3, pad + 0.2, y + 0.2)

    # dummy ring and middle row on vss
    dummies = {(row, column) for row in range(ROWS) for column in range(COLUMNS)} - used
    for row, column in dummies:
        x0, y0 = unit_origin(row, column)
        if (row, column + 1) in dummies:
            box(cell, "Metal5", x0 + 6.0, y0 + 1.9, x0 + PITCH_X - 0.2, y0 + 3.9)
            box(cell, "TopMetal1", x0 + 5.0, y0 + 1.9, x0 + PITCH_X + 0.8, y0 + 3.9)
        if (row + 1, column) in dummies:
            box(cell, "Metal5", x0 + 1.9, y0 + 6.0, x0 + 3.9, y0 + PITCH_Y - 0.2)
            box(cell, "TopMetal1", x0 + 1.9, y0 + 5.0, x0 + 3.9, y0 + PITCH_Y + 0.8)
    box(cell, "Metal5", ARRAY_X - 0.5, 0.3, ARRAY_X + 0.5, ARRAY_BOTTOM - 0.4)
    box(cell, "TopMetal1", ARRAY_X - 0.82, ARRAY_BOTTOM - 1.6, ARRAY_X + 0.82, ARRAY_BOTTOM + 1.0)
    via(cell, "Metal5", "TopMetal1", ARRAY_X, ARRAY_BOTTOM - 1.6)

    return cell, ports


# assembly
PORTS = ("vinp vinn outp outn vcmi refp refn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb "
         + " ".join(f"ga{k}p" for k in range(9)) + " " + " ".join(f"ga{k}n" for k in range(9))
         + " vbp vbpc vbnc vbn vdd vss").split()

# the ota's input pins take the summing nodes crossed
OTA_NETS = {"inp": "xn", "inn": "xp"}

SIGNAL = 0.3
POWER = 2.0
TRACK_PITCH = 0.8
STUB = 1.0

# wide spaces below the outputs, the summing nodes and tp, as their couplings load the ota
CLEARED = ("outp", "outn", "xp", "xn", "tp")
CLEARANCE = 2.6


def track_width(net):
    return POWER if net in ("vss", "vdd") else SIGNAL


layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("int1")

# parts
switches, switch_ports = draw_switches(layout)
ota, ota_ports = draw_ota(layout)
caps, cap_ports = draw_caps(layout)

channel = switches.dbbox().top
ota_x = switches.dbbox().right + 3.0
ota_y = channel - ota.dbbox().top
top.insert(pya.DCellInstArray(switches.cell_index(), pya.DTrans(0, 0)))
top.insert(pya.DCellInstArray(ota.cell_index(), pya.DTrans(ota_x, ota_y)))

pads = [(net, area, "below") for net, area in switch_ports.items()]
pads += [(OTA_NETS.get(pin, pin), area.moved(ota_x, ota_y), "below") for pin, area in ota_ports.items()]

# channel tracks, power nearest the parts
tracked = ["vss", "vdd", "cmc", "outp", "outn", "xp", "xn", "tp", "tn", "bp", "bn"]
tracked += [f"dp{k}" for k in range(9)] + [f"dn{k}" for k in range(9)]
track_y = {}
y = channel + STUB + 1.0
for net in tracked:
    width = track_width(net)
    if net in CLEARED:
        y += CLEARANCE - (TRACK_PITCH - SIGNAL)
    track_y[net] = (y, y + width)
    y += width + (0.8 if width == POWER else TRACK_PITCH - SIGNAL)

caps_x = (switches.dbbox().left + switches.dbbox().right) / 2 - (caps.dbbox().left + caps.dbbox().right) / 2
caps_y = y + STUB + 1.0 - caps.dbbox().bottom
top.insert(pya.DCellInstArray(caps.cell_index(), pya.DTrans(caps_x, caps_y)))
pads += [(net, area.moved(caps_x, caps_y), "above") for net, area in cap_ports.items()]

# drops from the pads to the tracks
reach = {}
for net, area, side in pads:
    centre = (area.left + area.right) / 2
    width = track_width(net)
    if side == "below":
        box(top, "Metal3", area.left, area.top - 0.5, area.right, area.top + STUB)
        end = area.top + STUB
    else:
        box(top, "Metal3", area.left, area.bottom - STUB, area.right, area.bottom + 0.5)
        end = area.bottom - STUB
    reach.setdefault(net, []).append(centre)
    if net not in track_y:
        continue
    low, high = track_y[net]
    columns = 3 if width == POWER else 1
    if side == "below":
        box(top, "Metal2", centre - width / 2, min(end - 0.5, low), centre + width / 2, max(end - 0.5, high))
        via(top, "Metal2", "Metal3", centre, end - 0.3, columns)
        via(top, "Metal2", "Metal3", centre, (low + high) / 2, columns)
    else:
        box(top, "Metal4", centre - width / 2, min(end + 0.5, low), centre + width / 2, max(end + 0.5, high))
        via(top, "Metal3", "Metal4", centre, end + 0.3, columns)
        via(top, "Metal3", "Metal4", centre, (low + high) / 2, columns)

for net, (low, high) in track_y.items():
    left, right = min(reach[net]), max(reach[net])
    width = track_width(net)
    box(top, "Metal3", left - width / 2 - 0.2, low, right + width / 2 + 0.2, high)

# port labels, on the tracks or the pads' stubs
for net in PORTS:
    if net in track_y:
        low, high = track_y[net]
        x = min(reach[net])
        label(top, net, x - 0.15, low, x + 0.15, high)
        continue
    found = [area for name, area, _ in pads if name == net]
    if found:
        label(top, net, found[0].left, found[0].top, found[0].right, found[0].top + STUB)
        continue
    # ports that int1 passes through unused
    index = ["p1eb", "p2eb"].index(net)
    label(top, net, -4.0, channel + 2.0 * index, -3.0, channel + 2.0 * index + 1.0)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"int1: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, written to {OUTPUT}")
