from pathlib import Path

import numpy as np
import pytest

from tacit_mash import measure
from tacit_mash.model import Model, ModelError, dc_words

NOMINAL = Path(__file__).resolve().parents[1] / "model" / "nominal_params.txt"
CYCLES = 272


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return Model(tmp_path_factory.mktemp("model"))


def average(record):
    return measure.sinc2_average(record["y"], measure.WINDOW) * measure.LSB


# known answers

@pytest.mark.parametrize("vin", [-0.28, 0.05, 0.23])
def test_dc_average_follows_the_input(model, vin):
    record = model.run(NOMINAL, CYCLES, offset=vin, noise=False)
    assert average(record) == pytest.approx(vin, abs=0.001 * measure.SPAN)


def test_loop_steps_as_its_decisions_call_for(model):
    record = model.run(NOMINAL, CYCLES, offset=0.05, noise=False)
    _, _, _, y, _ = measure.words(record["t"], record["s"])
    # finite gain and 0.1 % settling leave a few hundredths of a unit
    assert measure.loop_residual(record["u1"], record["u2"], y, 0.05) < 0.05


def test_words_match_the_decisions(model):
    record = model.run(NOMINAL, CYCLES, offset=-0.28)
    _, _, _, y, yls = measure.words(record["t"], record["s"])
    assert np.array_equal(record["y"][4:], measure.combined(y, yls)[2:])


def test_input_sampling_factor_scales_the_input_alone(model):
    # Cs1/Ci1 twice as large doubles the input's weight against the DAC, so the average doubles
    doubled = model.run(NOMINAL, CYCLES, offset=0.1, noise=False, factors=(2.0, 1.0, 1.0, 1.0))
    halved = model.run(NOMINAL, CYCLES, offset=0.1, noise=False, factors=(1.0, 2.0, 1.0, 1.0))
    assert average(doubled) == pytest.approx(0.2, abs=0.002)
    assert average(halved) == pytest.approx(0.05, abs=0.002)


def test_noise_and_mismatch_follow_their_seeds(model):
    first = model.run(NOMINAL, 64, offset=0.05, mismatch_seed=3, noise_seed=5)
    again = model.run(NOMINAL, 64, offset=0.05, mismatch_seed=3, noise_seed=5)
    other = model.run(NOMINAL, 64, offset=0.05, mismatch_seed=3, noise_seed=6)
    quiet = model.run(NOMINAL, 64, offset=0.05, noise=False)
    assert np.array_equal(first["u1"], again["u1"])
    assert not np.array_equal(first["u1"], other["u1"])
    assert "noise on" in first["summary"] and "noise off" in quiet["summary"]


def test_dc_words(tmp_path):
    words = dc_words(NOMINAL, 0.23, CYCLES, tmp_path)
    assert words.size == CYCLES
    assert measure.sinc2_average(words) * measure.LSB == pytest.approx(0.23, abs=0.001 * measure.SPAN)


# parameter files that must fail

def edited(tmp_path, change):
    lines = NOMINAL.read_text().splitlines()
    path = tmp_path / "params.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


CHANGES = {
    "unknown name": lambda lines: lines + ["cx1_units 8"],
    "missing name": lambda lines: [line for line in lines if not line.startswith("settle2_a")],
    "twice": lambda lines: lines + ["cu_f 50e-15"],
    "not a number": lambda lines: [line.replace("cs1_units 8", "cs1_units 8x") for line in lines],
    "no value": lambda lines: [line.replace("cp1_f 20e-15", "cp1_f") for line in lines],
    "short curve": lambda lines: [line for line in lines if not line.startswith("ota2_b_curve")]
    + [f"ota2_b_curve {0.8 * k / 7 - 0.4:.4f} {0.001 * (0.8 * k / 7 - 0.4):.6f}" for k in range(8)],
    "descending thresholds": lambda lines: [line.replace("thr1 0.150", "thr1 0.010") for line in lines],
    "eight dac units": lambda lines: [line.replace("dac1_units 9", "dac1_units 8") for line in lines],
}


@pytest.mark.parametrize("change", CHANGES.values(), ids=CHANGES.keys())
def test_bad_parameter_file_fails(model, tmp_path, change):
    with pytest.raises(ModelError):
        model.run(edited(tmp_path, change), 8)


def test_missing_parameter_file_fails(model, tmp_path):
    with pytest.raises(ModelError):
        model.run(tmp_path / "none.txt", 8)


# a file made for one mode

def mode_a_only(lines):
    return [line for line in lines if not any(line.startswith(f"{part}_b") for part in
                                              ("ota1", "ota2", "settle1", "settle2", "noise1", "noise2"))]


def test_file_for_mode_a_runs_mode_a_alone(model, tmp_path):
    path = edited(tmp_path, mode_a_only)
    assert "settle1_b" not in path.read_text()
    record = model.run(path, CYCLES, offset=0.05, noise=False)
    assert average(record) == pytest.approx(0.05, abs=0.001 * measure.SPAN)
    with pytest.raises(ModelError, match="missing"):
        model.run(path, 8, mode="b")


def test_file_for_mode_a_still_needs_a_curve_of_mode_a(model, tmp_path):
    path = edited(tmp_path, lambda lines: [line for line in mode_a_only(lines) if not line.startswith("ota2_a_curve")])
    with pytest.raises(ModelError, match="ota2_a_curve"):
        model.run(path, 8)
