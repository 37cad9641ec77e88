"""Reset test of the combiner in Icarus, for signoff's combiner_reset bench.

The folder to work in is the first argument, or $SIGNOFF_DIR.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "combiner.sv", ROOT / "rtl" / "combiner_reset_tb.sv"]
FIGURE = re.compile(r"^unknown_outputs = (\S*)$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def unknown_outputs(log):
    """The count of unknown output bits that the testbench printed, exactly once, as a whole number."""
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise BenchError(f"the log holds {len(found)} lines of unknown_outputs, not one")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"unknown_outputs = {found[0]!r} is not a count")
    return int(found[0])


def run(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error}") from error
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {log}")
    return done.stdout


def simulate(folder, sources=SOURCES):
    """Compile and run the testbench in folder, and return its count of unknown output bits."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")
    run(["iverilog", "-g2012", "-Wall", "-o", "combiner_reset.vvp", *map(str, sources)], folder, "iverilog.log")
    return unknown_outputs(run(["vvp", "-n", "combiner_reset.vvp"], folder, "vvp.log"))


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: combiner_reset.py [FOLDER]")
    place = sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not place:
        sys.exit("combiner_reset failed: no folder given and SIGNOFF_DIR unset")
    folder = Path(place)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        count = simulate(folder)
    except BenchError as error:
        print(f"combiner_reset failed: {error}")
        sys.exit(1)
    if count:
        print(f"unknown outputs after reset; see {folder / 'vvp.log'}")
    print(f"unknown_outputs = {count}")


if __name__ == "__main__":
    main()
