#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

CELL = "puf_core"
CLOCK = "xlatch_clkb"
VICTIMS = {"bla": "BLA", "blb": "BLB", "pa": "xlatch_pa", "pb": "xlatch_pb"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class CouplingError(Exception):
    pass


def farads(text):
    match = NUMBER.match(text)
    if not match:
        raise CouplingError(f"not a capacitance: {text!r}")
    value, suffix = match.groups()
    suffix = suffix.lower()
    if suffix.startswith("meg"):
        raise CouplingError(f"not a capacitance: {text!r}")
    if suffix and suffix[0] not in SCALE:
        raise CouplingError(f"unknown unit in {text!r}")
    return float(value) * (SCALE[suffix[0]] if suffix else 1.0)


def cell_lines(text, cell=CELL):
    """The lines of one subcircuit, continuation lines joined."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            lines = [line]
        elif head == ".ends" and inside:
            return lines
        elif inside:
            lines.append(line)
    if inside:
        raise CouplingError(f"subcircuit {cell} has no .ends")
    raise CouplingError(f"no subcircuit {cell}")


def coupling(text, net_a, net_b, cell=CELL):
    """Total capacitance between two nets of the cell, in farads."""
    lines = cell_lines(text, cell)
    nets = set(lines[0].split()[2:])
    total = 0.0
    found = 0
    for line in lines[1:]:
        if line.startswith("*"):
            continue
        words = line.split()
        if words[0][0].lower() != "c":
            nets.update(word for word in words[1:] if "=" not in word)
            continue
        if len(words) < 4:
            raise CouplingError(f"capacitor line not understood: {line!r}")
        a, b = words[1], words[2]
        nets.update((a, b))
        if {a, b} == {net_a, net_b}:
            total += farads(words[3])
            found += 1
    for net in (net_a, net_b):
        if net not in nets:
            raise CouplingError(f"net {net} is not in {cell}")
    if found == 0:
        raise CouplingError(f"no capacitor between {net_a} and {net_b}: is {cell} extracted?")
    return total


def figures(text):
    values = {f"clkb_{name}_ff": coupling(text, CLOCK, net) * 1e15 for name, net in VICTIMS.items()}
    values["clkb_bl_diff_ff"] = values["clkb_bla_ff"] - values["clkb_blb_ff"]
    values["clkb_bl_diff_abs_ff"] = abs(values["clkb_bl_diff_ff"])
    values["clkb_p_diff_ff"] = values["clkb_pa_ff"] - values["clkb_pb_ff"]
    return values


def main(argv):
    if len(argv) > 2:
        raise SystemExit("usage: clock_coupling.py [NETLIST]  (default: $SIGNOFF_DIR/cells.spice)")
    if len(argv) == 2:
        path = Path(argv[1])
    else:
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise SystemExit("SIGNOFF_DIR is not set")
        path = Path(directory) / "cells.spice"
    if not path.is_file():
        raise SystemExit(f"no netlist at {path}")
    try:
        values = figures(path.read_text())
    except CouplingError as error:
        raise SystemExit(f"{path}: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
