# ====================================================================
# fft_test.py
# FFT post script against hand-worked records
# ====================================================================

import math
import os
import sys
import tomllib
import unittest

from post_test import CASES, LIMITS, POST, PostCase, case

sys.path.insert(0, POST)
import fft  # noqa: E402

FFT = ["sndr_db", "sfdr_db", "thd_db", "signal_mv", "distortion_mv", "noise_mv"]


def stretch_minimum(figure):
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    found = [row["min"] for row in rows if row["figure"] == figure and row.get("stretch")]
    if len(found) != 1:
        raise AssertionError(f"expected one stretch row for {figure}, found {len(found)}")
    return found[0]


# --------------------------------------------------------------------
# Records
# --------------------------------------------------------------------
#
# Every record holds N = 16 samples with the signal 0.4 sin in bin 3.
# Its power is 0.4^2 / 2 = 0.08 V^2 (282.8427 mV rms). Harmonics 2 to 5
# fold to bins 6, 7, 4 and 1. Bins 2, 5 and 8 are noise.

class Records(PostCase):

    def test_largest_spur_above_signal(self):
        # 50 mV offset, H2 2 mV in bin 6, H3 4 mV written at bin 9 and
        # folded to 7, and a 1 mV tone in bin 2. Distortion (4 + 16)e-6 / 2
        # = 1e-5 V^2, noise 0.5e-6 V^2. SNDR 10 log(0.08 / 1.05e-5)
        # = 38.8190 dB, THD 10 log(1e-5 / 0.08) = -39.0309 dB, and the
        # largest spur is H3 above the signal: SFDR 20 log(100) = 40 dB.
        values = self.figures("fft", "fft_spur_above.dat", FFT)
        self.assertAlmostEqual(values["sndr_db"], 10 * math.log10(0.08 / 1.05e-5), delta=1e-6)
        self.assertAlmostEqual(values["thd_db"], 10 * math.log10(1e-5 / 0.08), delta=1e-6)
        self.assertAlmostEqual(values["sfdr_db"], 40.0, delta=1e-6)
        self.assertAlmostEqual(values["signal_mv"], 400 / math.sqrt(2), delta=1e-6)
        self.assertAlmostEqual(values["distortion_mv"], math.sqrt(10), delta=1e-6)
        self.assertAlmostEqual(values["noise_mv"], 1 / math.sqrt(2), delta=1e-6)

    def test_largest_spur_below_signal(self):
        # -30 mV offset, H2 4 mV above H3 2 mV, and H5 5 mV written at
        # bin 15 and folded to 1, below the signal. No noise. Distortion
        # (16 + 4 + 25)e-6 / 2 = 2.25e-5 V^2: SNDR = -THD
        # = 10 log(0.08 / 2.25e-5) = 35.5091 dB, SFDR 20 log(80) = 38.0618 dB.
        values = self.figures("fft", "fft_spur_below.dat", FFT)
        self.assertAlmostEqual(values["sndr_db"], 10 * math.log10(0.08 / 2.25e-5), delta=1e-6)
        self.assertAlmostEqual(values["thd_db"], -values["sndr_db"], delta=1e-6)
        self.assertAlmostEqual(values["sfdr_db"], 20 * math.log10(80), delta=1e-6)
        self.assertAlmostEqual(values["distortion_mv"], math.sqrt(22.5), delta=1e-6)
        self.assertAlmostEqual(values["noise_mv"], 0.0, delta=1e-6)

    def test_largest_spur_not_harmonic(self):
        # H3 1 mV and a 3 mV tone in bin 5. The tone sets the SFDR,
        # 20 log(0.4 / 0.003) = 42.4988 dB, and counts as noise only:
        # SNDR 10 log(0.08 / 5e-6) = 42.0412 dB, THD 10 log(5e-7 / 0.08)
        # = -52.0412 dB.
        values = self.figures("fft", "fft_tone.dat", FFT)
        self.assertAlmostEqual(values["sfdr_db"], 20 * math.log10(0.4 / 0.003), delta=1e-6)
        self.assertAlmostEqual(values["sndr_db"], 10 * math.log10(0.08 / 5e-6), delta=1e-6)
        self.assertAlmostEqual(values["thd_db"], 10 * math.log10(5e-7 / 0.08), delta=1e-6)

    def test_flat(self):
        # 120 mV on every sample: no signal, so every ratio is 0 dB, and
        # the SNDR fails the stretch row on a number.
        values = self.figures("fft", "fft_flat.dat", FFT)
        self.assertEqual(values["sndr_db"], 0.0)
        self.assertEqual(values["sfdr_db"], 0.0)
        self.assertEqual(values["thd_db"], 0.0)
        self.assertAlmostEqual(values["signal_mv"], 0.0, delta=1e-9)
        self.assertLess(values["sndr_db"], stretch_minimum("fft.sndr_db"))

    def test_refused(self):
        # 15 samples of 16, a garbled sample, a bin that changes between
        # rows, and bin 4 of 16 (not coprime)
        for name in ["fft_short.dat", "fft_garbled.dat", "fft_bin_changes.dat",
                     "fft_not_coprime.dat", "missing.dat", "empty.dat", "header_only.dat",
                     "no_header.dat"]:
            with self.subTest(table=name):
                self.assertRefused("fft", case(name))


# --------------------------------------------------------------------
# Spectrum function
# --------------------------------------------------------------------

class Spectrum(unittest.TestCase):

    def test_folding(self):
        # 3 of 16: 6, 9 -> 7, 12 -> 4, 15 -> 1. 101 of 1024: no folding.
        # 2 of 5: 4 -> 1, 6 -> 1 again, 8 -> 2 is the signal, 10 -> 0 is DC.
        self.assertEqual(fft.harmonic_bins(3, 16), [6, 7, 4, 1])
        self.assertEqual(fft.harmonic_bins(101, 1024), [202, 303, 404, 505])
        self.assertEqual(fft.harmonic_bins(2, 5), [1])

    def test_full_record(self):
        # 1024 samples, 0.3 V in bin 101 and 3 mV of H3 in bin 303:
        # SNDR = SFDR = 40 dB, THD -40 dB.
        samples = [0.3 * math.sin(2 * math.pi * 101 * k / 1024)
                   + 0.003 * math.cos(2 * math.pi * 303 * k / 1024) for k in range(1024)]
        result = fft.spectrum(samples, 101)
        self.assertEqual(sorted(result), ["distortion_rms", "noise_rms", "sfdr_db", "signal_rms",
                                          "sndr_db", "thd_db"])
        self.assertAlmostEqual(result["sndr_db"], 40.0, delta=1e-6)
        self.assertAlmostEqual(result["sfdr_db"], 40.0, delta=1e-6)
        self.assertAlmostEqual(result["thd_db"], -40.0, delta=1e-6)
        self.assertAlmostEqual(result["signal_rms"], 0.3 / math.sqrt(2), delta=1e-9)

    def test_refused(self):
        for samples, m in [([0.0] * 16, 0), ([0.0] * 16, 8), ([0.0] * 16, 6),
                           ([0.0, 1.0, math.nan, 0.0, 1.0], 2), ([0.0] * 3, 1)]:
            with self.subTest(count=len(samples), m=m):
                with self.assertRaises(fft.common.PostError):
                    fft.spectrum(samples, m)


if __name__ == "__main__":
    unittest.main()
