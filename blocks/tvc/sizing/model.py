#!/usr/bin/env python3
# ====================================================================
# model.py
# Charge-transfer sizing model of the converter
# ====================================================================

import argparse
import json
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import device  # noqa: E402

PARAMS = os.path.join(HERE, "params.json")

RISE = 250e-12
SAMPLE = 5e-9
SKEWS = [step * 10e-12 for step in range(-10, 11)]
VT_STEP = 5e-3
TOLERANCE = 1e-6

# Saturation is read at the end of the full transfer sweep.
SATURATION_SKEW = 500e-12

FINGERS = (1, 64)

MATRIX = [t + j for t in "gds" for j in "gds"]
SWAP = {"g": "g", "d": "s", "s": "d"}
CAPACITANCE = (0.1e-12, 10e-12)


class ModelError(Exception):
    pass


# --------------------------------------------------------------------
# Derivation
# --------------------------------------------------------------------

def derive():
    """Charge conservation in the equal-capacitor case.

    Returns (name, expression, holds) rows.  Each result is derived from
    the conservation law and compared with the expected form by
    simplifying the difference to zero.
    """
    import sympy as sp

    c1, c2, vdd, vt = sp.symbols("C1 C2 VDD Vt", positive=True)
    vc1a, vc2a, vc1b, vc2b, veq = sp.symbols("VC1A VC2A VC1B VC2B Veq")
    rows = []

    def check(name, expression, expected):
        rows.append((name, expression, sp.simplify(expression - expected) == 0))

    # charge of each half
    total = c1 * vdd
    vc1a_general = sp.solve(sp.Eq(c1 * vc1a + c2 * vc2a, total), vc1a)[0]
    vc1b_general = sp.solve(sp.Eq(c1 * vc1b + c2 * vc2b, total), vc1b)[0]
    check("VC1A", vc1a_general, vdd - c2 / c1 * vc2a)

    # equal capacitors
    equal = {c2: c1}
    vc1a_equal = vc1a_general.subs(equal)
    vc1b_equal = vc1b_general.subs(equal)
    check("VC1A (C1 = C2)", vc1a_equal, vdd - vc2a)
    check("VC1B (C1 = C2)", vc1b_equal, vdd - vc2b)

    # cutoff of M2 and M4
    vgs2 = vc1b_equal - vc2a
    vgs4 = vc1a_equal - vc2b
    check("VGS2", vgs2, vdd - vc2a - vc2b)
    check("VGS2 - VGS4", vgs2 - vgs4, 0)
    check("VGS2 - VGS4 (C1 != C2)",
          sp.factor((vc1b_general - vc2a) - (vc1a_general - vc2b)),
          (c2 / c1 - 1) * (vc2a - vc2b))
    stop = sp.solve(sp.Eq(vgs2, vt), vc2b)[0] + vc2a
    check("VC2A + VC2B at cutoff", stop, vdd - vt)

    # one half alone: M2 stays on, so it settles where VC1A = VC2A
    settled = sp.solve(sp.Eq(c1 * veq + c2 * veq, total), veq)[0]
    check("Veq", settled, c1 * vdd / (c1 + c2))
    settled_equal = settled.subs(equal)
    check("Veq (C1 = C2)", settled_equal, vdd / 2)

    # the other half then stops when VGS4 = VC1A - VC2B = Vt
    late = sp.solve(sp.Eq(settled_equal - vc2b, vt), vc2b)[0]
    check("VC2B after Veq", late, vdd / 2 - vt)
    check("VC2A - VC2B, saturated", settled_equal - late, vt)
    return rows


# --------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------

def finite(value, where):
    if not isinstance(value, (int, float)) or isinstance(value, bool) \
            or not math.isfinite(value):
        raise ModelError(f"{where} is not a finite number")
    return float(value)


def load(path):
    try:
        with open(path) as handle:
            params = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path} is not valid JSON: {error}")
    if not isinstance(params, dict) or not params \
            or next(iter(params)) != "generated":
        raise ModelError(f"{path} does not start with the generated key of fit.py")
    try:
        if params["model"]["dc"] != device.DC_NAMES:
            raise ModelError(f"{path} was fitted with other DC parameters; rerun fit.py")
        for key in ("w", "l"):
            values = params["grid"][key]
            if not isinstance(values, list) or len(values) < 2:
                raise ModelError(f"{path} grid {key} is not a list")
            for value in values:
                finite(value, f"grid {key}")
        mismatch = params["mismatch"]
        finite(mismatch["constant_v_um"], "mismatch constant_v_um")
        for key in ("length", "width", "area"):
            pair = mismatch[key]
            if not isinstance(pair, list) or len(pair) != 2:
                raise ModelError(f"{path} mismatch {key} is not a pair")
            for value in pair:
                finite(value, f"mismatch {key}")
        if not isinstance(params["corners"], dict) or not params["corners"]:
            raise ModelError(f"{path} has no corner")
    except (KeyError, TypeError) as error:
        raise ModelError(f"{path} lacks {error}")
    return params


def corner_data(params, name):
    corners = params["corners"]
    if name not in corners:
        raise ModelError(f"--corner {name} is not fitted; "
                         f"choose one of {', '.join(corners)}")
    corner = corners[name]
    try:
        for key in ("temp", "vdd", "mim_unit_f"):
            finite(corner[key], f"{name} {key}")
        for width in params["grid"]["w"]:
            for length in params["grid"]["l"]:
                entry = corner["devices"][f"w{width:g}_l{length:g}"]
                for key in device.DC_NAMES:
                    finite(entry["dc"][key], f"{name} w{width:g}_l{length:g} {key}")
        for length in params["grid"]["l"]:
            table = corner["capacitance"][f"l{length:g}"]
            for axis in ("vsb", "vds", "vgs"):
                values = [finite(v, f"{name} l{length:g} {axis}") for v in table[axis]]
                if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
                    raise ModelError(f"{name} l{length:g} {axis} axis is not rising")
            shape = (len(table["vsb"]), len(table["vds"]), len(table["vgs"]))
            for key in MATRIX:
                cube = table[key]
                if len(cube) != shape[0] or any(
                        len(plane) != shape[1] or any(
                            len(row) != shape[2] or not all(
                                isinstance(x, (int, float)) and math.isfinite(x)
                                for x in row) for row in plane)
                        for plane in cube):
                    raise ModelError(f"{name} l{length:g} {key} table is misshapen")
    except (KeyError, TypeError, IndexError) as error:
        raise ModelError(f"params.json corner {name} lacks {error}")
    nominal = [c["mim_unit_f"] for c in corners.values() if c.get("cap") == "nom"]
    if not nominal:
        raise ModelError("params.json has no corner at nominal capacitance")
    return corner, abs(corner["mim_unit_f"] / nominal[0])


def sigma_vt(mismatch, width, length, fingers):
    """Threshold sigma of one device in V, as the kit computes it.

    sw_mm_vth0_sky130_fd_pr__nfet_01v8 (models_global.spice) over
    sqrt(l w mult), times the length, width and area factors of delvto
    in sky130_fd_pr__nfet_01v8 (models_fet.spice), read by fit.py.
    """
    factor = ((mismatch["length"][0] / length + mismatch["length"][1])
              * (mismatch["width"][0] / width + mismatch["width"][1])
              * (mismatch["area"][0] / (width * length) + mismatch["area"][1]))
    return mismatch["constant_v_um"] / math.sqrt(length * width * fingers) * factor


# --------------------------------------------------------------------
# Devices
# --------------------------------------------------------------------

def bracket(values, x):
    values = sorted(values)
    for low, high in zip(values, values[1:]):
        if low <= x <= high:
            return low, high
    raise ModelError(f"{x} is outside {values[0]:g} to {values[-1]:g}")


def linear(axis, x):
    """Index and weight of x on a sorted axis, clamped at the ends."""
    if x <= axis[0]:
        return 0, 0.0
    if x >= axis[-1]:
        return len(axis) - 2, 1.0
    for k in range(len(axis) - 1):
        if x <= axis[k + 1]:
            return k, (x - axis[k]) / (axis[k + 1] - axis[k])
    return len(axis) - 2, 1.0


class Fet:
    """An nfet of nf fingers, interpolated between fitted geometries.

    Currents are interpolated per um of width, linearly in 1/W and 1/L.
    Capacitance comes from the tables per um of width, linearly in L,
    and includes the junctions to the body.
    """

    def __init__(self, params, corner, width, length, fingers):
        self.ut = device.thermal_voltage(corner["temp"])
        self.shift = 0.0
        grid = params["grid"]
        w0, w1 = bracket(grid["w"], width)
        l0, l1 = bracket(grid["l"], length)
        ww = 0.0 if w1 == w0 else (1 / w0 - 1 / width) / (1 / w0 - 1 / w1)
        wl = 0.0 if l1 == l0 else (1 / l0 - 1 / length) / (1 / l0 - 1 / l1)
        self.parts = []
        for w, weight_w in ((w0, 1 - ww), (w1, ww)):
            for l, weight_l in ((l0, 1 - wl), (l1, wl)):
                weight = weight_w * weight_l
                if weight > 0:
                    entry = corner["devices"][f"w{w:g}_l{l:g}"]
                    dc = [entry["dc"][name] for name in device.DC_NAMES]
                    self.parts.append((weight * fingers * width / w, dc))
        cl = 0.0 if l1 == l0 else (length - l0) / (l1 - l0)
        self.tables = []
        for l, weight in ((l0, 1 - cl), (l1, cl)):
            if weight > 0:
                self.tables.append((weight * fingers * width,
                                    corner["capacitance"][f"l{l:g}"]))

    def current(self, vgs, vds, vsb):
        vgs -= self.shift
        return sum(scale * device.current(dc, vgs, vds, vsb, self.ut)
                   for scale, dc in self.parts)

    def charge(self, vgs, vds, vsb):
        """Capacitance matrix dQt/dVj in F, t and j in gate, drain, source."""
        if vds < 0:
            swapped = self.charge(vgs - vds, -vds, vsb + vds)
            return {t + j: swapped[SWAP[t] + SWAP[j]] for t in "gds" for j in "gds"}
        result = dict.fromkeys(MATRIX, 0.0)
        for scale, table in self.tables:
            i, fi = linear(table["vsb"], vsb)
            j, fj = linear(table["vds"], vds)
            k, fk = linear(table["vgs"], vgs)
            weights = [(di, dj, wi * wj)
                       for di, wi in ((0, 1 - fi), (1, fi))
                       for dj, wj in ((0, 1 - fj), (1, fj))]
            for key in MATRIX:
                cube = table[key]
                value = 0.0
                for di, dj, weight in weights:
                    row = cube[i + di][j + dj]
                    value += weight * ((1 - fk) * row[k] + fk * row[k + 1])
                result[key] += scale * value * 1e-15
        return result


# --------------------------------------------------------------------
# Converter
# --------------------------------------------------------------------

# Dormand-Prince 5(4)
STAGES = [
    [],
    [1 / 5],
    [3 / 40, 9 / 40],
    [44 / 45, -56 / 15, 32 / 9],
    [19372 / 6561, -25360 / 2187, 64448 / 6561, -212 / 729],
    [9017 / 3168, -355 / 33, 46732 / 5247, 49 / 176, -5103 / 18656],
    [35 / 384, 0, 500 / 1113, 125 / 192, -2187 / 6784, 11 / 84],
]
NODES_AT = [0, 1 / 5, 3 / 10, 4 / 5, 8 / 9, 1, 1]
FIFTH = [35 / 384, 0, 500 / 1113, 125 / 192, -2187 / 6784, 11 / 84, 0]
FOURTH = [5179 / 57600, 0, 7571 / 16695, 393 / 640, -92097 / 339200,
          187 / 2100, 1 / 40]


def invert(matrix):
    size = len(matrix)
    rows = [list(row) + [1.0 if i == j else 0.0 for j in range(size)]
            for i, row in enumerate(matrix)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        value = rows[column][column]
        rows[column] = [x / value for x in rows[column]]
        for row in range(size):
            factor = rows[row][column]
            if row != column and factor:
                rows[row] = [x - factor * y for x, y in zip(rows[row], rows[column])]
    return [row[size:] for row in rows]


class Converter:
    """Both halves with their inner nodes.

    State: VC1A, NA, VC2A, VC1B, NB, VC2B.  Half A is M1 (VC1A to NA,
    gate PHI1) in series with M2 (NA to VC2A, gate VC1B); half B is M3
    and M4 likewise.  Each device adds its capacitance matrix, taken at
    the bias where a step starts and held over the step.  PHI1 starts
    its ramp at t = 0 and PHI2 at the skew.
    """

    def __init__(self, switch_a, throttle_a, switch_b, throttle_b, c1, c2, vdd):
        self.switch = (switch_a, switch_b)
        self.throttle = (throttle_a, throttle_b)
        self.c1 = c1
        self.c2 = c2
        self.vdd = vdd

    def inputs(self, t, skew):
        result = []
        for start in (0.0, skew):
            x = (t - start) / RISE
            level = self.vdd * min(max(x, 0.0), 1.0)
            slope = self.vdd / RISE if 0.0 <= x < 1.0 else 0.0
            result.append((level, slope))
        return result

    def devices(self):
        """Each device as (fet, drain, gate, source) node numbers.

        A node number of -1 is PHI1 and -2 is PHI2.  A throttle's gate is
        the other half's C1, so its gate charge enters that node's row
        and couples the halves.
        """
        result = []
        for half in (0, 1):
            top, inner, bottom = 3 * half, 3 * half + 1, 3 * half + 2
            result.append((self.switch[half], top, -1 - half, inner))
            result.append((self.throttle[half], inner, 3 * (1 - half), bottom))
        return result

    def capacitance(self, state, inputs):
        matrix = [[0.0] * 6 for _ in range(6)]
        for half in (0, 1):
            matrix[3 * half][3 * half] += self.c1
            matrix[3 * half + 2][3 * half + 2] += self.c2

        # Input edges enter as currents through the switches' charge.
        injection = [[0.0, 0.0] for _ in range(6)]
        for fet, drain, gate, source in self.devices():
            voltage = {"d": drain, "g": gate, "s": source}
            level = {t: (state[n] if n >= 0 else inputs[-1 - n][0])
                     for t, n in voltage.items()}
            charge = fet.charge(level["g"] - level["s"],
                                level["d"] - level["s"], level["s"])
            for taker, row in voltage.items():
                if row < 0:
                    continue
                for driver, column in voltage.items():
                    value = charge[taker + driver]
                    if column >= 0:
                        matrix[row][column] += value
                    else:
                        injection[row][-1 - column] += value
        return invert(matrix), injection

    def rates(self, t, state, skew, inverse, injection):
        inputs = self.inputs(t, skew)
        rhs = []
        for half in (0, 1):
            v1, vn, v2 = state[3 * half:3 * half + 3]
            vg = state[3 * (1 - half)]
            level = inputs[half][0]
            upper = self.switch[half].current(level - vn, v1 - vn, vn)
            lower = self.throttle[half].current(vg - v2, vn - v2, v2)
            rhs += [-upper, upper - lower, lower]
        slopes = (inputs[0][1], inputs[1][1])
        rhs = [value - row[0] * slopes[0] - row[1] * slopes[1]
               for value, row in zip(rhs, injection)]
        return [sum(a * b for a, b in zip(row, rhs)) for row in inverse]

    def run(self, skew):
        """Node voltages at the sample, 5 ns after PHI1's 50 % point."""
        state = [self.vdd, 0.0, 0.0, self.vdd, 0.0, 0.0]
        t = min(0.0, skew)
        end = RISE / 2 + SAMPLE
        corners = sorted({0.0, RISE, skew, skew + RISE, end})
        step = 1e-13
        for _ in range(100000):
            if t >= end - 1e-18:
                return state
            limit = min(c for c in corners if c > t + 1e-18)
            h = min(step, limit - t)
            inverse, injection = self.capacitance(state, self.inputs(t, skew))
            slopes = []
            for stage in range(7):
                trial = [x + h * sum(a * k[n] for a, k in zip(STAGES[stage], slopes))
                         for n, x in enumerate(state)]
                slopes.append(self.rates(t + NODES_AT[stage] * h, trial, skew,
                                         inverse, injection))
            fifth = [x + h * sum(b * k[n] for b, k in zip(FIFTH, slopes))
                     for n, x in enumerate(state)]
            fourth = [x + h * sum(b * k[n] for b, k in zip(FOURTH, slopes))
                      for n, x in enumerate(state)]
            error = max(abs(a - b) for a, b in zip(fifth, fourth)) / TOLERANCE
            if not all(math.isfinite(x) for x in fifth):
                error = math.inf
            if error <= 1.0:
                t += h
                state = fifth
            step = h * min(5.0, max(0.2, 0.9 * max(error, 1e-10) ** -0.2))
            if step < 1e-16:
                break
        raise ModelError(f"integration failed at {t * 1e12:.1f} ps, skew "
                         f"{skew * 1e12:.0f} ps")

    def output(self, skew):
        state = self.run(skew)
        return state[2] - state[5]


# --------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------

def slope(xs, ys):
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    return (sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
            / sum((x - mean_x) ** 2 for x in xs))


def figures(params, corner_name, w, nf, l, w2, nf2, l2, c):
    corner, cap_scale = corner_data(params, corner_name)
    switch = [Fet(params, corner, w, l, nf) for _ in range(2)]
    throttle = [Fet(params, corner, w2, l2, nf2) for _ in range(2)]
    capacitance = c * cap_scale
    converter = Converter(switch[0], throttle[0], switch[1], throttle[1],
                          capacitance, capacitance, corner["vdd"])

    outputs = [converter.output(skew) for skew in SKEWS]
    gain = slope(SKEWS, outputs) * 1e-9
    saturation = converter.output(SATURATION_SKEW)

    # Output shift per volt of M2 threshold, from a symmetric step.
    throttle[0].shift = VT_STEP
    high = converter.output(0.0)
    throttle[0].shift = -VT_STEP
    low = converter.output(0.0)
    throttle[0].shift = 0.0
    sensitivity = abs(high - low) / (2 * VT_STEP)

    # M2's gate charge on C1B when a conversion starts
    gate = throttle[0].charge(corner["vdd"], 0.0, 0.0)["gg"]

    # share of M2 and M4 in mean +- 3 sigma
    sigma = sigma_vt(params["mismatch"], w2, l2, nf2)
    offset = (3 * math.sqrt(2) * sigma * 1e3 * sensitivity / gain
              if gain > 0 else math.inf)
    return {
        "gain_mv_per_ps": gain,
        "sat_mv": saturation * 1e3,
        "offset_3sigma_ps": offset,
        "sensitivity_v_per_v": sensitivity,
        "sigma_vt_mv": sigma * 1e3,
        "c_corner_pf": capacitance * 1e12,
        "gate_pf": gate * 1e12,
    }


# --------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9}


def capacitance_value(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpn]?)F?", text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a capacitance such as 1p")
    value = float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
    if not match.group(2) and value >= 1e-3:
        value *= 1e-12
    return value


def check_range(option, value, low, high, unit=""):
    if not low <= value <= high:
        raise ModelError(f"{option} {value:g}{unit} is outside {low:g} to {high:g}{unit}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Sizing model of the converter: derivation checks, gain, "
                    "saturation and the M2/M4 share of the offset")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--w", type=float, default=5.0, help="M1/M3 finger width, um")
    parser.add_argument("--nf", type=int, default=16, help="M1/M3 fingers")
    parser.add_argument("--l", type=float, default=0.15, help="M1/M3 length, um")
    parser.add_argument("--w2", type=float, help="M2/M4 finger width, um (default --w)")
    parser.add_argument("--nf2", type=int, help="M2/M4 fingers (default --nf)")
    parser.add_argument("--l2", type=float, default=0.15, help="M2/M4 length, um")
    parser.add_argument("--c", type=capacitance_value, default=1e-12,
                        help="C1 = C2 at nominal capacitance (1p, 2.2p; "
                             "a bare number is in pF)")
    parser.add_argument("--params", default=PARAMS)
    args = parser.parse_args(argv)
    w2 = args.w if args.w2 is None else args.w2
    nf2 = args.nf if args.nf2 is None else args.nf2

    try:
        params = load(args.params)
        widths, lengths = params["grid"]["w"], params["grid"]["l"]
        for option, value in (("--w", args.w), ("--w2", w2)):
            check_range(option, value, min(widths), max(widths), " um")
        for option, value in (("--l", args.l), ("--l2", args.l2)):
            check_range(option, value, min(lengths), max(lengths), " um")
        for option, value in (("--nf", args.nf), ("--nf2", nf2)):
            check_range(option, value, *FINGERS)
        check_range("--c", args.c * 1e12, CAPACITANCE[0] * 1e12,
                    CAPACITANCE[1] * 1e12, " pF")
        corner_data(params, args.corner)
    except ModelError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 2

    failed = 0
    for name, expression, holds in derive():
        print(f"{name:26s} = {expression}    [{'holds' if holds else 'FAILS'}]")
        failed += not holds
    if failed:
        print(f"model: {failed} derivation checks fail", file=sys.stderr)
        return 1

    try:
        result = figures(params, args.corner, args.w, args.nf, args.l,
                         w2, nf2, args.l2, args.c)
    except ModelError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 2
    print(f"corner = {args.corner}")
    print(f"gain_mv_per_ps = {result['gain_mv_per_ps']:.4f}")
    print(f"sat_mv = {result['sat_mv']:.1f}")
    print(f"offset_3sigma_ps = {result['offset_3sigma_ps']:.3f}")
    print(f"sensitivity_v_per_v = {result['sensitivity_v_per_v']:.4f}")
    print(f"sigma_vt_mv = {result['sigma_vt_mv']:.4f}")
    print(f"c_corner_pf = {result['c_corner_pf']:.4f}")
    print(f"gate_pf = {result['gate_pf']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
