"""The real-number model at one corner: SNDR in both modes, coefficient errors and unit mismatch, for signoff's model bench.

Parameters come from block simulations at the corner (tacit_mash.params.block_parameters) unless --params names a file.
"""

import argparse
import itertools
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tacit_mash import measure, spectrum  # noqa: E402
from tacit_mash.model import Model, ModelError  # noqa: E402
from tacit_mash.params import ParameterError, block_parameters, read_parameters  # noqa: E402

RECORD = 16384           # cycles in each spectrum
WARMUP = 256             # cycles run before the record
AMPLITUDE = 0.3          # -6 dBFS, volts peak differential
WINDOW = "blackman-harris"
MODES = {"a": {"osr": 16, "tone_bin": 127}, "b": {"osr": 32, "tone_bin": 61}}
COEFFICIENT_ERROR = 0.02
MISMATCH_SEEDS = range(1, 9)
NOISE_SEED = 1
# a factor of 2 in the model's scaling fails the run; a low-gain amplifier lowers the tone by less and is judged by sndr
AMPLITUDE_TOLERANCE_DB = 3
GAINS = ["ota1_a_gain_db", "ota1_b_gain_db", "ota2_a_gain_db", "ota2_b_gain_db"]


def fail(message):
    print(f"model failed: {message}")
    sys.exit(1)


def tone_run(model, parameters, mode, **settings):
    """SNDR, fitted amplitude and peak |U1|, |U2| of one -6 dBFS run."""
    tone_bin, osr = MODES[mode]["tone_bin"], MODES[mode]["osr"]
    record = model.run(parameters, WARMUP + RECORD, mode=mode, amplitude=AMPLITUDE, tone_cycles=tone_bin,
                       tone_period=RECORD, **settings)
    word = record["y"][-RECORD:].astype(float)
    amplitude = spectrum.fit_tone(word, tone_bin)[0] * measure.LSB
    if abs(20 * np.log10(amplitude / AMPLITUDE)) > AMPLITUDE_TOLERANCE_DB:
        raise ModelError(f"mode {mode}: the output tone is {amplitude:.4f} V against {AMPLITUDE} V at the input")
    return {"sndr_db": spectrum.analyse(word, tone_bin, osr, WINDOW)["sndr_db"], "amplitude_v": amplitude,
            "u1_peak_v": float(np.abs(record["u1"][-RECORD:]).max()), "u2_peak_v": float(np.abs(record["u2"][-RECORD:]).max())}


def figures(model, parameters):
    values = {}
    for mode in MODES:
        main = tone_run(model, parameters, mode, noise_seed=NOISE_SEED)
        values[f"sndr_{mode}_db"] = main["sndr_db"]
        values[f"tone_{mode}_v"] = main["amplitude_v"]
        values[f"u1_peak_{mode}_v"] = main["u1_peak_v"]
        values[f"u2_peak_{mode}_v"] = main["u2_peak_v"]

    # coefficient errors: mode A, noise off, so that the loss stands against the quantisation floor alone
    nominal = tone_run(model, parameters, "a", noise=False)["sndr_db"]
    signs = list(itertools.product((1, -1), repeat=4))
    errors = [tone_run(model, parameters, "a", noise=False,
                       factors=[1 + sign * COEFFICIENT_ERROR for sign in combination])["sndr_db"] for combination in signs]
    values["sndr_a_quantisation_db"] = nominal
    values["coef_loss_db"], worst = spectrum.worst_loss(nominal, errors)
    worst_case = ", ".join(f"{name} {'+' if sign > 0 else '-'}2 %" for name, sign in zip(("Cs1/Ci1", "Cu1/Ci1", "Cs2/Ci2", "Cu2/Ci2"), signs[worst]))

    # estimate: seeded unit mismatch with noise on
    for mode in MODES:
        sndr = [tone_run(model, parameters, mode, mismatch_seed=seed, noise_seed=NOISE_SEED)["sndr_db"] for seed in MISMATCH_SEEDS]
        low, middle, high = spectrum.spread(sndr)
        values |= {f"sndr_{mode}_mismatch_min_db": low, f"sndr_{mode}_mismatch_median_db": middle,
                   f"sndr_{mode}_mismatch_max_db": high}
    return values, worst_case


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--params", help="a parameter file to use in place of the block simulations")
    arguments = parser.parse_args()
    if "SIGNOFF_DIR" not in os.environ:
        fail("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    start = time.process_time()

    if arguments.params:
        parameters = Path(arguments.params)
        print(f"note: parameters from {parameters}, not from block simulations at this corner")
    else:
        try:
            parameters = Path(block_parameters(folder))
        # any failure of the block simulations fails the bench
        except Exception as error:  # noqa: BLE001
            fail(f"block parameters: {type(error).__name__}: {error}")
    try:
        gains = read_parameters(parameters)
    except ParameterError as error:
        fail(str(error))

    try:
        model = Model(folder / "model")
        values, worst_case = figures(model, parameters)
    except (ModelError, spectrum.SpectrumError, OSError) as error:
        fail(f"{type(error).__name__}: {error}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: {model.runs} runs of {WARMUP} + {RECORD} cycles, -6 dBFS ({AMPLITUDE} V peak), {WINDOW} window, "
          f"band edge fs / (2 OSR): mode A bin {MODES['a']['tone_bin']} of OSR {MODES['a']['osr']}, "
          f"mode B bin {MODES['b']['tone_bin']} of OSR {MODES['b']['osr']}; DC and tone bins {spectrum.lobe(WINDOW)} either side left out")
    print("note: kT/C noise (from temp_k, cu_f and the unit counts) and OTA noise (from .noise) are estimates, and every "
          "SNDR but sndr_a_quantisation_db and the coefficient runs carries them")
    print(f"note: coefficient runs have noise off; the worst case is {worst_case}")
    print(f"note: estimates over mismatch seeds {MISMATCH_SEEDS.start} to {MISMATCH_SEEDS.stop - 1}: sndr_*_mismatch_*; "
          "u*_peak_* are from the main runs")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for name in GAINS:
        print(f"{name} = {gains[name]:.6g}")
    print(f"model_cpu_s = {time.process_time() - start + children.ru_utime + children.ru_stime:.6g}")


if __name__ == "__main__":
    main()
