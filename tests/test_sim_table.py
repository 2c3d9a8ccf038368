"""Tests of tools/sim_table.py on a run folder written here."""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import sim_table  # noqa: E402

LIMITS = """
[[spec]]
name = "pout"
figure = "pout.pout_dbm"
min = -2
unit = "dBm"

[[spec]]
name = "ratio"
figure = "ratio.m2_ratio"
min = 0.9
max = 1.1
"""
CONFIG = 'include = "{limits}"\n\n[[spec]]\nname = "stress"\nfigure = "pout.stress_max_v"\nmax = 1.65\nunit = "V"\n'


class SimTableTest(unittest.TestCase):

    def run_folder(self, folder, values):
        limits = Path(folder, "limits.toml")
        limits.write_text(LIMITS)
        config = Path(folder, "config.toml")
        config.write_text(CONFIG.format(limits=limits))
        out = Path(folder, "out")
        (out / "spec" / "pout" / "hot").mkdir(parents=True)
        (out / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
        (out / "spec" / "pout" / "hot" / "post.log").write_text("pout_dbm = -2.5\nconduction_deg = 171.5\n")
        return str(config), str(out)

    def test_each_corner_judged(self):
        with tempfile.TemporaryDirectory() as folder:
            config, out = self.run_folder(folder, "pout,cold,1.5,dBm,x\npout,hot,-2.5,dBm,x\n"
                                                  "stress,cold,1.7,V,x\nratio,hot,1.2,,x\nratio,cold,0.95,,x\n")
            lines = sim_table.table(config, out, ["pout", "ratio"], ["cold", "hot"], ["conduction_deg"])
            # A bench that did not run has no rows
            only = sim_table.table(config, out, ["ratio"], ["cold"], [])
        text = "\n".join(lines)
        self.assertIn("| cold | pout | 1.5 dBm | at least -2 | met |", text)
        self.assertIn("| hot | pout | -2.5 dBm | at least -2 | missed |", text)
        self.assertIn("| cold | stress | 1.7 V | at most 1.65 | missed |", text)
        self.assertIn("| hot | stress |  | at most 1.65 | not measured |", text)
        self.assertIn("| hot | ratio | 1.2 | at least 0.9 and at most 1.1 | missed |", text)
        self.assertIn("| cold | ratio | 0.95 | at least 0.9 and at most 1.1 | met |", text)
        self.assertIn("| hot | pout.conduction_deg | 171.5 | | printed |", text)
        self.assertEqual(len(only), 3)

    def test_bad_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            config, out = self.run_folder(folder, "pout,cold,garbled,dBm,x\n")
            with self.assertRaises(sim_table.TableError):
                sim_table.table(config, out, ["pout"], ["cold"], [])
            Path(out, "spec", "values.csv").unlink()
            with self.assertRaises(sim_table.TableError):
                sim_table.table(config, out, ["pout"], ["cold"], [])
            with self.assertRaises(sim_table.TableError):
                sim_table.table(str(Path(folder, "missing.toml")), out, ["pout"], ["cold"], [])
        status = sim_table.main(["nokit.toml", "nowhere", "--benches", "pout", "--corners", "tt"])
        self.assertEqual(status, 1)


WORST = """
[[spec]]
name = "inl"
figure = "codes.inl_lsb"
max = 0.75
unit = "LSB"
samples = 16

[[spec]]
name = "inl_corners"
figure = "codes.inl_lsb"
max = 0.75
unit = "LSB"
""" + LIMITS


class WorstTest(unittest.TestCase):

    def run_folder(self, folder, values):
        config = Path(folder, "config.toml")
        config.write_text(WORST)
        out = Path(folder, "out")
        (out / "spec").mkdir(parents=True)
        (out / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
        return str(config), str(out)

    def worst(self, values, figure, corners=("tt", "hot")):
        with tempfile.TemporaryDirectory() as folder:
            config, out = self.run_folder(folder, values)
            return sim_table.worst(config, [out], list(corners), figure)

    def test_highest_over_samples_and_corners(self):
        values = ["inl,tt sample 1,0.2,LSB,x", "inl,tt sample 2,0.9,LSB,x", "inl_corners,tt,0.1,LSB,x",
                  "inl_corners,hot,0.4,LSB,x"]
        line = self.worst("\n".join(values) + "\n", "codes.inl_lsb")
        self.assertEqual(line, "| codes.inl_lsb | 0.9 LSB | tt sample 2 | 4 | at most 0.75 | missed |")
        # The same values in the other order, and the worst at a corner instead of a sample
        values[1] = "inl,tt sample 2,0.3,LSB,x"
        line = self.worst("\n".join(reversed(values)) + "\n", "codes.inl_lsb")
        self.assertEqual(line, "| codes.inl_lsb | 0.4 LSB | hot | 4 | at most 0.75 | met |")

    def test_lowest_under_a_lower_limit(self):
        for values in ("pout,tt,1.5,dBm,x\npout,hot,-0.5,dBm,x\n", "pout,hot,-0.5,dBm,x\npout,tt,1.5,dBm,x\n"):
            self.assertEqual(self.worst(values, "pout.pout_dbm"), "| pout.pout_dbm | -0.5 dBm | hot | 2 | at least -2 | met |")

    def test_other_corners_left_out(self):
        values = "inl_corners,tt,0.1,LSB,x\ninl_corners,cold,0.6,LSB,x\ninl,tt sample 3,0.2,LSB,x\n"
        line = self.worst(values, "codes.inl_lsb", corners=("tt",))
        self.assertEqual(line, "| codes.inl_lsb | 0.2 LSB | tt sample 3 | 2 | at most 0.75 | met |")

    def test_corners_split_over_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            config, first = self.run_folder(folder, "inl,tt sample 1,0.3,LSB,x\ninl,tt sample 2,0.2,LSB,x\n")
            second = Path(folder, "second")
            (second / "spec").mkdir(parents=True)
            (second / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ninl_corners,hot,0.5,LSB,x\n")
            for outs in ([first, str(second)], [str(second), first]):
                self.assertEqual(sim_table.worst(config, outs, ["tt", "hot"], "codes.inl_lsb"),
                                 "| codes.inl_lsb | 0.5 LSB | hot | 3 | at most 0.75 | met |")
            # One value in two runs is ambiguous
            with self.assertRaises(sim_table.TableError):
                sim_table.worst(config, [first, first], ["tt"], "codes.inl_lsb")

    def test_bad_input_fails(self):
        values = "inl_corners,tt,0.1,LSB,x\nratio,tt,1.0,,x\npout,tt,1.0,dBm,x\n"
        for figure in ("codes.inl_lsb", "ratio.m2_ratio", "codes.missing"):
            with self.subTest(figure=figure), self.assertRaises(sim_table.TableError):
                # No value at hot; a row with both limits has no worst; a figure that no row judges
                self.worst(values, figure)
        with self.assertRaises(sim_table.TableError):
            self.worst("inl_corners,tt,garbled,LSB,x\ninl_corners,hot,0.1,LSB,x\n", "codes.inl_lsb")
        with tempfile.TemporaryDirectory() as folder:
            config, out = self.run_folder(folder, "inl_corners,tt,0.1,LSB,x\n")
            self.assertEqual(sim_table.main([config, out, "--corners", "tt,hot", "--worst", "codes.inl_lsb"]), 1)
            self.assertEqual(sim_table.main([config, out, "--corners", "tt", "--worst", "codes.inl_lsb"]), 0)


if __name__ == "__main__":
    unittest.main()
