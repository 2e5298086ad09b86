"""Post scripts of the mixer benches: read what a deck wrote, print "name = value".

Usage, from the project's root: python3 -m lbm_measure.post BENCH [FOLDER]
FOLDER defaults to $SIGNOFF_DIR, the run folder of the deck.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .figures import compression_point, worst
from .tones import (
    MeasureError,
    dbm_from_peak,
    edges,
    gain_db,
    imbalance,
    last_periods,
    mean,
    read_figures,
    read_table,
    tone,
    window,
)

IF_FREQUENCY = 20e6
# one IF period, which also holds whole periods of each RF tone on the decks' grids
IF_WINDOW = 50e-9
LO_WINDOW = 8e-9
LO_FREQUENCY = 2.43e9
BAND = (2.40e9, 2.45e9, 2.50e9)
LO_DBM = -5.0
COMPRESSION_DBM = tuple(range(-30, -5, 2))
# the mismatch benches' single frequencies, where the nominal figure is least good
CONVERSION_MISMATCH_FREQUENCY = 2.50e9
LO_MISMATCH_FREQUENCY = 2.50e9
LOAD_OHMS = 2 * 5e3

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 50.0

RF_IN = "v(rf_in)"
IF_P = "v(if_p)"
IF_N = "v(if_n)"
LO_GP = "v(xdut.xcore.lo_gp)"
LO_GN = "v(xdut.xcore.lo_gn)"
QUAD = ["v(xdut.ifx_p)", "v(xdut.ifx_n)", "v(xdut.xcore.sw_p)", "v(xdut.xcore.sw_n)"]

# drain, gate and source of each device on core nets, with vss as the bench ground and every bulk
DEVICES = {
    "xgil.xsw1": ("ifx_p", "lo_gp", "sw_p"),
    "xgil.xsw2": ("ifx_n", "lo_gn", "sw_p"),
    "xgil.xsw3": ("ifx_p", "lo_gn", "sw_n"),
    "xgil.xsw4": ("ifx_n", "lo_gp", "sw_n"),
    "xgil.xgm_p": ("sw_p", "rf_gp", "src_p"),
    "xgil.xgm_n": ("sw_n", "rf_gn", "src_n"),
    "xrf.xmcg": ("rf_p", "rf_cg", "rf_x"),
    "xrf.xmcs": ("rf_n", "rf_cs", "vss"),
    "xlo.xcg": ("lo_p", "lo_cg", "lo_x"),
    "xlo.xcs": ("lo_n", "lo_cs", "vss"),
}
PAIRS = {"vgs": (1, 2), "vgd": (1, 0), "vds": (0, 2)}

# power-down timing, from the pd edges found in the run
PD_WINDOW = 100e-9
SETTLED = 1e-6
EDGE_GUARD = 10e-9
START_SETTLED = 40e-9
WAKE = 1e-6
FINAL = 1.4e-6

# quad gate holds of the noise bench
HOLD_TOLERANCE = 5e-3
HOLD_CURRENT = 1e-6


def probe(net):
    if net.startswith("ifx_"):
        return f"v(xdut.{net})"
    return f"v(xdut.xcore.{net})"


def report(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def tag(frequency):
    return f"{round(frequency / 1e6)}"


def conversion_tones(path, frequency):
    """The RF tone at the input pin and the IF tone at the loads, over the last IF period."""
    table = read_table(path, [RF_IN, IF_P, IF_N])
    times = table["time"]
    rf = tone(times, table[RF_IN], frequency, *last_periods(times, frequency, IF_WINDOW))
    output = tone(times, table[IF_P] - table[IF_N], IF_FREQUENCY, *last_periods(times, IF_FREQUENCY, IF_WINDOW))
    return rf, output


def conversion_gain(path, frequency):
    """Gain from the RF tone at the input pin to the IF tone at the loads."""
    rf, output = conversion_tones(path, frequency)
    return gain_db(output, rf)


def band_gains(folder, name, frequencies):
    gains = []
    for frequency in frequencies:
        gains.append(conversion_gain(folder / f"{name}_{tag(frequency)}.txt", frequency))
        report("gain_db", gains[-1])
    return gains


def conversion(folder):
    report("gain_worst_db", worst(band_gains(folder, "conversion", BAND), "min"))

    # idle levels over the 2.45 GHz window
    supply = "i(vdd)"
    headroom = ["v(xdut.xcore.rf_cg)", "v(xdut.xcore.lo_cg)"]
    table = read_table(folder / "conversion_levels.txt", [supply, "v(vdd)", IF_P, IF_N] + headroom + QUAD)
    times = table["time"]
    start, stop = last_periods(times, IF_FREQUENCY, IF_WINDOW)
    report("idd_ma", -1e3 * mean(times, table[supply], start, stop))
    report("if_cm_v", mean(times, 0.5 * (table[IF_P] + table[IF_N]), start, stop))
    for name, node in zip(("rf_cg_headroom_v", "lo_cg_headroom_v"), headroom):
        report(name, mean(times, table["v(vdd)"] - table[node], start, stop))

    # quad drain to source, each of the four devices, over the window
    selected = window(times, start, stop)
    drains, sources = QUAD[:2], QUAD[2:]
    lowest = min(
        float(np.min(table[drain][selected] - table[source][selected]))
        for drain in drains
        for source in sources
    )
    report("quad_vds_min_v", lowest)

    device_voltages(folder / "conversion_devices.txt")


def conversion_mismatch(folder):
    band_gains(folder, "conversion", [CONVERSION_MISMATCH_FREQUENCY])


def device_voltages(path):
    """Largest terminal differences of the core devices, and the quad gates to vss."""
    nets = sorted({net for terminals in DEVICES.values() for net in terminals if net != "vss"})
    table = read_table(path, [probe(net) for net in nets])
    selected = window(table["time"], *last_periods(table["time"], IF_FREQUENCY, IF_WINDOW))

    def level(net):
        if net == "vss":
            return np.zeros(len(selected))
        return table[probe(net)][selected]

    largest = {}
    for device, terminals in DEVICES.items():
        for pair, (first, second) in PAIRS.items():
            value = float(np.max(np.abs(level(terminals[first]) - level(terminals[second]))))
            if value > largest.get(pair, (-1.0, ""))[0]:
                largest[pair] = (value, device)
    for pair, (value, device) in largest.items():
        print(f"largest {pair}: {device}")
        report(f"{pair}_max_v", value)
    report("device_voltage_max_v", max(value for value, _ in largest.values()))

    # not a terminal difference, so it has no row of its own
    report("quad_gate_max_v", float(max(np.max(level("lo_gp")), np.max(level("lo_gn")))))


def lo_balun(folder):
    lo_balance(folder, LO_GP, LO_GN, BAND)


def lo_balun_mismatch(folder):
    lo_balance(folder, LO_GP, LO_GN, [LO_MISMATCH_FREQUENCY])


def core_lo_balun(folder):
    lo_balance(folder, "v(xdut.lo_gp)", "v(xdut.lo_gn)", BAND)


def gate_balance(folder, gate_p, gate_n, frequencies=BAND):
    """LO balance at the quad gates, from the .ac and from the transients at -5 dBm.

    Returns the .ac frequencies with the amplitude and phase imbalance at each, and for
    each transient frequency the two gate phasors and their common mode.
    """
    names = ["lo_gp_re", "lo_gp_im", "lo_gn_re", "lo_gn_im"]
    table = read_table(folder / "lo_balun_ac.txt", names)
    positive = table["lo_gp_re"] + 1j * table["lo_gp_im"]
    negative = table["lo_gn_re"] + 1j * table["lo_gn_im"]
    pairs = [imbalance(complex(p), complex(n)) for p, n in zip(positive, negative)]
    ac = (table["frequency"], [pair[0] for pair in pairs], [pair[1] for pair in pairs])

    transients = []
    for frequency in frequencies:
        table = read_table(folder / f"lo_balun_{tag(frequency)}.txt", [gate_p, gate_n])
        start, stop = last_periods(table["time"], frequency, LO_WINDOW)
        gate_positive = tone(table["time"], table[gate_p], frequency, start, stop)
        gate_negative = tone(table["time"], table[gate_n], frequency, start, stop)
        common = tone(table["time"], 0.5 * (table[gate_p] + table[gate_n]), frequency, start, stop)
        transients.append((gate_positive, gate_negative, common))
    return ac, transients


def lo_balance(folder, gate_p, gate_n, frequencies):
    (_, amplitudes, phases), transients = gate_balance(folder, gate_p, gate_n, frequencies)
    report("ac_amplitude_imbalance_db", worst(amplitudes, "max"))
    report("ac_phase_imbalance_deg", worst(phases, "max"))

    for positive, negative, common in transients:
        amplitude, phase = imbalance(positive, negative)
        amplitudes.append(amplitude)
        phases.append(phase)
        report("tran_amplitude_imbalance_db", amplitude)
        report("tran_phase_imbalance_deg", phase)
        report("lo_diff_peak_v", abs(positive - negative))
        report("lo_cm_peak_v", abs(common))

    report("amplitude_imbalance_db", worst(amplitudes, "max"))
    report("phase_imbalance_deg", worst(phases, "max"))


def isolation(folder):
    table = read_table(folder / "isolation.txt", [IF_P, IF_N])
    times = table["time"]
    start, stop = last_periods(times, LO_FREQUENCY, LO_WINDOW)
    leak = tone(times, table[IF_P] - table[IF_N], LO_FREQUENCY, start, stop)
    report("lo_if_dbm", dbm_from_peak(abs(leak), LOAD_OHMS))
    report("lo_if_isolation_db", LO_DBM - dbm_from_peak(abs(leak), LOAD_OHMS))


def compression_file(folder, dbm):
    return folder / f"compression_m{-dbm:g}.txt"


def compression_tones(folder):
    """RF and IF tones of each step of the compression bench, which must be exactly its steps."""
    expected = {compression_file(folder, dbm).name for dbm in COMPRESSION_DBM}
    found = {path.name for path in folder.glob("compression_*.txt")}
    if found != expected:
        missing = ", ".join(sorted(expected - found)) or "none"
        extra = ", ".join(sorted(found - expected)) or "none"
        raise MeasureError(f"{folder}: the compression steps differ from the deck's (missing {missing}, extra {extra})")
    return [conversion_tones(compression_file(folder, dbm), 2.45e9) for dbm in COMPRESSION_DBM]


def compression(folder):
    gains = [gain_db(output, rf) for rf, output in compression_tones(folder)]
    for power, gain in zip(COMPRESSION_DBM, gains):
        print(f"step {power:g} dBm: gain {gain:.3f} dB")
    report("ip1db_dbm", compression_point(COMPRESSION_DBM, gains))


def pd_record(path):
    """A power-down record, with its mean supply and the times at which pd crosses half of it."""
    table = read_table(path, ["v(pd)", "v(vdd)", "i(vdd)", IF_P, IF_N])
    vdd = float(np.mean(table["v(vdd)"]))
    rising, falling = edges(table["time"], table["v(pd)"], vdd / 2)
    return table, vdd, rising, falling


def pd_level(table, vdd, start, stop, high):
    times = table["time"]
    levels = table["v(pd)"][(times >= start) & (times < stop)]
    if not len(levels):
        raise MeasureError(f"no samples of pd from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    if (high and np.min(levels) < 0.95 * vdd) or (not high and np.max(levels) > 0.05 * vdd):
        raise MeasureError(f"pd is not {'at vdd' if high else 'low'} from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")


def power_down(folder):
    # current drawn from vdd over the last window, which starts at least 1 us after pd rose
    table, vdd, rising, falling = pd_record(folder / "power_down.txt")
    if len(rising) != 1 or falling:
        raise MeasureError(f"pd must rise once and stay high, not rise {len(rising)} and fall {len(falling)} times")
    times = table["time"]
    stop = times[-1]
    start = stop - PD_WINDOW
    if start - rising[0] < SETTLED:
        raise MeasureError(f"pd is high for only {(start - rising[0]) * 1e9:.0f} ns before the current window")
    pd_level(table, vdd, start, stop, high=True)
    report("idd_ua", -1e6 * mean(times, table["i(vdd)"], start, stop))


def wake(folder):
    # awake, over the last window of the first run
    table, vdd, rising, falling = pd_record(folder / "wake_awake.txt")
    times = table["time"]
    stop = times[-1]
    start = stop - PD_WINDOW
    if rising or falling or start < START_SETTLED:
        raise MeasureError("the awake run must hold pd low and settle before its window")
    pd_level(table, vdd, start, stop, high=False)
    awake_common = mean(times, 0.5 * (table[IF_P] + table[IF_N]), start, stop)
    awake_current = -mean(times, table["i(vdd)"], start, stop)
    if awake_current <= 0:
        raise MeasureError(f"the awake mixer draws {awake_current * 1e3:.3g} mA")
    report("if_cm_awake_v", awake_common)
    report("idd_awake_ma", 1e3 * awake_current)

    # from power-down, window by window after pd falls, against the final value and the awake one
    table, vdd, rising, falling = pd_record(folder / "wake.txt")
    if rising or len(falling) != 1:
        raise MeasureError(f"pd must fall once and stay low, not fall {len(falling)} and rise {len(rising)} times")
    times = table["time"]
    released = falling[0]
    pd_level(table, vdd, times[0], released - EDGE_GUARD, high=True)
    common = 0.5 * (table[IF_P] + table[IF_N])
    current = -table["i(vdd)"]
    final = mean(times, common, released + FINAL, released + FINAL + PD_WINDOW)
    settle, level, drift = [], [], []
    start = released + WAKE - PD_WINDOW
    while start < released + FINAL + PD_WINDOW / 2:
        woken = mean(times, common, start, start + PD_WINDOW)
        settle.append(abs(woken - final))
        level.append(abs(woken - awake_common))
        drift.append(abs(mean(times, current, start, start + PD_WINDOW) / awake_current - 1))
        start += PD_WINDOW
    report("if_cm_final_v", final)
    report("wake_error_mv", 1e3 * max(settle))
    report("wake_level_error_mv", 1e3 * max(level))
    report("wake_current_error_pct", 100 * max(drift))


def noise_holds(path):
    """Check that both held states reached their hold levels, and print them."""
    names = []
    for state in ("a", "b"):
        for side in ("p", "n"):
            names += [f"hold_{state}_{side}_v", f"gate_{state}_{side}_v", f"hold_{state}_{side}_a"]
    figures = read_figures(path, names)
    for state in ("a", "b"):
        for side in ("p", "n"):
            hold = figures[f"hold_{state}_{side}_v"]
            gate = figures[f"gate_{state}_{side}_v"]
            current = figures[f"hold_{state}_{side}_a"]
            if abs(gate - hold) > HOLD_TOLERANCE:
                raise MeasureError(f"state {state}: quad gate {side} sits at {gate:.4f} V, not the {hold:.4f} V hold")
            if abs(current) < HOLD_CURRENT:
                raise MeasureError(f"state {state}: hold {side} carries {current:.3g} A, so it reaches no gate feed")
    if abs(figures["hold_a_p_v"] - figures["hold_a_n_v"]) < 10 * HOLD_TOLERANCE:
        raise MeasureError("the held states do not differ: the LO swing at the quad gates was not found")
    for state in ("a", "b"):
        for side in ("p", "n"):
            report(f"quad_gate_{state}_{side}_v", figures[f"gate_{state}_{side}_v"])


def noise(folder):
    # Each state is the mixer held at one LO extreme, an LTI circuit, with
    # .noise over the band and the output at the quad drains. The held
    # figure weights the noise of the loads as if the gain were the held
    # gain; in the switching mixer the signal gain is 2/pi of that in each
    # sideband, which at most raises the DSB factor by pi^2/8.
    noise_holds(folder / "noise_hold.txt")

    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    source = 4 * BOLTZMANN * temperature * SOURCE_OHMS
    factors = []
    for state in ("a", "b"):
        table = read_table(folder / f"noise_{state}.txt", ["inoise_spectrum"])
        density = table["inoise_spectrum"] ** 2
        held = 1 + (density - source) / (4 * BOLTZMANN * T0 * SOURCE_OHMS)
        report(f"nf_held_{state}_db", 10 * math.log10(worst(held, "max")))
        factors.append(held)
    report("nf_dsb_db", 10 * math.log10(worst(np.mean(factors, axis=0), "max") * math.pi**2 / 8))


BENCHES = {
    "conversion": conversion,
    "conversion_mismatch": conversion_mismatch,
    "lo_balun": lo_balun,
    "lo_balun_mismatch": lo_balun_mismatch,
    "core_lo_balun": core_lo_balun,
    "isolation": isolation,
    "compression": compression,
    "noise": noise,
    "power_down": power_down,
    "wake": wake,
}


def dispatch(argv, benches, program):
    """Run the post script named in argv on its run folder, as a command's exit status."""
    if len(argv) not in (2, 3) or argv[1] not in benches:
        print(f"usage: python3 -m {program} {{{','.join(benches)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        benches[argv[1]](Path(folder))
    except MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    return dispatch(argv, BENCHES, "lbm_measure.post")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
