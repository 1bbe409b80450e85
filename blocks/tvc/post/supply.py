#!/usr/bin/env python3
# ====================================================================
# supply.py
# Average supply current of back-to-back conversions
# ====================================================================

import common


def figures(table):
    times = table["time"]
    half = [0.5 * v for v in table["v(vdd)"]]

    # The first PHI1 edge starts the warm-up conversion. Each later one
    # starts a measured conversion, and the last closes the final one.
    edges = common.rising_crossings(times, table["v(phi1)"], half)
    if len(edges) < 3:
        raise common.PostError(f"{len(edges)} PHI1 edges, where a warm-up and at least "
                               "one measured conversion need 3")
    start, stop = edges[1], edges[-1]

    # The source's current is negative while it drives the converter.
    charge = common.integrate(times, table["i(vdd)"], start, stop)
    return [("iavg_ua", -charge / (stop - start) * 1e6)]


def main():
    path = common.data_path("supply.dat")
    table = common.read_table(path, ["time", "v(vdd)", "v(phi1)", "i(vdd)"])
    common.check_time(path, table["time"])
    return figures(table)


if __name__ == "__main__":
    common.run("supply", main)
