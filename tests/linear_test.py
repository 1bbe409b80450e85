# ====================================================================
# linear_test.py
# Linearised noise equation against hand-worked circuits
# ====================================================================

import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

from post_test import POST

sys.path.insert(0, POST)
import common  # noqa: E402
import linear  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "linear")

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def case(name):
    return os.path.join(CASES, name)


# --------------------------------------------------------------------
# Circuits with known answers
# --------------------------------------------------------------------

class Circuits(unittest.TestCase):

    def variance(self, name, **options):
        model = linear.read_model(case(name))
        return linear.output_variance(model, model["sample"], **options), model

    def test_resistor_on_capacitor(self):
        # 1 kOhm and 1 pF with 4kT/R, ten time constants: kT/C, 64.37 uV.
        variance, _ = self.variance("rc")
        self.assertAlmostEqual(variance / (BOLTZMANN * KELVIN / 1e-12), 1.0, delta=1e-3)

    def test_integrator(self):
        # No conductance: S/2 T / C^2 = 0.5e-22 4e-9 / (2e-12)^2 = 5e-8 V^2.
        variance, _ = self.variance("integrator")
        self.assertAlmostEqual(variance / 5e-8, 1.0, delta=1e-6)

    def test_difference_of_two(self):
        # Two 0.5 pF halves read as a difference: 2 kT/C.
        variance, _ = self.variance("pair")
        self.assertAlmostEqual(variance / (2 * BOLTZMANN * KELVIN / 0.5e-12), 1.0, delta=1e-3)

    def test_switch_that_opens(self):
        # A 1 ns time constant for 0.5 ns, then held: kT/C (1 - e^-1).
        variance, _ = self.variance("switch")
        self.assertAlmostEqual(variance / (BOLTZMANN * KELVIN / 1e-12 * (1 - math.exp(-1))), 1.0,
                               delta=2e-3)

    def test_sources_cut_early(self):
        # Noise until 0.25 ns, then 0.25 ns of decay before the switch opens:
        # kT/C (1 - e^-0.5) e^-0.5.
        model = linear.read_model(case("switch"))
        early = linear.output_variance(model, model["sample"], model["sources_until"])
        expected = BOLTZMANN * KELVIN / 1e-12 * (1 - math.exp(-0.5)) * math.exp(-0.5)
        self.assertAlmostEqual(early / expected, 1.0, delta=5e-3)

    def test_figures_in_both_orders(self):
        # The reset share is printed only where the model names its end,
        # and it never exceeds the whole.
        names = [name for name, _ in linear.figures(linear.read_model(case("switch")))]
        self.assertEqual(names, ["vn_lin_uv", "vn_lin_reset_uv"])
        values = dict(linear.figures(linear.read_model(case("switch"))))
        self.assertLess(values["vn_lin_reset_uv"], values["vn_lin_uv"])
        names = [name for name, _ in linear.figures(linear.read_model(case("rc")))]
        self.assertEqual(names, ["vn_lin_uv"])

    def test_command_line(self):
        result = subprocess.run([sys.executable, os.path.join(POST, "linear.py"), case("rc")],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        name, value = result.stdout.split(" = ")
        self.assertEqual(name, "vn_lin_uv")
        self.assertAlmostEqual(float(value), math.sqrt(BOLTZMANN * KELVIN / 1e-12) * 1e6, delta=0.05)


# --------------------------------------------------------------------
# Matrices
# --------------------------------------------------------------------

class Matrices(unittest.TestCase):

    def test_inverse(self):
        matrix = [[4.0, 1.0], [2.0, 3.0]]
        found = linear.product(matrix, linear.inverse(matrix))
        for row in range(2):
            for column in range(2):
                self.assertAlmostEqual(found[row][column], 1.0 if row == column else 0.0, delta=1e-12)

    def test_singular(self):
        with self.assertRaises(common.PostError):
            linear.inverse([[1.0, 2.0], [2.0, 4.0]])

    def test_blend_held_at_ends(self):
        matrices = [[[1.0]], [[3.0]]]
        self.assertEqual(linear.blend([0.0, 1.0], matrices, -1.0), [[1.0]])
        self.assertEqual(linear.blend([0.0, 1.0], matrices, 0.5), [[2.0]])
        self.assertEqual(linear.blend([0.0, 1.0], matrices, 2.0), [[3.0]])


# --------------------------------------------------------------------
# Refusals
# --------------------------------------------------------------------

class Refusals(unittest.TestCase):

    def damaged(self, edit):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        for name in os.listdir(case("pair")):
            shutil.copy(os.path.join(case("pair"), name), folder)
        edit(folder)
        return folder

    def refused(self, folder):
        with self.assertRaises(common.PostError):
            linear.figures(linear.read_model(folder))
        result = subprocess.run([sys.executable, os.path.join(POST, "linear.py"), folder],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertTrue(result.stderr.startswith("linear:"), result.stderr)

    def rewrite(self, folder, name, change):
        path = os.path.join(folder, name)
        with open(path) as handle:
            text = handle.read()
        with open(path, "w") as handle:
            handle.write(change(text))

    def settings(self, change):
        def edit(folder):
            path = os.path.join(folder, "linear.json")
            with open(path) as handle:
                settings = json.load(handle)
            change(settings)
            with open(path, "w") as handle:
                json.dump(settings, handle)
        return edit

    def test_missing_files(self):
        for name in ["linear.json", "admittance.dat", "envelope.dat"]:
            with self.subTest(file=name):
                self.refused(self.damaged(lambda folder, name=name: os.remove(os.path.join(folder, name))))

    def test_garbled_admittance(self):
        self.refused(self.damaged(lambda folder: self.rewrite(
            folder, "admittance.dat", lambda text: text.replace("0 0 2.0", "0 0 x2.0", 1))))

    def test_entry_missing(self):
        self.refused(self.damaged(lambda folder: self.rewrite(
            folder, "admittance.dat", lambda text: "\n".join(text.splitlines()[:-1]) + "\n")))

    def test_entry_outside(self):
        self.refused(self.damaged(lambda folder: self.rewrite(
            folder, "admittance.dat", lambda text: text.replace(" 1 1 ", " 2 1 ", 1))))

    def test_time_backwards(self):
        def edit(text):
            lines = text.splitlines()
            return "\n".join([lines[0]] + lines[5:] + lines[1:5]) + "\n"
        self.refused(self.damaged(lambda folder: self.rewrite(folder, "admittance.dat", edit)))

    def test_negative_envelope(self):
        self.refused(self.damaged(lambda folder: self.rewrite(
            folder, "envelope.dat", lambda text: text.replace(" 1.82", " -1.82", 1))))

    def test_zero_capacitance(self):
        self.refused(self.damaged(lambda folder: self.rewrite(
            folder, "admittance.dat", lambda text: text.replace("5.0000000000e-13", "0.0"))))

    def test_bad_settings(self):
        cases = {
            "output not a node": lambda settings: settings.update(output=["a", "c"]),
            "repeated node":     lambda settings: settings.update(nodes=["a", "a"]),
            "no sample":         lambda settings: settings.pop("sample"),
            "negative step":     lambda settings: settings.update(noise_step=-5e-12),
        }
        for label, change in cases.items():
            with self.subTest(case=label):
                self.refused(self.damaged(self.settings(change)))

    def test_usage(self):
        result = subprocess.run([sys.executable, os.path.join(POST, "linear.py")],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertTrue(result.stderr.startswith("linear:"))


if __name__ == "__main__":
    unittest.main()
