import cmath
import math

import numpy as np
import pytest

from lbm_measure import model_bench
from lbm_measure.model_bench import (
    IF_FREQUENCY,
    LO_FREQUENCY,
    PROBES,
    RF_FREQUENCY,
    buffer_gain,
    compose,
    fit_rapp,
    fit_switching,
    rapp,
    reference_gain,
    rf_balun,
    tones_of,
)
from lbm_measure.tones import MeasureError

STEP = 10e-12


def write_table(path, scale, columns):
    names = list(columns)
    data = np.column_stack([scale] + [columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join([("frequency" if scale[-1] > 1 else "time")] + names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")


def write_ac(path, frequencies, phasors):
    columns = {}
    for name, value in phasors.items():
        values = np.full(len(frequencies), complex(value))
        columns[f"{name}_re"] = values.real
        columns[f"{name}_im"] = values.imag
    write_table(path, np.asarray(frequencies, dtype=float), columns)


def transient(path, amplitudes):
    """A transient with a cosine of the given (frequency, peak, phase) sum at each probe."""
    times = np.arange(0.0, 160e-9 + STEP / 2, STEP)
    columns = {}
    for name in PROBES:
        values = np.zeros_like(times)
        for frequency, peak, phase in amplitudes.get(name, []):
            values += peak * np.cos(2 * math.pi * frequency * times + phase)
        columns[name] = values
    write_table(path, times, columns)


# RF balun and buffer from the .ac


def test_rf_balun_gain_imbalance_and_pin_share(tmp_path):
    negative = -0.9 * cmath.exp(1j * math.radians(5.0))
    write_ac(tmp_path / "model_rf_ac.txt", [2.40e9, 2.45e9, 2.50e9],
             {"src": 1.0, "pin": 0.5, "gp": 1.0, "gn": negative})
    params = rf_balun(tmp_path)
    assert params["g_rf"] == pytest.approx(4.0)
    assert params["rf_amp_error"] == pytest.approx(-0.1)
    assert params["rf_phase_error_deg"] == pytest.approx(5.0)
    assert params["rf_pin_ratio"] == pytest.approx(0.5)


def test_rf_balun_outputs_in_phase_read_as_half_a_turn(tmp_path):
    write_ac(tmp_path / "model_rf_ac.txt", [2.40e9, 2.45e9, 2.50e9],
             {"src": 1.0, "pin": 0.5, "gp": 1.0, "gn": 1.0})
    assert abs(rf_balun(tmp_path)["rf_phase_error_deg"]) == pytest.approx(180.0)


def test_rf_balun_needs_the_centre_frequency(tmp_path):
    write_ac(tmp_path / "model_rf_ac.txt", [2.40e9, 2.50e9],
             {"src": 1.0, "pin": 0.5, "gp": 1.0, "gn": -1.0})
    with pytest.raises(MeasureError):
        rf_balun(tmp_path)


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


# transient tones


def test_tones_of_reads_each_tone_at_its_net(tmp_path):
    transient(tmp_path / "run.txt", {
        "v(rf_in)": [(RF_FREQUENCY, 0.01, 0.0)],
        "v(xdut.xcore.rf_gp)": [(RF_FREQUENCY, 0.02, 0.0)],
        "v(xdut.xcore.rf_gn)": [(RF_FREQUENCY, 0.02, math.pi)],
        "v(xdut.ifx_p)": [(IF_FREQUENCY, 0.03, 0.0)],
        "v(xdut.ifx_n)": [(IF_FREQUENCY, 0.03, math.pi)],
        "v(if_p)": [(IF_FREQUENCY, 0.025, 0.0), (LO_FREQUENCY, 1e-4, 0.0)],
        "v(if_n)": [(IF_FREQUENCY, 0.025, math.pi)],
        "v(xdut.xcore.lo_gp)": [(LO_FREQUENCY, 0.3, 0.0)],
        "v(xdut.xcore.lo_gn)": [(LO_FREQUENCY, 0.33, math.pi + math.radians(2.0))],
    })
    phasors = tones_of(tmp_path / "run.txt")
    assert abs(phasors["gates_rf"]) == pytest.approx(0.04, rel=1e-6)
    assert model_bench.switching_gain(phasors) == pytest.approx(1.5, rel=1e-6)
    assert abs(phasors["loads_lo"]) == pytest.approx(1e-4, rel=1e-4)

    drive = model_bench.lo_drive(phasors)
    assert drive["lo_amp_error"] == pytest.approx(0.1, rel=1e-6)
    assert drive["lo_phase_error_deg"] == pytest.approx(2.0, rel=1e-6)
    expected_cm = abs(0.3 - 0.33 * cmath.exp(1j * math.radians(2.0))) / 2
    assert drive["lo_cm_v"] == pytest.approx(expected_cm, rel=1e-6)


def test_reference_gain_pin_to_load(tmp_path):
    transient(tmp_path / "model_reference.txt", {
        "v(rf_in)": [(RF_FREQUENCY, 0.01, 0.3)],
        "v(if_p)": [(IF_FREQUENCY, 0.025, 0.0)],
        "v(if_n)": [(IF_FREQUENCY, 0.025, math.pi)],
    })
    gain, pin = reference_gain(tmp_path)
    assert gain == pytest.approx(20 * math.log10(5.0), abs=1e-6)
    assert pin == pytest.approx(0.01, rel=1e-6)


def test_reference_gain_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        reference_gain(tmp_path)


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


def test_compose_refuses_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title line\n.include nowhere.sp\n.end\n")
    with pytest.raises(MeasureError):
        compose(deck, "h", "n", set())


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 2
