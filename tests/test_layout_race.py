"""Two layout runs started together, as two fault builds are."""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_FILE = "via_stack_code_pre.py"


class LayoutRace(unittest.TestCase):
    def test_two_runs_of_one_leaf(self):
        with tempfile.TemporaryDirectory() as folder:
            shared = Path(folder, "tmp")
            shared.mkdir()
            # A folder where the kit writes its fixed file: a run that still writes there fails at
            # once instead of only when the two imports happen to overlap.
            (shared / KIT_FILE).mkdir()
            env = dict(os.environ, TMPDIR=str(shared))
            runs = [subprocess.Popen([sys.executable, str(ROOT / "layout" / "core.py"), "fb_pair",
                                      "--out", str(Path(folder, name))], env=env, cwd=ROOT,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
                    for name in ("first", "second")]
            logs = [run.communicate(timeout=300)[0] for run in runs]
            for run, log in zip(runs, logs):
                self.assertEqual(run.returncode, 0, log)
            for name in ("first", "second"):
                self.assertTrue(Path(folder, name, "fb_pair.gds").is_file(), name)
            self.assertEqual(sorted(path.name for path in shared.iterdir()), [KIT_FILE])


if __name__ == "__main__":
    unittest.main()
