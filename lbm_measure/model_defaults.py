"""The defaults of lbm_mixer_model, written from the parameters of one model bench run.

Usage, from the project's root:
python3 -m lbm_measure.model_defaults PARAMS.json --corner CORNER --commit COMMIT
"""

import argparse
import re
import sys
from pathlib import Path

from .model import MODEL_FOLDER, read_params
from .model_bench import FIT_FREQUENCY
from .tones import MeasureError

MODEL = MODEL_FOLDER / "lbm_mixer_model.sv"
GENERATOR = "python3 -m lbm_measure.model_defaults"

AC = f".ac at {FIT_FREQUENCY / 1e9:.2f} GHz"

# module parameter, its source in the model bench
SOURCES = (
    ("g_rf", f"{AC}, 2 abs(v(rf_gp) / v(rf_in))"),
    ("rf_amp_error", f"{AC}, abs(v(rf_gn) / v(rf_gp)) - 1"),
    ("rf_phase_error_deg", f"{AC}, angle of -v(rf_gn) / v(rf_gp)"),
    ("g_sw_max", "tanh fit through the LO at -5 and -11 dBm"),
    ("lo_sat_v", "tanh fit through the LO at -5 and -11 dBm"),
    ("g_buf", ".ac at 20 MHz, ifx to the loads"),
    ("rapp_sat_v", "Rapp fit through the RF at -12 and -6 dBm"),
    ("rapp_p", "Rapp fit through the RF at -12 and -6 dBm"),
    ("lo_amp_error", "transient at -5 dBm LO, abs(v(lo_gn) / v(lo_gp)) - 1"),
    ("lo_phase_error_deg", "transient at -5 dBm LO, angle of -v(lo_gn) / v(lo_gp)"),
    ("ft_gain", "fit through the -5 dBm LO run, LO tone at the loads over lo_cm"),
    ("rf_pin_ratio", f"{AC}, abs(v(rf_in) / v(rf_src))"),
)

HEADER = re.compile(r"^module lbm_mixer_model #\($")
PORTS = re.compile(r"^\) \($")
NOTE = "// Defaults: the model bench's parameters at "
SIGNIFICANT = 10
DEFAULT = re.compile(r"^\s*parameter real (\w+)\s*=\s*([^,\s]+),?\s*//")


def note(corner, commit):
    return (f"{NOTE}{corner}, from signoff sim signoff/mixer.toml model --corner {corner} "
            f"at commit {commit}")


def block(values, corner, commit):
    width = max(len(name) for name, _ in SOURCES)
    lines = [f"    {note(corner, commit)},", f"    // written by {GENERATOR}. Edit them only through it."]
    for index, (name, source) in enumerate(SOURCES):
        value = float(f"{values[name]:.{SIGNIFICANT}g}")
        comma = "," if index < len(SOURCES) - 1 else ""
        lines.append(f"    parameter real {name.upper():<{width}} = {value!r}{comma}  // {source}")
    return lines


def parameter_lines(lines):
    """Indices of the lines between the module's header and its ports."""
    headers = [index for index, line in enumerate(lines) if HEADER.match(line)]
    ports = [index for index, line in enumerate(lines) if PORTS.match(line)]
    if len(headers) != 1 or len(ports) != 1 or ports[0] <= headers[0]:
        raise MeasureError("lbm_mixer_model's parameter list was not found once")
    return headers[0] + 1, ports[0]


def rewrite(text, values, corner, commit):
    lines = text.splitlines()
    first, last = parameter_lines(lines)
    return "\n".join(lines[:first] + block(values, corner, commit) + lines[last:]) + "\n"


def defaults(text):
    """The module's default values, by lower-case parameter name."""
    lines = text.splitlines()
    first, last = parameter_lines(lines)
    values = {}
    for line in lines[first:last]:
        match = DEFAULT.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name, _ in SOURCES if name not in values]
    if missing:
        raise MeasureError(f"no default for {', '.join(missing)}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the model bench's parameters into the model's defaults")
    parser.add_argument("params", type=Path, help="model_params.json of a model bench run")
    parser.add_argument("--corner", required=True, help="the corner of the run, tt for the shipped defaults")
    parser.add_argument("--commit", required=True, help="the commit that the run was made at")
    parser.add_argument("--model", type=Path, default=MODEL)
    arguments = parser.parse_args(argv)
    try:
        values = read_params(arguments.params)
        text = rewrite(arguments.model.read_text(), values, arguments.corner, arguments.commit)
    except MeasureError as error:
        print(f"defaults: {error}", file=sys.stderr)
        return 1
    arguments.model.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
