"""The LVS netlist of the drawn int1 must not define a library cell of cells/ a second time with another body.

A netlist reader keeps one of two definitions of a name, chosen by the order in which it reads the files, so a
copy under a library cell's name that lacks its wire-load estimates could take the library cell's place.
"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"


def logical_lines(text):
    """Lines with comments dropped, continuation lines joined, case and spacing set aside."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError("continuation line with nothing to continue")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [" ".join(line.lower().split()) for line in joined]


def subcircuits(text):
    """Each subcircuit's name and its body, the header line and every line up to .ends."""
    found, current = {}, None
    for line in logical_lines(text):
        if line.startswith(".subckt"):
            if current is not None:
                raise ValueError(f"nested .subckt in {current}")
            current = line.split()[1]
            if current in found:
                raise ValueError(f"{current} defined twice in one netlist")
            found[current] = [line]
        elif line.startswith(".ends"):
            if current is None:
                raise ValueError(".ends with no .subckt")
            current = None
        elif current is not None:
            found[current].append(line)
    if current is not None:
        raise ValueError(f"{current} has no .ends")
    return found


def library():
    cells = {}
    for path in sorted(CELLS.glob("*.spice")):
        for name, body in subcircuits(path.read_text()).items():
            cells.setdefault(name, []).append((path.name, body))
    return cells


def clashes(netlist, top):
    """Names other than top that the netlist defines and a file in cells/ defines with a different body."""
    cells = library()
    return sorted(name for name, body in subcircuits(netlist).items()
                  if name != top and any(other != body for _, other in cells.get(name, [])))


def generate(source, tmp_path):
    target = tmp_path / "lvs.spice"
    subprocess.run([sys.executable, str(ROOT / "layout" / "lvs_netlist.py"), str(source), str(target)], check=True)
    return target.read_text()


def test_a_copy_under_a_library_name_with_another_body_clashes():
    assert clashes((CASES / "lvs_clash.spice").read_text(), "int1") == ["dac_unit"]


def test_copies_under_own_names_or_equal_to_the_library_do_not_clash():
    assert clashes((CASES / "lvs_no_clash.spice").read_text(), "int1") == []


def test_a_garbled_netlist_is_refused():
    with pytest.raises(ValueError):
        clashes(".subckt int1 a b\nxd0 a b dac_unit\n", "int1")


def test_int1_lvs_netlist_defines_no_library_cell_again(tmp_path):
    netlist = generate(CELLS / "int1.spice", tmp_path)
    assert "int1" in subcircuits(netlist)
    assert clashes(netlist, "int1") == []


def test_int1_lvs_netlist_keeps_every_instance_name_and_drops_only_wire_loads(tmp_path):
    netlist = generate(CELLS / "int1.spice", tmp_path)
    names = lambda bodies: sorted((cell, line.split()[0]) for cell, body in bodies for line in body[1:])
    sources = [(name, body) for path in ["int1", "ota", "cmfb", "bootswitch", "dac_unit"]
               for name, body in subcircuits((CELLS / f"{path}.spice").read_text()).items()]
    kept = [(name, [line for line in body if not re.search(r"\scparasitic(\s|$)", line)]) for name, body in sources]
    generated = subcircuits(netlist)
    assert sorted(generated) == ["int1", "int1_bootswitch", "int1_cmfb", "int1_dac_unit", "int1_ota"]
    renamed = [(name if name == "int1" else "int1_" + name, body) for name, body in kept]
    assert names(renamed) == names(generated.items())
    # every instance of a subcircuit names the copy defined here, never the library cell
    models = {[word for word in line.split() if "=" not in word][-1]
              for body in generated.values() for line in body[1:] if line.startswith("x")}
    assert models == {"int1_bootswitch", "int1_cmfb", "int1_dac_unit", "int1_ota", "cap_cmim", "rppd",
                      "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos"}


def test_inlined_subcircuits_and_their_instances_take_the_cells_name(tmp_path):
    netlist = generate(CASES / "lvs_top.spice", tmp_path)
    assert "cparasitic" not in netlist
    assert subcircuits(netlist) == {
        "lvs_top_amp": [".subckt lvs_top_amp in out vdd vss",
                        "xn out in vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u"],
        "lvs_top": [".subckt lvs_top in mid out vdd vss", "xa in mid vdd vss lvs_top_amp",
                    "xb mid out vdd vss lvs_top_amp"]}


def test_a_missing_source_is_refused(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        generate(tmp_path / "nothing.spice", tmp_path)
