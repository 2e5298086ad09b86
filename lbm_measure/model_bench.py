"""The model bench: the model's parameters from the transistors, and its gain against theirs at held-out conditions.

Run by signoff as a command bench, from the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER and SIGNOFF_NETLIST set: python3 -m lbm_measure.model_bench
"""

import cmath
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import model
from .figures import worst
from .post import IF_FREQUENCY, IF_N, IF_P, LO_GN, LO_GP, RF_IN, report
from .tones import MeasureError, gain_db, last_periods, peak_from_dbm, read_table, tone

ROOT = Path(__file__).resolve().parent.parent
AC_DECK = "model_blocks.sp"
TRAN_DECKS = {"parameter": "model_tran.sp", "comparison": "model_compare.sp"}
TRAN_OUTPUT = "model_tran.txt"

SOURCE_OHMS = 50.0
NOMINAL_RF_DBM = -30.0

# every run settles this long, then is measured over its last IF period
SETTLE = 20e-9
IF_PERIOD = 1.0 / IF_FREQUENCY
# a coarser step moves the conversion gain by hundredths of a dB
STEPS_PER_RF_PERIOD = 30

# ngspice gets this long for each deck, far above the few minutes a deck takes
DECK_TIMEOUT = 3600

IFX_P, IFX_N = "v(xdut.ifx_p)", "v(xdut.ifx_n)"
RF_GP, RF_GN = "v(xdut.xcore.rf_gp)", "v(xdut.xcore.rf_gn)"
PROBES = {
    "parameter": [RF_IN, IF_P, IF_N, IFX_P, IFX_N, RF_GP, RF_GN, LO_GP, LO_GN],
    "comparison": [RF_IN, IF_P, IF_N, LO_GP, LO_GN],
}

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")


@dataclass(frozen=True)
class Run:
    """One transient: its role, its RF source and its LO source, which sits one IF below."""

    name: str
    kind: str
    rf_frequency: float
    rf_dbm: float
    lo_dbm: float

    @property
    def lo_frequency(self):
        return self.rf_frequency - IF_FREQUENCY

    @property
    def conditions(self):
        return (self.rf_frequency, self.rf_dbm, self.lo_dbm)

    def describe(self):
        return (f"RF {self.rf_dbm:g} dBm at {self.rf_frequency / 1e9:.2f} GHz, "
                f"LO {self.lo_dbm:g} dBm at {self.lo_frequency / 1e9:.2f} GHz")


# The fits run at 2.44 GHz rather than the band's centre, because 2.45 GHz with its LO at
# 2.43 GHz needs a 100 ns window on the decks' 12.5 ps grid, where 2.44 GHz and 2.42 GHz fit one IF period.
FIT_FREQUENCY = 2.44e9
RUNS = (
    Run("small", "parameter", FIT_FREQUENCY, -40.0, -5.0),
    Run("weak_lo", "parameter", FIT_FREQUENCY, -40.0, -11.0),
    Run("rf12", "parameter", FIT_FREQUENCY, -12.0, -5.0),
    Run("rf6", "parameter", FIT_FREQUENCY, -6.0, -5.0),
    Run("low_edge", "comparison", 2.40e9, -30.0, -8.0),
    Run("high_edge", "comparison", 2.50e9, -9.0, -5.0),
)


def check_runs(runs):
    """Refuse a table whose comparisons are not held out from every parameter run.

    A comparison must sit at an RF frequency where no parameter run was taken, use an RF
    level or a LO level that no parameter run uses, and keep its LO level within the fitted
    ones, because V_lo is interpolated between them and never extrapolated.
    """
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise MeasureError("two runs share a name")
    unknown = [run.name for run in runs if run.kind not in TRAN_DECKS]
    if unknown:
        raise MeasureError(f"runs of no known kind: {', '.join(unknown)}")
    fitted = [run for run in runs if run.kind == "parameter"]
    compared = [run for run in runs if run.kind == "comparison"]
    if not fitted or not compared:
        raise MeasureError("the table needs parameter runs and comparisons")

    lo_levels = [run.lo_dbm for run in fitted]
    for run in compared:
        same = [other.name for other in fitted if other.conditions == run.conditions]
        if same:
            raise MeasureError(f"comparison {run.name} repeats parameter run {same[0]}")
        if any(other.rf_frequency == run.rf_frequency for other in fitted):
            raise MeasureError(f"comparison {run.name} is at the RF frequency of a parameter run")
        if (any(other.rf_dbm == run.rf_dbm for other in fitted)
                and any(other.lo_dbm == run.lo_dbm for other in fitted)):
            raise MeasureError(f"comparison {run.name} uses only RF and LO levels of the parameter runs")
        if not min(lo_levels) <= run.lo_dbm <= max(lo_levels):
            raise MeasureError(f"comparison {run.name} has its LO outside the fitted levels")
    return fitted, compared


def find_run(runs, name):
    for run in runs:
        if run.name == name:
            return run
    raise MeasureError(f"no run {name} in the table")


# decks on signoff's netlist

def supplied_cells(netlist):
    cells = set()
    for line in Path(netlist).read_text().splitlines():
        match = SUBCKT.match(line)
        if match:
            cells.add(match.group(1).lower())
    if not cells:
        raise MeasureError(f"{netlist}: no subcircuit")
    return cells


def inline(path, cells, seen):
    """The deck's text with its includes inlined, except those of cells that signoff supplies."""
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1)).resolve()
        if target.stem.lower() in cells:
            continue
        if target in seen:
            raise MeasureError(f"{path}: {target} is included twice")
        if not target.is_file():
            raise MeasureError(f"{path}: no file {target}")
        seen.add(target)
        lines.extend(inline(target, cells, seen))
    return lines


def set_params(lines, values, source):
    """The deck's lines with its one .param line giving values, which must name the same parameters."""
    found = [index for index, line in enumerate(lines) if PARAM.match(line)]
    if len(found) != 1:
        raise MeasureError(f"{source}: {len(found)} .param lines, expected one")
    index = found[0]
    names = [name for name, _ in ASSIGNMENT.findall(PARAM.match(lines[index]).group(1))]
    if sorted(names) != sorted(values):
        raise MeasureError(f"{source}: the .param line sets {', '.join(names)}, "
                           f"not {', '.join(sorted(values))}")
    line = ".param " + " ".join(f"{name} = {values[name]!r}" for name in names)
    return lines[:index] + [line] + lines[index + 1:]


def compose(deck, header, netlist, cells, values=None):
    """A runnable deck: the title line, signoff's header and netlist, then the rest inlined.

    With values, the deck's .param line is rewritten to give them.
    """
    title, *body = inline(deck, cells, set())
    if values is not None:
        body = set_params(body, values, deck)
    return "\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n"


def run_values(run):
    return {"rf_dbm": run.rf_dbm, "rf_freq": run.rf_frequency, "rf_ac": 0,
            "lo_dbm": run.lo_dbm, "lo_freq": run.lo_frequency, "lo_ac": 0}


def simulate(deck, folder):
    log = folder / f"{deck.stem}.log"
    with open(log, "w") as handle:
        try:
            result = subprocess.run(
                ["ngspice", "-b", deck.name],
                cwd=folder,
                stdout=handle,
                stderr=subprocess.STDOUT,
                timeout=DECK_TIMEOUT,
            )
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MeasureError(f"ngspice on {deck.name}: {error}") from error
    text = log.read_text()
    if result.returncode != 0:
        raise MeasureError(f"ngspice on {deck.name} exited with {result.returncode}, see {log}")
    for pattern in ("error", "singular matrix", "timestep too small", "no such vector", "not found"):
        if re.search(pattern, text, re.IGNORECASE):
            raise MeasureError(f"ngspice on {deck.name}: '{pattern}' in {log}")


def simulate_run(run, folder, header, netlist, cells):
    """One transient of the table, written to model_tran_NAME.txt."""
    deck = folder / f"model_tran_{run.name}.sp"
    deck.write_text(compose(ROOT / "benches" / TRAN_DECKS[run.kind], header, netlist, cells,
                            run_values(run)))
    output = folder / TRAN_OUTPUT
    output.unlink(missing_ok=True)
    simulate(deck, folder)
    if not output.is_file():
        raise MeasureError(f"ngspice on {deck.name} wrote no {TRAN_OUTPUT}")
    output.replace(folder / f"model_tran_{run.name}.txt")


# small-signal parameters

def phasors(path, names):
    """Complex values at each .ac point, from the NAME_re and NAME_im columns."""
    table = read_table(path, [f"{name}_{part}" for name in names for part in ("re", "im")])
    values = {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in names}
    return table["frequency"], values


def rf_balun(folder, frequency):
    """G_rf, the RF balun's imbalance and the pin's share of the source, from the .ac at frequency."""
    frequencies, values = phasors(folder / "model_rf_ac.txt", ["src", "pin", "gp", "gn"])
    index = int(abs(frequencies - frequency).argmin())
    if abs(frequencies[index] - frequency) > 1e3:
        raise MeasureError(f"the RF .ac has no point at {frequency / 1e9:g} GHz")
    source, pin, positive, negative = (values[name][index] for name in ("src", "pin", "gp", "gn"))
    if abs(pin) == 0 or abs(positive) == 0 or abs(source) == 0:
        raise MeasureError("the RF .ac reads zero at the pin, the source or rf_gp")
    ratio = -negative / positive
    return {
        "g_rf": 2.0 * abs(positive / pin),
        "rf_amp_error": abs(ratio) - 1.0,
        "rf_phase_error_deg": math.degrees(cmath.phase(ratio)),
        "rf_pin_ratio": abs(pin / source),
    }


def buffer_gain(folder):
    """G_buf, quad drains to loads at 20 MHz, differential."""
    frequencies, values = phasors(folder / "model_buffer_ac.txt", ["drive", "load"])
    index = int(abs(frequencies - IF_FREQUENCY).argmin())
    if abs(frequencies[index] - IF_FREQUENCY) > 1:
        raise MeasureError("the buffer .ac has no point at 20 MHz")
    drive, output = values["drive"][index], values["load"][index]
    if abs(drive) == 0:
        raise MeasureError("the buffer .ac reads no drive at the quad drains")
    gain = abs(output / drive)
    # A test current on a net that does not exist leaves the loads silent.
    if not 0.3 < gain < 1.2:
        raise MeasureError(f"buffer gain {gain:.4g} is not that of a source follower; is the drive on the quad drains?")
    return gain


# transient tones

def run_window(times, run):
    """The last IF period of a run, which must start after the settling time on a fine enough grid."""
    step = times[1] - times[0]
    if step * run.rf_frequency > 1.0 / STEPS_PER_RF_PERIOD:
        raise MeasureError(f"run {run.name}: a {step:g} s step is coarser than 1/{STEPS_PER_RF_PERIOD} "
                           "of the RF period")
    start, stop = last_periods(times, IF_FREQUENCY, IF_PERIOD)
    if start < SETTLE * (1 - 1e-9):
        raise MeasureError(f"run {run.name}: its window starts at {start:g} s, "
                           f"before {SETTLE:g} s of settling")
    return start, stop


def tones_of(path, run):
    """Phasors over the last IF period of one run: RF, IF and LO tones at the probed nets."""
    table = read_table(path, PROBES[run.kind])
    times = table["time"]
    start, stop = run_window(times, run)

    def at(values, frequency):
        return tone(times, values, frequency, start, stop)

    loads = table[IF_P] - table[IF_N]
    phasors = {
        "pin": at(table[RF_IN], run.rf_frequency),
        "loads_if": at(loads, IF_FREQUENCY),
        "loads_lo": at(loads, run.lo_frequency),
        "lo_p": at(table[LO_GP], run.lo_frequency),
        "lo_n": at(table[LO_GN], run.lo_frequency),
    }
    if run.kind == "parameter":
        phasors["gates_rf"] = at(table[RF_GP] - table[RF_GN], run.rf_frequency)
        phasors["drains_if"] = at(table[IFX_P] - table[IFX_N], IF_FREQUENCY)
    return phasors


def lo_drive(phasors):
    """Differential LO peak at the quad gates, the LO balun's imbalance there and its common mode."""
    positive, negative = phasors["lo_p"], phasors["lo_n"]
    if abs(positive) == 0:
        raise MeasureError("no LO at lo_gp")
    ratio = -negative / positive
    return {
        "lo_amp_v": abs(positive - negative),
        "lo_amp_error": abs(ratio) - 1.0,
        "lo_phase_error_deg": math.degrees(cmath.phase(ratio)),
        "lo_cm_v": abs(positive + negative) / 2.0,
    }


def switching_gain(phasors):
    """G_sw, gm pair gates at the RF to quad drains at the IF."""
    if abs(phasors["gates_rf"]) == 0:
        raise MeasureError("no RF at the gm pair gates")
    return abs(phasors["drains_if"]) / abs(phasors["gates_rf"])


def pin_to_load(phasors):
    if abs(phasors["pin"]) == 0:
        raise MeasureError("no RF at the pin")
    return abs(phasors["loads_if"]) / abs(phasors["pin"])


# fits

def fit_switching(high, low):
    """G_SW_MAX and LO_SAT_V of G_sw(V) = G_SW_MAX tanh(V / LO_SAT_V), through two (V, G_sw) points."""
    (v_high, g_high), (v_low, g_low) = high, low
    if not 0 < v_low < v_high:
        raise MeasureError(f"LO levels {v_low:.4g} V and {v_high:.4g} V are not in order")
    ratio = g_low / g_high

    def shape(saturation):
        return math.tanh(v_low / saturation) / math.tanh(v_high / saturation)

    # shape() rises from v_low / v_high (linear quad) towards 1 (hard switched) as saturation falls.
    lower, upper = v_low / 20.0, v_high * 20.0
    if not shape(upper) < ratio < shape(lower):
        raise MeasureError(
            f"G_sw ratio {ratio:.5f} between LO peaks {v_low:.4g} and {v_high:.4g} V "
            "is outside what a tanh switching curve can give"
        )
    for _ in range(200):
        middle = math.sqrt(lower * upper)
        if shape(middle) > ratio:
            lower = middle
        else:
            upper = middle
    saturation = math.sqrt(lower * upper)
    return g_high / math.tanh(v_high / saturation), saturation


def rapp(amplitude, saturation, smoothness):
    return (1.0 + (amplitude / saturation) ** (2.0 * smoothness)) ** (-1.0 / (2.0 * smoothness))


def fit_rapp(first, second):
    """RAPP_SAT_V and RAPP_P through two (pin peak, gain over small-signal gain) points."""
    (a1, c1), (a2, c2) = first, second
    if not (0 < a1 < a2 and 0 < c2 < c1 < 1):
        raise MeasureError(
            f"compression points ({a1:.4g} V, {c1:.5f}) and ({a2:.4g} V, {c2:.5f}) "
            "do not show a gain that falls with level"
        )

    def saturation(smoothness):
        return a1 / (c1 ** (-2.0 * smoothness) - 1.0) ** (1.0 / (2.0 * smoothness))

    def error(smoothness):
        return rapp(a2, saturation(smoothness), smoothness) - c2

    lower, upper = 0.2, 20.0
    if error(lower) * error(upper) > 0:
        raise MeasureError("no Rapp curve passes through both compression points")
    for _ in range(200):
        middle = 0.5 * (lower + upper)
        if error(lower) * error(middle) <= 0:
            upper = middle
        else:
            lower = middle
    smoothness = 0.5 * (lower + upper)
    return saturation(smoothness), smoothness


def fit_lo_level(levels, dbm):
    """V_lo at the quad gates at dbm of LO, interpolated in dB between two (dBm, V_lo) points."""
    (low_dbm, low_v), (high_dbm, high_v) = sorted(levels)
    if not low_dbm < high_dbm:
        raise MeasureError("the LO fit needs two different LO levels")
    if low_v <= 0 or high_v <= 0:
        raise MeasureError("the LO fit needs an LO at the quad gates at both levels")
    if not low_dbm <= dbm <= high_dbm:
        raise MeasureError(f"LO {dbm:g} dBm is outside the fitted {low_dbm:g} to {high_dbm:g} dBm")
    slope = math.log(high_v / low_v) / (high_dbm - low_dbm)
    return low_v * math.exp(slope * (dbm - low_dbm))


def source_peak(dbm):
    """Open-circuit peak of the 50 ohm source, twice the peak that its available power makes in 50 ohm."""
    return 2.0 * peak_from_dbm(dbm, SOURCE_OHMS)


# parameters and comparisons

def parameters(folder, runs=RUNS):
    """The model's parameters at the fit frequency, the LO levels of its LO fit, and checks."""
    fitted, _ = check_runs(runs)
    frequencies = {run.rf_frequency for run in fitted}
    if len(frequencies) != 1:
        raise MeasureError("the parameter runs must share one RF frequency")

    params = rf_balun(folder, frequencies.pop())
    params["g_buf"] = buffer_gain(folder)

    small_run, weak_run = find_run(runs, "small"), find_run(runs, "weak_lo")
    level_runs = [find_run(runs, name) for name in ("rf12", "rf6")]
    small = tones_of(folder / "model_tran_small.txt", small_run)
    weak_lo = tones_of(folder / "model_tran_weak_lo.txt", weak_run)
    levels = [tones_of(folder / f"model_tran_{run.name}.txt", run) for run in level_runs]

    drive, weak_drive = lo_drive(small), lo_drive(weak_lo)
    for name in ("lo_amp_v", "lo_amp_error", "lo_phase_error_deg"):
        params[name] = drive[name]
    if drive["lo_cm_v"] == 0:
        raise MeasureError("no LO common mode at the quad gates")
    # FT_GAIN is a fit through this one run, so the model's feedthrough matches it here by construction.
    params["ft_gain"] = abs(small["loads_lo"]) / drive["lo_cm_v"]

    params["g_sw_max"], params["lo_sat_v"] = fit_switching(
        (drive["lo_amp_v"], switching_gain(small)),
        (weak_drive["lo_amp_v"], switching_gain(weak_lo)),
    )

    # the Rapp curve is a fit through the two compression steps
    small_gain = pin_to_load(small)
    params["rapp_sat_v"], params["rapp_p"] = fit_rapp(
        *[(abs(level["pin"]), pin_to_load(level) / small_gain) for level in levels]
    )

    # the model is driven as a run drives the pin, from the .ac's share of the source's peak
    params["rf_amp_v"] = params["rf_pin_ratio"] * source_peak(NOMINAL_RF_DBM)

    lo_levels = [(small_run.lo_dbm, drive["lo_amp_v"]), (weak_run.lo_dbm, weak_drive["lo_amp_v"])]
    checks = {
        "lo_cm_v": drive["lo_cm_v"],
        "lo_amp_weak_v": weak_drive["lo_amp_v"],
        "g_sw_db": gain_db(small["drains_if"], small["gates_rf"]),
        "g_rf_tran_db": gain_db(small["gates_rf"], small["pin"]),
        "g_buf_tran_db": gain_db(small["loads_if"], small["drains_if"]),
        "small_signal_gain_db": gain_db(small["loads_if"], small["pin"]),
    }
    return params, lo_levels, checks


def comparison_params(params, lo_levels, folder, run):
    """The model's parameters at a comparison: the RF balun from the .ac at its frequency, V_lo from the LO fit."""
    held = dict(params, **rf_balun(folder, run.rf_frequency))
    held["lo_amp_v"] = fit_lo_level(lo_levels, run.lo_dbm)
    held["rf_amp_v"] = held["rf_pin_ratio"] * source_peak(run.rf_dbm)
    return held


def compare_run(run, held, figures, phasors, feedthrough):
    """Print one comparison, model against transistors, and return the gain difference in dB."""
    print(f"{run.name}: {run.describe()}")
    transistor_db = gain_db(phasors["loads_if"], phasors["pin"])
    difference = figures["model_gain_db"] - transistor_db
    report(f"{run.name}_lo_amp_fit_v", held["lo_amp_v"])
    report(f"{run.name}_lo_amp_v", lo_drive(phasors)["lo_amp_v"])
    report(f"{run.name}_model_gain_db", figures["model_gain_db"])
    report(f"{run.name}_transistor_gain_db", transistor_db)
    report(f"{run.name}_gain_difference_db", difference)
    if feedthrough:
        report(f"{run.name}_model_feedthrough_v", figures["lo_feedthrough_v"])
        report(f"{run.name}_transistor_feedthrough_v", abs(phasors["loads_lo"]))
    return difference


def comparisons(params, lo_levels, folder, compared):
    """Run the model at each comparison, print it against the transistors, return the worst difference."""
    differences = []
    for run in compared:
        held = comparison_params(params, lo_levels, folder, run)
        figures = model.run(held, folder / f"model_{run.name}").figures
        phasors = tones_of(folder / f"model_tran_{run.name}.txt", run)
        # The feedthrough is compared at held-out LO levels only. Under a large RF the LO tone
        # at the loads is still drifting after 150 ns, while the gain has settled.
        feedthrough = all(run.lo_dbm != dbm for dbm, _ in lo_levels)
        differences.append(compare_run(run, held, figures, phasors, feedthrough))
    return worst(differences, "max")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model: {error.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 2

    try:
        _, compared = check_runs(RUNS)
        cells = supplied_cells(netlist)
        deck = folder / AC_DECK
        deck.write_text(compose(ROOT / "benches" / AC_DECK, header, netlist, cells))
        simulate(deck, folder)
        for run in RUNS:
            simulate_run(run, folder, header, netlist, cells)

        params, lo_levels, checks = parameters(folder)
        with open(folder / "model_params.json", "w") as handle:
            json.dump(params, handle, indent=2, sort_keys=True)
        for name in sorted(params):
            report(name, params[name])
        for name in sorted(checks):
            report(name, checks[name])

        report("gain_error_db", comparisons(params, lo_levels, folder, compared))
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
