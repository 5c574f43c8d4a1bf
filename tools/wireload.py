#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# wireload.py   Adds estimated wire capacitance to SPICE netlists
# ---------------------------------------------------------------------------
"""Append wire capacitance to every local net of every subcircuit.

A local net is one that a subcircuit's devices touch but that is neither a
port nor a supply. Ports get their wire in the level that owns the net.
A device written with m=K stands for K devices in parallel, each with its
own wire, so a local net gets as many wires as the largest m on it.
"""

import argparse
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


def multiplier(words):
    for word in words[1:]:
        key, _, value = word.partition("=")
        if key.lower() == "m" and value:
            try:
                count = float(value)
            except ValueError:
                raise ValueError(f"m is not a number: {' '.join(words)[:80]}") from None
            if count < 1 or count != int(count):
                raise ValueError(f"m is not a whole count: {' '.join(words)[:80]}")
            return int(count)
    return 1


def add_wires(text, farads):
    out = []
    ports, nets = [], {}
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            ports = [port for port in words[2:] if "=" not in port]
            nets = {}
            out.append(line)
            continue
        if head == ".ends":
            local = [net for net in nets if net not in ports and net.lower() not in SUPPLIES]
            for index, net in enumerate(local):
                count = f" m={nets[net]}" if nets[net] > 1 else ""
                out.append(f"Cwire{index} {net} 0 {farads}{count}")
            out.append(line)
            ports = []
            continue
        if words and not head.startswith(("*", ".", "$")) and ports is not None and head[0].isalpha():
            count = multiplier(words)
            for net in device_nodes(words):
                nets[net] = max(nets.get(net, 1), count)
        out.append(line)
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--factor", type=float, default=1.0, help="wire load multiplier (2 for doubled wires)")
    args = parser.parse_args()
    farads = f"{{{0.15 * args.factor:g}f*cap_scale}}"
    with open(args.netlist) as source:
        text = source.read()
    try:
        result = add_wires(text, farads)
    except ValueError as error:
        sys.exit(f"wireload: {args.netlist}: {error}")
    with open(args.output, "w") as sink:
        sink.write(result)


if __name__ == "__main__":
    main()
