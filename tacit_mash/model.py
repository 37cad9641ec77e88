"""The modulator's real-number model (model/mash.sv with rtl/combiner.sv), run in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "mash.sv", ROOT / "model" / "mash_tb.sv", ROOT / "rtl" / "combiner.sv"]
FACTORS = ("cs1", "cu1", "cs2", "cu2")

LINE = re.compile(r"(\d+) (\S+) ([01]{7}) ([01]{3}) (-?\d+) (\S+) (\S+)")


class ModelError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not installed")
    return path


def build(folder):
    """Compiles the model and its testbench into folder/mash.vvp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "mash.vvp"
    done = subprocess.run([tool("iverilog"), "-g2012", "-o", str(program), *map(str, SOURCES)],
                          capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode or not program.exists():
        raise ModelError(f"iverilog failed: {(done.stdout + done.stderr).strip()[-500:]}")
    return program


def read_record(path):
    """{x, t (t1..t7 columns), s (s1..s3), y, u1, u2} of a record that the testbench wrote, one row per cycle."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# cycle"):
        raise ModelError(f"{path}: no record header")
    end = re.fullmatch(r"# end (\d+)", lines[-1]) if len(lines) > 1 else None
    if not end:
        raise ModelError(f"{path}: the record has no end line, so it was cut short")
    body = lines[1:-1]
    if len(body) != int(end[1]) or not body:
        raise ModelError(f"{path}: {len(body)} cycles where {end[1]} were announced")
    rows = []
    for number, line in enumerate(body):
        match = LINE.fullmatch(line)
        if not match or int(match[1]) != number:
            raise ModelError(f"{path}: cycle {number} is garbled: {line[:80]!r}")
        rows.append(match.groups())
    try:
        reals = np.array([[float(row[1]), float(row[5]), float(row[6])] for row in rows])
    except ValueError:
        raise ModelError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(reals)):
        raise ModelError(f"{path}: a value is not finite")
    return {
        "x": reals[:, 0],
        "t": np.array([[int(bit) for bit in reversed(row[2])] for row in rows]),
        "s": np.array([[int(bit) for bit in reversed(row[3])] for row in rows]),
        "y": np.array([int(row[4]) for row in rows]),
        "u1": reals[:, 1],
        "u2": reals[:, 2],
    }


class Model:
    """One compiled model; each run writes its own record in the same folder."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.program = build(self.folder)
        self.runs = 0

    def run(self, parameters, cycles, mode="a", amplitude=0.0, offset=0.0, tone_cycles=0, tone_period=1,
            mismatch_seed=0, noise_seed=1, noise=True, factors=(1.0, 1.0, 1.0, 1.0)):
        """The record of one run; x = offset + amplitude sin(2 pi tone_cycles n / tone_period), in volts."""
        if not Path(parameters).is_file():
            raise ModelError(f"{parameters}: no parameter file")
        if mode not in ("a", "b"):
            raise ModelError(f"mode {mode!r}: a or b")
        if len(factors) != 4:
            raise ModelError("four coefficient factors: Cs1/Ci1, Cu1/Ci1, Cs2/Ci2, Cu2/Ci2")
        self.runs += 1
        record = self.folder / f"record_{self.runs}.txt"
        arguments = [f"+params={Path(parameters).resolve()}", f"+record={record}", f"+cycles={int(cycles)}",
                     f"+mode={mode}", f"+amplitude={float(amplitude)!r}", f"+offset={float(offset)!r}",
                     f"+tone_cycles={int(tone_cycles)}", f"+tone_period={int(tone_period)}",
                     f"+mismatch_seed={int(mismatch_seed)}", f"+noise_seed={int(noise_seed)}", f"+noise={int(bool(noise))}",
                     *(f"+{name}_factor={float(value)!r}" for name, value in zip(FACTORS, factors))]
        record.unlink(missing_ok=True)
        done = subprocess.run([tool("vvp"), "-n", str(self.program), *arguments], capture_output=True, text=True)
        output = done.stdout + done.stderr
        (self.folder / f"record_{self.runs}.log").write_text(" ".join(arguments) + "\n" + output)
        if done.returncode or re.search(r"(?m)^(FATAL|ERROR|VVP ERROR)", output):
            raise ModelError(f"model run {self.runs} failed: {output.strip()[-500:]}")
        values = read_record(record)
        values["summary"] = next((line for line in output.splitlines() if line.startswith("model:")), "")
        return values


def dc_words(parameters, vin, cycles, folder, mode="a"):
    """Output words of the model at one DC input (volts differential), noise off and nominal units, as the
    transistor runs have them."""
    return Model(folder).run(parameters, cycles, mode=mode, offset=vin, noise=False)["y"]
