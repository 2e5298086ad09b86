"""Output noise of the held mixer by schematic device, from the noise_breakdown bench.

Usage, from the project's root: python3 -m lbm_measure.noise_breakdown [FOLDER]
FOLDER defaults to $SIGNOFF_DIR, the run folder of the deck.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import post
from .tones import MeasureError, read_table

FREQUENCY = 2.45e9
SUM_TOLERANCE = 0.01
STATES = ("a", "b")
SOURCE = "rrf"
DUT = "xdut"
TOP = "lbm_mixer"
CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
CONTRIBUTORS = 10

# noise sources that ngspice lists under each device's own total
PARTS = ("thermal", "1overf", "id", "rd", "rs", "rg", "igs", "igd", "igb", "rbdb", "rbpb", "rbpd", "rbps", "rbsb")
PART = re.compile(r"^(.*)[._](" + "|".join(PARTS) + r")$")

MOSFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
RESISTOR = "sky130_fd_pr__res_high_po"


class Subckt:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.instances = []


def read_subckts(paths):
    """Subcircuits of SPICE files by name, each with its ports and its X lines as (name, nets, model, params)."""
    subckts = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error}") from error
        lines = []
        for line in text.splitlines():
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

        current = None
        for line in lines:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = Subckt(fields[1], fields[2:])
                subckts[current.name] = current
            elif keyword.startswith(".ends"):
                current = None
            elif current is not None and keyword.startswith("x"):
                words = [field for field in fields[1:] if "=" not in field]
                params = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
                current.instances.append((fields[0].lower(), words[:-1], words[-1], params))
    return subckts


def device_kind(model, params):
    """The kind of a kit device, with a resistor's drawn width in the kit's cell name (0p35 ... 5p73)."""
    if model in MOSFETS:
        return model
    if model == RESISTOR:
        return f"{RESISTOR}_{float(params['w']):.2f}".replace(".", "p")
    if model.startswith(RESISTOR + "_"):
        return model
    return None


def signature(kind, nets):
    """What an extracted finger and its schematic device share: the kind, gate, bulk and the drain-source pair."""
    if kind in MOSFETS:
        drain, gate, source, bulk = nets
        return (kind, gate, bulk, frozenset((drain, source)))
    return (kind, frozenset(nets[:2]))


def schematic_devices(subckts, cell):
    """Every noisy kit device under a schematic cell, flattened, as name -> (kind, nets).

    Inner nets take the extracted netlist's names: net n of instance x1 is x1_n,
    and a port takes the net that it is wired to.
    """
    devices = {}

    def walk(name, nets, path):
        for instance, wires, model, params in subckts[name].instances:
            mapped = [nets.get(wire, f"{'_'.join(path)}_{wire}" if path else wire) for wire in wires]
            if model in subckts:
                child = subckts[model]
                inner = dict(zip(child.ports, mapped))
                walk(model, inner, path + [instance])
                continue
            kind = device_kind(model, params)
            if kind is not None:
                devices[".".join(path + [instance])] = (kind, mapped)

    if cell not in subckts:
        raise MeasureError(f"no schematic of {cell}")
    walk(cell, {port: port for port in subckts[cell].ports}, [])
    return devices


def joined(names):
    """One label for devices that share every net: xlo.xload_p1+xload_p2."""
    parents = {name.rpartition(".")[0] for name in names}
    if len(names) == 1 or len(parents) > 1:
        return "+".join(names)
    parent = parents.pop()
    return (f"{parent}." if parent else "") + "+".join(name.rpartition(".")[2] for name in names)


def device_groups(extracted, schematic, label):
    """Group name of each extracted device of one cell, by its nets against the schematic's.

    Fingers of schematic devices that share every net (the halves of one device,
    parallel resistors) fall in one group named after all of them. A transistor
    with drain and source on one net is a shorted dummy.
    """
    by_signature = {}
    for name, (kind, nets) in schematic.items():
        by_signature.setdefault(signature(kind, nets), []).append(name)

    groups = {}
    found = set()
    for name, wires, model, params in extracted.instances:
        kind = device_kind(model, params)
        if kind is None:
            continue
        key = signature(kind, wires)
        if key in by_signature:
            groups[name] = f"{label}.{joined(by_signature[key])}"
            found.add(key)
        elif kind in MOSFETS and wires[0] == wires[2]:
            groups[name] = f"{label} dummies"
        else:
            raise MeasureError(f"{label}: extracted {name} ({model} on {' '.join(wires)}) matches no schematic device")

    missing = [name for key, names in by_signature.items() if key not in found for name in names]
    if missing:
        raise MeasureError(f"{label}: no extracted device on the nets of {', '.join(sorted(missing))}")
    return groups


def mixer_groups(cells_path, schematic_paths=None, top=TOP):
    """Group of every extracted device in the run's cells, keyed by (instance in the top cell, device)."""
    schematic = read_subckts(schematic_paths or sorted(CIRCUITS.glob("*.sp")))
    extracted = read_subckts([cells_path])
    if top not in schematic:
        raise MeasureError(f"no schematic of {top}")

    groups = {}
    for instance, _, cell, _ in schematic[top].instances:
        if cell not in extracted:
            raise MeasureError(f"{cells_path}: no extracted {cell}")
        for device, group in device_groups(extracted[cell], schematic_devices(schematic, cell), instance).items():
            groups[(instance, device)] = group
    return groups


def generator_totals(names):
    """The generators that are a device's own total, without the parts listed under them."""
    present = set(names)
    totals = []
    for name in names:
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        part = PART.match(name)
        if part and part.group(1) in present:
            continue
        totals.append(name)
    return totals


def generator_group(name, groups):
    """Group of one generator, from its element path: onoise.m.xdut.xcore.x0.m..., onoise_r.xrlp.rbody, onoise_rrf."""
    element = name[len("onoise"):].lstrip("._")
    path = element.split(".")[1:] if "." in element else [element]
    if path[0] == DUT:
        if len(path) < 3 or (path[1], path[2]) not in groups:
            raise MeasureError(f"generator {name} belongs to no extracted device")
        return groups[(path[1], path[2])]
    return path[0]


def read_state(path):
    """Frequencies, the input and output noise densities and every generator's total, in V/sqrt(Hz)."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    names = list(dict.fromkeys(header[1:]))
    table = read_table(path, names)
    if "onoise_spectrum" not in table or "inoise_spectrum" not in table:
        raise MeasureError(f"{path}: no onoise_spectrum or inoise_spectrum")
    totals = generator_totals(names)
    if not totals:
        raise MeasureError(f"{path}: no noise generators, so .noise ran without its summary")
    return table, totals


def state_breakdown(path, groups):
    """Output noise power of each group at 2.45 GHz, the total and the power gain from the source to the output."""
    table, totals = read_state(path)
    frequencies = table["frequency"]
    index = int(np.argmin(np.abs(frequencies - FREQUENCY)))
    if abs(frequencies[index] - FREQUENCY) > 1e3:
        raise MeasureError(f"{path}: no point at {FREQUENCY / 1e9:.2f} GHz")

    powers = {}
    for name in totals:
        group = generator_group(name, groups)
        powers[group] = powers.get(group, 0.0) + table[name][index] ** 2

    total = table["onoise_spectrum"][index] ** 2
    error = abs(sum(powers.values()) - total) / total
    if error > SUM_TOLERANCE:
        raise MeasureError(f"{path}: groups sum to {100 * error:.2f} % off the total output noise")
    gain = total / table["inoise_spectrum"][index] ** 2
    return powers, total, gain, error


def breakdown(folder, groups):
    """Share of each group in each held state and in their mean, largest mean first.

    The mean is taken on noise referred to the source, as the noise figure
    averages the two held noise factors.
    """
    states = [state_breakdown(Path(folder) / f"noise_{state}.txt", groups) for state in STATES]
    names = set().union(*(powers for powers, _, _, _ in states))
    mean_total = np.mean([total / gain for _, total, gain, _ in states])
    rows = []
    for name in names:
        shares = [powers.get(name, 0.0) / total for powers, total, _, _ in states]
        referred = np.mean([powers.get(name, 0.0) / gain for powers, _, gain, _ in states])
        rows.append((name, *shares, referred / mean_total))
    rows.sort(key=lambda row: -row[-1])
    return rows, max(error for *_, error in states)


def print_breakdown(rows):
    labels = [f"{name} (source)" if name == SOURCE else name for name, *_ in rows]
    width = max(len(label) for label in labels)
    print(f"{'group':<{width}}  state a %  state b %   mean %")
    for label, (_, share_a, share_b, share) in zip(labels, rows):
        print(f"{label:<{width}}  {100 * share_a:9.3f}  {100 * share_b:9.3f}  {100 * share:7.3f}")


def write_breakdown(path, rows):
    with open(path, "w") as handle:
        handle.write("group,state_a_pct,state_b_pct,mean_pct\n")
        for name, share_a, share_b, share in rows:
            handle.write(f"{name},{100 * share_a:.4f},{100 * share_b:.4f},{100 * share:.4f}\n")


def noise_breakdown(folder):
    folder = Path(folder)
    post.noise(folder)

    rows, error = breakdown(folder, mixer_groups(folder / "cells.spice"))
    print_breakdown(rows)
    write_breakdown(folder / "noise_breakdown.csv", rows)

    shares = {name: share for name, _, _, share in rows}
    if SOURCE not in shares:
        raise MeasureError(f"no generator of the source {SOURCE}")
    post.report("source_share_pct", 100 * shares[SOURCE])
    post.report("group_sum_error_pct", 100 * error)
    devices = [row for row in rows if row[0] != SOURCE]
    post.report("largest_share_pct", 100 * devices[0][-1])
    post.report("top_ten_share_pct", 100 * sum(row[-1] for row in devices[:CONTRIBUTORS]))


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m lbm_measure.noise_breakdown [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        noise_breakdown(folder)
    except MeasureError as error:
        print(f"noise_breakdown: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
