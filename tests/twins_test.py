# ====================================================================
# twins_test.py
# Twin-node capacitance totals, limits and errors
# ====================================================================

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "twins.py")
CASES = os.path.join(ROOT, "tests", "cases", "twins")

spec = importlib.util.spec_from_file_location("twins", SCRIPT)
twins = importlib.util.module_from_spec(spec)
spec.loader.exec_module(twins)


def case(name):
    return os.path.join(CASES, name)


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args],
                          capture_output=True, text=True)


# --------------------------------------------------------------------
# Values and totals
# --------------------------------------------------------------------

class Values(unittest.TestCase):

    def test_suffixes(self):
        for text, farads in [
            ("1.5f",    1.5e-15),
            ("2e-15",   2e-15),
            ("3p",      3e-12),
            ("1.25fF",  1.25e-15),
            ("1500a",   1.5e-15),
            (".5F",     0.5e-15),
            ("2MEG",    2e6),
            ("4m",      4e-3),
            ("-1.2E-3u", -1.2e-9),
        ]:
            with self.subTest(text=text):
                self.assertAlmostEqual(twins.parse_value(text) / farads, 1.0,
                                       places=12)

    def test_garbled_values(self):
        for text in ["1.4x3f", "abc", "", "1e", "{cval}", "1f2", "nan"]:
            with self.subTest(text=text):
                with self.assertRaises(ValueError):
                    twins.parse_value(text)

    def test_hand_totals(self):
        totals = twins.read_netlist(case("hand.spice"))
        expected = {"DA": 103.75, "DB": 103.6, "GA": 101.5, "GB": 101.5,
                    "B": 3.5, "0": 5.85}
        self.assertEqual(set(totals), set(expected))
        for net, value in expected.items():
            with self.subTest(net=net):
                self.assertLess(abs(totals[net] - value), 1e-6)

    def test_hand_report(self):
        result = run(case("hand.spice"))
        self.assertEqual(result.returncode, 0, result.stderr)
        rows = [line.split() for line in result.stdout.splitlines()[1:-1]]
        self.assertEqual([row[:2] for row in rows], [["DA", "DB"], ["GA", "GB"]])
        self.assertEqual(rows[0][2:], ["103.7500", "103.6000", "+0.1500", "pass"])
        self.assertEqual(result.stdout.splitlines()[-1],
                         "twins: worst = 0.1500 fF (DA/DB)")

    def test_named_pairs(self):
        result = run(case("hand.spice"), "--pairs", "GA:GB")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines()[-1],
                         "twins: worst = 0.0000 fF (GA/GB)")


# --------------------------------------------------------------------
# Limit and worst pair
# --------------------------------------------------------------------

class Limit(unittest.TestCase):

    def test_just_past_limit_fails(self):
        result = run(case("over.spice"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("+2.0010  FAIL", result.stdout)

    def test_just_inside_limit_passes(self):
        result = run(case("under.spice"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("+1.9990  pass", result.stdout)

    def test_wider_limit(self):
        result = run(case("over.spice"), "--limit-ff", "2.01")
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_worst_a_larger(self):
        result = run(case("worst_a.spice"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines()[-1],
                         "twins: worst = 1.5000 fF (NA/NB)")

    def test_worst_b_larger(self):
        result = run(case("worst_b.spice"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines()[-1],
                         "twins: worst = 1.5000 fF (NA/NB)")


# --------------------------------------------------------------------
# Inputs that must fail
# --------------------------------------------------------------------

class Errors(unittest.TestCase):

    def refused(self, args, message):
        result = run(*args)
        self.assertNotIn(result.returncode, (0, 1), result.stdout)
        self.assertIn(message, result.stderr)
        self.assertEqual(result.stdout, "")

    def test_missing_file(self):
        self.refused([case("absent.spice")], "cannot read")

    def test_empty_file(self):
        self.refused([case("empty.spice")], "no capacitor found")

    def test_no_capacitor(self):
        self.refused([case("nocap.spice")], "no capacitor found")

    def test_garbled_value(self):
        self.refused([case("garbled.spice")],
                     "garbled.spice:3: value '1.4x3f' is not a number")

    def test_too_few_fields(self):
        self.refused([case("short.spice")],
                     "short.spice:3: capacitor 'C2' needs two nets")

    def test_absent_net(self):
        self.refused([case("hand.spice"), "--pairs", "DA:DB,GA:GX"],
                     "net GX is not in the netlist")

    def test_bad_pair(self):
        self.refused([case("hand.spice"), "--pairs", "DA-DB"],
                     "pair 'DA-DB' is not of the form NA:NB")


# --------------------------------------------------------------------
# Second calculation in ngspice
# --------------------------------------------------------------------

# The driven node sees only capacitors, so a 1 TOhm resistor gives the
# operating point a DC path.  Against some 40 kOhm of reactance at
# 100 MHz it shifts |V| by about 1e-15.
DECK = """\
* twin node capacitance by AC simulation
.include {include}
rdc  node 0  1e12
iac  0 node  dc 0 ac 1
xdut {ports} quad_bench

.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let cap_ff = 1e15 / (2 * pi * {frequency} * mag(v(node)))
print cap_ff
.endc
.end
"""


class Simulated(unittest.TestCase):

    NODE = "NA"
    FREQUENCY = 1e8

    def test_total_matches_ngspice(self):
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            self.fail("ngspice is not on PATH, so the second calculation "
                      "cannot run")

        netlist = case("quad_caps.spice")
        with open(netlist) as handle:
            header = next(line for line in handle
                          if line.lower().startswith(".subckt"))
        ports = header.split()[2:]
        self.assertIn(self.NODE, ports)
        nodes = ["node" if port == self.NODE else "0" for port in ports]

        with tempfile.TemporaryDirectory() as folder:
            deck = os.path.join(folder, "twins.cir")
            with open(deck, "w") as handle:
                handle.write(DECK.format(include=netlist,
                                         ports=" ".join(nodes),
                                         frequency=f"{self.FREQUENCY:g}"))
            result = subprocess.run(
                [ngspice, "-b", deck], cwd=folder, capture_output=True,
                text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))

        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 0, output)
        match = re.search(r"^cap_ff\s*=\s*(\S+)", output, re.MULTILINE)
        self.assertIsNotNone(match, output)
        simulated = float(match.group(1))

        total = twins.read_netlist(netlist)[self.NODE]
        self.assertTrue(math.isfinite(simulated) and simulated > 0, output)
        self.assertLess(abs(total - simulated) / simulated, 0.01,
                        f"{self.NODE}: script {total:.4f} fF, "
                        f"ngspice {simulated:.4f} fF")


if __name__ == "__main__":
    unittest.main()
