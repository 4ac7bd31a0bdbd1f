#!/usr/bin/env python3
"""Write the chain fixture's starting guesses (.nodeset) from its operating points.

The operating point of the chain fixture takes ngspice about 3,300 Newton iterations from
its own start (the direct solve gives up, then dynamic gmin stepping down to the benches'
1e-15), about 10 s a solve, and the psrr bench solves six. Started from every node's
voltage it takes 7 to 18. `make nodesets` solves the chain fixture at codes 0, 32 and 63
and with the half unit moved, at the three corners, and this script writes each node's
voltage at each corner. A node that moves with the code (the trim bits, the DAC's switches,
the signal path that the DAC offsets) is left to the solver, and the fixture's own
code-dependent guesses stand for the up-shifters. A guess only sets where the solve starts:
the solution still meets ngspice's tolerances, and a stale guess costs time, not accuracy.

A run takes a corner's guesses only when it is that corner, which the deck tells from the
parameters that the kit's corner sections set (the hv transistors', the rppd resistor's and
the MIM capacitor's) and from vdd and vddl. Any other run, such as a corner crossing, gets no
guess and solves from ngspice's own start, since another corner's guesses can keep Newton from
converging at all. ngspice's parameters cannot see the temperature (temper is undefined in
.param and .if), so a run that differs from a corner by its temperature alone still takes
that corner's guesses.
"""

import argparse
import re
import sys
from pathlib import Path

# the locked corners: the kit's corner sections and the supplies of each
CORNERS = (
    ("slow_cold", {"mos": "ss", "res": "wcs", "cap": "wcs", "vdd": 3.0, "vddl": 1.08}),
    ("typical", {"mos": "tt", "res": "typ", "cap": "typ", "vdd": 3.3, "vddl": 1.2}),
    ("fast_hot", {"mos": "ff", "res": "bcs", "cap": "bcs", "vdd": 3.6, "vddl": 1.32}),
)

# parameters of the kit's corner libraries that differ between their sections, as a deck sees them
KIT_PARAMETERS = (
    ("cornerMOShv.lib", "mos", ("sg13g2_hv_nmos_dphibo", "sg13g2_hv_pmos_dphibo")),
    ("cornerRES.lib", "res", ("rsh_rppd",)),
    ("cornerCAP.lib", "cap", ("cap_cpara",)),
)
SUPPLIES = ("vdd", "vddl")
# a parameter within this of a corner's value is that corner's
MATCH = 1e-6
CODES = ("0", "32", "63", "32h")
# a chain node that moves by more than this between these runs gets no guess
CODE_STEP = 0.02

LINE = re.compile(r"^(\S+) = (\S+)$")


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


SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
SECTION_END = re.compile(r"^\s*\.endl\b", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def read_section(path, section):
    """{parameter: value} of the plain numbers that a section of a kit library sets."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no corner library")
    values, inside, found = {}, False, False
    for line in path.read_text().splitlines():
        start = SECTION.match(line)
        if start:
            inside = start.group(1).lower() == section.lower()
            found = found or inside
            continue
        if SECTION_END.match(line):
            inside = False
            continue
        match = PARAM.match(line) if inside else None
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    if not found:
        raise ValueError(f"{path}: no section {section}")
    return values


def corner_conditions(models):
    """{corner: [(parameter, value)]}: what a deck at each corner sees, from the kit's libraries."""
    conditions = {}
    for corner, settings in CORNERS:
        terms = []
        for library, kind, names in KIT_PARAMETERS:
            section = f"{kind}_{settings[kind]}"
            values = read_section(Path(models) / library, section)
            for name in names:
                if name not in values:
                    raise ValueError(f"{library}: section {section} sets no {name}")
                terms.append((name, values[name]))
        terms += [(name, settings[name]) for name in SUPPLIES]
        conditions[corner] = terms
    for corner, terms in conditions.items():
        twins = [other for other, others in conditions.items() if other != corner and others == terms]
        if twins:
            raise ValueError(f"{corner} and {twins[0]} look the same to a deck")
    return conditions


def flag(corner):
    return f"nodeset_{corner}"


def corner_flags(conditions):
    """.param lines that are 1 in a run at that corner and 0 elsewhere."""
    lines = []
    for corner, terms in conditions.items():
        test = " && ".join(f"abs({name}-{value:.12g})<{MATCH:g}" for name, value in terms)
        lines.append(f".param {flag(corner)}={{{test}}}")
    return lines


def by_corner(values):
    """An ngspice expression that gives the run's corner's value, inside the block that the flags open."""
    low, typical, high = (f"{values[name]:.6g}" for name, _ in CORNERS)
    (slow, _), _, (fast, _) = CORNERS
    return f"{{{flag(slow)} ? {low} : ({flag(fast)} ? {high} : {typical})}}"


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


def write(path, guesses, what, conditions):
    lines = [f"* starting guesses of the {what}: generated by scripts/nodeset.py from `make nodesets`, do not edit",
             "* each node's operating-point voltage at slow_cold, typical or fast_hot, only in a run at that corner",
             "* (known by the kit's corner parameters, vdd and vddl); any other run solves from ngspice's own start"]
    lines += corner_flags(conditions)
    lines.append(f".if ({' || '.join(flag(corner) for corner in conditions)})")
    lines += [f".nodeset v({name})={by_corner(values)}" for name, values in guesses.items()]
    lines.append(".endif")
    Path(path).write_text("\n".join(lines) + "\n")


# The whole-circuit decks run on KLU, which holds a guess only on a node whose diagonal entry a
# device has made: the host's source nodes and the poly resistors' thermal nodes have none.
SOURCE_NODES = {"src", "vdd", "vddl", "vrefhost"}


def for_top(guesses):
    """The chain's guesses under the whole-circuit fixture's names (the chain is xtop.xchain there)."""
    top = {}
    for name, values in guesses.items():
        if name in SOURCE_NODES or name.endswith(".dt"):
            continue
        top["xtop." + name if name.startswith("xchain.") else name] = values
    return top


def chain_nets(guesses):
    """The guesses on the host's nodes and the chain's own nets, whose names do not depend on
    which blocks are drawn: a block's internal nodes are left out, since the extraction names
    them and a guess on a node that a netlist lacks stops ngspice."""
    return {name: values for name, values in guesses.items()
            if name.count(".") == 0 or (name.startswith("xchain.") and name.count(".") == 1)}


PROBE = re.compile(r"^v(probe_\w+)\s+(\S+)\s+(\S+)\s+dc 0\b", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+\S+\s+(.*)$", re.IGNORECASE)


def probe_gates(guesses, fixture):
    """Guesses for the gate side of each zero-volt probe in the probed chain (bench/chain_probed.inc).

    In nitvox_chain the two pins of a loop break are one net, so the chain's operating point
    has a guess only for the feedback side. The probe holds both sides at one voltage, but with
    no guess on the gate side the direct solve at slow_cold gave up and every analysis fell to
    gmin stepping. A probe on one of the fixture's ports is left out, since the bench names
    that net."""
    text = Path(fixture).read_text() if Path(fixture).is_file() else None
    if text is None:
        raise ValueError(f"{fixture}: no probed fixture")
    ports, gates = set(), {}
    for number, line in enumerate(text.splitlines(), 1):
        subckt = SUBCKT.match(line.strip())
        if subckt:
            ports = {name.lower() for name in subckt.group(1).split()}
            continue
        match = PROBE.match(line.strip())
        if not match:
            continue
        _, feedback, gate = (name.lower() for name in match.groups())
        if feedback in ports or gate in ports:
            continue
        name = "xchain." + feedback
        if name not in guesses:
            raise ValueError(f"{fixture}:{number}: no guess for the probe's feedback node {feedback}")
        gates["xchain." + gate] = guesses[name]
    if not gates:
        raise ValueError(f"{fixture}: no probe between two inner nets")
    return gates


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("runs", type=Path, help="the spec folder of `signoff sim` on bench/nodeset/nodeset.toml")
    parser.add_argument("-o", "--output", type=Path, required=True, help="guesses for bench/chain_fixture.inc")
    parser.add_argument("--top", type=Path, help="the same guesses for bench/top_fixture.inc")
    parser.add_argument("--nets", type=Path, help="the guesses on the chain's own nets, for the drawn blocks' benches")
    parser.add_argument("--probed", nargs=2, type=Path, metavar=("FIXTURE", "OUTPUT"),
                        help="the probed chain, and where to write the guesses on its probes' gate sides")
    parser.add_argument("--models", type=Path, required=True,
                        help="the kit's ngspice model folder, with cornerMOShv.lib, cornerRES.lib and cornerCAP.lib")
    args = parser.parse_args(argv)
    try:
        chain = chain_guesses(args.runs)
        conditions = corner_conditions(args.models)
    except ValueError as error:
        print(f"nodeset: {error}", file=sys.stderr)
        return 1
    try:
        gates = probe_gates(chain, args.probed[0]) if args.probed else None
    except ValueError as error:
        print(f"nodeset: {error}", file=sys.stderr)
        return 1
    write(args.output, chain, "chain fixture", conditions)
    if args.top:
        write(args.top, for_top(chain), "whole-circuit fixture, taken from the chain fixture's at code 32", conditions)
    if args.nets:
        write(args.nets, chain_nets(chain), "drawn blocks' benches, the chain fixture's on the chain's own nets",
              conditions)
    if gates:
        write(args.probed[1], gates, "probed chain's gate sides, the chain fixture's on each probe's feedback side",
              conditions)
    print(f"nodeset: {len(chain)} chain nodes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
