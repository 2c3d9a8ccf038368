"""Area of the drawn leaves against the drawn core's budget."""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["env_dac", "fb_pair", "lvl_shift", "pa_cascode", "preamp", "out_match", "decap"]

# The architecture's budget for the drawn core with the decap, in mm2
CORE_BUDGET = 0.035


def area_mm2(path):
    """Bounding box of a GDS file's top cell, read in a KLayout process of its own."""
    python = os.environ.get("PYTHON_EXE", sys.executable)
    script = ("import sys, klayout.db as db; layout = db.Layout(); layout.read(sys.argv[1]); "
              "box = layout.top_cell().dbbox(); print(box.width() * box.height() / 1e6)")
    result = subprocess.run([python, "-c", script, str(path)], capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise RuntimeError(f"{path}: {result.stderr.strip()}")
    return float(result.stdout.split()[-1])


class LayoutArea(unittest.TestCase):
    def test_core_fits_the_budget(self):
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run([sys.executable, str(ROOT / "layout" / "core.py"), *LEAVES, "--out", folder],
                                 cwd=ROOT, capture_output=True, text=True, timeout=600)
            self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
            areas = {leaf: area_mm2(Path(folder, f"{leaf}.gds")) for leaf in LEAVES}
        # four 57 um MIM squares alone take 0.013 mm2
        self.assertGreater(areas["decap"], 0.013)
        self.assertLessEqual(sum(areas.values()), CORE_BUDGET, areas)

    def test_unknown_leaf_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run([sys.executable, str(ROOT / "layout" / "core.py"), "no_such_leaf", "--out", folder],
                                 cwd=ROOT, capture_output=True, text=True, timeout=300)
            self.assertNotEqual(run.returncode, 0)
            self.assertIn("unknown leaf", run.stderr)
            self.assertEqual(list(Path(folder).iterdir()), [])


if __name__ == "__main__":
    unittest.main()
