#!/usr/bin/env python3
# ====================================================================
# twins.py
# Total capacitance of twin nodes in a netlist
# ====================================================================

import argparse
import re
import sys

SCALES = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "mil": 25.4e-6,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
    "a":   1e-18,
}

# An optional F after the scale is the unit, as in 1.5fF.  A lone F
# is femto, as SPICE reads it.
VALUE = re.compile(
    r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f)?",
    re.IGNORECASE)

# Rounding in the sum must not fail a difference that equals the limit.
ROUNDING_FF = 1e-9


class NetlistError(Exception):
    pass


# --------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------

def parse_value(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f"value '{text}' is not a number")
    number, scale, unit = match.groups()
    if unit and not scale:
        scale, unit = unit, None
    return float(number) * (SCALES[scale.lower()] if scale else 1.0)


def logical_lines(lines):
    current = None
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if line.startswith("+") and current is not None:
            current[1] += " " + line[1:]
            continue
        if current is not None:
            yield current
        current = [number, line]
    if current is not None:
        yield current


def strip_comment(line):
    if line.startswith("*"):
        return ""
    for mark in (" $", "\t$", ";"):
        if mark in line:
            line = line[:line.index(mark)]
    return line.strip()


def read_netlist(path):
    """Net totals in fF, and the nets in order of first appearance."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")

    totals = {}
    names = {}
    subcircuits = 0
    capacitors = 0

    def net(name):
        key = name.upper()
        if key not in names:
            names[key] = name
            totals[key] = 0.0
        return key

    for number, line in logical_lines(lines):
        line = strip_comment(line)
        if not line:
            continue
        fields = line.split()
        head = fields[0].lower()

        # subcircuit ports
        if head == ".subckt":
            subcircuits += 1
            if subcircuits > 1:
                raise NetlistError(
                    f"{path}:{number}: more than one subcircuit, "
                    "expected one flat subcircuit")
            for port in fields[2:]:
                if "=" not in port:
                    net(port)
            continue

        if not head.startswith("c"):
            continue

        # capacitor
        if len(fields) < 4:
            raise NetlistError(
                f"{path}:{number}: capacitor '{fields[0]}' needs two "
                f"nets and a value, got '{line}'")
        if len(fields) > 4:
            raise NetlistError(
                f"{path}:{number}: capacitor '{fields[0]}' has fields "
                f"after its value ('{' '.join(fields[4:])}')")
        try:
            farads = parse_value(fields[3])
        except ValueError as error:
            raise NetlistError(f"{path}:{number}: {error}")
        capacitors += 1

        # A capacitor from a net to itself holds no charge.
        first, second = net(fields[1]), net(fields[2])
        if first != second:
            totals[first] += farads * 1e15
            totals[second] += farads * 1e15

    if capacitors == 0:
        raise NetlistError(f"{path}: no capacitor found")
    return {names[key]: totals[key] for key in totals}


# --------------------------------------------------------------------
# Pairs
# --------------------------------------------------------------------

def default_pairs(nets):
    upper = {name.upper(): name for name in nets}
    pairs = []
    for name in nets:
        if len(name) > 1 and name[-1] in "aA":
            twin = upper.get(name[:-1].upper() + "B")
            if twin is not None:
                pairs.append((name, twin))
    return pairs


def named_pairs(text):
    pairs = []
    for item in text.split(","):
        parts = item.strip().split(":")
        if len(parts) != 2 or not all(parts):
            raise NetlistError(f"pair '{item}' is not of the form NA:NB")
        pairs.append((parts[0], parts[1]))
    return pairs


def compare(totals, pairs, limit):
    upper = {name.upper(): value for name, value in totals.items()}
    rows = []
    for node_a, node_b in pairs:
        for node in (node_a, node_b):
            if node.upper() not in upper:
                raise NetlistError(f"net {node} is not in the netlist")
        c_a = upper[node_a.upper()]
        c_b = upper[node_b.upper()]
        difference = c_a - c_b
        passed = abs(difference) <= limit + ROUNDING_FF
        rows.append((node_a, node_b, c_a, c_b, difference, passed))
    return rows


def worst(rows):
    return max(rows, key=lambda row: abs(row[4]))


# --------------------------------------------------------------------
# Report
# --------------------------------------------------------------------

def report(rows, limit):
    lines = [
        f"{'node A':<8} {'node B':<8} {'C_A (fF)':>10} {'C_B (fF)':>10} "
        f"{'diff (fF)':>10}  result (limit {limit:g} fF)"]
    for node_a, node_b, c_a, c_b, difference, passed in rows:
        lines.append(
            f"{node_a:<8} {node_b:<8} {c_a:>10.4f} {c_b:>10.4f} "
            f"{difference:>+10.4f}  {'pass' if passed else 'FAIL'}")
    node_a, node_b, _, _, difference, _ = worst(rows)
    lines.append(f"twins: worst = {abs(difference):.4f} fF "
                 f"({node_a}/{node_b})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compare the total capacitance of twin nets.")
    parser.add_argument("netlist")
    parser.add_argument("--pairs",
                        help="comma-separated A:B pairs (default: every "
                             "net ending in A that has a twin ending in B)")
    parser.add_argument("--limit-ff", type=float, default=2.0,
                        help="largest allowed difference in fF (default 2)")
    args = parser.parse_args(argv)
    if not args.limit_ff >= 0:
        parser.error("--limit-ff must be a number of fF, zero or more")

    try:
        totals = read_netlist(args.netlist)
        if args.pairs:
            pairs = named_pairs(args.pairs)
        else:
            pairs = default_pairs(list(totals))
            if not pairs:
                raise NetlistError(
                    f"{args.netlist}: no net ending in A has a twin "
                    "ending in B")
        rows = compare(totals, pairs, args.limit_ff)
    except NetlistError as error:
        print(f"twins: error: {error}", file=sys.stderr)
        return 2

    print(report(rows, args.limit_ff))
    return 0 if all(row[5] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
