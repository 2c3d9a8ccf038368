import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import phase_table  # noqa: E402
from phase_table import TableError  # noqa: E402


def ramp(step_deg, base=-100.0):
    """Phases that fall by step_deg a code below code 15."""
    return [base - step_deg * (15 - code) for code in range(16)]


class Words(unittest.TestCase):
    def test_known_lag(self):
        # 0.75 deg a code below code 15 is 3 LSB a code
        self.assertEqual(phase_table.words_of(ramp(0.75)), [3 * (15 - code) for code in range(16)])

    def test_lead_gives_negative_words(self):
        self.assertEqual(phase_table.words_of(ramp(-0.5)), [-2 * (15 - code) for code in range(16)])

    def test_rounding_to_nearest(self):
        phases = [-100.0] * 16
        phases[0] = -100.3
        phases[1] = -100.1
        phases[2] = -99.7
        words = phase_table.words_of(phases)
        self.assertEqual(words[:3], [1, 0, -1])

    def test_wrap_at_180(self):
        phases = [179.0] * 16
        phases[15] = -179.0
        self.assertEqual(phase_table.words_of(phases)[0], 8)

    def test_reference_is_code_15(self):
        phases = [-110.0] * 16
        phases[15] = -100.0
        self.assertEqual(phase_table.words_of(phases), [40] * 15 + [0])

    def test_out_of_range_fails(self):
        with self.assertRaisesRegex(TableError, "code 0 needs 33.00 deg"):
            phase_table.words_of([-133.0] + [-100.0] * 15)
        with self.assertRaisesRegex(TableError, "code 1 needs -32.25 deg"):
            phase_table.words_of([-100.0, -67.75] + [-100.0] * 14)

    def test_wrong_count_fails(self):
        with self.assertRaises(TableError):
            phase_table.words_of([-100.0] * 15)


class RunLog(unittest.TestCase):
    def test_reads_own_phases(self):
        phases = phase_table.stage_phases(CASES / "phase_table_post.log")
        self.assertAlmostEqual(phases[0], -111.25)
        self.assertAlmostEqual(phases[15], -100.0)
        self.assertEqual(phase_table.words_of(phases), [3 * (15 - code) for code in range(16)])

    def test_missing_code_fails(self):
        with self.assertRaisesRegex(TableError, "no phase_nopd_deg_7"):
            phase_table.stage_phases(CASES / "phase_table_missing.log")

    def test_garbled_fails(self):
        with self.assertRaisesRegex(TableError, "is not a number"):
            phase_table.stage_phases(CASES / "phase_table_garbled.log")

    def test_missing_run_fails(self):
        with self.assertRaisesRegex(TableError, "no such file"):
            phase_table.post_log(CASES / "no_such_run", "tt")

    def test_without_applied_phase_fails(self):
        # a codes run made without --applied-phase prints no stage phase
        with self.assertRaisesRegex(TableError, "applied-phase"):
            phase_table.stage_phases(CASES / "empty.txt")


class WrittenFiles(unittest.TestCase):
    def test_committed_rtl_and_include_agree(self):
        rtl = phase_table.read_rtl_words(ROOT / "rtl" / "env_if.sv")
        spice = phase_table.read_spice_words(ROOT / "benches" / "phase_words.inc")
        self.assertEqual(rtl, spice)

    def test_round_trip(self):
        words = [70, -45, 33, -128, 127, 0, 1, -1, 9, 7, 6, 4, 3, 2, 1, 0]
        with tempfile.TemporaryDirectory() as folder:
            rtl = Path(folder) / "env_if.sv"
            text = (ROOT / "rtl" / "env_if.sv").read_text()
            rtl.write_text(phase_table.replace_block(text, phase_table.rtl_block(words, "test"), rtl))
            spice = Path(folder) / "words.inc"
            spice.write_text(phase_table.spice_include(words, "test"))
            self.assertEqual(phase_table.read_rtl_words(rtl), words)
            self.assertEqual(phase_table.read_spice_words(spice), words)
            # the rest of the RTL is untouched
            self.assertEqual(rtl.read_text().split(phase_table.END)[1], text.split(phase_table.END)[1])

    def test_missing_marker_fails(self):
        with self.assertRaisesRegex(TableError, "marker"):
            phase_table.replace_block("module m; endmodule\n", "x", "m.sv")

    def test_generated_rtl_compiles(self):
        words = [-128, 127] + [5] * 14
        with tempfile.TemporaryDirectory() as folder:
            rtl = Path(folder) / "env_if.sv"
            text = (ROOT / "rtl" / "env_if.sv").read_text()
            rtl.write_text(phase_table.replace_block(text, phase_table.rtl_block(words, "test"), rtl))
            done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(Path(folder) / "e.vvp"), str(rtl)],
                                  capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertEqual(done.stderr.strip(), "")


class CommandLine(unittest.TestCase):
    def run_tool(self, *args):
        return subprocess.run([sys.executable, str(ROOT / "tools" / "phase_table.py"), *args],
                              capture_output=True, text=True)

    def test_writes_both_files(self):
        with tempfile.TemporaryDirectory() as folder:
            rtl = Path(folder) / "env_if.sv"
            rtl.write_text((ROOT / "rtl" / "env_if.sv").read_text())
            spice = Path(folder) / "words.inc"
            done = self.run_tool(str(CASES / "phase_table_post.log"), "--commit", "abc1234",
                                 "--rtl", str(rtl), "--spice", str(spice))
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn("commit abc1234", spice.read_text())
            self.assertEqual(phase_table.read_spice_words(spice), [3 * (15 - code) for code in range(16)])
            self.assertEqual(phase_table.read_rtl_words(rtl), [3 * (15 - code) for code in range(16)])

    def test_bad_input_fails_and_writes_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            spice = Path(folder) / "words.inc"
            done = self.run_tool(str(CASES / "phase_table_garbled.log"), "--commit", "abc1234",
                                 "--rtl", str(Path(folder) / "env_if.sv"), "--spice", str(spice))
            self.assertEqual(done.returncode, 1)
            self.assertIn("is not a number", done.stderr)
            self.assertFalse(spice.exists())

    def test_bad_commit_fails(self):
        done = self.run_tool(str(CASES / "phase_table_post.log"), "--commit", "latest")
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
