"""Runs of the real-number model of the mixer in Icarus Verilog and Verilator."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .tones import MeasureError

MODEL_FOLDER = Path(__file__).resolve().parent.parent / "model"
SOURCES = (MODEL_FOLDER / "lbm_mixer_model.sv", MODEL_FOLDER / "lbm_mixer_model_tb.sv")
TOP = "lbm_mixer_model_tb"
PARAMS_FILE = "lbm_mixer_params.svh"
PASS_LINE = "lbm_mixer_model self-check passed"
WAVEFORM_FILE = "waveform.txt"

PARAMETERS = (
    "g_rf",
    "rf_amp_error",
    "rf_phase_error_deg",
    "g_sw_max",
    "lo_sat_v",
    "g_buf",
    "rapp_sat_v",
    "rapp_p",
    "lo_amp_error",
    "lo_phase_error_deg",
    "ft_gain",
    "rf_pin_ratio",
    "lo_amp_v",
    "rf_amp_v",
)
POSITIVE = ("g_rf", "g_sw_max", "lo_sat_v", "g_buf", "rapp_sat_v", "rapp_p", "rf_pin_ratio",
            "lo_amp_v", "rf_amp_v")
FIGURES = (
    "model_gain_db",
    "if_amplitude_v",
    "lo_feedthrough_v",
    "g_rf_db",
    "k_rf_db",
    "g_sw_db",
    "g_buf_db",
    "compression_db",
)
SIMULATORS = ("icarus", "verilator")

DB_TOLERANCE = 1e-3
RELATIVE_TOLERANCE = 1e-6
COMPILE_TIMEOUT = 900
RUN_TIMEOUT = 600

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# Inherited flags would reach Verilator's C++ build, and a parent make's jobserver would
# widen it past one job, so the build runs without them.
CLEARED_ENVIRONMENT = ("CFLAGS", "CXXFLAGS", "CPPFLAGS", "LDFLAGS", "OPT", "OPT_FAST",
                       "OPT_SLOW", "OPT_GLOBAL", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")


class ModelError(MeasureError):
    pass


@dataclass
class ModelRun:
    """Figures agreed by every simulator that ran, with the compile time of each."""

    figures: dict
    simulators: tuple
    compile_seconds: dict = field(default_factory=dict)
    waveforms: dict = field(default_factory=dict)


def check_params(params):
    """Refuse a parameter set with a key missing, a value not finite or out of its range.

    Keys beyond the model's parameters (a corner name, say) are left alone.
    """
    if not isinstance(params, dict):
        raise ModelError("the parameters are not a mapping of names to numbers")
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ModelError(f"no parameter {', '.join(missing)}")

    values = {}
    for name in PARAMETERS:
        value = params[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"parameter {name} is {value!r}, not a number")
        value = float(value)
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value}, not finite")
        values[name] = value

    for name in POSITIVE:
        if values[name] <= 0:
            raise ModelError(f"parameter {name} is {values[name]:g}, must be positive")
    if values["ft_gain"] < 0:
        raise ModelError(f"parameter ft_gain is {values['ft_gain']:g}, must not be negative")
    for name in ("rf_amp_error", "lo_amp_error"):
        if values[name] <= -1:
            raise ModelError(f"parameter {name} is {values[name]:g}, must be above -1")
    return values


def read_params(path):
    """The checked parameters of a JSON file, as a model bench writes them."""
    try:
        params = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    return check_params(params)


def write_params(params, path):
    """Write the testbench's include file of localparam lines from a parameter dict."""
    values = check_params(params)
    lines = ["// lbm_measure.model.write_params"]
    for name in PARAMETERS:
        lines.append(f"localparam real {name.upper()} = {values[name]!r};")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def parse_figures(text, source="output"):
    """Every "name = number" line of a simulator's output, as a dict of floats.

    Any line with an equals sign must be a figure line with a finite number, and every
    figure of FIGURES must be there once.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if "=" not in line:
            continue
        match = FIGURE_LINE.match(line)
        if not match or not NUMBER.match(match.group(2)):
            raise ModelError(f"{source}:{number}: not a name = number line: {line.strip()!r}")
        name, value = match.group(1), float(match.group(2))
        if not math.isfinite(value):
            raise ModelError(f"{source}:{number}: {name} is not finite")
        if name in figures:
            raise ModelError(f"{source}:{number}: {name} given twice")
        figures[name] = value

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ModelError(f"{source}: no figure {', '.join(missing)}")
    return figures


def check_passed(text, source="output"):
    lines = [line.strip() for line in text.splitlines()]
    failed = [line for line in lines if "FAILED" in line]
    if failed:
        raise ModelError(f"{source}: {failed[0]}")
    if PASS_LINE not in lines:
        raise ModelError(f"{source}: no line {PASS_LINE!r}")


def compare(first, second, names=SIMULATORS):
    """Raise unless two simulators' figures agree.

    Figures in dB must agree to DB_TOLERANCE, every other figure to RELATIVE_TOLERANCE
    of the larger magnitude.
    """
    one, other = names
    if set(first) != set(second):
        only = sorted(set(first) ^ set(second))
        raise ModelError(f"{one} and {other} print different figures: {', '.join(only)}")

    disagreements = []
    for name in first:
        a, b = first[name], second[name]
        if name.endswith("_db"):
            agree = abs(a - b) <= DB_TOLERANCE
        else:
            agree = abs(a - b) <= RELATIVE_TOLERANCE * max(abs(a), abs(b))
        if not agree:
            disagreements.append(f"{name} {a:.9g} in {one}, {b:.9g} in {other}")
    if disagreements:
        raise ModelError("simulators disagree: " + "; ".join(disagreements))


def _tools(names):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        raise ModelError(f"not on PATH: {', '.join(missing)}")


def _execute(command, folder, log, timeout, environment=None):
    """Run command in folder, write its output to log, return the output and the seconds taken."""
    start = time.monotonic()
    try:
        result = subprocess.run(
            command,
            cwd=folder,
            env=environment,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as error:
        output = error.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        (folder / log).write_text(output)
        raise ModelError(f"{command[0]} timed out after {timeout} s, see {folder / log}") from None
    except OSError as error:
        raise ModelError(f"cannot run {command[0]}: {error}") from error
    seconds = time.monotonic() - start

    (folder / log).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-8:])
        raise ModelError(f"{command[0]} exited {result.returncode}, see {folder / log}\n{tail}")
    return result.stdout, seconds


def _plusargs(folder, waveform):
    return [f"+waveform={folder / WAVEFORM_FILE}"] if waveform else []


def run_icarus(folder, include, waveform=False):
    """Compile and run the testbench in Icarus; returns the output and the compile seconds."""
    _tools(("iverilog", "vvp"))
    folder.mkdir(parents=True, exist_ok=True)
    compile_command = ["iverilog", "-g2012", "-I", str(include), "-s", TOP, "-o", "model.vvp"]
    _, seconds = _execute(compile_command + [str(source) for source in SOURCES], folder,
                          "compile.log", COMPILE_TIMEOUT)
    output, _ = _execute(["vvp", "-n", "model.vvp"] + _plusargs(folder, waveform), folder,
                         "run.log", RUN_TIMEOUT)
    return output, seconds


def run_verilator(folder, include, waveform=False):
    """Build and run the testbench with Verilator on one job; returns the output and build seconds."""
    _tools(("verilator", "make"))
    folder.mkdir(parents=True, exist_ok=True)
    environment = {key: value for key, value in os.environ.items()
                   if key not in CLEARED_ENVIRONMENT}
    build_command = [
        "verilator", "--binary", "--timing", "-j", "1", "-Mdir", "build",
        # -I, not +incdir+, which splits a path at every "+" as signoff's folders for
        # several benches have them
        f"-I{include}", "--top-module", TOP,
    ]
    build_output, seconds = _execute(build_command + [str(source) for source in SOURCES], folder,
                                     "compile.log", COMPILE_TIMEOUT, environment)
    if "-march=native" in build_output:
        raise ModelError(f"the Verilator build used -march=native, see {folder / 'compile.log'}")
    binary = folder / "build" / f"V{TOP}"
    if not binary.is_file():
        raise ModelError(f"Verilator left no {binary}")
    output, _ = _execute([str(binary)] + _plusargs(folder, waveform), folder, "run.log",
                         RUN_TIMEOUT)
    return output, seconds


RUNNERS = {"icarus": run_icarus, "verilator": run_verilator}


def run(params, folder, simulators=SIMULATORS, waveform=False):
    """Run the model's testbench at params in each simulator, under folder/<simulator>.

    Every simulator must pass the self-check and print every figure, and the simulators
    must agree. Returns a ModelRun with the first simulator's figures. With waveform, each
    simulator also writes 10 us of the bench model's outputs to <simulator>/waveform.txt.
    """
    simulators = tuple(simulators)
    if not simulators or any(name not in RUNNERS for name in simulators):
        raise ModelError(f"simulators must be taken from {', '.join(SIMULATORS)}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    write_params(params, folder / PARAMS_FILE)

    outputs, compile_seconds, waveforms = {}, {}, {}
    for name in simulators:
        output, seconds = RUNNERS[name](folder / name, folder, waveform)
        source = str(folder / name / "run.log")
        check_passed(output, source)
        outputs[name] = parse_figures(output, source)
        compile_seconds[name] = seconds
        if waveform:
            path = folder / name / WAVEFORM_FILE
            if not path.is_file():
                raise ModelError(f"{name} wrote no {path}")
            waveforms[name] = path

    first = simulators[0]
    for name in simulators[1:]:
        compare(outputs[first], outputs[name], (first, name))
    return ModelRun(outputs[first], simulators, compile_seconds, waveforms)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m lbm_measure.model PARAMS.json FOLDER", file=sys.stderr)
        return 2
    try:
        result = run(read_params(argv[0]), argv[1])
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in result.figures.items():
        print(f"{name} = {value:.9g}")
    for name in result.simulators:
        print(f"{name} compile {result.compile_seconds[name]:.2f} s", file=sys.stderr)
    print(f"{' and '.join(result.simulators)} agree", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
