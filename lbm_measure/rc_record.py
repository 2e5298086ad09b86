"""Write the RC record of the drawn core (doc/rc_record.rst) from the runs of make rc-record.

Usage: python3 -m lbm_measure.rc_record RUNS --corners ss_hot,ff_hot --out doc/rc_record.rst
RUNS holds each signoff sim's --out folder and beside it that run's printed log (rc and rc.log).
Exits 1 after writing the record when a figure could not be taken.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

LIMITS = Path("signoff/mixer.limits.toml")

# runs of each extraction, as folders of RUNS
SIDES = {"c": ("c", "c_supply"), "rc": ("rc",)}

# bench, figure, words, unit, pick among the printed values, decimals
FIGURES = (
    ("lo_balun", "phase_imbalance_deg", "LO balun phase imbalance at the quad gates", "deg", max, 2),
    ("lo_balun", "amplitude_imbalance_db", "LO balun amplitude imbalance at the quad gates", "dB", max, 3),
    ("conversion", "gain_db", "conversion gain, least of 2.40, 2.45 and 2.50 GHz", "dB", min, 2),
    ("conversion", "idd_ma", "supply current with LO and RF applied", "mA", max, 2),
    ("supply_drop", "vdd_drop_mv", "largest vdd drop inside the core", "mV", max, 1),
    ("supply_drop", "vss_rise_mv", "largest vss rise inside the core", "mV", max, 1),
    ("supply_drop", "supply_drop_mv", "vdd drop plus vss rise", "mV", max, 1),
)

FIGURE_ITEM = re.compile(r"^[A-Za-z_]\w*=\S+$")


class Failed:
    def __init__(self, reason):
        self.reason = reason


def bench_lines(log, bench, corner):
    """What signoff printed for one run of a bench: the figure summary or the reason it failed."""
    head = f"{bench} {corner}: "
    return [line[len(head):].strip() for line in log.splitlines() if line.startswith(head)]


def is_summary(text):
    return all(FIGURE_ITEM.match(item) for item in text.split(", "))


def reason_of(text):
    """signoff's reason, without the folder it points to."""
    return re.sub(r";\s*see \S+\s*$", "", text).strip()


def read_log(path):
    try:
        return path.read_text()
    except OSError:
        return None


def printed(path, figure):
    """Every value printed under a figure's name in a post's output."""
    values = []
    try:
        lines = path.read_text().splitlines()
    except OSError:
        return values
    for line in lines:
        name, sign, value = line.partition("=")
        if sign and name.strip() == figure:
            try:
                values.append(float(value))
            except ValueError:
                pass
    return values


def run_of(runs, side, bench, corner):
    """The run folder and signoff's lines for one bench at one corner of a side, or a Failed."""
    missing = []
    empty = []
    for name in SIDES[side]:
        log = read_log(runs / f"{name}.log")
        if log is None:
            missing.append(f"{name}.log")
            continue
        if not log.strip():
            empty.append(f"{name}.log")
        lines = bench_lines(log, bench, corner)
        if lines:
            return runs / name / "spec" / bench / corner, lines
    if missing:
        return Failed(f"no log of the run ({', '.join(missing)})")
    # an empty log is a run cut off before signoff printed anything
    if empty:
        verb = "is" if len(empty) == 1 else "are"
        return Failed(f"the bench did not run to its end: {' and '.join(empty)} {verb} empty")
    return Failed("the bench did not run: signoff printed nothing for it")


def take(runs, side, bench, corner, figure, pick):
    found = run_of(runs, side, bench, corner)
    if isinstance(found, Failed):
        return found
    folder, lines = found
    for line in lines:
        if not is_summary(line):
            return Failed(reason_of(line))
    values = printed(folder / "post.log", figure)
    if not values:
        return Failed(f"{bench} printed no {figure}")
    return pick(values)


def limits_of(path, corner):
    """Limit words of each figure at a corner, from the specification's rows (mismatch and stretch rows left out)."""
    with open(path, "rb") as handle:
        specification = tomllib.load(handle)
    limits = {}
    for row in specification.get("spec", []):
        if row.get("stretch") or row.get("samples") or corner not in row.get("corners", [corner]):
            continue
        unit = row.get("unit", "")
        words = []
        if "min" in row:
            words.append(f"at least {row['min']:g} {unit}".strip())
        if "max" in row:
            words.append(f"at most {row['max']:g} {unit}".strip())
        entry = limits.setdefault(row["figure"], {"words": [], "min": None, "max": None})
        for word in words:
            if word not in entry["words"]:
                entry["words"].append(word)
        if "min" in row:
            entry["min"] = row["min"] if entry["min"] is None else max(entry["min"], row["min"])
        if "max" in row:
            entry["max"] = row["max"] if entry["max"] is None else min(entry["max"], row["max"])
    return limits


def cell(value, decimals, limit):
    if isinstance(value, Failed):
        return f"failed: {value.reason}"
    text = f"{value:.{decimals}f}"
    if limit and ((limit["min"] is not None and value < limit["min"]) or (limit["max"] is not None and value > limit["max"])):
        text += " (missed)"
    return text


def worst_nodes(runs, corner):
    """The lines in which the RC run's supply_drop post names its worst nodes."""
    found = run_of(runs, "rc", "supply_drop", corner)
    if isinstance(found, Failed):
        return []
    folder, _ = found
    try:
        lines = (folder / "post.log").read_text().splitlines()
    except OSError:
        return []
    return [line.strip() for line in lines if line.startswith("worst ")]


def table(runs, corner, limits):
    rows = [["Figure", "Unit", "C only", "RC", "Limit"]]
    failures = 0
    for bench, figure, words, unit, pick, decimals in FIGURES:
        limit = limits.get(f"{bench}.{figure}")
        row = [words, unit]
        for side in ("c", "rc"):
            value = take(runs, side, bench, corner, figure, pick)
            failures += isinstance(value, Failed)
            row.append(cell(value, decimals, limit))
        row.append(", ".join(limit["words"]) if limit else "")
        rows.append(row)

    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {entry}" if entry else "     -" for entry in row[1:])
    return lines, failures


INTRO = """\
RC record of the drawn core
===========================

The sign-off extraction of lbm_core is capacitance only, which makes vdd and vss one node each and leaves out the resistance of every gate line and wire. This record runs the same benches once more on the core extracted by signoff with ``parasitics = "rc"``, on the same layout, and puts the two side by side. It was made by ``make rc-record`` on commit {commit}, at {corners}, without mismatch. In both runs lbm_core is extracted from ``build/layout/lbm_core.gds``, and lbm_if_buffer and lbm_bias are extracted from their own GDS with capacitance only.

The capacitance-only column comes from ``signoff sim signoff/mixer.toml lo_balun conversion``, the sign-off's own configuration. The RC column comes from ``signoff sim benches/rc/rc.toml``, which lists the same cells and benches with ``parasitics = "rc"`` on lbm_core. The supply_drop bench is run from ``benches/rc/rc.toml`` on both extractions, with ``-D parasitics=c`` for the capacitance-only one.

The LO balun's imbalance is the worst of the .ac over 2.40 to 2.50 GHz and the -5 dBm transients at 2.40, 2.45 and 2.50 GHz, as the lo_balun bench prints it, and the conversion gain is the least of the three frequencies of the conversion bench. The supply drop is taken at the operating point with LO and RF applied: a 70 ns transient with the RF at -30 dBm and 2.45 GHz and the LO at -5 dBm and 2.43 GHz, as in the conversion bench, averaged over its last IF period (50 ns). Magic's resistance extraction names the pieces of each supply net ``vdd__*`` and ``vss__*``, and the bench takes the worst of them against the nodes of the core's own vdd and vss ports. The core pins each supply at both ends of its spine, but the RC extraction makes one port node of each, which meets the rest of its net through a single piece, so the drop is taken against one pin, as if the other were left open, and reads high. The capacitance-only netlist has no such pieces, so its drops are zero by construction and are printed as zero. The bench fails on an RC netlist in which it finds none.

A limit is given where the specification has a row on the figure at that corner. A value that misses its limit is marked, and a run or figure that failed is written as failed, with the reason that signoff or the post gave.
"""


def record(runs, corners, commit, limits_path=LIMITS):
    lines = [
        ".. Generated by python3 -m lbm_measure.rc_record (make rc-record) from its runs; regenerate it rather than edit it.",
        "",
    ]
    lines.extend(INTRO.format(commit=commit, corners=" and ".join(corners)).splitlines())
    failures = 0
    for corner in corners:
        lines.extend(["", corner, "-" * len(corner), ""])
        rows, failed = table(runs, corner, limits_of(limits_path, corner))
        failures += failed
        lines.extend(rows)
        nodes = worst_nodes(runs, corner)
        if nodes:
            lines.extend(["", "Where the RC run found its worst supply nodes:", ""])
            lines.extend(f"- ``{node}``" for node in nodes)
    return "\n".join(lines) + "\n", failures


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lbm_measure.rc_record")
    parser.add_argument("runs", type=Path)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--commit", help="default: the file commit in RUNS, which make rc-record writes")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    arguments = parser.parse_args(argv[1:])

    commit = arguments.commit
    if commit is None:
        try:
            commit = (arguments.runs / "commit").read_text().strip()
        except OSError:
            commit = ""
    if not commit:
        print("no commit: give --commit or run make rc-record", file=sys.stderr)
        return 2

    text, failures = record(arguments.runs, arguments.corners.split(","), commit, arguments.limits)
    arguments.out.write_text(text)
    if failures:
        print(f"{arguments.out}: {failures} figures failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
