#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# wireload.py   Adds estimated wire capacitance to SPICE netlists
# ---------------------------------------------------------------------------
"""Append one wire capacitor to every local net of every subcircuit.

A local net is one that a subcircuit's devices touch but that is neither a
port nor a supply. Ports get their wire in the level that owns the net.
"""

import argparse
import fnmatch
import re
import sys

SUPPLIES = {"0", "vdd", "vss", "gnd"}

NODE_COUNT = {"n": 4, "m": 4, "c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "e": 4, "g": 4, "b": 2, "d": 2}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def device_nodes(words):
    kind = words[0][0].lower()
    if kind == "x":
        nodes = []
        for word in words[1:]:
            if "=" in word:
                break
            nodes.append(word)
        return nodes[:-1]
    count = NODE_COUNT.get(kind)
    if count is None:
        raise ValueError(f"unknown device card: {' '.join(words)[:80]}")
    return words[1:1 + count]


def parse_doubled(specs):
    """CELL:NET,NET... patterns of the nets whose wire is doubled."""
    doubled = {}
    for spec in specs:
        cell, _, nets = spec.partition(":")
        patterns = [net for net in nets.split(",") if net]
        if not cell or not patterns:
            raise ValueError(f"--double wants CELL:NET[,NET...], not {spec!r}")
        doubled.setdefault(cell, []).extend(patterns)
    return doubled


def add_wires(text, farads, doubled=None, double_farads=None):
    doubled = doubled or {}
    out = []
    cell, ports, nets = None, [], []
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            cell = words[1]
            ports = [port for port in words[2:] if "=" not in port]
            nets = []
            out.append(line)
            continue
        if head == ".ends":
            local = [net for net in nets if net not in ports and net.lower() not in SUPPLIES]
            patterns = doubled.get(cell, [])
            for index, net in enumerate(local):
                heavy = any(fnmatch.fnmatchcase(net, pattern) for pattern in patterns)
                out.append(f"Cwire{index} {net} 0 {double_farads if heavy else farads}")
            out.append(line)
            ports = []
            continue
        if words and not head.startswith(("*", ".", "$")) and ports is not None and head[0].isalpha():
            for net in device_nodes(words):
                if net not in nets:
                    nets.append(net)
        out.append(line)
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--factor", type=float, default=1.0, help="wire load multiplier (2 for doubled wires)")
    parser.add_argument("--double", action="append", default=[], metavar="CELL:NET,...",
                        help="nets of a subcircuit, as shell patterns, whose wire is doubled on top of --factor")
    args = parser.parse_args()
    farads = f"{{{0.15 * args.factor:g}f*cap_scale}}"
    double_farads = f"{{{0.30 * args.factor:g}f*cap_scale}}"
    with open(args.netlist) as source:
        text = source.read()
    try:
        result = add_wires(text, farads, parse_doubled(args.double), double_farads)
    except ValueError as error:
        sys.exit(f"wireload: {args.netlist}: {error}")
    with open(args.output, "w") as sink:
        sink.write(result)


if __name__ == "__main__":
    main()
