import numpy as np
import pytest

from tacit_mash import measure
from tacit_mash.measure import MeasureError


def write_raw(path, names, table, flags="real"):
    table = np.asarray(table, "<f8")
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


# raw file

def test_raw_round_trip(tmp_path):
    table = np.array([[0.0, 1.0, -2.0], [1e-9, 1.5, -2.5]])
    write_raw(tmp_path / "a.raw", ["time", "v(a)", "i(vdd)"], table)
    waves = measure.read_raw(tmp_path / "a.raw")
    assert list(waves) == ["time", "v(a)", "i(vdd)"]
    assert waves["i(vdd)"].tolist() == [-2.0, -2.5]


def test_raw_cut_short_fails(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], [[0.0, 1.0], [1.0, 2.0]])
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "a.raw").write_bytes(data[:-8])
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "a.raw")


def test_raw_without_binary_fails(tmp_path):
    (tmp_path / "a.raw").write_text("Title: x\nNo. Variables: 1\n")
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "a.raw")


def test_raw_complex_fails(tmp_path):
    write_raw(tmp_path / "a.raw", ["frequency", "v(a)"], [[1.0, 1.0]], flags="complex")
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "a.raw")


def test_raw_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        measure.read_raw(tmp_path / "none.raw")


# waveforms

def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, wave, 0.25).tolist() == pytest.approx([0.25, 3.25])
    assert measure.crossings(time, wave, 0.25, rising=False).tolist() == pytest.approx([2.75])


def clock(edges, vdd=1.2, stop=50.0):
    """Trapezoidal clock from (start, rise, fall start, fall) tuples, in ns, sampled every 1 ps."""
    time = np.arange(0.0, stop, 0.001)
    wave = np.zeros_like(time)
    for start, rise, down, fall in edges:
        wave = np.maximum(wave, vdd * np.clip(np.minimum((time - start) / rise, (down + fall - time) / fall), 0, 1))
    return time, wave


def test_edge_starts_of_linear_edges_of_two_rates():
    # edges start at 10 and 30 ns, one four times steeper; the falls at 20 and 40 ns are not edges
    time, wave = clock([(10.0, 1.0, 20.0, 0.2), (30.0, 0.25, 40.0, 2.0)])
    assert measure.edge_starts(time, wave, 1.2).tolist() == pytest.approx([10.0, 30.0], abs=2e-3)


def test_edge_starts_lie_before_the_ten_percent_crossing_of_a_rounded_edge():
    time = np.arange(0.0, 20.0, 0.001)
    wave = 1.2 * np.clip((time - 5.0) / 2.0, 0, 1) ** 2
    (start,) = measure.edge_starts(time, wave, 1.2)
    assert start < measure.crossings(time, wave, 0.12)[0] - 0.1
    assert start > 5.0


def test_edge_starts_drop_an_edge_cut_off_by_the_end_of_the_run():
    time, wave = clock([(10.0, 1.0, 20.0, 1.0), (49.5, 1.0, 60.0, 1.0)])
    assert measure.edge_starts(time, wave, 1.2).tolist() == pytest.approx([10.0], abs=2e-3)


@pytest.mark.parametrize("wave", [np.zeros(1000), np.r_[np.zeros(300), np.full(100, 0.3), np.zeros(300),
                                                        np.linspace(0, 1.2, 100), np.full(200, 1.2)]])
def test_edge_starts_reject_no_edge_or_a_glitch(wave):
    with pytest.raises(MeasureError):
        measure.edge_starts(np.arange(wave.size) * 1e-3, wave, 1.2)


def test_sample_outside_run_fails():
    with pytest.raises(MeasureError):
        measure.sample([0.0, 1.0], [0.0, 1.0], [1.5])


def test_bits_reject_middle_levels():
    assert measure.bits([0.0, 1.2, 0.1], 1.2).tolist() == [0, 1, 0]
    with pytest.raises(MeasureError):
        measure.bits([0.6], 1.2)


# words

def test_words_of_a_thermometer():
    t = np.array([[1, 1, 1, 1, 1, 0, 0]])      # five ones: V1 = 3
    s = np.array([[1, 0, 0]])                   # one one: V2 = -1
    v1, v1m, v2, y, yls = measure.words(t, s)
    assert (v1[0], v1m[0], v2[0], y[0], yls[0]) == (3, 2, -1, 3, 1)


@pytest.mark.parametrize("ones, v1m", [(0, -6), (1, -6), (2, -2), (3, -2), (4, 2), (5, 2), (6, 6), (7, 6)])
def test_words_take_v1m_from_comparators_two_four_six(ones, v1m):
    t = np.array([[int(column < ones) for column in range(7)]])
    v1, v1m_read, _, _, yls = measure.words(t, np.array([[1, 1, 0]]))
    assert (v1[0], v1m_read[0], yls[0]) == (2 * ones - 7, v1m, 2 * ones - 7 - v1m)


def test_words_need_ten_columns():
    with pytest.raises(MeasureError):
        measure.words(np.zeros((2, 6)), np.zeros((2, 3)))


def test_combined_second_difference():
    y = np.array([0, 0, 5, 5])
    yls = np.array([1, -1, 1, 1])
    # 5 + (1 + 2 + 1) and 5 + (1 - 2 - 1)
    assert measure.combined(y, yls).tolist() == [9, 3]


# averages

def test_sinc2_weights_are_a_unit_triangle():
    taps = measure.sinc2_weights(256)
    assert taps.size == 255
    assert taps.sum() == pytest.approx(1.0)
    assert taps[127] == pytest.approx(128 / 16384)
    assert taps[0] == pytest.approx(1 / 16384) and taps[-1] == taps[0]


def test_sinc2_average_of_a_constant_and_a_ramp():
    assert measure.sinc2_average(np.full(300, 2.5)) == pytest.approx(2.5)
    # a symmetric window centres a ramp on its middle tap
    ramp = np.arange(255.0)
    assert measure.sinc2_average(ramp) == pytest.approx(127.0)


def test_sinc2_average_takes_the_last_values():
    values = np.concatenate([np.full(100, 50.0), np.full(255, -1.0)])
    assert measure.sinc2_average(values) == pytest.approx(-1.0)


def test_sinc2_average_rejects_short_records():
    with pytest.raises(MeasureError):
        measure.sinc2_average(np.ones(200))


def test_error_pct():
    # an average word of 2 is 0.15 V, against 0.05 V: 0.1 / 1.2
    assert measure.error_pct(2.0, 0.05) == pytest.approx(100 * 0.1 / 1.2)
    assert measure.error_pct(-2.0, -0.05) == pytest.approx(100 * 0.1 / 1.2)
    assert measure.error_pct(-2.0, 0.15) == pytest.approx(100 * 0.3 / 1.2)


def test_gap_pct_either_order():
    # one unit of FS/8 is 0.075 V, 6.25 % of the 1.2 V span
    assert measure.gap_pct(1.0, 0.0) == pytest.approx(6.25)
    assert measure.gap_pct(0.0, 1.0) == pytest.approx(6.25)
    assert measure.gap_pct(0.52, 0.5) == pytest.approx(0.125)
    assert measure.gap_pct(-0.5, -0.5) == 0


def test_average_power_constant_and_window():
    time = np.linspace(0, 10e-9, 101)
    volts = np.full(time.size, 1.2)
    amperes = np.where(time < 5e-9, 1e-3, 3e-3)
    assert measure.average_power(time, [(volts, amperes)], 6e-9, 10e-9) == pytest.approx(3.6e-3)
    both = measure.average_power(time, [(volts, amperes), (np.full(time.size, 0.9), np.full(time.size, 1e-4))], 6e-9, 10e-9)
    assert both == pytest.approx(3.6e-3 + 0.09e-3)


def test_average_power_of_a_sine_product():
    time = np.linspace(0, 1e-6, 20001)
    wave = np.sin(2 * np.pi * 10e6 * time)
    assert measure.average_power(time, [(wave, 2 * wave)], 0, 1e-6) == pytest.approx(1.0, rel=1e-4)


def test_average_power_outside_run_fails():
    with pytest.raises(MeasureError):
        measure.average_power([0.0, 1.0], [([1, 1], [1, 1])], 0.5, 2.0)
    with pytest.raises(MeasureError):
        measure.average_power([0.0, 1.0], [], 0.0, 1.0)


# loop checks

def ideal_loop(x, cycles, slip=False, dead_two=False):
    """Difference equations of the loop with ideal comparators; returns u1, u2, t, s and y per strobe."""
    u1, u2 = 0.0, 0.0
    rows = []
    for _ in range(cycles):
        t = np.array([int(u1 > th) for th in measure.STAGE_ONE_THRESHOLDS])
        s = np.array([int(u2 > th) for th in measure.STAGE_TWO_THRESHOLDS])
        y = measure.words(t[None], s[None])[3][0]
        rows.append((u1, u2, t, s, y))
        if not dead_two:
            u2 = u2 + measure.A2 * (measure.LSB * y - u1 / measure.A1)
        u1 = u1 + measure.A1 * (x - measure.LSB * y)
    u1s, u2s, ts, ss, ys = zip(*rows)
    ys = np.array(ys)
    if slip:
        ys = np.concatenate([[ys[0]], ys[:-1]])
    return np.array(u1s), np.array(u2s), np.array(ts), np.array(ss), ys


@pytest.mark.parametrize("x", [-0.28, 0.05, 0.23])
def test_ideal_loop_has_no_residual_and_tracks_the_input(x):
    u1, u2, t, s, y = ideal_loop(x, 300)
    assert measure.loop_residual(u1, u2, y, x) == pytest.approx(0.0, abs=1e-9)
    yls = measure.words(t, s)[4]
    average = measure.sinc2_average(measure.combined(y, yls))
    assert measure.error_pct(average, x) < 0.05


def test_residual_sees_a_one_cycle_slip():
    u1, u2, t, s, y = ideal_loop(0.05, 60, slip=True)
    assert measure.loop_residual(u1, u2, y, 0.05) >= 2


def test_residual_sees_a_dead_stage_two():
    u1, u2, t, s, y = ideal_loop(0.05, 60, dead_two=True)
    assert measure.loop_residual(u1, u2, y, 0.05) >= 2


def test_residual_sees_a_sign_error():
    u1, u2, t, s, y = ideal_loop(0.05, 60)
    assert measure.loop_residual(u1, u2, -y, 0.05) >= 2


def test_residual_scale_and_worst_in_either_order():
    # with y = 0 and x = 0.1 V, stage one steps 0.05 V and stage two steps by -u1; a wrong step of 0.0375 V is one unit
    y = np.zeros(4)
    steady = np.cumsum([0, 0.05, 0.05, 0.05])
    early = steady + np.array([0, 0.0375, 0.0375, 0.0375])
    late = steady + np.array([0, 0, 0, 0.075])
    for u1, size in ((steady, 0.0), (early, 1.0), (late, 2.0)):
        u2 = np.concatenate([[0], np.cumsum(-u1[:-1])])
        assert measure.loop_residual(u1, u2, y, 0.1) == pytest.approx(size, abs=1e-12)
    u2 = np.concatenate([[0], np.cumsum(-steady[:-1])])
    assert measure.loop_residual(steady, u2 + np.array([0, 0, 0, 0.0375 * 3]), y, 0.1) == pytest.approx(3.0)


def test_residual_rejects_unequal_lengths():
    with pytest.raises(MeasureError):
        measure.loop_residual(np.zeros(5), np.zeros(4), np.zeros(5), 0.0)


def test_decision_errors_clean_and_planted():
    u1, u2, t, s, y = ideal_loop(0.23, 100)
    assert measure.decision_errors(u1, u2, t, s, 0.02) == 0
    stuck = t.copy()
    stuck[:, 6] = 0
    planted = int(np.sum(u1 > 0.225 + 0.02))
    assert planted > 0
    assert measure.decision_errors(u1, u2, stuck, s, 0.02) == planted


def test_decision_errors_see_a_wrong_tap_in_either_direction():
    u1 = np.array([0.09, -0.09])
    # comparator 5 (75 mV) reads 0 at 90 mV, and comparator 3 (-75 mV) reads 1 at -90 mV
    t = np.array([[1, 1, 1, 1, 0, 0, 0], [1, 1, 1, 0, 0, 0, 0]])
    s = np.zeros((2, 3), int)
    u2 = np.array([-0.2, -0.2])
    assert measure.decision_errors(u1, u2, t, s, 0.01) == 2
    t[0, 4], t[1, 2] = 1, 0
    assert measure.decision_errors(u1, u2, t, s, 0.01) == 0


def test_decision_errors_see_a_wrong_stage_two_decision_either_way():
    u1 = np.array([0.0, 0.0])
    t = np.array([[1, 1, 1, 1, 0, 0, 0], [1, 1, 1, 1, 0, 0, 0]])
    u2 = np.array([0.2, -0.2])
    # s3 (75 mV) reads 0 at 200 mV, and s1 (-75 mV) reads 1 at -200 mV
    s = np.array([[1, 1, 0], [1, 0, 0]])
    assert measure.decision_errors(u1, u2, t, s, 0.02) == 2
    s = np.array([[1, 1, 1], [0, 0, 0]])
    assert measure.decision_errors(u1, u2, t, s, 0.02) == 0


def test_decision_errors_margin_forgives_near_calls():
    u1 = np.array([0.08])
    t = np.array([[1, 1, 1, 1, 0, 0, 0]])
    assert measure.decision_errors(u1, np.array([-0.2]), t, np.zeros((1, 3), int), 0.01) == 0


def test_select_errors_follow_the_pointer():
    k = np.array([3, 4, 9, 0, 5])
    pointer, first, second = 0, [], []
    for count in k:
        first.append(measure.units_for(count, pointer))
        second.append(measure.units_for(count, 0))
        pointer = (pointer + count) % 9
    first, second = np.array(first), np.array(second)
    assert measure.select_errors(k, first, second) == 0
    stuck = np.array([measure.units_for(count, 0) for count in k])
    assert measure.select_errors(k, stuck, second) == 2
    swapped = second.copy()
    swapped[1] = second[1][::-1]
    assert measure.select_errors(k, first, swapped) == 1


def test_units_for_wraps():
    assert measure.units_for(3, 7).tolist() == [1, 0, 0, 0, 0, 0, 0, 1, 1]


def test_select_errors_reject_bad_counts():
    with pytest.raises(MeasureError):
        measure.select_errors(np.array([10]), np.zeros((1, 9)), np.zeros((1, 9)))


# event nodes

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_vcd_changes_and_sampling():
    nodes = measure.read_vcd(CASES / "combiner_word_vcd.txt")
    assert set(nodes) == {"d_y1", "d_y0"}
    # d_y1 rises at 2 ns and goes unknown at 5 ns; d_y0 falls at 5 ns
    assert measure.event_values(nodes["d_y1"], [1e-9, 3e-9, 7.5e-9]).tolist() == [0, 1, 0]
    assert measure.event_values(nodes["d_y0"], [4.9e-9, 5e-9, 6e-9]).tolist() == [1, 0, 0]


def test_vcd_unknown_value_fails_when_sampled():
    nodes = measure.read_vcd(CASES / "combiner_word_vcd.txt")
    with pytest.raises(MeasureError):
        measure.event_values(nodes["d_y1"], [6e-9])


def test_vcd_before_first_value_fails():
    with pytest.raises(MeasureError):
        measure.event_values((np.array([1e-9]), np.array([1])), [0.5e-9])


def test_vcd_timescale_is_applied(tmp_path):
    text = (CASES / "combiner_word_vcd.txt").read_text().replace("1 fs", "10 ps")
    (tmp_path / "a.vcd").write_text(text)
    times, _ = measure.read_vcd(tmp_path / "a.vcd")["d_y1"]
    assert times.tolist() == pytest.approx([0.0, 2e-5, 5e-5, 7e-5])


def test_vcd_garbled_fails(tmp_path):
    text = (CASES / "combiner_word_vcd.txt").read_text()
    for broken in (text.replace("$timescale 1 fs $end", ""), text.replace("#5000000", "#5e6"), text.replace("x!", "1?"),
                   text.replace("$enddefinitions $end", "")):
        (tmp_path / "b.vcd").write_text(broken)
        with pytest.raises(MeasureError):
            measure.read_vcd(tmp_path / "b.vcd")


def test_common_mode_error_takes_the_worst_in_either_order():
    assert measure.common_mode_error([0.7, 0.62], [0.5, 0.56], 0.6) == pytest.approx(0.01)
    assert measure.common_mode_error([0.62, 0.7], [0.56, 0.5], 0.6) == pytest.approx(0.01)
    assert measure.common_mode_error([0.60, 0.55], [0.60, 0.57], 0.6) == pytest.approx(0.04)
    assert measure.common_mode_error([0.55, 0.60], [0.57, 0.60], 0.6) == pytest.approx(0.04)


def test_common_mode_error_is_half_the_sum_not_the_difference():
    # a 0.2 V differential about vcm has no common-mode error, a 0.1 V shift of one side has 50 mV
    assert measure.common_mode_error([0.7], [0.5], 0.6) == pytest.approx(0.0)
    assert measure.common_mode_error([0.7], [0.6], 0.6) == pytest.approx(0.05)


@pytest.mark.parametrize("positive, negative", [([], []), ([0.6, 0.6], [0.6]), ([0.6, np.nan], [0.6, 0.6])])
def test_common_mode_error_rejects_bad_samples(positive, negative):
    with pytest.raises(measure.MeasureError):
        measure.common_mode_error(positive, negative, 0.6)


def test_excursion_finds_the_peak_of_either_wave_inside_the_window():
    time = np.linspace(0, 10e-9, 101)
    low = 0.6 - 0.2 * np.exp(-((time - 4e-9) / 1e-9) ** 2)
    high = 0.6 + 0.1 * np.sin(2 * np.pi * time / 10e-9)
    assert measure.excursion(time, [high, low], 0, 10e-9, 0.6) == pytest.approx(0.2, rel=1e-3)
    assert measure.excursion(time, [low, high], 0, 10e-9, 0.6) == pytest.approx(0.2, rel=1e-3)
    # outside the window the dip is not counted, and a 0.6 V reference is not taken as zero
    assert measure.excursion(time, [low], 7e-9, 10e-9, 0.6) < 0.01
    assert measure.excursion(time, [high], 0, 10e-9, 0.6) == pytest.approx(0.1, rel=1e-2)


@pytest.mark.parametrize("waves, start, stop", [([], 0, 1e-9), ([np.full(11, 0.6)], 0, 2e-9),
                                                 ([np.full(11, 0.6)], 0.31e-9, 0.39e-9)])
def test_excursion_rejects_bad_windows(waves, start, stop):
    with pytest.raises(measure.MeasureError):
        measure.excursion(np.linspace(0, 1e-9, 11), waves, start, stop, 0.6)
