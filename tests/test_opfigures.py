import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import opfigures  # noqa: E402

RESET = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
RELEASE = "released operating point: RST_N at 1.2 V, 109 nodesets, 986 capacitor series resistors raised\n"
FIGURES = "op_dev_mv = 7.59\ngain_db = 3.9577e+01\nzin_min_gohm = 2.2317e-01\n"


# HELPERS

def run(log, figures, *args):
    with tempfile.TemporaryDirectory() as folder:
        if log is not None:
            Path(folder, "run.log").write_text(log)
        if figures is not None:
            Path(folder, "figures.txt").write_text(figures)
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = opfigures.main([folder, *args])
    return status, out.getvalue(), err.getvalue()


def printed(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines()}


# RELEASED OPERATING POINT

class ReleasedLog(unittest.TestCase):
    def test_clean_release_prints_every_figure(self):
        status, out, _ = run(RESET + RELEASE, FIGURES)
        self.assertEqual(status, 0)
        self.assertEqual(printed(out), {"op_dev_mv": 7.59, "gain_db": 39.577, "zin_min_gohm": 0.22317})

    def test_fallback_in_reset_is_allowed(self):
        log = "Warning: Dynamic gmin stepping failed\nNote: Transient op started\n" + RELEASE
        self.assertEqual(run(log, FIGURES)[0], 0)

    def test_transient_fallback_after_release_fails(self):
        for line in ("Note: Transient op started", "Warning: source stepping failed", "Warning: singular matrix:  check node x"):
            with self.subTest(line=line):
                status, out, err = run(RESET + RELEASE + line + "\n", FIGURES)
                self.assertEqual(status, 1)
                self.assertEqual(out, "")
                self.assertIn("did not converge", err)

    def test_completed_gmin_stepping_after_release_passes(self):
        log = RESET + RELEASE + "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n"
        status, out, _ = run(log, FIGURES)
        self.assertEqual(status, 0)
        self.assertEqual(printed(out)["gain_db"], 39.577)

    def test_missing_release_fails(self):
        status, out, err = run(RESET, FIGURES)
        self.assertEqual((status, out), (1, ""))
        self.assertIn("no released operating point", err)

    def test_missing_log_fails(self):
        self.assertEqual(run(None, FIGURES)[:2], (1, ""))


# FIGURES

class Figures(unittest.TestCase):
    def test_missing_figures_fail(self):
        self.assertEqual(run(RELEASE, None)[:2], (1, ""))

    def test_empty_figures_fail(self):
        self.assertEqual(run(RELEASE, "\n")[:2], (1, ""))

    def test_garbled_line_fails(self):
        for text in ("op_dev_mv = 7.59\ngain_db 39.5\n", "op_dev_mv = 7.59\ngain_db = abc\n",
                     "op_dev_mv = 7.59\ngain_db = nan\n", "op_dev_mv = 7.59\nop_dev_mv = 7.60\n"):
            with self.subTest(text=text):
                self.assertEqual(run(RELEASE, text)[:2], (1, ""))

    def test_operating_point_off_by_more_than_10_mv_fails(self):
        status, out, err = run(RELEASE, "op_dev_mv = 10.5\ngain_db = 40\n")
        self.assertEqual((status, out), (1, ""))
        self.assertIn("10.5 mV", err)

    def test_operating_point_at_the_limit_passes(self):
        self.assertEqual(run(RELEASE, "op_dev_mv = 10\ngain_db = 40\n")[0], 0)

    def test_missing_operating_point_figure_fails(self):
        self.assertEqual(run(RELEASE, "gain_db = 40\n")[:2], (1, ""))

    def test_no_folder_fails(self):
        environment = dict(os.environ)
        os.environ.pop("SIGNOFF_DIR", None)
        try:
            with redirect_stderr(io.StringIO()):
                self.assertEqual(opfigures.main([]), 2)
        finally:
            os.environ.clear()
            os.environ.update(environment)


# YIELD FLAG

class Yield(unittest.TestCase):
    def flag(self, zin, gain):
        status, out, _ = run(RELEASE, f"op_dev_mv = 1\nzin_min_gohm = {zin}\ngain_db = {gain}\n", "--yield")
        self.assertEqual(status, 0)
        return printed(out)["ok"]

    def test_sample_inside_both_limits(self):
        self.assertEqual(self.flag(1.6, 40.0), 1.0)
        self.assertEqual(self.flag(1.5, 38.5), 1.0)
        self.assertEqual(self.flag(1.5, 41.5), 1.0)

    def test_low_impedance_fails_the_sample(self):
        self.assertEqual(self.flag(1.49, 40.0), 0.0)

    def test_gain_outside_either_side_fails_the_sample(self):
        self.assertEqual(self.flag(2.0, 38.4), 0.0)
        self.assertEqual(self.flag(2.0, 41.6), 0.0)

    def test_yield_without_its_figures_fails(self):
        status, out, _ = run(RELEASE, "op_dev_mv = 1\ngain_db = 40\n", "--yield")
        self.assertEqual((status, out), (1, ""))

    def test_no_yield_flag_unless_asked(self):
        _, out, _ = run(RELEASE, "op_dev_mv = 1\nzin_min_gohm = 2\ngain_db = 40\n")
        self.assertNotIn("ok", printed(out))


if __name__ == "__main__":
    unittest.main()
