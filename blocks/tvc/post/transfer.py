#!/usr/bin/env python3
# ====================================================================
# transfer.py
# Gain, INL and saturation of the transfer curve
# ====================================================================

import common

FIT_PS = 100.0
FLAT_MV = 1e-3
FLAT_INL_PCT = 100.0


def figures(skews, outputs):
    points = [(skew * 1e12, vdiff * 1e3) for skew, vdiff in zip(skews, outputs)]

    # least-squares line over +-100 ps
    inside = [(x, y) for x, y in points if abs(x) <= FIT_PS + 1e-6]
    xs = [x for x, _ in inside]
    if len(set(xs)) < 2:
        raise common.PostError(f"fewer than two inputs within +-{FIT_PS:g} ps")
    mean_x = sum(xs) / len(inside)
    mean_y = sum(y for _, y in inside) / len(inside)
    sxx = sum((x - mean_x) ** 2 for x in xs)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in inside)
    gain = sxy / sxx
    intercept = mean_y - gain * mean_x

    # deviation from the line
    # A span under 1 uV is a flat curve, such as shorted outputs. Its INL
    # is printed as 100 % so that the row fails on a number.
    worst = max(abs(y - intercept - gain * x) for x, y in inside)
    span = abs(gain) * (max(xs) - min(xs))
    inl = 100.0 * worst / span if span >= FLAT_MV else FLAT_INL_PCT

    saturation = max(abs(y) for _, y in points)
    return [("gain_mv_per_ps", gain), ("inl_pct", inl), ("sat_mv", saturation)]


def main():
    path = common.data_path("transfer.dat")
    table = common.read_table(path, ["skew", "vdiff"])
    return figures(table["skew"], table["vdiff"])


if __name__ == "__main__":
    common.run("transfer", main)
