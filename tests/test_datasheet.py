import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from lbm_measure import datasheet, post
from lbm_measure.tones import MeasureError
from test_measure import lo_samples, samples, write_table

CASES = Path(__file__).parent / "cases"


def write_conversion(path, frequency, gain, rf_peak=0.01):
    times = samples(160e-9)
    output = rf_peak * 10 ** (gain / 20) * np.cos(2 * math.pi * 20e6 * times)
    write_table(
        path,
        {
            "time": times,
            "v(rf_in)": rf_peak * np.cos(2 * math.pi * frequency * times),
            "v(if_p)": 0.6 + output / 2,
            "v(if_n)": 0.6 - output / 2,
        },
    )


# return loss


def test_return_loss_of_known_loads():
    frequencies, losses = datasheet.return_loss_curve(CASES / "return_loss_loads.txt")
    assert frequencies == pytest.approx([2.40e9, 2.45e9, 2.50e9, 2.55e9])
    # open, 100 ohm, 25 ohm and 50 + j50 ohm on a 50 ohm source
    assert losses == pytest.approx([0.0, 9.5424, 9.5424, 6.9897], abs=1e-4)


def test_return_loss_does_not_depend_on_the_source_level():
    pin = np.array([2 / 3, 0.6 + 0.2j])
    assert datasheet.return_loss_db(2 * pin, 2.0) == pytest.approx(datasheet.return_loss_db(pin, 1.0))


def test_return_loss_refuses_a_zero_source_and_a_perfect_match():
    with pytest.raises(MeasureError, match="source"):
        datasheet.return_loss_db(np.array([0.5]), np.array([0.0]))
    with pytest.raises(MeasureError, match="reflection"):
        datasheet.return_loss_db(np.array([0.5]), np.array([1.0]))


def test_return_loss_refuses_a_driven_second_port():
    with pytest.raises(MeasureError, match="other port"):
        datasheet.return_loss_curve(CASES / "return_loss_other_driven.txt")


def test_least_in_band_keeps_to_the_band():
    frequencies = np.array([2.30e9, 2.40e9, 2.45e9, 2.50e9, 2.60e9])
    assert datasheet.least_in_band(frequencies, [1.0, 7.0, 5.0, 6.0, 2.0]) == 5.0
    with pytest.raises(MeasureError, match="no point"):
        datasheet.least_in_band(np.array([2.30e9, 2.60e9]), [1.0, 2.0])


# gain sweeps


def test_band_gains_read_every_frequency(tmp_path):
    expected = [8.0, 9.0, 10.0, 11.0, 10.5, 9.5, 7.0]
    for frequency, gain in zip(datasheet.SWEEP_FREQUENCIES, expected):
        write_conversion(tmp_path / f"gain_band_{post.tag(frequency)}.txt", frequency, gain)
    frequencies, gains = datasheet.band_gains(tmp_path)
    assert frequencies == pytest.approx(np.arange(2.30e9, 2.61e9, 50e6))
    assert gains == pytest.approx(expected, abs=1e-4)

    (tmp_path / "gain_band_2550.txt").unlink()
    with pytest.raises(MeasureError, match="gain_band_2550"):
        datasheet.band_gains(tmp_path)


def test_gain_band_post_prints_the_least_in_band(tmp_path, capsys):
    for frequency, gain in zip(datasheet.SWEEP_FREQUENCIES, [3.0, 9.0, 10.0, 8.0, 10.5, 9.5, 7.0]):
        write_conversion(tmp_path / f"gain_band_{post.tag(frequency)}.txt", frequency, gain)
    assert datasheet.main(["datasheet", "gain_band", str(tmp_path)]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(values["gain_least_in_band_db"]) == pytest.approx(8.0, abs=1e-4)
    assert float(values["gain_least_db"]) == pytest.approx(3.0, abs=1e-4)


def test_lo_power_gains_read_every_level(tmp_path):
    expected = [4.0, 8.0, 11.0, 12.5, 13.0, 13.2]
    names = ["m10", "m8", "m6", "m4", "m2", "m0"]
    for name, gain in zip(names, expected):
        write_conversion(tmp_path / f"lo_power_{name}.txt", 2.45e9, gain)
    levels, gains = datasheet.lo_power_gains(tmp_path)
    assert levels == pytest.approx([-10, -8, -6, -4, -2, 0])
    assert gains == pytest.approx(expected, abs=1e-4)


# compression


def compression_folder(folder, gains):
    for level, gain in zip(post.COMPRESSION_DBM, gains):
        rf_peak = math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
        write_conversion(folder / f"compression_m{-level}.txt", 2.45e9, gain, rf_peak)


def test_compression_curve_gives_the_output_and_the_point(tmp_path):
    gains = [10.0] * 8 + [9.8, 9.5, 8.5, 7.0, 5.0]
    compression_folder(tmp_path, gains)
    levels, measured, outputs, point = datasheet.compression_curve(tmp_path)
    assert levels == pytest.approx(np.arange(-30, -5, 2))
    assert measured == pytest.approx(gains, abs=1e-4)
    # -30 dBm into 50 ohm at the pin, 10 dB of voltage gain, into 10 kohm
    assert outputs[0] == pytest.approx(-30 + 10 + 10 * math.log10(50 / 10e3), abs=1e-4)
    assert point == pytest.approx(-11.0, abs=1e-4)


def test_compression_curve_needs_every_step(tmp_path):
    compression_folder(tmp_path, [10.0] * 8 + [9.8, 9.5, 8.5, 7.0, 5.0])
    (tmp_path / "compression_m18.txt").unlink()
    with pytest.raises(MeasureError, match="compression_m18"):
        datasheet.compression_curve(tmp_path)


def test_compression_curve_refuses_a_garbled_step(tmp_path):
    compression_folder(tmp_path, [10.0] * 8 + [9.8, 9.5, 8.5, 7.0, 5.0])
    shutil.copy(CASES / "garbled_wrdata.txt", tmp_path / "compression_m20.txt")
    with pytest.raises(MeasureError):
        datasheet.compression_curve(tmp_path)


# LO balance


def test_lo_balance_curve_keeps_each_point(tmp_path):
    shutil.copy(CASES / "lo_balun_ac_5deg.txt", tmp_path / "lo_balun_ac.txt")
    for frequency, phase in zip(post.BAND, (180.0, 177.0, 182.0)):
        times = lo_samples(frequency, 40e-9)
        write_table(
            tmp_path / f"lo_balun_{post.tag(frequency)}.txt",
            {
                "time": times,
                post.LO_GP: 1.2 + 0.30 * np.cos(2 * math.pi * frequency * times),
                post.LO_GN: 1.2 + 0.30 * np.cos(2 * math.pi * frequency * times + math.radians(phase)),
            },
        )
    ac, tran = datasheet.lo_balance_curve(tmp_path)
    assert ac["frequency"] == pytest.approx([2.40e9, 2.45e9, 2.50e9])
    assert ac["phase"] == pytest.approx([0.0, 5.0, 0.0], abs=1e-5)
    assert ac["amplitude"] == pytest.approx([0.0, 0.0, 1.0], abs=1e-5)
    assert tran["phase"] == pytest.approx([0.0, 3.0, 2.0], abs=1e-5)
    assert tran["amplitude"] == pytest.approx([0.0, 0.0, 0.0], abs=1e-6)

    (tmp_path / "lo_balun_2500.txt").unlink()
    with pytest.raises(MeasureError, match="lo_balun_2500"):
        datasheet.lo_balance_curve(tmp_path)


def test_datasheet_post_refuses_an_unknown_bench(tmp_path):
    assert datasheet.main(["datasheet", "noise", str(tmp_path)]) == 2
