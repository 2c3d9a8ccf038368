import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "wide_space.py"
sys.path.insert(0, str(ROOT / "tools"))
import wide_space  # noqa: E402

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0)}


def write_gds(folder, name, boxes):
    """A one-cell GDS of boxes given as (metal, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for metal, x1, y1, x2, y2 in boxes:
        index = layout.layer(*LAYERS[metal])
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    return path


def found(boxes):
    """The report's count for each rule with any violation, for one drawn case."""
    with tempfile.TemporaryDirectory() as folder:
        lines, total = wide_space.check(write_gds(folder, "case", boxes), wide_space.rule_values())
    counts = {}
    for line in lines:
        rule, rest = line.split(": ", 1)
        count = int(rest.split()[0])
        if count:
            counts[rule.split("/")[1]] = count
    return counts, total, lines


class Rules(unittest.TestCase):
    def test_kit_values(self):
        rules = {name: (space, width, run) for name, _, space, width, run in wide_space.rule_values()}
        self.assertEqual(rules["M1.e"], (0.22, 0.3, 1.0))
        self.assertEqual(rules["M3.e"], (0.24, 0.39, 1.0))
        self.assertEqual(rules["M5.f"], (0.6, 10.0, 10.0))
        self.assertEqual(len(rules), 10)


class Spacing(unittest.TestCase):
    def test_two_wide_lines_too_close(self):
        # the case the kit's deck passes: a 3 um bus and a 0.41 um strap 0.21 um apart over 40 um
        counts, total, lines = found([("Metal1", 0, 0, 40, 3.0), ("Metal1", 0, 3.21, 40, 3.62)])
        self.assertEqual(counts, {"M1.e": 1})
        self.assertEqual(total, 1)
        self.assertIn("case/M1.e: 1 at (20, 3.105)", lines)

    def test_at_the_limit_passes(self):
        counts, _, _ = found([("Metal1", 0, 0, 40, 3.0), ("Metal1", 0, 3.22, 40, 3.62)])
        self.assertEqual(counts, {})

    def test_wide_line_either_side(self):
        # the narrow line below the wide one, then above it
        below, _, _ = found([("Metal1", 0, 0, 5, 0.2), ("Metal1", 0, 0.41, 5, 1.41)])
        above, _, _ = found([("Metal1", 0, 0, 5, 1.0), ("Metal1", 0, 1.21, 5, 1.41)])
        self.assertEqual(below, {"M1.e": 1})
        self.assertEqual(above, {"M1.e": 1})

    def test_side_by_side_in_x(self):
        counts, _, lines = found([("Metal1", 0, 0, 1.0, 6), ("Metal1", 1.2, 0, 1.4, 6)])
        self.assertEqual(counts, {"M1.e": 1})
        self.assertIn("case/M1.e: 1 at (1.1, 3)", lines)

    def test_narrow_lines_are_exempt(self):
        # 0.28 um and 0.2 um lines 0.2 um apart keep only M1.b's 0.18 um
        counts, _, _ = found([("Metal1", 0, 0, 20, 0.28), ("Metal1", 0, 0.48, 20, 0.68)])
        self.assertEqual(counts, {})

    def test_width_just_over_the_limit(self):
        # 0.35 um is wider than 0.3 um: caught, so the width is not taken twice
        counts, _, _ = found([("Metal1", 0, 0, 20, 0.35), ("Metal1", 0, 0.55, 20, 0.75)])
        self.assertEqual(counts, {"M1.e": 1})

    def test_short_run_is_exempt(self):
        short, _, _ = found([("Metal1", 0, 0, 20, 3.0), ("Metal1", 5, 3.21, 5.9, 3.41)])
        long, _, _ = found([("Metal1", 0, 0, 20, 3.0), ("Metal1", 5, 3.21, 6.1, 3.41)])
        self.assertEqual(short, {})
        self.assertEqual(long, {"M1.e": 1})

    def test_metal2_takes_its_own_space(self):
        # 0.23 um passes Metal1's 0.22 um and fails Metal2's 0.24 um
        drawn = [(metal, 0, 0, 20, 1.0) for metal in ("Metal1", "Metal2")]
        drawn += [(metal, 0, 1.23, 20, 1.43) for metal in ("Metal1", "Metal2")]
        counts, _, _ = found(drawn)
        self.assertEqual(counts, {"M2.e": 1})

    def test_very_wide_lines(self):
        # two 12 um lines 0.5 um apart over 20 um: M1.f's 0.6 um, not M1.e's 0.22 um
        counts, _, _ = found([("Metal1", 0, 0, 20, 12), ("Metal1", 0, 12.5, 20, 24.5)])
        self.assertEqual(counts, {"M1.f": 1})


class Command(unittest.TestCase):
    def run_tool(self, *args, env=None):
        return subprocess.run([sys.executable, str(TOOL), *args], capture_output=True, text=True, env=env)

    def test_exit_codes(self):
        with tempfile.TemporaryDirectory() as folder:
            bad = write_gds(folder, "bad", [("Metal1", 0, 0, 40, 3.0), ("Metal1", 0, 3.21, 40, 3.62)])
            good = write_gds(folder, "good", [("Metal1", 0, 0, 40, 3.0), ("Metal1", 0, 3.3, 40, 3.62)])
            failed = self.run_tool(good, bad)
            passed = self.run_tool(good)
        self.assertEqual(failed.returncode, 1)
        self.assertIn("bad/M1.e: 1", failed.stdout)
        self.assertIn("good/M1.e: 0", failed.stdout)
        self.assertEqual(passed.returncode, 0, passed.stderr)

    def test_missing_and_garbled_input(self):
        for args in ([], [str(CASES / "no_such.gds")], [str(CASES / "garbled.txt")], ["-h"]):
            result = self.run_tool(*args)
            self.assertEqual(result.returncode, 2, args)
            self.assertIn("wide_space:", result.stderr)

    def test_kit_without_rule_values(self):
        with tempfile.TemporaryDirectory() as folder:
            good = write_gds(folder, "good", [("Metal1", 0, 0, 4, 3.0)])
            env = dict(os.environ, PDK_ROOT=os.path.join(folder, "nokit"))
            result = self.run_tool(good, env=env)
        self.assertEqual(result.returncode, 2)
        self.assertIn("rule values", result.stderr)


if __name__ == "__main__":
    unittest.main()
