import importlib.util
import os
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / ".ci" / "run_seconds.py"
spec = importlib.util.spec_from_file_location("run_seconds", SCRIPT)
run_seconds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_seconds)


def run(folder, log, start, stop, deck=True):
    folder.mkdir(parents=True, exist_ok=True)
    if deck:
        (folder / "run.sp").write_text("* deck\n")
    for name, when in ((f"{log}.cmd", start), (log, stop)):
        (folder / name).write_text("")
        os.utime(folder / name, (when, when))


def test_runs_are_summed_from_command_file_to_log(tmp_path, capsys):
    run(tmp_path / "spec" / "conversion" / "tt", "run.log", 1000.0, 1090.0)
    run(tmp_path / "spec" / "isolation" / "tt" / "3", "run.log", 1000.0, 1030.0)
    run(tmp_path / "spec" / "model" / "ss_hot", "command.log", 2000.0, 2200.0, deck=False)
    run(tmp_path / "faults" / "follower" / "run" / "spec" / "power_down" / "tt", "run.log", 500.0, 507.0)
    # a fault's own log holds no simulation
    run(tmp_path / "faults" / "follower", "run.log", 400.0, 900.0, deck=False)

    runs = run_seconds.run_seconds(tmp_path)
    assert sorted(runs.values()) == pytest.approx([7.0, 30.0, 90.0, 200.0])
    assert run_seconds.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "single-core simulation: 327 s" in out
    assert f"{tmp_path}: faults/follower: 1 runs, 7 s" in out


def test_a_log_without_its_command_file_fails(tmp_path):
    run(tmp_path / "spec" / "conversion" / "tt", "run.log", 1000.0, 1090.0)
    (tmp_path / "spec" / "conversion" / "tt" / "run.log.cmd").unlink()
    assert run_seconds.main([str(tmp_path)]) == 1


def test_a_folder_without_runs_fails(tmp_path):
    assert run_seconds.main([str(tmp_path)]) == 1
    assert run_seconds.main([]) == 2
