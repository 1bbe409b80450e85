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
PARAMETERS = os.path.join(MODELS, "parameters_tt.spice")

spec = importlib.util.spec_from_file_location("twins", SCRIPT)
twins = importlib.util.module_from_spec(spec)
spec.loader.exec_module(twins)


def case(name):
    return os.path.join(CASES, name)


def run(*args, env=None, models=MODELS, parameters=PARAMETERS):
    if models is not None and "--models" not in args:
        args += ("--models", models)
    if parameters is not None and "--parameters" not in args:
        args += ("--parameters", parameters)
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
        self.assertEqual(rows[0][2:], ["103.7500", "0.8980", "0.0000", "104.6480",
                                       "103.6000", "0.8980", "0.0000", "104.4980",
                                       "+0.1500", "pass"])
        self.assertEqual(rows[1][2:], ["101.5000", "0.0000", "0.0000", "101.5000",
                                       "101.5000", "0.0000", "0.0000", "101.5000",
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
        self.assertEqual(row, ["DA", "DB", "1.0000", "2.0320", "0.0000", "3.0320",
                               "0.0000", "9.8208", "0.0000", "9.8208",
                               "-6.7888", "FAIL"])


# --------------------------------------------------------------------
# MIM capacitors
# --------------------------------------------------------------------

# mim_hand.spice worked by hand from the cut-down model, in fF with sizes
# in um.  The kit's subcircuit gives
#   C = camimc wc lc + cpmimc 2 (wc + lc),  wc = w + m3_dw + tol_m3
# and parameters_tt.spice sets camimc = 2 fF/um2, cpmimc = 0.2 fF/um,
# m3_dw = -0.1 um and tol_m3 = 0 (m4_dw = -0.05 um for the upper MIM).
#
#   X1  w = 10, l = 5
#       wc = 9.9, lc = 4.9
#       area       9.9 x 4.9             = 48.51 um2
#       perimeter  2 x (9.9 + 4.9)       = 29.6 um
#       C          2 x 48.51 + 0.2 x 29.6
#                  = 97.02 + 5.92        = 102.94 fF on TA and on BA
#
# mim_stack.spice puts an upper MIM of the same size beside X1 on CA:
#   wc = 9.95, lc = 4.95
#   C = 2 x 49.2525 + 0.2 x 29.8 = 98.505 + 5.96 = 104.465 fF
# so CA holds 102.94 + 104.465 = 207.405 fF, CB holds two lower units by
# m = 2, 205.88 fF, and the dummy with both plates on VSS adds nothing.

class Mims(unittest.TestCase):

    def totals(self, name):
        mims = twins.read_mims(case(name))
        return twins.mim_totals(mims, twins.Models(MODELS, [PARAMETERS]))

    def test_hand_unit(self):
        totals = self.totals("mim_hand.spice")
        self.assertEqual(set(totals), {"TA", "BA"})
        for net in ("TA", "BA"):
            with self.subTest(net=net):
                self.assertLess(abs(totals[net] - 102.94) / 102.94, 1e-6)

    def test_hand_report(self):
        result = run(case("mim_hand.spice"), "--pairs", "TA:BA")
        self.assertEqual(result.returncode, 0, result.stderr)
        row = result.stdout.splitlines()[1].split()
        self.assertEqual(row, ["TA", "BA", "1.0000", "0.0000", "102.9400",
                               "103.9400", "0.0000", "0.0000", "102.9400",
                               "102.9400", "+1.0000", "pass"])

    def test_stacked_pair(self):
        expected = {"CA": 207.405, "CB": 205.88, "VSS": 413.285}
        totals = self.totals("mim_stack.spice")
        self.assertEqual(set(totals), set(expected))
        for net, value in expected.items():
            with self.subTest(net=net):
                self.assertLess(abs(totals[net] - value) / value, 1e-6)

        result = run(case("mim_stack.spice"))
        self.assertEqual(result.returncode, 0, result.stderr)
        row = result.stdout.splitlines()[1].split()
        self.assertEqual(row[:2], ["CA", "CB"])
        self.assertEqual(row[4], "207.4050")
        self.assertEqual(row[8], "205.8800")
        self.assertEqual(row[10:], ["+1.5250", "pass"])

    # equal wiring, MIMs apart by 2.001 or 1.999 fF
    def mim_row(self, name, returncode):
        result = run(case(name))
        self.assertEqual(result.returncode, returncode, result.stderr)
        row = result.stdout.splitlines()[1].split()
        self.assertEqual(row[:2], ["NA", "NB"])
        self.assertEqual(row[2], row[6])
        self.assertEqual(row[3], row[7])
        self.assertNotEqual(row[4], row[8])
        return row[10:], result.stdout.splitlines()[-1]

    def test_just_past_limit_fails(self):
        for name, difference in (("mover_a.spice", "+2.0010"),
                                 ("mover_b.spice", "-2.0010")):
            with self.subTest(name=name):
                row, last = self.mim_row(name, 1)
                self.assertEqual(row, [difference, "FAIL"])
                self.assertEqual(last, "twins: worst = 2.0010 fF (NA/NB)")

    def test_just_inside_limit_passes(self):
        for name, difference in (("munder_a.spice", "+1.9990"),
                                 ("munder_b.spice", "-1.9990")):
            with self.subTest(name=name):
                row, last = self.mim_row(name, 0)
                self.assertEqual(row, [difference, "pass"])
                self.assertEqual(last, "twins: worst = 1.9990 fF (NA/NB)")

    def test_expression(self):
        values = {"w": 3.0, "wc": 2.0}
        self.assertEqual(
            twins.evaluate("'(w+0.5u*1e6)*wc**2 - sqrt(16)/-2'",
                           values.__getitem__, "here"), 16.0)
        self.assertEqual(
            twins.evaluate("{w+MC*AGAUSS(0,1.0,1)}",
                           {"w": 3.0, "mc": 1.0}.__getitem__, "here"), 3.0)
        for text in ("w+", "w.real", "w if w else 1", "open(w)", "w^2",
                     "w/0", "1e400"):
            with self.subTest(text=text):
                with self.assertRaises(twins.NetlistError):
                    twins.evaluate(text, values.__getitem__, "here")


# --------------------------------------------------------------------
# Pieces of an RC extraction
# --------------------------------------------------------------------

class Pieces(unittest.TestCase):

    # Hand sum in pieces.spice: 3 + 4 + 1.5 + 2 = 10.5 fF on each twin,
    # and the same drain junction.
    def test_pieces_summed_by_hand(self):
        result = run(case("pieces.spice"), "--pieces", "--pairs", "VC1A:VC1B")
        self.assertEqual(result.returncode, 0, result.stderr)
        row = result.stdout.splitlines()[1].split()
        self.assertEqual(row[:3], ["VC1A", "VC1B", "10.5000"])
        self.assertEqual(row[6], "10.5000")
        self.assertEqual(row[3], row[7])
        self.assertEqual(row[10:], ["+0.0000", "pass"])

    # Without the option VC1A is its first piece alone: 3 fF to VSS and
    # 0.7 fF to another piece, and no drain, against VC1B's 10.5 fF and
    # its drain junction (2.032 fF).
    def test_pieces_need_the_option(self):
        result = run(case("pieces.spice"), "--pairs", "VC1A:VC1B")
        self.assertEqual(result.returncode, 1, result.stderr)
        row = result.stdout.splitlines()[1].split()
        self.assertEqual(row[2], "3.7000")
        self.assertEqual(row[10:], ["-8.8320", "FAIL"])

    def test_nameless_piece_fails(self):
        result = run(case("pieces_garbled.spice"), "--pieces", "--pairs", "VC1A:VC1B")
        self.assertEqual(result.returncode, 2)
        self.assertIn("no name before its '__'", result.stderr)

    def test_stem(self):
        self.assertEqual(twins.stem("vc1a__label6xt14"), "vc1a")
        self.assertEqual(twins.stem("VC2A"), "VC2A")
        self.assertEqual(twins.stem("a_1383_n500#"), "a_1383_n500#")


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
        self.assertEqual(row[2], row[6])
        self.assertNotEqual(row[3], row[7])
        return row[10:], result.stdout.splitlines()[-1]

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

    def test_garbled_mim(self):
        for name, message in [
            ("mim_garbled.spice",
             "mim_garbled.spice:3: MIM X1: w: value '10x' is not a number"),
            ("mim_nol.spice", "mim_nol.spice:3: MIM X1 has no l"),
            ("mim_terminals.spice",
             "mim_terminals.spice:3: MIM X1 needs two terminals, got 1"),
            ("mim_zero.spice", "mim_zero.spice:3: MIM X1: w must be above 0"),
            ("mim_parameter.spice",
             "mim_parameter.spice:3: MIM X1: sky130_fd_pr__cap_mim_m3_1 "
             "takes no parameter q"),
        ]:
            with self.subTest(name=name):
                self.refused([case(name)], message)

    def test_unknown_mim(self):
        self.refused([case("mim_unknown.spice")],
                     "device X1 has the unknown model nokit_cap_mim_m3_1, "
                     "which is neither a transistor nor a MIM capacitor")

    def test_missing_mim_coefficients(self):
        self.refused([case("mim_hand.spice"), "--parameters",
                      os.path.join(MODELS, "parameters_nocpmimc.spice")],
                     "no kit parameter cpmimc in")
        self.refused([case("mim_hand.spice"), "--parameters",
                      os.path.join(MODELS, "parameters_expression.spice")],
                     "kit parameter camimc = {2.0e-15*cap_scale} is not a number")
        self.refused([case("mim_hand.spice"), "--parameters",
                      case("absent.spice")],
                     "no kit parameters: cannot read")
        self.refused([case("mim_hand.spice"), "--models", case("absent")],
                     "no model file for sky130_fd_pr__cap_mim_m3_1")

    def test_no_parameter_files(self):
        env = {key: value for key, value in os.environ.items()
               if key not in ("PDK_ROOT", "PDK")}
        result = run(case("mim_hand.spice"), env=env, parameters=None)
        self.assertEqual(result.returncode, 2, result.stdout)
        self.assertIn("no kit parameter files", result.stderr)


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


# --------------------------------------------------------------------
# MIM against ngspice
# --------------------------------------------------------------------

# One 13.53 um unit (mim_unit.spice) gets 1 V of AC at 1 MHz on its top
# plate, and the imaginary current in its bottom plate over omega is its
# capacitance.  It runs twice:
#   - under the kit's ngspice files that hold this subcircuit
#     (libs.tech/ngspice), the model that twins.py reads, so the two must
#     agree to rounding.
#   - under libs.tech/combined at tt, the library that sign-off simulates
#     with, whose MIM is an area term on sizes widened by 0.15 um.  It
#     gives some 0.2 % less than the area and perimeter model.
NGSPICE_KIT = """\
.param mc_mm_switch=0
.param mc_pr_switch=0
.include {kit}/r+c/res_typical__cap_typical.spice
.include {kit}/r+c/res_typical__cap_typical__lin.spice
.include {kit}/sky130_fd_pr__model__r+c.model.spice
.include {kit}/capacitors/sky130_fd_pr__model__cap_mim.model.spice
"""

COMBINED_KIT = """\
.lib {kit}/sky130.lib.spice tt
"""

MIM_DECK = """\
* one MIM unit by AC simulation
{library}.include {netlist}
vtop  top  0  dc 0 ac 1
vbot  bot  0  0
xdut  top bot  mim_unit

.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let cap_ff = 1e15 * abs(imag(i(vbot))) / (2 * pi * {frequency})
print cap_ff
.endc
.end
"""


class SimulatedMim(unittest.TestCase):

    FREQUENCY = 1e6
    AGREEMENT = 0.01

    def simulate(self, ngspice, library):
        with tempfile.TemporaryDirectory() as work:
            deck = os.path.join(work, "mim.cir")
            with open(deck, "w") as handle:
                handle.write(MIM_DECK.format(
                    library=library, netlist=case("mim_unit.spice"),
                    frequency=f"{self.FREQUENCY:g}"))
            result = subprocess.run(
                [ngspice, "-b", deck], cwd=work, capture_output=True,
                text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 0, output)
        match = re.search(r"^cap_ff\s*=\s*(\S+)", output, re.MULTILINE)
        self.assertIsNotNone(match, f"ngspice printed no cap_ff\n{output}")
        value = float(match.group(1))
        self.assertTrue(math.isfinite(value) and value > 0, output)
        return value

    def test_unit_matches_ngspice(self):
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            self.fail("ngspice is not on PATH, so the MIM cannot be simulated")
        root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                            os.environ.get("PDK", "sky130A"))
        tech = os.path.join(root, "libs.tech")
        folder = os.path.join(root, "libs.ref", "sky130_fd_pr", "spice")
        parameters = [os.path.join(tech, "combined", *parts)
                      for parts in twins.MIM_PARAMETERS]
        for path in parameters + [os.path.join(tech, "combined",
                                               "sky130.lib.spice")]:
            self.assertTrue(os.path.isfile(path), f"no kit file {path}")

        mims = twins.read_mims(case("mim_unit.spice"))
        script = twins.mim_totals(mims, twins.Models(folder, parameters))
        self.assertEqual(script["TOP"], script["BOT"])

        for label, library in [
            ("libs.tech/ngspice",
             NGSPICE_KIT.format(kit=os.path.join(tech, "ngspice"))),
            ("libs.tech/combined",
             COMBINED_KIT.format(kit=os.path.join(tech, "combined"))),
        ]:
            with self.subTest(library=label):
                simulated = self.simulate(ngspice, library)
                self.assertLess(abs(script["TOP"] - simulated) / simulated,
                                self.AGREEMENT,
                                f"{label}: script {script['TOP']:.4f} fF, "
                                f"ngspice {simulated:.4f} fF")


if __name__ == "__main__":
    unittest.main()
