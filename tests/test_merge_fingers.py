import unittest

from layout.merge_fingers import NetlistError, merge_fingers

FINGERS = """* three fingers of one pair device, one drawn the other way round, and a lone switch
.subckt cell a b g vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=8u l=2u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=3p pd=8u as=5p ps=10u w=8u l=2u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=8u l=2u pre_layout=0
X3 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=8u l=1u pre_layout=0
C0 a b 1f
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(fields):
    return dict(field.split("=", 1) for field in fields[6:])


class MergeFingers(unittest.TestCase):
    def test_parallel_fingers_become_one_device(self):
        merged = devices(merge_fingers(FINGERS))
        self.assertEqual(len(merged), 2)
        pair = parameters(merged[0])
        self.assertEqual(merged[0][1:5], ["a", "g", "b", "vss"])
        self.assertEqual(pair["ng"], "3")
        self.assertAlmostEqual(float(pair["w"]), 24e-6)
        self.assertEqual(pair["l"], "2u")
        # the reversed finger's source area counts as drain area
        self.assertAlmostEqual(float(pair["ad"]), 7e-12)
        self.assertAlmostEqual(float(pair["as"]), 7e-12)
        self.assertAlmostEqual(float(pair["pd"]), 18e-6)
        self.assertAlmostEqual(float(pair["ps"]), 20e-6)
        self.assertEqual(pair["pre_layout"], "0")

    def test_other_lengths_and_lines_stay(self):
        text = merge_fingers(FINGERS)
        lone = parameters(devices(text)[1])
        self.assertEqual((lone["l"], lone["ng"]), ("1u", "1"))
        self.assertIn("C0 a b 1f", text)
        self.assertIn(".ends cell", text)
        self.assertLess(text.index("X0 "), text.index("X3 "))

    def test_garbled_finger_fails(self):
        with self.assertRaises(NetlistError):
            merge_fingers(FINGERS.replace("ad=3p", "ad=3q"))
        with self.assertRaises(NetlistError):
            merge_fingers(FINGERS.replace(" w=8u l=1u", " l=1u"))
        with self.assertRaises(NetlistError):
            merge_fingers(FINGERS.replace("pd=8u ", "pd "))


if __name__ == "__main__":
    unittest.main()
