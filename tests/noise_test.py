# ====================================================================
# noise_test.py
# Noise post script and bench against hand-worked spectra
# ====================================================================

import math
import unittest

from benches_test import Copy, cards, deck_path
from post_test import PostCase, case

NOISE = ["vn_uv", "ktc_uv", "noise_ratio", "ktc_agrees"]

BOLTZMANN = 1.380649e-23


# Every table holds the same spectrum. The density squared falls as 1/f
# from 4e-12 V^2/Hz at 1 Hz to 4e-14 at 100 Hz, stays flat to 100 kHz
# and falls as 1/f^2 to 1e7 Hz:
#   4e-12 ln 100 + 4e-14 (1e5 - 100) + 4e-14 1e10 (1e-5 - 1e-7)
VARIANCE = 4e-12 * math.log(100) + 4e-14 * (1e5 - 100) + 4e-4 * (1e-5 - 1e-7)
VN_UV = math.sqrt(VARIANCE) * 1e6


def ktc_uv(celsius, c1a, c2a, c1b, c2b):
    kelvin = celsius + 273.15
    return 1e6 * math.sqrt(BOLTZMANN * kelvin * (c1a / (c2a * (c1a + c2a))
                                                 + c1b / (c2b * (c1b + c2b))))


class Spectra(PostCase):

    def test_agrees(self):
        # All four nodes 0.6 pF at 27 C: each half kT / 2C, together
        # kT / C = 83.107 uV against 89.300 uV, a ratio of 1.075.
        values = self.figures("noise", "noise_agrees.dat", NOISE)
        self.assertAlmostEqual(values["vn_uv"], VN_UV, delta=1e-6)
        self.assertAlmostEqual(values["ktc_uv"], ktc_uv(27, 0.6e-12, 0.6e-12, 0.6e-12, 0.6e-12),
                               delta=1e-6)
        self.assertAlmostEqual(values["noise_ratio"], values["vn_uv"] / values["ktc_uv"], delta=1e-9)
        self.assertEqual(values["ktc_agrees"], 1.0)

    def test_apart_either_way(self):
        # 1 pF gives 64.374 uV, a ratio of 1.387. 0.25 pF gives 128.748 uV,
        # a ratio of 0.694. Both lie more than 20 % from 1.
        for name, farad, ratio in [("noise_apart.dat", 1e-12, 1.387198965),
                                   ("noise_below.dat", 0.25e-12, 0.6935994825)]:
            with self.subTest(table=name):
                values = self.figures("noise", name, NOISE)
                self.assertAlmostEqual(values["ktc_uv"], ktc_uv(27, farad, farad, farad, farad),
                                       delta=1e-6)
                self.assertAlmostEqual(values["noise_ratio"], ratio, delta=1e-8)
                self.assertEqual(values["ktc_agrees"], 0.0)

    def test_unequal_halves(self):
        # -40 C, half A 2 pF into 1 pF, half B 1 pF into 1 pF:
        # kT (2 / 3 + 1 / 2) / 1 pF = 61.282 uV.
        values = self.figures("noise", "noise_halves.dat", NOISE)
        self.assertAlmostEqual(values["ktc_uv"], ktc_uv(-40, 2e-12, 1e-12, 1e-12, 1e-12),
                               delta=1e-6)
        self.assertAlmostEqual(values["ktc_uv"], 61.28197397, delta=1e-6)

    def test_refused(self):
        # 2 mV off the transfer bias, a node of 0 F, a frequency that
        # repeats, a temperature that changes between rows, a garbled density
        for name in ["noise_bias.dat", "noise_capacitor.dat", "noise_falling.dat",
                     "noise_column.dat", "noise_garbled.dat", "missing.dat", "empty.dat",
                     "header_only.dat", "no_header.dat"]:
            with self.subTest(table=name):
                self.assertRefused("noise", case(name))


# --------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------

class NoiseDeck(unittest.TestCase):

    def test_forcing_is_noiseless(self):
        # A noisy forcing resistor would add kT/C of its own and could
        # bring the ratio to 1 by itself.
        copy = Copy(self)
        result = copy.make(deck_path("noise"))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        found = [card.split() for card in cards(copy.deck("noise")[1:])
                 if card.startswith("rforce_")]
        self.assertEqual(sorted(card[1] for card in found),
                         ["vc2a", "vc2b", "xdut.na", "xdut.nb", "xdut.vc1a", "xdut.vc1b"])
        for card in found:
            with self.subTest(resistor=card[0]):
                self.assertIn("noisy=0", card)


if __name__ == "__main__":
    unittest.main()
