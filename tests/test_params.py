from pathlib import Path

import numpy as np
import pytest

from tacit_mash import params

CASES = Path(__file__).parent / "cases"


def counted(name, top="int1", *extra):
    cells = params.read_subcircuits(CASES / name, *extra)
    return params.count_units(params.flatten(cells, top))


def test_flat_counts():
    units = counted("params_flat.spice")
    assert (units["cs"], units["ci"], units["dac"]) == (8, 16, 9)
    assert units["unit"] == pytest.approx((5.8e-6, 5.8e-6))
    assert units["wire_f"] == pytest.approx(40e-15)
    assert units["plate_wire_f"] == pytest.approx(5e-15)


def test_hierarchy_counts():
    units = counted("params_hierarchy.spice", "int2")
    assert (units["cs"], units["ci"], units["dac"]) == (16, 16, 9)
    assert units["wire_f"] == pytest.approx(35e-15)


@pytest.mark.parametrize("name, message", [
    ("params_swapped.spice", "plate order"),
    ("params_dac_swapped.spice", "plate order"),
    ("params_no_ci.spice", "no ci"),
    ("params_unequal.spice", "cs: 8 units on the positive side, 7"),
])
def test_wrong_arrays_fail(name, message):
    with pytest.raises(params.ParameterError, match=message):
        counted(name)


def test_garbled_and_missing_netlists_fail():
    with pytest.raises(params.ParameterError, match="no .ends"):
        params.read_subcircuits(CASES / "params_garbled.spice")
    with pytest.raises(params.ParameterError):
        params.read_subcircuits(CASES / "no_such_netlist.spice")
    with pytest.raises(params.ParameterError, match="no subcircuit int2"):
        params.flatten(params.read_subcircuits(CASES / "params_flat.spice"), "int2")


def test_spice_numbers():
    assert params.spice_number("5.8u") == pytest.approx(5.8e-6)
    assert params.spice_number("2meg") == pytest.approx(2e6)
    assert params.spice_number("30f") == pytest.approx(30e-15)
    with pytest.raises(params.ParameterError):
        params.spice_number("{50u*fingers}")


def test_unit_sigma():
    assert params.unit_sigma(5.8e-6, 5.8e-6, CASES / "params_mismatch.lib") == pytest.approx(0.02 / 5.8)
    with pytest.raises(params.ParameterError):
        params.unit_sigma(5.8e-6, 5.8e-6, CASES / "params_flat.spice")


def test_parameter_file():
    values = params.read_parameters(CASES / "params_good.txt")
    assert values["cs1_units"] == 8 and values["noise2_b_v2"] == 4e-8
    assert values["thr2"] == [-0.075, 0, 0.075]
    assert values["ota1_a_curve"][0] == (-0.4, -0.0005)
    assert len(values["ota2_b_curve"]) == 9


@pytest.mark.parametrize("name, message", [
    ("params_garbled.txt", "not a number"),
    ("params_short_curve.txt", "fewer than 9"),
    ("params_missing.txt", "missing settle2_b"),
    ("params_unknown.txt", "unknown name vss"),
    ("no_such_file.txt", "No such file"),
])
def test_bad_parameter_files_fail(name, message):
    with pytest.raises(params.ParameterError, match=message):
        params.read_parameters(CASES / name)


def test_file_of_one_mode(tmp_path):
    values = params.read_parameters(CASES / "params_good.txt")
    params.write_parameters(tmp_path / "params.txt", values, {}, modes=("a",))
    text = (tmp_path / "params.txt").read_text()
    assert "settle1_a" in text and "ota2_a_curve" in text
    assert "settle1_b" not in text and "noise2_b_v2" not in text and "ota1_b_curve" not in text
    alone = params.read_parameters(tmp_path / "params.txt", modes=("a",))
    assert alone["thr1"] == values["thr1"] and alone["settle2_a"] == values["settle2_a"]
    with pytest.raises(params.ParameterError, match="missing ota1_b_gain_db"):
        params.read_parameters(tmp_path / "params.txt")


def test_mode_of_names():
    assert [params.mode_of(name) for name in ("settle1_b", "ota2_a_curve", "noise1_a_v2", "cs1_units", "thr1")] == [
        "b", "a", "a", None, None]


def test_written_file_reads_back(tmp_path):
    values = params.read_parameters(CASES / "params_good.txt")
    params.write_parameters(tmp_path / "params.txt", values, {"cu_f": "a comment"})
    assert params.read_parameters(tmp_path / "params.txt") == values


def noise_raw(path, amplifier, switch, total):
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_n.xota.xm1.nsg13_lv_pmos",
             "onoise_n.xota.xm1.nsg13_lv_pmos_idid", "onoise_n.xtp.nsg13_lv_nmos", "onoise_n.xtp.nsg13_lv_nmos_idid"]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 3", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate((0.0, 5e5, 1e6)):
        row = [frequency, 1.0, total, 1e9, amplifier, 1e9, switch]
        lines.append(f" {point}\t{row[0]:.6e}")
        lines += [f"\t{value:.9e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_amplifier_noise(tmp_path):
    noise_raw(tmp_path / "good.raw", 2e-9, 1e-9, np.sqrt(5) * 1e-9)
    assert params.amplifier_noise(tmp_path / "good.raw") == pytest.approx(4e-18 * 1e6)
    assert params.amplifier_noise(tmp_path / "good.raw", ("",)) == pytest.approx(5e-18 * 1e6)
    noise_raw(tmp_path / "short.raw", 2e-9, 1e-9, 2e-9)
    with pytest.raises(params.ParameterError, match="do not add up"):
        params.amplifier_noise(tmp_path / "short.raw")
    (tmp_path / "garbled.raw").write_text("Title: test\nNo. Variables: 3\n")
    with pytest.raises(params.ParameterError):
        params.amplifier_noise(tmp_path / "garbled.raw")


def test_deck_preparation():
    text = params.prepare_deck("params_static.sp", {"vdd": 1.08, "unit_w": 5.8e-6}, {"ladder"}, "/h.spice", "/n.spice")
    lines = text.split("\n")
    assert '.include "/h.spice"' in lines and '.include "/n.spice"' in lines
    assert ".param vdd=1.08" in lines and ".param unit_w=5.8e-06" in lines
    assert not any(line.startswith((".lib", ".include ../cells")) for line in lines)
    with pytest.raises(params.ParameterError, match="no .param line"):
        params.prepare_deck("params_static.sp", {"fingers": 30}, {"ladder"}, "/h.spice", "/n.spice")
