"""Known-answer tests of tools/polar_meas.py."""

import contextlib
import io
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "tools" / "polar_meas.py"
sys.path.insert(0, str(SCRIPT.parent))

import polar_meas as meas  # noqa: E402

CARRIER = 2.4e9


def uneven_time(start, stop, points_per_period, seed):
    """Time points with steps scattered by +/-50 %, like a transient with a variable step."""
    rng = np.random.default_rng(seed)
    mean_step = 1 / (CARRIER * points_per_period)
    steps = rng.uniform(0.5, 1.5, int((stop - start) / mean_step) + 10) * mean_step
    t = start + np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t < stop]
    return np.append(t, stop)


def write_table(path, names, *columns):
    np.savetxt(path, np.column_stack(columns), fmt="% .12e", header=" ".join(names), comments="")
    return str(path)


def run_cli(*argv):
    out = io.StringIO()
    err = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = meas.main([str(arg) for arg in argv])
    return status, out.getvalue(), err.getvalue()


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        result[name] = float(value)
    return result


def one_pole(freq, gain, pole):
    return gain / (1 + 1j * freq / pole)


def two_pole_margin(gain, pole1, pole2):
    """Crossover and phase margin of gain / ((1 + j f/p1)(1 + j f/p2)), solved in f squared."""
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2))
    return margin, crossover


class ReadTableTest(unittest.TestCase):

    def test_good_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(Path(folder) / "ok.txt", ["time", "v(rfout)"], [0.0, 1e-12, 3e-12], [0.1, 0.2, 0.3])
            table = meas.read_table(path)
        self.assertEqual(list(table), ["time", "v(rfout)"])
        np.testing.assert_allclose(table["v(rfout)"], [0.1, 0.2, 0.3])

    def test_complex_pair(self):
        table = meas.read_table(CASES / "complex_pair.txt")
        self.assertEqual(list(table), ["frequency", "re(v(loop))", "im(v(loop))"])
        self.assertAlmostEqual(table["im(v(loop))"][1], -0.707106781)

    def test_repeated_times_keep_the_last_row(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(Path(folder) / "event.txt", ["time", "v(rfout)"],
                               [0.0, 1e-12, 1e-12, 1e-12, 3e-12], [0.1, 0.2, 0.25, 0.3, 0.4])
            with self.assertRaises(meas.MeasureError):
                meas.read_table(path)
            table = meas.read_table(path, repeated_times=True)
        np.testing.assert_allclose(table["time"], [0.0, 1e-12, 3e-12])
        np.testing.assert_allclose(table["v(rfout)"], [0.1, 0.3, 0.4])

    def test_repeated_times_still_refuse_a_falling_scale(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(Path(folder) / "falls.txt", ["time", "v(rfout)"],
                               [0.0, 2e-12, 2e-12, 1e-12], [0.1, 0.2, 0.3, 0.4])
            with self.assertRaises(meas.MeasureError) as caught:
                meas.read_table(path, repeated_times=True)
            self.assertIn(":5: scale column", str(caught.exception))
            path = write_table(Path(folder) / "flat.txt", ["time", "v(rfout)"], [1e-12, 1e-12], [0.1, 0.2])
            with self.assertRaises(meas.MeasureError):
                meas.read_table(path, repeated_times=True)

    def test_bad_files(self):
        cases = {
            "missing.txt": "no such file",
            "empty.txt": "empty",
            "header_only.txt": "0 data rows",
            "no_header.txt": "no header",
            "garbled.txt": ":3:",
            "nan.txt": ":3: non-finite",
            "ragged.txt": ":3: 3 fields",
            "one_row.txt": "1 data rows",
            "time_repeats.txt": ":4: scale column",
        }
        for name, message in cases.items():
            with self.subTest(name=name):
                with self.assertRaises(meas.MeasureError) as caught:
                    meas.read_table(CASES / name)
                self.assertIn(name, str(caught.exception))
                self.assertIn(message, str(caught.exception))


class FundamentalTest(unittest.TestCase):

    def test_amplitude_and_phase(self):
        t = uneven_time(1e-6, 1e-6 + 12.3 / CARRIER, 40, seed=1)
        omega = 2 * np.pi * CARRIER * t
        for phase in (40.0, -135.0, 170.0):
            with self.subTest(phase=phase):
                v = 0.37 * np.cos(omega + math.radians(phase)) + 0.1 + 0.05 * np.cos(2 * omega + 1.0)
                amplitude, measured = meas.fundamental(t, v, CARRIER, 8)
                self.assertAlmostEqual(amplitude / 0.37, 1, delta=0.005)
                self.assertAlmostEqual(measured, phase, delta=1.0)

    def test_sine_is_minus_90(self):
        t = uneven_time(0, 10 / CARRIER, 40, seed=2)
        _, phase = meas.fundamental(t, 0.2 * np.sin(2 * np.pi * CARRIER * t), CARRIER, 8)
        self.assertAlmostEqual(phase, -90, delta=1.0)

    def test_short_record_fails(self):
        t = uneven_time(0, 5.5 / CARRIER, 40, seed=3)
        v = np.cos(2 * np.pi * CARRIER * t)
        with self.assertRaises(meas.MeasureError):
            meas.fundamental(t, v, CARRIER, 8)
        with self.assertRaises(meas.MeasureError):
            meas.fundamental(t, v, CARRIER, 0)


class WalkTest(unittest.TestCase):
    """Carrier whose envelope steps through a code sequence with first-order settling."""

    LSB = 0.020
    BASE = 0.005
    TAU = 1e-9
    PERIOD = 20e-9
    TAIL = 5e-9
    SEQUENCE = list(range(16)) + [0, 15, 7, 8, 7]
    SHORT_STEPS = (5, 12)

    @classmethod
    def level(cls, code):
        # Codes 4 to 5 and 11 to 12 rise by 0.4 LSB only
        short = sum(code >= step for step in cls.SHORT_STEPS)
        return cls.BASE + cls.LSB * (code - 0.6 * short)

    @classmethod
    def record(cls, sequence, tau=None, period=None):
        tau = tau or cls.TAU
        period = period or cls.PERIOD
        levels = [cls.level(code) for code in sequence]
        t = uneven_time(0, len(levels) * period, 40, seed=4)
        sample = np.minimum((t / period).astype(int), len(levels) - 1)
        start = sample * period
        target = np.array(levels)[sample]
        previous = np.array(levels[:1] + levels[:-1])[sample]
        height = target + (previous - target) * np.exp(-(t - start) / tau)
        return levels, t, height * np.cos(2 * np.pi * CARRIER * t + 0.3)

    @classmethod
    def setUpClass(cls):
        cls.levels, cls.t, cls.v = cls.record(cls.SEQUENCE)

    def test_envelope(self):
        t_end, amplitude = meas.envelope(self.t, self.v, CARRIER)
        self.assertEqual(len(t_end), round(len(self.levels) * self.PERIOD * CARRIER))
        self.assertAlmostEqual((t_end[1] - t_end[0]) * CARRIER, 1, places=6)
        settled = (t_end > 10e-9) & (t_end < 20e-9)
        np.testing.assert_allclose(amplitude[settled], self.levels[0], rtol=0.005)

    def test_levels_and_steps_up(self):
        t_end, amplitude = meas.envelope(self.t, self.v, CARRIER)
        levels = meas.settled_levels(t_end, amplitude, 0, self.PERIOD, len(self.SEQUENCE), self.TAIL)
        np.testing.assert_allclose(levels, self.levels, rtol=0.005)

        _, lsb, _ = meas.inl_lsb(levels[:16])
        self.assertEqual(meas.steps_up(levels, lsb, 0, 15), 13)

        # The later 0 to 15 and 7 to 8 steps would bring a count over the whole record back to 15
        self.assertEqual(np.count_nonzero(np.diff(levels) >= 0.5 * lsb), 15)

    def test_full_ramp_and_falling_ramp(self):
        ramp = [self.BASE + self.LSB * code for code in range(16)]
        self.assertEqual(meas.steps_up(ramp, self.LSB, 0, 15), 15)
        self.assertEqual(meas.steps_up(ramp[::-1], self.LSB, 0, 15), 0)

    def test_steps_mid(self):
        sequence = [15, 7, 8, 7]
        self.assertEqual(meas.steps_mid([0.30, 0.14, 0.16, 0.14], sequence, 0.02, 0), 2)
        # 7 to 8 rises by 0.4 LSB only
        self.assertEqual(meas.steps_mid([0.30, 0.14, 0.148, 0.128], sequence, 0.02, 0), 1)
        # 8 to 7 rises where it should fall, in both orders of the two steps
        self.assertEqual(meas.steps_mid([0.30, 0.14, 0.16, 0.18], sequence, 0.02, 0), 1)
        self.assertEqual(meas.steps_mid([0.30, 0.16, 0.14, 0.16], [15, 8, 7, 8], 0.02, 0), 2)
        self.assertEqual(meas.steps_mid([0.30, 0.16, 0.14, 0.12], [15, 8, 7, 8], 0.02, 0), 1)
        # Only steps past `after` count
        self.assertEqual(meas.steps_mid([0.30, 0.14, 0.16, 0.14], sequence, 0.02, 2), 1)
        with self.assertRaises(meas.MeasureError):
            meas.steps_mid([0.30, 0.14, 0.16], sequence, 0.02, 0)
        with self.assertRaises(meas.MeasureError):
            meas.steps_mid([0.30, 0.14, float("nan"), 0.14], sequence, 0.02, 0)

    def test_repeated_event_points_give_the_same_figures(self):
        # d_cosim's events repeat time points; each repeat here solves to a slightly different value
        # first and to the record's own value last
        repeats = np.arange(100, len(self.t), 997)
        t = np.insert(self.t, repeats, self.t[repeats])
        v = np.insert(self.v, repeats, self.v[repeats] + 0.05)
        order = np.argsort(t, kind="stable")
        with tempfile.TemporaryDirectory() as folder:
            outs = []
            for name, times, values in (("plain.txt", self.t, self.v), ("events.txt", t[order], v[order])):
                path = write_table(Path(folder) / name, ["time", "v(rfout)"], times, values)
                status, out, err = run_cli("walk", path, "--freq", CARRIER, "--t0", 0, "--period", self.PERIOD,
                                           "--sequence", ",".join(map(str, self.SEQUENCE)),
                                           "--first", 0, "--last", 15, "--tail", self.TAIL)
                self.assertEqual(status, 0, err)
                outs.append(figures(out))
        self.assertEqual(outs[0], outs[1])

    def test_sample_without_tail_cycle_fails(self):
        t_end, amplitude = meas.envelope(self.t, self.v, CARRIER)
        with self.assertRaises(meas.MeasureError):
            meas.settled_levels(t_end, amplitude, 0, self.PERIOD, len(self.SEQUENCE) + 1, self.TAIL)

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(Path(folder) / "walk.txt", ["time", "v(rfout)"], self.t, self.v)
            status, out, err = run_cli("walk", path, "--freq", CARRIER, "--t0", 0, "--period", self.PERIOD,
                                       "--sequence", ",".join(map(str, self.SEQUENCE)),
                                       "--first", 0, "--last", 15, "--tail", self.TAIL)
        self.assertEqual(status, 0, err)
        result = figures(out)
        count = len(self.SEQUENCE)
        expected_names = (["steps_up", "steps_mid", "steps_mid_of", "lsb_mv"]
                          + [f"level_mv_{index}" for index in range(count)]
                          + ["settle_ns_16", "settle_ns_17", "settle_ns_18", "settle_max_ns"])
        self.assertEqual(list(result), expected_names)
        self.assertEqual(result["steps_up"], 13)
        self.assertEqual((result["steps_mid"], result["steps_mid_of"]), (2, 2))

        fit_lsb = np.polyfit(range(16), self.levels[:16], 1)[0]
        self.assertAlmostEqual(result["lsb_mv"] / (fit_lsb * 1e3), 1, delta=0.01)

        # Settling is judged per cycle, so allow a cycle and a half
        for index in (16, 17, 18):
            step = abs(self.levels[index] - self.levels[index - 1])
            expected = self.TAU * math.log(step / (0.5 * fit_lsb))
            self.assertAlmostEqual(result[f"settle_ns_{index}"] * 1e-9, expected, delta=1.5 / CARRIER)
        # 0 to 15 is the largest step, so it settles last
        self.assertEqual(result["settle_max_ns"], result["settle_ns_17"])
        self.assertGreater(result["settle_ns_17"], result["settle_ns_18"])

    def test_longest_settling_last(self):
        # The largest step comes last here, so the worst is picked from the other end
        sequence = list(range(16)) + [8, 7, 0, 15]
        _, t, v = self.record(sequence)
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(Path(folder) / "walk.txt", ["time", "v(rfout)"], t, v)
            status, out, err = run_cli("walk", path, "--freq", CARRIER, "--t0", 0, "--period", self.PERIOD,
                                       "--sequence", ",".join(map(str, sequence)), "--tail", self.TAIL)
        self.assertEqual(status, 0, err)
        result = figures(out)
        self.assertEqual([name for name in result if name.startswith("settle_ns")],
                         ["settle_ns_16", "settle_ns_18", "settle_ns_19"])
        self.assertEqual(result["settle_max_ns"], result["settle_ns_19"])
        self.assertGreater(result["settle_ns_19"], result["settle_ns_16"] + 0.4)
        self.assertEqual((result["steps_mid"], result["steps_mid_of"]), (1, 1))

    def walk_at(self, tau, period):
        """Levels and printed figures of the walk for a given settling time constant and sample period."""
        levels, t, v = self.record(self.SEQUENCE, tau=tau, period=period)
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(Path(folder) / "walk.txt", ["time", "v(rfout)"], t, v)
            status, out, err = run_cli("walk", path, "--freq", CARRIER, "--t0", 0, "--period", period,
                                       "--sequence", ",".join(map(str, self.SEQUENCE)), "--tail", 20e-9)
        self.assertEqual(status, 0, err)
        return levels, figures(out)

    def test_slow_step_is_caught(self):
        # With tau = 40 ns a 15-code step needs 136 ns to come within half an LSB, so it is still moving
        # when its 100 ns sample ends; the mean of its own last 20 ns would have called it settled at 79 ns
        _, result = self.walk_at(40e-9, 100e-9)
        self.assertEqual(result["settle_ns_16"], 100)
        self.assertEqual(result["settle_ns_17"], 100)
        self.assertEqual(result["settle_max_ns"], 100)
        # 15 to 7 is 7.4 LSB here, which still leaves 0.61 LSB after 100 ns
        self.assertEqual(result["settle_ns_18"], 100)

        # At tau = 20 ns the same steps settle inside the sample, at tau ln(step / half an LSB)
        levels, result = self.walk_at(20e-9, 100e-9)
        fit_lsb = np.polyfit(range(16), levels[:16], 1)[0]
        step = abs(levels[17] - levels[16])
        self.assertAlmostEqual(result["settle_ns_17"] * 1e-9, 20e-9 * math.log(step / (0.5 * fit_lsb)),
                               delta=1.5 / CARRIER)
        self.assertLess(result["settle_max_ns"], 80)

    def test_command_line_checks_sequence(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(Path(folder) / "walk.txt", ["time", "v(rfout)"], self.t, self.v)
            common = ["walk", path, "--freq", CARRIER, "--t0", 0, "--period", self.PERIOD, "--tail", self.TAIL]
            status, out, _ = run_cli(*common, "--sequence", "0,1,2,3")
            self.assertEqual((status, out), (2, ""))
            # A ramp with no later single-code or large steps has nothing for steps_mid or settling
            status, out, _ = run_cli(*common, "--sequence", ",".join(map(str, range(16))))
            self.assertEqual((status, out), (2, ""))
            status, out, _ = run_cli(*common, "--sequence", ",".join(map(str, self.SEQUENCE + [0, 0])))
            self.assertEqual((status, out), (1, ""))


class InlTest(unittest.TestCase):

    def test_perfect_line(self):
        inl, lsb, residuals = meas.inl_lsb([0.01 + 0.025 * code for code in range(16)])
        self.assertAlmostEqual(inl, 0, delta=1e-9)
        self.assertAlmostEqual(lsb, 0.025)
        self.assertLess(np.max(np.abs(residuals)), 1e-12)

    def test_one_code_bumped(self):
        count, bumped, lsb, bump = 16, 6, 0.025, 0.3
        amplitudes = [0.01 + lsb * code for code in range(count)]
        amplitudes[bumped] += bump * lsb

        # A bump d at code j moves the fit by d/n + d (j - m)(k - m)/Sxx at code k
        mean = (count - 1) / 2
        spread = sum((code - mean) ** 2 for code in range(count))
        delta = bump * lsb
        fit_slope = lsb + delta * (bumped - mean) / spread
        residuals = [delta * (code == bumped) - delta * (1 / count + (bumped - mean) * (code - mean) / spread)
                     for code in range(count)]
        expected = max(abs(value) for value in residuals) / fit_slope

        inl, measured_lsb, _ = meas.inl_lsb(amplitudes)
        self.assertAlmostEqual(inl, expected, places=9)
        self.assertAlmostEqual(measured_lsb, fit_slope, places=12)

        doubled_inl, doubled_lsb, _ = meas.inl_lsb([2 * value for value in amplitudes])
        self.assertAlmostEqual(doubled_inl, inl, places=9)
        self.assertAlmostEqual(doubled_lsb, 2 * measured_lsb, places=12)

    @staticmethod
    def bumped(bumps, count=16, lsb=0.025):
        amplitudes = [0.01 + lsb * code for code in range(count)]
        for code, size in bumps.items():
            amplitudes[code] += size * lsb
        return amplitudes

    @staticmethod
    def exact_inl(amplitudes):
        codes = np.arange(len(amplitudes), dtype=float)
        slope, offset = np.polyfit(codes, amplitudes, 1)
        return np.max(np.abs(np.asarray(amplitudes) - slope * codes - offset)) / slope

    def test_downward_bump(self):
        # A dip must count as much as a peak; the worst residual is negative here
        amplitudes = self.bumped({9: -0.5})
        inl, _, residuals = meas.inl_lsb(amplitudes)
        self.assertLess(residuals[9], 0)
        self.assertAlmostEqual(inl, self.exact_inl(amplitudes), places=9)
        self.assertGreater(inl, 0.4)

    def test_opposite_bumps_in_both_orders(self):
        # Unequal bumps of opposite sign: the larger sets the figure wherever it sits
        for bumps in ({3: 0.25, 12: -0.6}, {3: -0.6, 12: 0.25}, {3: 0.6, 12: -0.25}, {3: -0.25, 12: 0.6}):
            with self.subTest(bumps=bumps):
                amplitudes = self.bumped(bumps)
                inl, _, _ = meas.inl_lsb(amplitudes)
                self.assertAlmostEqual(inl, self.exact_inl(amplitudes), places=9)
                self.assertGreater(inl, 0.5)
                self.assertLess(inl, 0.7)

    def test_falling_or_short_fails(self):
        with self.assertRaises(meas.MeasureError):
            meas.inl_lsb([0.4 - 0.025 * code for code in range(16)])
        with self.assertRaises(meas.MeasureError):
            meas.inl_lsb([0.1, 0.2])


class PhaseMarginTest(unittest.TestCase):

    FREQ = np.logspace(2, 11, 181)

    def test_one_pole(self):
        gain = one_pole(self.FREQ, 1000, 1e6)
        margin, crossover = meas.phase_margin(self.FREQ, gain.real, gain.imag)
        self.assertAlmostEqual(margin, 90, delta=2)
        self.assertAlmostEqual(crossover / 1e9, 1, delta=0.02)

    def test_two_poles(self):
        for pole1, pole2 in ((1e6, 300e6), (1e3, 1e3)):
            with self.subTest(poles=(pole1, pole2)):
                gain = 1e4 / ((1 + 1j * self.FREQ / pole1) * (1 + 1j * self.FREQ / pole2))
                margin, crossover = meas.phase_margin(self.FREQ, gain.real, gain.imag)
                expected_margin, expected_crossover = two_pole_margin(1e4, pole1, pole2)
                self.assertAlmostEqual(margin, expected_margin, delta=1)
                self.assertAlmostEqual(crossover / expected_crossover, 1, delta=0.02)

    def test_inverted_sign_fails(self):
        gain = -one_pole(self.FREQ, 1000, 1e6)
        with self.assertRaisesRegex(meas.MeasureError, "sign"):
            meas.phase_margin(self.FREQ, gain.real, gain.imag)

    def test_never_crossing_fails(self):
        gain = one_pole(self.FREQ, 1000, 1e6)
        low = self.FREQ < 1e8
        with self.assertRaisesRegex(meas.MeasureError, "never falls"):
            meas.phase_margin(self.FREQ[low], gain.real[low], gain.imag[low])
        with self.assertRaisesRegex(meas.MeasureError, "not above 1"):
            meas.phase_margin(self.FREQ, gain.real / 2000, gain.imag / 2000)

    def test_minimum_in_both_orders(self):
        one = one_pole(self.FREQ, 1000, 1e6)
        two = 1e4 / ((1 + 1j * self.FREQ / 1e6) * (1 + 1j * self.FREQ / 300e6))
        worse, _ = two_pole_margin(1e4, 1e6, 300e6)
        with tempfile.TemporaryDirectory() as folder:
            pattern = str(Path(folder) / "ls_{code}.txt")
            # The worse loop under the lower code, then under the higher one
            for low, high in ((one, two), (two, one)):
                with self.subTest(worse_last=low is one):
                    write_table(Path(folder) / "ls_3.txt", ["frequency", "re", "im"], self.FREQ, low.real, low.imag)
                    write_table(Path(folder) / "ls_12.txt", ["frequency", "re", "im"], self.FREQ, high.real, high.imag)
                    status, out, err = run_cli("loop", pattern, "--codes", "3,12", "--name", "ls")
                    self.assertEqual(status, 0, err)
                    result = figures(out)
                    self.assertEqual(list(result), ["ls_pm_deg_3", "ls_fc_mhz_3", "ls_pm_deg_12",
                                                    "ls_fc_mhz_12", "ls_pm_min_deg"])
                    self.assertAlmostEqual(result["ls_pm_deg_3" if low is one else "ls_pm_deg_12"], 90, delta=2)
                    self.assertAlmostEqual(result["ls_pm_min_deg"], worse, delta=1)

            single = str(Path(folder) / "ls_3.txt")
            status, out, err = run_cli("loop", single, "--name", "pre", "--min-name", "pre_pm_deg")
            self.assertEqual(status, 0, err)
            self.assertEqual(list(figures(out)), ["pre_pm_deg_0", "pre_fc_mhz_0", "pre_pm_deg"])

    def test_missing_code_fails(self):
        one = one_pole(self.FREQ, 1000, 1e6)
        with tempfile.TemporaryDirectory() as folder:
            pattern = str(Path(folder) / "ls_{code}.txt")
            for code in (0, 1, 2):
                write_table(Path(folder) / f"ls_{code}.txt", ["frequency", "re", "im"], self.FREQ, one.real, one.imag)
            status, out, err = run_cli("loop", pattern, "--codes", "0-2", "--name", "ls")
            self.assertEqual(status, 0, err)
            Path(folder, "ls_1.txt").unlink()
            status, out, err = run_cli("loop", pattern, "--codes", "0-2", "--name", "ls")
            self.assertEqual((status, out), (1, ""))
            self.assertIn("ls_1.txt", err)
            # A pattern needs its codes named, and a single file takes none
            status, out, _ = run_cli("loop", pattern, "--name", "ls")
            self.assertEqual((status, out), (2, ""))
            status, out, _ = run_cli("loop", str(Path(folder) / "ls_0.txt"), "--codes", "0", "--name", "ls")
            self.assertEqual((status, out), (2, ""))
            status, out, _ = run_cli("loop", pattern, "--codes", "2,1", "--name", "ls")
            self.assertEqual((status, out), (2, ""))

    def test_complex_column_pair(self):
        status, out, err = run_cli("loop", CASES / "complex_pair.txt", "--name", "pre", "--min-name", "pre_pm_deg")
        self.assertEqual(status, 0, err)
        self.assertAlmostEqual(figures(out)["pre_pm_deg"], 135, delta=0.5)


class BandwidthTest(unittest.TestCase):

    FREQ = np.logspace(4, 9, 101)

    def test_first_order_pole(self):
        response = one_pole(self.FREQ, 2.0, 5e6)
        self.assertAlmostEqual(meas.bandwidth_3db(self.FREQ, np.abs(response)) / 5e6, 1, delta=0.01)

    def test_flat_response_fails(self):
        with self.assertRaises(meas.MeasureError):
            meas.bandwidth_3db(self.FREQ, np.abs(one_pole(self.FREQ, 2.0, 5e9)))
        with self.assertRaises(meas.MeasureError):
            meas.bandwidth_3db(self.FREQ, np.zeros(self.FREQ.size))

    def test_minimum_in_both_orders(self):
        wide = np.abs(one_pole(self.FREQ, 1.0, 20e6))
        narrow = one_pole(self.FREQ, 1.0, 4e6)
        with tempfile.TemporaryDirectory() as folder:
            pattern = str(Path(folder) / "envbw_{code}.txt")
            for first, second in ((wide, narrow), (narrow, wide)):
                with self.subTest(narrow_last=first is wide):
                    for code, response in ((1, first), (15, second)):
                        write_table(Path(folder) / f"envbw_{code}.txt", ["frequency", "re", "im"],
                                    self.FREQ, np.real(response), np.imag(response))
                    status, out, err = run_cli("envbw", pattern, "--codes", "1,15", "--min-name", "bw_min_mhz")
                    self.assertEqual(status, 0, err)
                    result = figures(out)
                    self.assertEqual(list(result), ["bw_mhz_1", "bw_mhz_15", "bw_min_mhz"])
                    self.assertAlmostEqual(result["bw_mhz_1" if first is wide else "bw_mhz_15"], 20, delta=0.2)
                    self.assertAlmostEqual(result["bw_min_mhz"], 4, delta=0.04)

            write_table(Path(folder) / "envbw_1.txt", ["frequency", "mag"], self.FREQ, wide)
            status, out, err = run_cli("envbw", pattern, "--codes", "1,15")
            self.assertEqual(status, 0, err)
            self.assertAlmostEqual(figures(out)["bw_mhz_1"], 20, delta=0.2)

            # With only one of the named codes there, the bench fails instead of judging the rest
            Path(folder, "envbw_1.txt").unlink()
            status, out, err = run_cli("envbw", pattern, "--codes", "1,15")
            self.assertEqual((status, out), (1, ""))
            self.assertIn("envbw_1.txt", err)


class AmpmTest(unittest.TestCase):

    def test_wrap_across_180(self):
        self.assertAlmostEqual(meas.ampm_spread([179.0, -179.0, 178.0, -178.5]), 3.5)
        self.assertAlmostEqual(meas.ampm_spread([-2.0, 1.0, 0.5]), 3.0)


class SettlingTest(unittest.TestCase):

    def test_exponential(self):
        tau, t_step, final, start, tolerance = 2e-9, 50e-9, 0.30, 0.10, 0.004
        t_end = t_step + np.arange(-20, 200) / CARRIER + 0.37 / CARRIER
        amplitude = np.where(t_end > t_step, final + (start - final) * np.exp(-(t_end - t_step) / tau), start)
        expected = tau * math.log(abs(start - final) / tolerance)
        measured = meas.settling_time(t_end, amplitude, t_step, final, tolerance)
        self.assertAlmostEqual(measured, expected, delta=1 / CARRIER)

    def test_never_leaves_and_no_cycle_after(self):
        t_end = np.arange(1, 100) / CARRIER
        flat = np.full(t_end.size, 0.2)
        self.assertEqual(meas.settling_time(t_end, flat, 10 / CARRIER, 0.2, 0.001), 0.0)
        with self.assertRaises(meas.MeasureError):
            meas.settling_time(t_end, flat, t_end[-1], 0.2, 0.001)


class SupplyTest(unittest.TestCase):

    def test_mean_over_whole_periods(self):
        # A DC level under a carrier and its harmonic; a window off by half a period would pick up the sine
        t = uneven_time(0, 12 / CARRIER, 40, seed=8)
        current = -4.5e-3 + 3e-3 * np.sin(2 * np.pi * CARRIER * t) + 1e-3 * np.cos(4 * np.pi * CARRIER * t)
        self.assertAlmostEqual(meas.mean_over(t, current, CARRIER, 10) / -4.5e-3, 1, delta=0.003)
        with self.assertRaises(meas.MeasureError):
            meas.mean_over(t, current, CARRIER, 13)

    def test_power_and_efficiency(self):
        t = uneven_time(0, 20 / CARRIER, 40, seed=9)
        v = 0.3 * np.cos(2 * np.pi * CARRIER * t)
        current = -5e-3 + 2e-3 * np.cos(2 * np.pi * CARRIER * t)
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(Path(folder) / "pout.txt", ["time", "v(rfout)", "i(vdd)"], t, v, current)
            status, out, err = run_cli("pout", path, "--freq", CARRIER, "--cycles", 10, "--vdd", 1.2)
            self.assertEqual(status, 0, err)
            result = figures(out)
            self.assertEqual(list(result), ["pout_dbm", "amp_mv", "phase_deg", "ptot_mw", "eff_pct"])
            self.assertAlmostEqual(result["ptot_mw"], 6.0, delta=0.02)
            self.assertAlmostEqual(result["eff_pct"], 100 * 0.9e-3 / 6e-3, delta=0.1)

            # A current of the wrong sign is a wrong column, not a negative supply power
            path = write_table(Path(folder) / "flipped.txt", ["time", "v(rfout)", "i(vdd)"], t, v, -current)
            status, out, err = run_cli("pout", path, "--freq", CARRIER, "--cycles", 10, "--vdd", 1.2)
            self.assertEqual((status, out), (1, ""))
            path = write_table(Path(folder) / "two.txt", ["time", "v(rfout)"], t, v)
            status, out, err = run_cli("pout", path, "--freq", CARRIER, "--cycles", 10, "--vdd", 1.2)
            self.assertEqual((status, out), (1, ""))


    def test_drain_pulse_and_power(self):
        # Half-wave pulses of peak 6 mA against a drain at 1.2 V minus 0.6 V of carrier
        t = uneven_time(0, 20 / CARRIER, 60, seed=10)
        phase = 2 * np.pi * CARRIER * t
        load = 0.3 * np.cos(phase)
        drain = 1.2 - 0.6 * np.cos(phase)
        pulse = 6e-3 * np.maximum(np.cos(phase), 0)
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(Path(folder) / "pout.txt", ["time", "v(rfout)"], t, load)
            good = write_table(Path(folder) / "drain.txt", ["time", "v(d)", "id"], t, drain, pulse)
            status, out, err = run_cli("pout", path, "--freq", CARRIER, "--cycles", 10, "--drain", good)
            self.assertEqual(status, 0, err)
            result = figures(out)
            self.assertAlmostEqual(result["pulse_ma"], 6.0, delta=0.02)
            self.assertAlmostEqual(result["drain_dc_ma"], 6.0 / math.pi, delta=0.02)
            self.assertAlmostEqual(result["drain_mw"], 0.5 * 0.6 * 3.0, delta=0.02)

            # Current in phase with the voltage absorbs power, so the figure turns negative
            shifted = write_table(Path(folder) / "shifted.txt", ["time", "v(d)", "id"], t, 1.2 + 0.6 * np.cos(phase), pulse)
            status, out, err = run_cli("pout", path, "--freq", CARRIER, "--cycles", 10, "--drain", shifted)
            self.assertAlmostEqual(figures(out)["drain_mw"], -0.9, delta=0.02)

            status, out, _ = run_cli("pout", path, "--freq", CARRIER, "--cycles", 10, "--drain", path)
            self.assertEqual((status, out), (1, ""))


class ConductionTest(unittest.TestCase):

    @staticmethod
    def pulses(angle_deg, seed, periods=14):
        """Cosine-topped pulses that are zero outside the given conduction angle."""
        t = uneven_time(0, periods / CARRIER, 240, seed=seed)
        edge = math.cos(math.radians(angle_deg) / 2)
        wave = np.cos(2 * np.pi * CARRIER * t + 0.7)
        return t, 8e-3 * np.maximum(wave - edge, 0) / (1 - edge)

    @staticmethod
    def above_share(angle_deg, share=0.05):
        # The part of the pulse above share of its peak
        edge = math.cos(math.radians(angle_deg) / 2)
        return 2 * math.degrees(math.acos(edge + share * (1 - edge)))

    def test_known_angles(self):
        for angle in (120.0, 170.0, 240.0):
            with self.subTest(angle=angle):
                t, current = self.pulses(angle, seed=13)
                measured = meas.conduction_deg(t, current, CARRIER, 10)
                self.assertAlmostEqual(measured, self.above_share(angle), delta=1.0)

    def test_share_and_window(self):
        t, current = self.pulses(170.0, seed=14)
        self.assertAlmostEqual(meas.conduction_deg(t, current, CARRIER, 10, share=0.5),
                               self.above_share(170.0, 0.5), delta=1.0)
        with self.assertRaises(meas.MeasureError):
            meas.conduction_deg(t, current, CARRIER, 20)
        with self.assertRaises(meas.MeasureError):
            meas.conduction_deg(t, -current, CARRIER, 10)
        with self.assertRaises(meas.MeasureError):
            meas.conduction_deg(t, current, CARRIER, 10, share=1.5)

    def test_from_the_drain_file(self):
        t, current = self.pulses(150.0, seed=15)
        drain = 1.2 - 0.6 * np.cos(2 * np.pi * CARRIER * t + 0.7)
        with tempfile.TemporaryDirectory() as folder:
            load = write_table(Path(folder) / "pout.txt", ["time", "v(rfout)"], t, 0.3 * np.cos(2 * np.pi * CARRIER * t))
            path = write_table(Path(folder) / "drain.txt", ["time", "v(d)", "id"], t, drain, current)
            status, out, err = run_cli("pout", load, "--freq", CARRIER, "--cycles", 10, "--drain", path)
        self.assertEqual(status, 0, err)
        result = figures(out)
        self.assertAlmostEqual(result["conduction_deg"], self.above_share(150.0), delta=1.0)
        self.assertAlmostEqual(result["pulse_ma"], 8.0, delta=0.05)


class StartupTest(unittest.TestCase):
    RAMP_END = 1e-6

    def record(self, folder, code, vg_op, tau_vg, tau_in, stop=8e-6, vg_end=None, names=None):
        """vg rising to vg_end (its operating point unless given) and in to 0.6 V after the ramp."""
        t = np.linspace(0, stop, 4001)
        rise = np.maximum(t - self.RAMP_END, 0)
        vg_end = vg_op if vg_end is None else vg_end
        vg = vg_end * (1 - np.exp(-rise / tau_vg))
        bias = 0.6 * (1 - np.exp(-rise / tau_in))
        names = names or ["time", "v(xdut.vg)", "vg_op", "v(xdut.in)", "in_op"]
        return write_table(Path(folder) / f"startup_{code}.txt", names, t, vg, np.full_like(t, vg_op), bias,
                           np.full_like(t, 0.6))

    def run_startup(self, folder, *extra):
        return run_cli("startup", Path(folder) / "startup_{code}.txt", "--codes", "0,15", "--start", 0.9e-6,
                       "--name", "settle_us", *extra)

    def test_slower_signal_and_code_set_the_figure(self):
        # Each order of the slow signal and of the slow code gives ln(100) tau after the ramp's end
        for slow_code, slow_column in ((0, "vg"), (15, "vg"), (0, "in"), (15, "in")):
            with self.subTest(code=slow_code, column=slow_column), tempfile.TemporaryDirectory() as folder:
                for code, vg_op in ((0, 0.45), (15, 0.84)):
                    slow = 300e-9 if code == slow_code else 100e-9
                    taus = (slow, 50e-9) if slow_column == "vg" else (50e-9, slow)
                    self.record(folder, code, vg_op, *taus)
                status, out, err = self.run_startup(folder)
                self.assertEqual(status, 0, err)
                result = figures(out)
                self.assertAlmostEqual(result["settle_us"], (0.1e-6 + 300e-9 * math.log(100)) * 1e6, delta=0.01)
                self.assertAlmostEqual(result[f"settle_us_{slow_code}"], result["settle_us"])
                other = 15 - slow_code
                self.assertAlmostEqual(result[f"settle_us_{other}"], (0.1e-6 + 100e-9 * math.log(100)) * 1e6,
                                       delta=0.01)
                self.assertAlmostEqual(result["lsb_mv"], 26.0, delta=0.01)

    def test_offset_from_the_operating_point_in_lsb(self):
        # A wide band lets the records pass; vg at code 15 ends 0.6 LSB (15.6 mV) above its operating point
        with tempfile.TemporaryDirectory() as folder:
            self.record(folder, 0, 0.45, 100e-9, 50e-9)
            self.record(folder, 15, 0.84, 100e-9, 50e-9, vg_end=0.84 + 0.0156)
            status, out, err = self.run_startup(folder, "--tolerance", 0.05)
        self.assertEqual(status, 0, err)
        result = figures(out)
        self.assertAlmostEqual(result["op_error_lsb"], 0.6, delta=0.01)
        self.assertAlmostEqual(result["op_error_lsb_15"], 0.6, delta=0.01)
        self.assertLess(result["op_error_lsb_0"], 0.01)

    def test_record_stuck_at_a_wrong_level_fails(self):
        # vg settles cleanly, but to 0.35 V where the operating point is 0.842 V
        with tempfile.TemporaryDirectory() as folder:
            self.record(folder, 0, 0.45, 100e-9, 50e-9)
            self.record(folder, 15, 0.842, 100e-9, 50e-9, vg_end=0.35)
            status, out, err = self.run_startup(folder)
        self.assertEqual((status, out), (1, ""))
        self.assertIn("outside", err)

    def test_unsettled_missing_or_bad_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.record(folder, 0, 0.45, 100e-9, 3e-6, stop=4e-6)
            self.record(folder, 15, 0.84, 100e-9, 50e-9, stop=4e-6)
            self.assertEqual(self.run_startup(folder)[:2], (1, ""))
        with tempfile.TemporaryDirectory() as folder:
            self.record(folder, 15, 0.84, 100e-9, 50e-9)
            self.assertEqual(self.run_startup(folder)[:2], (1, ""))
        with tempfile.TemporaryDirectory() as folder:
            names = ["time", "v(xdut.vg)", "v(xdut.in)", "vg_op", "in_op"]
            self.record(folder, 0, 0.45, 100e-9, 50e-9, names=names)
            self.record(folder, 15, 0.84, 100e-9, 50e-9, names=names)
            self.assertEqual(self.run_startup(folder)[:2], (1, ""))
        with tempfile.TemporaryDirectory() as folder:
            self.record(folder, 0, 0.84, 100e-9, 50e-9)
            self.record(folder, 15, 0.84, 100e-9, 50e-9)
            self.assertEqual(self.run_startup(folder)[:2], (1, ""))
        with tempfile.TemporaryDirectory() as folder:
            self.record(folder, 0, 0.45, 100e-9, 50e-9)
            self.record(folder, 15, 0.84, 100e-9, 50e-9)
            status, out, _ = run_cli("startup", Path(folder) / "startup_{code}.txt", "--codes", "0,15",
                                     "--start", 9e-6, "--name", "settle_us")
            self.assertEqual((status, out), (1, ""))
        status, out, _ = run_cli("startup", CASES / "garbled.txt", "--codes", "0,15", "--start", 0,
                                 "--name", "settle_us")
        self.assertEqual((status, out), (2, ""))
        status, out, _ = run_cli("startup", str(CASES / "garbled_{code}.txt"), "--codes", "0,15", "--start", 0,
                                 "--name", "settle_us")
        self.assertEqual((status, out), (1, ""))


class CommandLineTest(unittest.TestCase):

    def test_pout_names_and_value(self):
        t = uneven_time(0, 20 / CARRIER, 40, seed=5)
        v = 0.5 * np.cos(2 * np.pi * CARRIER * t - 1.0)
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(Path(folder) / "pout.txt", ["time", "v(rfout)"], t, v)
            status, out, err = run_cli("pout", path, "--freq", CARRIER, "--cycles", 10, "--load", 50)
        self.assertEqual(status, 0, err)
        result = figures(out)
        self.assertEqual(list(result), ["pout_dbm", "amp_mv", "phase_deg"])
        self.assertAlmostEqual(result["pout_dbm"], 10 * math.log10(0.25 / 100 / 1e-3), delta=0.05)
        self.assertAlmostEqual(result["amp_mv"], 500, delta=2.5)
        self.assertAlmostEqual(result["phase_deg"], -math.degrees(1.0), delta=1)

    def test_bad_files_fail_without_figures(self):
        for name in ("missing.txt", "empty.txt", "header_only.txt", "garbled.txt", "nan.txt", "ragged.txt"):
            with self.subTest(name=name):
                status, out, err = run_cli("pout", CASES / name, "--freq", CARRIER, "--cycles", 1)
                self.assertEqual(status, 1)
                self.assertEqual(out, "")
                self.assertEqual(len(err.strip().splitlines()), 1)
                self.assertIn(name, err)

    def test_bad_arguments(self):
        status, out, _ = run_cli("pout", CASES / "nan.txt", "--freq", "-1", "--cycles", 1)
        self.assertEqual((status, out), (2, ""))
        status, out, _ = run_cli("loop", CASES / "complex_pair.txt", "--name", "bad name")
        self.assertEqual((status, out), (2, ""))

    def test_codes(self):
        lsb, bump = 0.025, 0.3
        t = uneven_time(0, 24 / CARRIER, 40, seed=6)
        amplitudes = [0.01 + lsb * code for code in range(16)]
        amplitudes[6] += bump * lsb
        # Codes below 4 carry a wild phase that --ampm-from must leave out
        phases = [-20.0 * (code + 1) if code < 4 else 177.0 + 0.5 * code for code in range(16)]
        expected_inl, expected_lsb, _ = meas.inl_lsb(amplitudes)

        with tempfile.TemporaryDirectory() as folder:
            for code in range(16):
                v = amplitudes[code] * np.cos(2 * np.pi * CARRIER * t + math.radians(phases[code]))
                write_table(Path(folder) / f"code_{code}.txt", ["time", "v(rfout)"], t, v)
            pattern = str(Path(folder) / "code_{code}.txt")
            status, out, err = run_cli("codes", pattern, "--freq", CARRIER, "--cycles", 10,
                                       "--codes", 16, "--ampm-from", 4)
            self.assertEqual(status, 0, err)
            result = figures(out)
            names = [f"{kind}_{code}" for code in range(16) for kind in ("amp_mv", "phase_deg")]
            self.assertEqual(list(result), names + ["lsb_mv", "inl_lsb", "ampm_spread_deg"])
            self.assertAlmostEqual(result["inl_lsb"], expected_inl, delta=0.01)
            self.assertAlmostEqual(result["lsb_mv"] / (expected_lsb * 1e3), 1, delta=0.005)
            self.assertAlmostEqual(result["ampm_spread_deg"], 5.5, delta=0.2)

            status, out, _ = run_cli("codes", pattern, "--freq", CARRIER, "--cycles", 10, "--codes", 15)
            self.assertEqual((status, out), (2, ""))
            status, out, _ = run_cli("codes", str(Path(folder) / "code.txt"), "--freq", CARRIER, "--cycles", 10)
            self.assertEqual((status, out), (2, ""))

            Path(folder, "code_9.txt").unlink()
            status, out, err = run_cli("codes", pattern, "--freq", CARRIER, "--cycles", 10)
            self.assertEqual((status, out), (1, ""))
            self.assertIn("code_9.txt", err)

    def code_records(self, folder, amplitudes, early=None, periods=30):
        """One record a code; with `early`, the first periods carry other amplitudes."""
        t = uneven_time(0, periods / CARRIER, 40, seed=11)
        switch = (periods - 20) / CARRIER
        for code, amplitude in enumerate(amplitudes):
            height = np.where(t < switch, early[code], amplitude) if early is not None else amplitude
            write_table(Path(folder) / f"code_{code}.txt", ["time", "v(rfout)"], t,
                        height * np.cos(2 * np.pi * CARRIER * t))
        return str(Path(folder) / "code_{code}.txt")

    def test_codes_use_the_last_window(self):
        # The first 10 periods lie 3 LSB off the line at every other code; only the last window counts
        lsb = 0.02
        amplitudes = [0.01 + lsb * code for code in range(16)]
        early = [value + (3 * lsb if code % 2 else 0) for code, value in enumerate(amplitudes)]
        with tempfile.TemporaryDirectory() as folder:
            pattern = self.code_records(folder, amplitudes, early)
            status, out, err = run_cli("codes", pattern, "--freq", CARRIER, "--cycles", 10)
            self.assertEqual(status, 0, err)
            result = figures(out)
            self.assertAlmostEqual(result["inl_lsb"], 0, delta=0.02)
            self.assertAlmostEqual(result["amp_mv_7"] / (1e3 * amplitudes[7]), 1, delta=0.005)

    def test_codes_still_moving_fail(self):
        # Code 9 moves by 0.2 LSB between the last two windows of 10 periods
        lsb = 0.02
        amplitudes = [0.01 + lsb * code for code in range(16)]
        early = list(amplitudes)
        with tempfile.TemporaryDirectory() as folder:
            t = uneven_time(0, 30 / CARRIER, 40, seed=12)
            for code, amplitude in enumerate(amplitudes):
                height = amplitude + (0.2 * lsb * np.where(t < 20 / CARRIER, -1, 0) if code == 9 else 0)
                write_table(Path(folder) / f"code_{code}.txt", ["time", "v(rfout)"], t,
                            height * np.cos(2 * np.pi * CARRIER * t))
            pattern = str(Path(folder) / "code_{code}.txt")
            status, out, err = run_cli("codes", pattern, "--freq", CARRIER, "--cycles", 10)
            self.assertEqual((status, out), (1, ""))
            self.assertIn("code_9.txt", err)
            # A looser bound lets the same records through
            status, out, err = run_cli("codes", pattern, "--freq", CARRIER, "--cycles", 10, "--settled-lsb", 0.5)
            self.assertEqual(status, 0, err)
            # Records of fewer than two windows cannot be checked, so they fail
            pattern = self.code_records(folder, amplitudes, early, periods=15)
            status, out, _ = run_cli("codes", pattern, "--freq", CARRIER, "--cycles", 10)
            self.assertEqual((status, out), (1, ""))

    def test_script_exit_status(self):
        bad = subprocess.run([sys.executable, str(SCRIPT), "pout", str(CASES / "ragged.txt"),
                              "--freq", "2.4e9", "--cycles", "1"], capture_output=True, text=True, timeout=60)
        self.assertEqual((bad.returncode, bad.stdout), (1, ""))
        good = subprocess.run([sys.executable, str(SCRIPT), "loop", str(CASES / "complex_pair.txt"),
                               "--name", "pre", "--min-name", "pre_pm_deg"], capture_output=True, text=True, timeout=60)
        self.assertEqual(good.returncode, 0, good.stderr)
        self.assertEqual([line.split(" = ")[0] for line in good.stdout.splitlines()],
                         ["pre_pm_deg_0", "pre_fc_mhz_0", "pre_pm_deg"])


if __name__ == "__main__":
    unittest.main()
