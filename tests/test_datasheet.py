"""Known-answer tests of tools/datasheet.py."""

import contextlib
import io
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

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

FREQ = datasheet.FREQ
CONFIG = "tests/cases/datasheet_config.toml"
EXTRACTED_CELLS = "* The cells of bench pout\n* env_dac, extracted by the project\n* env_dac\n" \
                  "* fb_pair, extracted by the project\n* fb_pair\n* preamp\n"


def carrier_time(periods, points=200):
    return np.arange(int(periods * points) + 1) / (points * FREQ)


def write_table(path, names, *columns):
    np.savetxt(path, np.column_stack(columns), fmt="% .12e", header=" ".join(names), comments="")


def quiet(function, *args):
    with contextlib.redirect_stderr(io.StringIO()) as err:
        status = function(*args)
    return status, err.getvalue()


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="datasheet_"))

    def tearDown(self):
        shutil.rmtree(self.folder)


class WalkEnvelope(Folder):
    def test_amplitude_per_cycle_doubles_with_the_sine(self):
        t = carrier_time(40)
        amplitude = np.where(t < 20 / FREQ, 0.1, 0.2)
        path = self.folder / "walk.txt"
        write_table(path, ["time", "v(rfout)"], t, amplitude * np.sin(2 * np.pi * FREQ * t))

        t_end, millivolts = datasheet.walk_envelope(path)
        self.assertEqual(t_end.size, 40)
        self.assertAlmostEqual(t_end[0], 1e9 / FREQ, places=6)
        np.testing.assert_allclose(millivolts[:20], 100.0, atol=0.05)
        np.testing.assert_allclose(millivolts[20:], 200.0, atol=0.05)

    def test_garbled_record_fails(self):
        with self.assertRaisesRegex(DatasheetError, r"garbled.txt:\d+: .* is not a number"):
            datasheet.walk_envelope(CASES / "garbled.txt")

    def test_extra_column_fails(self):
        t = carrier_time(4)
        path = self.folder / "walk.txt"
        write_table(path, ["time", "v(rfout)", "i(vdd)"], t, np.sin(2 * np.pi * FREQ * t), t)
        with self.assertRaisesRegex(DatasheetError, "expected 2 columns"):
            datasheet.walk_envelope(path)


class Efficiency(unittest.TestCase):
    def test_known_case(self):
        # 0.5 V peak into 50 ohm is 2.5 mW; 1.2 V at a mean 2.5 mA drawn is 3 mW
        t = carrier_time(12)
        phase = 2 * np.pi * FREQ * t
        voltage = 0.5 * np.cos(phase)
        current = -2.5e-3 * (1 + 0.8 * np.sin(2 * phase))
        self.assertAlmostEqual(datasheet.efficiency_pct(t, voltage, current, 1.2), 250 / 3, delta=0.05)

    def test_current_into_the_supply_fails(self):
        t = carrier_time(12)
        voltage = 0.5 * np.cos(2 * np.pi * FREQ * t)
        with self.assertRaisesRegex(Exception, "delivers no power"):
            datasheet.efficiency_pct(t, voltage, np.full(t.size, 2.5e-3), 1.2)


class CodeSweep(Folder):
    def write_codes(self, supply=True, words=True):
        # The stage's own phase falls 1 deg a code below code 15, and the carrier leads by 0.75 deg a code
        t = carrier_time(20)
        for code in range(16):
            amplitude = 0.02 * (code + 1)
            applied = 0.75 * (15 - code) if words else 0.0
            phase = math.radians(-112.0 + code + applied)
            write_table(self.folder / f"code_{code}.txt", ["time", "v(rfout)", "v(pd)"], t,
                        amplitude * np.cos(2 * np.pi * FREQ * t + phase), np.full(t.size, applied))
            if supply:
                write_table(self.folder / f"supply_{code}.txt", ["time", "i(vdd)"], t, np.full(t.size, -1e-3))

    def test_amplitude_phase_and_efficiency(self):
        self.write_codes()
        amplitude, phase, applied, efficiency = datasheet.code_sweep(self.folder, 1.2)
        np.testing.assert_allclose(amplitude, 20.0 * np.arange(1, 17), rtol=1e-3)

        # At rfout code 0 lags code 15 by 15 - 11.25 deg; the stage's own AM-PM is the full 15 deg
        self.assertAlmostEqual(datasheet.relative_phase(phase)[0], -3.75, places=2)
        self.assertAlmostEqual(datasheet.relative_phase(phase - applied)[0], -15.0, places=2)
        self.assertAlmostEqual(applied[0], 11.25)
        self.assertAlmostEqual(datasheet.relative_phase(phase)[15], 0.0, places=9)

        # Code 15: 0.32 V peak gives 1.024 mW against 1.2 mW
        self.assertAlmostEqual(efficiency[15], 100 * 0.32 ** 2 / 100 / 1.2e-3, delta=0.05)

    def test_without_supply_records(self):
        self.write_codes(supply=False)
        _, _, _, efficiency = datasheet.code_sweep(self.folder, 1.2)
        self.assertIsNone(efficiency)

    def test_record_without_applied_phase_fails(self):
        self.write_codes()
        t = carrier_time(20)
        write_table(self.folder / "code_3.txt", ["time", "v(rfout)"], t, np.cos(2 * np.pi * FREQ * t))
        with self.assertRaisesRegex(DatasheetError, "code_3.txt: expected 3 columns"):
            datasheet.code_sweep(self.folder, 1.2)

    def test_moving_applied_phase_fails(self):
        self.write_codes()
        t = carrier_time(20)
        write_table(self.folder / "code_5.txt", ["time", "v(rfout)", "v(pd)"], t, np.cos(2 * np.pi * FREQ * t),
                    np.linspace(0, 1, t.size))
        with self.assertRaisesRegex(DatasheetError, "code_5.txt: the applied carrier phase moves"):
            datasheet.code_sweep(self.folder, 1.2)

    def test_spread_without_predistortion(self):
        self.write_codes()
        (self.folder / "spec" / "codes").mkdir(parents=True)
        shutil.copytree(self.folder, self.folder / "spec" / "codes" / "tt",
                        ignore=shutil.ignore_patterns("spec"))
        corners = {"tt": {"vdd": 1.2}, "ss_hot": {"vdd": 1.08}}
        found = datasheet.ampm_nopd_all(self.folder, corners)
        self.assertEqual(list(found), ["tt"])
        self.assertAlmostEqual(found["tt"], 15.0, places=2)

    def test_one_supply_record_missing_fails(self):
        self.write_codes()
        (self.folder / "supply_9.txt").unlink()
        with self.assertRaisesRegex(DatasheetError, "supply_9.txt"):
            datasheet.code_sweep(self.folder, 1.2)

    def test_missing_code_fails(self):
        self.write_codes()
        (self.folder / "code_4.txt").unlink()
        with self.assertRaisesRegex(DatasheetError, "code_4.txt: no such file"):
            datasheet.code_sweep(self.folder, 1.2)


class LoopMargins(Folder):
    def write_loops(self, gain):
        # One pole: |T| = 1 at sqrt(gain^2 - 1) times the pole, where the margin is 180 - atan of that
        freq = np.logspace(2, 9, 400)
        loop = gain / (1 + 1j * freq / 1e6)
        for code in range(16):
            write_table(self.folder / f"ls_{code}.txt", ["frequency", "loopgain", "loopgain"],
                        freq, loop.real, loop.imag)

    def test_one_pole_margin(self):
        self.write_loops(2.0)
        np.testing.assert_allclose(datasheet.loop_margins(self.folder), 120.0, atol=0.2)

    def test_inverted_loop_fails(self):
        self.write_loops(-2.0)
        with self.assertRaisesRegex(DatasheetError, "ls_0.txt: .*negative real part"):
            datasheet.loop_margins(self.folder)


class RelativePhase(unittest.TestCase):
    def test_wraps_across_180(self):
        phases = np.full(16, -170.0)
        phases[0] = 170.0
        relative = datasheet.relative_phase(phases)
        self.assertAlmostEqual(relative[0], -20.0)

    def test_sign(self):
        phases = np.zeros(16)
        phases[3] = 5.0
        self.assertAlmostEqual(datasheet.relative_phase(phases)[3], 5.0)


class Worst(unittest.TestCase):
    MIN_ROW = {"name": "pout", "min": -2}
    MAX_ROW = {"name": "stress", "max": 1.65}
    ENTRIES = [("tt", 1.1), ("ss_hot", -0.75), ("ff_cold", 2.4)]

    def test_min_row_in_both_orders(self):
        self.assertEqual(datasheet.worst(self.ENTRIES, self.MIN_ROW), (-0.75, ["ss_hot"]))
        self.assertEqual(datasheet.worst(self.ENTRIES[::-1], self.MIN_ROW), (-0.75, ["ss_hot"]))

    def test_max_row_in_both_orders(self):
        self.assertEqual(datasheet.worst(self.ENTRIES, self.MAX_ROW), (2.4, ["ff_cold"]))
        self.assertEqual(datasheet.worst(self.ENTRIES[::-1], self.MAX_ROW), (2.4, ["ff_cold"]))

    def test_ties_name_every_place(self):
        entries = [("tt", 15.0), ("ss_hot", 15.0), ("ff_cold", 15.0)]
        value, places = datasheet.worst(entries, {"name": "function", "min": 15})
        self.assertEqual((value, places), (15.0, ["tt", "ss_hot", "ff_cold"]))
        self.assertEqual(datasheet.where_text(places, 3), "all")

    def test_row_without_limit_fails(self):
        with self.assertRaises(DatasheetError):
            datasheet.worst(self.ENTRIES, {"name": "odd"})


class Format(unittest.TestCase):
    def test_three_digits(self):
        self.assertEqual(datasheet.format_figure(1.0973, "dBm"), "1.10 dBm")
        self.assertEqual(datasheet.format_figure(-0.749361, "dBm"), "-0.749 dBm")
        self.assertEqual(datasheet.format_figure(25.4657, "%"), "25.5%")
        self.assertEqual(datasheet.format_figure(0.0895072, "us"), "0.0895 us")
        self.assertEqual(datasheet.format_figure(163.25, "deg"), "163 deg")
        self.assertEqual(datasheet.format_figure(15.0), "15")


class Tables(unittest.TestCase):
    def test_reads_the_case(self):
        tables = datasheet.read_tables(CASES / "model_tables.txt")
        self.assertEqual(tables["pole_ns"], 15.0)
        self.assertEqual(tables["slew_v_per_us"], 24.5)
        self.assertEqual(len(tables["vg"]), 16)
        self.assertAlmostEqual(tables["vg"][15], 0.842)
        self.assertEqual(len(tables["points"]), 13)
        self.assertEqual(tables["points"][-1], (0.9, 0.36, -92.8))

    def test_missing_code_fails(self):
        with self.assertRaisesRegex(DatasheetError, "code 7 is missing"):
            datasheet.read_tables(CASES / "model_tables_missing_code.txt")

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(DatasheetError, r"model_tables_garbled.txt:7: code takes 2 values"):
            datasheet.read_tables(CASES / "model_tables_garbled.txt")

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(DatasheetError, "cannot be read"):
            datasheet.read_tables(CASES / "no_tables_here.txt")


class Results(Folder):
    def make_run(self, values="datasheet_values.csv"):
        spec = self.folder / "spec"
        spec.mkdir()
        shutil.copy(CASES / values, spec / "values.csv")
        for corner in ("tt", "ss_hot", "ff_cold"):
            (spec / "pout" / corner).mkdir(parents=True)
            (spec / "pout" / corner / "cells.spice").write_text(EXTRACTED_CELLS)
        for sample in (1, 2):
            (spec / "codes" / f"tt_sample_{sample}").mkdir(parents=True)
            (spec / "codes" / f"tt_sample_{sample}" / "cells.spice").write_text(EXTRACTED_CELLS)
        (spec / "codes" / "tt").mkdir()
        (spec / "codes" / "tt" / "post.log").write_text("lsb_mv = 20.6424\ninl_lsb = 0.188851\n")

    def rows(self):
        config = datasheet.load_config(CONFIG, ROOT)
        return {row[0]: row[1:] for row in datasheet.results_rows(self.folder, config)}

    def test_table(self):
        self.make_run()
        rows = self.rows()
        self.assertEqual(rows["pout"], (">= -2 dBm", "1.10 dBm", "-0.749 dBm", "ss_hot", "extracted"))
        self.assertEqual(rows["stress (project)"], ("<= 1.65 V", "1.09 V", "1.48 V", "ff_cold", "extracted"))
        self.assertEqual(rows["inl"], ("<= 0.75 LSB", "0.189 LSB (no mismatch)", "0.354 LSB",
                                       "tt, mismatch sample 2 (2 of 4 measured)", "extracted"))

    def test_rows_not_measured(self):
        self.make_run()
        rows = self.rows()
        self.assertEqual(rows["model_match"][1:], ("not measured", "not measured", "not measured", "model"))
        self.assertEqual(rows["logic_bench"][1:], ("not measured", "not measured", "not measured", "RTL"))

    def test_schematic_view(self):
        self.make_run()
        for corner in ("tt", "ss_hot", "ff_cold"):
            (self.folder / "spec" / "pout" / corner / "cells.spice").write_text("* env_dac\n* fb_pair\n")
        self.assertEqual(self.rows()["pout"][-1], "schematic")

    def test_missing_cells_fails(self):
        self.make_run()
        (self.folder / "spec" / "pout" / "ss_hot" / "cells.spice").unlink()
        with self.assertRaisesRegex(DatasheetError, "cells.spice: no such file"):
            self.rows()

    def test_missing_values_fails(self):
        self.make_run()
        (self.folder / "spec" / "values.csv").unlink()
        with self.assertRaisesRegex(DatasheetError, "values.csv: no such file"):
            self.rows()

    def test_garbled_values_fails(self):
        self.make_run("datasheet_values_garbled.csv")
        with self.assertRaisesRegex(DatasheetError, r"values.csv:3: 4 fields"):
            self.rows()

    def test_missing_run_folder_fails(self):
        doc = self.folder / "datasheet.md"
        doc.write_text("".join(f"<!-- generated: {name} -->\n<!-- end generated: {name} -->\n"
                               for name in datasheet.BLOCKS))
        status, err = quiet(datasheet.main, [str(self.folder / "nothing"), "--commit", "abc1234",
                                             "--doc", str(doc)])
        self.assertEqual(status, 1)
        self.assertIn("no such run folder", err)


class CornerTables(Folder):
    def make_run(self):
        spec = self.folder / "spec"
        spec.mkdir()
        shutil.copy(CASES / "datasheet_values.csv", spec / "values.csv")
        for corner, (h2, low, high) in {"tt": (-18.8, 0.9, 1.2), "ss_hot": (-14.2, 0.8, 1.3)}.items():
            folder = spec / "pout" / corner
            folder.mkdir(parents=True)
            figures = {"h2_dbc": h2, "vdb_max_v": high + 0.5}
            for _, prefix in datasheet.STRESS_DEVICES:
                figures.update({f"vgs{prefix}_max_v": low, f"vgd{prefix}_max_v": high,
                                f"vds{prefix}_max_v": 1.0})
            (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
        return datasheet.load_config(CONFIG, ROOT)

    def test_figures_rows_and_corners_not_run(self):
        config = self.make_run()
        columns = [("H2", ("figure", "pout", "h2_dbc")), ("pout", ("row", "pout"))]
        lines = datasheet.corner_values(self.folder, config, columns)
        self.assertEqual(lines[0], "| corner | H2 | pout |")
        self.assertEqual(lines[2], "| tt | -18.8 | 1.10 |")
        self.assertEqual(lines[3], "| ss_hot | -14.2 | -0.749 |")
        self.assertEqual(lines[4], "| ff_cold | not measured | 2.40 |")

    def test_figure_missing_from_a_run_fails(self):
        config = self.make_run()
        with self.assertRaisesRegex(DatasheetError, "printed no h3_dbc"):
            datasheet.corner_values(self.folder, config, [("H3", ("figure", "pout", "h3_dbc"))])

    def test_unknown_row_fails(self):
        config = self.make_run()
        with self.assertRaisesRegex(DatasheetError, "row ampm_pd is not in the configuration"):
            datasheet.corner_values(self.folder, config, [("pd", ("row", "ampm_pd"))])

    def test_records_column(self):
        config = self.make_run()
        lines = datasheet.corner_values(self.folder, config, [("own", ("records", "own"))],
                                        {"own": {"tt": 17.23}})
        self.assertEqual(lines[2:], ["| tt | 17.2 |", "| ss_hot | not measured |", "| ff_cold | not measured |"])

    def test_stress_peaks_in_both_orders(self):
        config = self.make_run()
        lines = datasheet.stress_lines(self.folder, config)
        self.assertEqual(lines[2], "| preamplifier NMOS | 0.900 V (tt) | 1.300 V (ss_hot) | 1.000 V (tt) |")
        self.assertEqual(lines[-1], "V_DB of M_O2 peaks at 1.800 V at ss_hot on ideal rails.")
        # the same with the corners' figures swapped
        spec = self.folder / "spec" / "pout"
        (spec / "tt" / "post.log").rename(spec / "swap.log")
        (spec / "ss_hot" / "post.log").rename(spec / "tt" / "post.log")
        (spec / "swap.log").rename(spec / "ss_hot" / "post.log")
        lines = datasheet.stress_lines(self.folder, config)
        self.assertEqual(lines[2], "| preamplifier NMOS | 0.900 V (ss_hot) | 1.300 V (tt) | 1.000 V (tt) |")

    def test_stress_figure_missing_fails(self):
        config = self.make_run()
        log = self.folder / "spec" / "pout" / "tt" / "post.log"
        log.write_text(log.read_text().replace("vgd1_max_v", "other"))
        with self.assertRaisesRegex(DatasheetError, "printed no vgd1_max_v"):
            datasheet.stress_lines(self.folder, config)


class ProjectPath(unittest.TestCase):
    def test_machine_path_dropped(self):
        self.assertEqual(datasheet.project_path("/tmp/ci4/build/signoff/polar_pa"), "build/signoff/polar_pa")
        self.assertEqual(datasheet.project_path("/a/build/x/build/signoff/polar_pa"), "build/signoff/polar_pa")


class Markers(unittest.TestCase):
    def test_block_is_replaced(self):
        text = "intro\n<!-- generated: results -->\nold\n<!-- end generated: results -->\nrest\n"
        self.assertEqual(datasheet.replace_block(text, "results", ["new"], "doc"),
                         "intro\n<!-- generated: results -->\nnew\n<!-- end generated: results -->\nrest\n")

    def test_missing_marker_fails(self):
        with self.assertRaisesRegex(DatasheetError, "needs one"):
            datasheet.replace_block("intro\n<!-- generated: results -->\n", "results", [], "doc")


class WalkEnvelopeTest(unittest.TestCase):
    def test_repeated_event_points(self):
        # One time point solved twice at an event, as d_cosim writes it; the envelope keeps the last
        freq = datasheet.FREQ
        t = np.linspace(0, 20 / freq, 2001)
        v = 0.3 * np.sin(2 * np.pi * freq * t)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "walk.txt"
            rows = ["time v(rfout)"] + [f"{a:.12e} {b:.12e}" for a, b in zip(t, v)]
            rows.insert(501, f"{t[500]:.12e} {v[500] + 1.0:.12e}")
            path.write_text("\n".join(rows) + "\n")
            t_end, amplitude = datasheet.walk_envelope(path)
        np.testing.assert_allclose(amplitude, 300, rtol=0.01)


if __name__ == "__main__":
    unittest.main()
