"""Datasheet curves, read from the run folders of their benches.

Usage, from the project's root: python3 -m lbm_measure.datasheet BENCH [FOLDER]
FOLDER defaults to $SIGNOFF_DIR, the run folder of the deck.
"""

import sys
from pathlib import Path

import numpy as np

from .figures import compression_point, worst
from .post import (
    BAND,
    COMPRESSION_DBM,
    LO_GN,
    LO_GP,
    LOAD_OHMS,
    compression_tones,
    conversion_gain,
    dispatch,
    gate_balance,
    report,
    tag,
)
from .tones import MeasureError, dbm_from_peak, gain_db, imbalance, read_table

SWEEP_FREQUENCIES = tuple(2.30e9 + 50e6 * step for step in range(7))
LO_LEVELS_DBM = (-10, -8, -6, -4, -2, 0)
RF_FREQUENCY = 2.45e9
BAND_EDGES = (BAND[0], BAND[-1])
PORTS = ("rf", "lo")


def in_band(frequencies):
    slack = 1e3
    return (frequencies >= BAND_EDGES[0] - slack) & (frequencies <= BAND_EDGES[1] + slack)


def level_tag(dbm):
    return f"m{-dbm:g}"


def band_gains(folder):
    """Conversion gain at each RF frequency of the sweep, LO 20 MHz below."""
    folder = Path(folder)
    frequencies = np.array(SWEEP_FREQUENCIES)
    gains = np.array([conversion_gain(folder / f"gain_band_{tag(frequency)}.txt", frequency) for frequency in frequencies])
    return frequencies, gains


def lo_power_gains(folder):
    """Conversion gain at 2.45 GHz at each LO available power."""
    folder = Path(folder)
    levels = np.array(LO_LEVELS_DBM, dtype=float)
    gains = np.array([conversion_gain(folder / f"lo_power_{level_tag(level)}.txt", RF_FREQUENCY) for level in LO_LEVELS_DBM])
    return levels, gains


def compression_curve(folder):
    """Input levels, gains and IF output levels of the compression bench, with its 1 dB point.

    Every step of the bench must be there, so a run cut short is refused
    rather than read as a shorter sweep. The IF output is the power of the
    differential IF tone into the differential load, in dBm.
    """
    levels = np.array(COMPRESSION_DBM, dtype=float)
    tones = compression_tones(Path(folder))
    gains = np.array([gain_db(output, rf) for rf, output in tones])
    outputs = np.array([dbm_from_peak(abs(output), LOAD_OHMS) for _, output in tones])
    point = compression_point(levels, gains)
    return levels, gains, outputs, point


def lo_balance_curve(folder):
    """Amplitude (dB) and phase (deg) imbalance at the quad gates, small-signal and at -5 dBm.

    Returns two dicts of arrays, "ac" over the .ac points and "tran" at the
    three transient frequencies, each with frequency, amplitude and phase.
    """
    (frequencies, amplitudes, phases), transients = gate_balance(Path(folder), LO_GP, LO_GN)
    ac = {"frequency": frequencies, "amplitude": np.array(amplitudes), "phase": np.array(phases)}
    pairs = [imbalance(positive, negative) for positive, negative, _ in transients]
    tran = {
        "frequency": np.array(BAND),
        "amplitude": np.array([pair[0] for pair in pairs]),
        "phase": np.array([pair[1] for pair in pairs]),
    }
    return ac, tran


def return_loss_db(pin, source):
    """Return loss of a port fed from a 50 ohm source, from the pin and open-circuit source phasors.

    S11 = 2 v(pin) / v(source) - 1, and the return loss is -20 log10 |S11|.
    """
    source = np.asarray(source)
    if np.any(source == 0):
        raise MeasureError("source phasor is zero")
    reflection = np.abs(2.0 * np.asarray(pin) / source - 1.0)
    if np.any(reflection == 0):
        raise MeasureError("reflection is exactly zero")
    return -20.0 * np.log10(reflection)


def return_loss_curve(path):
    """Frequencies and return loss of one port, with the other port's source idle."""
    table = read_table(path, ["pin_re", "pin_im", "source_re", "source_im", "other"])
    if np.any(table["other"] != 0):
        raise MeasureError(f"{path}: the other port's source is driven too")
    pin = table["pin_re"] + 1j * table["pin_im"]
    source = table["source_re"] + 1j * table["source_im"]
    return table["frequency"], return_loss_db(pin, source)


def least_in_band(frequencies, values):
    selected = in_band(np.asarray(frequencies))
    if not np.any(selected):
        raise MeasureError("no point in 2.40 to 2.50 GHz")
    return worst(np.asarray(values)[selected], "min")


# post scripts


def gain_band(folder):
    frequencies, gains = band_gains(folder)
    for frequency, gain in zip(frequencies, gains):
        print(f"{frequency / 1e9:.2f} GHz: gain {gain:.3f} dB")
    report("gain_least_in_band_db", least_in_band(frequencies, gains))
    report("gain_least_db", worst(gains, "min"))


def lo_power(folder):
    levels, gains = lo_power_gains(folder)
    for level, gain in zip(levels, gains):
        print(f"LO {level:g} dBm: gain {gain:.3f} dB")
    report("gain_least_db", worst(gains, "min"))


def return_loss(folder):
    for port in PORTS:
        frequencies, losses = return_loss_curve(Path(folder) / f"return_loss_{port}.txt")
        report(f"{port}_return_loss_least_in_band_db", least_in_band(frequencies, losses))
        report(f"{port}_return_loss_least_db", worst(losses, "min"))


BENCHES = {
    "gain_band": gain_band,
    "lo_power": lo_power,
    "return_loss": return_loss,
}


def main(argv):
    return dispatch(argv, BENCHES, "lbm_measure.datasheet")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
