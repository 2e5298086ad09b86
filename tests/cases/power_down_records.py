"""Writes the power-down records of tests/cases: python3 tests/cases/power_down_records.py [FOLDER]

Each record is a power_down bench output on a 5 ns grid, with no LO ripple. pd crosses half
supply at 150.5 ns and 1280.5 ns, as the deck drives it.
"""

import math
import sys
from pathlib import Path

import numpy as np

STEP = 5e-9
STOP = 2.79e-6
RISE = 150.5e-9
FALL = 1280.5e-9
VDD = 1.8
AWAKE_COMMON = 0.62
AWAKE_CURRENT = 15e-3
ASLEEP_CURRENT = 4e-6
WAKE_TAU = 150e-9

RECORDS = {
    # back to its levels within a few wake time constants
    "power_down_woken.txt": (AWAKE_COMMON, AWAKE_CURRENT),
    # pd released, but the IF common mode and the current stay where power-down left them
    "power_down_dead.txt": (0.0, ASLEEP_CURRENT),
    # the IF common mode comes back, the supply current only to half
    "power_down_half_current.txt": (AWAKE_COMMON, AWAKE_CURRENT / 2),
}


def record(woken_common, woken_current):
    times = np.arange(0.0, STOP + STEP / 2, STEP)
    pd = VDD * np.clip((times - RISE) / 1e-9 + 0.5, 0, 1) * np.clip((FALL - times) / 1e-9 + 0.5, 0, 1)
    asleep = (times > RISE) & (times < FALL)
    after = times >= FALL
    approach = 1 - np.exp(-np.clip(times - FALL, 0, None) / WAKE_TAU)
    discharge = np.exp(-np.clip(times - RISE, 0, None) / 50e-9)

    common = np.full_like(times, AWAKE_COMMON)
    common[asleep] = AWAKE_COMMON * discharge[asleep]
    common[after] = woken_common + (common[asleep][-1] - woken_common) * (1 - approach[after])

    current = np.full_like(times, AWAKE_CURRENT)
    current[asleep] = ASLEEP_CURRENT + 1e-3 * discharge[asleep]
    current[after] = woken_current + (ASLEEP_CURRENT - woken_current) * (1 - approach[after])
    return times, pd, common, current


def write(path, times, pd, common, current):
    differential = 0.05 * np.cos(2 * math.pi * 20e6 * times)
    columns = [times, pd, np.full_like(times, VDD), -current, common + differential / 2, common - differential / 2]
    with open(path, "w") as handle:
        handle.write("time v(pd) v(vdd) i(vdd) v(if_p) v(if_n)\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.9e")


def main(folder):
    for name, (woken_common, woken_current) in RECORDS.items():
        write(Path(folder) / name, *record(woken_common, woken_current))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
