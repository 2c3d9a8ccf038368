"""Known-answer tests of the harmonics that tools/polar_meas.py pout prints."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import polar_meas as meas  # noqa: E402

CARRIER = 2.44e9


def uneven_time(periods, points_per_period, seed):
    """Time points with steps scattered by +/-50 %, like a transient with a variable step."""
    rng = np.random.default_rng(seed)
    mean_step = 1 / (CARRIER * points_per_period)
    steps = rng.uniform(0.5, 1.5, int(periods * points_per_period) + 10) * mean_step
    t = np.concatenate([[0.0], np.cumsum(steps)])
    stop = periods / CARRIER
    return np.append(t[t < stop], stop)


def carrier(t, levels_dbc, amplitude=0.3):
    """A carrier with harmonic k + 2 at levels_dbc[k], each at its own phase, on a DC level."""
    omega = 2 * np.pi * CARRIER * t
    v = 0.05 + amplitude * np.cos(omega + 0.4)
    for order, level in enumerate(levels_dbc, 2):
        v += amplitude * 10 ** (level / 20) * np.cos(order * omega - 0.3 * order)
    return v


from test_polar_meas import figures, run_cli, write_table  # noqa: E402


class HarmonicsTest(unittest.TestCase):

    def test_known_levels(self):
        # A strong fourth harmonic, so that any harmonic taken at the wrong multiple reads far off
        t = uneven_time(20, 200, seed=1)
        expected = [-20.0, -26.0, -12.0]
        levels = meas.harmonics(t, carrier(t, expected), CARRIER, 10, 4)
        np.testing.assert_allclose(levels, expected, atol=0.05)

    def test_either_order_and_above_the_carrier(self):
        t = uneven_time(20, 200, seed=2)
        for expected in ([-31.0, -18.0], [-18.0, -31.0], [4.0, -40.0]):
            with self.subTest(expected=expected):
                levels = meas.harmonics(t, carrier(t, expected), CARRIER, 10, 3)
                np.testing.assert_allclose(levels, expected, atol=0.05)

    def test_window_is_the_fundamentals(self):
        # The last ten periods carry H2 rising linearly from 10 to 30 mV (20 mV on average), and the
        # periods before them a large H3. Half the window reads H2 2.5 dB off and an early window
        # reads H3.
        t = uneven_time(20, 60, seed=3)
        omega = 2 * np.pi * CARRIER * t
        start = 10 / CARRIER
        late = t >= start
        rise = np.where(late, (t - start) * CARRIER / 10, 0)
        v = 0.2 * np.cos(omega) + np.where(late, (0.01 + 0.02 * rise) * np.cos(2 * omega + 0.5),
                                           0.1 * np.cos(3 * omega))
        v += np.where(late, 0.002 * np.cos(3 * omega), 0)
        h2, h3 = meas.harmonics(t, v, CARRIER, 10, 3)
        self.assertAlmostEqual(h2, 20 * math.log10(0.02 / 0.2), delta=0.1)
        self.assertAlmostEqual(h3, 20 * math.log10(0.002 / 0.2), delta=0.3)

    def test_short_record_fails(self):
        t = uneven_time(8.5, 60, seed=4)
        with self.assertRaisesRegex(meas.MeasureError, "periods"):
            meas.harmonics(t, carrier(t, [-20.0, -30.0]), CARRIER, 10, 3)

    def test_coarse_record_fails(self):
        # 40 points a carrier period are 10 a period of H4 and 8 of H5. Linear interpolation between
        # 10 points a period reads a harmonic about 0.3 dB low.
        t = np.linspace(0, 20 / CARRIER, 801)
        v = carrier(t, [-20.0, -30.0, -35.0, -40.0])
        self.assertAlmostEqual(meas.harmonics(t, v, CARRIER, 10, 4)[-1], -35.0, delta=0.35)
        with self.assertRaisesRegex(meas.MeasureError, "harmonic 5"):
            meas.harmonics(t, v, CARRIER, 10, 5)

    def test_bad_count(self):
        t = uneven_time(20, 60, seed=5)
        for count in (1, 0, 2.5):
            with self.subTest(count=count), self.assertRaises(meas.MeasureError):
                meas.harmonics(t, carrier(t, [-20.0]), CARRIER, 10, count)


class PoutHarmonicsTest(unittest.TestCase):

    def test_names_and_values(self):
        t = uneven_time(20, 200, seed=6)
        v = carrier(t, [-19.0, -23.0, -33.0])
        current = -4e-3 + 1e-3 * np.cos(2 * np.pi * CARRIER * t)
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(Path(folder) / "pout.txt", ["time", "v(rfout)", "i(vdd)"], t, v, current)
            status, out, err = run_cli("pout", path, "--freq", CARRIER, "--cycles", 10, "--vdd", 1.2,
                                       "--harmonics", 3)
            self.assertEqual(status, 0, err)
            result = figures(out)
            self.assertEqual(list(result), ["pout_dbm", "amp_mv", "phase_deg", "ptot_mw", "eff_pct",
                                            "h2_dbc", "h3_dbc"])
            self.assertAlmostEqual(result["h2_dbc"], -19.0, delta=0.05)
            self.assertAlmostEqual(result["h3_dbc"], -23.0, delta=0.05)
            self.assertAlmostEqual(result["amp_mv"], 300, delta=1)

            status, out, err = run_cli("pout", path, "--freq", CARRIER, "--cycles", 10, "--vdd", 1.2,
                                       "--harmonics", 4)
            self.assertEqual(status, 0, err)
            self.assertAlmostEqual(figures(out)["h4_dbc"], -33.0, delta=0.05)

            status, out, err = run_cli("pout", path, "--freq", CARRIER, "--cycles", 10, "--vdd", 1.2)
            self.assertEqual(status, 0, err)
            self.assertNotIn("h2_dbc", figures(out))

    def test_short_record_fails(self):
        t = uneven_time(8.5, 60, seed=7)
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(Path(folder) / "short.txt", ["time", "v(rfout)"], t, carrier(t, [-20.0, -30.0]))
            status, out, err = run_cli("pout", path, "--freq", CARRIER, "--cycles", 10, "--harmonics", 3)
        self.assertEqual((status, out), (1, ""))
        self.assertIn("short.txt", err)
        self.assertIn("periods", err)

    def test_coarse_record_fails(self):
        t = np.linspace(0, 20 / CARRIER, 801)
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(Path(folder) / "coarse.txt", ["time", "v(rfout)"], t, carrier(t, [-20.0]))
            status, out, err = run_cli("pout", path, "--freq", CARRIER, "--cycles", 10, "--harmonics", 5)
        self.assertEqual((status, out), (1, ""))
        self.assertIn("harmonic 5", err)

    def test_bad_files_fail(self):
        for name in ("missing.txt", "garbled.txt", "header_only.txt", "empty.txt"):
            with self.subTest(name=name):
                status, out, err = run_cli("pout", CASES / name, "--freq", CARRIER, "--cycles", 1, "--harmonics", 3)
                self.assertEqual((status, out), (1, ""))
                self.assertEqual(len(err.strip().splitlines()), 1)
                self.assertIn(name, err)

    def test_bad_count_fails(self):
        t = uneven_time(20, 60, seed=8)
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(Path(folder) / "pout.txt", ["time", "v(rfout)"], t, carrier(t, [-20.0]))
            for count in ("1", "0", "-3", "2.5", "three", ""):
                with self.subTest(count=count):
                    status, out, err = run_cli("pout", path, "--freq", CARRIER, "--cycles", 10, "--harmonics", count)
                    self.assertEqual((status, out), (2, ""))
                    self.assertIn("--harmonics", err)


if __name__ == "__main__":
    unittest.main()
