"""SNDR of a coherent tone in a modulator's output record."""

import numpy as np


class SpectrumError(ValueError):
    pass


# periodic windows, and the bins on each side of a coherent tone that their main lobe fills exactly
WINDOWS = {
    "hann": ([0.5, 0.5], 1),
    "blackman-harris": ([0.35875, 0.48829, 0.14128, 0.01168], 3),
}


def window(name, count):
    if name not in WINDOWS:
        raise SpectrumError(f"unknown window {name!r}; one of {', '.join(WINDOWS)}")
    coefficients, _ = WINDOWS[name]
    phase = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** order * weight * np.cos(order * phase) for order, weight in enumerate(coefficients))


def lobe(name):
    if name not in WINDOWS:
        raise SpectrumError(f"unknown window {name!r}; one of {', '.join(WINDOWS)}")
    return WINDOWS[name][1]


def checked(record):
    record = np.asarray(record, float)
    if record.ndim != 1 or record.size < 64:
        raise SpectrumError(f"a record of {record.size} values; at least 64 in one dimension are needed")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("a record value is not finite")
    return record


def power_spectrum(record, name="blackman-harris"):
    """One-sided power per bin, scaled so that the bins of a tone sum to its mean square and those of white noise
    to its variance."""
    record = checked(record)
    weights = window(name, record.size)
    spectrum = np.abs(np.fft.rfft(record * weights)) ** 2 / (record.size * np.sum(weights ** 2))
    spectrum[1:] *= 2
    if record.size % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def band_edge(count, osr):
    """The last bin at or below fs / (2 OSR)."""
    if osr < 1 or count // (2 * osr) < 1:
        raise SpectrumError(f"no band at OSR {osr} in {count} values")
    return int(count // (2 * osr))


def analyse(record, tone_bin, osr, name="blackman-harris"):
    """Tone power, in-band noise and distortion power, and SNDR of a tone in bin tone_bin.

    The band runs from DC to fs / (2 OSR). The bins of DC and of the tone, each its window's main lobe, are left out
    of the noise and not replaced. Harmonics that fall in band count as noise.
    """
    record = checked(record)
    spectrum = power_spectrum(record, name)
    half, edge = lobe(name), band_edge(record.size, osr)
    if not 2 * half < tone_bin <= edge - half:
        raise SpectrumError(f"tone bin {tone_bin} does not lie clear of DC and inside the band (bins 0 to {edge})")
    if np.gcd(int(tone_bin), record.size) != 1:
        raise SpectrumError(f"tone bin {tone_bin} shares a factor with the record length {record.size}")
    tone = slice(tone_bin - half, tone_bin + half + 1)
    noise = np.zeros(spectrum.size, bool)
    noise[half + 1:edge + 1] = True
    noise[tone] = False
    tone_power, noise_power = float(spectrum[tone].sum()), float(spectrum[noise].sum())
    if noise_power <= 0:
        raise SpectrumError("no noise in band")
    return {"tone_power": tone_power, "noise_power": noise_power, "sndr_db": 10 * np.log10(tone_power / noise_power),
            "band_bins": int(np.count_nonzero(noise)), "edge_bin": edge}


def fit_tone(record, tone_bin):
    """Amplitude, phase (of a sine, radians) and offset of the least-squares fit at tone_bin cycles per record."""
    record = checked(record)
    phase = 2 * np.pi * tone_bin * np.arange(record.size) / record.size
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(record.size)])
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, record, rcond=None)
    return float(np.hypot(sine, cosine)), float(np.arctan2(cosine, sine)), float(offset)


def worst_loss(nominal, values):
    """The largest drop of any value below nominal (dB), and its index."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)) or not np.isfinite(nominal):
        raise SpectrumError("a worst loss needs a finite nominal and one or more finite values")
    index = int(np.argmin(values))
    return float(nominal - values[index]), index


def spread(values):
    """Minimum, median and maximum."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise SpectrumError("a spread needs one or more finite values")
    return float(values.min()), float(np.median(values)), float(values.max())
