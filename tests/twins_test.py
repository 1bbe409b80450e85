# ====================================================================
# twins_test.py
# Twin-node capacitance, junctions, limits and errors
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
MODELS = os.path.join(CASES, "models")

spec = importlib.util.spec_from_file_location("twins", SCRIPT)
twins = importlib.util.module_from_spec(spec)
spec.loader.exec_module(twins)


def case(name):
    return os.path.join(CASES, name)


def run(*args, env=None, models=MODELS):
    if models is not None and "--models" not in args:
        args += ("--models", models)
    return subprocess.run([sys.executable, SCRIPT, *args],
                          capture_output=True, text=True, env=env)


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

    # The drains now carry 0.898 fF of junction each (hand.spice), which
    # adds to both totals and leaves the difference at 0.15 fF.
    def test_hand_report(self):
        result = run(case("hand.spice"))
        self.assertEqual(result.returncode, 0, result.stderr)
        rows = [line.split() for line in result.stdout.splitlines()[1:-1]]
        self.assertEqual([row[:2] for row in rows], [["DA", "DB"], ["GA", "GB"]])
        self.assertEqual(rows[0][2:], ["103.7500", "0.8980", "104.6480",
                                       "103.6000", "0.8980", "104.4980",
                                       "+0.1500", "pass"])
        self.assertEqual(rows[1][2:], ["101.5000", "0.0000", "101.5000",
                                       "101.5000", "0.0000", "101.5000",
                                       "+0.0000", "pass"])
        self.assertEqual(result.stdout.splitlines()[-1],
                         "twins: worst = 0.1500 fF (DA/DB)")

    def test_named_pairs(self):
        result = run(case("hand.spice"), "--pairs", "GA:GB")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines()[-1],
                         "twins: worst = 0.0000 fF (GA/GB)")


# --------------------------------------------------------------------
# Junctions
# --------------------------------------------------------------------

# junction.spice worked by hand from the cut-down models, in fF, with
# areas in um2, lengths in um and the model's values in fF/um2 and fF/um.
# The junction width is w/nf - 2 dwj and the gate edge is that width
# times nf.  With permod 1 the sidewall is the perimeter less the gate
# edge, held at zero or more.
#
#   X1  bin 1, width 5 - 2 * 0.005 = 4.99, edge 4.99
#       DA  1.1 * 0.7 + 0.05 * (5.28 - 4.99) + 0.25 * 4.99        = 2.032
#       SA  1.2 * 0 + 0.05 * 0 (0 - 4.99 held at 0) + 0.25 * 4.99 = 1.2475
#   X2  bin 0, width 10 / 2 - 2 * 0.01 = 4.98, edge 9.96, times m = 3
#       (mult = 4 is not counted, as in the kit's subcircuit)
#       DB  3 * (1.0 * 1.2 + 0.04 * (12 - 9.96) + 0.2 * 9.96)     = 9.8208
#       SB  3 * (1.0 * 2.5 + 0.04 * (13 - 9.96) + 0.2 * 9.96)     = 13.8408
#   X3  bin 2, permod 0, dwj from wint, width 2 - 2 * 0.01 = 1.98
#       DC  0.9 * 1 + 0.03 * 6 + 0.15 * 1.98                      = 1.377
#       SC  0.9 * 0.5 + 0.03 * 3 + 0.15 * 1.98                    = 0.837
#   X4  l = 1 lies in bins 0 and 1, the later bin 1 is taken, width 1.99
#       DD  1.1 * 1 + 0.05 * (6 - 1.99) + 0.25 * 1.99             = 1.798
#       SD  1.2 * 1 + 0.05 * (6 - 1.99) + 0.25 * 1.99             = 1.898
#   X5  as X4, with its drain on the body, which adds nothing
#       SE                                                         = 1.898
#   B   every junction above                                       = 34.7491

class Junctions(unittest.TestCase):

    EXPECTED = {"DA": 2.032, "SA": 1.2475, "DB": 9.8208, "SB": 13.8408,
                "DC": 1.377, "SC": 0.837, "DD": 1.798, "SD": 1.898,
                "SE": 1.898, "B": 34.7491}

    def test_hand_junctions(self):
        transistors = twins.read_transistors(case("junction.spice"))
        junction = twins.junctions(transistors, twins.Models(MODELS))
        self.assertEqual(set(junction), set(self.EXPECTED))
        for net, value in self.EXPECTED.items():
            with self.subTest(net=net):
                self.assertLess(abs(junction[net] - value) / value, 1e-6)

    def test_report_columns(self):
        result = run(case("junction.spice"), "--pairs", "DA:DB")
        self.assertEqual(result.returncode, 1, result.stderr)
        row = result.stdout.splitlines()[1].split()
        self.assertEqual(row, ["DA", "DB", "1.0000", "2.0320", "3.0320",
                               "0.0000", "9.8208", "9.8208", "-6.7888", "FAIL"])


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

    # equal wiring, junctions apart by 2.001 or 1.999 fF
    def junction_row(self, name, returncode):
        result = run(case(name))
        self.assertEqual(result.returncode, returncode, result.stderr)
        row = result.stdout.splitlines()[1].split()
        self.assertEqual(row[:2], ["NA", "NB"])
        self.assertEqual(row[2], row[5])
        self.assertNotEqual(row[3], row[6])
        return row[8:], result.stdout.splitlines()[-1]

    def test_junction_just_past_limit_fails(self):
        for name, difference in (("jover_a.spice", "+2.0010"),
                                 ("jover_b.spice", "-2.0010")):
            with self.subTest(name=name):
                row, last = self.junction_row(name, 1)
                self.assertEqual(row, [difference, "FAIL"])
                self.assertEqual(last, "twins: worst = 2.0010 fF (NA/NB)")

    def test_junction_just_inside_limit_passes(self):
        for name, difference in (("junder_a.spice", "+1.9990"),
                                 ("junder_b.spice", "-1.9990")):
            with self.subTest(name=name):
                row, last = self.junction_row(name, 0)
                self.assertEqual(row, [difference, "pass"])
                self.assertEqual(last, "twins: worst = 1.9990 fF (NA/NB)")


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

    def test_garbled_transistor(self):
        for name, message in [
            ("dev_garbled.spice",
             "dev_garbled.spice:3: transistor X1: ad: value '0.7x' is not a number"),
            ("dev_terminals.spice",
             "dev_terminals.spice:3: transistor X1 needs four terminals, got 3"),
            ("dev_noad.spice", "dev_noad.spice:3: transistor X1 has no ad"),
            ("dev_trailing.spice",
             "dev_trailing.spice:3: device X1: 'pd' follows its parameters"),
        ]:
            with self.subTest(name=name):
                self.refused([case(name)], message)

    def test_unknown_model(self):
        self.refused([case("dev_unknown.spice")],
                     "device X1 has the unknown model nokit_nfet")

    def test_missing_model_file(self):
        self.refused([case("dev_pfet.spice")],
                     "no model file for sky130_fd_pr__pfet_01v8")
        self.refused([case("hand.spice"), "--models", case("absent")],
                     "no model file for sky130_fd_pr__nfet_01v8")

    def test_no_model_folder(self):
        env = {key: value for key, value in os.environ.items()
               if key not in ("PDK_ROOT", "PDK")}
        result = run(case("hand.spice"), env=env, models=None)
        self.assertEqual(result.returncode, 2, result.stdout)
        self.assertIn("no model folder", result.stderr)

    def test_no_bin(self):
        self.refused([case("dev_nobin.spice")],
                     "no bin of sky130_fd_pr__nfet_01v8 holds l = 0.15 um "
                     "and w/nf = 0.3 um")

    def test_missing_parameter(self):
        self.refused([case("dev_lvt.spice")],
                     "model sky130_fd_pr__nfet_01v8_lvt__model.0 gives no cjswgs")

    def test_expression_parameter(self):
        self.refused([case("dev_expression.spice")],
                     "cjsws = {4.0e-11*lvt_cj_scale} is not a number")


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


# --------------------------------------------------------------------
# Junction against ngspice
# --------------------------------------------------------------------

# Each finger of finger.spice gets 1 V of AC at 100 MHz on its drain with
# every terminal at 0 V DC, and the imaginary current in each source over
# omega is a capacitance.  Besides the junction, the drain total of X1
# (about 3.55 fF) holds the gate overlap and fringe capacitance and the
# intrinsic gate-drain charge (about 1.36 fF, returned through the gate),
# a channel term (about -0.09 fF, through the source) and BSIM4's
# intrinsic drain-bulk charge (about 0.14 fF, through the body).  Three
# figures are compared with the script:
#   - the current returned through the body, which leaves the gate and
#     source paths out but keeps the intrinsic drain-bulk term, some 6 %
#     of the junction.
#   - the drain total of X1 less that of X2, whose drain holds only the
#     gate-edge sidewall.  The difference removes the overlap, the
#     intrinsic terms and the gate edge alike, and leaves the area and
#     sidewall terms.
#   - the model's own zero-bias junction capacitance (capbd) at the
#     operating point, which holds nothing else and must agree closely.
# The run is at 30 C, the model's tnom, where tcj leaves the junction
# values as the model file gives them.
JUNCTION_DECK = """\
* drain junction of one nfet finger
.option scale=1.0u
.param mc_mm_switch=0
.include {mismatch}
.include {model}
.include {netlist}
.temp 30

vd1  d1  0  dc 0 ac 1
vg1  g1  0  0
vs1  s1  0  0
vb1  b1  0  0
vd2  d2  0  dc 0 ac 1
vg2  g2  0  0
vs2  s2  0  0
vb2  b2  0  0
xdut d1 g1 s1 b1 d2 g2 s2 b2  finger

.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let omega = 2 * pi * {frequency}
let drain1_ff = 1e15 * abs(imag(i(vd1))) / omega
let body1_ff = 1e15 * abs(imag(i(vb1))) / omega
let drain2_ff = 1e15 * abs(imag(i(vd2))) / omega
print drain1_ff body1_ff drain2_ff
op
let capbd1_ff = 1e15 * @m.xdut.x1.msky130_fd_pr__nfet_01v8[capbd]
print capbd1_ff
.endc
.end
"""


class SimulatedJunction(unittest.TestCase):

    FREQUENCY = 1e8
    AGREEMENT = 0.10
    CAPBD_AGREEMENT = 1e-4

    def test_junction_matches_ngspice(self):
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            self.fail("ngspice is not on PATH, so the junction cannot be "
                      "simulated")
        folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              os.environ.get("PDK", "sky130A"),
                              "libs.ref", "sky130_fd_pr", "spice")
        model = os.path.join(folder, "sky130_fd_pr__nfet_01v8__tt.pm3.spice")
        mismatch = os.path.join(folder,
                                "sky130_fd_pr__nfet_01v8__mismatch.corner.spice")
        for path in (model, mismatch):
            self.assertTrue(os.path.isfile(path), f"no kit model file {path}")

        netlist = case("finger.spice")
        with tempfile.TemporaryDirectory() as work:
            deck = os.path.join(work, "junction.cir")
            with open(deck, "w") as handle:
                handle.write(JUNCTION_DECK.format(
                    mismatch=mismatch, model=model, netlist=netlist,
                    frequency=f"{self.FREQUENCY:g}"))
            result = subprocess.run(
                [ngspice, "-b", deck], cwd=work, capture_output=True,
                text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 0, output)

        figures = {}
        for name in ("drain1_ff", "body1_ff", "drain2_ff", "capbd1_ff"):
            match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
            self.assertIsNotNone(match, f"ngspice printed no {name}\n{output}")
            figures[name] = float(match.group(1))
            self.assertTrue(math.isfinite(figures[name]) and figures[name] > 0,
                            output)

        junction = twins.junctions(twins.read_transistors(netlist),
                                   twins.Models(folder))
        pairs = [
            ("body of X1", junction["D1"], figures["body1_ff"],
             self.AGREEMENT),
            ("X1 less X2", junction["D1"] - junction["D2"],
             figures["drain1_ff"] - figures["drain2_ff"], self.AGREEMENT),
            ("capbd of X1", junction["D1"], figures["capbd1_ff"],
             self.CAPBD_AGREEMENT),
        ]
        for label, script, simulated, agreement in pairs:
            with self.subTest(label=label):
                self.assertLess(abs(script - simulated) / simulated, agreement,
                                f"{label}: script {script:.4f} fF, "
                                f"ngspice {simulated:.4f} fF")


if __name__ == "__main__":
    unittest.main()
