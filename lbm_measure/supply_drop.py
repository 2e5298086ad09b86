"""Post script of the supply_drop bench: the worst inner vdd and vss node of the extracted core.

Usage, from the project's root: python3 -m lbm_measure.supply_drop {rc,c} [FOLDER]
The first argument is the core's extraction in the configuration that runs the bench.
FOLDER defaults to $SIGNOFF_DIR, the run folder of the deck.
"""

import sys
from functools import partial
from pathlib import Path

import numpy as np

from .post import dispatch, report
from .tones import MeasureError

RAW = "supply_drop.raw"
NETLIST = "cells.spice"
WINDOW = 50e-9
CORE = "xdut.xcore."
PIN_VDD = "v(vdd)"
SUPPLY_CURRENT = "i(vdd)"


def read_raw(path):
    """Read an ngspice raw file of real vectors, binary or ASCII, as (names, data[point, vector])."""
    try:
        content = Path(path).read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    header = {}
    names = []
    position = 0
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: no Binary: or Values: line")
        line = content[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        if key in ("Binary", "Values"):
            body = key
            break
        if key == "Variables":
            count = int(header.get("No. Variables", "0"))
            for _ in range(count):
                end = content.find(b"\n", position)
                fields = content[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 2:
                    raise MeasureError(f"{path}: short vector list")
                names.append(fields[1])
            continue
        header[key.strip()] = value.strip()

    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{path}: complex data, expected a transient")
    try:
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no point count") from None
    if not names or points < 1:
        raise MeasureError(f"{path}: no data")

    if body == "Binary":
        expected = points * len(names) * 8
        if len(content) - position < expected:
            raise MeasureError(f"{path}: {len(content) - position} bytes of data, expected {expected}")
        data = np.frombuffer(content, dtype="<f8", count=points * len(names), offset=position)
    else:
        # ASCII rows start with the point's index before the first value
        fields = content[position:].decode("ascii").split()
        try:
            values = [float(field) for index, field in enumerate(fields) if index % (len(names) + 1)]
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from error
        if len(values) != points * len(names):
            raise MeasureError(f"{path}: {len(values)} values, expected {points * len(names)}")
        data = np.array(values)
    data = data.reshape(points, len(names))
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return names, data


def window_mean(times, values, length):
    """Mean over the last length of the run, by the trapezoid rule on ngspice's own time points."""
    stop = float(times[-1])
    start = stop - length
    if times[0] > start + 1e-15:
        raise MeasureError(f"the run holds {stop - times[0]:g} s, less than the {length:g} s window")
    inside = times >= start
    t = np.concatenate(([start], times[inside]))
    v = np.concatenate(([np.interp(start, times, values)], values[inside]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / length)


def inner_nodes(names, net):
    """The core's pieces of a supply net, as the RC extraction names them (net__*)."""
    prefix = f"v({CORE}{net}__"
    return [name for name in names if name.startswith(prefix)]


def worst_node(names, data, nodes, level):
    """The node with the largest mean of level(v), and that mean."""
    times = data[:, names.index("time")]
    means = {node: window_mean(times, level(data[:, names.index(node)]), WINDOW) for node in nodes}
    node = max(means, key=means.get)
    return node, means[node]


def device_at(netlist, node):
    """The first device line of the extracted core that touches a node, to say where it is."""
    local = node[len(f"v({CORE}"):-1]
    try:
        with open(netlist) as handle:
            for line in handle:
                fields = line.split()
                if fields and fields[0][0] in "Xx" and local in fields[1:]:
                    return line.strip()
    except OSError:
        pass
    return "no device line found"


def supply_drop(folder, extraction):
    names, data = read_raw(folder / RAW)
    for name in ("time", PIN_VDD, SUPPLY_CURRENT):
        if name not in names:
            raise MeasureError(f"{RAW}: no vector {name}")
    times = data[:, names.index("time")]
    pin = data[:, names.index(PIN_VDD)]
    vdd_nodes = inner_nodes(names, "vdd")
    vss_nodes = inner_nodes(names, "vss")

    report("idd_ma", -1e3 * window_mean(times, data[:, names.index(SUPPLY_CURRENT)], WINDOW))
    report("inner_vdd_nodes", len(vdd_nodes))
    report("inner_vss_nodes", len(vss_nodes))

    if extraction == "c":
        if vdd_nodes or vss_nodes:
            raise MeasureError("inner supply nodes on a capacitance-only netlist")
        print("capacitance-only extraction: vdd and vss are one node each, so every drop is zero by construction")
        for name in ("vdd_drop_mv", "vss_rise_mv", "supply_drop_mv"):
            report(name, 0.0)
        return

    # an RC netlist without them would print a drop of zero that means nothing
    if not vdd_nodes or not vss_nodes:
        raise MeasureError(f"no inner node of vdd or vss in the core ({len(vdd_nodes)} and {len(vss_nodes)} found)")
    vdd_node, vdd_drop = worst_node(names, data, vdd_nodes, lambda values: pin - values)
    vss_node, vss_rise = worst_node(names, data, vss_nodes, lambda values: values)
    print(f"worst vdd node: {vdd_node[2:-1]}, on {device_at(folder / NETLIST, vdd_node)}")
    print(f"worst vss node: {vss_node[2:-1]}, on {device_at(folder / NETLIST, vss_node)}")
    report("vdd_drop_mv", 1e3 * vdd_drop)
    report("vss_rise_mv", 1e3 * vss_rise)
    report("supply_drop_mv", 1e3 * (vdd_drop + vss_rise))


def main(argv):
    return dispatch(argv, {extraction: partial(supply_drop, extraction=extraction) for extraction in ("rc", "c")},
                    "lbm_measure.supply_drop")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
