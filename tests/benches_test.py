# ====================================================================
# benches_test.py
# Converter testbenches netlisted into sign-off decks
# ====================================================================

import os
import re
import shutil
import subprocess
import tempfile
import tomllib
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "tvc.toml")
BLOCK = os.path.join("blocks", "tvc")
SOURCES = ["tvc.sch", "tvc.sym", "xschemrc"]

DUT = ["xdut", "vdd", "0", "phi1", "phi2", "rst", "vc2a", "vc2b", "tvc"]


def bench_names():
    with open(CONFIG, "rb") as handle:
        return [bench["name"] for bench in tomllib.load(handle)["bench"]]


def deck_path(name):
    return os.path.join("build", "tvc", "bench", name + ".spice")


# The Makefile and the drawings are copied to a scratch folder and run
# with an empty HOME, as in CI, so that the tree's build is not touched.
class Copy:

    def __init__(self, test):
        for tool in ("make", "xschem"):
            if shutil.which(tool) is None:
                test.fail(f"{tool} is not on PATH, so the benches cannot be netlisted")
        self.scratch = tempfile.TemporaryDirectory()
        test.addCleanup(self.scratch.cleanup)
        self.folder = os.path.join(self.scratch.name, "repo")
        self.home = os.path.join(self.scratch.name, "home")
        os.makedirs(self.home)

        # drawings
        os.makedirs(os.path.join(self.folder, BLOCK, "bench"))
        shutil.copy(os.path.join(ROOT, "Makefile"), self.folder)
        for name in SOURCES:
            shutil.copy(os.path.join(ROOT, BLOCK, name), os.path.join(self.folder, BLOCK))
        for name in os.listdir(os.path.join(ROOT, BLOCK, "bench")):
            if name.endswith(".sch"):
                shutil.copy(os.path.join(ROOT, BLOCK, "bench", name),
                            os.path.join(self.folder, BLOCK, "bench"))

    def path(self, *parts):
        return os.path.join(self.folder, *parts)

    def make(self, *targets):
        environment = dict(os.environ, HOME=self.home)
        return subprocess.run(["make", "--no-print-directory", *targets], cwd=self.folder,
                              capture_output=True, text=True, env=environment)

    def deck(self, name):
        with open(self.path(deck_path(name))) as handle:
            return handle.read().splitlines()


# deck lines other than comments, in lower case with single spaces
def cards(lines):
    return [" ".join(line.lower().split()) for line in lines
            if line.strip() and not line.lstrip().startswith("*")]


# --------------------------------------------------------------------
# Shape of one deck
# --------------------------------------------------------------------

class TransferDeck(unittest.TestCase):

    def setUp(self):
        self.copy = Copy(self)
        result = self.copy.make(deck_path("transfer"))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.lines = self.copy.deck("transfer")
        self.cards = cards(self.lines[1:])

    def test_title_line_first(self):
        # ngspice takes the first line as the title and never reads it as a card.
        self.assertRegex(self.lines[0], r"^\*\* sch_path: \S+/bench/transfer\.sch$")

    def test_control_block(self):
        self.assertEqual(self.cards.count(".control"), 1)
        self.assertEqual(self.cards.count(".endc"), 1)
        self.assertLess(self.cards.index(".control"), self.cards.index(".endc"))
        self.assertIn("tran 10p 6.625n 0 10p", self.cards)
        self.assertEqual(self.cards[-1], ".end")

    def test_converter_instance(self):
        instances = [card.split() for card in self.cards if card.startswith("xdut ")]
        self.assertEqual(instances, [DUT])

    def test_parameters(self):
        self.assertIn(".param full=0", self.cards)
        self.assertIn(".param skew=0", self.cards)
        self.assertIn(".csparam full={full}", self.cards)

    def test_sources(self):
        for card in ["vdd vdd 0 {vdd}",
                     "vrst rst 0 pwl(0 {vdd} 0.5n {vdd} 0.75n 0)",
                     "vphi1 phi1 0 pwl(0 0 1.5n 0 1.75n {vdd})",
                     "vphi2 phi2 0 pwl(0 0 {1.5n+skew} 0 {1.75n+skew} {vdd})"]:
            with self.subTest(card=card):
                self.assertIn(card, self.cards)


# --------------------------------------------------------------------
# Every bench of the configuration
# --------------------------------------------------------------------

class EveryBench(unittest.TestCase):

    def test_configuration_names_built_decks(self):
        with open(CONFIG, "rb") as handle:
            benches = tomllib.load(handle)["bench"]
        self.assertEqual(sorted(bench["name"] for bench in benches),
                         ["cycle", "fft", "noise", "noise_tran", "offset", "supply", "transfer"])
        for bench in benches:
            with self.subTest(bench=bench["name"]):
                # A command bench builds its decks from the netlisted drawing.
                if "command" in bench:
                    self.assertNotIn("deck", bench)
                else:
                    self.assertEqual(bench["deck"], deck_path(bench["name"]))
                self.assertTrue(os.path.isfile(os.path.join(ROOT, BLOCK, "bench",
                                                            bench["name"] + ".sch")))
                self.assertFalse(os.path.exists(os.path.join(ROOT, BLOCK, "bench",
                                                             bench["name"] + ".spice")),
                                 "a hand deck stands beside the drawing")

    def test_every_bench_netlisted(self):
        copy = Copy(self)
        names = bench_names()
        result = copy.make(*[deck_path(name) for name in names])
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        for name in names:
            with self.subTest(bench=name):
                found = cards(copy.deck(name)[1:])
                self.assertIn(".control", found)
                self.assertIn(".param full=0", found)
                self.assertIn(" ".join(DUT), found)

    def test_converter_job_builds_decks(self):
        result = Copy(self).make("-n", "tvc")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        for name in bench_names():
            with self.subTest(bench=name):
                self.assertIn(os.path.join(BLOCK, "bench", name + ".sch"), result.stdout)


# --------------------------------------------------------------------
# Refusals
# --------------------------------------------------------------------

class Refusals(unittest.TestCase):

    def test_missing_drawing(self):
        copy = Copy(self)
        os.remove(copy.path(BLOCK, "bench", "transfer.sch"))
        result = copy.make(deck_path("transfer"))
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(os.path.exists(copy.path(deck_path("transfer"))))
        result = copy.make("-n", "tvc")
        self.assertNotEqual(result.returncode, 0)

    def test_missing_symbol(self):
        # xschem writes a comment in place of an instance whose symbol it
        # cannot find, so the rule must refuse the deck it wrote.
        copy = Copy(self)
        drawing = copy.path(BLOCK, "bench", "cycle.sch")
        with open(drawing) as handle:
            text = handle.read()
        self.assertIn("C {tvc.sym}", text)
        with open(drawing, "w") as handle:
            handle.write(text.replace("C {tvc.sym}", "C {nosuch.sym}"))
        result = copy.make(deck_path("cycle"))
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(os.path.exists(copy.path(deck_path("cycle"))))

    def test_missing_control_block(self):
        copy = Copy(self)
        drawing = copy.path(BLOCK, "bench", "offset.sch")
        with open(drawing) as handle:
            text = handle.read()
        stripped = re.sub(r"\nC \{devices/code_shown\.sym\}[^\n]*name=CONTROL.*?\.endc\"\}",
                          "", text, flags=re.DOTALL)
        self.assertNotEqual(stripped, text)
        with open(drawing, "w") as handle:
            handle.write(stripped)
        result = copy.make(deck_path("offset"))
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(os.path.exists(copy.path(deck_path("offset"))))


if __name__ == "__main__":
    unittest.main()
