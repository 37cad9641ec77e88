import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit

NAME = "int1_caps"
SIZE = 5.8
PITCH_X = 7.4
PITCH_Y = 9.8
COLUMNS = 13
ROWS = 9
LEFT = 11.0
BOTTOM = 12.8
PAD_PITCH = 3.0

# p units of the 7 x 11 array inside the dummy ring, by array row from the bottom:
# S is a Cs1 unit, I a Ci1 unit, digit k the DAC unit k. Every n unit sits where its p unit lands
# when turned 180 degrees about the array centre. Array row 3 holds dummies only, so the used rows
# lie at whole pitches from the centre and the nine DAC units of a side can centre in y.
P_ROWS = {0: "SI0II1SI2SI", 4: "II3II4SII5I", 5: "6SISI7ISS8I"}

# track heights from the unit's MIM corner, p orientation
BOTTOM_TRACKS = {"out": 4.8, "b": 3.6}
DAC_TRACKS = (2.4, 1.2, 0.0)
TOP_TRACKS = {"t": -1.2, "x": -1.9}

SPINE = ["d%d" % k for k in range(9)] + ["b", "t", "x", "out"]
PADS = ["dp%d" % k for k in range(9)] + ["bp", "tp", "xp", "outp", "vss", "outn", "xn", "tn", "bn"] \
    + ["dn%d" % k for k in range(8, -1, -1)]

CENTRE_X = LEFT + (COLUMNS - 1) * PITCH_X / 2 + SIZE / 2
CENTRE_Y = BOTTOM + (ROWS - 1) * PITCH_Y / 2 + SIZE / 2


def net(base, side):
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
    # xp and outp are neighbours in the pad order; a wider gap keeps their coupling off Ci1
    step = SPINE[::-1].index(base)
    return 0.7 * step + (1.3 if step else 0.0)


def turn(side, x, y):
    if side == "n":
        return 2 * CENTRE_X - x, 2 * CENTRE_Y - y
    return x, y


def origin(row, column):
    return LEFT + column * PITCH_X, BOTTOM + row * PITCH_Y


def draw(layout, name=NAME):
    cell = layout.create_cell(name)

    # unit array
    used = set()
    for row, pattern in P_ROWS.items():
        for column in range(len(pattern)):
            used.add((row + 1, column + 1))
            used.add((ROWS - 2 - row, COLUMNS - 2 - column))
    for row in range(ROWS):
        for column in range(COLUMNS):
            kit.place(cell, "cmim", {"w": "5.8u", "l": "5.8u"}, *origin(row, column))

    # plate taps and row tracks, drawn for p and turned for n
    # Bottom-plate tracks run in Metal4 under their own row, where the plates shield them from the
    # top plates; their vias sit in the Metal5 rim outside the MIM.
    reach = {}
    for side in ("p", "n"):
        for row, pattern in P_ROWS.items():
            x0, y0 = origin(row + 1, 0)
            tracks = dict(BOTTOM_TRACKS, **TOP_TRACKS)
            tracks.update(("d" + kind, y) for kind, y in zip(filter(str.isdigit, pattern), DAC_TRACKS))
            ends = {}
            for column, kind in enumerate(pattern):
                x = x0 + (column + 1) * PITCH_X
                top, bottom = plates(kind)
                kit.via(cell, "Metal4", "Metal5", *turn(side, x - 0.3, y0 + tracks[bottom]))
                stub = turn(side, x + 2.08, y0 + tracks[top]) + turn(side, x + 3.72, y0 + 1.0)
                kit.box(cell, "TopMetal1", *stub)
                kit.via(cell, "Metal3", "TopMetal1", *turn(side, x + 2.9, y0 + tracks[top]))
                ends[bottom] = x - 0.3
                ends[top] = x + 2.9

            for base, end in ends.items():
                metal = "Metal3" if base in TOP_TRACKS else "Metal4"
                spine = LEFT - 1.1 - spine_offset(base)
                y = y0 + tracks[base]
                kit.box(cell, metal, *turn(side, spine - 0.2, y - 0.2), *turn(side, end + 0.2, y + 0.2))
                kit.via(cell, metal, "Metal5", *turn(side, spine, y))
                reach[net(base, side)] = max(reach.get(net(base, side), 0.0), turn(side, spine, y)[1])

    # spines, lanes and pads
    ports = {}
    for index, key in enumerate(PADS):
        pad = CENTRE_X + (index - PADS.index("vss")) * PAD_PITCH
        kit.via(cell, "Metal3", "Metal5", pad, 0.5)
        kit.box(cell, "Metal3", pad - 0.5, 0.0, pad + 0.5, 1.0)
        ports[key] = ("Metal3", pya.DBox(pad - 0.5, 0.0, pad + 0.5, 1.0))
    for side, sign in (("p", 1), ("n", -1)):
        for base in SPINE:
            key = net(base, side)
            x = CENTRE_X + sign * (LEFT - 1.1 - spine_offset(base) - CENTRE_X)
            y = BOTTOM - 1.1 - spine_offset(base)
            pad = ports[key][1].center().x
            kit.box(cell, "Metal5", x - 0.2, y - 0.2, x + 0.2, reach[key] + 0.2)
            kit.box(cell, "Metal5", x - 0.2 * sign, y - 0.2, pad + 0.2 * sign, y + 0.2)
            kit.box(cell, "Metal5", pad - 0.2, 0.3, pad + 0.2, y + 0.2)

    # dummy ring and middle row on vss
    dummies = {(row, column) for row in range(ROWS) for column in range(COLUMNS)} - used
    for row, column in dummies:
        x0, y0 = origin(row, column)
        if (row, column + 1) in dummies:
            kit.box(cell, "Metal5", x0 + 6.0, y0 + 1.9, x0 + PITCH_X - 0.2, y0 + 3.9)
            kit.box(cell, "TopMetal1", x0 + 5.0, y0 + 1.9, x0 + PITCH_X + 0.8, y0 + 3.9)
        if (row + 1, column) in dummies:
            kit.box(cell, "Metal5", x0 + 1.9, y0 + 6.0, x0 + 3.9, y0 + PITCH_Y - 0.2)
            kit.box(cell, "TopMetal1", x0 + 1.9, y0 + 5.0, x0 + 3.9, y0 + PITCH_Y + 0.8)
    kit.box(cell, "Metal5", CENTRE_X - 0.5, 0.3, CENTRE_X + 0.5, BOTTOM - 0.4)
    kit.box(cell, "TopMetal1", CENTRE_X - 0.82, BOTTOM - 1.6, CENTRE_X + 0.82, BOTTOM + 1.0)
    kit.via(cell, "Metal5", "TopMetal1", CENTRE_X, BOTTOM - 1.6)

    return cell, ports
