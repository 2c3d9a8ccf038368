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


if __name__ == "__main__":
    unittest.main()
