import numpy as np
import pytest

from tacit_mash import spectrum
from tacit_mash.model import ModelError, read_record
from tacit_mash.spectrum import SpectrumError

COUNT = 2 ** 18
OSR = 4
TONE = 4099
AMPLITUDE = 1.0
SIGMA = 1e-3


def tone(amplitude=AMPLITUDE, bin_=TONE, count=COUNT, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(count) / count + phase)


def noise(sigma=SIGMA, count=COUNT, seed=1):
    return sigma * np.random.default_rng(seed).standard_normal(count)


def expected_sndr(figures, amplitude=AMPLITUDE, sigma=SIGMA, count=COUNT):
    return 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * figures["band_bins"] / (count / 2)))


# a known tone over a known noise floor

@pytest.mark.parametrize("name", ["hann", "blackman-harris"])
def test_tone_over_white_noise(name):
    figures = spectrum.analyse(tone() + noise(), TONE, OSR, name)
    assert figures["sndr_db"] == pytest.approx(expected_sndr(figures), abs=0.2)
    assert 10 * np.log10(figures["tone_power"] / (AMPLITUDE ** 2 / 2)) == pytest.approx(0, abs=0.01)


def test_twice_the_amplitude_is_six_db():
    floor = noise()
    single = spectrum.analyse(tone() + floor, TONE, OSR)
    double = spectrum.analyse(tone(2 * AMPLITUDE) + floor, TONE, OSR)
    assert double["sndr_db"] - single["sndr_db"] == pytest.approx(20 * np.log10(2), abs=0.01)
    assert double["tone_power"] == pytest.approx(4 * AMPLITUDE ** 2 / 2, rel=1e-3)


def test_fit_tone():
    amplitude, phase, offset = spectrum.fit_tone(tone(0.25, phase=0.7) + 0.1 + noise(), TONE)
    assert amplitude == pytest.approx(0.25, rel=1e-3)
    assert phase == pytest.approx(0.7, abs=1e-2)
    assert offset == pytest.approx(0.1, abs=1e-4)


# band edge

def test_band_edge_bins():
    assert spectrum.band_edge(16384, 16) == 512
    assert spectrum.band_edge(16384, 32) == 256


def test_band_holds_its_share_of_white_noise():
    floor = noise(count=COUNT) + tone(1e-9)
    for osr in (4, 8, 16):
        figures = spectrum.analyse(floor, 101, osr)
        assert figures["noise_power"] / SIGMA ** 2 == pytest.approx(1 / osr, rel=0.05)


def test_spur_counts_only_inside_the_band():
    edge = spectrum.band_edge(COUNT, OSR)
    base = spectrum.analyse(tone() + noise(), TONE, OSR)["noise_power"]
    inside = spectrum.analyse(tone() + noise() + tone(0.01, edge - 9), TONE, OSR)["noise_power"]
    outside = spectrum.analyse(tone() + noise() + tone(0.01, edge + 9), TONE, OSR)["noise_power"]
    assert inside - base == pytest.approx(0.01 ** 2 / 2, rel=0.01)
    assert outside == pytest.approx(base, rel=1e-3)


# what must fail

@pytest.mark.parametrize("record", [[], [np.nan] * 1024, [0.0] * 10, np.zeros((32, 32))])
def test_bad_records_fail(record):
    with pytest.raises(SpectrumError):
        spectrum.analyse(record, 11, 4)


@pytest.mark.parametrize("bin_", [2, COUNT // (2 * OSR) - 1, COUNT // (2 * OSR) + 2, 4096])
def test_tone_outside_the_band_or_not_coherent_fails(bin_):
    with pytest.raises(SpectrumError):
        spectrum.analyse(tone(bin_=bin_) + noise(), bin_, OSR)


def test_unknown_window_fails():
    with pytest.raises(SpectrumError):
        spectrum.analyse(tone() + noise(), TONE, OSR, "kaiser")


def test_silent_band_fails():
    with pytest.raises(SpectrumError):
        spectrum.analyse(np.zeros(4096), 11, 4)


# worst and spread

def test_worst_loss_in_either_order():
    assert spectrum.worst_loss(60.0, [59.0, 56.5, 58.0]) == (3.5, 1)
    assert spectrum.worst_loss(60.0, [58.0, 56.5, 59.0]) == (3.5, 1)
    assert spectrum.worst_loss(60.0, [56.5, 59.0, 58.0]) == (3.5, 0)
    assert spectrum.worst_loss(60.0, [61.0, 60.5]) == (-0.5, 1)


def test_spread():
    assert spectrum.spread([3.0, 1.0, 2.0]) == (1.0, 2.0, 3.0)
    with pytest.raises(SpectrumError):
        spectrum.spread([])
    with pytest.raises(SpectrumError):
        spectrum.worst_loss(60.0, [np.nan])


# model records

GOOD = ["# cycle x t7..t1 s3..s1 y u1 u2",
        "0 0.000000000e+00 0000111 001 0 0.000000000e+00 0.000000000e+00",
        "1 1.460539124e-02 0001111 001 -3 3.744610403e-02 -3.739685721e-02",
        "# end 2"]


def write(tmp_path, lines):
    path = tmp_path / "record.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_record_reads(tmp_path):
    record = read_record(write(tmp_path, GOOD))
    assert record["y"].tolist() == [0, -3]
    assert record["t"][1].tolist() == [1, 1, 1, 1, 0, 0, 0]
    assert record["s"][0].tolist() == [1, 0, 0]
    assert record["u1"][1] == pytest.approx(3.744610403e-02)


@pytest.mark.parametrize("lines", [
    [],
    GOOD[:1],
    GOOD[:-1],
    GOOD[:2] + ["# end 2"],
    [GOOD[0], GOOD[1], GOOD[2].replace("-3", "x"), GOOD[3]],
    [GOOD[0], GOOD[1], GOOD[2].replace("0001111", "0001x11"), GOOD[3]],
    [GOOD[0], GOOD[1], GOOD[2].replace("3.744610403e-02", "nan"), GOOD[3]],
    [GOOD[0], GOOD[2].replace("1 ", "0 ", 1), GOOD[1], GOOD[3]],
])
def test_bad_record_fails(tmp_path, lines):
    with pytest.raises(ModelError):
        read_record(write(tmp_path, lines))


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        read_record(tmp_path / "none.txt")
