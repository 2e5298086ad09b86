import shutil
from pathlib import Path

import pytest

from lbm_measure import noise_breakdown
from lbm_measure.tones import MeasureError

CASE = Path(__file__).parent / "cases" / "noise_breakdown"
SCHEMATIC = [CASE / "schematic.sp"]

GROUPS = {
    ("xamp", "x0"): "xamp.xh.xm1",
    ("xamp", "x1"): "xamp.xh.xm1",
    ("xamp", "x2"): "xamp.xh.xm2",
    ("xamp", "x3"): "xamp dummies",
    ("xamp", "x4"): "xamp.xh.xr1",
    ("xamp", "x5"): "xamp.xload_a+xload_b",
    ("xamp", "x6"): "xamp.xload_a+xload_b",
}


def copy_case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# grouping by nets


def test_fingers_group_by_schematic_device():
    assert noise_breakdown.mixer_groups(CASE / "cells.spice", SCHEMATIC) == GROUPS


def test_a_finger_on_other_nets_is_refused(tmp_path):
    folder = copy_case(tmp_path)
    edit(folder / "cells.spice", "X2 xh_tail bias vss", "X2 xh_tail in vss")
    with pytest.raises(MeasureError, match="x2 .* matches no schematic device"):
        noise_breakdown.mixer_groups(folder / "cells.spice", SCHEMATIC)


def test_a_schematic_device_without_fingers_is_refused(tmp_path):
    folder = copy_case(tmp_path)
    edit(folder / "cells.spice", "X4 vdd mid vss sky130_fd_pr__res_high_po_0p69 l=5\n", "")
    with pytest.raises(MeasureError, match="no extracted device on the nets of xh.xr1"):
        noise_breakdown.mixer_groups(folder / "cells.spice", SCHEMATIC)


def test_resistor_width_tells_devices_apart(tmp_path):
    folder = copy_case(tmp_path)
    edit(folder / "cells.spice", "X5 mid vdd vss sky130_fd_pr__res_high_po_2p85", "X5 mid vdd vss sky130_fd_pr__res_high_po_1p41")
    with pytest.raises(MeasureError, match="x5 .* matches no schematic device"):
        noise_breakdown.mixer_groups(folder / "cells.spice", SCHEMATIC)


# generators


def test_parts_are_not_counted_twice():
    names = [
        "onoise.m.xdut.xamp.x0.msky130_fd_pr__nfet_01v8",
        "onoise.m.xdut.xamp.x0.msky130_fd_pr__nfet_01v8.id",
        "onoise_r.xdut.xamp.x4.x0.rbody",
        "onoise_r.xdut.xamp.x4.x0.rbody_thermal",
        "onoise_rrf",
        "onoise_rrf_1overf",
        "onoise_rs",
        "onoise_spectrum",
    ]
    assert noise_breakdown.generator_totals(names) == [
        "onoise.m.xdut.xamp.x0.msky130_fd_pr__nfet_01v8",
        "onoise_r.xdut.xamp.x4.x0.rbody",
        "onoise_rrf",
        "onoise_rs",
    ]


def test_generators_land_in_their_groups():
    assert noise_breakdown.generator_group("onoise.m.xdut.xamp.x1.msky130_fd_pr__nfet_01v8", GROUPS) == "xamp.xh.xm1"
    assert noise_breakdown.generator_group("onoise_r.xdut.xamp.x6.x0.rhead", GROUPS) == "xamp.xload_a+xload_b"
    assert noise_breakdown.generator_group("onoise_r.xrlp.rbody", GROUPS) == "xrlp"
    assert noise_breakdown.generator_group("onoise_rrf", GROUPS) == "rrf"


def test_an_unmapped_generator_is_an_error():
    with pytest.raises(MeasureError, match="belongs to no extracted device"):
        noise_breakdown.generator_group("onoise.m.xdut.xamp.x9.msky130_fd_pr__nfet_01v8", GROUPS)


# shares


def test_shares_in_each_state_and_referred_to_the_source():
    rows, error = noise_breakdown.breakdown(CASE, GROUPS)
    shares = {name: (share_a, share_b, share) for name, share_a, share_b, share in rows}
    assert [name for name, *_ in rows] == [
        "xamp.xh.xm2",
        "xamp.xh.xm1",
        "xamp.xload_a+xload_b",
        "rrf",
        "xamp.xh.xr1",
        "xamp dummies",
    ]
    # state b has a quarter of state a's gain, so it weighs four times as much in the mean
    assert shares["xamp.xh.xm1"] == pytest.approx((0.50, 0.18, 0.244), abs=1e-6)
    assert shares["xamp.xh.xm2"] == pytest.approx((0.08, 0.32, 0.272), abs=1e-6)
    assert shares["xamp.xh.xr1"] == pytest.approx((0.08, 0.08, 0.08), abs=1e-6)
    assert shares["xamp.xload_a+xload_b"] == pytest.approx((0.16, 0.24, 0.224), abs=1e-6)
    assert shares["rrf"] == pytest.approx((0.18, 0.18, 0.18), abs=1e-6)
    assert shares["xamp dummies"] == (0.0, 0.0, 0.0)
    assert error < 1e-6


def test_groups_that_miss_the_total_fail(tmp_path):
    folder = copy_case(tmp_path)
    edit(folder / "noise_b.txt", "3e-09 3e-09 7.0710678e-09", "3e-09 3e-09 7.16e-09")
    with pytest.raises(MeasureError, match="groups sum to .* off the total"):
        noise_breakdown.breakdown(folder, GROUPS)


def test_a_run_without_the_summary_fails(tmp_path):
    folder = copy_case(tmp_path)
    for state in ("a", "b"):
        (folder / f"noise_{state}.txt").write_text(
            "frequency inoise_spectrum onoise_spectrum\n"
            "2.40e9 1e-9 2e-9\n2.45e9 1e-9 2e-9\n2.50e9 1e-9 2e-9\n"
        )
    with pytest.raises(MeasureError, match="without its summary"):
        noise_breakdown.breakdown(folder, GROUPS)
