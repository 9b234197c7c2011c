#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from block_runs import cpu_seconds  # noqa: E402

RING = ("r1", "r2", "r3", "r4", "r5")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)


class NetlistError(Exception):
    pass


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise NetlistError(f"not a capacitance: {text!r}")
    return float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0)


def subcircuit(text, cell):
    """The lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            if inside or lines:
                raise NetlistError(f"subcircuit {cell} is defined twice")
            inside = True
            continue
        if not inside:
            continue
        if keyword == ".ends":
            return lines
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    if inside:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    raise NetlistError(f"no subcircuit {cell} in the netlist")


def node_capacitance(lines, nodes=RING):
    """Sum of every capacitor on each node, in farads."""
    totals = {node: 0.0 for node in nodes}
    seen = set()
    for line in lines:
        fields = line.split()
        if fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise NetlistError(f"capacitor without two nodes and a value: {line}")
        first, second, amount = fields[1], fields[2], value(fields[3])
        if amount < 0:
            raise NetlistError(f"negative capacitance: {line}")
        for node in (first, second):
            if node in totals:
                totals[node] += amount
                seen.add(node)
    missing = [node for node in nodes if node not in seen]
    if missing:
        raise NetlistError("no capacitor on " + ", ".join(missing))
    return totals


def figures(totals):
    values = [totals[node] * 1e15 for node in RING]
    mean = sum(values) / len(values)
    printed = {f"{node}_ff": amount for node, amount in zip(RING, values)}
    printed["wire_max_ff"] = max(values)
    printed["wire_min_ff"] = min(values)
    printed["spread_pct"] = 100 * (max(values) - min(values)) / mean
    return printed


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise NetlistError("ring bench: SIGNOFF_NETLIST is not set")
    text = Path(netlist).read_text()
    for name, amount in figures(node_capacitance(subcircuit(text, "vco"))).items():
        print(f"{name} = {amount:.4f}")
    print(f"cpu_s = {cpu_seconds():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
