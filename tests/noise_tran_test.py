# ====================================================================
# noise_tran_test.py
# Transient-noise bench against hand-worked netlists and tables
# ====================================================================

import math
import os
import subprocess
import sys
import unittest

from benches_test import Copy, cards, deck_path
from post_test import POST, case

sys.path.insert(0, POST)
import common  # noqa: E402
import noise_tran  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 300.15


def read(name):
    with open(case(name)) as handle:
        return handle.read()


# --------------------------------------------------------------------
# Netlist and deck
# --------------------------------------------------------------------

class Netlist(unittest.TestCase):

    def test_numbers(self):
        for text, value in [("5p", 5e-12), ("2n", 2e-9), ("1.8", 1.8), ("10meg", 1e7),
                            ("-40", -40.0), ("0.75nS", 0.75e-9)]:
            with self.subTest(text=text):
                self.assertAlmostEqual(noise_tran.spice_number(text), value, delta=abs(value) * 1e-12)
        for text in ["abc", "", "5 p", "{lead}"]:
            with self.subTest(text=text):
                with self.assertRaises(common.PostError):
                    noise_tran.spice_number(text)

    def test_continuation(self):
        self.assertEqual(noise_tran.cards("* c\nxa 1 2\n+ w=1\n\nxb 3 4\n"), ["xa 1 2 w=1", "xb 3 4"])
        with self.assertRaises(common.PostError):
            noise_tran.cards("+ w=1\nxa 1 2\n")

    def test_deck_split(self):
        # The converter copy that xschem appends is left out.
        circuit, control, parameters = noise_tran.split_deck(read("noise_tran_deck.spice"))
        self.assertEqual(control[0].strip(), ".control")
        self.assertEqual(control[-1].strip(), ".endc")
        self.assertEqual(parameters, {"full": "0", "step": "5p", "lead": "2n"})
        self.assertFalse(any("XM9" in line for line in circuit))
        self.assertIn("xdut vdd 0 phi1 phi2 rst vc2a vc2b tvc", circuit)

    def test_deck_without_control(self):
        text = read("noise_tran_deck.spice").replace(".endc\n", "")
        with self.assertRaises(common.PostError):
            noise_tran.split_deck(text)

    def test_devices(self):
        circuit, _, _ = noise_tran.split_deck(read("noise_tran_deck.spice"))
        found = noise_tran.devices(circuit, read("noise_tran_netlist.spice"))
        # The dummy MP1D has drain and source on one net and is left out.
        self.assertEqual([entry["path"] for entry in found], ["xdut.xm1", "xdut.xm2", "xdut.xmp1"])
        first = found[0]
        self.assertEqual((first["d"], first["g"], first["s"], first["b"]),
                         ("xdut.vc1a", "phi1", "xdut.na", "0"))
        self.assertEqual(first["parameters"], "w=5 l=0.15 mult=32 m=32")
        self.assertEqual(found[1]["s"], "vc2a")
        self.assertEqual(found[2]["s"], "vdd")
        self.assertEqual(noise_tran.probe(first, "gds"), "@m.xdut.xm1.msky130_fd_pr__nfet_01v8[gds]")
        self.assertEqual(noise_tran.state_nodes(found, circuit),
                         ["xdut.vc1a", "xdut.na", "xdut.vc1b", "vc2a", "xdut.rstb"])

    def test_top_level_switch(self):
        circuit = ["vin in 0 pwl(0 0 1n 0.3)", "XMN in gate top 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15"]
        found = noise_tran.devices(circuit, None)
        self.assertEqual([(entry["path"], entry["d"], entry["s"]) for entry in found], [("xmn", "in", "top")])
        self.assertEqual(noise_tran.state_nodes(found, circuit), ["gate", "top"])

    def test_refused_netlists(self):
        circuit, _, _ = noise_tran.split_deck(read("noise_tran_deck.spice"))
        netlist = read("noise_tran_netlist.spice")
        cases = {
            "no netlist":       (circuit, None),
            "no subcircuit":    (circuit, netlist.replace(".subckt tvc", ".subckt other")),
            "unfinished":       (circuit, netlist.replace(".ends", "")),
            "a port short":     (circuit, netlist.replace(" VC2B\n", "\n", 1)),
            "no transistor":    (["vdd vdd 0 1.8"], None),
        }
        for label, (deck, text) in cases.items():
            with self.subTest(case=label):
                with self.assertRaises(common.PostError):
                    noise_tran.devices(deck, text)


# --------------------------------------------------------------------
# Noise envelopes
# --------------------------------------------------------------------

class Envelopes(unittest.TestCase):

    def test_switch_at_zero_drain_voltage(self):
        # 4 kT G through 10 Ohm: gds 25 mS seen as 20 mS at the terminals.
        found = noise_tran.density(0.0, 0.025, 10.0, KELVIN)
        self.assertAlmostEqual(found / (4 * BOLTZMANN * KELVIN * 0.02), 1.0, delta=1e-12)

    def test_saturation(self):
        found = noise_tran.density(-1e-5, 0.0, 0.0, KELVIN)
        self.assertAlmostEqual(found / (2 * CHARGE * 1e-5), 1.0, delta=1e-12)

    def test_weak_inversion(self):
        # I_F + I_R = I coth(Vds / 2 UT), and gds = I_R / UT.
        thermal = BOLTZMANN * KELVIN / CHARGE
        forward, drain = 1e-6, 0.02
        reverse = forward * math.exp(-drain / thermal)
        found = noise_tran.density(forward - reverse, reverse / thermal, 0.0, KELVIN)
        self.assertAlmostEqual(found / (2 * CHARGE * (forward + reverse)), 1.0, delta=1e-12)

    def test_negative_conductance_clamped(self):
        self.assertEqual(noise_tran.density(0.0, -1e-3, 0.0, KELVIN), 0.0)

    def test_grid_between_steps(self):
        # Envelope corners lie halfway between the trrandom steps, which
        # start 0.31 of a step in, so neither meets a stimulus corner.
        points = noise_tran.grid(0.0, 100e-12, 10e-12)
        self.assertEqual(len(points), 10)
        self.assertAlmostEqual(points[0], 8.1e-12, delta=1e-18)
        for point in points:
            self.assertGreater(abs(point / 5e-12 - round(point / 5e-12)), 0.1)

    def test_envelope_thinned(self):
        # A current that steps once: flat stretches shrink to their ends.
        step = 5e-12
        times = [index * 1e-12 for index in range(2001)]
        entry = {"name": "xm", "path": "xm", "model": "sky130_fd_pr__nfet_01v8"}
        table = {"time": times,
                 noise_tran.probe(entry, "id"): [0.0 if time < 1e-9 else 1e-3 for time in times],
                 noise_tran.probe(entry, "gds"): [0.0] * len(times)}
        kept, amplitudes = noise_tran.envelopes(table, [entry], {"xm": 0.0}, KELVIN, step, 2e-9)
        self.assertLess(len(kept), 40)
        self.assertEqual(kept[0], 0.0)
        self.assertAlmostEqual(amplitudes["xm"][-1], math.sqrt(2 * CHARGE * 1e-3 / (2 * step)), delta=1e-12)
        self.assertEqual(amplitudes["xm"][0], 0.0)
        for earlier, later in zip(kept, kept[1:]):
            self.assertLessEqual(later - earlier, noise_tran.ENVELOPE_GAP_S + step)

    def test_noise_cards(self):
        entry = {"name": "xdut_xm2", "d": "xdut.na", "s": "vc2a"}
        lines = noise_tran.noise_cards([entry], [0.0, 1e-9], {"xdut_xm2": [0.0, 1e-6]}, 5e-12)
        self.assertEqual(lines[1], "vrand_xdut_xm2 rand_xdut_xm2 0 trrandom(2 5.000000e-12 1.550000e-12 1 0)")
        self.assertTrue(lines[2].startswith("venv_xdut_xm2 env_xdut_xm2 0 pwl(0.000000000e+00 0.000000e+00 "))
        self.assertEqual(lines[3], "bnoise_xdut_xm2 xdut.na vc2a i = v(rand_xdut_xm2) * v(env_xdut_xm2)")


# --------------------------------------------------------------------
# Tables and statistics
# --------------------------------------------------------------------

class Statistics(unittest.TestCase):

    def test_spread(self):
        # Eight values of +-100 uV about zero: 8e-8 / 7 V^2.
        values = noise_tran.held_values(case("noise_tran_held.dat"), "vdiff", 8)
        self.assertAlmostEqual(noise_tran.spread(values) / (8e-8 / 7), 1.0, delta=1e-9)

    def test_taps_pooled(self):
        # Two taps whose means differ by 10: only the spread within each
        # counts, 4 / 2, against 104 / 3 taken as one.
        values = [0.0, 10.0, 2.0, 12.0]
        self.assertAlmostEqual(noise_tran.spread(values, 2), 2.0, delta=1e-9)
        self.assertAlmostEqual(noise_tran.spread(values, 1), 104 / 3, delta=1e-9)
        for bad, taps in [([1.0, 2.0, 3.0], 2), ([1.0, 2.0], 2), ([1.0], 1)]:
            with self.subTest(values=bad):
                with self.assertRaises(common.PostError):
                    noise_tran.spread(bad, taps)

    def test_agreement_limits(self):
        # 10 % for the calibration and 20 % for the linearised equation,
        # each just inside and just past, above and below.
        for window, inside, outside in [(noise_tran.RC_AGREEMENT, 0.0999, 0.1001),
                                        (noise_tran.LINEAR_AGREEMENT, 0.1999, 0.2001)]:
            with self.subTest(window=window):
                self.assertEqual(noise_tran.agrees(1 + inside, window), 1.0)
                self.assertEqual(noise_tran.agrees(1 - inside, window), 1.0)
                self.assertEqual(noise_tran.agrees(1 + outside, window), 0.0)
                self.assertEqual(noise_tran.agrees(1 - outside, window), 0.0)
        self.assertEqual(noise_tran.RC_AGREEMENT, 0.10)
        self.assertEqual(noise_tran.LINEAR_AGREEMENT, 0.20)

    def test_held_table_refused(self):
        cases = [("noise_tran_short.dat", 8), ("noise_tran_garbled.dat", 2), ("noise_tran_held.dat", 400),
                 ("missing.dat", 8), ("empty.dat", 8)]
        for name, expected in cases:
            with self.subTest(table=name):
                with self.assertRaises(common.PostError):
                    noise_tran.held_values(case(name), "vdiff", expected)

    def test_hand_estimate(self):
        # Equal 1.5 pF nodes at n = 1.5: kT/C, three times over.
        thermal, hand = noise_tran.hand_variance(KELVIN, 1.5e-12, 1.5e-12, 1.5e-12, 1.5e-12, 1.5)
        self.assertAlmostEqual(thermal / (BOLTZMANN * KELVIN / 1.5e-12), 1.0, delta=1e-12)
        self.assertAlmostEqual(hand / thermal, 3.0, delta=1e-12)
        with self.assertRaises(common.PostError):
            noise_tran.hand_variance(KELVIN, 1e-12, 1e-12, 1e-12, 1e-12, 1.0)

    def test_slope_factor(self):
        # An exponential at n = 1.4 below a gentler stretch above: the
        # least slope is the subthreshold one, in either order of steps.
        thermal = BOLTZMANN * KELVIN / CHARGE
        gates = [index * 1e-3 for index in range(601)]
        currents = [1e-12 * math.exp(gate / (1.4 * thermal)) if gate < 0.4
                    else 1e-12 * math.exp(0.4 / (1.4 * thermal)) * (1 + (gate - 0.4) / 0.05)
                    for gate in gates]
        self.assertAlmostEqual(noise_tran.slope_factor(gates, currents, KELVIN), 1.4, delta=1e-3)
        with self.assertRaises(common.PostError):
            noise_tran.slope_factor(gates, [1e-9] * len(gates), KELVIN)
        with self.assertRaises(common.PostError):
            noise_tran.slope_factor(gates, [0.0] * len(gates), KELVIN)

    def test_series_resistance(self):
        entries = [{"name": "a", "path": "x0"}, {"name": "b", "path": "x1"}]
        found = noise_tran.series_resistance(case("noise_tran_series.txt"), entries)
        self.assertAlmostEqual(found["a"], 10.0, delta=1e-9)
        self.assertEqual(found["b"], 0.0)
        for name in ["noise_tran_series_off.txt", "noise_tran_series_short.txt", "missing.dat"]:
            with self.subTest(table=name):
                with self.assertRaises(common.PostError):
                    noise_tran.series_resistance(case(name), entries)


# --------------------------------------------------------------------
# Command and drawings
# --------------------------------------------------------------------

class Command(unittest.TestCase):

    # The linearised equation runs for the calibration and the full form,
    # up to LINEAR_NODES_MOST state nodes and not one more.
    def test_linear_size(self):
        most = noise_tran.LINEAR_NODES_MOST
        self.assertTrue(noise_tran.solves_linear("rc", False, 3))
        self.assertTrue(noise_tran.solves_linear("converter", True, most))
        self.assertFalse(noise_tran.solves_linear("converter", False, 300))
        for kind, full in (("converter", True), ("rc", False)):
            with self.subTest(kind=kind):
                with self.assertRaises(common.PostError) as raised:
                    noise_tran.solves_linear(kind, full, most + 1)
                self.assertIn(f"has {most + 1}", str(raised.exception))

    def test_outside_signoff(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        for arguments in [[], ["converter"]]:
            with self.subTest(arguments=arguments):
                result = subprocess.run([sys.executable, os.path.join(POST, "noise_tran.py"), *arguments],
                                        capture_output=True, text=True, env=environment)
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")
                self.assertTrue(result.stderr.startswith("noise_tran:"), result.stderr)

    def test_drawings_netlisted(self):
        copy = Copy(self)
        result = copy.make(deck_path("noise_tran"), deck_path("noise_rc"))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        converter = cards(copy.deck("noise_tran")[1:])
        self.assertIn(".param step=5p", converter)
        self.assertIn("xdut vdd 0 phi1 phi2 rst vc2a vc2b tvc", converter)
        self.assertIn("setseed $&seed", converter)
        self.assertIn("let runs = 400", converter)
        switch = cards(copy.deck("noise_rc")[1:])
        self.assertIn("xmn in gate top 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 mult=1 m=1", switch)
        self.assertIn("let runs = 400", switch)
        self.assertIn("let taps = 4", switch)


if __name__ == "__main__":
    unittest.main()
