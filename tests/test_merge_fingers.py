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


def resistors(lines):
    """Wire resistors as {frozenset of their two nodes: ohm}."""
    return {frozenset(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("Rw")}


def capacitors(lines):
    """Wiring capacitors as {frozenset of their two nodes: farad}."""
    return {frozenset(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("Cw")}


def nodes(lines, name):
    return next(line for line in lines if line.split()[:1] == [name]).split()[1:5]


def pair(first, second):
    return frozenset((first, second))


class WiringResistanceTest(unittest.TestCase):

    def assert_network(self, found, expected, delta=1e-4):
        self.assertEqual(set(found), set(expected))
        for key, ohm in expected.items():
            self.assertAlmostEqual(found[key], ohm, delta=delta)

    def test_chain(self):
        lines = merged_rc("rc_chain.spice")
        # a --10-- cap --30-- drain: every piece is a group, so the chain comes back as it is
        self.assert_network(resistors(lines), {pair("a", "a__X1_1"): 10, pair("a__X1_1", "a__X0_d"): 30})
        self.assertEqual(nodes(lines, "X1")[:2], ["a__X1_1", "s"])
        self.assertEqual(nodes(lines, "X0"), ["a__X0_d", "g", "s", "s"])

    def test_chain_of_two_groups(self):
        text = (CASES / "rc_chain.spice").read_text().replace("X1 a__1 s cap_cmim l=10u w=10u\n", "")
        lines = merge_fingers.merge_rc(text.splitlines())[0]
        self.assert_network(resistors(lines), {pair("a", "a__X0_d"): 40})
        # The middle piece is 10 ohm from the port and 30 ohm from the drain
        caps = capacitors(lines)
        self.assertAlmostEqual(caps[pair("a", "g")], 1e-15, delta=1e-21)
        self.assertAlmostEqual(caps[pair("a", "a__X0_d")], 5e-15, delta=1e-21)

    def test_capacitance_on_groups(self):
        caps = capacitors(merged_rc("rc_chain.spice"))
        # Each piece holds a group here, so its capacitance stays on that group's node
        self.assertEqual(set(caps), {pair("a__X1_1", "g"), pair("a__X0_d", "g"), pair("a__X1_1", "a__X0_d"),
                                     pair("a", "s")})
        self.assertAlmostEqual(caps[pair("a__X1_1", "g")], 1e-15, delta=1e-21)
        self.assertAlmostEqual(caps[pair("a__X0_d", "g")], 2e-15, delta=1e-21)
        self.assertAlmostEqual(caps[pair("a__X1_1", "a__X0_d")], 5e-15, delta=1e-21)
        self.assertAlmostEqual(caps[pair("a", "s")], 4e-15, delta=1e-21)

    def test_capacitance_on_nearer_group(self):
        text = (CASES / "rc_near.spice").read_text()
        swapped = text.replace("Rw0 p p__1 10", "Rw0 p p__1 30").replace("Rw1 p__1 p__2 30", "Rw1 p__1 p__2 10")
        # The middle piece is 10 ohm from the port and 30 ohm from the plate, then the other way round
        for name, source, expected in (
                ("port nearer", text, {pair("p", "s"): 1e-15, pair("p__X1_1", "s"): 2e-15,
                                       pair("p", "p__X1_1"): 5e-16}),
                ("plate nearer", swapped, {pair("p__X1_1", "s"): 3e-15})):
            for reverse in (False, True):
                with self.subTest(case=name, reverse=reverse):
                    lines = source.splitlines()
                    if reverse:
                        lines = lines[:2] + lines[2:-1][::-1] + lines[-1:]
                    found = merge_fingers.merge_rc(lines)[0]
                    self.assert_network(resistors(found), {pair("p", "p__X1_1"): 40})
                    self.assert_network(capacitors(found), expected, delta=1e-21)

    def test_port_without_resistance(self):
        lines = merged_rc("rc_chain.spice")
        # g and s have no wire resistor: the gate, source and bulk stay on the ports
        self.assertFalse([line for line in lines if line.startswith("Rw") and ("g" in line.split() or "s" in line.split())])
        self.assertFalse([line for line in lines if "g__" in line or "s__" in line])

    def test_fingers_in_parallel(self):
        lines = merged_rc("rc_pair.spice")
        # Two fingers of 100 ohm each, one of them drawn the other way round, feed one merged drain:
        # a Y of 10, 50 and 20 ohm to the port, the drain and the plate
        self.assertEqual(nodes(lines, "X0"), ["b__X0_d", "g", "s", "s"])
        self.assertEqual(dict(field.split("=") for field in
                              next(line for line in lines if line.startswith("X0 ")).split()[6:])["ng"], "2")
        self.assertFalse(any(line.startswith("X1 ") for line in lines))
        self.assert_network(resistors(lines), {pair("b", "b__X0_d"): 85, pair("b", "b__X2_1"): 34,
                                               pair("b__X0_d", "b__X2_1"): 170})

    def test_delta_comes_back(self):
        expected = {pair("n", "n__X1_1"): 10, pair("n__X1_1", "n__X2_1"): 20, pair("n__X2_1", "n"): 30}
        for reverse in (False, True):
            with self.subTest(reverse=reverse):
                self.assert_network(resistors(merged_rc("rc_delta.spice", reverse)), expected)

    def test_wye_becomes_delta(self):
        # Arms of 10, 20 and 40 ohm: R_ab = ra + rb + ra rb / rc
        expected = {pair("n", "n__X1_1"): 10 + 20 + 10 * 20 / 40, pair("n", "n__X2_1"): 10 + 40 + 10 * 40 / 20,
                    pair("n__X1_1", "n__X2_1"): 20 + 40 + 20 * 40 / 10}
        for reverse in (False, True):
            with self.subTest(reverse=reverse):
                lines = merged_rc("rc_wye.spice", reverse)
                self.assert_network(resistors(lines), expected)
                # The centre's capacitance goes to the port, 10 ohm away
                self.assert_network(capacitors(lines), {pair("n", "s"): 1e-15}, delta=1e-21)

    def test_four_groups_not_a_star(self):
        # The centre with arms of 10, 10 and 20 ohm becomes a delta of 25, 50 and 50 ohm, and the
        # fourth plate hangs 30 ohm behind the third; no star fits the pairs (20, 30, 30, 60, 60, 30)
        expected = {pair("n", "n__X1_1"): 25, pair("n", "n__X2_1"): 50, pair("n__X1_1", "n__X2_1"): 50,
                    pair("n__X2_1", "n__X3_1"): 30}
        for reverse in (False, True):
            with self.subTest(reverse=reverse):
                self.assert_network(resistors(merged_rc("rc_four.spice", reverse)), expected)

    def test_negative_conductance_kept(self):
        # The drain's two fingers sit on the chain's two middle pieces. The pairs are 12.5, 12.5 and
        # 30 ohm, a star of 15, -2.5 and 15 ohm, whose delta has -60 ohm between port and plate.
        lines, counts = merge_fingers.merge_rc((CASES / "rc_spread.spice").read_text().splitlines())
        self.assert_network(resistors(lines), {pair("p", "p__X0_d"): 10, pair("p__X0_d", "p__X2_1"): 10,
                                               pair("p", "p__X2_1"): -60})
        self.assertEqual((counts["resistors"], counts["negative"]), (3, 1))

    def test_bare_name_on_most_fingers(self):
        text = (CASES / "rc_pair.spice").read_text().replace(".subckt pair b g s", ".subckt pair g s")
        lines = merge_fingers.merge_rc(text.splitlines())[0]
        # With no port on b, the two-finger drain takes the bare name, not the plate
        self.assertEqual(nodes(lines, "X0")[0], "b")
        self.assertEqual(nodes(lines, "X2")[0], "b__X2_1")
        self.assertIn(pair("b", "b__X2_1"), resistors(lines))

    def test_groups_on_one_piece_share_a_node(self):
        text = (CASES / "rc_chain.spice").read_text().replace("X1 a__1 s", "X1 a__2 s")
        lines = merge_fingers.merge_rc(text.splitlines())[0]
        self.assertEqual(nodes(lines, "X1")[0], "a__X0_d")
        self.assert_network(resistors(lines), {pair("a", "a__X0_d"): 40})

    def test_bad_rc_netlists_fail(self):
        chain = (CASES / "rc_chain.spice").read_text()
        spread = (CASES / "rc_spread.spice").read_text()
        cases = {
            "garbled value": (CASES / "rc_garbled.spice").read_text(),
            "no value": chain.replace("Rw1 a__1 a__2 30", "Rw1 a__1 a__2"),
            "negative": chain.replace("Rw1 a__1 a__2 30", "Rw1 a__1 a__2 -30"),
            "two nets": chain.replace("Rw1 a__1 a__2 30", "Rw1 a__1 g__2 30"),
            "cut net": chain.replace("Rw1 a__1 a__2 30\n", ""),
            "no wire resistor": NETLIST,
            "unknown element": chain.replace("Rw0 a a__1 10", "Rw0 a a__1 10\nQ0 a g s npn13G2"),
            "capacitance on a lost piece": chain.replace("Cw3 a s", "Cw3 a__7 s"),
            # The drain spreads evenly over the two plates' pieces, so it is no port of its own
            "dependent groups": spread.replace("X2 p__3 s", "X3 p__1 s cap_cmim l=10u w=10u\nX4 p__2 s"),
        }
        for name, text in cases.items():
            with self.subTest(case=name):
                with self.assertRaises(merge_fingers.NetlistError):
                    merge_fingers.merge_rc(text.splitlines())

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder, "spread.spice")
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                self.assertEqual(merge_fingers.main(["--rc", str(CASES / "rc_spread.spice"), str(target)]), 0)
            self.assertIn("p p__X2_1 -60", target.read_text())
            self.assertIn("3 wire resistors into 3 between terminal groups on 3 nets, 1 of them negative",
                          output.getvalue())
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
