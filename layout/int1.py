import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import part_caps  # noqa: E402
import part_ota  # noqa: E402
import part_switches  # noqa: E402

OUTPUT = os.environ.get("INT1_GDS", "build/gds/int1.gds")

PORTS = ("vinp vinn outp outn vcmi refp refn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb "
         + " ".join(f"ga{k}p" for k in range(9)) + " " + " ".join(f"ga{k}n" for k in range(9))
         + " vbp vbpc vbnc vbn vdd vss").split()

# the ota's input pins take the summing nodes crossed
OTA_NETS = {"inp": "xn", "inn": "xp"}

SIGNAL = 0.3
PITCH = 0.8
POWER = 2.0
STUB = 1.0


def moved(box, x, y):
    return pya.DBox(box.left + x, box.bottom + y, box.right + x, box.top + y)


layout = kit.new_layout()
top = layout.create_cell("int1")

# parts
switches, switch_ports = part_switches.draw(layout)
ota, ota_ports = part_ota.draw(layout)
caps, cap_ports = part_caps.draw(layout)

channel = switches.dbbox().top
ota_x = switches.dbbox().right + 3.0
ota_y = channel - ota.dbbox().top
top.insert(pya.DCellInstArray(switches.cell_index(), pya.DTrans(0, 0)))
top.insert(pya.DCellInstArray(ota.cell_index(), pya.DTrans(ota_x, ota_y)))

pads = []
for net, (metal, box) in switch_ports.items():
    pads.append((net, box, "below"))
for pin, (metal, box) in ota_ports.items():
    pads.append((OTA_NETS.get(pin, pin), moved(box, ota_x, ota_y), "below"))

# channel tracks, power nearest the parts
tracked = ["vss", "vdd", "cmc", "outp", "outn", "xp", "xn", "tp", "tn", "bp", "bn"]
tracked += [f"dp{k}" for k in range(9)] + [f"dn{k}" for k in range(9)]
track_y = {}
y = channel + STUB + 1.0
for net in tracked:
    width = POWER if net in ("vss", "vdd") else SIGNAL
    track_y[net] = (y, y + width)
    y += width + (0.8 if width == POWER else PITCH - SIGNAL)

caps_x = (switches.dbbox().left + switches.dbbox().right) / 2 - (caps.dbbox().left + caps.dbbox().right) / 2
caps_y = y + STUB + 1.0 - caps.dbbox().bottom
top.insert(pya.DCellInstArray(caps.cell_index(), pya.DTrans(caps_x, caps_y)))
for net, (metal, box) in cap_ports.items():
    pads.append((net, moved(box, caps_x, caps_y), "above"))

# drops from the pads to the tracks
reach = {}
for net, box, side in pads:
    centre = (box.left + box.right) / 2
    width = POWER if net in ("vss", "vdd") else SIGNAL
    if side == "below":
        kit.box(top, "Metal3", box.left, box.top - 0.5, box.right, box.top + STUB)
        end = box.top + STUB
    else:
        kit.box(top, "Metal3", box.left, box.bottom - STUB, box.right, box.bottom + 0.5)
        end = box.bottom - STUB
    reach.setdefault(net, []).append(centre)
    if net not in track_y:
        continue
    low, high = track_y[net]
    metal = "Metal2" if side == "below" else "Metal4"
    start = end - 0.5 if side == "below" else end + 0.5
    kit.box(top, metal, centre - width / 2, min(start, low), centre + width / 2, max(start, high))
    columns = 3 if width == POWER else 1
    if side == "below":
        kit.via(top, "Metal2", "Metal3", centre, end - 0.3, columns, 1)
        kit.via(top, "Metal2", "Metal3", centre, (low + high) / 2, columns, 1)
    else:
        kit.via(top, "Metal3", "Metal4", centre, end + 0.3, columns, 1)
        kit.via(top, "Metal3", "Metal4", centre, (low + high) / 2, columns, 1)

for net, (low, high) in track_y.items():
    left, right = min(reach[net]), max(reach[net])
    width = POWER if net in ("vss", "vdd") else SIGNAL
    kit.box(top, "Metal3", left - width / 2 - 0.2, low, right + width / 2 + 0.2, high)

# port labels, on the tracks or the pads' stubs
for net in PORTS:
    if net in track_y:
        low, high = track_y[net]
        x = min(reach[net])
        kit.label(top, net, "Metal3", x - 0.15, low, x + 0.15, high)
        continue
    found = [(box, side) for name, box, side in pads if name == net]
    if found:
        box, side = found[0]
        kit.label(top, net, "Metal3", box.left, box.top, box.right, box.top + STUB)
        continue
    # ports that int1 passes through unused
    index = ["p1eb", "p2eb"].index(net)
    kit.label(top, net, "Metal3", -4.0, channel + 2.0 * index, -3.0, channel + 2.0 * index + 1.0)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"int1: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, written to {OUTPUT}")
