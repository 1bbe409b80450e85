# ====================================================================
# post_test.py
# Converter post scripts against hand-worked tables
# ====================================================================

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "blocks", "tvc", "post")
CASES = os.path.join(ROOT, "tests", "cases", "post")
LIMITS = os.path.join(ROOT, "signoff", "tvc.limits.toml")

FIGURE = re.compile(r"([a-z_]+) = (\S+)")


def case(name):
    return os.path.join(CASES, name)


def run(bench, *args, env=None):
    return subprocess.run([sys.executable, os.path.join(POST, bench + ".py"), *args],
                          capture_output=True, text=True, env=env)


def binding_rows(figure):
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return [row for row in rows if row["figure"] == figure and not row.get("stretch")]


class PostCase(unittest.TestCase):

    def figures(self, bench, name, expected_names):
        result = run(bench, case(name))
        self.assertEqual(result.returncode, 0, result.stderr)
        values = {}
        names = []
        for line in result.stdout.splitlines():
            match = FIGURE.fullmatch(line)
            self.assertIsNotNone(match, f"not a figure line: {line!r}")
            value = float(match.group(2))
            self.assertTrue(math.isfinite(value), line)
            names.append(match.group(1))
            values[match.group(1)] = value
        self.assertEqual(names, expected_names)
        return values

    def assertFails(self, figure, value):
        rows = binding_rows(figure)
        self.assertTrue(rows, f"no binding row for {figure}")
        for row in rows:
            with self.subTest(row=row["name"]):
                self.assertTrue(value < row.get("min", -math.inf) or value > row.get("max", math.inf),
                                f"{figure} = {value} meets row {row['name']}")

    def assertRefused(self, bench, *args, env=None):
        result = run(bench, *args, env=env)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertTrue(result.stderr.startswith(bench + ":"), result.stderr)


# --------------------------------------------------------------------
# Spec numbers
# --------------------------------------------------------------------

class Limits(unittest.TestCase):

    def test_rows_read(self):
        # The locked limits: gain at least 0.4 mV/ps, INL at most 2 %,
        # offset within +-10 ps (nominal and 3 sigma), cycle at most
        # 20 ns and supply at most 1000 uA.
        expected = {
            "transfer.gain_mv_per_ps": [(0.4, None)],
            "transfer.inl_pct":        [(None, 2)],
            "offset.offset_ps":        [(-10, 10), (-10, 10)],
            "cycle.cycle_ns":          [(None, 20)],
            "supply.iavg_ua":          [(None, 1000)],
        }
        for figure, bounds in expected.items():
            with self.subTest(figure=figure):
                rows = binding_rows(figure)
                self.assertEqual([(row.get("min"), row.get("max")) for row in rows], bounds)


# --------------------------------------------------------------------
# Transfer
# --------------------------------------------------------------------

TRANSFER = ["gain_mv_per_ps", "inl_pct", "sat_mv"]


class Transfer(PostCase):

    def test_straight_line(self):
        # 2.5 mV/ps + 0.3 mV from -100 to +100 ps, so the slope is 2.5
        # and no point leaves the line. The points at +-120 and +-150 ps
        # lie off the line but outside the fit. The largest |output| is
        # 330 mV at -150 ps, above the 320 mV at +150 ps.
        values = self.figures("transfer", "transfer_line.dat", TRANSFER)
        self.assertAlmostEqual(values["gain_mv_per_ps"], 2.5, delta=1e-9)
        self.assertAlmostEqual(values["inl_pct"], 0.0, delta=1e-9)
        self.assertAlmostEqual(values["sat_mv"], 330.0, delta=1e-9)

    def test_bow(self):
        # y = x + 1e-4 x^2 mV at 0, +-50 and +-100 ps. The even term adds
        # no slope, so the gain is 1, and it lifts the line by its mean,
        # (0 + 0.25 + 0.25 + 1 + 1) / 5 = 0.5 mV. Residuals are +0.5 at
        # +-100, -0.25 at +-50 and -0.5 mV at 0. Span 1 x 200 = 200 mV,
        # INL 0.5 / 200 = 0.25 %.
        values = self.figures("transfer", "transfer_bow.dat", TRANSFER)
        self.assertAlmostEqual(values["gain_mv_per_ps"], 1.0, delta=1e-9)
        self.assertAlmostEqual(values["inl_pct"], 0.25, delta=1e-9)
        self.assertAlmostEqual(values["sat_mv"], 101.0, delta=1e-9)

    def test_largest_deviation_on_either_side(self):
        # y = 2x mV with +3 mV at +50 ps and -2 mV at -50 ps (above), or
        # +2 mV at +50 ps and -3 mV at -50 ps (below). Sxx = 25000 ps^2,
        # so the slope is 2 + (3 x 50 + 2 x 50) / 25000 = 2.01 either way.
        # A lone bump d at +-50 ps leaves 0.7 d on itself and -0.1 d on
        # the other, so the worst residual is 2.1 + 0.2 = 2.3 mV, above
        # the line in the first table and below it in the second.
        # INL 2.3 / (2.01 x 200) = 0.572139303 %.
        for name in ["transfer_above.dat", "transfer_below.dat"]:
            with self.subTest(table=name):
                values = self.figures("transfer", name, TRANSFER)
                self.assertAlmostEqual(values["gain_mv_per_ps"], 2.01, delta=1e-9)
                self.assertAlmostEqual(values["inl_pct"], 2.3 / 402 * 100, delta=1e-8)

    def test_flat(self):
        # Shorted outputs: every point is 0 V, so the slope is 0 and the
        # span is 0. The gain is still printed, and the INL is 100 %.
        values = self.figures("transfer", "transfer_flat.dat", TRANSFER)
        self.assertEqual(values["gain_mv_per_ps"], 0.0)
        self.assertEqual(values["inl_pct"], 100.0)
        self.assertFails("transfer.gain_mv_per_ps", values["gain_mv_per_ps"])
        self.assertFails("transfer.inl_pct", values["inl_pct"])

    def test_gain_past_limit(self):
        # -39.9, 0, +39.9 mV at -100, 0, +100 ps: 79.8 / 200 = 0.399 mV/ps.
        values = self.figures("transfer", "transfer_gain_limit.dat", TRANSFER)
        self.assertAlmostEqual(values["gain_mv_per_ps"], 0.399, delta=1e-9)
        self.assertFails("transfer.gain_mv_per_ps", values["gain_mv_per_ps"])

    def test_inl_past_limit(self):
        # y = x mV with +5.025 mV at 0 ps, of 5 points. A bump at the
        # centre adds no slope, lifts the line by 5.025 / 5 = 1.005 mV
        # and leaves 4.02 mV on itself. INL 4.02 / 200 = 2.01 %.
        values = self.figures("transfer", "transfer_inl_limit.dat", TRANSFER)
        self.assertAlmostEqual(values["gain_mv_per_ps"], 1.0, delta=1e-9)
        self.assertAlmostEqual(values["inl_pct"], 2.01, delta=1e-9)
        self.assertFails("transfer.inl_pct", values["inl_pct"])

    def test_one_point_in_range(self):
        # Only 0 ps lies within +-100 ps, so no line can be fitted.
        self.assertRefused("transfer", case("transfer_narrow.dat"))


# --------------------------------------------------------------------
# Offset
# --------------------------------------------------------------------

class Offset(PostCase):

    def test_bracketed(self):
        # y = 2 (x - 3) mV: -26, -6, +14 mV. Between 0 and 10 ps the line
        # crosses at 0 + 6 / 20 x 10 = 3 ps.
        values = self.figures("offset", "offset_inside.dat", ["offset_ps"])
        self.assertAlmostEqual(values["offset_ps"], 3.0, delta=1e-9)

    def test_past_each_limit(self):
        # y = 2 (x - 10.01) mV: -40.02, -20.02, -0.02 mV, no sign change.
        # The pair at 0 and 10 ps extends to 10 + 0.02 / 2 = 10.01 ps.
        # The mirror table gives -10 - 0.02 / 2 = -10.01 ps.
        for name, expected in [("offset_high.dat", 10.01), ("offset_low.dat", -10.01)]:
            with self.subTest(table=name):
                values = self.figures("offset", name, ["offset_ps"])
                self.assertAlmostEqual(values["offset_ps"], expected, delta=1e-9)
                self.assertFails("offset.offset_ps", values["offset_ps"])

    def test_no_crossing(self):
        # 1 mV at every point is flat. 2, 1, 2 mV turns back before it
        # reaches zero. 1.000, 1.001, 1.002 mV reaches zero only at
        # -10010 ps, which is held at -1000 ps.
        for name, expected in [("offset_flat.dat", 1000.0),
                               ("offset_away.dat", -1000.0),
                               ("offset_far.dat", -1000.0)]:
            with self.subTest(table=name):
                values = self.figures("offset", name, ["offset_ps"])
                self.assertEqual(values["offset_ps"], expected)
                self.assertFails("offset.offset_ps", values["offset_ps"])


# --------------------------------------------------------------------
# Cycle
# --------------------------------------------------------------------
#
# Every cycle table has PHI1 cross 0.9 V at 1.0 ns (0 at 0.9 ns, 1.8 V at
# 1.1 ns) and RST rise through 0.9 V at 7.25 ns. A node leaves or enters
# the 1 mV band between a row 2 mV off and a row on its level, so it
# enters halfway between them.

CYCLE = ["reset_ns", "cycle_ns"]


class Cycle(PostCase):

    def test_past_limit(self):
        # VC1A enters between 21.00 and 21.02 ns, at 21.01 ns, after every
        # other node: cycle 21.01 - 1 = 20.01 ns, reset 21.01 - 7.25 = 13.76 ns.
        values = self.figures("cycle", "cycle_limit.dat", CYCLE)
        self.assertAlmostEqual(values["cycle_ns"], 20.01, delta=1e-9)
        self.assertAlmostEqual(values["reset_ns"], 13.76, delta=1e-9)
        self.assertFails("cycle.cycle_ns", values["cycle_ns"])

    def test_latest_node_either_half(self):
        # C2 nodes enter at 10.0 ns. VC1A at 15.0 and VC1B at 14.0 ns, then
        # the reverse, with VC1B falling back from above VDD. Either way
        # the last entry is 15.0 ns: cycle 14 ns, reset 7.75 ns.
        for name in ["cycle_late_a.dat", "cycle_late_b.dat"]:
            with self.subTest(table=name):
                values = self.figures("cycle", name, CYCLE)
                self.assertAlmostEqual(values["cycle_ns"], 14.0, delta=1e-9)
                self.assertAlmostEqual(values["reset_ns"], 7.75, delta=1e-9)

    def test_settled_then_lost(self):
        # VC2B enters at 10.0 ns, leaves at 25 ns (5 mV) and enters again
        # between 29.0 and 29.2 ns, at 29.1 ns: cycle 28.1, reset 21.85 ns.
        values = self.figures("cycle", "cycle_lost.dat", CYCLE)
        self.assertAlmostEqual(values["cycle_ns"], 28.1, delta=1e-9)
        self.assertAlmostEqual(values["reset_ns"], 21.85, delta=1e-9)

    def test_never_settles(self):
        # VC1A stays at 1.2 V, so the window's end at 40 ns stands in:
        # cycle 40 - 1 = 39 ns, reset 40 - 7.25 = 32.75 ns.
        values = self.figures("cycle", "cycle_open.dat", CYCLE)
        self.assertAlmostEqual(values["cycle_ns"], 39.0, delta=1e-9)
        self.assertAlmostEqual(values["reset_ns"], 32.75, delta=1e-9)
        self.assertFails("cycle.cycle_ns", values["cycle_ns"])


# --------------------------------------------------------------------
# Supply
# --------------------------------------------------------------------
#
# Every supply table has PHI1 edges at 1, 21, 41 and 61 ns, so the two
# measured conversions run from 21 to 61 ns.

class Supply(PostCase):

    def test_past_limit(self):
        # -1.0001 mA throughout the 40 ns, -5 mA in the warm-up and after
        # the last edge: 1000.1 uA.
        values = self.figures("supply", "supply_limit.dat", ["iavg_ua"])
        self.assertAlmostEqual(values["iavg_ua"], 1000.1, delta=1e-9)
        self.assertFails("supply.iavg_ua", values["iavg_ua"])

    def test_spikes(self):
        # 0.1 mA base is 4 pC over 40 ns. A 2 mA, 1 ns triangle at 30 ns
        # adds 1 pC and the one centred on the 21 ns edge adds half of
        # that. Those at 10 and 62 ns lie outside. 5.5 pC / 40 ns = 137.5 uA.
        values = self.figures("supply", "supply_spikes.dat", ["iavg_ua"])
        self.assertAlmostEqual(values["iavg_ua"], 137.5, delta=1e-9)

    def test_no_measured_conversion(self):
        # two edges: a warm-up and nothing after it
        self.assertRefused("supply", case("supply_short.dat"))


# --------------------------------------------------------------------
# Missing, empty and garbled tables
# --------------------------------------------------------------------

BENCHES = ["transfer", "offset", "cycle", "supply"]


class BadInput(PostCase):

    def test_shared_refusals(self):
        for bench in BENCHES:
            for name in ["missing.dat", "empty.dat", "header_only.dat", "no_header.dat"]:
                with self.subTest(bench=bench, table=name):
                    self.assertRefused(bench, case(name))

    def test_own_refusals(self):
        for bench, name in [
            ("transfer", "transfer_garbled.dat"),
            ("offset",   "offset_text.dat"),
            ("cycle",    "cycle_nan.dat"),
            ("cycle",    "cycle_no_column.dat"),
            ("cycle",    "cycle_backwards.dat"),
            ("cycle",    "cycle_no_reset.dat"),
            ("supply",   "supply_garbled.dat"),
        ]:
            with self.subTest(bench=bench, table=name):
                self.assertRefused(bench, case(name))

    def test_run_folder(self):
        env = dict(os.environ)
        env.pop("SIGNOFF_DIR", None)
        for bench in BENCHES:
            with self.subTest(bench=bench):
                self.assertRefused(bench, env=env)

        # the table under its deck's name in $SIGNOFF_DIR
        folder = tempfile.mkdtemp(prefix="post_test_")
        try:
            shutil.copy(case("offset_inside.dat"), os.path.join(folder, "offset.dat"))
            env["SIGNOFF_DIR"] = folder
            result = run("offset", env=env)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(result.stdout, "offset_ps = 3\n")
            self.assertRefused("transfer", env=env)
        finally:
            shutil.rmtree(folder)


if __name__ == "__main__":
    unittest.main()
