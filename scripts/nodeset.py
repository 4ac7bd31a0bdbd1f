#!/usr/bin/env python3
"""Write the bench fixtures' starting guesses (.nodeset) from their operating points.

The operating point of a fixture takes ngspice about 3,300 Newton iterations from its own
start (the direct solve gives up, then dynamic gmin stepping down to the benches' 1e-15);
started from every node's voltage it takes 7 to 40. `make nodesets` solves the chain
fixture at codes 0, 32 and 63 and with the half unit moved, and the whole-circuit fixture
(SAR in reset at code 32), at the three corners, and this script writes each node's voltage
at the corner nearest the run's supply. In the chain a node that moves with the code (the
trim bits, the DAC's switches, the signal path that the DAC offsets) is left to the solver,
and the fixture's own code-dependent guesses stand for the up-shifters. The whole-circuit
fixture runs the KLU solver, which can only hold a guess on a node whose diagonal matrix
entry a device has made, so the host's source nodes and the nodes where only kit resistors
meet (with at most a voltage source) get none. A guess only sets where the solve starts: the solution still meets ngspice's
tolerances, and a stale guess costs time, not accuracy.
"""

import argparse
import re
import sys
from pathlib import Path

# corners of the locked limits, by their supply; a run is given the nearest one's guesses
CORNERS = (("slow_cold", 3.0), ("typical", 3.3), ("fast_hot", 3.6))
CODES = ("0", "32", "63", "32h")
# a chain node that moves by more than this between these runs gets no guess
CODE_STEP = 0.02

LINE = re.compile(r"^(\S+) = (\S+)$")

# the whole-circuit fixture's nodes that the host's sources set
HOST_SOURCES = ("vdd", "vddl", "vrefhost", "clock_host", "reset_host", "src", "srcm")
KIT_RESISTORS = ("rppd", "rsil", "rhigh")


def read_nodes(path):
    """{node: volts} from an ngspice `print all` file; device-internal nodes and branch currents are left out."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no operating point")
    nodes = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: not a node voltage: {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {text!r}") from None
        if "#" in name:
            continue
        nodes[name] = value
    if not nodes:
        raise ValueError(f"{path}: no node voltages")
    return nodes


def by_supply(values):
    """An ngspice expression that gives the value of the corner nearest the run's vdd."""
    low, typical, high = (f"{values[name]:.6g}" for name, _ in CORNERS)
    split_low = (CORNERS[0][1] + CORNERS[1][1]) / 2
    split_high = (CORNERS[1][1] + CORNERS[2][1]) / 2
    return f"{{vdd<{split_low:g} ? {low} : (vdd>{split_high:g} ? {high} : {typical})}}"


def common(tables):
    """Node names in every table, in the first one's order."""
    names = [name for name in tables[0] if all(name in table for table in tables[1:])]
    if not names:
        raise ValueError("the operating points share no node")
    return names


def chain_guesses(runs):
    """{node: {corner: volts}} for the chain nodes that do not move with the code."""
    tables = {(corner, code): read_nodes(Path(runs) / "op_chain" / corner / f"nodes_{code}.txt")
              for corner, _ in CORNERS for code in CODES}
    guesses = {}
    for name in common(list(tables.values())):
        steady = all(abs(tables[corner, code][name] - tables[corner, "32"][name]) <= CODE_STEP
                     for corner, _ in CORNERS for code in CODES)
        if steady:
            guesses[name] = {corner: tables[corner, "32"][name] for corner, _ in CORNERS}
    return guesses


def top_guesses(runs, resistor_only=()):
    """{node: {corner: volts}} for the whole-circuit fixture's nodes that can take a guess."""
    tables = {corner: read_nodes(Path(runs) / "op_top" / corner / "nodes.txt") for corner, _ in CORNERS}
    left_out = set(HOST_SOURCES) | set(resistor_only)
    return {name: {corner: tables[corner][name] for corner, _ in CORNERS}
            for name in common(list(tables.values()))
            if name not in left_out and not name.endswith(".dt")}


def read_subcircuits(paths):
    """{name: (ports, [(nodes, model)])} from SPICE netlists; model is None for a primitive."""
    cells = {}
    for path in paths:
        current = None
        for line in Path(path).read_text().splitlines():
            words = line.split("*")[0].split() if not line.lstrip().startswith("*") else []
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = cells[words[1].lower()] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif keyword.startswith(".ends"):
                current = None
            elif current is None or keyword.startswith("."):
                continue
            elif keyword.startswith("x"):
                positional = [word.lower() for word in words if "=" not in word]
                current[1].append((positional[1:-1], positional[-1], positional[0]))
            else:
                current[1].append(([word.lower() for word in words[1:3]], None, keyword))
    if not cells:
        raise ValueError("no subcircuits in " + ", ".join(map(str, paths)))
    return cells


def resistor_only_nodes(cells, top, prefix):
    """Flat names of the nodes inside `top` (instance `prefix`) where only kit resistors' ends
    and voltage sources meet, so that no device makes their diagonal matrix entry under KLU.

    A resistor's third terminal (its body) counts as a device.
    """
    if top not in cells:
        raise ValueError(f"no subcircuit {top}")
    ends = {}

    def walk(cell, path, nets):
        ports, elements = cells[cell]
        def net(node):
            return nets.get(node, node if node == "0" else f"{path}.{node}")
        for nodes, model, name in elements:
            if model in cells:
                walk(model, f"{path}.{name}", dict(zip(cells[model][0], map(net, nodes))))
            elif model in KIT_RESISTORS:
                for position, node in enumerate(nodes):
                    ends.setdefault(net(node), []).append(position < 2)
            else:
                # a voltage source makes no diagonal entry
                for node in nodes:
                    ends.setdefault(net(node), []).append(name.startswith("v"))

    walk(top, prefix, {port: port for port in cells[top][0]})
    return {node for node, kinds in ends.items() if all(kinds) and node.startswith(prefix + ".")}


def write(path, guesses, what):
    lines = [f"* starting guesses of the {what}: generated by scripts/nodeset.py from `make nodesets`, do not edit",
             "* each node's operating-point voltage at slow_cold, typical or fast_hot, by the run's vdd"]
    lines += [f".nodeset v({name})={by_supply(values)}" for name, values in guesses.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("runs", type=Path, help="the spec folder of `signoff sim` on bench/nodeset/nodeset.toml")
    parser.add_argument("--chain", type=Path, required=True, help="guesses for bench/chain_fixture.inc")
    parser.add_argument("--top", type=Path, required=True, help="guesses for bench/top_fixture.inc")
    parser.add_argument("--netlists", type=Path, nargs="+", required=True,
                        help="the blocks' netlists, which show the nodes where only kit resistors meet")
    args = parser.parse_args(argv)
    try:
        resistor_only = resistor_only_nodes(read_subcircuits(args.netlists), "nitvox_top", "xtop")
        chain, top = chain_guesses(args.runs), top_guesses(args.runs, resistor_only)
    except (ValueError, OSError) as error:
        print(f"nodeset: {error}", file=sys.stderr)
        return 1
    write(args.chain, chain, "chain fixture")
    write(args.top, top, "whole-circuit fixture")
    print(f"nodeset: {len(chain)} chain nodes, {len(top)} whole-circuit nodes, "
          f"{len(resistor_only)} nodes between kit resistors left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
