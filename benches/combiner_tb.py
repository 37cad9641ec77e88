"""The combiner's self-checking testbench around the model (rtl/combiner_tb.sv), run in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "mash.sv", ROOT / "rtl" / "combiner_tb.sv", ROOT / "rtl" / "combiner.sv"]
# nominal parameters serve, since the bench judges the combiner's words and not the loop's figures
PARAMETERS = ROOT / "model" / "nominal_params.txt"
FIGURES = ("words_checked", "word_min", "word_max", "failures")


def fail(message):
    print(f"combiner_tb failed: {message}")
    sys.exit(1)


def run(folder):
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            fail(f"{name} is not installed")
    program = folder / "combiner_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)],
                          capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode or not program.exists():
        fail(f"iverilog: {(done.stdout + done.stderr).strip()[-500:]}")
    done = subprocess.run(["vvp", "-n", str(program), f"+params={PARAMETERS}"],
                          capture_output=True, text=True, cwd=folder)
    output = done.stdout + done.stderr
    (folder / "combiner_tb.log").write_text(output)
    if done.returncode or re.search(r"(?m)^(FATAL|ERROR|VVP ERROR)", output):
        fail(f"vvp exit {done.returncode}: {output.strip()[-500:]}")
    return output


def main():
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        output = run(folder)
    else:
        with tempfile.TemporaryDirectory() as scratch:
            output = run(Path(scratch))
    for line in output.splitlines():
        if line.startswith("mismatch") or line.startswith("the words"):
            print(line)
    values = dict(re.findall(r"(?m)^(\w+) = (-?\d+)$", output))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        fail(f"the testbench printed no {', '.join(missing)}")
    for name in FIGURES:
        print(f"{name} = {values[name]}")


if __name__ == "__main__":
    main()
