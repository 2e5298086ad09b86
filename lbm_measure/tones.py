"""Coherent DFT of single tones in ngspice transient data."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the requested column names and by
    the name of the first column, the scale ("time" or "frequency").
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = lines[0].split()
    if not header or header[0] not in ("time", "frequency"):
        raise MeasureError(f"{path}: no vector names in the first line")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {header[0]: data[:, 0]}
    for name in names:
        table[name] = data[:, header.index(name)]
    return table


def read_figures(path, names):
    """Read "name = number" lines, as a deck echoes them, into a dict of floats."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    figures = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, sign, value = line.partition("=")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a name = number line") from None
        if not sign or not math.isfinite(figures[name.strip()]):
            raise MeasureError(f"{path}:{number}: not a name = number line")
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no figure {', '.join(missing)}")
    return figures


def window(times, start, stop):
    """Indices of the uniform samples in [start, stop)."""
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    step = times[1] - times[0]
    steps = np.diff(times)
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise MeasureError("samples are not uniform; linearize before writing")

    slack = 1e-3 * step
    selected = np.nonzero((times >= start - slack) & (times < stop - slack))[0]
    expected = round((stop - start) / step)
    if len(selected) != expected:
        raise MeasureError(
            f"window {start:g} to {stop:g} s holds {len(selected)} samples, expected {expected}"
        )
    return selected


def tone(times, values, frequency, start, stop):
    """Complex peak amplitude of the tone at frequency, over [start, stop).

    The window must hold a whole number of the tone's periods, so the DFT bin
    falls exactly on the tone and no leakage window is needed. A value
    A cos(2 pi f t + phi) returns A exp(j phi).
    """
    cycles = frequency * (stop - start)
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
        raise MeasureError(
            f"window of {stop - start:g} s holds {cycles:.6f} periods of {frequency:g} Hz"
        )
    selected = window(times, start, stop)
    t = times[selected]
    phasor = np.exp(-2j * math.pi * frequency * t)
    return 2.0 * np.mean(values[selected] * phasor)


def last_periods(times, frequency, length):
    """The last window of at most length that holds whole periods of frequency and whole samples.

    The window ends at the last sample, as (start, stop). Decks step at an exact fraction of the
    period, so every count of periods fits; a 10 ps grid fits only some counts.
    """
    step = times[1] - times[0]
    stop = float(times[-1])
    samples_per_period = 1.0 / (frequency * step)
    for periods in range(int(math.floor(frequency * length * (1 + 1e-9))), 0, -1):
        samples = periods * samples_per_period
        if abs(samples - round(samples)) <= 1e-6 * samples:
            return stop - round(samples) * step, stop
    raise MeasureError(f"no whole number of {frequency:g} Hz periods within {length:g} s fits the {step:g} s grid")


def mean(times, values, start, stop):
    """Average of values over the uniform samples in [start, stop)."""
    return float(np.mean(values[window(times, start, stop)]))


def edges(times, values, level):
    """Times at which values cross level, as (rising, falling), interpolated linearly."""
    above = values > level
    rising, falling = [], []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1 = times[index], times[index + 1]
        v0, v1 = values[index], values[index + 1]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        (rising if v1 > v0 else falling).append(float(when))
    return rising, falling


def gain_db(output, source):
    """20 log10 of |output| over |source|, for two complex amplitudes."""
    if abs(source) == 0:
        raise MeasureError("reference amplitude is zero")
    if abs(output) == 0:
        raise MeasureError("output amplitude is zero")
    return 20.0 * math.log10(abs(output) / abs(source))


def imbalance(positive, negative):
    """Amplitude (dB) and phase (degrees) error of a nominally antiphase pair.

    Both are returned as absolute values: the amplitude error is
    |20 log10(|p| / |n|)| and the phase error is the distance of the phase
    difference from 180 degrees.
    """
    amplitude = abs(gain_db(positive, negative))
    difference = math.degrees(np.angle(positive / negative))
    phase = 180.0 - abs(difference)
    return amplitude, abs(phase)


def dbm_from_peak(peak, resistance):
    """Power in dBm that a sine of peak volts delivers into resistance ohms."""
    if peak <= 0:
        raise MeasureError("power of a zero amplitude")
    return 10.0 * math.log10(peak * peak / (2.0 * resistance) / 1e-3)


def peak_from_dbm(dbm, resistance):
    """Peak volts of a sine that delivers dbm into resistance ohms."""
    return math.sqrt(2.0 * resistance * 1e-3 * 10.0 ** (dbm / 10.0))
