"""Figures taken from several measured points: the worst case and the 1 dB point."""

import math

from .tones import MeasureError


def worst(values, sense):
    """The value that a row with a lone limit judges.

    sense "min": the row has a lower limit, so the lowest value is the worst.
    sense "max": the row has an upper limit, so the largest magnitude is the
    worst (imbalances are printed as absolute values).
    """
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError(f"value {value} is not finite")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(abs(value) for value in values)
    raise MeasureError(f"unknown sense {sense!r}")


def compression_point(input_dbm, gain_db, drop_db=1.0):
    """Input power at which the gain has fallen drop_db below the small-signal gain.

    The small-signal gain is the gain at the lowest input power. The point is
    interpolated linearly in dB between the two steps that straddle it.
    """
    points = sorted(zip(input_dbm, gain_db))
    if len(points) < 2:
        raise MeasureError("at least two steps are needed")
    for power, gain in points:
        if not (math.isfinite(power) and math.isfinite(gain)):
            raise MeasureError("a step is not finite")

    target = points[0][1] - drop_db
    for (p0, g0), (p1, g1) in zip(points, points[1:]):
        if g1 <= target:
            return p0 + (target - g0) * (p1 - p0) / (g1 - g0)
    raise MeasureError(
        f"gain never falls {drop_db:g} dB below {points[0][1]:.3f} dB up to {points[-1][0]:g} dBm"
    )
