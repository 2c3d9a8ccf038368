"""Known-answer tests of tools/model_bench.py and of the real-number model in Icarus."""

import contextlib
import io
import math
import os
import re
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import model_bench as bench  # noqa: E402


def staircase(steps):
    return np.concatenate([[0.0], np.cumsum(steps)])


# Edits of tests/cases/model_step.txt that the tables reader and the model must both refuse
BAD_LINES = ((("code 3 0.56", "code 3 0.56 0.1"), "code takes 2 values"),
             (("code 3 0.56", "code 3.5 0.56"), "not a code"),
             (("code 3 0.56", "code 16 0.56"), "not a code"),
             (("code 3 0.56", "code 4 0.56"), "code 4 given twice"),
             (("pole_ns 20", "pole_ns 20\npole_ns 10"), "pole_ns given twice"),
             (("pole_ns 20", "pole_ns -1"), "negative"),
             (("slew_v_per_us 0\n", ""), "no slew_v_per_us"),
             (("point 1.0 1.0 100", "point 0.3 1.0 100"), "does not strictly rise"),
             (("point 1.0 1.0 100", "point 1.0 nan 100"), "'nan' is not (finite|a number)"))


class EvmTest(unittest.TestCase):
    def setUp(self):
        self.symbols = bench.dqpsk_symbols(200, seed=3)

    def test_ideal_symbols(self):
        self.assertLess(bench.evm_pct(self.symbols, self.symbols), 1e-9)

    def test_gain_and_rotation_removed(self):
        received = 0.37 * np.exp(1j * math.radians(40)) * self.symbols
        self.assertLess(bench.evm_pct(received, self.symbols), 1e-9)

    def test_amplitude_noise(self):
        # +-a on alternate symbols: the best-fit gain is 1/(1 + a^2), and the EVM a/sqrt(1 + a^2)
        error = 0.1 * (-1.0) ** np.arange(self.symbols.size)
        received = (1 + error) * self.symbols
        self.assertAlmostEqual(bench.evm_pct(received, self.symbols), 100 * 0.1 / math.sqrt(1.01), places=9)

    def test_phase_error_on_half(self):
        # theta on every other symbol: the best-fit gain splits it, and the EVM is sin(theta/2)
        turn = np.where(np.arange(self.symbols.size) % 2 == 1, np.exp(1j * math.radians(20)), 1)
        received = turn * self.symbols
        self.assertAlmostEqual(bench.evm_pct(received, self.symbols), 100 * math.sin(math.radians(10)), places=9)
        self.assertAlmostEqual(bench.evm_pct(self.symbols, received), 100 * math.sin(math.radians(10)), places=9)

    def test_bad_input(self):
        with self.assertRaises(bench.BenchError):
            bench.evm_pct(self.symbols[:5], self.symbols[:6])
        with self.assertRaises(bench.BenchError):
            bench.evm_pct(np.zeros(5), self.symbols[:5])
        with self.assertRaises(bench.BenchError):
            bench.evm_pct(np.append(self.symbols[:4], np.nan), self.symbols[:5])


class StreamTest(unittest.TestCase):
    def test_dqpsk_turns(self):
        symbols = bench.dqpsk_symbols(400, seed=1)
        np.testing.assert_allclose(np.abs(symbols), 1, atol=1e-12)
        turns = np.degrees(np.angle(symbols[1:] / symbols[:-1]))
        found, counts = np.unique(np.rint(turns).astype(int), return_counts=True)
        self.assertEqual(list(found), [-135, -45, 45, 135])
        self.assertGreater(counts.min(), 70)
        np.testing.assert_array_equal(symbols, bench.dqpsk_symbols(400, seed=1))
        self.assertFalse(np.allclose(symbols, bench.dqpsk_symbols(400, seed=2)))

    def test_rrc_taps(self):
        taps = bench.rrc_taps(0.5, 6, 8)
        self.assertEqual(taps.size, 49)
        self.assertAlmostEqual(float(np.sum(taps ** 2)), 1.0, places=12)
        np.testing.assert_allclose(taps, taps[::-1], atol=1e-15)
        # The special case at T/(4 beta) joins the general formula on both sides
        fine = bench.rrc_taps(0.5, 6, 400)
        middle = fine.size // 2
        self.assertAlmostEqual(fine[middle + 200], 0.5 * (fine[middle + 199] + fine[middle + 201]), delta=1e-5)

    def test_long_filters_give_no_intersymbol_interference(self):
        taps = bench.rrc_taps(0.5, 40, 8)
        cascade = np.convolve(taps, taps)
        middle = cascade.size // 2
        others = cascade[middle % 8::8]
        self.assertAlmostEqual(float(cascade[middle]), 1.0, places=3)
        self.assertLess(float(np.sqrt(np.sum(others ** 2) - cascade[middle] ** 2)), 1e-3)

    def test_ideal_stream(self):
        stream = bench.build_stream(300, seed=1)
        ideal, points = bench.stream_evm(stream, np.abs(stream.baseband), np.zeros(stream.codes.size))
        self.assertLess(ideal, 1e-9)
        # Against the constellation points the six-symbol filters leave their own intersymbol
        # interference, the RMS of the raised cosine's samples at the other symbol instants
        cascade = np.convolve(stream.taps, stream.taps)
        middle = cascade.size // 2
        others = cascade[middle % 8::8]
        floor = 100 * math.sqrt(np.sum(others ** 2) - cascade[middle] ** 2) / cascade[middle]
        self.assertAlmostEqual(points, floor, delta=0.2 * floor)

    def test_quantized_stream(self):
        # 4-bit codes into a linear path: quantization noise of 1/15 of the peak, uniform, spread over
        # eight samples a symbol, leaves about 1%
        stream = bench.build_stream(400, seed=1)
        self.assertEqual(stream.codes.max(), 15)
        self.assertEqual(stream.codes.min(), 0)
        ideal, _ = bench.stream_evm(stream, stream.codes.astype(float), np.zeros(stream.codes.size))
        self.assertGreater(ideal, 0.7)
        self.assertLess(ideal, 1.4)

    def test_constant_phase_ignored(self):
        stream = bench.build_stream(300, seed=1)
        ideal, _ = bench.stream_evm(stream, np.abs(stream.baseband), np.full(stream.codes.size, 25.0))
        self.assertLess(ideal, 1e-9)

    def test_am_pm_counts(self):
        # A phase that follows the envelope is an error the best-fit gain cannot take out, and for
        # small angles it grows in proportion
        stream = bench.build_stream(300, seed=1)
        envelope = np.abs(stream.baseband)
        bent, _ = bench.stream_evm(stream, envelope, 5 * envelope / envelope.max())
        twice, _ = bench.stream_evm(stream, envelope, 10 * envelope / envelope.max())
        self.assertGreater(bent, 0.2)
        self.assertAlmostEqual(twice / bent, 2.0, delta=0.05)

    def test_envelope_codes(self):
        baseband = np.array([0, 0.2, 0.4, 1j, -0.03])
        np.testing.assert_array_equal(bench.envelope_codes(baseband), [0, 3, 6, 15, 0])

    def test_length_mismatch(self):
        stream = bench.build_stream(300, seed=1)
        with self.assertRaises(bench.BenchError):
            bench.stream_evm(stream, np.ones(10), np.zeros(10))


class NgspiceStreamsTest(unittest.TestCase):
    """A stand-in ngspice on PATH that prints a figure on stdout and notes on stderr."""

    def run_fake(self, stderr_text, exit_code=0):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            fake = folder / "bin" / "ngspice"
            fake.parent.mkdir()
            fake.write_text("#!/bin/sh\n"
                            "printf 'vg_op_15 = 0.8231'\n"
                            f"printf '{stderr_text}' >&2\n"
                            "printf '\\nvb_op_15 = 0.31\\n'\n"
                            f"exit {exit_code}\n")
            fake.chmod(0o755)
            old = os.environ["PATH"]
            os.environ["PATH"] = f"{fake.parent}{os.pathsep}{old}"
            try:
                return bench.run_ngspice(folder, "bias", "* deck\n.end\n")
            finally:
                os.environ["PATH"] = old

    def test_note_between_figure_and_newline(self):
        # the note lands where a shared log would have cut the figure's line
        text = self.run_fake("Note: Starting dynamic gmin stepping\\n")
        self.assertAlmostEqual(bench.echoed(text, "vg_op_15", "bias.log"), 0.8231)
        self.assertAlmostEqual(bench.echoed(text, "vb_op_15", "bias.log"), 0.31)

    def test_error_on_stderr_fails(self):
        with self.assertRaisesRegex(bench.BenchError, "Timestep too small"):
            self.run_fake("doAnalyses: Timestep too small\\n")

    def test_exit_code_fails(self):
        with self.assertRaisesRegex(bench.BenchError, "exit code 1"):
            self.run_fake("", exit_code=1)


class FigureTest(unittest.TestCase):
    def test_amplitude_error(self):
        self.assertAlmostEqual(bench.amplitude_error_db(2.0, 1.0), 20 * math.log10(2), places=12)
        self.assertAlmostEqual(bench.amplitude_error_db(1.0, 2.0), -20 * math.log10(2), places=12)
        self.assertAlmostEqual(bench.amplitude_error_db(0.3548, 0.3587), 20 * math.log10(0.3548 / 0.3587), places=12)
        self.assertEqual(bench.amplitude_error_db(0.5, 0.5), 0.0)
        for model, transistors in ((0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (math.nan, 1.0)):
            with self.assertRaises(bench.BenchError):
                bench.amplitude_error_db(model, transistors)

    def test_even_staircase(self):
        step, lsb = bench.min_step_lsb(0.1 + 0.02 * np.arange(16))
        self.assertAlmostEqual(step, 1.0, places=9)
        self.assertAlmostEqual(lsb, 0.02, places=12)

    def test_short_step_in_both_orders(self):
        for short, shorter, where_short, where_shorter in ((0.6, 0.4, 3, 10), (0.6, 0.4, 10, 3)):
            steps = np.ones(15)
            steps[where_short] = short
            steps[where_shorter] = shorter
            amplitudes = staircase(steps)
            slope = np.polyfit(np.arange(16), amplitudes, 1)[0]
            step, lsb = bench.min_step_lsb(amplitudes)
            self.assertAlmostEqual(lsb, slope, places=12)
            self.assertAlmostEqual(step, 0.4 / slope, places=9)

    def test_falling_step(self):
        steps = np.ones(15)
        steps[7] = -0.5
        amplitudes = staircase(steps)
        step, lsb = bench.min_step_lsb(amplitudes)
        self.assertAlmostEqual(step, -0.5 / lsb, places=9)
        self.assertLess(step, 0)

    def test_bad_staircase(self):
        with self.assertRaises(bench.BenchError):
            bench.min_step_lsb(staircase(-np.ones(15)))
        with self.assertRaises(bench.BenchError):
            bench.min_step_lsb([0.1, 0.2])
        with self.assertRaises(bench.BenchError):
            bench.min_step_lsb(np.append(np.arange(15.0), np.nan))

    def test_pole_from_one_pole_response(self):
        freq = np.logspace(4, 9, 101)
        gain = 3.0 / np.abs(1 + 1j * freq / 10e6)
        self.assertAlmostEqual(bench.pole_ns(freq, gain), 1e9 / (2 * math.pi * 10e6), delta=0.05)
        with self.assertRaises(bench.BenchError):
            bench.pole_ns(freq, np.ones(freq.size))

    def test_step_rates_of_ramps(self):
        # 20 V/us up for 10 ns, then 50 V/us down for 4 ns
        t = np.array([0, 10, 20, 50, 54, 80]) * 1e-9
        v = np.array([0.5, 0.5, 0.7, 0.7, 0.5, 0.5])
        for start, stop, rate in ((0, 40e-9, 20.0), (40e-9, 80e-9, 50.0)):
            largest, shape = bench.step_rates(t, v, start, stop)
            self.assertAlmostEqual(largest, rate, places=6)
            self.assertAlmostEqual(shape, 1.0, places=6)
        # two slopes in one step, in both orders
        for times in ((0, 10, 20, 24, 40), (0, 10, 14, 24, 40)):
            largest, _ = bench.step_rates(np.array(times) * 1e-9, [0.5, 0.5, 0.7, 0.9, 0.9], 0, 40e-9)
            self.assertAlmostEqual(largest, 50.0, places=6)

    def test_step_rates_of_a_pole(self):
        # 0.3 V through a 20 ns pole: the 1 ns change at the start, and 10% to 50% in 20 ns ln(1.8)
        t = np.linspace(0, 400e-9, 40001)
        for sign in (1, -1):
            v = 0.6 + sign * 0.3 * (1 - np.exp(-t / 20e-9))
            largest, shape = bench.step_rates(t, v, 0, 400e-9)
            self.assertAlmostEqual(largest, 0.3 * (1 - math.exp(-0.05)) / 1e-9 * 1e-6, places=4)
            self.assertAlmostEqual(shape, 0.4 * 0.3 / (20e-9 * math.log(1.8)) * 1e-6 / largest, places=3)
            self.assertLess(shape, bench.SLEW_SHAPE)

    def test_step_rates_bad_input(self):
        t = np.array([0, 10, 20, 50]) * 1e-9
        v = np.array([0.5, 0.5, 0.7, 0.7])
        with self.assertRaises(bench.BenchError):
            bench.step_rates(t, v, 40e-9, 20e-9)
        with self.assertRaises(bench.BenchError):
            bench.step_rates(t, v, 0, 90e-9)
        with self.assertRaises(bench.BenchError):
            bench.step_rates(t[::-1], v, 0, 40e-9)
        with self.assertRaises(bench.BenchError):
            bench.step_rates(t, np.full(4, 0.5), 0, 40e-9)


class TablesTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "tables.txt"
        self.tables = bench.Tables(15.0318, 24.21, list(0.5 + 0.0221 * np.arange(16)),
                                   [(0.5, 0.0446, -111.3), (0.7, 0.2, -96.1), (0.8418, 0.3558, -93.29)])

    def tearDown(self):
        self.folder.cleanup()

    def test_round_trip(self):
        bench.write_tables(self.path, self.tables, "test")
        back = bench.read_tables(self.path)
        self.assertAlmostEqual(back.pole_ns, self.tables.pole_ns, places=9)
        self.assertAlmostEqual(back.slew_v_per_us, self.tables.slew_v_per_us, places=9)
        np.testing.assert_allclose(back.code_vg, self.tables.code_vg, rtol=1e-8)
        np.testing.assert_allclose(back.points, self.tables.points, rtol=1e-8)

    def test_case_files_read(self):
        tables = bench.read_tables(CASES / "model_points.txt")
        self.assertEqual(tables.pole_ns, 0)
        self.assertEqual(tables.code_vg[5], 0.55)
        self.assertEqual(tables.points[1], (0.6, 0.3, -70.0))

    def test_bad_files(self):
        for name, message in (("model_missing_code.txt", "code 7 is missing"), ("model_garbled.txt", "'O.64' is not a number"),
                              ("model_unknown_key.txt", "unknown key 'zero_ns'"), ("model_one_point.txt", "at least 2"),
                              ("no_such_tables.txt", "cannot be read")):
            with self.subTest(name):
                with self.assertRaisesRegex(bench.BenchError, message):
                    bench.read_tables(CASES / name)

    def test_bad_lines(self):
        good = (CASES / "model_step.txt").read_text()
        for change, message in BAD_LINES:
            with self.subTest(change[1]):
                self.path.write_text(good.replace(*change))
                with self.assertRaisesRegex(bench.BenchError, message):
                    bench.read_tables(self.path)

    def test_writer_refuses_bad_tables(self):
        for tables in (bench.Tables(15, 24, self.tables.code_vg[:15], self.tables.points),
                       bench.Tables(15, 24, self.tables.code_vg, self.tables.points[:1]),
                       bench.Tables(15, 24, self.tables.code_vg, self.tables.points[::-1]),
                       bench.Tables(math.nan, 24, self.tables.code_vg, self.tables.points),
                       bench.Tables(15, -1, self.tables.code_vg, self.tables.points)):
            with self.assertRaises(bench.BenchError):
                bench.write_tables(self.path, tables, "test")
        self.assertFalse(self.path.exists())


class ModelTest(unittest.TestCase):
    """polar_pa_model.sv in Icarus, through the bench's own runner; without iverilog these fail."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.image = None
        if shutil.which("iverilog") and shutil.which("vvp"):
            cls.image = bench.compile_model(cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def setUp(self):
        if self.image is None:
            self.fail("iverilog and vvp are needed to run the model")

    def play(self, case, codes, period_ns, samples):
        return bench.play(self.image, CASES / case, codes, period_ns, self.folder.name, "play", samples)

    def test_step_reaches_63_percent_at_one_time_constant(self):
        t, amplitude, phase = self.play("model_step.txt", [0, 15, 0], 400, 400)
        self.assertAlmostEqual(amplitude[0], 0.5, places=12)
        self.assertAlmostEqual(amplitude[799], 0.8, places=6)
        self.assertAlmostEqual(phase[799], 30.0, places=4)
        # code 15 arrives at 400.5 ns; amplitude is vg, so 63.2% of the 0.3 V step is 0.6896 V
        rising = t[400:800][np.argmax(amplitude[400:800] >= 0.5 + 0.3 * (1 - math.exp(-1)) - 1e-12)]
        self.assertAlmostEqual(rising - 400.5, 20.0, delta=1.0)
        falling = t[800:][np.argmax(amplitude[800:] <= 0.8 - 0.3 * (1 - math.exp(-1)) + 1e-12)]
        self.assertAlmostEqual(falling - 800.5, 20.0, delta=1.0)

    def test_slew_limit_bounds_the_rate(self):
        t, amplitude, _ = self.play("model_slew.txt", [0, 15, 0], 400, 400)
        rate = np.abs(np.diff(amplitude)) / np.diff(t) * 1e3
        self.assertLessEqual(rate.max(), 2.0 * (1 + 1e-9))
        self.assertGreater(rate.max(), 2.0 * (1 - 1e-6))
        # the 0.3 V step takes 150 ns at 2 V/us, against 20 ns to 63% for the pole alone
        middle = t[400:800][np.argmax(amplitude[400:800] >= 0.65)]
        self.assertAlmostEqual(middle - 400.5, 75.0, delta=2.0)
        middle = t[800:][np.argmax(amplitude[800:] <= 0.65)]
        self.assertAlmostEqual(middle - 800.5, 75.0, delta=2.0)

    def test_interpolation_and_clamping(self):
        _, amplitude, phase = self.play("model_points.txt", [0, 5, 10, 1, 15], 20, 1)
        np.testing.assert_allclose(amplitude, [0.10, 0.20, 0.40, 0.10, 0.50], atol=1e-12)
        # phase against code 0, at -80 deg
        np.testing.assert_allclose(phase, [0.0, 5.0, 25.0, 0.0, 40.0], atol=1e-9)

    def test_missing_tables_file_stops_the_run(self):
        with self.assertRaisesRegex(bench.BenchError, "cannot open the tables file"):
            self.play("no_such_tables.txt", [0, 15], 20, 1)

    def test_bad_lines_stop_the_run(self):
        good = (CASES / "model_step.txt").read_text()
        path = Path(self.folder.name) / "tables.txt"
        for change, message in BAD_LINES:
            with self.subTest(change[1]):
                path.write_text(good.replace(*change))
                with self.assertRaisesRegex(bench.BenchError, message):
                    bench.play(self.image, path, [0, 15], 20, self.folder.name, "play", 1)

    def test_bad_tables_stop_the_run(self):
        for name, message in (("model_missing_code.txt", "code 7 is missing"), ("model_garbled.txt", "'O.64' is not a number"),
                              ("model_unknown_key.txt", "unknown key 'zero_ns'"), ("model_one_point.txt", "at least 2")):
            with self.subTest(name):
                with self.assertRaisesRegex(bench.BenchError, message):
                    self.play(name, [0, 15], 20, 1)


class FullRateEvmTest(unittest.TestCase):
    """The EVM at several samples a clock, against the stream held over each clock."""

    PER_CLOCK = 20

    def setUp(self):
        self.stream = bench.build_stream(200, seed=1)
        self.envelope = np.abs(self.stream.baseband)

    def held(self, values):
        return np.repeat(np.asarray(values, dtype=float)[:, None], self.PER_CLOCK, axis=1)

    def delayed(self, samples):
        # the held envelope, late by `samples` of the fine grid
        fine = self.held(self.envelope).ravel()
        fine = np.concatenate([np.full(samples, fine[0]), fine[:fine.size - samples]])
        return fine.reshape(-1, self.PER_CLOCK)

    def test_held_ideal_stream(self):
        ideal, points = bench.stream_evm(self.stream, self.held(self.envelope), self.held(np.zeros(self.envelope.size)))
        self.assertLess(ideal, 1e-9)
        _, points_once = bench.stream_evm(self.stream, self.envelope, np.zeros(self.envelope.size))
        # the hold adds little intersymbol interference of its own against the points
        self.assertAlmostEqual(points, points_once, delta=0.1 * points_once)

    def test_held_codes_match_one_sample_a_code(self):
        # A held error is the same error once a code through a filter that is nearly flat over a clock
        codes = self.stream.codes.astype(float)
        full, _ = bench.stream_evm(self.stream, self.held(codes), self.held(np.zeros(codes.size)))
        once, _ = bench.stream_evm(self.stream, codes, np.zeros(codes.size))
        self.assertGreater(once, 0.7)
        self.assertAlmostEqual(full, once, delta=0.05 * once)

    def test_constant_phase_ignored(self):
        ideal, _ = bench.stream_evm(self.stream, self.held(self.envelope), self.held(np.full(self.envelope.size, -30.0)))
        self.assertLess(ideal, 1e-9)

    def test_late_envelope_grows_with_its_delay(self):
        # The envelope late against the phase: for small delays the error is the delay times the
        # envelope's slope, so twice the delay gives twice the EVM
        phase = self.held(np.zeros(self.envelope.size))
        one, _ = bench.stream_evm(self.stream, self.delayed(2), phase)
        two, _ = bench.stream_evm(self.stream, self.delayed(4), phase)
        self.assertGreater(one, 0.1)
        self.assertAlmostEqual(two / one, 2.0, delta=0.1)

    def test_every_sample_counts(self):
        # AM-PM on one sample of each clock gives a twentieth of the error vector of the same AM-PM on all
        bent = self.held(5 * self.envelope / self.envelope.max())
        one = np.zeros(bent.shape)
        one[:, 7] = bent[:, 7]
        every, _ = bench.stream_evm(self.stream, self.held(self.envelope), bent)
        single, _ = bench.stream_evm(self.stream, self.held(self.envelope), one)
        self.assertGreater(every, 0.2)
        self.assertAlmostEqual(single / every, 1 / self.PER_CLOCK, delta=0.1 / self.PER_CLOCK)

    def test_bad_shapes(self):
        with self.assertRaises(bench.BenchError):
            bench.stream_evm(self.stream, self.held(self.envelope), self.held(self.envelope)[:, :5])
        with self.assertRaises(bench.BenchError):
            bench.stream_evm(self.stream, self.held(self.envelope)[:-1], self.held(self.envelope)[:-1])


def model_reference(stream, tables, per_clock, step_ns=1.0):
    """Python copy of the model's pole and slew for a stream through env_if, sampled as the stream testbench
    samples it: vg updates once a model step, the code reaches it at the first update after its clock edge, and
    sample j of a clock is taken (j + 0.5) clock/per_clock plus a quarter step after that edge, which lies half a
    step off the grid. The tables' points must be a line
    in vg with no phase."""
    steps = int(round(bench.CLOCK_NS / step_ns))
    share = 1 - math.exp(-step_ns / tables.pole_ns) if tables.pole_ns > 0 else 1.0
    largest = tables.slew_v_per_us * step_ns * 1e-3
    (vg_low, amp_low, _), (vg_high, amp_high, _) = tables.points[0], tables.points[-1]
    vg = tables.code_vg[0]
    samples = []
    for code in stream.codes:
        target = tables.code_vg[code]
        trace = []
        for _ in range(steps):
            step = share * (target - vg)
            if largest > 0:
                step = min(max(step, -largest), largest)
            vg += step
            trace.append(vg)
        samples.append([trace[math.floor((sample + 0.5) * steps / per_clock + 0.75) - 1] for sample in range(per_clock)])
    vg = np.array(samples)
    return amp_low + (vg - vg_low) * (amp_high - amp_low) / (vg_high - vg_low)


class StreamModelTest(unittest.TestCase):
    """The stream through env_if (rtl/env_if.sv) and the model in Icarus; without iverilog these fail."""

    SYMBOLS = 40
    PER_CLOCK = 10

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.image = None
        if shutil.which("iverilog") and shutil.which("vvp"):
            cls.image = bench.compile_stream(cls.folder.name)
        cls.stream = bench.build_stream(cls.SYMBOLS, seed=1)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def setUp(self):
        if self.image is None:
            self.fail("iverilog and vvp are needed to run the model")

    def tables_with(self, case, **values):
        text = (CASES / case).read_text()
        for key, value in values.items():
            text = re.sub(rf"(?m)^{key} .*$", f"{key} {value}", text)
        path = Path(self.folder.name) / f"tables_{len(list(Path(self.folder.name).glob('tables_*')))}.txt"
        path.write_text(text)
        return path

    def play(self, tables_path, words=(0,) * 16, default=False):
        # A zero table unless told, so that env_if's default words stay out of the known answers
        words = None if default else list(words)
        record = bench.play_stream(self.image, tables_path, self.stream, self.folder.name, "play", self.PER_CLOCK, words)
        return record, bench.stream_evm(self.stream, record.amplitude, record.phase)[0]

    def test_linear_path_gives_the_codes_alone(self):
        record, evm = self.play(CASES / "model_linear.txt")
        np.testing.assert_allclose(record.amplitude, 0.02 * self.stream.codes[:, None] * np.ones(self.PER_CLOCK), atol=1e-9)
        np.testing.assert_allclose(record.phase, 0, atol=1e-9)
        codes = self.stream.codes.astype(float)
        expected, _ = bench.stream_evm(self.stream, np.repeat(codes[:, None], self.PER_CLOCK, axis=1),
                                       np.zeros((codes.size, self.PER_CLOCK)))
        self.assertAlmostEqual(evm, expected, places=6)
        # ten samples a clock, a clock apart
        self.assertAlmostEqual(float(np.mean(np.diff(record.time_ns[:, 0]))), bench.CLOCK_NS, places=6)
        self.assertAlmostEqual(float(np.mean(np.diff(record.time_ns, axis=1))), bench.CLOCK_NS / self.PER_CLOCK, places=6)

    def test_pole_moves_the_evm(self):
        _, still = self.play(self.tables_with("model_linear.txt", pole_ns=0))
        results = {}
        for pole in (10, 40):
            with self.subTest(pole=pole):
                path = self.tables_with("model_linear.txt", pole_ns=pole)
                record, results[pole] = self.play(path)
                expected = model_reference(self.stream, bench.read_tables(path), self.PER_CLOCK)
                np.testing.assert_allclose(record.amplitude, expected, atol=1e-9)
                reference, _ = bench.stream_evm(self.stream, expected, np.zeros(expected.shape))
                self.assertAlmostEqual(results[pole], reference, places=6)
        self.assertGreater(results[10], still + 0.1)
        self.assertGreater(results[40], 1.5 * results[10])

    def test_slew_limit_moves_the_evm(self):
        # 20 mV a code: a few codes a clock take tens of nanoseconds at 2 V/us, and a few at 20 V/us
        _, free = self.play(self.tables_with("model_linear.txt", slew_v_per_us=0))
        results = {}
        for slew in (2, 4, 20):
            path = self.tables_with("model_linear.txt", slew_v_per_us=slew)
            record, results[slew] = self.play(path)
            expected = model_reference(self.stream, bench.read_tables(path), self.PER_CLOCK)
            np.testing.assert_allclose(record.amplitude, expected, atol=1e-9)
        self.assertGreater(results[2], free + 0.15)
        self.assertGreater(results[2], results[4] + 0.1)
        self.assertAlmostEqual(results[20], free, delta=0.01)

    def test_words_add_to_the_phase(self):
        # 2 deg a code of AM-PM, and words of -8 a code (-2 deg) take it out exactly
        codes = self.stream.codes[:, None]
        record, bent = self.play(CASES / "model_ampm.txt", words=[0] * 16)
        self.assertEqual(record.words, [0] * 16)
        np.testing.assert_allclose(record.phase, 2.0 * codes * np.ones(self.PER_CLOCK), atol=1e-9)
        record, corrected = self.play(CASES / "model_ampm.txt", words=[-8 * code for code in range(16)])
        self.assertEqual(record.words, [-8 * code for code in range(16)])
        np.testing.assert_array_equal(record.word, -8 * codes * np.ones(self.PER_CLOCK))
        np.testing.assert_allclose(record.phase, 0, atol=1e-9)
        _, linear = self.play(CASES / "model_linear.txt")
        self.assertAlmostEqual(corrected, linear, places=9)
        self.assertGreater(bent, linear + 0.5)
        # a word of +40 on every code turns the whole carrier by 10 deg, which the EVM ignores
        record, turned = self.play(CASES / "model_linear.txt", words=[40] * 16)
        np.testing.assert_allclose(record.phase, 10.0, atol=1e-9)
        self.assertAlmostEqual(turned, linear, places=9)

    def test_default_table_after_reset(self):
        # Without a table written, the words played are the defaults in rtl/env_if.sv
        text = (ROOT / "rtl" / "env_if.sv").read_text()
        block = text[text.index("BEGIN default table"):text.index("END default table")]
        found = {15 if entry == "default" else int(entry[3:]): int(sign + word) for entry, sign, word
                 in re.findall(r"(4'd\d+|default):\s*default_word\s*=\s*(-?)8'sd(\d+);", block)}
        defaults = [found[entry] for entry in range(16)]
        record, played = self.play(CASES / "model_ampm.txt", default=True)
        self.assertEqual(record.words, defaults)
        np.testing.assert_array_equal(record.word, np.asarray(defaults)[self.stream.codes][:, None] * np.ones(self.PER_CLOCK))
        np.testing.assert_allclose(record.phase, 2.0 * self.stream.codes[:, None] + 0.25 * record.word, atol=1e-9)
        _, written = self.play(CASES / "model_ampm.txt", words=defaults)
        self.assertAlmostEqual(played, written, places=9)

    def run_testbench(self, *arguments):
        out = Path(self.folder.name) / "bad_out.txt"
        bench._vvp(self.image, [f"+tables={CASES / 'model_linear.txt'}", f"+out={out}", *arguments],
                   self.folder.name, "bad", out)

    def test_bad_inputs_stop_the_run(self):
        for arguments, message in (((f"+stream={CASES / 'no_such_stream.txt'}", "+samples=10"), "cannot open the stream file"),
                                   ((f"+stream={CASES / 'model_stream_garbled.txt'}", "+samples=10"),
                                    "model_stream_garbled.txt:3: .* is not a code"),
                                   ((f"+stream={CASES / 'model_stream_code.txt'}", "+samples=10"),
                                    "model_stream_code.txt:3: .* is not a code"),
                                   ((f"+stream={CASES / 'empty.txt'}", "+samples=10"), "no samples"),
                                   ((f"+stream={CASES / 'model_stream_garbled.txt'}",), r"\+samples must be given"),
                                   ((f"+stream={CASES / 'model_stream_garbled.txt'}", "+samples=200"), r"\+samples must be given"),
                                   (("+samples=10",), r"no \+stream"),
                                   ((f"+stream={CASES / 'model_linear_stream.txt'}", "+samples=10",
                                     f"+words={CASES / 'model_words_short.txt'}"), "15 words, 16 expected"),
                                   ((f"+stream={CASES / 'model_linear_stream.txt'}", "+samples=10",
                                     f"+words={CASES / 'model_words_range.txt'}"), "model_words_range.txt:7: .* not a phase word"),
                                   ((f"+stream={CASES / 'model_linear_stream.txt'}", "+samples=10",
                                     f"+words={CASES / 'no_such_words.txt'}"), "cannot open the words file")):
            with self.subTest(message):
                with self.assertRaisesRegex(bench.BenchError, message):
                    self.run_testbench(*arguments)

    def test_bad_tables_stop_the_run(self):
        with self.assertRaisesRegex(bench.BenchError, "code 7 is missing"):
            bench.play_stream(self.image, CASES / "model_missing_code.txt", self.stream, self.folder.name, "play", 10)

    def test_bad_table_words_refused(self):
        for words in ([0] * 15, [0] * 15 + [128], [0] * 15 + [0.5]):
            with self.assertRaises(bench.BenchError):
                bench.play_stream(self.image, CASES / "model_linear.txt", self.stream, self.folder.name, "play", 10, words)
        with self.assertRaises(bench.BenchError):
            bench.play_stream(self.image, CASES / "model_linear.txt", self.stream, self.folder.name, "play", 30)


class StreamRecordTest(unittest.TestCase):
    CODES = [3, 15]
    PHASES = [10.0, -20.0]

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "record.txt"
        self.good = (CASES / "model_stream_record.txt").read_text()

    def tearDown(self):
        self.folder.cleanup()

    def test_good_record(self):
        record = bench.read_stream_record(CASES / "model_stream_record.txt", self.CODES, self.PHASES, 2)
        self.assertEqual(record.words, [-4 * entry for entry in range(16)])
        np.testing.assert_array_equal(record.amplitude, [[0.06, 0.06], [0.3, 0.3]])
        np.testing.assert_array_equal(record.phase, [[3, 3], [15, 15]])
        np.testing.assert_array_equal(record.word, [[-12, -12], [-60, -60]])

    def test_bad_records(self):
        for change, message in ((("word 7 -28\n", ""), "15 table words"),
                                (("word 7 -28", "word 6 -28"), "given twice"),
                                (("sample 1 1 3800.2500 15", "sample 1 1 3800.2500 14"), "reached the model as code 14"),
                                (("sample 1 0 3750.2500 15 -60", "sample 1 0 3750.2500 15 -56"), "phase word differs"),
                                (("3.000000000e-01 1.500000000e+01 -2.000000000e+01\nsample 1 1",
                                  "3.000000000e-01 1.500000000e+01 -2.100000000e+01\nsample 1 1"), "carrier phase"),
                                (("sample 1 1 3800.2500", "sample 1 0 3800.2500"), "out of order"),
                                (("sample 1 1 3800.2500", "sample 1 1 3700.2500"), "do not rise"),
                                (("6.000000000e-02 3.000000000e+00 1.000000000e+01\nsample 0 1",
                                  "6.0OO000000e-02 3.000000000e+00 1.000000000e+01\nsample 0 1"), "is not a number"),
                                (("sample 1 1 3800.2500 15 -60 3.000000000e-01 1.500000000e+01 -2.000000000e+01\n", ""),
                                 "3 samples for 2 codes of 2"),
                                (("sample 1 0", "word 0 0\nsample 1 0"), "neither a table word"),
                                (("word 3 -12", "word 3 -12 0"), "neither a table word")):
            with self.subTest(change[1]):
                self.assertIn(change[0], self.good)
                self.path.write_text(self.good.replace(change[0], change[1], 1))
                with self.assertRaisesRegex(bench.BenchError, message):
                    bench.read_stream_record(self.path, self.CODES, self.PHASES, 2)

    def test_missing_record(self):
        with self.assertRaisesRegex(bench.BenchError, "cannot be read"):
            bench.read_stream_record(CASES / "no_such_record.txt", self.CODES, self.PHASES, 2)


def cycle_record(waveform, start=0.0, stop=350e-9):
    """Per-cycle times (each carrier period's end) and an amplitude given as a function of time."""
    t_end = start + np.arange(1, int((stop - start) * bench.CARRIER_HZ) + 1) / bench.CARRIER_HZ
    return t_end, np.array([waveform(t) for t in t_end])


class SettlingTest(unittest.TestCase):
    LSB = 0.02
    STEP = 100e-9

    def pole(self, tau, low=0.05, high=0.35):
        return lambda t: low if t <= self.STEP else high + (low - high) * math.exp(-(t - self.STEP) / tau)

    def test_pole_in_both_directions(self):
        # 15 LSB through a pole reach half an LSB after tau ln(30)
        for low, high in ((0.05, 0.35), (0.35, 0.05)):
            with self.subTest(low=low):
                t, amplitude = cycle_record(self.pole(10e-9, low, high))
                settle, final, drift = bench.step_settling(t, amplitude, self.STEP, self.LSB)
                self.assertAlmostEqual(settle, 10e-9 * math.log(30), delta=1 / bench.CARRIER_HZ)
                self.assertAlmostEqual(final, high, delta=1e-9)
                self.assertLess(abs(drift), 1e-4)

    def test_slow_pole_needs_a_long_record(self):
        # The design review's tau of 40 ns takes 136 ns to half an LSB; 250 ns after the step its last
        # window still differs from the one 100 ns earlier, so the record is refused, not passed
        with self.assertRaisesRegex(bench.BenchError, "before the step settles"):
            bench.step_settling(*cycle_record(self.pole(40e-9)), self.STEP, self.LSB)
        settle, _, _ = bench.step_settling(*cycle_record(self.pole(40e-9), stop=700e-9), self.STEP, self.LSB)
        self.assertAlmostEqual(settle, 40e-9 * math.log(30), delta=1 / bench.CARRIER_HZ)

    def test_ramp(self):
        # 0.3 V at 10 mV/ns: within 10 mV of the end at 29 ns
        ramp = lambda t: 0.05 + min(max(t - self.STEP, 0) * 1e7, 0.3)
        settle, _, _ = bench.step_settling(*cycle_record(ramp), self.STEP, self.LSB)
        self.assertAlmostEqual(settle, 29e-9, delta=1 / bench.CARRIER_HZ)

    def test_late_excursion_counts(self):
        # A dip of 0.8 LSB from 60 to 70 ns after the step, after the pole has settled
        dip = lambda t: self.pole(5e-9)(t) - (0.8 * self.LSB if 160e-9 < t <= 170e-9 else 0)
        settle, _, _ = bench.step_settling(*cycle_record(dip), self.STEP, self.LSB)
        self.assertAlmostEqual(settle, 70e-9, delta=1 / bench.CARRIER_HZ)

    def test_slow_drift_refused(self):
        # A settled step that then creeps 0.3 LSB a 100 ns
        creep = lambda t: self.pole(5e-9)(t) + (0.3 * self.LSB * (t - self.STEP) / 100e-9 if t > self.STEP else 0)
        with self.assertRaisesRegex(bench.BenchError, "0.3 LSB"):
            bench.step_settling(*cycle_record(creep), self.STEP, self.LSB)

    def test_bad_input(self):
        t, amplitude = cycle_record(self.pole(10e-9))
        for arguments in ((t, amplitude, 300e-9, self.LSB), (t, amplitude, -1e-9, self.LSB), (t, amplitude, self.STEP, 0),
                          (t[:-1], amplitude, self.STEP, self.LSB), (t[::-1], amplitude, self.STEP, self.LSB),
                          (t, np.where(t > 200e-9, np.nan, amplitude), self.STEP, self.LSB)):
            with self.assertRaises(bench.BenchError):
                bench.step_settling(*arguments)

    def test_window_mean(self):
        t = np.arange(1, 11) * 1e-9
        self.assertAlmostEqual(bench.window_mean(t, np.arange(10.0), 10e-9, 3e-9), 8.0)
        with self.assertRaises(bench.BenchError):
            bench.window_mean(t, np.arange(10.0), 30e-9, 3e-9)


class CodeComparisonTest(unittest.TestCase):
    def test_errors_and_worst_in_both_orders(self):
        stage = 0.02 * np.arange(1, 17)
        for first, second in ((3, 10), (10, 3)):
            with self.subTest(first=first):
                model = stage.copy()
                model[first] *= 10 ** (0.3 / 20)
                model[second] *= 10 ** (-0.4 / 20)
                errors, worst, code = bench.code_errors_db(model, stage)
                self.assertAlmostEqual(errors[first], 0.3, places=9)
                self.assertAlmostEqual(errors[second], -0.4, places=9)
                self.assertAlmostEqual(worst, 0.4, places=9)
                self.assertEqual(code, second)
        errors, worst, _ = bench.code_errors_db(2 * stage, stage)
        self.assertAlmostEqual(worst, 20 * math.log10(2), places=9)

    def test_bad_amplitudes(self):
        stage = 0.02 * np.arange(1, 17)
        for model in (stage[:15], np.where(np.arange(16) == 4, 0.0, stage), np.where(np.arange(16) == 4, np.nan, stage)):
            with self.assertRaises(bench.BenchError):
                bench.code_errors_db(model, stage)

    def test_settled_check(self):
        levels = [bench.Level(0.02 * code, 0.0, 0.02 * code, 0.5, 0.4) for code in range(16)]
        bench.check_settled(levels, 0.02)
        levels[9] = bench.Level(0.18, 0.0, 0.18 - 0.15 * 0.02, 0.5, 0.4)
        with self.assertRaisesRegex(bench.BenchError, "code 9: .* 0.15 LSB"):
            bench.check_settled(levels, 0.02)

    def test_phase_difference(self):
        for first, second, expected in ((10, 5, 5), (5, 10, -5), (175, -175, -10), (-175, 175, 10), (180, 0, 180), (0, 180, 180)):
            self.assertAlmostEqual(bench.phase_difference(first, second), expected, places=12)


class DeckTest(unittest.TestCase):
    ENVIRONMENT = {"header": "/run/header.spice", "netlist": "/run/cells.spice"}

    def decks(self):
        return {"bias": bench.bias_deck(self.ENVIRONMENT),
                "chain": bench.chain_deck(self.ENVIRONMENT, ["0.650000", "0.700000"], 0.41),
                "codes": bench.codes_deck(self.ENVIRONMENT, [0, 7, 15], 16),
                "step": bench.step_deck(self.ENVIRONMENT)}

    def test_decks_fill_every_field_with_existing_includes(self):
        for name, deck in self.decks().items():
            with self.subTest(name):
                self.assertTrue(deck.startswith(f"* model_{name}: "), deck.splitlines()[0])
                self.assertNotIn("@", deck)
                includes = [line.split('"')[1] for line in deck.splitlines() if line.startswith(".include")]
                self.assertEqual(includes[:2], ["/run/header.spice", "/run/cells.spice"])
                for include in includes[2:]:
                    self.assertTrue(Path(include).is_file(), include)

    def test_fields(self):
        decks = self.decks()
        self.assertIn("vbias=0.410000", decks["chain"])
        self.assertIn("foreach vgate 0.650000 0.700000", decks["chain"])
        self.assertIn("foreach code 0 7 15", decks["codes"])
        self.assertIn("tran 10p 16n", decks["codes"])
        self.assertIn(f"t_step={bench.CARRIER_STEP_NS:g}n", decks["step"])
        self.assertIn(f"tran 10p {bench.CARRIER_END_NS:g}n", decks["step"])
        self.assertIn(f"t_up={bench.STEP_UP_NS:g}n t_down={bench.STEP_DOWN_NS:g}n", decks["bias"])
        self.assertIn(f"tran 0.25n {bench.STEP_END_NS:g}n", decks["bias"])

    def test_unfilled_field_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.fill("x @ROOT@ @VB@", ROOT="/a")

    def test_missing_deck_fails(self):
        with self.assertRaisesRegex(bench.BenchError, "model_nokit.sp: cannot be read"):
            bench.deck("nokit", self.ENVIRONMENT)


class CommandTest(unittest.TestCase):
    def test_outside_signoff_fails(self):
        saved = {name: os.environ.pop(name) for name in list(os.environ) if name.startswith("SIGNOFF_")}
        try:
            for bench_name in ("model", "codes"):
                with contextlib.redirect_stderr(io.StringIO()) as said:
                    self.assertEqual(bench.main([bench_name]), 1)
                self.assertIn("SIGNOFF_CORNER", said.getvalue())
        finally:
            os.environ.update(saved)

    def test_unknown_bench_fails(self):
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit) as stop:
            bench.main(["nokit"])
        self.assertNotEqual(stop.exception.code, 0)


if __name__ == "__main__":
    unittest.main()
