"""Known-answer tests of tools/gates_spice.py."""

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import gates_spice  # noqa: E402

PORTS = "vdd vss clk rst_n tx_en code0 code1 code2 code3 d0 d1 d2 d3".split()
SOURCE = (CASES / "gates_small.v").read_text().splitlines()
CELLS = (CASES / "gates_cells.spice").read_text().splitlines()


def convert(source=SOURCE, ports=PORTS):
    return gates_spice.convert(source, CELLS, "env_if_gates", "env_if", ports)


def instance(lines, name):
    return next(line for line in lines if line.split()[:1] == [name]).split()[1:]


def edited(old, new):
    text = "\n".join(SOURCE)
    assert old in text
    return text.replace(old, new).splitlines()


class PortTest(unittest.TestCase):

    def test_requested_order(self):
        order = PORTS[:5] + PORTS[9:] + PORTS[5:9]
        lines = convert(ports=order)
        self.assertIn(".subckt env_if_gates " + " ".join(order), lines)

    def test_module_order_by_default(self):
        lines = gates_spice.convert(SOURCE, CELLS, "env_if_gates")
        self.assertIn(".subckt env_if_gates " + " ".join(PORTS), lines)

    def test_order_with_a_missing_port_fails(self):
        with self.assertRaisesRegex(gates_spice.NetlistError, "ports"):
            convert(ports=PORTS[:-1])
        with self.assertRaisesRegex(gates_spice.NetlistError, "ports"):
            convert(ports=PORTS[:-1] + ["d4"])


class NetTest(unittest.TestCase):

    def test_bus_bits(self):
        lines = convert()
        # Pins in the cell's order (X A B VDD VSS), not the netlist's
        self.assertEqual(instance(lines, "x_4_"), ["_0_", "tx_en", "code1", "vdd", "vss", "sg13g2_and2_1"])
        self.assertEqual(instance(lines, "xu2"), ["d2", "code3", "vdd", "vss", "sg13g2_inv_1"])

    def test_assign_joins_nets(self):
        lines = convert()
        self.assertEqual(instance(lines, "x_5_"), ["d1", "tx_en", "code2", "vdd", "vss", "sg13g2_and2_1"])
        self.assertFalse(any("n2" in line.split() for line in lines))

    def test_escaped_name_and_open_pin(self):
        lines = convert()
        nodes = instance(lines, "xd_0___DFF_PN0_")
        self.assertEqual(nodes[0], "d0")
        self.assertTrue(nodes[1].startswith("nc_"))
        self.assertEqual(nodes[2:], ["clk", "_0_", "rst_n", "vdd", "vss", "sg13g2_dfrbp_1"])

    def test_missing_pin_fails(self):
        source = edited(" sg13g2_inv_1 u2 (.A(code[3]), .Y(d[2]));", " sg13g2_inv_1 u2 (.A(code[3]));")
        with self.assertRaisesRegex(gates_spice.NetlistError, "pin Y of u2"):
            convert(source)

    def test_case_blind_clash(self):
        source = edited(" wire low;", " wire low;\n wire LOW;")
        source = "\n".join(source).replace(".A(low), .Y(d[3])", ".A(LOW), .Y(d[3])").splitlines()
        lines = convert(source)
        self.assertEqual(instance(lines, "xtie")[0], "low")
        self.assertEqual(instance(lines, "xu3")[0:2], ["d3", "LOW_"])


class CellTest(unittest.TestCase):

    def test_filler_left_out_and_tie_kept(self):
        lines = convert()
        self.assertFalse(any("FILLER" in line for line in lines if not line.startswith("*")))
        self.assertTrue(any(line.startswith("* Left out") and "sg13g2_fill_1 x2" in line for line in lines))
        self.assertEqual(instance(lines, "xtie"), ["low", "vdd", "vss", "sg13g2_tielo"])

    def test_used_cells_copied_once(self):
        lines = convert()
        subckts = [line.split()[1] for line in lines if line.startswith(".subckt")]
        self.assertEqual(subckts, ["env_if_gates", "sg13g2_inv_1", "sg13g2_and2_1", "sg13g2_dfrbp_1",
                                   "sg13g2_tielo"])

    def test_unknown_cell_fails(self):
        source = edited("sg13g2_inv_1 u2", "sg13g2_inv_9 u2")
        with self.assertRaisesRegex(gates_spice.NetlistError, "sg13g2_inv_9"):
            convert(source)

    def test_unknown_pin_fails(self):
        source = edited(".A(code[3]), .Y(d[2])", ".A(code[3]), .Z(d[2])")
        with self.assertRaisesRegex(gates_spice.NetlistError, "no pin Z"):
            convert(source)


class InputTest(unittest.TestCase):

    def test_garbled_line_fails(self):
        source = edited(".A(low), .Y(d[3]));", ".A(low), .Y(d[3])) junk;")
        with self.assertRaisesRegex(gates_spice.NetlistError, "line 30"):
            convert(source)
        source = edited(" assign d[1] = n2;", " assign d[1] = n2 @;")
        with self.assertRaisesRegex(gates_spice.NetlistError, "line 33"):
            convert(source)

    def test_missing_comma_fails(self):
        source = edited(".A(code[3]), .Y(d[2])", ".A(code[3]) .Y(d[2])")
        with self.assertRaises(gates_spice.NetlistError):
            convert(source)

    def test_undeclared_net_and_bad_bit_fail(self):
        with self.assertRaisesRegex(gates_spice.NetlistError, "not declared"):
            convert(edited(".A(low), .Y(d[3])", ".A(lo), .Y(d[3])"))
        with self.assertRaisesRegex(gates_spice.NetlistError, "outside"):
            convert(edited(".A(code[3]), .Y(d[2])", ".A(code[4]), .Y(d[2])"))
        with self.assertRaisesRegex(gates_spice.NetlistError, "whole bus"):
            convert(edited(".A(code[3]), .Y(d[2])", ".A(code), .Y(d[2])"))

    def test_constant_on_a_pin_fails(self):
        with self.assertRaisesRegex(gates_spice.NetlistError, "tie cell"):
            convert(edited(".A(low), .Y(d[3])", ".A(1'b0), .Y(d[3])"))

    def test_cell_library_without_ends_fails(self):
        with self.assertRaisesRegex(gates_spice.NetlistError, "no .ends"):
            gates_spice.read_cells(CELLS[:-1])

    def test_command(self):
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder) / "gates.spice"
            arguments = [str(CASES / "gates_small.v"), str(target), "--cells", str(CASES / "gates_cells.spice"),
                         "--name", "env_if_gates", "--ports", " ".join(PORTS)]
            with contextlib.redirect_stdout(io.StringIO()):
                self.assertEqual(gates_spice.main(arguments), 0)
            self.assertIn(".ends env_if_gates", target.read_text().splitlines())

            arguments[0] = str(CASES / "no_such.v")
            error = io.StringIO()
            with contextlib.redirect_stderr(error):
                self.assertEqual(gates_spice.main(arguments), 1)
            self.assertIn("no_such.v", error.getvalue())


if __name__ == "__main__":
    unittest.main()
