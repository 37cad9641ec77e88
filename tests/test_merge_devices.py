import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_devices  # noqa: E402

CASES = ROOT / "tests" / "cases"


def lines(text):
    return [line for line in text.split("\n") if line.startswith("X")]


def test_fingers_of_one_device_become_one_instance():
    merged, before, after = merge_devices.merge((CASES / "extracted_fingers.spice").read_text())
    assert (before, after) == (9, 6)
    tail = next(line for line in lines(merged) if " vbp " in line)
    words = dict(word.split("=") for word in tail.split() if "=" in word)
    # two fingers with vdd as drain and one with vdd as source: each side keeps its own sums
    assert tail.split()[1:5] == ["tail", "vbp", "vdd", "vdd"]
    assert words["m"] == "3"
    assert float(words["ad"]) == pytest.approx((2.0 + 2.0 + 0.5) / 3 * 1e-12)
    assert float(words["as"]) == pytest.approx((1.0 + 1.0 + 3.0) / 3 * 1e-12)
    assert float(words["pd"]) == pytest.approx((5.0 + 5.0 + 3.0) / 3 * 1e-6)
    assert float(words["ps"]) == pytest.approx((4.0 + 4.0 + 6.0) / 3 * 1e-6)


def test_other_sizes_gates_and_plates_stay_apart():
    merged, _, _ = merge_devices.merge((CASES / "extracted_fingers.spice").read_text())
    found = lines(merged)
    assert sum(" vbp " in line for line in found) == 2
    assert sum(" vss " in line for line in found) == 1
    assert any(line.split()[1:3] == ["xp", "outp"] and "m=2" in line for line in found)
    assert any(line.split()[1:3] == ["outp", "xp"] and "m=" not in line for line in found)
    assert "Cw0 tail outp 1.5e-15" in merged


def test_existing_multipliers_add_up():
    text = "X1 a g b vss sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=1u l=0.13u m=2\n" \
           "X2 b g a vss sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=1u l=0.13u\n"
    merged, before, after = merge_devices.merge(text)
    assert (before, after) == (2, 1) and "m=3" in merged


@pytest.mark.parametrize("text, message", [
    ("X1 a b cap_cmim w=5.8u l=\n", "without a value"),
    ("X1 a cap_cmim l=5.8u w=1u x\n", "not an instance"),
    ("X1 a b c sg13_lv_nmos w=1u l=0.13u\n", "3 nodes"),
    ("X1 a b c d sg13_lv_nmos ad=1q w=1u l=0.13u\n", "not a number"),
    ("+ w=1u\n", "continuation"),
])
def test_garbled_lines_fail(text, message):
    with pytest.raises(merge_devices.NetlistError, match=message):
        merge_devices.merge(text)


def test_command_refuses_missing_or_partial_netlists(tmp_path):
    script = ROOT / "layout" / "merge_devices.py"
    missing = subprocess.run([sys.executable, script, tmp_path / "none.spice", tmp_path / "out.spice"],
                             capture_output=True, text=True)
    assert missing.returncode and "no such netlist" in missing.stderr
    partial = tmp_path / "partial.spice"
    partial.write_text(".subckt int1 a b\nX1 a b cap_cmim w=5.8u l=5.8u\n")
    cut = subprocess.run([sys.executable, script, partial, tmp_path / "out.spice"], capture_output=True, text=True)
    assert cut.returncode and "no whole subcircuit" in cut.stderr
    assert not (tmp_path / "out.spice").exists()
