"""Known-answer tests of tools/model_bench.py and of the real-number model in Icarus."""

import math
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


class DeckTest(unittest.TestCase):
    ENVIRONMENT = {"header": "/run/header.spice", "netlist": "/run/cells.spice"}

    def test_decks_fill_every_field_with_existing_includes(self):
        decks = (bench.bias_deck(self.ENVIRONMENT),
                 bench.chain_deck(self.ENVIRONMENT, ["0.650000", "0.700000"], 0.41))
        for deck in decks:
            self.assertNotIn("@", deck)
            for line in deck.splitlines():
                if line.startswith(".include") and "/run/" not in line:
                    self.assertTrue(Path(line.split('"')[1]).is_file(), line)
        self.assertIn("vbias=0.410000", decks[1])
        self.assertIn("foreach vgate 0.650000 0.700000", decks[1])

    def test_unfilled_field_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.fill("x @ROOT@ @VB@", ROOT="/a")


if __name__ == "__main__":
    unittest.main()
