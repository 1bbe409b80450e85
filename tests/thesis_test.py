# ====================================================================
# thesis_test.py
# Records, interpolation and inputs of the thesis sweep
# ====================================================================

import importlib.util
import math
import os
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "blocks", "tvc", "sizing", "thesis.py")
CASES = os.path.join(ROOT, "tests", "cases", "thesis")

spec = importlib.util.spec_from_file_location("thesis", SCRIPT)
thesis = importlib.util.module_from_spec(spec)
spec.loader.exec_module(thesis)

GAIN_MV_PER_PS = 2.0
OFFSET_MV = 3.0


def case(name):
    return os.path.join(CASES, name)


def line():
    skews, outputs = thesis.read_full(case("line.dat"))
    return thesis.Transfer(skews, outputs, "cubic")


# --------------------------------------------------------------------
# Record
# --------------------------------------------------------------------

class Record(unittest.TestCase):

    def test_thesis_record(self):
        skews = thesis.record(250.0)
        self.assertEqual(len(skews), 1024)
        for k in (0, 1, 77, 1023):
            self.assertAlmostEqual(skews[k], 250.0 * math.sin(2 * math.pi * 101 * k / 1024), places=9)

    def test_coherent(self):
        # the sample after the last starts the record again
        skews = thesis.record(100.0, 16, 3)
        self.assertAlmostEqual(100.0 * math.sin(2 * math.pi * 3 * 16 / 16), skews[0], places=9)

        # every sample falls on its own phase
        phases = {(101 * k) % 1024 for k in range(1024)}
        self.assertEqual(len(phases), 1024)
        self.assertAlmostEqual(max(thesis.record(500.0)), 500.0, places=6)
        self.assertAlmostEqual(min(thesis.record(500.0)), -500.0, places=6)

    def test_bench_phase(self):
        # the fft bench's short record has no sample at zero skew
        skews = thesis.record(316.2, 16, 3, thesis.SHORT_PHASE)
        self.assertAlmostEqual(skews[0], 316.2 * math.sin(math.pi / 16), places=9)
        self.assertGreater(min(abs(skew) for skew in skews), 1.0)

    def test_common_factor_refused(self):
        for samples, cycles in ((1024, 100), (1024, 2), (16, 4), (15, 3)):
            with self.subTest(samples=samples, cycles=cycles):
                with self.assertRaises(thesis.ThesisError):
                    thesis.record(100.0, samples, cycles)

    def test_bin_out_of_range_refused(self):
        for cycles in (0, -3, 512, 513, 1025):
            with self.subTest(cycles=cycles):
                with self.assertRaises(thesis.ThesisError):
                    thesis.record(100.0, 1024, cycles)
        with self.assertRaises(thesis.ThesisError):
            thesis.record(100.0, 1024.0, 101)


# --------------------------------------------------------------------
# Sweeps
# --------------------------------------------------------------------

class Grid(unittest.TestCase):

    def test_amplitudes(self):
        self.assertEqual(len(thesis.AMPLITUDES_PS), 51)
        self.assertEqual(thesis.AMPLITUDES_PS[0], 0.0)
        self.assertEqual(thesis.AMPLITUDES_PS[-1], 500.0)
        steps = {round(b - a, 9) for a, b in zip(thesis.AMPLITUDES_PS, thesis.AMPLITUDES_PS[1:])}
        self.assertEqual(steps, {10.0})

    def test_magnitudes(self):
        self.assertEqual(len(thesis.MAGNITUDES_DB), 16)
        self.assertEqual(thesis.MAGNITUDES_DB[0], -40.0)
        self.assertEqual(thesis.MAGNITUDES_DB[-1], -10.0)
        steps = {round(b - a, 9) for a, b in zip(thesis.MAGNITUDES_DB, thesis.MAGNITUDES_DB[1:])}
        self.assertEqual(steps, {2.0})

    def test_magnitude_of_one_nanosecond(self):
        self.assertAlmostEqual(thesis.amplitude_ps(-40.0), 10.0, places=9)
        self.assertAlmostEqual(thesis.amplitude_ps(-20.0), 100.0, places=9)
        self.assertAlmostEqual(thesis.amplitude_ps(-10.0), 316.228, places=3)
        self.assertAlmostEqual(thesis.amplitude_ps(0.0), 1000.0, places=9)


# --------------------------------------------------------------------
# Interpolation and spectrum
# --------------------------------------------------------------------

class Interpolation(unittest.TestCase):

    def test_line_between_points(self):
        for kind in ("cubic", "linear"):
            skews, outputs = thesis.read_full(case("line.dat"))
            transfer = thesis.Transfer(skews, outputs, kind)
            for skew in (-500.0, -333.3, -2.5, 0.0, 1.7, 412.25, 500.0):
                with self.subTest(kind=kind, skew=skew):
                    self.assertAlmostEqual(transfer(skew), GAIN_MV_PER_PS * skew + OFFSET_MV, places=6)
            self.assertLess(thesis.leave_out_error(skews, outputs, kind), 1e-9)

    def test_outside_the_grid_refused(self):
        transfer = line()
        for skew in (-500.01, 500.01, 600.0):
            with self.subTest(skew=skew):
                with self.assertRaises(thesis.ThesisError):
                    transfer(skew)

    def test_noiseless_line_is_clean(self):
        result = thesis.measure(line(), 300.0, 0.0, "test")
        self.assertAlmostEqual(result["signal_rms"], GAIN_MV_PER_PS * 300.0 / math.sqrt(2), places=3)
        self.assertGreater(result["sndr_db"], 120.0)

    def test_noise_comes_back(self):
        noise_mv = 0.5
        result = thesis.measure(line(), 300.0, noise_mv, "test")
        self.assertLess(abs(result["noise_rms"] / noise_mv - 1.0), 0.10)
        expected = 20 * math.log10(GAIN_MV_PER_PS * 300.0 / math.sqrt(2) / noise_mv)
        self.assertLess(abs(result["sndr_db"] - expected), 1.0)

    def test_seeded(self):
        first = thesis.measure(line(), 100.0, 0.06, "same")
        again = thesis.measure(line(), 100.0, 0.06, "same")
        other = thesis.measure(line(), 100.0, 0.06, "other")
        self.assertEqual(first, again)
        self.assertNotEqual(first["noise_rms"], other["noise_rms"])

    def test_curved_transfer_spline_error(self):
        # a tanh transfer saturating like the converter's
        skews = [-500.0 + 5.0 * k for k in range(201)]
        outputs = [530.0 * math.tanh(skew / 260.0) for skew in skews]
        transfer = thesis.Transfer(skews, outputs, "cubic")
        worst = max(abs(transfer(x + 2.5) - 530.0 * math.tanh((x + 2.5) / 260.0)) for x in skews[:-1])
        self.assertLess(worst, 0.005)


# --------------------------------------------------------------------
# Transfer tables
# --------------------------------------------------------------------

class Tables(unittest.TestCase):

    def test_missing_fails(self):
        with self.assertRaises(thesis.ThesisError):
            thesis.read_full(case("absent.dat"))

    def test_garbled_fails(self):
        with self.assertRaises(thesis.ThesisError):
            thesis.read_full(case("garbled.dat"))

    def test_header_only_fails(self):
        with self.assertRaises(thesis.ThesisError):
            thesis.read_full(case("header_only.dat"))

    def test_short_form_fails(self):
        skews, outputs = thesis.read_transfer(case("short.dat"))
        self.assertEqual(len(skews), 21)
        with self.assertRaises(thesis.ThesisError):
            thesis.read_full(case("short.dat"))

    def test_uneven_grid_fails(self):
        for name in ("uneven.dat", "backwards.dat"):
            with self.subTest(name=name):
                with self.assertRaises(thesis.ThesisError):
                    thesis.read_full(case(name))

    def test_run_without_full_form_fails(self):
        with self.assertRaises(thesis.ThesisError):
            thesis.transfer_path("no_such_design")


if __name__ == "__main__":
    unittest.main()
