#!/usr/bin/env python3
# ====================================================================
# fft.py
# SNDR, SFDR and THD of a coherent record
# ====================================================================

import cmath
import math

import common

HARMONICS = range(2, 6)

# Powers are held at 1 pV rms or more before a ratio is taken, so that a
# flat record gives 0 dB rather than nan.
FLOOR_V2 = 1e-24


def ratio_db(numerator, denominator):
    return 10.0 * math.log10(max(numerator, FLOOR_V2) / max(denominator, FLOOR_V2))


def bin_powers(samples):
    """Mean-square power of bins 0 to N/2, each bin's negative twin included."""
    count = len(samples)
    twiddles = [cmath.exp(-2j * math.pi * index / count) for index in range(count)]
    powers = []
    for frequency in range(count // 2 + 1):
        total = sum(value * twiddles[(frequency * index) % count]
                    for index, value in enumerate(samples))
        share = 1.0 if frequency == 0 or 2 * frequency == count else 2.0
        powers.append(share * abs(total) ** 2 / count ** 2)
    return powers


def fold(frequency, count):
    """Alias of a bin into the first Nyquist zone, bins 0 to N/2."""
    frequency %= count
    return count - frequency if 2 * frequency > count else frequency


def harmonic_bins(m, count):
    found = []
    for order in HARMONICS:
        frequency = fold(order * m, count)
        if frequency not in (0, m) and frequency not in found:
            found.append(frequency)
    return found


def spectrum(samples, m):
    """Figures of N coherent samples whose signal lies in bin m, no window."""
    count = len(samples)
    if count < 4:
        raise common.PostError(f"{count} samples, where a spectrum needs at least 4")
    if not 0 < m < count / 2:
        raise common.PostError(f"signal bin {m} lies outside 1 to {(count - 1) // 2}")
    if math.gcd(m, count) != 1:
        raise common.PostError(f"signal bin {m} and {count} samples share a factor, "
                               "so the record is not coherent")
    if not all(math.isfinite(value) for value in samples):
        raise common.PostError("a sample is not a finite number")

    powers = bin_powers(samples)
    harmonics = harmonic_bins(m, count)
    others = [frequency for frequency in range(1, len(powers)) if frequency != m]

    signal = powers[m]
    distortion = sum(powers[frequency] for frequency in harmonics)
    noise = sum(powers[frequency] for frequency in others if frequency not in harmonics)
    spur = max(powers[frequency] for frequency in others)
    return {
        "sndr_db":        ratio_db(signal, distortion + noise),
        "sfdr_db":        ratio_db(signal, spur),
        "thd_db":         ratio_db(distortion, signal),
        "signal_rms":     math.sqrt(signal),
        "distortion_rms": math.sqrt(distortion),
        "noise_rms":      math.sqrt(noise),
    }


def figures(path, table):
    count = common.constant(path, table, "points")
    m = common.constant(path, table, "bin")
    if count != int(count) or m != int(m):
        raise common.PostError(f"{path}: record length {count:g} and bin {m:g} must be whole")
    samples = table["vdiff"]
    if len(samples) != count:
        raise common.PostError(f"{path}: {len(samples)} samples, where the record holds {count:g}")

    result = spectrum(samples, int(m))
    return [("sndr_db",       result["sndr_db"]),
            ("sfdr_db",       result["sfdr_db"]),
            ("thd_db",        result["thd_db"]),
            ("signal_mv",     result["signal_rms"] * 1e3),
            ("distortion_mv", result["distortion_rms"] * 1e3),
            ("noise_mv",      result["noise_rms"] * 1e3)]


def main():
    path = common.data_path("fft.dat")
    table = common.read_table(path, ["time", "vdiff", "points", "bin"])
    common.check_time(path, table["time"])
    return figures(path, table)


if __name__ == "__main__":
    common.run("fft", main)
