import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import box, label, new_layout, place, via

NAME = "int1_switches"
CENTRE = 49.0

PAD_PITCH = 1.6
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
CAPACITORS = {
    "xboot": (-34.06, 0.6, 11.6, ("top", -25.0), ("bottom", -29.8)),
    "xcrp": (-21.01, 6.4, 5.8, ("rtp", -18.6), ("rbp", -17.0)),
    "xccp1": (-13.76, 6.4, 5.8, ("outp", -12.2), ("cmc", -9.0)),
    "xccp0": (-6.51, 6.4, 5.8, ("outp", -2.6), ("cmc", -5.8)),
}


def side_x(index):
    return -13.0 - (len(SIDE_PADS) - 1 - index) * PAD_PITCH


def mirrored(net):
    if net.startswith("ga"):
        return net[:-1] + "n"
    if net.startswith("dp"):
        return "dn" + net[2:]
    return {"vinp": "vinn", "bp": "bn", "tp": "tn", "xp": "xn", "outp": "outn"}[net]


def slot_y(net):
    return SLOT_BASE + SLOTS[net] * SLOT_PITCH


def contact(cell, bottom, top, x, y, columns=1):
    via(cell, bottom, top, x, y, columns, 1, pads=False)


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
    contact(cell, "GatPoly", gate_top, contact_x, contact_y)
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
        contact(cell, "Metal1", "Metal2", x, slot_y(net))
        spans.setdefault(net, []).append(x)

    # metal3 risers from the capacitors and drops from the pads
    for net, x, y in risers:
        box(cell, "Metal3", x - 0.15, y, x + 0.15, slot_y(net))
        contact(cell, "Metal2", "Metal3", x, slot_y(net))
        spans[net].append(x)
    for net, x in drops:
        box(cell, "Metal3", x - 0.15, slot_y(net), x + 0.15, PAD_BOTTOM)
        contact(cell, "Metal2", "Metal3", x, slot_y(net))
        spans[net].append(x)

    # tracks; shared ones run to the centre line and past the mirrored pad
    for net, xs in spans.items():
        if net in CENTRE_PADS:
            xs = xs + [0.0, -abs(CENTRE_PADS[net])]
        right = 0.0 if net in CENTRE_PADS else max(xs) + 0.15
        box(cell, "Metal2", min(xs) - 0.15, slot_y(net) - 0.13, right, slot_y(net) + 0.13)


def draw_half(layout):
    cell = layout.create_cell(NAME + "_half")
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


def draw(layout):
    cell = layout.create_cell(NAME)
    half = draw_half(layout)
    cell.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(CENTRE, 0)))
    cell.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90, CENTRE, 0)))
    ports = {}
    for i, net in enumerate(SIDE_PADS):
        x = side_x(i)
        ports[net] = ("Metal3", pya.DBox(CENTRE + x - 0.3, PAD_BOTTOM, CENTRE + x + 0.3, PAD_TOP))
        ports[mirrored(net)] = ("Metal3", pya.DBox(CENTRE - x - 0.3, PAD_BOTTOM, CENTRE - x + 0.3, PAD_TOP))

    # centre pads onto the shared tracks and rails
    for net, offset in CENTRE_PADS.items():
        x = CENTRE + offset
        half_width = POWER_PAD_WIDTH / 2 if net in ("vdd", "vss") else 0.3
        pad = pya.DBox(x - half_width, PAD_BOTTOM, x + half_width, PAD_TOP)
        box(cell, "Metal3", pad.left, pad.bottom, pad.right, pad.top)
        ports[net] = ("Metal3", pad)
        if net in ("vdd", "vss"):
            rail = VDD_RAIL if net == "vdd" else VSS_RAIL
            box(cell, "Metal3", x - 0.5, (rail[0] + rail[1]) / 2, x + 0.5, PAD_BOTTOM)
            contact(cell, "Metal1", "Metal3", x, (rail[0] + rail[1]) / 2, columns=3)
        else:
            box(cell, "Metal3", x - 0.15, slot_y(net), x + 0.15, PAD_BOTTOM)
            contact(cell, "Metal2", "Metal3", x, slot_y(net))
    return cell, ports
