#!/usr/bin/env python3
# ====================================================================
# noise.py
# Integrated noise of the held difference against kT/C
# ====================================================================

import math

import common

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
AGREEMENT = 0.2
BIAS_LIMIT_V = 1e-3
CAPACITORS = ["c1a", "c1b", "c2a", "c2b"]


def integrate_density(frequencies, densities):
    """Integral of density squared over frequency, each step a power law."""
    total = 0.0
    for i in range(1, len(frequencies)):
        low, high = frequencies[i - 1], frequencies[i]
        first, second = densities[i - 1] ** 2, densities[i] ** 2
        if first == 0.0 or second == 0.0:
            total += 0.5 * (first + second) * (high - low)
            continue
        slope = math.log(second / first) / math.log(high / low)
        if abs(slope + 1.0) < 1e-9:
            total += first * low * math.log(high / low)
        else:
            total += first * low / (slope + 1.0) * ((high / low) ** (slope + 1.0) - 1.0)
    return total


def held_variance(kelvin, c1, c2):
    """kT/C of one half's C2 node once the charge transfer from C1 stops.

    While M1 and M2 conduct, C1 and C2 form a loop whose charge noise is
    kT C1 C2 / (C1 + C2), and C2 holds that charge over its own
    capacitance.
    """
    return BOLTZMANN * kelvin * c1 / (c2 * (c1 + c2))


def figures(path, table):
    frequencies = table["frequency"]
    densities = table["density"]
    if len(frequencies) < 2:
        raise common.PostError(f"{path}: a spectrum needs at least two frequencies")
    if frequencies[0] <= 0:
        raise common.PostError(f"{path}: frequency {frequencies[0]:g} Hz is not positive")
    for earlier, later in zip(frequencies, frequencies[1:]):
        if later <= earlier:
            raise common.PostError(f"{path}: frequency does not rise at {later:g} Hz")
    if any(density < 0 for density in densities):
        raise common.PostError(f"{path}: a noise density is negative")

    # deck settings
    celsius = common.constant(path, table, "celsius")
    caps = {name: common.constant(path, table, name) for name in CAPACITORS}
    bias_error = common.constant(path, table, "bias_error")
    if celsius + ZERO_CELSIUS <= 0:
        raise common.PostError(f"{path}: {celsius:g} C lies below absolute zero")
    for name, value in caps.items():
        if value <= 0:
            raise common.PostError(f"{path}: node capacitance {name} is {value:g} F")
    if bias_error > BIAS_LIMIT_V:
        raise common.PostError(f"{path}: a forced node sits {bias_error * 1e3:g} mV from "
                               "its transfer value, so the bias is not the held one")

    # integrated noise against the two halves' kT/C
    kelvin = celsius + ZERO_CELSIUS
    vn = math.sqrt(integrate_density(frequencies, densities))
    ktc = math.sqrt(held_variance(kelvin, caps["c1a"], caps["c2a"])
                    + held_variance(kelvin, caps["c1b"], caps["c2b"]))
    ratio = vn / ktc
    agrees = 1.0 if abs(ratio - 1.0) <= AGREEMENT else 0.0
    return [("vn_uv", vn * 1e6), ("ktc_uv", ktc * 1e6),
            ("noise_ratio", ratio), ("ktc_agrees", agrees)]


def main():
    path = common.data_path("noise.dat")
    table = common.read_table(path, ["frequency", "density", "celsius", *CAPACITORS,
                                     "bias_error"])
    return figures(path, table)


if __name__ == "__main__":
    common.run("noise", main)
