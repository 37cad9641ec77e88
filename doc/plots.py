"""The datasheet's curves, from the folders of one signoff run: make plots RUN=build/signoff/tacit_mash.

spectrum_a.png and spectrum_b.png run the model bench's main tone run again with the parameter file that its tt run
wrote. int1_settling.png runs the int1_settle deck of the int1 configuration's tt run again with its waveforms
written out.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402
from tacit_mash import measure, spectrum  # noqa: E402
from tacit_mash.model import Model  # noqa: E402

DOC = ROOT / "doc"
SIZE = (6.4, 3.4)


def spectra(run, scratch):
    parameters = run / "spec" / "model" / "tt" / "params.txt"
    if not parameters.is_file():
        sys.exit(f"no parameter file from the model bench's tt run: {parameters}")
    model = Model(scratch / "model")
    for mode, setting in bench.MODES.items():
        tone_bin, osr = setting["tone_bin"], setting["osr"]
        record = model.run(parameters, bench.WARMUP + bench.RECORD, mode=mode, amplitude=bench.AMPLITUDE,
                           tone_cycles=tone_bin, tone_period=bench.RECORD, noise_seed=bench.NOISE_SEED)
        word = record["y"][-bench.RECORD:].astype(float)
        found = spectrum.analyse(word, tone_bin, osr, bench.WINDOW)
        power = spectrum.power_spectrum(word, bench.WINDOW)
        rate = {"a": 40e6, "b": 20e6}[mode]
        frequency = np.arange(power.size) * rate / bench.RECORD
        full_scale = power[tone_bin - 3:tone_bin + 4].sum() / (bench.AMPLITUDE / 0.6) ** 2
        figure, axes = plt.subplots(figsize=SIZE)
        axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-30), linewidth=0.6)
        axes.axvline(rate / (2 * osr), color="grey", linestyle="--", linewidth=0.8)
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("dBFS per bin")
        axes.set_ylim(-160, 5)
        axes.set_title(f"model, mode {mode.upper()}, tt: -6 dBFS tone, SNDR {found['sndr_db']:.1f} dB in "
                       f"{rate / (2 * osr) / 1e3:g} kHz", fontsize=9)
        axes.grid(True, which="both", linewidth=0.3)
        figure.tight_layout()
        figure.savefig(DOC / f"spectrum_{mode}.png", dpi=110)
        plt.close(figure)
        print(f"spectrum_{mode}.png: sndr {found['sndr_db']:.2f} dB from {parameters}")


def settling(run, scratch):
    source = run.parent / "int1" / "spec" / "int1_settle" / "tt"
    deck = source / "run.sp"
    if not deck.is_file():
        sys.exit(f"no int1_settle deck from the int1 configuration's tt run: {deck}")
    folder = scratch / "settle"
    folder.mkdir(parents=True, exist_ok=True)
    text = deck.read_text()
    # the waveforms of the run at the bench period, before the deck moves on to its settled reference
    marker = "let step_b = u_c - u_b\n"
    if text.count(marker) != 1:
        sys.exit(f"{deck} is not the int1_settle deck that this script knows")
    text = text.replace(marker, marker + "write settle.raw v(u1p) v(u1n) v(p2e)\n")
    (folder / "run.sp").write_text(text.replace(".include cells.spice", f'.include "{source / "cells.spice"}"'))
    environment = os.environ | {"SPICE_USERINIT_DIR": str(run.parent / "int1" / "spice")}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    if done.returncode or not (folder / "settle.raw").is_file():
        sys.exit(f"the int1_settle rerun failed: {(done.stdout + done.stderr)[-400:]}")
    waves = measure.read_raw(folder / "settle.raw")
    time = waves["time"]
    u1 = waves["v(u1p)"] - waves["v(u1n)"]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time * 1e9, u1, linewidth=0.8, label="u1 (differential)")
    axes.plot(time * 1e9, waves["v(p2e)"] * 0.3, linewidth=0.5, color="grey", label="p2e, scaled by 0.3")
    axes.set_xlim(125, 215)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("volts")
    axes.set_title("extracted int1, mode A, tt: steps of the int1_settle bench", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "int1_settling.png", dpi=110)
    plt.close(figure)
    print(f"int1_settling.png from {deck}")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plots.py build/signoff/tacit_mash")
    run = Path(sys.argv[1]).absolute()
    scratch = ROOT / "build" / "plots"
    spectra(run, scratch)
    settling(run, scratch)


if __name__ == "__main__":
    main()
