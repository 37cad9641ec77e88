"""Figures of the whole-modulator run, taken from ngspice's binary raw file."""

import re

import numpy as np

LSB = 0.075       # FS/8 at the input, volts differential
A1 = 0.5
A2 = 0.5
SPAN = 1.2        # full-scale span, volts differential
WINDOW = 256      # averaging cycles

STAGE_ONE_THRESHOLDS = [LSB * (i - 4) for i in range(1, 8)]
STAGE_TWO_THRESHOLDS = [LSB * (j - 2) for j in range(1, 4)]
UNITS = 9


class MeasureError(ValueError):
    pass


# raw file

def read_raw(path):
    """{name: samples} of a real, binary ngspice raw file."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").split("\n")
    fields = {}
    names, reading = [], False
    for line in header:
        if reading:
            words = line.split()
            if len(words) >= 3:
                names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            reading = True
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path}: complex data, not a transient")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count") from None
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variable names for {count} variables")
    body = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if body.size != count * points:
        raise MeasureError(f"{path}: {body.size} numbers where {count} x {points} were announced")
    table = body.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


# event nodes

TIMESCALES = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path):
    """{name: (change times in seconds, values)} of the one-bit nodes of a VCD file; x and z read as -1."""
    with open(path) as handle:
        text = handle.read()
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise MeasureError(f"{path}: no timescale")
    unit = int(scale[1]) * TIMESCALES[scale[2]]
    names = dict((code, name) for code, name in re.findall(r"\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end", text))
    body = text.partition("$enddefinitions $end")[2]
    if not names or not body:
        raise MeasureError(f"{path}: no one-bit variables or no value changes")
    changes = {name: ([], []) for name in names.values()}
    now = 0.0
    for word in body.split():
        if word.startswith("#"):
            try:
                now = int(word[1:]) * unit
            except ValueError:
                raise MeasureError(f"{path}: bad time {word}") from None
        elif word[0] in "01xXzZ" and len(word) > 1:
            if word[1:] not in names:
                raise MeasureError(f"{path}: value for the undeclared code {word[1:]}")
            times, values = changes[names[word[1:]]]
            times.append(now)
            values.append(int(word[0]) if word[0] in "01" else -1)
        elif word[0] in "bBrR":
            raise MeasureError(f"{path}: vector values are not read")
        elif not word.startswith("$"):
            raise MeasureError(f"{path}: unreadable word {word}")
    return {name: (np.array(times), np.array(values)) for name, (times, values) in changes.items()}


def event_values(changes, instants):
    """Values of an event node at each instant: the last change at or before it."""
    times, values = changes
    instants = np.asarray(instants, float)
    index = np.searchsorted(times, instants, side="right") - 1
    if times.size == 0 or np.any(index < 0):
        raise MeasureError("an instant lies before the node's first value")
    picked = values[index]
    if np.any(picked < 0):
        raise MeasureError("an event node is unknown at a sampling instant")
    return picked


# waveforms

def crossings(time, wave, level, rising=True):
    """Interpolated times at which wave passes level upward (or downward)."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.size != wave.size or time.size < 2:
        raise MeasureError("a waveform needs two or more points, one per time")
    above = wave > level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - wave[edges]) / (wave[edges + 1] - wave[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def edge_starts(time, wave, vdd):
    """Where each rising edge of a clock leaves ground: its 10 % to 50 % segment extended back to 0 V.

    The strobe couples into the comparators' inputs from its first tens of millivolts, so a level crossing alone
    lies inside that coupling; the extended segment lies before it at any edge rate.
    """
    low, half = crossings(time, wave, 0.1 * vdd), crossings(time, wave, 0.5 * vdd)
    if low.size == 0:
        raise MeasureError("the clock has no rising edge")
    after = np.searchsorted(half, low)
    if after[-1] >= half.size:
        low, after = low[:-1], after[:-1]
    if low.size == 0 or np.any(np.diff(after) != 1) or np.any(half[after] - low <= 0):
        raise MeasureError("the clock's rising edges do not each pass 10 % and then 50 % of the supply")
    return low - (half[after] - low) / 4


def sample(time, wave, instants):
    time, instants = np.asarray(time, float), np.asarray(instants, float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the run")
    return np.interp(instants, time, wave)


# decisions and words

def bits(levels, vdd):
    """Logic values of sampled levels; a level between 20 % and 80 % of vdd is no decision."""
    levels = np.asarray(levels, float)
    undecided = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if undecided.any():
        raise MeasureError(f"{int(undecided.sum())} sampled logic levels lie between 20 and 80 % of the supply")
    return (levels >= 0.5 * vdd).astype(int)


def words(t, s):
    """V1, V1m, V2, Y = V1m - V2 and YLS = V1 - V1m from decisions t[:, 0..6] (t1..t7) and s[:, 0..2] (s1..s3)."""
    t, s = np.atleast_2d(t), np.atleast_2d(s)
    if t.shape[1] != 7 or s.shape[1] != 3 or t.shape[0] != s.shape[0]:
        raise MeasureError("decisions need seven stage-one and three stage-two columns, one row per cycle")
    v1 = 2 * t.sum(axis=1) - 7
    v1m = 4 * (t[:, 1] + t[:, 3] + t[:, 5]) - 6
    v2 = 2 * s.sum(axis=1) - 3
    return v1, v1m, v2, v1m - v2, v1 - v1m


def combined(y, yls):
    """Yout = Y + (1 - z^-1)^2 YLS, from the third cycle on."""
    y, yls = np.asarray(y), np.asarray(yls)
    return y[2:] + yls[2:] - 2 * yls[1:-1] + yls[:-2]


# averages

def sinc2_weights(count=WINDOW):
    """Two boxcars of count/2 convolved: a triangle of count - 1 taps, normalised to unit sum."""
    if count < 4 or count % 2:
        raise MeasureError("the sinc2 window needs an even count of four or more")
    half = count // 2
    taps = np.convolve(np.ones(half), np.ones(half))
    return taps / taps.sum()


def sinc2_average(values, count=WINDOW):
    """The sinc2-weighted average of the last count - 1 values."""
    values = np.asarray(values, float)
    taps = sinc2_weights(count)
    if values.size < taps.size:
        raise MeasureError(f"{values.size} values, fewer than the {taps.size} taps of the average")
    return float(np.dot(taps, values[-taps.size:]))


def error_pct(average_word, vin):
    """Distance of the averaged output (FS/8 units) from the input (volts differential), % of the span."""
    return abs(average_word * LSB - vin) / SPAN * 100


def gap_pct(first_word, second_word):
    """Distance between two averaged outputs (FS/8 units), % of the span."""
    return abs(first_word - second_word) * LSB / SPAN * 100


def average_power(time, sources, start, stop):
    """Mean power that the sources deliver between start and stop; each source is (volts, amperes out of it)."""
    time = np.asarray(time, float)
    if not sources:
        raise MeasureError("no source to take power from")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the power window lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    total = np.zeros(grid.size)
    for volts, amperes in sources:
        total += np.interp(grid, time, volts) * np.interp(grid, time, amperes)
    return float(np.trapezoid(total, grid) / (stop - start))


# common modes and swing

def common_mode_error(positive, negative, reference):
    """Largest distance of (positive + negative) / 2 from reference over the samples, in volts."""
    positive, negative = np.asarray(positive, float), np.asarray(negative, float)
    if positive.shape != negative.shape or positive.size == 0:
        raise MeasureError("a common mode needs equal, non-empty samples of both sides")
    if not np.all(np.isfinite(positive) & np.isfinite(negative)):
        raise MeasureError("a common-mode sample is not a number")
    return float(np.abs((positive + negative) / 2 - reference).max())


def excursion(time, waves, start, stop, reference):
    """Largest |wave - reference| of any wave at any time point from start to stop, in volts."""
    time = np.asarray(time, float)
    if not waves:
        raise MeasureError("no wave to take the swing of")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the swing window lies outside the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the swing window holds fewer than two time points")
    worst = max(float(np.abs(np.asarray(wave, float)[inside] - reference).max()) for wave in waves)
    if not np.isfinite(worst):
        raise MeasureError("a swing sample is not a number")
    return worst


# loop checks

def loop_residual(u1, u2, y, x):
    """Largest difference, in units of a * LSB, between each integrator's step and the one that the decisions call for.

    u1[n], u2[n] are the integrator outputs at strobe n (volts differential), y[n] the word decided there and x the input
    in volts differential.
    """
    u1, u2, y = (np.asarray(value, float) for value in (u1, u2, y))
    if not u1.size == u2.size == y.size or u1.size < 2:
        raise MeasureError("loop_residual needs two or more strobes, with u1, u2 and y of one length")
    wanted1 = A1 * (x - LSB * y[:-1])
    wanted2 = A2 * (LSB * y[:-1] - u1[:-1] / A1)
    first = (np.diff(u1) - wanted1) / (A1 * LSB)
    second = (np.diff(u2) - wanted2) / (A2 * LSB)
    return float(max(np.abs(first).max(), np.abs(second).max()))


def decision_errors(u1, u2, t, s, margin):
    """Count of latched decisions that contradict the sampled integrator output by more than margin volts."""
    u1, u2 = np.asarray(u1, float), np.asarray(u2, float)
    t, s = np.atleast_2d(t), np.atleast_2d(s)
    if t.shape != (u1.size, 7) or s.shape != (u2.size, 3):
        raise MeasureError("decisions need one row per strobe, seven for stage one and three for stage two")
    wrong = 0
    for values, decided, thresholds in ((u1, t, STAGE_ONE_THRESHOLDS), (u2, s, STAGE_TWO_THRESHOLDS)):
        for column, threshold in enumerate(thresholds):
            wrong += int(np.sum((values > threshold + margin) & (decided[:, column] == 0)))
            wrong += int(np.sum((values < threshold - margin) & (decided[:, column] == 1)))
    return wrong


def units_for(k, pointer):
    """The nine-unit selection of k units starting at pointer, mod 9."""
    return np.array([int((unit - pointer) % UNITS < k) for unit in range(UNITS)])


def select_errors(k, stage_one, stage_two):
    """Cycles whose selections break the rules: DWA from pointer 0 for stage one, thermometer for stage two.

    k[n] is the unit count decided at strobe n and stage_one[n], stage_two[n] the nine selections used after it.
    """
    k = np.asarray(k, int)
    stage_one, stage_two = np.atleast_2d(stage_one), np.atleast_2d(stage_two)
    if stage_one.shape != (k.size, UNITS) or stage_two.shape != (k.size, UNITS):
        raise MeasureError("selections need nine columns and one row per cycle")
    if k.min() < 0 or k.max() > UNITS:
        raise MeasureError("k lies outside 0 to 9")
    wrong, pointer = 0, 0
    for count, first, second in zip(k, stage_one, stage_two):
        wrong += int(np.any(first != units_for(count, pointer)) or np.any(second != units_for(count, 0)))
        pointer = (pointer + count) % UNITS
    return wrong
