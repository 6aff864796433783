import math
import pathlib
import subprocess
import tempfile
import unittest

from analysis.noise import held_current, input_referred, printed_values, split_held_node
from analysis.waves import MeasurementError

BOLTZMANN = 1.380649e-23

NETLIST = """.subckt other a b
Xsw1 a g held 0 switch
.ends other
.subckt cell in held ph
Xsw1 in ph held 0 switch
Xsw2 held ph in 0 switch
Xdummy held ph held 0 switch
C1 held 0 1p
.ends cell
"""

KTC_CELL = """.subckt cell in held ph
Xsw1 in ph held 0 switch
C1 held 0 1p
.ends cell
"""

# A switch made of a 1 kOhm resistor, with MOS terminal order, and a 1 pF held node driven from a
# stiff source: the charge that its noise leaves on the node is sqrt(kT C).
KTC_DECK = """kt/c of a resistive switch
.subckt switch d g s b
r1 d s 1k
.ends switch
{netlist}
vin in 0 dc 0 ac 1
xcell in held 0 cell
.temp 27
.control
noise v(xcell.charge_held) vin dec 40 1k 100g
print onoise_total
.endc
.end
"""


class SplitHeldNode(unittest.TestCase):
    def test_moves_only_the_switch_ends_on_the_node(self):
        text = split_held_node(NETLIST, "cell", ["Xsw1", "Xsw2"], "held")
        self.assertIn("Xsw1 in ph held_switch 0 switch", text)
        self.assertIn("Xsw2 held_switch ph in 0 switch", text)
        self.assertIn("Xdummy held ph held 0 switch", text)
        self.assertIn("vprobe_held held_switch held 0", text)
        # the same device name in another subcircuit stays
        self.assertIn("Xsw1 a g held 0 switch", text)
        self.assertLess(text.index("cprobe_held"), text.index(".ends cell"))

    def test_missing_switch_subcircuit_or_end_fails(self):
        with self.assertRaises(MeasurementError):
            split_held_node(NETLIST, "cell", ["Xsw1", "Xsw9"], "held")
        with self.assertRaises(MeasurementError):
            split_held_node(NETLIST, "cell", ["Xdummy"], "in")
        with self.assertRaises(MeasurementError):
            split_held_node(NETLIST, "nocell", ["Xsw1"], "held")
        with self.assertRaises(MeasurementError):
            split_held_node(NETLIST.replace(".ends cell\n", ""), "cell", ["Xsw1"], "held")

    def test_probe_reads_kt_over_c(self):
        netlist = split_held_node(KTC_CELL, "cell", ["Xsw1"], "held")
        with tempfile.TemporaryDirectory() as folder:
            deck = pathlib.Path(folder) / "ktc.sp"
            deck.write_text(KTC_DECK.format(netlist=netlist))
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        charge = printed_values(result.stdout, ["onoise_total"])["onoise_total"]
        expected = math.sqrt(BOLTZMANN * 300.15 * 1e-12)
        self.assertAlmostEqual(charge / expected, 1.0, delta=0.03)
        # 2 mS behind that charge on 1 pF
        self.assertAlmostEqual(held_current(charge, 1e-12, 2e-3) / (2e-3 * expected / 1e-12), 1.0, delta=0.03)


class HeldCurrent(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(held_current(1e-16, 1e-12, 2e-3), 2e-7, delta=1e-10)
        self.assertAlmostEqual(held_current(1e-16, 2e-12, 2e-3), 1e-7, delta=1e-10)

    def test_bad_values_fail(self):
        for bad in ((0.0, 1e-12, 1e-3), (1e-16, 0.0, 1e-3), (1e-16, 1e-12, -1e-3), (math.nan, 1e-12, 1e-3)):
            with self.assertRaises(MeasurementError):
                held_current(*bad)


class InputReferred(unittest.TestCase):
    def test_gains_divide_before_the_sum(self):
        self.assertAlmostEqual(input_referred([(0.3, 1), (0.4, 2)]), math.sqrt(0.09 + 0.04), places=12)
        self.assertAlmostEqual(input_referred([(0.4, 2), (0.3, 1)]), math.sqrt(0.09 + 0.04), places=12)

    def test_empty_or_bad_fails(self):
        for bad in ([], [(0.1, 0)], [(-0.1, 1)], [(math.inf, 1)]):
            with self.assertRaises(MeasurementError):
                input_referred(bad)


class PrintedValues(unittest.TestCase):
    def test_last_value_of_each_name(self):
        log = "gm_sha = 1.0e-03\nnoise\ngm_sha = 2.5e-03\ncheld_sha = 4.4e-12\n"
        self.assertEqual(printed_values(log, ["gm_sha", "cheld_sha"]), {"gm_sha": 2.5e-3, "cheld_sha": 4.4e-12})

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(MeasurementError):
            printed_values("gm_sha = 1e-3\n", ["cheld_sha"])
        with self.assertRaises(MeasurementError):
            printed_values("gm_sha = nan-ish\n", ["gm_sha"])


if __name__ == "__main__":
    unittest.main()
