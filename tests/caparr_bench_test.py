# ====================================================================
# caparr_bench_test.py
# Caparr ratio deck on hand-written stand-in arrays
# ====================================================================

import os
import re
import shutil
import subprocess
import tempfile
import tomllib
import unittest
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "bench", "prims", "caparr.spice")
CONFIG = os.path.join(ROOT, "signoff", "prims.toml")
SWEEP = os.path.join(ROOT, "signoff", "sweep.tcl")
CASES = os.path.join(ROOT, "tests", "cases", "caparr")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")

LIMIT_PCT = 0.5
GROUPS = ["c1a", "c2a", "c1b", "c2b"]

# Hand values at tt. The kit's continuous MIM model is Ca (w + dw) (l + dw)
# with Ca = 2.0 fF/um2 and dw = 0.15 um (parameters_cap_nom.spice), so a
# 15.66 um unit holds 2.0 x 15.81^2 = 499.9122 fF. A stand-in group is three
# units, 30 fF to VSS and 7 fF of coupling to the groups held at AC ground,
# 1536.7366 fF in all. The wire resistors (12 ohm trunk, 8 ohm branches)
# must not show at the deck's frequency, so the deck has to return exactly
# this sum.
UNIT_FF = 2.0 * 15.81 ** 2
GROUP_FF = 3 * UNIT_FF + 30 + 7

# The extra capacitor sits on the last group (C2B) or the first (C1A).
# Against the first group the error is e / C with the last one larger and
# e / (C + e) with the first one larger.
BIG_FF = 9.3
SMALL_FF = 6.1

# ngspice settings of a sign-off run folder
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)


# --------------------------------------------------------------------
# Running the deck
# --------------------------------------------------------------------

class Run:

    def __init__(self, returncode, output):
        self.returncode = returncode
        self.output = output
        self.figures = {}
        for line in output.splitlines():
            match = FIGURE.match(line)
            if match:
                self.figures[match.group(1)] = float(match.group(2))

    # Any ngspice error voids a run, as in sign-off.
    @property
    def void(self):
        return self.returncode != 0 or re.search(r"\berror\b", self.output, re.IGNORECASE) is not None

    @property
    def passed(self):
        figure = self.figures.get("ratio_err_pct")
        return not self.void and figure is not None and 0 <= figure <= LIMIT_PCT


def simulate(name):
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        with open(DECK) as handle:
            deck = handle.read()
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(f"* caparr stand-in {name} at tt\n"
                         f".lib {LIBRARY} tt\n"
                         ".temp 27\n"
                         ".param vdd=1.8\n"
                         f".include {os.path.join(CASES, name)}\n")
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=600)
    return Run(result.returncode, result.stdout + result.stderr)


def missing():
    if shutil.which("ngspice") is None:
        return "ngspice is not on PATH, so the caparr deck cannot run"
    for path in (LIBRARY, DECK):
        if not os.path.isfile(path):
            return f"{path} is missing"
    return None


# Reading the kit's library takes most of a run (about 9 s), so every
# case is run once, two at a time, and the tests share the results.
RUNS = {}


def setUpModule():
    if missing() is None and os.path.isdir(CASES):
        names = sorted(name for name in os.listdir(CASES) if name.endswith(".spice"))
        with ThreadPoolExecutor(max_workers=2) as pool:
            RUNS.update(zip(names, pool.map(simulate, names)))


def run_case(test, name):
    problem = missing()
    if problem:
        test.fail(problem)
    if not os.path.isfile(os.path.join(CASES, name)):
        test.fail(f"{os.path.join(CASES, name)} is missing")
    if name not in RUNS:
        RUNS[name] = simulate(name)
    return RUNS[name]


# --------------------------------------------------------------------
# Stand-in arrays
# --------------------------------------------------------------------

class Matched(unittest.TestCase):

    def test_equal_groups(self):
        run = run_case(self, "matched.spice")
        self.assertFalse(run.void, run.output)
        self.assertTrue(run.passed)
        self.assertLess(run.figures["ratio_err_pct"], 1e-9)

    def test_group_values(self):
        run = run_case(self, "matched.spice")
        for group in GROUPS:
            with self.subTest(group=group):
                self.assertAlmostEqual(run.figures[group + "_pf"] * 1e3, GROUP_FF, delta=GROUP_FF * 1e-7)


class OneGroupLarger(unittest.TestCase):

    def check(self, name, expected_pct, large_group, extra_ff):
        run = run_case(self, name)
        self.assertFalse(run.void, run.output)
        self.assertAlmostEqual(run.figures["ratio_err_pct"], expected_pct, delta=1e-5)
        self.assertAlmostEqual(run.figures[large_group + "_pf"] * 1e3, GROUP_FF + extra_ff,
                               delta=GROUP_FF * 1e-7)
        return run

    def test_last_0p6_fails(self):
        run = self.check("c2b_0p6.spice", BIG_FF / GROUP_FF * 100, "c2b", BIG_FF)
        self.assertGreater(run.figures["ratio_err_pct"], 0.6)
        self.assertFalse(run.passed)

    def test_first_0p6_fails(self):
        run = self.check("c1a_0p6.spice", BIG_FF / (GROUP_FF + BIG_FF) * 100, "c1a", BIG_FF)
        self.assertGreater(run.figures["ratio_err_pct"], 0.6)
        self.assertFalse(run.passed)

    def test_last_0p4_passes(self):
        run = self.check("c2b_0p4.spice", SMALL_FF / GROUP_FF * 100, "c2b", SMALL_FF)
        self.assertGreater(run.figures["ratio_err_pct"], 0.39)
        self.assertTrue(run.passed)

    def test_first_0p4_passes(self):
        run = self.check("c1a_0p4.spice", SMALL_FF / (GROUP_FF + SMALL_FF) * 100, "c1a", SMALL_FF)
        self.assertGreater(run.figures["ratio_err_pct"], 0.39)
        self.assertTrue(run.passed)

    # Either order gives the same error to first order (0.6052 % and 0.6015 %).
    def test_order(self):
        for first, last in [("c1a_0p6.spice", "c2b_0p6.spice"), ("c1a_0p4.spice", "c2b_0p4.spice")]:
            with self.subTest(first=first):
                early = run_case(self, first).figures["ratio_err_pct"]
                late = run_case(self, last).figures["ratio_err_pct"]
                self.assertAlmostEqual(early, late, delta=0.005)


class Broken(unittest.TestCase):

    def test_missing_port(self):
        run = run_case(self, "no_port.spice")
        self.assertTrue(run.void)
        self.assertFalse(run.passed)

    def test_open_port(self):
        run = run_case(self, "open_c2b.spice")
        self.assertFalse(run.passed)
        self.assertEqual(run.figures.get("ratio_err_pct"), 100)

    def test_no_mim(self):
        run = run_case(self, "no_mim.spice")
        self.assertFalse(run.passed)
        self.assertEqual(run.figures.get("ratio_err_pct"), 100)

    def test_garbled(self):
        run = run_case(self, "garbled.spice")
        self.assertTrue(run.void)
        self.assertFalse(run.passed)

    def test_missing_case(self):
        with self.assertRaises(AssertionError):
            run_case(self, "absent.spice")


# --------------------------------------------------------------------
# Deck and configuration
# --------------------------------------------------------------------

class Deck(unittest.TestCase):

    def test_listed(self):
        with open(CONFIG, "rb") as handle:
            benches = tomllib.load(handle)["bench"]
        self.assertIn({"name": "caparr", "deck": "bench/prims/caparr.spice"}, benches)

    def test_instance(self):
        with open(DECK) as handle:
            lines = handle.read().splitlines()
        self.assertTrue(lines[0].startswith("*"))
        cards = [" ".join(line.split()) for line in lines if line.strip() and not line.startswith("*")]
        self.assertIn("xdut c1a c2a c1b c2b 0 caparr_tvc", cards)
        self.assertIn("set num_threads=1", cards)

    # The deck's drawn shares must follow the sweep list's -groups.
    def test_units(self):
        with open(SWEEP) as handle:
            entry = re.search(r"^\s*caparr\s+caparr_tvc\s+\{(.*)\}\s*$", handle.read(), re.MULTILINE)
        self.assertIsNotNone(entry, "signoff/sweep.tcl has no caparr_tvc entry")
        groups = re.search(r"-groups\s+\{([^}]*)\}", entry.group(1))
        self.assertIsNotNone(groups, "caparr_tvc has no -groups")
        words = groups.group(1).split()
        drawn = dict(zip(words[0::2], words[1::2]))
        with open(DECK) as handle:
            deck = dict(re.findall(r"^let units_(\w+) = (\d+)$", handle.read(), re.MULTILINE))
        self.assertEqual(list(drawn), [group.upper() for group in GROUPS])
        self.assertEqual({name.lower(): count for name, count in drawn.items()}, deck)
