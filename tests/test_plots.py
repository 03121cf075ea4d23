import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import plots  # noqa: E402

TITLE = "* run at tt, 1.2 V, 27 C\n.param bst_on = 1\n.param vdd=1.2\n"
POST = "op_dev_mv = 2.26\ngain_db = 39.44\nf_upper_khz = 11.06\nf_lower_hz = 0.0696\n"
CURVES = (" frequency       gain            z_p             z_n            \n"
          " 1.00000000e+00  2.00000000e+01  5.00000000e+09  5.10000000e+09 \n"
          " 1.00000000e+01  3.90000000e+01  4.50000000e+09  4.60000000e+09 \n"
          " 1.00000000e+02  3.94000000e+01  4.00000000e+09  4.10000000e+09 \n")
REFUSED = "opfigures: spec/mc/x/run.log: the released operating point did not converge (Note: Transient op started)\n"


# HELPERS

def write_run(out, name="tt", post=POST, curves=CURVES, deck=TITLE):
    folder = Path(out, "spec", "ac", name)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    if post is not None:
        (folder / "post.log").write_text(post)
    if curves is not None:
        (folder / "ac_diff.txt").write_text(curves)
    return folder


def write_sample(run, corner, sample, post):
    folder = Path(run, "spec", "mc", f"{corner}_temp_0_vdd_1.08_sample_{sample}")
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("No. of Data Rows : 1\n")
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def write_mc(run, samples=30):
    """tt: two samples with values, one refused, the rest no post log. slow: none. fast: all."""
    for sample in range(1, samples + 1):
        write_sample(run, "tt", sample, POST + "zin_min_gohm = 3.1\nok = 1\n" if sample <= 2 else REFUSED if sample == 3 else None)
        write_sample(run, "slow", sample, None)
        write_sample(run, "fast", sample, POST + f"zin_min_gohm = {2 + sample / 30:.4g}\nok = 1\n")


def quiet(function, *args):
    with redirect_stdout(io.StringIO()), redirect_stderr(io.StringIO()) as err:
        status = function(*args)
    return status, err.getvalue()


# AC RUN

class AcRun(unittest.TestCase):
    def test_known_curves_and_figures(self):
        with tempfile.TemporaryDirectory() as out:
            write_run(out)
            ac = plots.read_ac(out)
        self.assertEqual(ac["title"], "tt, 1.2 V, 27 C")
        self.assertEqual(list(ac["curves"]["frequency"]), [1.0, 10.0, 100.0])
        self.assertEqual(list(ac["curves"]["z_n"]), [5.1e9, 4.6e9, 4.1e9])
        self.assertAlmostEqual(ac["figures"]["f_upper_khz"], 11.06)

    def test_missing_curves_fail(self):
        with tempfile.TemporaryDirectory() as out:
            write_run(out, curves=None)
            with self.assertRaises(FileNotFoundError):
                plots.read_ac(out)

    def test_missing_run_folder_fails(self):
        with tempfile.TemporaryDirectory() as out:
            with self.assertRaises(FileNotFoundError):
                plots.read_ac(out)

    def test_garbled_row_fails(self):
        for row in (" 1.0e+03  3.9e+01  nan  4.0e+09\n", " 1.0e+03  3.9e+01  4.0e+09\n", " 1.0e+03  3.9e+01  4.0e+0x  4.0e+09\n"):
            with self.subTest(row=row), tempfile.TemporaryDirectory() as out:
                write_run(out, curves=CURVES + row)
                with self.assertRaises(ValueError):
                    plots.read_ac(out)

    def test_other_columns_fail(self):
        with tempfile.TemporaryDirectory() as out:
            write_run(out, curves=CURVES.replace("z_n", "g_n", 1))
            with self.assertRaises(ValueError):
                plots.read_ac(out)

    def test_falling_frequency_fails(self):
        with tempfile.TemporaryDirectory() as out:
            write_run(out, curves=CURVES + " 5.0e+01  3.9e+01  4.0e+09  4.0e+09\n")
            with self.assertRaises(ValueError):
                plots.read_ac(out)

    def test_refused_operating_point_fails(self):
        for post in (REFUSED, "", None):
            with self.subTest(post=post), tempfile.TemporaryDirectory() as out:
                write_run(out, post=post)
                with self.assertRaises((OSError, ValueError)):
                    plots.read_ac(out)

    def test_booster_state_from_last_param(self):
        with tempfile.TemporaryDirectory() as out:
            write_run(Path(out, "on"))
            write_run(Path(out, "off"), deck=TITLE + ".param bst_on=0.0\n")
            self.assertTrue(plots.read_ac(Path(out, "on"))["booster_on"])
            self.assertFalse(plots.read_ac(Path(out, "off"))["booster_on"])
            status, err = quiet(plots.main, ["zin", str(Path(out, "off")), str(Path(out, "on")), str(Path(out, "zin.png"))])
            self.assertEqual(status, 1)
            self.assertIn("booster on", err)

    def test_two_run_folders_fail(self):
        with tempfile.TemporaryDirectory() as out:
            write_run(out)
            write_run(out, name="tt_bst_on_0.0")
            with self.assertRaises(ValueError):
                plots.read_ac(out)


# MISMATCH RUN

class MismatchRun(unittest.TestCase):
    def test_samples_without_value_are_kept(self):
        with tempfile.TemporaryDirectory() as run:
            write_mc(run)
            values, where = plots.read_mc(run)
        self.assertEqual(plots.conditions_text(where), "1.08 V, 0 C")
        self.assertEqual([len(values[corner]) for corner in plots.MC_CORNERS], [30, 30, 30])
        self.assertEqual(values["tt"][:3], [(3.1, 39.44), (3.1, 39.44), None])
        self.assertEqual(values["tt"].count(None), 28)
        self.assertEqual(values["slow"].count(None), 30)
        self.assertEqual(values["fast"].count(None), 0)

    def test_missing_sample_fails(self):
        with tempfile.TemporaryDirectory() as run:
            write_mc(run)
            Path(run, "spec", "mc", "fast_temp_0_vdd_1.08_sample_30", "post.log").unlink()
            Path(run, "spec", "mc", "fast_temp_0_vdd_1.08_sample_30", "run.log").unlink()
            with self.assertRaises(FileNotFoundError):
                plots.read_mc(run)

    def test_short_corner_fails(self):
        with tempfile.TemporaryDirectory() as run:
            write_mc(run, samples=29)
            with self.assertRaises(ValueError):
                plots.read_mc(run)

    def test_garbled_post_log_fails(self):
        with tempfile.TemporaryDirectory() as run:
            write_mc(run)
            Path(run, "spec", "mc", "fast_temp_0_vdd_1.08_sample_7", "post.log").write_text("gain_db = 39.4\nzin_min_gohm 2.9\n")
            with self.assertRaises(ValueError):
                plots.read_mc(run)

    def test_no_run_folder_fails(self):
        with tempfile.TemporaryDirectory() as run:
            status, err = quiet(plots.main, ["mc", run, str(Path(run, "mc.png"))])
            self.assertEqual(status, 1)
            self.assertIn("no such folder", err)
            self.assertFalse(Path(run, "mc.png").exists())

    def test_plot_is_written(self):
        with tempfile.TemporaryDirectory() as run:
            write_mc(run)
            status, _ = quiet(plots.main, ["mc", run, str(Path(run, "mc.png"))])
            self.assertEqual(status, 0)
            self.assertGreater(Path(run, "mc.png").stat().st_size, 1000)


if __name__ == "__main__":
    unittest.main()
