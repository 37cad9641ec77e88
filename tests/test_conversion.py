import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from tacit_mash import measure
from test_measure import ideal_loop

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import conversion  # noqa: E402

VDD = 1.2
GRID = 0.1e-9
PERIOD = conversion.PERIOD
STROBE_HIGH = 5e-9


def held_between(time, starts, values):
    """A wave that takes values[n] from starts[n] on."""
    index = np.searchsorted(starts, time, side="right") - 1
    return np.where(index < 0, values[0], values[np.clip(index, 0, None)])


def bench_run(vin, count, late_word=False, wrong_unit=None, cm_dip=(0.0, 0.0), strobe_rise=0.0):
    """Waves and events of an ideal modulator as the conversion deck saves them, strobes at 20.05 ns + n T.

    With strobe_rise the strobe rises linearly over that time, and the outputs are kicked (50 mV of common mode,
    0.1 V differential) from 20 ps after it leaves ground, as the comparators' coupling does.
    """
    cycles = count + 6
    u1, u2, t, s, y = ideal_loop(vin, cycles)
    yls = measure.words(t, s)[4]
    strobes = 20.05e-9 + PERIOD * np.arange(cycles)
    time = np.arange(0, strobes[-1] + 2 * PERIOD, GRID)
    waves = {"time": time}

    # strobe and end of integration
    phase = (time[:, None] - strobes[None, :])
    rise = np.clip(phase / strobe_rise, 0, 1) if strobe_rise else (phase > 0)
    waves["xdut.strobe"] = VDD * np.max(np.where((phase > 0) & (phase < STROBE_HIGH), rise, 0), axis=1)
    waves["xdut.p2e"] = VDD * np.any((phase > -12e-9) & (phase < -1e-9), axis=1)
    waves["xdut.p1e"] = VDD * np.any((phase > 3e-9) & (phase < 12.5e-9), axis=1)

    # outputs hold u[n] up to just after strobe n, and something else between the strobes
    # the common modes sit 10 mV off vcm, and move by dip volts about the end of p1 (the fall of p1e)
    upset = np.any((phase > 0.1e-9) & (phase < 15e-9), axis=1)
    ending_p1 = np.any((phase > 11.5e-9) & (phase < 13e-9), axis=1)
    for name, values, mode, dip in (("xdut.u1", u1, 0.59, cm_dip[0]), ("xdut.u2", u2, 0.61, cm_dip[1])):
        kick = np.any((phase > 20e-12) & (phase < 2e-9), axis=1) if strobe_rise else np.zeros(time.size)
        differential = held_between(time, strobes - PERIOD + 15e-9, values) + 0.3 * upset + 0.1 * kick
        waves[f"{name}p"] = mode + dip * ending_p1 + 0.05 * kick + differential / 2
        waves[f"{name}n"] = mode + dip * ending_p1 + 0.05 * kick - differential / 2

    # summing nodes at 0.355 and 0.25 V when integration ends, lower elsewhere
    ending = np.any((phase > -1.5e-9) & (phase < 0), axis=1)
    for stage, level in ((1, 0.355), (2, 0.25)):
        waves[f"xdut.xint{stage}.xp"] = np.where(ending, level, 0.15)
        waves[f"xdut.xint{stage}.xn"] = np.where(ending, level, 0.15)

    # decisions latched 1 ns after their strobe
    latched = strobes + 1e-9
    for column in range(7):
        waves[f"t{column + 1}"] = VDD * held_between(time, latched, t[:, column])
    for column in range(3):
        waves[f"s{column + 1}"] = VDD * held_between(time, latched, s[:, column])

    # unit selections from the pointer at 0, 2 ns after each strobe
    k = (y + 9) // 2
    pointer, first, second = 0, [], []
    for count_now in k:
        first.append(measure.units_for(count_now, pointer))
        second.append(measure.units_for(count_now, 0))
        pointer = (pointer + count_now) % measure.UNITS
    first, second = np.array(first), np.array(second)
    if wrong_unit is not None:
        first[wrong_unit, 0] ^= 1
    for unit in range(9):
        waves[f"xdut.sa{unit}"] = VDD * held_between(time, strobes + 2e-9, first[:, unit])
        waves[f"xdut.sb{unit}"] = VDD * held_between(time, strobes + 2e-9, second[:, unit])

    # 1 mA out of vdd, 10 uA into ibias at 0.5 V, nothing from the other sources
    for source, node in conversion.SUPPLIES:
        waves[node] = np.full(time.size, VDD if node == "vdd" else 0.6)
        waves[f"i({source})"] = np.full(time.size, -1e-3 if source == "vdd" else 0.0)
    waves["ibias"] = np.full(time.size, 0.5)

    # combiner word after each strobe, two's complement on five bits
    word = y + yls - 2 * np.concatenate([[0], yls[:-1]]) + np.concatenate([[0, 0], yls[:-2]])
    changes = strobes + 0.85 * PERIOD + (PERIOD if late_word else 0)
    events = {f"d_y{bit}": (np.concatenate([[0.0], changes]), np.concatenate([[0], (word >> bit) & 1]))
              for bit in range(5)}
    return waves, events


@pytest.mark.parametrize("vin", [-0.28, 0.23])
def test_figures_of_an_ideal_loop(vin):
    waves, events = bench_run(vin, 256)
    values = conversion.figures(waves, events, vin, VDD, 256)
    assert values["word_mismatches"] == 0
    assert values["loop_residual"] < 1e-9
    assert values["decision_errors"] == 0
    assert values["select_errors"] == 0
    assert values["error_pct"] < 0.1
    assert values["power_mw"] == pytest.approx(1.205, abs=1e-6)
    assert values["u1_cm_min_v"] == pytest.approx(0.59) and values["u2_cm_max_v"] == pytest.approx(0.61)
    assert values["sum1_cm_min_v"] == pytest.approx(0.355) and values["sum2_cm_max_v"] == pytest.approx(0.25)
    assert values["cm_strobe_mv"] == pytest.approx(10) and values["cm_p1_mv"] == pytest.approx(10)


@pytest.mark.parametrize("rise", [0.4e-9, 1.2e-9])
def test_figures_read_the_integrators_before_the_strobe_moves_them(rise):
    waves, events = bench_run(0.05, 16, strobe_rise=rise)
    values = conversion.figures(waves, events, 0.05, VDD, 16)
    assert values["loop_residual"] < 1e-9
    assert values["decision_errors"] == 0
    assert values["cm_strobe_mv"] == pytest.approx(10)
    assert values["u1_cm_max_v"] == pytest.approx(0.59)


@pytest.mark.parametrize("dip, strobe_mv, p1_mv", [((-0.03, 0.0), 10, 40), ((0.0, 0.025), 10, 35)])
def test_figures_take_the_common_modes_at_the_end_of_p1(dip, strobe_mv, p1_mv):
    waves, events = bench_run(0.05, 16, cm_dip=dip)
    values = conversion.figures(waves, events, 0.05, VDD, 16)
    assert values["cm_strobe_mv"] == pytest.approx(strobe_mv)
    assert values["cm_p1_mv"] == pytest.approx(p1_mv)


def test_figures_swing_includes_the_upsets():
    waves, events = bench_run(0.23, 16)
    values = conversion.figures(waves, events, 0.23, VDD, 16)
    start = np.searchsorted(waves["time"], 20.05e-9 + PERIOD * 6)
    expected = max(np.abs(waves[node][start:] - 0.6).max() for node in ("xdut.u1p", "xdut.u1n", "xdut.u2p", "xdut.u2n"))
    assert values["excursion_mv"] == pytest.approx(1e3 * expected, rel=0.02)
    assert values["excursion_mv"] > 1e3 * (0.01 + 0.15)


def test_figures_read_negative_words():
    waves, events = bench_run(-0.28, 256)
    values = conversion.figures(waves, events, -0.28, VDD, 256)
    assert values["average_word"] == pytest.approx(-0.28 / measure.LSB, abs=0.05)


def test_figures_see_a_word_one_cycle_late():
    waves, events = bench_run(0.05, 16, late_word=True)
    assert conversion.figures(waves, events, 0.05, VDD, 16)["word_mismatches"] > 0


def test_figures_see_one_wrong_unit():
    waves, events = bench_run(0.05, 16, wrong_unit=9)
    assert conversion.figures(waves, events, 0.05, VDD, 16)["select_errors"] == 1


def test_figures_short_window_prints_no_dc_error():
    waves, events = bench_run(0.05, 16)
    values = conversion.figures(waves, events, 0.05, VDD, 16)
    assert "error_pct" not in values and values["word_mismatches"] == 0


def test_figures_average_a_corner_window_of_64():
    waves, events = bench_run(0.23, 64)
    values = conversion.figures(waves, events, 0.23, VDD, 64)
    assert values["error_pct"] < 0.2 and "error_64_pct" not in values
    assert values["average_word"] == pytest.approx(0.23 / measure.LSB, abs=0.1)


def test_figures_of_256_cycles_also_print_the_64_cycle_error():
    waves, events = bench_run(0.23, 256)
    values = conversion.figures(waves, events, 0.23, VDD, 256)
    shorter = conversion.figures(waves, events, 0.23, VDD, 64)
    assert values["error_64_pct"] == pytest.approx(shorter["error_pct"])
    assert values["error_64_pct"] != pytest.approx(values["error_pct"])


def test_figures_fail_without_enough_strobes():
    waves, events = bench_run(0.05, 16)
    with pytest.raises(SystemExit):
        conversion.figures(waves, events, 0.05, VDD, 40)


@pytest.mark.parametrize("node", ["xdut.p2e", "xdut.p1e", "xdut.u2n"])
def test_figures_fail_without_a_saved_node(node):
    waves, events = bench_run(0.05, 16)
    del waves[node]
    with pytest.raises(KeyError):
        conversion.figures(waves, events, 0.05, VDD, 16)


def test_figures_fail_without_ends_of_p1():
    waves, events = bench_run(0.05, 16)
    waves["xdut.p1e"] = np.zeros(waves["time"].size)
    with pytest.raises(SystemExit):
        conversion.figures(waves, events, 0.05, VDD, 16)


def test_nodeset_lines_carry_every_node():
    lines = conversion.nodeset_lines({"a": 0.5, "xdut.b": 1.2, "c": 3e-9})
    assert lines.count(".nodeset") == 1
    assert "v(xdut.b)=1.2" in lines and "v(c)=3e-09" in lines


# user CPU seconds of busy work, the clock read only once in 100,000 steps, so that the system time stays small
BUSY = ("import sys, time\nstart = time.process_time()\nwhile time.process_time() - start < float(sys.argv[1]):\n"
        "    for step in range(100000): pass\nsys.exit(int(sys.argv[2]))")


def stand_in(seconds, code=0):
    """The conversion bench's subprocess module with a Popen that runs a busy loop of so many CPU seconds in place of
    ngspice; the rest of the test keeps the real one."""
    popen = lambda arguments, **options: subprocess.Popen([sys.executable, "-c", BUSY, str(seconds), str(code)], **options)
    return types.SimpleNamespace(Popen=popen, STDOUT=subprocess.STDOUT)


def test_simulate_counts_its_own_cpu_while_another_child_ends_beside_it(tmp_path, monkeypatch):
    monkeypatch.setattr(conversion, "subprocess", stand_in(1.0))
    beside = conversion.ThreadPoolExecutor(max_workers=1)
    other = beside.submit(subprocess.run, [sys.executable, "-c", BUSY, "0.5", "0"])
    seconds = conversion.simulate(tmp_path, "deck.sp")
    assert other.result().returncode == 0
    assert 0.8 < seconds < 1.3


def test_simulate_fails_on_a_bad_exit(tmp_path, monkeypatch):
    monkeypatch.setattr(conversion, "subprocess", stand_in(0.0, code=1))
    with pytest.raises(conversion.SimulationError, match="exit 1"):
        conversion.simulate(tmp_path, "deck.sp")


def attempt_stand_ins(monkeypatch, converges):
    """write_deck keeps each deck's nodeset text, and simulate converges only for the decks named, where it leaves an
    operating point of one node, v(n) = 0.5, for read_raw."""
    decks, tried = {}, []

    def write_deck(folder, name, vin, vdd, bias, cycles, nodeset, analysis):
        decks[name] = nodeset

    def simulate(folder, deck):
        tried.append(deck)
        if deck not in converges:
            raise conversion.SimulationError(f"ngspice exit 1: ['Error: step too small']; see {deck}")
        (folder / "operating_point.raw").write_text(deck)
        return 1.0

    def read_raw(path):
        assert path.read_text() == tried[-1]  # the raw of the attempt that converged, not one left by another
        return {"time": np.array([0.0]), "v(n)": np.array([0.5]), "v(xdut.m#dint)": np.array([0.1])}

    monkeypatch.setattr(conversion, "write_deck", write_deck)
    monkeypatch.setattr(conversion, "simulate", simulate)
    monkeypatch.setattr(conversion.measure, "read_raw", read_raw)
    monkeypatch.setattr(conversion, "scaled_nodeset", lambda vdd: ".nodeset v(n)=0.4")
    return decks, tried


def test_operating_point_takes_the_committed_point_first(tmp_path, monkeypatch):
    decks, tried = attempt_stand_ins(monkeypatch, {"operating_point.sp", "operating_point_klu.sp"})
    conversion.operating_point(tmp_path, 0.05, VDD, {})
    assert tried == ["operating_point.sp"] and decks["operating_point.sp"] == ".nodeset v(n)=0.4"
    assert (tmp_path / "nodeset.inc").read_text().splitlines()[1:] == [".nodeset v(n)=0.5"]


def test_operating_point_tries_klu_from_the_committed_point_second(tmp_path, monkeypatch, capsys):
    decks, tried = attempt_stand_ins(monkeypatch, {"operating_point_klu.sp", "operating_point_cold.sp"})
    conversion.operating_point(tmp_path, 0.05, VDD, {})
    assert tried == ["operating_point.sp", "operating_point_klu.sp"]
    klu = decks["operating_point_klu.sp"].splitlines()
    assert klu[0] == ".nodeset v(n)=0.4" and klu[-1] == ".option klu"
    assert "no operating point from the committed point (ngspice exit 1" in capsys.readouterr().out


def test_operating_point_tries_a_cold_start_last(tmp_path, monkeypatch):
    decks, tried = attempt_stand_ins(monkeypatch, {"operating_point_cold.sp"})
    conversion.operating_point(tmp_path, 0.05, VDD, {})
    assert tried == ["operating_point.sp", "operating_point_klu.sp", "operating_point_cold.sp"]
    assert ".nodeset" not in decks["operating_point_cold.sp"] and "gminsteps=10" in decks["operating_point_cold.sp"]


def test_operating_point_fails_when_no_attempt_converges(tmp_path, monkeypatch, capsys):
    decks, tried = attempt_stand_ins(monkeypatch, set())
    with pytest.raises(SystemExit) as stop:
        conversion.operating_point(tmp_path, 0.05, VDD, {})
    assert stop.value.code == 1 and len(tried) == 3 and not (tmp_path / "nodeset.inc").exists()
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith("conversion failed: operating point, from the committed point (")
    assert "from the committed point with KLU (" in last and "from a cold start (" in last
