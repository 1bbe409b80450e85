# ====================================================================
# throttle_test.py
# Sizes, figures and runs of the throttle study
# ====================================================================

import os
import shutil
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZING = os.path.join(ROOT, "blocks", "tvc", "sizing")
sys.path.insert(0, os.path.join(ROOT, "blocks", "tvc", "post"))
sys.path.insert(0, SIZING)

import study  # noqa: E402
import thesis  # noqa: E402
import throttle  # noqa: E402


# --------------------------------------------------------------------
# Switch sizes
# --------------------------------------------------------------------

class Switches(unittest.TestCase):

    def test_previous_choice_scales_by_margin_alone(self):
        size = throttle.switched()
        self.assertEqual(size["mp"], 16.0)
        self.assertEqual(size["mn"], 5.0)
        self.assertEqual(size["mrp"], 5.0)
        self.assertEqual(size["mrn"], 2.5)

    def test_gate_load_of_a_long_throttle(self):
        # 1.5 pF + 8.3 fF/um2 x 16 x 5 um x 2 um = 2.828 pF against 1.832 pF
        size = throttle.switched(l2=2)
        self.assertAlmostEqual(throttle.load_pf(size), 2.828, places=3)
        self.assertAlmostEqual(size["mp"], 24.7, places=6)
        self.assertAlmostEqual(size["mn"], 7.8, places=6)

    def test_given_widths_are_kept(self):
        size = throttle.switched(l2=4, mp=20)
        self.assertEqual(size["mp"], 20)
        self.assertGreater(size["mn"], throttle.PREVIOUS["mn"])

    def test_rounded_up(self):
        for margin in (1.0, 1.013, 1.25, 1.6):
            with self.subTest(margin=margin):
                size = throttle.switched(margin, l2=1.5, nf2=10)
                exact = throttle.PREVIOUS["mp"] * margin * throttle.load_pf(size) / throttle.load_pf(throttle.PREVIOUS)
                self.assertGreaterEqual(size["mp"] + 1e-9, exact)
                self.assertLess(size["mp"] - exact, 0.1)


# --------------------------------------------------------------------
# Netlist of a candidate
# --------------------------------------------------------------------

class Netlist(unittest.TestCase):

    def setUp(self):
        with open(os.path.join(ROOT, "tests", "cases", "throttle", "tvc.spice")) as handle:
            self.text = handle.read()

    def devices(self, text):
        return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}

    def test_every_size_replaced(self):
        size = throttle.switched(l2=2, nf2=8)
        devices = self.devices(study.netlist(self.text, size))
        self.assertIn("l=2", devices["XM2"])
        self.assertIn("mult=8", devices["XM4"])
        self.assertIn(f"w={size['mp']:g}", devices["XMP1"])
        self.assertIn(f"w={size['mp'] / 2:g}", devices["XMP2D"])
        self.assertIn(f"w={size['mn']:g}", devices["XMN2"])
        self.assertIn(f"w={size['mrp']:g}", devices["XMRP"])
        self.assertIn(f"w={size['mrn']:g}", devices["XMRN"])

    def test_driver_missing_fails(self):
        text = "\n".join(line for line in self.text.splitlines() if not line.startswith("XMRN"))
        with self.assertRaises(ValueError):
            study.netlist(text, throttle.switched())


class Choice(unittest.TestCase):

    def test_thesis_draws_the_chosen_candidate(self):
        self.assertEqual(study.sizes(thesis.CHOSEN), throttle.CANDIDATES[throttle.CHOICE])
        self.assertEqual(study.sizes(thesis.PREVIOUS), throttle.PREVIOUS)

    # The study draws C from 0.5 pF units of 15.66 um; the schematic, and
    # so the case, from the capacitor array's 0.375 pF units of 13.53 um.
    # The transistors must be the same, and each capacitor the same
    # within 1 %, from the kit's tt density of cap_mim_m3_1 (1.9926 fF/um2
    # and 0.18966 fF/um of edge, the primitives datasheet's unit by hand).
    def test_chosen_netlist_is_the_model_case(self):
        with open(os.path.join(ROOT, "tests", "cases", "throttle", "tvc.spice")) as handle:
            made = study.netlist(handle.read(), throttle.CANDIDATES[throttle.CHOICE])
        with open(os.path.join(ROOT, "tests", "cases", "sizing", "chosen.spice")) as handle:
            case = handle.read()

        def devices(text, capacitors):
            return sorted(line for line in text.splitlines()
                          if line.startswith("X") and ("cap_mim" in line) == capacitors)

        def farads(text):
            found = {}
            for line in devices(text, True):
                words = line.split()
                sizes = dict(word.split("=") for word in words if "=" in word)
                w, l, m = float(sizes["w"]), float(sizes["l"]), int(sizes["m"])
                found[words[0]] = m * (1.9926 * w * l + 0.18966 * 2 * (w + l))
            return found

        self.assertEqual(devices(made, False), devices(case, False))
        made_c, case_c = farads(made), farads(case)
        self.assertEqual(set(made_c), {"XC1A", "XC2A", "XC1B", "XC2B"})
        self.assertEqual(set(made_c), set(case_c))
        for name in made_c:
            with self.subTest(capacitor=name):
                self.assertAlmostEqual(made_c[name] / case_c[name], 1.0, delta=0.01)
                self.assertAlmostEqual(case_c[name], 1500.0, delta=15.0)


# --------------------------------------------------------------------
# Figures of signoff sim
# --------------------------------------------------------------------

OUTPUT = """\
transfer tt: gain_mv_per_ps=0.9, inl_pct=0.4, sat_mv=180
transfer ss_hot: gain_mv_per_ps=0.8, inl_pct=0.5, sat_mv=170
transfer tt full=1.0: gain_mv_per_ps=0.91, inl_pct=0.45, sat_mv=330
offset tt mismatch: offset_ps=-4..4(sigma 1.3)
row gain, met on the schematic: 0.8 mV/ps (at least 0.4) at ss_hot
"""


class Parse(unittest.TestCase):

    def test_short_form(self):
        found = study.parse(OUTPUT)
        self.assertEqual(found[("transfer", "tt", "gain_mv_per_ps")], 0.9)
        self.assertEqual(found[("transfer", "ss_hot", "sat_mv")], 170)
        self.assertEqual(len(found), 6)

    def test_full_form(self):
        found = study.parse(OUTPUT, "full=1")
        self.assertEqual(found, {("transfer", "tt", "gain_mv_per_ps"): 0.91,
                                 ("transfer", "tt", "inl_pct"): 0.45,
                                 ("transfer", "tt", "sat_mv"): 330})

    def test_other_point_is_not_read(self):
        self.assertEqual(study.parse(OUTPUT, "full=2"), {})


# --------------------------------------------------------------------
# Full transfer of each corner
# --------------------------------------------------------------------

class Corners(unittest.TestCase):

    def setUp(self):
        self.prefix = "throttle_test"
        self.name = f"case{os.getpid()}"
        self.folder = thesis.run_folder(self.name, self.prefix)
        self.addCleanup(shutil.rmtree, os.path.dirname(os.path.dirname(self.folder)), True)
        for corner in ("tt_cold", "tt", "tt_hot"):
            os.makedirs(os.path.join(self.folder, f"{corner}_full_1.0"))

    def test_each_corner_its_own(self):
        for corner in ("tt", "tt_cold", "tt_hot"):
            with self.subTest(corner=corner):
                path = thesis.transfer_path(self.name, corner, self.prefix)
                self.assertEqual(os.path.basename(os.path.dirname(path)), f"{corner}_full_1.0")

    def test_corner_not_run_fails(self):
        with self.assertRaises(thesis.ThesisError):
            thesis.transfer_path(self.name, "ss_hot", self.prefix)


# --------------------------------------------------------------------
# Acceptance
# --------------------------------------------------------------------

def record(gains, cycles):
    corners = {corner: {"transfer.gain_mv_per_ps": gain, "cycle.cycle_ns": cycle,
                        "static.sndr_db": 31.0, "fft.sndr_db": 31.0}
               for corner, gain, cycle in zip(throttle.CORNERS, gains, cycles)}
    return {"name": "case", "size": throttle.switched(), "corners": corners,
            "samples": {"low": -3.0, "high": 4.0, "sigma": 1.1}}


class Acceptance(unittest.TestCase):

    def test_just_inside(self):
        summary = throttle.summary(record([0.8] + [1.2] * 6, [10.0] + [9.0] * 6))
        self.assertTrue(summary["counts"])
        self.assertTrue(summary["stretch"])
        self.assertEqual(summary["offset"], 4.0)

    def test_gain_just_short(self):
        for gains in ([0.799] + [1.2] * 6, [1.2] * 6 + [0.799]):
            with self.subTest(gains=gains):
                summary = throttle.summary(record(gains, [9.0] * 7))
                self.assertFalse(summary["counts"])
                self.assertEqual(summary["gain"][0], 0.799)

    def test_cycle_just_long(self):
        summary = throttle.summary(record([1.0] * 7, [9.0] * 6 + [10.001]))
        self.assertFalse(summary["counts"])
        self.assertEqual(summary["cycle"], (10.001, "ff_hot"))


if __name__ == "__main__":
    unittest.main()
