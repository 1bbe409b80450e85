#!/usr/bin/env python3
# ====================================================================
# cycle.py
# Conversion and reset time to settled capacitor nodes
# ====================================================================

import sys

import common

TOLERANCE_V = 1e-3

# node, reset level
NODES = [
    ("v(xdut.vc1a)", "vdd"),
    ("v(xdut.vc1b)", "vdd"),
    ("v(vc2a)",      "vss"),
    ("v(vc2b)",      "vss"),
]


def settle_time(times, values, targets):
    """Instant after which a node stays within tolerance, or None."""
    last = None
    for i, (value, target) in enumerate(zip(values, targets)):
        if abs(value - target) > TOLERANCE_V:
            last = i
    if last is None:
        return times[0]
    if last == len(times) - 1:
        return None

    # entry into the band, interpolated
    before = values[last] - targets[last]
    after = values[last + 1] - targets[last + 1]
    edge = TOLERANCE_V if before > 0 else -TOLERANCE_V
    share = (before - edge) / (before - after)
    return times[last] + share * (times[last + 1] - times[last])


def figures(table):
    times = table["time"]
    supply = table["v(vdd)"]
    half = [0.5 * v for v in supply]
    levels = {"vdd": supply, "vss": [0.0] * len(times)}

    # input and reset edges
    phi1 = common.rising_crossings(times, table["v(phi1)"], half)
    if not phi1:
        raise common.PostError("PHI1 never rises through VDD/2")
    start = phi1[0]
    resets = [t for t in common.rising_crossings(times, table["v(rst)"], half) if t > start]
    if not resets:
        raise common.PostError("RST never rises through VDD/2 after PHI1")
    reset = resets[0]

    # The window's end stands in for a node that is still out of the
    # band there, so that an open switch gives a failing figure.
    settled = times[-1]
    instants = []
    for node, level in NODES:
        instant = settle_time(times, table[node], levels[level])
        if instant is None:
            print(f"cycle: {node} is not within {TOLERANCE_V * 1e3:g} mV of {level.upper()} "
                  f"at the window's end", file=sys.stderr)
        instants.append(instant)
    if None not in instants:
        settled = max(instants)

    return [("reset_ns", (settled - reset) * 1e9), ("cycle_ns", (settled - start) * 1e9)]


def main():
    path = common.data_path("cycle.dat")
    columns = ["time", "v(vdd)", "v(phi1)", "v(rst)"] + [node for node, _ in NODES]
    table = common.read_table(path, columns)
    common.check_time(path, table["time"])
    return figures(table)


if __name__ == "__main__":
    common.run("cycle", main)
