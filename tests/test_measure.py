import importlib.util
import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from lbm_measure import post
from lbm_measure.figures import compression_point, worst
from lbm_measure.tones import (
    MeasureError,
    dbm_from_peak,
    edges,
    gain_db,
    imbalance,
    last_periods,
    peak_from_dbm,
    read_figures,
    read_table,
    tone,
)

CASES = Path(__file__).parent / "cases"
STEP = 10e-12


def samples(stop):
    return np.arange(0.0, stop + STEP / 2, STEP)


def lo_samples(frequency, stop):
    """The LO decks' grid, a 33rd of the LO period."""
    step = 1 / (33 * frequency)
    return np.arange(0.0, stop + step / 2, step)


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")


# coherent DFT


def test_tone_amplitude_and_phase():
    times = samples(300e-9)
    values = 0.37 * np.cos(2 * math.pi * 2.45e9 * times + math.radians(40))
    result = tone(times, values, 2.45e9, 200e-9, 300e-9)
    assert abs(result) == pytest.approx(0.37, rel=1e-6)
    assert math.degrees(np.angle(result)) == pytest.approx(40.0, abs=1e-4)


def test_tone_rejects_other_tones_and_offset():
    times = samples(300e-9)
    values = (
        0.8
        + 0.05 * np.cos(2 * math.pi * 20e6 * times)
        + 0.3 * np.sin(2 * math.pi * 2.43e9 * times)
        + 0.002 * np.cos(2 * math.pi * 2.45e9 * times)
    )
    assert abs(tone(times, values, 20e6, 200e-9, 300e-9)) == pytest.approx(0.05, rel=1e-6)
    assert abs(tone(times, values, 2.45e9, 200e-9, 300e-9)) == pytest.approx(0.002, rel=1e-5)


def test_tone_sign_is_half_a_turn():
    times = samples(100e-9)
    positive = tone(times, np.cos(2 * math.pi * 2.4e9 * times), 2.4e9, 0, 100e-9)
    negative = tone(times, -np.cos(2 * math.pi * 2.4e9 * times), 2.4e9, 0, 100e-9)
    assert math.degrees(np.angle(positive)) == pytest.approx(0.0, abs=1e-6)
    assert abs(math.degrees(np.angle(negative))) == pytest.approx(180.0, abs=1e-6)


def test_tone_needs_whole_periods():
    times = samples(300e-9)
    values = np.cos(2 * math.pi * 2.45e9 * times)
    with pytest.raises(MeasureError, match="periods"):
        tone(times, values, 2.45e9, 200e-9, 290.1e-9)


def test_tone_needs_uniform_samples():
    times = samples(100e-9)
    times[500] += 3e-12
    with pytest.raises(MeasureError, match="uniform"):
        tone(times, np.cos(2 * math.pi * 2.45e9 * times), 2.45e9, 0, 100e-9)


def test_tone_needs_the_whole_window():
    times = samples(150e-9)
    with pytest.raises(MeasureError, match="samples"):
        tone(times, np.cos(2 * math.pi * 2.45e9 * times), 2.45e9, 100e-9, 200e-9)


def test_last_periods_ends_at_the_last_sample_on_whole_periods():
    times = samples(160e-9)
    # 2.45 GHz is 40.82 samples a period on the 10 ps grid, so only multiples of 49 periods fit
    assert last_periods(times, 2.45e9, 50e-9) == pytest.approx((120e-9, 160e-9), abs=1e-15)
    assert last_periods(times, 20e6, 50e-9) == pytest.approx((110e-9, 160e-9), abs=1e-15)
    step = 1 / (33 * 2.43e9)
    times = np.arange(0.0, 20e-9 + step / 2, step)
    start, stop = last_periods(times, 2.43e9, 8e-9)
    assert (stop - start) * 2.43e9 == pytest.approx(19.0, abs=1e-6)


def test_last_periods_refuses_a_grid_that_holds_no_whole_period():
    with pytest.raises(MeasureError, match="whole number"):
        last_periods(samples(160e-9), 2.43e9, 50e-9)


def test_edges_are_interpolated_and_told_apart():
    times = np.arange(0.0, 10.5e-9, 1e-9)
    values = np.array([0, 0, 0.6, 1.2, 1.8, 1.8, 1.8, 0.9, 0, 0, 0])
    rising, falling = edges(times, values, 0.9)
    assert rising == pytest.approx([2.5e-9], abs=1e-15)
    assert falling == pytest.approx([7.0e-9], abs=1e-15)
    assert edges(times, values[::-1], 0.9) == (pytest.approx([3.0e-9]), pytest.approx([7.5e-9]))


# gains and imbalance


def test_gain_db_ratio_and_sign():
    assert gain_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert gain_db(0.5j, -1.0) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        gain_db(1.0, 0.0)


def test_imbalance_is_absolute_in_both_orders():
    positive = 1.0
    negative = 10 ** (-1 / 20) * np.exp(1j * math.radians(-175))
    forward = imbalance(positive, negative)
    backward = imbalance(negative, positive)
    assert forward[0] == pytest.approx(1.0, abs=1e-9)
    assert forward[1] == pytest.approx(5.0, abs=1e-9)
    assert backward == pytest.approx(forward)


def test_imbalance_of_a_perfect_pair_is_zero():
    assert imbalance(0.3, -0.3) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_dbm_conversions():
    assert dbm_from_peak(1.0, 50.0) == pytest.approx(10.0, abs=1e-9)
    assert peak_from_dbm(-5.0, 50.0) == pytest.approx(0.17783, abs=1e-5)
    assert dbm_from_peak(peak_from_dbm(-30.0, 50.0), 50.0) == pytest.approx(-30.0)


# worst case and compression


@pytest.mark.parametrize("values", [[3.0, -7.0, 5.0], [5.0, -7.0, 3.0]])
def test_worst_of_an_upper_limit_is_largest_magnitude(values):
    assert worst(values, "max") == 7.0


@pytest.mark.parametrize("values", [[2.5, 1.2, 3.0], [3.0, 1.2, 2.5]])
def test_worst_of_a_lower_limit_is_lowest(values):
    assert worst(values, "min") == 1.2


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(MeasureError):
        worst([], "min")
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")], "max")
    with pytest.raises(MeasureError):
        worst([1.0], "mean")


def test_compression_point_interpolates():
    powers = [-30, -28, -26, -24, -22, -20, -18, -16, -14, -12]
    gains = [10.0, 10.0, 10.0, 10.0, 10.0, 9.9, 9.8, 9.7, 9.5, 8.5]
    assert compression_point(powers, gains) == pytest.approx(-13.0)
    assert compression_point(powers[::-1], gains[::-1]) == pytest.approx(-13.0)


def test_compression_point_from_gain_expansion_uses_lowest_step():
    powers = [-30, -28, -26, -24]
    gains = [10.0, 10.5, 9.0, 8.0]
    assert compression_point(powers, gains) == pytest.approx(-26.0)


def test_compression_point_must_be_reached():
    with pytest.raises(MeasureError, match="never falls"):
        compression_point([-30, -28, -26], [10.0, 9.8, 9.6])


# files


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path / "none.txt", ["v(rf_in)"])


@pytest.mark.parametrize("case", ["garbled_wrdata.txt", "short_row_wrdata.txt"])
def test_read_table_refuses_a_damaged_file(case):
    with pytest.raises(MeasureError):
        read_table(CASES / case, ["v(rf_in)", "v(if_p)", "v(if_n)"])


def test_read_table_refuses_a_missing_column():
    with pytest.raises(MeasureError, match="no column"):
        read_table(CASES / "lo_balun_ac_5deg.txt", ["v(if_p)"])


def test_read_figures_refuses_a_missing_name_and_a_bad_line(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("gate_a_p_v = 2.1\ngate_a_n_v = 1.3\n")
    assert read_figures(path, ["gate_a_p_v"]) == {"gate_a_p_v": 2.1, "gate_a_n_v": 1.3}
    with pytest.raises(MeasureError, match="no figure"):
        read_figures(path, ["gate_b_p_v"])
    path.write_text("gate_a_p_v = 2.1\ngate_a_n_v 1.3\n")
    with pytest.raises(MeasureError, match="name = number"):
        read_figures(path, ["gate_a_p_v"])
    with pytest.raises(MeasureError, match="cannot read"):
        read_figures(tmp_path / "none.txt", ["gate_a_p_v"])


def test_read_table_refuses_an_empty_file(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_table(tmp_path / "empty.txt", ["v(if_p)"])


# bench post scripts


def conversion_folder(folder, gains_db):
    times = samples(300e-9)
    for frequency, gain in zip(post.BAND, gains_db):
        rf = 0.01 * np.cos(2 * math.pi * frequency * times)
        output = 0.01 * 10 ** (gain / 20) * np.cos(2 * math.pi * 20e6 * times + 1.0)
        write_table(
            folder / f"conversion_{post.tag(frequency)}.txt",
            {"time": times, "v(rf_in)": rf, "v(if_p)": 0.5 + output / 2, "v(if_n)": 0.5 - output / 2},
        )
    write_table(
        folder / "conversion_levels.txt",
        {
            "time": times,
            "i(vdd)": np.full_like(times, -0.018),
            "v(vdd)": np.full_like(times, 1.8),
            "v(if_p)": np.full_like(times, 0.45),
            "v(if_n)": np.full_like(times, 0.55),
            "v(xdut.xcore.rf_cg)": np.full_like(times, 1.3),
            "v(xdut.xcore.lo_cg)": np.full_like(times, 1.4),
            "v(xdut.ifx_p)": 1.2 + 0.1 * np.cos(2 * math.pi * 20e6 * times),
            "v(xdut.ifx_n)": np.full_like(times, 1.25),
            "v(xdut.xcore.sw_p)": np.full_like(times, 0.9),
            "v(xdut.xcore.sw_n)": 0.8 + 0.2 * np.cos(2 * math.pi * 2.43e9 * times),
        },
    )

    # Every net at 0.5 V but four. The largest gate-drain difference is negative
    # (RF CS, 0.5 V gate under a drain that reaches 1.7 V), so it needs the magnitude.
    lo = np.cos(2 * math.pi * 2.5e9 * times)
    nets = {post.probe(net): np.full_like(times, 0.5) for device in post.DEVICES.values() for net in device if net != "vss"}
    nets[post.probe("lo_gp")] = 1.8 + 0.3 * lo
    nets[post.probe("sw_n")] = np.full_like(times, 0.2)
    nets[post.probe("ifx_n")] = np.full_like(times, 1.4)
    nets[post.probe("ifx_p")] = np.full_like(times, 1.2)
    nets[post.probe("rf_n")] = 1.0 + 0.7 * lo
    write_table(folder / "conversion_devices.txt", {"time": times, **nets})


def printed(capsys, name):
    return [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if line.startswith(f"{name} = ")]


@pytest.mark.parametrize("gains", [[9.0, 11.0, 12.0], [12.0, 11.0, 9.0], [11.0, 9.0, 12.0]])
def test_conversion_post_takes_the_least_gain_wherever_it_falls(tmp_path, capsys, gains):
    conversion_folder(tmp_path, gains)
    assert post.main(["post", "conversion", str(tmp_path)]) == 0
    assert printed(capsys, "gain_worst_db") == pytest.approx([9.0], abs=1e-4)


def test_conversion_post_prints_each_gain_and_levels(tmp_path, capsys):
    conversion_folder(tmp_path, [12.0, 9.0, 11.0])
    assert post.main(["post", "conversion", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = [line.split(" = ") for line in lines if " = " in line]
    gains = [float(value) for name, value in figures if name == "gain_db"]
    assert gains == pytest.approx([12.0, 9.0, 11.0], abs=1e-4)
    values = dict(figures)
    assert float(values["gain_worst_db"]) == pytest.approx(9.0, abs=1e-4)
    assert float(values["idd_ma"]) == pytest.approx(18.0)
    assert float(values["if_cm_v"]) == pytest.approx(0.5)
    assert float(values["rf_cg_headroom_v"]) == pytest.approx(0.5)
    assert float(values["lo_cg_headroom_v"]) == pytest.approx(0.4)
    assert float(values["quad_vds_min_v"]) == pytest.approx(0.1, abs=1e-3)
    assert float(values["vgs_max_v"]) == pytest.approx(1.9, abs=1e-9)
    assert float(values["vgd_max_v"]) == pytest.approx(1.2, abs=1e-9)
    assert float(values["vds_max_v"]) == pytest.approx(1.7, abs=1e-9)
    assert float(values["device_voltage_max_v"]) == pytest.approx(1.9, abs=1e-9)
    assert float(values["quad_gate_max_v"]) == pytest.approx(2.1, abs=1e-9)
    assert "largest vgd: xrf.xmcs" in lines


def test_conversion_post_fails_on_a_missing_file(tmp_path, capsys):
    conversion_folder(tmp_path, [12.0, 9.0, 11.0])
    (tmp_path / "conversion_2450.txt").unlink()
    assert post.main(["post", "conversion", str(tmp_path)]) == 1


def test_conversion_post_fails_on_a_garbled_file(tmp_path):
    conversion_folder(tmp_path, [12.0, 9.0, 11.0])
    shutil.copy(CASES / "garbled_wrdata.txt", tmp_path / "conversion_2500.txt")
    assert post.main(["post", "conversion", str(tmp_path)]) == 1


def test_conversion_post_fails_without_the_device_nets(tmp_path):
    conversion_folder(tmp_path, [12.0, 9.0, 11.0])
    (tmp_path / "conversion_devices.txt").unlink()
    assert post.main(["post", "conversion", str(tmp_path)]) == 1


def lo_balun_folder(folder, amplitudes_db, phases_deg, frequencies=post.BAND):
    """The .ac case beside one transient a frequency, with gn smaller by each amplitude and late by each phase."""
    shutil.copy(CASES / "lo_balun_ac_5deg.txt", folder / "lo_balun_ac.txt")
    for frequency, amplitude, phase in zip(frequencies, amplitudes_db, phases_deg):
        times = lo_samples(frequency, 40e-9)
        write_table(
            folder / f"lo_balun_{post.tag(frequency)}.txt",
            {
                "time": times,
                post.LO_GP: 1.2 + 0.30 * np.cos(2 * math.pi * frequency * times),
                post.LO_GN: 1.2 + 0.30 * 10 ** (-amplitude / 20) * np.cos(2 * math.pi * frequency * times + math.radians(180 + phase)),
            },
        )


# In the first two the transient sets the amplitude (1.6 dB against the .ac's 1 dB) and the
# .ac the phase (5 deg against 3.5), with the worst transient first and last; in the other two
# the transient sets the phase (6.5 deg) and the .ac the amplitude.
@pytest.mark.parametrize(
    "amplitudes, phases, expected",
    [
        ([1.6, 0.4, 0.2], [3.5, 1.0, 2.0], (1.6, 5.0)),
        ([0.2, 0.4, 1.6], [2.0, 1.0, 3.5], (1.6, 5.0)),
        ([0.3, 0.5, 0.7], [6.5, 1.0, 2.0], (1.0, 6.5)),
        ([0.7, 0.5, 0.3], [2.0, 1.0, -6.5], (1.0, 6.5)),
    ],
)
def test_lo_balun_post_takes_the_worst_of_ac_and_transient(tmp_path, capsys, amplitudes, phases, expected):
    lo_balun_folder(tmp_path, amplitudes, phases)
    assert post.main(["post", "lo_balun", str(tmp_path)]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(values["ac_amplitude_imbalance_db"]) == pytest.approx(1.0, abs=1e-5)
    assert float(values["ac_phase_imbalance_deg"]) == pytest.approx(5.0, abs=1e-5)
    assert float(values["amplitude_imbalance_db"]) == pytest.approx(expected[0], abs=1e-5)
    assert float(values["phase_imbalance_deg"]) == pytest.approx(expected[1], abs=1e-5)


def test_lo_balun_mismatch_post_reads_its_one_transient(tmp_path, capsys):
    lo_balun_folder(tmp_path, [1.6], [6.5], [post.LO_MISMATCH_FREQUENCY])
    assert post.main(["post", "lo_balun_mismatch", str(tmp_path)]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(values["amplitude_imbalance_db"]) == pytest.approx(1.6, abs=1e-5)
    assert float(values["phase_imbalance_deg"]) == pytest.approx(6.5, abs=1e-5)
    (tmp_path / f"lo_balun_{post.tag(post.LO_MISMATCH_FREQUENCY)}.txt").unlink()
    assert post.main(["post", "lo_balun_mismatch", str(tmp_path)]) == 1


def test_lo_balun_post_fails_without_a_transient(tmp_path):
    lo_balun_folder(tmp_path, [0.2, 0.4, 1.6], [2.0, 1.0, 3.5])
    (tmp_path / "lo_balun_2450.txt").unlink()
    assert post.main(["post", "lo_balun", str(tmp_path)]) == 1


def test_conversion_mismatch_post_reads_its_one_frequency(tmp_path, capsys):
    times = samples(70e-9)
    frequency = post.CONVERSION_MISMATCH_FREQUENCY
    output = 0.01 * 10 ** (7.5 / 20) * np.cos(2 * math.pi * 20e6 * times)
    write_table(
        tmp_path / f"conversion_{post.tag(frequency)}.txt",
        {"time": times, "v(rf_in)": 0.01 * np.cos(2 * math.pi * frequency * times), "v(if_p)": output, "v(if_n)": 0 * output},
    )
    assert post.main(["post", "conversion_mismatch", str(tmp_path)]) == 0
    assert printed(capsys, "gain_db") == pytest.approx([7.5], abs=1e-4)


def test_isolation_post_refers_to_the_load(tmp_path, capsys):
    times = lo_samples(post.LO_FREQUENCY, 40e-9)
    # 0.1 V peak into 10 kohm is 0.5 uW, -33 dBm, beside an offset and a second harmonic
    leak = 0.05 + 0.1 * np.cos(2 * math.pi * 2.43e9 * times) + 0.2 * np.cos(4 * math.pi * 2.43e9 * times)
    write_table(tmp_path / "isolation.txt", {"time": times, "v(if_p)": leak / 2, "v(if_n)": -leak / 2})
    assert post.main(["post", "isolation", str(tmp_path)]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(values["lo_if_isolation_db"]) == pytest.approx(28.0103, abs=1e-3)


COMPRESSION_GAINS = [10.0] * 9 + [9.6, 8.6, 7.0, 5.0]


def compression_folder(folder, gains=COMPRESSION_GAINS):
    times = samples(70e-9)
    for power, gain in zip(post.COMPRESSION_DBM, gains):
        rf = 0.01 * np.cos(2 * math.pi * 2.45e9 * times)
        output = 0.01 * 10 ** (gain / 20) * np.cos(2 * math.pi * 20e6 * times)
        write_table(
            post.compression_file(folder, power),
            {"time": times, "v(rf_in)": rf, "v(if_p)": output, "v(if_n)": 0 * output},
        )


def test_compression_post_finds_the_step(tmp_path, capsys):
    compression_folder(tmp_path)
    assert post.main(["post", "compression", str(tmp_path)]) == 0
    assert printed(capsys, "ip1db_dbm") == pytest.approx([-10.8], abs=1e-6)


@pytest.mark.parametrize("power", [-30, -14, -12, -6])
def test_compression_post_needs_every_step_of_the_deck(tmp_path, power):
    compression_folder(tmp_path)
    post.compression_file(tmp_path, power).unlink()
    assert post.main(["post", "compression", str(tmp_path)]) == 1


def test_compression_post_refuses_a_step_the_deck_does_not_take(tmp_path):
    compression_folder(tmp_path)
    shutil.copy(post.compression_file(tmp_path, -6), post.compression_file(tmp_path, -4))
    assert post.main(["post", "compression", str(tmp_path)]) == 1


def noise_folder(folder, holds):
    source = math.sqrt(4 * post.BOLTZMANN * post.T0 * post.SOURCE_OHMS)
    for state in ("a", "b"):
        write_table(
            folder / f"noise_{state}.txt",
            {"frequency": np.array([2.45e9, 2.46e9]), "inoise_spectrum": np.array([source * math.sqrt(2), 0.0])},
        )
    shutil.copy(CASES / holds, folder / "noise_hold.txt")


def test_noise_post_of_a_noiseless_mixer_is_the_sideband_factor(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", str(290.0 - 273.15))
    noise_folder(tmp_path, "noise_hold_held.txt")
    assert post.main(["post", "noise", str(tmp_path)]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(values["quad_gate_a_p_v"]) == pytest.approx(2.15593)
    assert float(values["quad_gate_b_p_v"]) == pytest.approx(1.33981)
    assert float(values["nf_held_a_db"]) == pytest.approx(3.0103, abs=1e-3)
    assert float(values["nf_dsb_db"]) == pytest.approx(3.0103 + 10 * math.log10(math.pi**2 / 8), abs=1e-3)


@pytest.mark.parametrize("holds", ["noise_hold_unheld.txt", "noise_hold_phantom.txt"])
def test_noise_post_refuses_gates_that_were_not_held(tmp_path, capsys, holds):
    noise_folder(tmp_path, holds)
    assert post.main(["post", "noise", str(tmp_path)]) == 1
    assert "nf_dsb_db" not in capsys.readouterr().out


def test_noise_post_fails_without_the_hold_levels(tmp_path):
    noise_folder(tmp_path, "noise_hold_held.txt")
    (tmp_path / "noise_hold.txt").unlink()
    assert post.main(["post", "noise", str(tmp_path)]) == 1


# Power-down runs on a 100 ps grid, with the LO ripple at 2.43 GHz on the supply and the outputs.
PD_STEP = 100e-12
PD_RISE = 19.5e-9
WAKE_FALL = 19.5e-9
WAKE_VOLTS = 0.2
WAKE_TAU = 300e-9


def pd_table(folder, name, times, pd, supply, common):
    ripple = np.sin(2 * math.pi * 2.43e9 * times)
    write_table(
        folder / name,
        {
            "time": times,
            "v(pd)": pd,
            "v(vdd)": np.full_like(times, 1.8),
            "i(vdd)": supply + 200e-6 * ripple,
            "v(if_p)": common + 5e-3 * ripple + 0.1 * ripple,
            "v(if_n)": common + 5e-3 * ripple - 0.1 * ripple,
        },
    )


def power_down_folder(folder, rise=PD_RISE, stop=1.14e-6, fall=None):
    times = np.arange(0.0, stop + PD_STEP / 2, PD_STEP)
    pd = 1.8 * np.clip((times - rise) / 1e-9 + 0.5, 0, 1)
    if fall is not None:
        pd *= np.clip((fall - times) / 1e-9 + 0.5, 0, 1)
    decay = np.exp(-np.clip(times - rise, 0, None) / 50e-9)
    supply = np.where(times > rise, -(4e-6 + 1e-3 * decay), -15e-3)
    pd_table(folder, "power_down.txt", times, pd, supply, np.where(times > rise, 0.0, 0.62))


def wake_folder(folder, fall=WAKE_FALL, stop=1.52e-6):
    times = np.arange(0.0, 140e-9 + PD_STEP / 2, PD_STEP)
    pd_table(folder, "wake_awake.txt", times, 0 * times, np.full_like(times, -15e-3), np.full_like(times, 0.62))
    times = np.arange(0.0, stop + PD_STEP / 2, PD_STEP)
    pd = 1.8 * np.clip((fall - times) / 1e-9 + 0.5, 0, 1)
    settle = np.exp(-np.clip(times - fall, 0, None) / WAKE_TAU)
    common = np.where(times < fall, 0.0, 0.62 + WAKE_VOLTS * settle)
    supply = np.where(times < fall, -4e-6, -15e-3)
    pd_table(folder, "wake.txt", times, pd, supply, common)


def window_mean_of_decay(start, stop):
    return WAKE_VOLTS * WAKE_TAU / (stop - start) * (math.exp(-start / WAKE_TAU) - math.exp(-stop / WAKE_TAU))


def test_power_down_post_reads_the_current_a_microsecond_after_pd_rose(tmp_path, capsys):
    power_down_folder(tmp_path)
    assert post.main(["post", "power_down", str(tmp_path)]) == 0
    assert printed(capsys, "idd_ua") == pytest.approx([4.0], abs=1e-3)


def test_power_down_post_needs_a_settled_current(tmp_path):
    power_down_folder(tmp_path, stop=1.0e-6)
    assert post.main(["post", "power_down", str(tmp_path)]) == 1


def test_power_down_post_needs_pd_to_stay_high(tmp_path):
    power_down_folder(tmp_path, fall=1.1e-6)
    assert post.main(["post", "power_down", str(tmp_path)]) == 1


def test_wake_post_reads_the_wake_against_final_and_awake_levels(tmp_path, capsys):
    wake_folder(tmp_path)
    assert post.main(["post", "wake", str(tmp_path)]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(values["idd_awake_ma"]) == pytest.approx(15.0, abs=1e-6)
    assert float(values["if_cm_awake_v"]) == pytest.approx(0.62, abs=1e-6)

    # worst window is the one that ends 1 us after pd falls, against the final value and the awake one
    final = window_mean_of_decay(1.4e-6, 1.5e-6)
    first = window_mean_of_decay(0.9e-6, 1.0e-6)
    assert float(values["if_cm_final_v"]) == pytest.approx(0.62 + final, abs=1e-6)
    assert float(values["wake_error_mv"]) == pytest.approx(1e3 * (first - final), rel=2e-3)
    assert float(values["wake_level_error_mv"]) == pytest.approx(1e3 * first, rel=2e-3)
    assert 1e3 * (first - final) == pytest.approx(6.87, abs=0.01)
    assert 1e3 * first == pytest.approx(8.47, abs=0.01)
    assert float(values["wake_current_error_pct"]) == pytest.approx(0.0, abs=1e-6)


def test_wake_post_needs_pd_to_fall_and_the_run_to_go_on(tmp_path):
    wake_folder(tmp_path, fall=2e-6, stop=2.5e-6)
    assert post.main(["post", "wake", str(tmp_path)]) == 1
    wake_folder(tmp_path, stop=1.45e-6)
    assert post.main(["post", "wake", str(tmp_path)]) == 1


def test_wake_post_needs_the_awake_run(tmp_path):
    wake_folder(tmp_path)
    (tmp_path / "wake_awake.txt").unlink()
    assert post.main(["post", "wake", str(tmp_path)]) == 1


def row_limit(name):
    with open(Path(__file__).parent.parent / "signoff" / "mixer.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return rows[name]["max"]


def wake_case(capsys, case):
    assert post.main(["post", "wake", str(CASES / case)]) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_wake_rows_pass_a_mixer_that_wakes(capsys):
    values = wake_case(capsys, "wake_woken")
    assert values["wake_level_error_mv"] < row_limit("powerdown_wake_level")
    assert values["wake_current_error_pct"] < row_limit("powerdown_wake_current")
    assert values["wake_error_mv"] < row_limit("powerdown_wake")


def test_wake_rows_fail_a_mixer_that_stays_down(capsys):
    values = wake_case(capsys, "wake_dead")
    assert values["wake_level_error_mv"] == pytest.approx(620.0, rel=1e-3)
    assert values["wake_level_error_mv"] > row_limit("powerdown_wake_level")
    assert values["wake_current_error_pct"] > row_limit("powerdown_wake_current")
    # the settling figure alone reads a dead mixer as settled
    assert values["wake_error_mv"] < row_limit("powerdown_wake")


def test_wake_rows_fail_a_mixer_that_wakes_at_half_current(capsys):
    values = wake_case(capsys, "wake_half_current")
    assert values["wake_current_error_pct"] == pytest.approx(50.0, abs=0.2)
    assert values["wake_current_error_pct"] > row_limit("powerdown_wake_current")
    assert values["wake_level_error_mv"] < row_limit("powerdown_wake_level")


def test_wake_records_are_those_of_their_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("wake_records", CASES / "wake_records.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.main(tmp_path)
    for name in generator.RECORDS:
        for record in ("wake_awake.txt", "wake.txt"):
            assert (tmp_path / name / record).read_text() == (CASES / name / record).read_text()


def test_power_down_post_fails_on_a_missing_or_garbled_file(tmp_path):
    assert post.main(["post", "power_down", str(tmp_path)]) == 1
    shutil.copy(CASES / "power_down_garbled.txt", tmp_path / "power_down.txt")
    assert post.main(["post", "power_down", str(tmp_path)]) == 1


def test_post_refuses_an_unknown_bench(tmp_path):
    assert post.main(["post", "nokit", str(tmp_path)]) == 2
