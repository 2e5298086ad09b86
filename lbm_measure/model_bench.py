"""The model bench: the model's parameters from the transistors, and its gain against theirs.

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
from pathlib import Path

from . import model
from .post import IF_FREQUENCY, IF_N, IF_P, LO_GN, LO_GP, RF_IN, conversion_tones, report
from .tones import MeasureError, gain_db, peak_from_dbm, read_table, tone

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("model_blocks.sp", "model_reference.sp")

RF_FREQUENCY = 2.45e9
LO_FREQUENCY = 2.43e9
SOURCE_OHMS = 50.0
REFERENCE_DBM = -30.0
WINDOW = (60e-9, 160e-9)

# ngspice gets this long for each deck, far above the few minutes a deck takes
DECK_TIMEOUT = 3600

IFX_P, IFX_N = "v(xdut.ifx_p)", "v(xdut.ifx_n)"
RF_GP, RF_GN = "v(xdut.xcore.rf_gp)", "v(xdut.xcore.rf_gn)"
PROBES = [RF_IN, IF_P, IF_N, IFX_P, IFX_N, RF_GP, RF_GN, LO_GP, LO_GN]

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)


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


def compose(deck, header, netlist, cells):
    """A runnable deck: the title line, signoff's header and netlist, then the rest inlined."""
    title, *body = inline(deck, cells, set())
    return "\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n"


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


# parameters

def phasors(path, names):
    """Complex values at each .ac point, from the NAME_re and NAME_im columns."""
    table = read_table(path, [f"{name}_{part}" for name in names for part in ("re", "im")])
    values = {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in names}
    return table["frequency"], values


def rf_balun(folder):
    """G_rf, the RF balun's imbalance and the pin's share of the source, from the .ac at 2.45 GHz."""
    frequencies, values = phasors(folder / "model_rf_ac.txt", ["src", "pin", "gp", "gn"])
    index = int(abs(frequencies - RF_FREQUENCY).argmin())
    if abs(frequencies[index] - RF_FREQUENCY) > 1e3:
        raise MeasureError("the RF .ac has no point at 2.45 GHz")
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


def tones_of(path):
    """Phasors over the window of one transient: RF, IF and LO tones at the probed nets."""
    table = read_table(path, PROBES)
    times = table["time"]
    start, stop = WINDOW

    def at(values, frequency):
        return tone(times, values, frequency, start, stop)

    return {
        "pin": at(table[RF_IN], RF_FREQUENCY),
        "gates_rf": at(table[RF_GP] - table[RF_GN], RF_FREQUENCY),
        "drains_if": at(table[IFX_P] - table[IFX_N], IF_FREQUENCY),
        "loads_if": at(table[IF_P] - table[IF_N], IF_FREQUENCY),
        "loads_lo": at(table[IF_P] - table[IF_N], LO_FREQUENCY),
        "lo_p": at(table[LO_GP], LO_FREQUENCY),
        "lo_n": at(table[LO_GN], LO_FREQUENCY),
    }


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


def parameters(folder):
    params = rf_balun(folder)
    params["g_buf"] = buffer_gain(folder)

    small = tones_of(folder / "model_tran_rf40_lo5.txt")
    weak_lo = tones_of(folder / "model_tran_rf40_lo11.txt")
    levels = [tones_of(folder / f"model_tran_rf{loss}_lo5.txt") for loss in (12, 6)]

    drive = lo_drive(small)
    params["lo_amp_v"] = drive["lo_amp_v"]
    params["lo_amp_error"] = drive["lo_amp_error"]
    params["lo_phase_error_deg"] = drive["lo_phase_error_deg"]
    if drive["lo_cm_v"] == 0:
        raise MeasureError("no LO common mode at the quad gates")
    params["ft_gain"] = abs(small["loads_lo"]) / drive["lo_cm_v"]

    params["g_sw_max"], params["lo_sat_v"] = fit_switching(
        (drive["lo_amp_v"], switching_gain(small)),
        (lo_drive(weak_lo)["lo_amp_v"], switching_gain(weak_lo)),
    )

    def pin_to_load(phasors):
        return abs(phasors["loads_if"]) / abs(phasors["pin"])

    small_gain = pin_to_load(small)
    params["rapp_sat_v"], params["rapp_p"] = fit_rapp(
        *[(abs(level["pin"]), pin_to_load(level) / small_gain) for level in levels]
    )

    # the model is driven as the reference run drives the pin, from the .ac's share of the
    # source's open-circuit peak, twice the peak that its available power makes in 50 ohm
    source_peak = 2.0 * peak_from_dbm(REFERENCE_DBM, SOURCE_OHMS)
    params["rf_amp_v"] = params["rf_pin_ratio"] * source_peak

    checks = {
        "lo_cm_v": drive["lo_cm_v"],
        "g_sw_db": gain_db(small["drains_if"], small["gates_rf"]),
        "g_rf_tran_db": gain_db(small["gates_rf"], small["pin"]),
        "g_buf_tran_db": gain_db(small["loads_if"], small["drains_if"]),
        "small_signal_gain_db": gain_db(small["loads_if"], small["pin"]),
    }
    return params, checks


def reference_gain(folder):
    """The transistors' gain, RF at the pin to IF at the loads, in the reference run."""
    pin, output = conversion_tones(folder / "model_reference.txt", RF_FREQUENCY)
    return gain_db(output, pin), abs(pin)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model: {error.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 2

    try:
        cells = supplied_cells(netlist)
        for name in DECKS:
            deck = folder / name
            deck.write_text(compose(ROOT / "benches" / name, header, netlist, cells))
            simulate(deck, folder)

        params, checks = parameters(folder)
        with open(folder / "model_params.json", "w") as handle:
            json.dump(params, handle, indent=2, sort_keys=True)
        for name in sorted(params):
            report(name, params[name])
        for name in sorted(checks):
            report(name, checks[name])

        figures = model.run(params, folder / "model_run").figures
        for name in ("if_amplitude_v", "lo_feedthrough_v", "k_rf_db", "compression_db"):
            report(name, figures[name])

        transistor_db, pin = reference_gain(folder)
        report("reference_pin_v", pin)
        report("transistor_gain_db", transistor_db)
        report("model_gain_db", figures["model_gain_db"])
        report("gain_error_db", abs(figures["model_gain_db"] - transistor_db))
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
