"""Known-answer tests of the walk's phase figures in tools/polar_meas.py."""

import contextlib
import io
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import polar_meas as meas  # noqa: E402

CARRIER = 2.4e9
RAMP = list(range(16))


def amplitude_of(code):
    return 0.005 + 0.020 * code


def ampm_of(code):
    """Phase at rfout (deg), falling by 1.2 deg a code below code 15, around a fixed offset."""
    return 40.0 - 1.2 * (15 - code)


def ramp(length):
    """Share of a step still to go: a half-cosine that ends after `length`."""
    return lambda since: np.where(since < length, 0.5 * (1 + np.cos(np.pi * np.minimum(since / length, 1))), 0.0)


def decay(tau):
    """Share of a step still to go: a first-order settling."""
    return lambda since: np.exp(-since / tau)


# Shorter than the first carrier cycle of a sample, which starts on a cycle's edge, so that every
# later cycle of the sample has settled exactly
QUICK = ramp(0.2e-9)


def record(sequence, period=20e-9, amplitude_shape=QUICK, phase_shape=QUICK, phase_of=ampm_of, offsets=None,
           seed=4):
    """Carrier whose amplitude and phase step to each sample's code with the given shapes, on a time
    grid with steps scattered by +/-50 % as a transient's are. offsets adds a phase (deg) to a sample."""
    rng = np.random.default_rng(seed)
    mean_step = 1 / (CARRIER * 40)
    stop = len(sequence) * period
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(0.5, 1.5, int(stop / mean_step) + 10) * mean_step)])
    t = np.append(t[t < stop], stop)

    sample = np.minimum((t / period).astype(int), len(sequence) - 1)
    since = t - sample * period
    heights = np.array([amplitude_of(code) for code in sequence])
    phases = np.array([phase_of(code) + (offsets or {}).get(index, 0.0) for index, code in enumerate(sequence)])
    before = np.concatenate([[0], np.arange(len(sequence) - 1)])
    height = heights[sample] + (heights[before][sample] - heights[sample]) * amplitude_shape(since)
    phase = phases[sample] + (phases[before][sample] - phases[sample]) * phase_shape(since)
    return t, height * np.cos(2 * np.pi * CARRIER * t + np.radians(phase))


def write_record(folder, t, v, name="walk.txt"):
    path = Path(folder) / name
    np.savetxt(path, np.column_stack([t, v]), fmt="% .12e", header="time v(rfout)", comments="")
    return path


def run_walk(path, sequence, period=20e-9, tail=5e-9, phase_ref=15):
    argv = ["walk", path, "--freq", CARRIER, "--t0", 0, "--period", period,
            "--sequence", ",".join(map(str, sequence)), "--tail", tail]
    if phase_ref is not None:
        argv += ["--phase-ref", phase_ref]
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = meas.main([str(word) for word in argv])
    figures = {}
    for line in out.getvalue().splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures[name] = float(value)
    return status, figures, err.getvalue()


def walk_figures(test, sequence, period=20e-9, tail=5e-9, phase_ref=15, **shape):
    with tempfile.TemporaryDirectory() as folder:
        path = write_record(folder, *record(sequence, period=period, **shape))
        status, figures, err = run_walk(path, sequence, period=period, tail=tail, phase_ref=phase_ref)
    test.assertEqual(status, 0, err)
    return figures


class CyclePhasorTest(unittest.TestCase):

    def test_phase_leads_like_the_carrier(self):
        # cos(2 pi f t + 30 deg) leads, so its phase is +30 deg, and the magnitude is the envelope
        t = np.linspace(0, 20 / CARRIER, 20 * 64 + 1)
        for lead in (30.0, -30.0, 179.0):
            v = 0.25 * np.cos(2 * np.pi * CARRIER * t + math.radians(lead))
            t_end, phasor = meas.cycle_phasors(t, v, CARRIER)
            self.assertEqual(t_end.size, 20)
            np.testing.assert_allclose(np.abs(phasor), 0.25, rtol=1e-3)
            np.testing.assert_allclose(np.degrees(np.angle(phasor)), lead, atol=0.01)

    def test_same_envelope_as_before(self):
        t, v = record(RAMP + [0, 15, 7, 8, 7])
        t_end, phasor = meas.cycle_phasors(t, v, CARRIER)
        envelope_end, amplitude = meas.envelope(t, v, CARRIER)
        np.testing.assert_array_equal(t_end, envelope_end)
        np.testing.assert_array_equal(np.abs(phasor), amplitude)

    def test_wrapped_error(self):
        # 179 deg against -179 deg is 2 deg apart, in either order
        t_end = np.array([1.0, 2.0])
        self.assertAlmostEqual(meas.phase_error(t_end, [179.0, 179.0], 0.5, 2.0, -179.0), 2.0)
        self.assertAlmostEqual(meas.phase_error(t_end, [-179.0, -179.0], 0.5, 2.0, 179.0), 2.0)
        # The largest of unequal errors, in both orders
        self.assertAlmostEqual(meas.phase_error(t_end, [3.0, -5.0], 0.5, 2.0, 0.0), 5.0)
        self.assertAlmostEqual(meas.phase_error(t_end, [-5.0, 3.0], 0.5, 2.0, 0.0), 5.0)
        # Only cycles after t_from count; with none, the last cycle by t_stop
        self.assertAlmostEqual(meas.phase_error(t_end, [-5.0, 3.0], 1.5, 2.0, 0.0), 3.0)
        self.assertAlmostEqual(meas.phase_error(t_end, [3.0, -5.0], 2.0, 2.0, 0.0), 5.0)
        with self.assertRaises(meas.MeasureError):
            meas.phase_error(t_end, [3.0, -5.0], 0.0, 0.5, 0.0)

    def test_sample_without_carrier_fails(self):
        t = np.linspace(0, 40 / CARRIER, 40 * 64 + 1)
        v = np.where(t < 20 / CARRIER, 0.1 * np.cos(2 * np.pi * CARRIER * t), 0.0)
        t_end, phasor = meas.cycle_phasors(t, v, CARRIER)
        with self.assertRaises(meas.MeasureError):
            meas.settled_phases(t_end, phasor, 0, 20 / CARRIER, 2, 5 / CARRIER)


class WalkPhaseTest(unittest.TestCase):
    """The ramp 0..15, then large and single-code steps, one sample every 20 ns."""

    SEQUENCE = RAMP + [0, 15, 7, 8, 7]

    def test_known_phase_steps(self):
        figures = walk_figures(self, self.SEQUENCE)
        # 15 to 0 ends 18 deg from code 15, 0 to 15 on it, 15 to 7 9.6 deg from it
        self.assertAlmostEqual(figures["phase_err_deg_16"], 18.0, delta=0.05)
        self.assertAlmostEqual(figures["phase_err_deg_17"], 0.0, delta=0.05)
        self.assertAlmostEqual(figures["phase_err_deg_18"], 9.6, delta=0.05)
        self.assertEqual(figures["phase_err_max_deg"], figures["phase_err_deg_16"])
        self.assertAlmostEqual(figures["phase_spread_deg"], 18.0, delta=0.05)

    def test_names_follow_the_settling(self):
        figures = walk_figures(self, self.SEQUENCE)
        names = list(figures)
        self.assertEqual(names[names.index("settle_max_ns") + 1:],
                         ["phase_err_deg_16", "phase_err_deg_17", "phase_err_deg_18", "phase_err_max_deg",
                          "phase_spread_deg"])
        # Without --phase-ref the walk prints what it printed before
        without = walk_figures(self, self.SEQUENCE, phase_ref=None)
        self.assertEqual(list(without), names[:names.index("settle_max_ns") + 1])
        self.assertEqual(without, {name: figures[name] for name in without})

    def test_worst_step_last(self):
        # 15 to 7 (9.6 deg) comes before 7 to 0 (18 deg), so the worst is picked from the other end
        sequence = RAMP + [7, 8, 7, 0]
        figures = walk_figures(self, sequence)
        self.assertEqual([name for name in figures if name.startswith("phase_err_deg")],
                         ["phase_err_deg_16", "phase_err_deg_19"])
        self.assertAlmostEqual(figures["phase_err_deg_16"], 9.6, delta=0.05)
        self.assertAlmostEqual(figures["phase_err_deg_19"], 18.0, delta=0.05)
        self.assertEqual(figures["phase_err_max_deg"], figures["phase_err_deg_19"])

    def test_predistortion_and_its_sign(self):
        # Words that cancel the AM-PM leave no error; the same words applied with the wrong sign
        # double it
        flat = walk_figures(self, self.SEQUENCE, phase_of=lambda code: 40.0)
        self.assertLess(flat["phase_err_max_deg"], 0.05)
        self.assertLess(flat["phase_spread_deg"], 0.05)
        wrong = walk_figures(self, self.SEQUENCE, phase_of=lambda code: ampm_of(code) - 1.2 * (15 - code))
        self.assertAlmostEqual(wrong["phase_err_deg_16"], 36.0, delta=0.1)
        self.assertAlmostEqual(wrong["phase_spread_deg"], 36.0, delta=0.1)

    def test_rising_and_falling_ampm_spread(self):
        rising = walk_figures(self, self.SEQUENCE, phase_of=lambda code: 10.0 + 0.5 * code)
        falling = walk_figures(self, self.SEQUENCE, phase_of=lambda code: 10.0 - 0.5 * code)
        self.assertAlmostEqual(rising["phase_spread_deg"], 7.5, delta=0.05)
        self.assertAlmostEqual(falling["phase_spread_deg"], 7.5, delta=0.05)

    def test_reference_near_the_wrap(self):
        # Phases that cross 180 deg give the same errors as away from it
        shifted = walk_figures(self, self.SEQUENCE, phase_of=lambda code: ampm_of(code) + 135.0)
        self.assertAlmostEqual(shifted["phase_err_deg_16"], 18.0, delta=0.05)
        self.assertAlmostEqual(shifted["phase_err_deg_18"], 9.6, delta=0.05)
        self.assertAlmostEqual(shifted["phase_spread_deg"], 18.0, delta=0.05)

    def test_spread_over_the_ramp_alone(self):
        # Sample 16 holds code 0 30 deg away from the ramp's code 0: its error grows, the spread does not
        figures = walk_figures(self, self.SEQUENCE, offsets={16: -30.0})
        self.assertAlmostEqual(figures["phase_err_deg_16"], 48.0, delta=0.05)
        self.assertAlmostEqual(figures["phase_spread_deg"], 18.0, delta=0.05)

    def test_reference_code(self):
        # Against code 0 the 15-0 step lands on the reference and 0-15 is 18 deg off
        figures = walk_figures(self, self.SEQUENCE, phase_ref=0)
        self.assertAlmostEqual(figures["phase_err_deg_16"], 0.0, delta=0.05)
        self.assertAlmostEqual(figures["phase_err_deg_17"], 18.0, delta=0.05)
        self.assertAlmostEqual(figures["phase_err_deg_18"], 8.4, delta=0.05)


class LateSettlingTest(unittest.TestCase):
    """One sample every 100 ns, so that steps may settle late inside it."""

    SEQUENCE = RAMP + [0, 15, 7, 8, 7]
    PERIOD = 100e-9

    def test_phase_that_settles_late(self):
        # The amplitude settles in a few ns, the phase with a 30 ns time constant. The 0 to 15 step
        # is still about 18 exp(-t / 30 ns) deg off when its amplitude has settled, and the 15 to 0
        # step moves away from code 15's phase towards code 0's over the whole sample.
        figures = walk_figures(self, self.SEQUENCE, period=self.PERIOD, tail=20e-9,
                               amplitude_shape=decay(1e-9), phase_shape=decay(30e-9))
        settle = figures["settle_ns_17"] * 1e-9
        self.assertGreater(settle, 2e-9)
        self.assertLess(settle, 5e-9)
        # The first cycle after the settle time ends up to one carrier period after it
        self.assertLess(figures["phase_err_deg_17"], 18.0 * math.exp(-(settle - 1 / CARRIER) / 30e-9))
        self.assertGreater(figures["phase_err_deg_17"], 18.0 * math.exp(-(settle + 1.5 / CARRIER) / 30e-9))
        self.assertAlmostEqual(figures["phase_err_deg_16"], 18.0 * (1 - math.exp(-100 / 30)), delta=0.05)
        self.assertEqual(figures["phase_err_max_deg"], figures["phase_err_deg_16"])

    def test_window_starts_at_the_settle_time(self):
        # The amplitude settles in about 50 ns and the phase in a few: the phase's own transient lies
        # before the settle time, so only the settled error is left. A carrier whose amplitude still
        # moves within a cycle reads a little phase of its own (a few tenths of a degree at code 0,
        # whose 5 mV is less than the half LSB left to settle), so 15 to 0 gets a wider band.
        figures = walk_figures(self, self.SEQUENCE, period=self.PERIOD, tail=20e-9,
                               amplitude_shape=decay(15e-9), phase_shape=decay(2e-9))
        self.assertGreater(figures["settle_ns_17"], 40)
        self.assertLess(figures["settle_ns_17"], 80)
        self.assertLess(figures["phase_err_deg_17"], 0.05)
        self.assertAlmostEqual(figures["phase_err_deg_16"], 18.0, delta=0.3)

    def test_step_that_never_settles(self):
        # With tau = 40 ns the large steps are still moving at the sample's end, so each is judged on
        # its last cycle, where the phase of 15 to 0 has long settled 18 deg off
        figures = walk_figures(self, self.SEQUENCE, period=self.PERIOD, tail=20e-9,
                               amplitude_shape=decay(40e-9), phase_shape=decay(2e-9))
        self.assertEqual(figures["settle_ns_16"], 100)
        self.assertAlmostEqual(figures["phase_err_deg_16"], 18.0, delta=0.05)
        self.assertLess(figures["phase_err_deg_17"], 0.05)


class BadInputTest(unittest.TestCase):

    SEQUENCE = RAMP + [0, 15, 7, 8, 7]

    def check_fails(self, path, status=1, phase_ref=15):
        code, figures, err = run_walk(path, self.SEQUENCE, phase_ref=phase_ref)
        self.assertEqual(code, status)
        self.assertEqual(figures, {})
        self.assertIn("polar_meas.py walk", err)
        return err

    def test_missing_record(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertIn("no such file", self.check_fails(Path(folder) / "walk.txt"))

    def test_garbled_records(self):
        for name in ("garbled.txt", "empty.txt", "no_header.txt", "ragged.txt", "nan.txt"):
            with self.subTest(name=name):
                self.check_fails(CASES / name)

    def test_cut_record(self):
        t, v = record(self.SEQUENCE)
        keep = t < 0.8 * t[-1]
        with tempfile.TemporaryDirectory() as folder:
            self.assertIn("does not cover", self.check_fails(write_record(folder, t[keep], v[keep])))

    def test_extra_column(self):
        t, v = record(self.SEQUENCE)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "walk.txt"
            np.savetxt(path, np.column_stack([t, v, v]), fmt="% .12e", header="time v(rfout) v(pd)", comments="")
            self.check_fails(path)

    def test_reference_outside_the_ramp(self):
        t, v = record(self.SEQUENCE)
        with tempfile.TemporaryDirectory() as folder:
            path = write_record(folder, t, v)
            self.check_fails(path, status=2, phase_ref=16)
            code, _, _ = run_walk(path, self.SEQUENCE, phase_ref=-1)
            self.assertEqual(code, 2)


if __name__ == "__main__":
    unittest.main()
