"""Known-answer tests of tools/walk_pwl.py, the walk's stimulus through env_if."""

import contextlib
import io
import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import walk_pwl  # noqa: E402

START, PERIOD, RISE = 30e-9, 100e-9, 200e-12


def run(*argv):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        try:
            walk_pwl.main([str(word) for word in argv])
            status = 0
        except SystemExit as stop:
            status = stop.code if isinstance(stop.code, int) else 1
            err.write(str(stop.code))
    return status, out.getvalue(), err.getvalue()


def source_points(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    words = re.search(r"pwl\((.*)\)", line)[1].split()
    return [(float(time.rstrip("n")) * 1e-9, level) for time, level in zip(words[::2], words[1::2])]


class SampleCodes(unittest.TestCase):
    def test_tx_off_and_reset_zero_their_samples(self):
        self.assertEqual(walk_pwl.sample_codes([9, 1, 15, 7], {0}, {2}), [0, 1, 0, 7])

    def test_outside_sample_fails(self):
        with self.assertRaises(walk_pwl.StimulusError):
            walk_pwl.sample_codes([1, 2], {2}, set())


class Timing(unittest.TestCase):
    def test_code_changes_half_a_period_before_its_edge(self):
        # sample 2 starts with the edge at START + 2 PERIOD; its code is set up 50 ns earlier
        points = walk_pwl.levels([0, 0, 1], START, PERIOD, RISE, PERIOD / 2)
        self.assertEqual(points[0], (0.0, 0))
        self.assertAlmostEqual(points[1][0], START + 2 * PERIOD - PERIOD / 2)
        self.assertEqual(points[1][1], 0)
        self.assertAlmostEqual(points[2][0], START + 2 * PERIOD - PERIOD / 2 + RISE)
        self.assertEqual(points[2][1], 1)

    def test_reset_follows_its_edge_and_releases_mid_sample(self):
        points = walk_pwl.reset_points({3}, START, PERIOD, RISE, 10e-9, 0.5e-9)
        falls = [points[index + 1][0] for index in range(len(points) - 1)
                 if points[index][1] == 1 and points[index + 1][1] == 0]
        rises = [points[index + 1][0] for index in range(len(points) - 1)
                 if points[index][1] == 0 and points[index + 1][1] == 1]
        self.assertEqual(points[0], (0.0, 0))
        self.assertAlmostEqual(falls[0], START + 3 * PERIOD + 0.5e-9 + RISE)
        self.assertAlmostEqual(rises[0], 10e-9 + RISE)
        self.assertAlmostEqual(rises[1], START + 3 * PERIOD + PERIOD / 2 + RISE)

    def test_reset_of_sample_zero_fails(self):
        with self.assertRaises(walk_pwl.StimulusError):
            walk_pwl.reset_points({0}, START, PERIOD, RISE, 10e-9, 0.5e-9)


class CommandLine(unittest.TestCase):
    def test_deck_lines(self):
        status, out, _ = run("--sequence", "9,1,2,15,15", "--start", START, "--tx-off", "0", "--reset", "3")
        self.assertEqual(status, 0)
        self.assertIn("* codes on the DAC: 0,1,2,0,15", out)
        self.assertIn("rclk sclk clk 50", out)
        # bit 3 falls from code 9 to code 1 half a period before the edge of sample 1
        bit3 = source_points(out, "vcode3")
        self.assertEqual(bit3[0][1], "{vdd}")
        self.assertAlmostEqual(bit3[1][0], START + PERIOD - PERIOD / 2)
        tx_en = source_points(out, "vtx")
        self.assertEqual(tx_en[0][1], "0")
        self.assertEqual(tx_en[-1][1], "{vdd}")
        clock = next(line for line in out.splitlines() if line.startswith("vclk "))
        self.assertIn("29.9n", clock)

    def test_bad_inputs_fail(self):
        for argv in (["--sequence", "1,x", "--start", START], ["--sequence", "1,16", "--start", START],
                     ["--sequence", "1,2", "--start", START, "--reset", "5"],
                     ["--sequence", "1,2", "--start", START, "--tx-off", "a"],
                     ["--sequence", "1,2", "--start", 5e-9]):
            with self.subTest(argv=argv):
                status, out, err = run(*argv)
                self.assertNotEqual(status, 0)
                self.assertIn("walk_pwl:", err)


if __name__ == "__main__":
    unittest.main()
