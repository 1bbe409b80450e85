# ====================================================================
# sizing_test.py
# Converter sizing model against derivation and simulation
# ====================================================================

import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZING = os.path.join(ROOT, "blocks", "tvc", "sizing")
SCRIPT = os.path.join(SIZING, "model.py")
PARAMS = os.path.join(SIZING, "params.json")
CASES = os.path.join(ROOT, "tests", "cases", "sizing")

spec = importlib.util.spec_from_file_location("model", SCRIPT)
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

# The model's gain must lie this close to the simulated gain.
AGREEMENT = 0.25


def case(name):
    return os.path.join(CASES, name)


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args],
                          capture_output=True, text=True)


def figure(output, name):
    match = re.search(rf"^{name} = (\S+)$", output, re.MULTILINE)
    return float(match.group(1)) if match else None


def slope(xs, ys):
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    return (sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
            / sum((x - mean_x) ** 2 for x in xs))


# --------------------------------------------------------------------
# Derivation
# --------------------------------------------------------------------

class Derivation(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.rows = {name: (expression, holds)
                    for name, expression, holds in model.derive()}

    def test_every_result_holds(self):
        for name, (expression, holds) in self.rows.items():
            with self.subTest(name=name):
                self.assertTrue(holds, f"{name} = {expression}")

    def test_equal_capacitors_stop_together(self):
        self.assertEqual(str(self.rows["VGS2 - VGS4"][0]), "0")

    def test_unequal_capacitors_do_not(self):
        self.assertNotEqual(str(self.rows["VGS2 - VGS4 (C1 != C2)"][0]), "0")

    def test_settled_half_and_saturation(self):
        self.assertEqual(str(self.rows["Veq (C1 = C2)"][0]), "VDD/2")
        self.assertEqual(str(self.rows["VC2A - VC2B, saturated"][0]), "Vt")


# --------------------------------------------------------------------
# Gain against the simulated converter
# --------------------------------------------------------------------

# The stimulus follows the transfer bench: 250 ps edges, PHI1's 50 %
# point at 1.125 ns and the sample 5 ns later.  The skew runs over
# +-100 ps in 20 ps steps, because each point reloads the kit.
SKEWS = 11

DECK = """\
* sizing check transfer
.lib {library} tt
.temp 27
.param vdd=1.8
.param skew=0
.include {netlist}
vdd    vdd   0  {{vdd}}
vrst   rst   0  pwl(0 {{vdd}}  0.5n {{vdd}}  0.75n 0)
vphi1  phi1  0  pwl(0 0  1n 0  1.25n {{vdd}})
vphi2  phi2  0  pwl(0 0  {{1n+skew}} 0  {{1.25n+skew}} {{vdd}})
xdut   vdd 0 phi1 phi2 rst vc2a vc2b  tvc

.control
set num_threads=1
let k = 0
while k < {skews}
  let s = (k - {middle}) * 20e-12
  alterparam skew = $&s
  reset
  tran 10p 6.2n 0 10p
  let out = v(vc2a) - v(vc2b)
  meas tran vo find out at=6.125n
  echo "transfer $&s $&vo"
  let k = k + 1
end
.endc
.end
"""


class Gain(unittest.TestCase):

    # the plan's feasibility point
    NETLIST = "tvc.spice"
    SIZES = ["--w", "5", "--nf", "16", "--l", "0.15", "--l2", "0.15", "--c", "1p"]

    @classmethod
    def setUpClass(cls):
        cls.result = run("--corner", "tt", *cls.SIZES)

    def simulated_gain(self):
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            self.fail("ngspice is not on PATH, so the simulated gain cannot be made")
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        library = os.path.join(pdk_root, "sky130A", "libs.tech", "combined",
                               "sky130.lib.spice")
        self.assertTrue(os.path.isfile(library), f"no kit library at {library}")

        with tempfile.TemporaryDirectory() as folder:
            deck = os.path.join(folder, "transfer.spice")
            with open(deck, "w") as handle:
                handle.write(DECK.format(library=library, netlist=case(self.NETLIST),
                                         skews=SKEWS, middle=SKEWS // 2))
            result = subprocess.run(
                [ngspice, "-b", deck], cwd=folder, capture_output=True,
                text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 0, output[-2000:])
        points = [(float(s), float(v)) for s, v in
                  re.findall(r"^transfer (\S+) (\S+)$", output, re.MULTILINE)]
        self.assertEqual(len(points), SKEWS, output[-2000:])
        skews = [s for s, _ in points]
        outputs = [v for _, v in points]
        self.assertEqual(len(set(outputs)), SKEWS, "the skew did not reach the deck")
        return slope(skews, outputs) * 1e-9

    def test_design_point_within_25_percent(self):
        result = self.result
        self.assertEqual(result.returncode, 0, result.stderr)
        predicted = figure(result.stdout, "gain_mv_per_ps")
        self.assertIsNotNone(predicted, result.stdout)
        simulated = self.simulated_gain()
        self.assertGreater(simulated, 0.4)
        self.assertLess(abs(predicted - simulated) / simulated, AGREEMENT,
                        f"model {predicted:.3f} mV/ps, simulation {simulated:.3f} mV/ps")

    def test_checks_and_figures_printed(self):
        result = self.result
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.count("[holds]"), 11)
        for name in ("gain_mv_per_ps", "sat_mv", "offset_3sigma_ps"):
            with self.subTest(name=name):
                value = figure(result.stdout, name)
                self.assertIsNotNone(value, result.stdout)
                self.assertGreater(value, 0)


class ChosenGain(Gain):

    # The throttle study's choice, whose 1 um throttles put 0.33 pF of gate
    # on the other half's C1.
    NETLIST = "chosen.spice"
    SIZES = ["--w", "5", "--nf", "32", "--l", "0.15", "--w2", "5", "--nf2", "8", "--l2", "1",
             "--c", "1.5p"]

    def test_case_holds_the_schematic_sizes(self):
        schematic = os.path.join(ROOT, "blocks", "tvc", "tvc.sch")
        with open(schematic) as handle:
            drawn = {name: dict(re.findall(r"^(W|L|mult|MF)=(\S+)$", body, re.MULTILINE))
                     for name, body in re.findall(r"\{name=(\w+)\n(.*?)\}", handle.read(), re.DOTALL)}
        with open(case(self.NETLIST)) as handle:
            listed = {words[0][1:]: dict(word.split("=") for word in words if "=" in word)
                      for words in (line.split() for line in handle if line.startswith("X"))}
        self.assertEqual(set(drawn), set(listed))
        for name, sizes in drawn.items():
            with self.subTest(device=name):
                self.assertEqual(float(sizes["W"]), float(listed[name]["w"]))
                self.assertEqual(float(sizes["L"]), float(listed[name]["l"]))
                self.assertEqual(int(sizes.get("mult", sizes.get("MF"))), int(listed[name]["mult"]))

        # the model's sizes
        options = dict(zip(self.SIZES[0::2], self.SIZES[1::2]))
        self.assertEqual(float(options["--nf"]), float(listed["M1"]["mult"]))
        self.assertEqual(float(options["--nf2"]), float(listed["M2"]["mult"]))
        self.assertEqual(float(options["--l2"]), float(listed["M2"]["l"]))
        # each unit of 13.53 um holds 0.375 pF at tt (caparr_tvc)
        self.assertEqual(float(options["--c"].rstrip("p")), 0.375 * float(listed["C1A"]["mult"]))


# --------------------------------------------------------------------
# Throttle gate across the halves
# --------------------------------------------------------------------

class ThrottleGate(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.params = model.load(PARAMS)
        cls.corner, _ = model.corner_data(cls.params, "tt")

    def converter(self, length):
        fet = lambda w, l, nf: model.Fet(self.params, self.corner, w, l, nf)
        return model.Converter(fet(5, 0.15, 32), fet(5, length, 16), fet(5, 0.15, 32), fet(5, length, 16),
                               1.5e-12, 1.5e-12, 1.8)

    def test_gate_is_the_other_half_c1(self):
        converter = self.converter(2.0)
        gates = {id(fet): gate for fet, drain, gate, source in converter.devices()}
        self.assertEqual(gates[id(converter.throttle[0])], 3)
        self.assertEqual(gates[id(converter.throttle[1])], 0)

    def test_gate_charge_loads_the_other_half_c1(self):
        # At the start of a conversion M2 is on with VC1B at VDD and NA,
        # VC2A at VSS; C1B then carries its capacitor, M3's drain and M2's
        # gate, and nothing of half A but M2's gate-channel coupling.
        state = [1.8, 0.0, 0.0, 1.8, 0.0, 0.0]
        for length in (0.5, 2.0):
            with self.subTest(length=length):
                converter = self.converter(length)
                inverse, _ = converter.capacitance(state, converter.inputs(-1e-9, 0.0))
                matrix = model.invert(inverse)
                gate = converter.throttle[0].charge(1.8, 0.0, 0.0)
                drain = converter.switch[1].charge(0.0 - 0.0, 1.8 - 0.0, 0.0)
                self.assertAlmostEqual(matrix[3][3], 1.5e-12 + gate["gg"] + drain["dd"], delta=1e-16)
                self.assertAlmostEqual(matrix[3][2], gate["gs"], delta=1e-16)
                self.assertAlmostEqual(matrix[2][3], gate["sg"], delta=1e-16)

    def test_gate_charge_grows_with_length(self):
        # about 8.3 fF/um2 over 16 x 5 um x L
        short = model.figures(self.params, "tt", 5, 32, 0.15, 5, 16, 0.5, 1.5e-12)["gate_pf"]
        long = model.figures(self.params, "tt", 5, 32, 0.15, 5, 16, 2.0, 1.5e-12)["gate_pf"]
        self.assertAlmostEqual(short, 0.0083 * 80 * 0.5, delta=0.1 * 0.0083 * 80 * 0.5)
        self.assertAlmostEqual(long, 0.0083 * 80 * 2.0, delta=0.1 * 0.0083 * 80 * 2.0)


# --------------------------------------------------------------------
# Mismatch from the kit's constants
# --------------------------------------------------------------------

class Mismatch(unittest.TestCase):

    def test_design_point_sigma(self):
        with open(PARAMS) as handle:
            mismatch = json.load(handle)["mismatch"]
        sigma = model.sigma_vt(mismatch, 5.0, 0.15, 16)

        # 3.356 mV um / sqrt(0.15 * 5 * 16) times the kit's length, width
        # and area factors at 5 um / 0.15 um.
        by_hand = (3.356e-3 / 12 ** 0.5 * (0.064 / 0.15 + 0.992)
                   * (0.245 / 5 + 0.965) * (0.056 / 0.75 + 0.999))
        self.assertAlmostEqual(sigma, by_hand, places=9)
        self.assertAlmostEqual(sigma * 1e3, 1.50, places=2)


# --------------------------------------------------------------------
# Inputs that must fail
# --------------------------------------------------------------------

class Errors(unittest.TestCase):

    def refused(self, args, message):
        result = run(*args)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn(message, result.stderr)
        self.assertNotIn("gain_mv_per_ps", result.stdout)

    def test_params_generated_by_fit(self):
        with open(PARAMS) as handle:
            params = json.load(handle)
        first = next(iter(params))
        self.assertEqual(first, "generated")
        self.assertIn("fit.py", params[first])

    def test_missing_params(self):
        self.refused(["--params", case("absent.json")], "cannot read")

    def test_garbled_params(self):
        self.refused(["--params", case("garbled.json")], "is not valid JSON")

    def edited(self, change):
        with open(PARAMS) as handle:
            params = json.load(handle)
        change(params)
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        path = os.path.join(folder, "params.json")
        with open(path, "w") as handle:
            json.dump(params, handle)
        return path

    def test_params_without_generated_key(self):
        path = self.edited(lambda p: p.pop("generated"))
        self.refused(["--params", path], "does not start with the generated key")

    def test_params_without_a_device(self):
        path = self.edited(lambda p: p["corners"]["tt"]["devices"].pop("w5_l0.15"))
        self.refused(["--params", path], "corner tt lacks")

    def test_params_with_text_for_a_number(self):
        def change(params):
            params["corners"]["tt"]["devices"]["w5_l0.15"]["dc"]["vt0"] = "0.5"
        self.refused(["--params", self.edited(change)], "is not a finite number")

    def test_params_with_short_table(self):
        def change(params):
            params["corners"]["tt"]["capacitance"]["l0.15"]["gg"][0][0].pop()
        self.refused(["--params", self.edited(change)], "gg table is misshapen")

    def test_unknown_corner(self):
        self.refused(["--corner", "nokit"], "--corner nokit is not fitted")

    def test_sizes_just_past_limits(self):
        with open(PARAMS) as handle:
            grid = json.load(handle)["grid"]
        narrow, wide = min(grid["w"]), max(grid["w"])
        short, long = min(grid["l"]), max(grid["l"])
        for option, value in [
            ("--w",   f"{narrow - 0.01:g}"),
            ("--w",   f"{wide + 0.01:g}"),
            ("--w2",  f"{narrow - 0.01:g}"),
            ("--w2",  f"{wide + 0.01:g}"),
            ("--l",   f"{short - 0.001:g}"),
            ("--l",   f"{long + 0.01:g}"),
            ("--l2",  f"{short - 0.001:g}"),
            ("--l2",  f"{long + 0.01:g}"),
            ("--nf",  "0"),
            ("--nf",  "65"),
            ("--nf2", "0"),
            ("--nf2", "65"),
            ("--c",   "0.099p"),
            ("--c",   "10.1p"),
        ]:
            with self.subTest(option=option, value=value):
                self.refused([option, value], f"{option} ")

    def test_unreadable_capacitance(self):
        result = run("--c", "1x")
        self.assertEqual(result.returncode, 2)
        self.assertIn("not a capacitance", result.stderr)


if __name__ == "__main__":
    unittest.main()
