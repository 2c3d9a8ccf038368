"""Known-answer tests of tools/merge_fingers.py."""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import merge_fingers  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell d g s b
X0 d g s b sg13_lv_nmos ad=95f pd=0.88u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X1 s g d b sg13_lv_nmos ad=0.1p pd=1u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X2 d g s b sg13_lv_nmos ad=95f pd=0.88u as=0.1p ps=1u w=1u l=0.13u ng=2 pre_layout=0
X3 d g2 s b sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X4 d g s b sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.5u pre_layout=0
X5 b b b b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=0.5u l=0.13u pre_layout=0
X6 d g cap_cmim l=10u w=10u
Cw0 d s 1.5e-15
.ends cell
"""

CAPS = """* caps, extracted by Magic
.subckt caps a b vss
X0 a b cap_cmim l=20.3u w=20.3u
X1 a b cap_cmim l=57u w=57u
Cw0 a vss 3.5e-15
.ends caps
"""


def device(lines, name):
    fields = next(line for line in lines if line.split()[:1] == [name]).split()
    return fields[1:6], dict(field.split("=") for field in fields[6:])


class MergeTest(unittest.TestCase):

    def test_parallel_fingers_merge(self):
        lines, before, after = merge_fingers.merge(NETLIST.splitlines())
        self.assertEqual((before, after), (6, 3))
        nets, params = device(lines, "X0")
        self.assertEqual(nets, ["d", "g", "s", "b", "sg13_lv_nmos"])
        # X0, the flipped X1 and the two-finger X2: 2 um, four fingers
        self.assertAlmostEqual(float(params["w"]), 2e-6)
        self.assertEqual(params["ng"], "4")
        self.assertEqual(params["l"], "0.13u")
        # The flipped finger brings its source side (95 fF) to the drain net
        self.assertAlmostEqual(float(params["ad"]), 3 * 95e-15, delta=1e-18)
        self.assertAlmostEqual(float(params["as"]), 0.3e-12, delta=1e-18)
        self.assertAlmostEqual(float(params["pd"]), 3 * 0.88e-6, delta=1e-12)
        self.assertAlmostEqual(float(params["ps"]), 3e-6, delta=1e-12)
        self.assertEqual(params["pre_layout"], "0")

    def test_others_kept_apart_or_dropped(self):
        lines, _, _ = merge_fingers.merge(NETLIST.splitlines())
        # Another gate net and another length stay separate
        self.assertEqual(device(lines, "X3")[1]["ng"], "1")
        self.assertEqual(device(lines, "X4")[1]["l"], "0.5u")
        # A dummy with every terminal on one net is dropped; other lines pass unchanged
        self.assertFalse(any(line.startswith("X5 ") for line in lines))
        self.assertIn("X6 d g cap_cmim l=10u w=10u", lines)
        self.assertIn("Cw0 d s 1.5e-15", lines)
        self.assertEqual(lines[-1], ".ends cell")

    def test_bad_netlists_fail(self):
        cases = {
            "continuation": NETLIST.replace("pre_layout=0\nX1", "\n+ pre_layout=0\nX1", 1),
            "no width": NETLIST.replace("w=0.5u l=0.5u", "l=0.5u"),
            "garbled number": NETLIST.replace("ad=95f pd=0.88u as=0.1p", "ad=9x5f pd=0.88u as=0.1p", 1),
            "garbled parameter": NETLIST.replace("pre_layout=0\nX1", "pre_layout\nX1", 1),
        }
        for name, text in cases.items():
            with self.subTest(case=name):
                with self.assertRaises(merge_fingers.NetlistError):
                    merge_fingers.merge(text.splitlines())

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder, "cell.spice")
            source.write_text(NETLIST)
            target = Path(folder, "merged", "cell.spice")
            self.assertEqual(merge_fingers.main([str(source), str(target)]), 0)
            self.assertIn("ng=4", target.read_text())
            # A leaf of MIM capacitors alone passes unchanged
            caps = Path(folder, "caps.spice")
            caps.write_text(CAPS)
            self.assertEqual(merge_fingers.main([str(caps), str(target)]), 0)
            self.assertEqual(target.read_text().splitlines()[1:], CAPS.splitlines())
            wiring = Path(folder, "wiring.spice")
            wiring.write_text(".subckt cell a b\nCw0 a b 1e-15\n.ends cell\n")
            self.assertEqual(merge_fingers.main([str(wiring), str(target)]), 1)
            empty = Path(folder, "empty.spice")
            empty.write_text("* nothing\n")
            self.assertEqual(merge_fingers.main([str(empty), str(target)]), 1)
            self.assertEqual(merge_fingers.main([str(Path(folder, "missing.spice")), str(target)]), 1)


if __name__ == "__main__":
    unittest.main()
