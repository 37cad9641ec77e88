import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import combiner_reset  # noqa: E402
from combiner_reset import BenchError  # noqa: E402

LOG = """\
checked 37 samples of five output bits
unknown_outputs = 0
combiner_reset_tb.sv:78: $finish called at 932500 (1ps)
"""


# log

def test_figure_read():
    assert combiner_reset.unknown_outputs(LOG) == 0
    assert combiner_reset.unknown_outputs(LOG.replace("= 0", "= 15")) == 15


def test_figure_missing_fails():
    with pytest.raises(BenchError):
        combiner_reset.unknown_outputs("checked 37 samples of five output bits\n")


def test_figure_garbled_fails():
    for value in ("x", "", "-1", "2.5"):
        with pytest.raises(BenchError):
            combiner_reset.unknown_outputs(LOG.replace("= 0", f"= {value}"))


def test_figure_twice_fails():
    with pytest.raises(BenchError):
        combiner_reset.unknown_outputs(LOG + "unknown_outputs = 0\n")


# simulation

def test_combiner_resets_clean(tmp_path):
    assert combiner_reset.simulate(tmp_path) == 0


def test_register_left_out_of_reset_is_caught(tmp_path):
    source = (ROOT / "rtl" / "combiner.sv").read_text()
    broken = re.sub(r"\n\s*yls_2 <= '0;", "", source, count=1)
    assert broken != source
    (tmp_path / "combiner.sv").write_text(broken)
    sources = [tmp_path / "combiner.sv", ROOT / "rtl" / "combiner_reset_tb.sv"]
    assert combiner_reset.simulate(tmp_path, sources) == 5


def test_compile_error_fails(tmp_path):
    (tmp_path / "combiner.sv").write_text("module combiner (input logic [11:0] in, output logic [4:0] y)\n")
    with pytest.raises(BenchError):
        combiner_reset.simulate(tmp_path, [tmp_path / "combiner.sv", ROOT / "rtl" / "combiner_reset_tb.sv"])
