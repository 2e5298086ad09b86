"""Writes the wake records of tests/cases: python3 tests/cases/wake_records.py [FOLDER]

Each record is a folder with the two files that the wake bench writes, on a 5 ns grid with
no LO ripple: wake_awake.txt, 140 ns with pd low, and wake.txt, which starts powered down
and where pd crosses half supply at 19.5 ns.
"""

import math
import sys
from pathlib import Path

import numpy as np

STEP = 5e-9
VDD = 1.8
FALL = 19.5e-9
AWAKE_COMMON = 0.62
AWAKE_CURRENT = 15e-3
ASLEEP_CURRENT = 4e-6
WAKE_TAU = 150e-9

RECORDS = {
    # back to its awake levels within a few wake time constants
    "wake_woken": (AWAKE_COMMON, AWAKE_CURRENT),
    # pd released, but the IF common mode and the current stay where power-down left them
    "wake_dead": (0.0, ASLEEP_CURRENT),
    # the IF common mode comes back, the supply current only to half
    "wake_half_current": (AWAKE_COMMON, AWAKE_CURRENT / 2),
}


def write(path, times, pd, common, current):
    differential = 0.05 * np.cos(2 * math.pi * 20e6 * times)
    columns = [times, pd, np.full_like(times, VDD), -current, common + differential / 2, common - differential / 2]
    with open(path, "w") as handle:
        handle.write("time v(pd) v(vdd) i(vdd) v(if_p) v(if_n)\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.9e")


def main(folder):
    awake = np.arange(0.0, 140e-9 + STEP / 2, STEP)
    times = np.arange(0.0, 1.52e-6 + STEP / 2, STEP)
    pd = VDD * np.clip((FALL - times) / 1e-9 + 0.5, 0, 1)
    approach = 1 - np.exp(-np.clip(times - FALL, 0, None) / WAKE_TAU)
    for name, (woken_common, woken_current) in RECORDS.items():
        record = Path(folder) / name
        record.mkdir(parents=True, exist_ok=True)
        write(record / "wake_awake.txt", awake, np.zeros_like(awake), np.full_like(awake, AWAKE_COMMON),
              np.full_like(awake, AWAKE_CURRENT))
        write(record / "wake.txt", times, pd, woken_common * approach,
              ASLEEP_CURRENT + (woken_current - ASLEEP_CURRENT) * approach)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
