"""Merges the parallel unit transistors of an extracted netlist for simulation.

Magic extracts every common-centroid unit and dummy as a device of its own,
which makes a transient several times slower. Units that share their model,
length, unit width, gate, bulk and channel nets become one device with nf
fingers and the summed width and junctions, as the schematic draws them.
Dummies with every terminal on one net are dropped. Capacitors, resistors and
every other line pass through unchanged.
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")


def parameters(text):
    values = OrderedDict()
    for item in text.split():
        name, _, value = item.partition("=")
        if not value:
            raise SystemExit(f"merge_units: cannot read parameter {item!r}")
        values[name.lower()] = value
    return values


def number(text):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def merge(lines):
    groups = OrderedDict()
    kept = []
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if "nf" in values and number(values["nf"]) != 1:
            raise SystemExit(f"merge_units: {name} already has nf={values['nf']}")
        if drain == gate == source == bulk:
            continue
        channel = tuple(sorted((drain, source)))
        key = (model.lower(), channel, gate, bulk, values["l"], values["w"])
        if key not in groups:
            groups[key] = {"terminals": (drain, gate, source, bulk), "count": 0, "sums": dict.fromkeys(SUMMED, 0.0), "name": name}
        group = groups[key]
        group["count"] += 1
        for field in SUMMED:
            group["sums"][field] += number(values.get(field, "0"))
        kept.append(key)

    out = []
    for item in kept:
        if not isinstance(item, tuple):
            out.append(item)
            continue
        group = groups.pop(item, None)
        if group is None:
            continue
        drain, gate, source, bulk = group["terminals"]
        sums = group["sums"]
        fields = " ".join(f"{field}={sums[field]:.6g}" for field in SUMMED)
        out.append(f"{group['name']} {drain} {gate} {source} {bulk} {item[0]} {fields} l={item[4]} nf={group['count']}\n")
    return out


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 layout/merge_units.py EXTRACTED MERGED")
    with open(argv[1]) as source:
        lines = source.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"merge_units: {argv[1]} holds no subcircuit")
    merged = merge(lines)
    with open(argv[2], "w") as target:
        target.write("* Written by layout/merge_units.py from " + argv[1] + "\n")
        target.writelines(merged)


if __name__ == "__main__":
    main(sys.argv)
