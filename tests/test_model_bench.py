import cmath
import math
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from lbm_measure import model_bench
from lbm_measure.model_bench import (
    FIT_FREQUENCY,
    IF_FREQUENCY,
    PROBES,
    RUNS,
    Run,
    buffer_gain,
    check_runs,
    comparison_params,
    comparisons,
    compose,
    find_run,
    fit_lo_level,
    fit_rapp,
    fit_switching,
    parameters,
    rapp,
    rf_balun,
    run_window,
    tones_of,
)
from lbm_measure.tones import MeasureError

STEP = 10e-12
STOP = 70e-9


def write_table(path, scale, columns):
    names = list(columns)
    data = np.column_stack([scale] + [columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join([("frequency" if scale[-1] > 1 else "time")] + names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")


def write_ac(path, frequencies, phasors):
    """An .ac file with one phasor a name, the same at every point or one a point."""
    columns = {}
    for name, value in phasors.items():
        values = np.broadcast_to(np.asarray(value, dtype=complex), (len(frequencies),))
        columns[f"{name}_re"] = values.real
        columns[f"{name}_im"] = values.imag
    write_table(path, np.asarray(frequencies, dtype=float), columns)


def transient(path, amplitudes, kind="parameter", stop=STOP, step=STEP):
    """A transient with a cosine of the given (frequency, peak, phase) sum at each probe."""
    times = np.arange(0.0, stop + step / 2, step)
    columns = {}
    for name in PROBES[kind]:
        values = np.zeros_like(times)
        for frequency, peak, phase in amplitudes.get(name, []):
            values += peak * np.cos(2 * math.pi * frequency * times + phase)
        columns[name] = values
    write_table(path, times, columns)


def differential(positive, negative, frequency, peak):
    return {positive: [(frequency, peak / 2, 0.0)], negative: [(frequency, peak / 2, math.pi)]}


BAND = [2.40e9, 2.42e9, 2.44e9, 2.46e9, 2.48e9, 2.50e9]


def write_small_signal(folder):
    """The RF .ac with G_rf 4, 5 and 3 at 2.40, 2.44 and 2.50 GHz, and a buffer gain of 0.8."""
    gates = [2.0, 0, 2.5, 0, 0, 1.5]
    write_ac(folder / "model_rf_ac.txt", BAND, {
        "src": 1.0, "pin": [0.5, 0, 0.5, 0, 0, 0.4],
        "gp": gates, "gn": [-value for value in gates],
    })
    write_ac(folder / "model_buffer_ac.txt", [19e6, 20e6, 21e6], {"drive": 1.0, "load": 0.8})


# RF balun and buffer from the .ac


def test_rf_balun_gain_imbalance_and_pin_share(tmp_path):
    negative = -0.9 * cmath.exp(1j * math.radians(5.0))
    write_ac(tmp_path / "model_rf_ac.txt", BAND, {"src": 1.0, "pin": 0.5, "gp": 1.0, "gn": negative})
    params = rf_balun(tmp_path, FIT_FREQUENCY)
    assert params["g_rf"] == pytest.approx(4.0)
    assert params["rf_amp_error"] == pytest.approx(-0.1)
    assert params["rf_phase_error_deg"] == pytest.approx(5.0)
    assert params["rf_pin_ratio"] == pytest.approx(0.5)


def test_rf_balun_reads_the_point_asked_for(tmp_path):
    write_small_signal(tmp_path)
    assert rf_balun(tmp_path, 2.40e9)["g_rf"] == pytest.approx(8.0)
    assert rf_balun(tmp_path, 2.44e9)["g_rf"] == pytest.approx(10.0)
    assert rf_balun(tmp_path, 2.50e9)["g_rf"] == pytest.approx(7.5)
    assert rf_balun(tmp_path, 2.50e9)["rf_pin_ratio"] == pytest.approx(0.4)


def test_rf_balun_outputs_in_phase_read_as_half_a_turn(tmp_path):
    write_ac(tmp_path / "model_rf_ac.txt", BAND, {"src": 1.0, "pin": 0.5, "gp": 1.0, "gn": 1.0})
    assert abs(rf_balun(tmp_path, FIT_FREQUENCY)["rf_phase_error_deg"]) == pytest.approx(180.0)


def test_rf_balun_needs_the_frequency_asked_for(tmp_path):
    write_ac(tmp_path / "model_rf_ac.txt", [2.40e9, 2.45e9, 2.50e9],
             {"src": 1.0, "pin": 0.5, "gp": 1.0, "gn": -1.0})
    with pytest.raises(MeasureError, match="2.44 GHz"):
        rf_balun(tmp_path, FIT_FREQUENCY)


def test_buffer_gain_at_the_if(tmp_path):
    write_ac(tmp_path / "model_buffer_ac.txt", [19e6, 20e6, 21e6], {"drive": 0.5j, "load": -0.4})
    assert buffer_gain(tmp_path) == pytest.approx(0.8)


def test_buffer_gain_refuses_a_silent_load(tmp_path):
    write_ac(tmp_path / "model_buffer_ac.txt", [19e6, 20e6, 21e6], {"drive": 1e3, "load": 1e-3})
    with pytest.raises(MeasureError):
        buffer_gain(tmp_path)


def test_buffer_gain_refuses_a_garbled_file(tmp_path):
    (tmp_path / "model_buffer_ac.txt").write_text(
        "frequency drive_re drive_im load_re load_im\n2e7 1 0 0.8 0\n2.1e7 1 0 O.8 0\n"
    )
    with pytest.raises(MeasureError):
        buffer_gain(tmp_path)


# the table of runs


def test_the_table_holds_its_comparisons_out():
    fitted, compared = check_runs(RUNS)
    assert [run.name for run in fitted] == ["small", "weak_lo", "rf12", "rf6"]
    assert [run.name for run in compared] == ["low_edge", "high_edge"]
    for run in compared:
        assert all(run.conditions != other.conditions for other in fitted)
        assert run.rf_frequency in (2.40e9, 2.50e9)
        assert run.lo_frequency == run.rf_frequency - 20e6


def test_a_comparison_at_a_parameter_run_is_refused():
    small = find_run(RUNS, "small")
    for conditions in [small.conditions, (FIT_FREQUENCY, -30.0, -8.0)]:
        frequency, rf_dbm, lo_dbm = conditions
        table = RUNS + (Run("again", "comparison", frequency, rf_dbm, lo_dbm),)
        with pytest.raises(MeasureError, match="again"):
            check_runs(table)
        with pytest.raises(MeasureError, match="again"):
            parameters("/nonexistent", table)


def test_a_comparison_with_only_fitted_levels_is_refused():
    table = RUNS + (Run("edge", "comparison", 2.50e9, -40.0, -5.0),)
    with pytest.raises(MeasureError, match="only RF and LO levels"):
        check_runs(table)


def test_a_comparison_beyond_the_fitted_lo_levels_is_refused():
    for lo_dbm in (-2.0, -14.0):
        table = RUNS + (Run("far", "comparison", 2.50e9, -30.0, lo_dbm),)
        with pytest.raises(MeasureError, match="outside the fitted"):
            check_runs(table)


def test_a_table_without_comparisons_or_with_a_repeated_name_is_refused():
    with pytest.raises(MeasureError, match="comparisons"):
        check_runs(tuple(run for run in RUNS if run.kind == "parameter"))
    with pytest.raises(MeasureError, match="share a name"):
        check_runs(RUNS + (replace(RUNS[-1], rf_dbm=-20.0),))
    with pytest.raises(MeasureError, match="no known kind"):
        check_runs(RUNS + (Run("odd", "reference", 2.45e9, -30.0, -5.0),))


# transient windows and tones


def test_tones_of_reads_each_tone_at_its_net(tmp_path):
    run = find_run(RUNS, "small")
    rf, lo = run.rf_frequency, run.lo_frequency
    amplitudes = {
        "v(rf_in)": [(rf, 0.01, 0.0)],
        "v(if_p)": [(IF_FREQUENCY, 0.025, 0.0), (lo, 1e-4, 0.0)],
        "v(if_n)": [(IF_FREQUENCY, 0.025, math.pi)],
        "v(xdut.xcore.lo_gp)": [(lo, 0.3, 0.0)],
        "v(xdut.xcore.lo_gn)": [(lo, 0.33, math.pi + math.radians(2.0))],
    }
    amplitudes.update(differential("v(xdut.xcore.rf_gp)", "v(xdut.xcore.rf_gn)", rf, 0.04))
    amplitudes.update(differential("v(xdut.ifx_p)", "v(xdut.ifx_n)", IF_FREQUENCY, 0.06))
    transient(tmp_path / "run.txt", amplitudes)
    phasors = tones_of(tmp_path / "run.txt", run)
    assert abs(phasors["gates_rf"]) == pytest.approx(0.04, rel=1e-6)
    assert model_bench.switching_gain(phasors) == pytest.approx(1.5, rel=1e-6)
    assert model_bench.pin_to_load(phasors) == pytest.approx(5.0, rel=1e-6)
    assert abs(phasors["loads_lo"]) == pytest.approx(1e-4, rel=1e-6)

    drive = model_bench.lo_drive(phasors)
    assert drive["lo_amp_error"] == pytest.approx(0.1, rel=1e-6)
    assert drive["lo_phase_error_deg"] == pytest.approx(2.0, rel=1e-6)
    expected_cm = abs(0.3 - 0.33 * cmath.exp(1j * math.radians(2.0))) / 2
    assert drive["lo_cm_v"] == pytest.approx(expected_cm, rel=1e-6)


def test_tones_of_a_comparison_reads_its_own_frequencies(tmp_path):
    run = find_run(RUNS, "high_edge")
    transient(tmp_path / "run.txt", {
        "v(rf_in)": [(2.50e9, 0.02, 0.0), (2.40e9, 0.05, 0.0)],
        "v(if_p)": [(IF_FREQUENCY, 0.1, 0.0), (2.48e9, 2e-4, 0.0), (2.38e9, 1e-3, 0.0)],
        "v(if_n)": [(IF_FREQUENCY, 0.1, math.pi)],
    }, kind="comparison")
    phasors = tones_of(tmp_path / "run.txt", run)
    assert abs(phasors["pin"]) == pytest.approx(0.02, rel=1e-6)
    assert abs(phasors["loads_lo"]) == pytest.approx(2e-4, rel=1e-6)
    assert model_bench.pin_to_load(phasors) == pytest.approx(10.0, rel=1e-6)
    assert "gates_rf" not in phasors


def test_run_window_is_the_last_if_period_after_settling():
    times = np.arange(0.0, STOP + STEP / 2, STEP)
    start, stop = run_window(times, find_run(RUNS, "low_edge"))
    assert (start, stop) == pytest.approx((20e-9, 70e-9), abs=1e-15)


def test_run_window_refuses_a_short_run_or_a_coarse_step():
    run = find_run(RUNS, "high_edge")
    with pytest.raises(MeasureError, match="settling"):
        run_window(np.arange(0.0, 60e-9 + STEP / 2, STEP), run)
    with pytest.raises(MeasureError, match="coarser"):
        run_window(np.arange(0.0, STOP + 7.5e-12, 15e-12), run)


def test_a_missing_or_garbled_transient_is_refused(tmp_path):
    run = find_run(RUNS, "low_edge")
    with pytest.raises(MeasureError):
        tones_of(tmp_path / "model_tran_low_edge.txt", run)
    transient(tmp_path / "run.txt", {}, kind="comparison")
    lines = (tmp_path / "run.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "run.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        tones_of(tmp_path / "run.txt", run)


# fits


def test_fit_rapp_recovers_its_curve():
    saturation, smoothness = 0.11, 1.4
    points = [(amplitude, rapp(amplitude, saturation, smoothness)) for amplitude in (0.05, 0.2)]
    fitted = fit_rapp(*points)
    assert fitted == pytest.approx((saturation, smoothness), rel=1e-6)


def test_fit_rapp_refuses_a_gain_that_rises():
    with pytest.raises(MeasureError):
        fit_rapp((0.05, 1.01), (0.2, 0.8))
    with pytest.raises(MeasureError):
        fit_rapp((0.2, 0.8), (0.05, 0.95))


def test_fit_switching_recovers_its_curve():
    maximum, saturation = 1.3, 0.26
    points = [(level, maximum * math.tanh(level / saturation)) for level in (0.65, 0.33)]
    assert fit_switching(*points) == pytest.approx((maximum, saturation), rel=1e-6)


def test_fit_switching_refuses_levels_out_of_order_and_a_gain_past_linear():
    with pytest.raises(MeasureError):
        fit_switching((0.33, 1.0), (0.65, 1.2))
    with pytest.raises(MeasureError):
        fit_switching((0.65, 1.0), (0.33, 0.3))


def test_fit_lo_level_interpolates_in_db():
    levels = [(-5.0, 0.6), (-11.0, 0.3)]
    assert fit_lo_level(levels, -8.0) == pytest.approx(0.3 * math.sqrt(2.0), rel=1e-9)
    assert fit_lo_level(levels[::-1], -8.0) == pytest.approx(0.3 * math.sqrt(2.0), rel=1e-9)
    assert fit_lo_level(levels, -6.0) == pytest.approx(0.6 * 2.0 ** (-1 / 6), rel=1e-9)
    assert fit_lo_level(levels, -5.0) == pytest.approx(0.6, rel=1e-12)
    assert fit_lo_level(levels, -11.0) == pytest.approx(0.3, rel=1e-12)


def test_fit_lo_level_refuses_to_extrapolate_or_a_missing_lo():
    with pytest.raises(MeasureError, match="outside"):
        fit_lo_level([(-5.0, 0.6), (-11.0, 0.3)], -4.0)
    with pytest.raises(MeasureError, match="two different"):
        fit_lo_level([(-5.0, 0.6), (-5.0, 0.3)], -5.0)
    with pytest.raises(MeasureError, match="quad gates"):
        fit_lo_level([(-5.0, 0.6), (-11.0, 0.0)], -8.0)


# parameters from the parameter runs alone

G_SW_MAX, LO_SAT_V = 1.3, 0.26
RAPP_SAT_V, RAPP_P = 0.11, 1.4
SMALL_GAIN = 5.0


def write_parameter_runs(folder):
    """The four parameter runs, made from known switching and Rapp curves."""
    rf, lo = FIT_FREQUENCY, FIT_FREQUENCY - IF_FREQUENCY
    for name, lo_peak, pin in [("small", 0.65, 0.001), ("weak_lo", 0.325, 0.001),
                               ("rf12", 0.65, 0.05), ("rf6", 0.65, 0.1)]:
        gates = 2.5 * pin
        drains = gates * G_SW_MAX * math.tanh(lo_peak / LO_SAT_V)
        loads = pin * SMALL_GAIN * (rapp(pin, RAPP_SAT_V, RAPP_P) if pin > 0.01 else 1.0)
        amplitudes = {
            "v(rf_in)": [(rf, pin, 0.3)],
            "v(if_p)": [(IF_FREQUENCY, loads / 2, 0.0), (lo, 4e-4, 1.0)],
            "v(if_n)": [(IF_FREQUENCY, loads / 2, math.pi)],
            "v(xdut.xcore.lo_gp)": [(lo, lo_peak / 2 * 1.02, 0.0)],
            "v(xdut.xcore.lo_gn)": [(lo, lo_peak / 2 * 0.98, math.pi)],
        }
        amplitudes.update(differential("v(xdut.xcore.rf_gp)", "v(xdut.xcore.rf_gn)", rf, gates))
        amplitudes.update(differential("v(xdut.ifx_p)", "v(xdut.ifx_n)", IF_FREQUENCY, drains))
        transient(folder / f"model_tran_{name}.txt", amplitudes)


def test_parameters_come_from_the_parameter_runs_alone(tmp_path):
    write_small_signal(tmp_path)
    write_parameter_runs(tmp_path)
    params, lo_levels, checks = parameters(tmp_path)

    assert params["g_rf"] == pytest.approx(10.0)
    assert params["rf_pin_ratio"] == pytest.approx(0.5)
    assert params["g_buf"] == pytest.approx(0.8)
    assert (params["g_sw_max"], params["lo_sat_v"]) == pytest.approx((G_SW_MAX, LO_SAT_V), rel=1e-6)
    assert (params["rapp_sat_v"], params["rapp_p"]) == pytest.approx((RAPP_SAT_V, RAPP_P), rel=1e-6)
    assert params["lo_amp_v"] == pytest.approx(0.65, rel=1e-6)
    assert params["lo_amp_error"] == pytest.approx(0.98 / 1.02 - 1, rel=1e-6)
    # lo_cm is 0.02 of half the 0.65 V swing, and the loads carry 0.4 mV of LO
    assert params["ft_gain"] == pytest.approx(4e-4 / (0.02 * 0.325), rel=1e-6)
    assert params["rf_amp_v"] == pytest.approx(0.5 * 0.02, rel=1e-6)
    assert [level for pair in lo_levels for level in pair] == pytest.approx([-5.0, 0.65, -11.0, 0.325],
                                                                            rel=1e-6)
    assert checks["small_signal_gain_db"] == pytest.approx(20 * math.log10(SMALL_GAIN), abs=1e-6)


def test_parameters_refuse_a_missing_parameter_run(tmp_path):
    write_small_signal(tmp_path)
    write_parameter_runs(tmp_path)
    (tmp_path / "model_tran_rf6.txt").unlink()
    with pytest.raises(MeasureError, match="model_tran_rf6"):
        parameters(tmp_path)


# comparisons


def test_comparison_params_at_a_band_edge(tmp_path):
    write_small_signal(tmp_path)
    params = {"g_rf": 10.0, "rf_pin_ratio": 0.5, "lo_amp_v": 0.6, "g_sw_max": 1.3}
    lo_levels = [(-5.0, 0.6), (-11.0, 0.3)]

    low = comparison_params(params, lo_levels, tmp_path, find_run(RUNS, "low_edge"))
    assert low["g_rf"] == pytest.approx(8.0)
    assert low["lo_amp_v"] == pytest.approx(0.3 * math.sqrt(2.0), rel=1e-9)
    # -30 dBm from 50 ohm is 20 mV of open-circuit peak, and half of it reaches the pin
    assert low["rf_amp_v"] == pytest.approx(0.01, rel=1e-9)
    assert low["g_sw_max"] == 1.3

    high = comparison_params(params, lo_levels, tmp_path, find_run(RUNS, "high_edge"))
    assert high["g_rf"] == pytest.approx(7.5)
    assert high["lo_amp_v"] == pytest.approx(0.6, rel=1e-12)
    assert high["rf_amp_v"] == pytest.approx(0.4 * 0.02 * 10 ** (21 / 20), rel=1e-9)
    assert params["g_rf"] == 10.0


def write_comparison_runs(folder, gains):
    for name, gain in gains.items():
        run = find_run(RUNS, name)
        transient(folder / f"model_tran_{name}.txt", {
            "v(rf_in)": [(run.rf_frequency, 0.01, 0.0)],
            "v(if_p)": [(IF_FREQUENCY, 0.005 * gain, 0.0), (run.lo_frequency, 3e-4, 0.0)],
            "v(if_n)": [(IF_FREQUENCY, 0.005 * gain, math.pi)],
            "v(xdut.xcore.lo_gp)": [(run.lo_frequency, 0.25, 0.0)],
            "v(xdut.xcore.lo_gn)": [(run.lo_frequency, 0.25, math.pi)],
        }, kind="comparison")


@pytest.mark.parametrize("model_db", [
    {"low_edge": 20.3, "high_edge": 19.5},
    {"low_edge": 19.5, "high_edge": 20.3},
])
def test_gain_error_is_the_worst_difference(tmp_path, monkeypatch, capsys, model_db):
    write_small_signal(tmp_path)
    write_comparison_runs(tmp_path, {"low_edge": 10.0, "high_edge": 10.0})
    asked = []

    def fake_run(params, folder):
        name = folder.name.removeprefix("model_")
        asked.append((name, params["lo_amp_v"]))
        return SimpleNamespace(figures={"model_gain_db": model_db[name], "lo_feedthrough_v": 2e-4})

    monkeypatch.setattr(model_bench.model, "run", fake_run)
    params = {"g_rf": 10.0, "rf_pin_ratio": 0.5, "lo_amp_v": 0.6}
    error = comparisons(params, [(-5.0, 0.6), (-11.0, 0.3)], tmp_path, check_runs(RUNS)[1])

    assert error == pytest.approx(0.5, abs=1e-9)
    assert asked == [("low_edge", pytest.approx(0.3 * math.sqrt(2.0))), ("high_edge", 0.6)]
    printed = capsys.readouterr().out
    assert "low_edge: RF -30 dBm at 2.40 GHz, LO -8 dBm at 2.38 GHz" in printed
    assert "low_edge_transistor_gain_db = 20" in printed
    assert f"low_edge_gain_difference_db = {model_db['low_edge'] - 20:.6g}" in printed
    assert "low_edge_transistor_feedthrough_v = 0.0003" in printed
    assert "low_edge_model_feedthrough_v = 0.0002" in printed
    assert "high_edge_lo_amp_v = 0.5" in printed
    assert "high_edge_transistor_feedthrough_v" not in printed


# decks on signoff's netlist


def test_compose_drops_the_supplied_cells_and_inlines_the_rest(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "lbm_core.sp").write_text("* schematic core\n.subckt lbm_core a\n.ends\n")
    (tmp_path / "cells" / "top.sp").write_text("* top\n.include lbm_core.sp\nxcore a lbm_core\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title line\n.include cells/top.sp\n.end\n")

    text = compose(deck, "/run/header.spice", "/run/cells.spice", {"lbm_core"})
    lines = text.splitlines()
    assert lines[:3] == ["* title line", ".include /run/header.spice", ".include /run/cells.spice"]
    assert "xcore a lbm_core" in lines
    assert "* schematic core" not in text


def test_compose_sets_the_levels_of_a_run(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title line\n.param rf_dbm = -40 rf_freq = 2.44e9 rf_ac = 0 lo_dbm = -5 "
                    "lo_freq = 2.42e9 lo_ac = 0\nvrf a 0 {rf_dbm}\n.end\n")
    values = model_bench.run_values(find_run(RUNS, "low_edge"))
    lines = compose(deck, "h", "n", set(), values).splitlines()
    assert lines[3] == (".param rf_dbm = -30.0 rf_freq = 2400000000.0 rf_ac = 0 lo_dbm = -8.0 "
                        "lo_freq = 2380000000.0 lo_ac = 0")
    assert lines[4] == "vrf a 0 {rf_dbm}"


def test_compose_refuses_a_deck_whose_levels_it_cannot_set(tmp_path):
    values = model_bench.run_values(find_run(RUNS, "low_edge"))
    deck = tmp_path / "deck.sp"
    deck.write_text("* title line\nvrf a 0 1\n.end\n")
    with pytest.raises(MeasureError, match="0 .param lines"):
        compose(deck, "h", "n", set(), values)
    deck.write_text("* title line\n.param rf_dbm = -40 rf_freq = 2.44e9\n.end\n")
    with pytest.raises(MeasureError, match="sets rf_dbm, rf_freq"):
        compose(deck, "h", "n", set(), values)


def test_the_bench_decks_take_the_levels_of_their_runs():
    for run in (find_run(RUNS, "small"), find_run(RUNS, "high_edge")):
        deck = model_bench.ROOT / "benches" / model_bench.TRAN_DECKS[run.kind]
        text = compose(deck, "h", "n", {"lbm_core", "lbm_if_buffer", "lbm_bias"},
                       model_bench.run_values(run))
        assert f"rf_freq = {run.rf_frequency!r}" in text
        for probe in PROBES[run.kind]:
            assert probe in text


def test_compose_refuses_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title line\n.include nowhere.sp\n.end\n")
    with pytest.raises(MeasureError):
        compose(deck, "h", "n", set())


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 2
