#!/usr/bin/env python3
# ====================================================================
# offset.py
# Input-referred offset from a few transfer points
# ====================================================================

import common

FLAT_MV = 1e-3
NO_CROSSING_PS = 1000.0


def crossing(skews, outputs):
    points = sorted((skew * 1e12, vdiff * 1e3) for skew, vdiff in zip(skews, outputs))
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    if len(points) < 2:
        raise common.PostError("at least two points are needed")
    if len(set(xs)) != len(xs):
        raise common.PostError("an input appears twice")

    # A flat curve has no crossing to find.
    if max(ys) - min(ys) < FLAT_MV:
        return NO_CROSSING_PS

    # bracketed crossings, the one nearest 0 ps
    found = [x for x, y in points if y == 0]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 * y1 < 0:
            found.append(x0 - y0 * (x1 - x0) / (y1 - y0))
    if found:
        return min(found, key=abs)

    # Unbracketed, the line through the end pair nearer zero is extended.
    # A pair that moves away from zero has no crossing outside the points.
    if abs(ys[0]) <= abs(ys[-1]):
        side, (x0, y0), (x1, y1) = -1, points[0], points[1]
    else:
        side, (x0, y0), (x1, y1) = 1, points[-2], points[-1]
    if y1 == y0:
        return side * NO_CROSSING_PS
    x = x0 - y0 * (x1 - x0) / (y1 - y0)
    if (side < 0 and x > xs[0]) or (side > 0 and x < xs[-1]):
        return side * NO_CROSSING_PS
    return max(-NO_CROSSING_PS, min(NO_CROSSING_PS, x))


def main():
    path = common.data_path("offset.dat")
    table = common.read_table(path, ["skew", "vdiff"])
    return [("offset_ps", crossing(table["skew"], table["vdiff"]))]


if __name__ == "__main__":
    common.run("offset", main)
