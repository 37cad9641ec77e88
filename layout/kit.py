import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "EXTBlock": (111, 0),
}
for metal, number in (("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
                      ("TopMetal1", 126)):
    LAYERS[metal + ".pin"] = (number, 2)
    LAYERS[metal + ".text"] = (number, 25)

STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def new_layout():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    return layout


def box(cell, name, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, kind, params, x, y, rotation=0, mirror=False):
    """A kit PCell instance; params as strings, such as {'w': '2u', 'l': '0.13u', 'ng': '2'}."""
    layout = cell.layout()
    device = layout.create_cell(kind, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(rotation, mirror, x, y)))
    return device


def via(cell, bottom, top, x, y, columns=1, rows=1, pads=True):
    """Via stack centred on (x, y), with a 0.4 um pad on every metal between, for the minimum-area rules.

    Without pads, for vias that land on lines and tracks long enough for the area rules.
    """
    layout = cell.layout()
    stack = layout.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top,
                                                          "vn_columns": columns, "vn_rows": rows})
    cell.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(x, y)))
    for metal in STACK[STACK.index(bottom) + 1:STACK.index(top) + 1] if pads else []:
        if metal != "TopMetal1":
            box(cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    return stack.dbbox().moved(x, y)


def label(cell, name, metal, x1, y1, x2, y2):
    """A port: drawn metal, pin shape and text, for the top cell only."""
    box(cell, metal, x1, y1, x2, y2)
    box(cell, metal + ".pin", x1, y1, x2, y2)
    layout = cell.layout()
    cell.shapes(layout.layer(*LAYERS[metal + ".text"])).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))
