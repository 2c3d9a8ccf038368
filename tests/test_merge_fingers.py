"""Known-answer tests of tools/merge_fingers.py."""

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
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


def merged_rc(name, reverse=False):
    lines = (CASES / name).read_text().splitlines()
    if reverse:
        # Elements between .subckt and .ends in the opposite order
        lines = lines[:2] + lines[2:-1][::-1] + lines[-1:]
    out, _ = merge_fingers.merge_rc(lines)
    return out


def arms(lines):
    """Arm resistors as {(node, centre): ohm}."""
    return {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("Rw")}


def nodes(lines, name):
    return next(line for line in lines if line.split()[:1] == [name]).split()[1:5]


class WiringResistanceTest(unittest.TestCase):

    def test_chain(self):
        lines = merged_rc("rc_chain.spice")
        # a --10-- cap --30-- drain: the centre sits on the cap, the drain's arm is the 30 ohm behind it
        self.assertEqual(set(arms(lines)), {("a", "a__centre"), ("a__X0_d", "a__centre")})
        self.assertAlmostEqual(arms(lines)[("a", "a__centre")], 10, places=6)
        self.assertAlmostEqual(arms(lines)[("a__X0_d", "a__centre")], 30, places=6)
        self.assertEqual(nodes(lines, "X1")[:2], ["a__centre", "s"])
        self.assertEqual(nodes(lines, "X0"), ["a__X0_d", "g", "s", "s"])

    def test_chain_of_two_groups(self):
        text = (CASES / "rc_chain.spice").read_text().replace("X1 a__1 s cap_cmim l=10u w=10u\n", "")
        found = arms(merge_fingers.merge_rc(text.splitlines())[0])
        # Port and drain share the 40 ohm between them, with the wiring capacitance in the middle
        self.assertEqual(set(found), {("a", "a__centre"), ("a__X0_d", "a__centre")})
        for ohm in found.values():
            self.assertAlmostEqual(ohm, 20, places=6)

    def test_capacitance_on_centres(self):
        caps = {tuple(line.split()[1:3]): float(line.split()[3]) for line in merged_rc("rc_chain.spice")
                if line.startswith("Cw")}
        # Both pieces' 1 and 2 fF to g are summed; 5 fF between pieces of one net is dropped
        self.assertEqual(set(caps), {("a__centre", "g"), ("a__centre", "s")})
        self.assertAlmostEqual(caps[("a__centre", "g")], 3e-15, delta=1e-21)
        self.assertAlmostEqual(caps[("a__centre", "s")], 4e-15, delta=1e-21)

    def test_port_without_resistance(self):
        lines = merged_rc("rc_chain.spice")
        # g and s have no wire resistor: the gate, source and bulk stay on the ports
        self.assertFalse([line for line in lines if line.startswith("Rw") and ("g" in line.split() or "s" in line.split())])
        self.assertFalse([line for line in lines if "g__" in line or "s__" in line])

    def test_fingers_in_parallel(self):
        lines = merged_rc("rc_pair.spice")
        # Two fingers of 100 ohm each, one of them drawn the other way round, feed one merged drain
        self.assertEqual(nodes(lines, "X0"), ["b__X0_d", "g", "s", "s"])
        self.assertEqual(dict(field.split("=") for field in
                              next(line for line in lines if line.startswith("X0 ")).split()[6:])["ng"], "2")
        self.assertFalse(any(line.startswith("X1 ") for line in lines))
        self.assertAlmostEqual(arms(lines)[("b__X0_d", "b__centre")], 50, places=6)
        self.assertAlmostEqual(arms(lines)[("b", "b__centre")], 10, places=6)
        self.assertAlmostEqual(arms(lines)[("b__X2_1", "b__centre")], 20, places=6)

    def test_unequal_arms_in_both_orders(self):
        # A delta of 10, 20 and 30 ohm between the port and two plates is a Y of 5, 3.33 and 10
        expected = {("n", "n__centre"): 5.0, ("n__X1_1", "n__centre"): 10 / 3, ("n__X2_1", "n__centre"): 10.0}
        for reverse in (False, True):
            with self.subTest(reverse=reverse):
                found = arms(merged_rc("rc_delta.spice", reverse))
                self.assertEqual(set(found), set(expected))
                for key, ohm in expected.items():
                    self.assertAlmostEqual(found[key], ohm, delta=1e-4)

    def test_bad_rc_netlists_fail(self):
        chain = (CASES / "rc_chain.spice").read_text()
        cases = {
            "garbled value": (CASES / "rc_garbled.spice").read_text(),
            "no value": chain.replace("Rw1 a__1 a__2 30", "Rw1 a__1 a__2"),
            "negative": chain.replace("Rw1 a__1 a__2 30", "Rw1 a__1 a__2 -30"),
            "two nets": chain.replace("Rw1 a__1 a__2 30", "Rw1 a__1 g__2 30"),
            "cut net": chain.replace("Rw1 a__1 a__2 30\n", ""),
            "no wire resistor": NETLIST,
            "unknown element": chain.replace("Rw0 a a__1 10", "Rw0 a a__1 10\nQ0 a g s npn13G2"),
        }
        for name, text in cases.items():
            with self.subTest(case=name):
                with self.assertRaises(merge_fingers.NetlistError):
                    merge_fingers.merge_rc(text.splitlines())

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder, "chain.spice")
            with contextlib.redirect_stdout(io.StringIO()):
                self.assertEqual(merge_fingers.main(["--rc", str(CASES / "rc_chain.spice"), str(target)]), 0)
            self.assertIn("a__X0_d a__centre 30", target.read_text())
            for args, says in ((["--rc", str(CASES / "rc_garbled.spice")], "'3O' is not a number"),
                               (["--rc", str(CASES / "missing.spice")], "cannot be read"),
                               ([str(CASES / "rc_chain.spice")], "without --rc")):
                with self.subTest(args=args):
                    error = io.StringIO()
                    with contextlib.redirect_stderr(error):
                        self.assertEqual(merge_fingers.main(args + [str(Path(folder, "out.spice"))]), 1)
                    self.assertIn(says, error.getvalue())
            self.assertFalse(Path(folder, "out.spice").exists())


if __name__ == "__main__":
    unittest.main()
