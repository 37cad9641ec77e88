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


# block decks shared by the runs of one signoff job

def shared_deck(tmp_path, folder, header_lines, cells="* cells\n.subckt a x\nr1 x 0 1k\n.ends\n", body="vdd\n"):
    """A deck as prepare_deck writes it, with its own header and netlist files in the folder."""
    folder = tmp_path / folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join(header_lines) + "\n")
    (folder / "cells.spice").write_text(cells)
    return (f'params deck\n.include "{folder / "header.spice"}"\n.include "{folder / "cells.spice"}"\n'
            f".param vdd=1.2\nv1 a 0 {{vdd}}\n{body}write params_noise_1a.raw\n"), folder


TT = ["* tt", ".lib /kit/cornerMOSlv.lib mos_tt", ".temp 27", ".param vdd=1.2"]


def test_deck_key_ignores_paths_comments_and_unread_params(tmp_path):
    model, _ = shared_deck(tmp_path, "model", TT)
    conversion, _ = shared_deck(tmp_path, "conversion", ["* tt vin_dc=0.05", *TT[1:], ".param vin_dc=0.05"])
    assert params.deck_key(model) == params.deck_key(conversion)


@pytest.mark.parametrize("header, cells, body", [
    (["* ss", ".lib /kit/cornerMOSlv.lib mos_ss", ".temp 27", ".param vdd=1.2"], None, None),
    (["* tt", ".lib /kit/cornerMOSlv.lib mos_tt", ".temp 85", ".param vdd=1.2"], None, None),
    (["* tt", ".lib /kit/cornerMOSlv.lib mos_tt", ".temp 27", ".param vdd=1.08"], None, None),
    (TT + [".param fingers=20"], "* cells\n.subckt a x\nr1 x 0 {fingers*1k}\n.ends\n", None),
    (TT, "* cells\n.subckt a x\nr1 x 0 2k\n.ends\n", None),
    (TT, None, "vdd2\n"),
])
def test_deck_key_follows_what_the_result_rests_on(tmp_path, header, cells, body):
    base, _ = shared_deck(tmp_path, "base", TT)
    other, _ = shared_deck(tmp_path, "other", header, **{key: value for key, value in (("cells", cells), ("body", body)) if value})
    assert params.deck_key(base) != params.deck_key(other)


def test_deck_key_fails_on_a_missing_include(tmp_path):
    text, folder = shared_deck(tmp_path, "model", TT)
    (folder / "cells.spice").unlink()
    with pytest.raises(params.ParameterError, match="can't be read"):
        params.deck_key(text)


def fake_ngspice(monkeypatch, calls, fail_first=False, pause=0.0):
    import time

    def run_alone(folder, name, text):
        calls.append(folder)
        time.sleep(pause)
        if fail_first and len(calls) == 1:
            raise params.ParameterError(f"{name}: ngspice exit 1")
        (folder / name).write_text(text)
        (folder / "params_noise_1a.raw").write_bytes(b"raw of " + str(folder).encode())
        output = f"step_v = 0.36\nrun in {folder.name}\n"
        (folder / name.replace(".sp", ".log")).write_text(output)
        return output

    monkeypatch.setattr(params, "run_alone", run_alone)


def test_an_identical_deck_runs_once(tmp_path, monkeypatch):
    calls, shared = [], tmp_path / "job" / "shared_decks"
    fake_ngspice(monkeypatch, calls)
    first_text, first = shared_deck(tmp_path, "model", TT)
    second_text, second = shared_deck(tmp_path, "conversion", ["* tt vin_dc=0.23", *TT[1:], ".param vin_dc=0.23"])
    assert params.run_deck(first, "d.sp", first_text, shared) == "step_v = 0.36\nrun in model\n"
    assert params.run_deck(second, "d.sp", second_text, shared) == "step_v = 0.36\nrun in model\n"
    assert calls == [first]
    assert (second / "params_noise_1a.raw").read_bytes() == b"raw of " + str(first).encode()
    assert (second / "d.sp").read_text() == second_text
    log = (second / "d.log").read_text()
    assert log.startswith("* the output of an identical deck in ") and log.endswith("run in model\n")


def test_a_different_deck_runs_again(tmp_path, monkeypatch):
    calls, shared = [], tmp_path / "shared_decks"
    fake_ngspice(monkeypatch, calls)
    tt_text, tt = shared_deck(tmp_path, "tt", TT)
    ss_text, ss = shared_deck(tmp_path, "ss", ["* ss", ".lib /kit/cornerMOSlv.lib mos_ss", *TT[2:]])
    params.run_deck(tt, "d.sp", tt_text, shared)
    assert params.run_deck(ss, "d.sp", ss_text, shared).endswith("run in ss\n")
    assert calls == [tt, ss]


def test_a_failed_deck_is_not_shared(tmp_path, monkeypatch):
    calls, shared = [], tmp_path / "shared_decks"
    fake_ngspice(monkeypatch, calls, fail_first=True)
    first_text, first = shared_deck(tmp_path, "first", TT)
    second_text, second = shared_deck(tmp_path, "second", TT)
    with pytest.raises(params.ParameterError, match="exit 1"):
        params.run_deck(first, "d.sp", first_text, shared)
    assert params.run_deck(second, "d.sp", second_text, shared).endswith("run in second\n")
    assert calls == [first, second]


def test_a_garbled_entry_runs_again(tmp_path, monkeypatch):
    calls, shared = [], tmp_path / "shared_decks"
    fake_ngspice(monkeypatch, calls)
    text, folder = shared_deck(tmp_path, "first", TT)
    (shared / params.deck_key(text)).mkdir(parents=True)
    assert params.run_deck(folder, "d.sp", text, shared).endswith("run in first\n")
    assert calls == [folder]
    assert (shared / params.deck_key(text) / "output.log").is_file()


def test_runs_side_by_side_wait_for_the_first(tmp_path, monkeypatch):
    from concurrent.futures import ThreadPoolExecutor

    calls, shared = [], tmp_path / "shared_decks"
    fake_ngspice(monkeypatch, calls, pause=0.3)
    decks = [shared_deck(tmp_path, f"run{n}", TT) for n in range(3)]
    with ThreadPoolExecutor(3) as pool:
        outputs = list(pool.map(lambda deck: params.run_deck(deck[1], "d.sp", deck[0], shared), decks))
    assert len(calls) == 1
    assert len(set(outputs)) == 1


def test_no_deck_is_run_unshared_without_a_folder(tmp_path, monkeypatch):
    calls = []
    fake_ngspice(monkeypatch, calls)
    text, folder = shared_deck(tmp_path, "alone", TT)
    params.run_deck(folder, "d.sp", text)
    params.run_deck(folder, "d.sp", text)
    assert calls == [folder, folder]


@pytest.mark.parametrize("run, found", [
    ("job/spec/model/tt", "job/shared_decks"),
    ("job/spec/conversion/tt_vin_dc_0.05", "job/shared_decks"),
    ("job/faults/model/tt", None),
    ("alone", None),
])
def test_shared_folder_of_a_job(tmp_path, monkeypatch, run, found):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / run))
    assert params.shared_decks() == (tmp_path / found if found else None)


def test_no_shared_folder_without_a_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert params.shared_decks() is None


def test_model_and_conversion_benches_take_the_same_cells():
    """deck_key reads the whole netlist that signoff writes for a bench, so the model bench shares the conversion
    runs' block decks only while both benches list the same cells; a cell added to one alone would stop the
    sharing without any error, and CI would run each deck four times at each corner again."""
    import tomllib

    config = tomllib.loads((Path(__file__).parents[1] / "signoff" / "tacit_mash.toml").read_text())
    cells = {bench["name"]: bench.get("cell") for bench in config["bench"]}
    assert cells["model"] and cells["model"] == cells["conversion"]
