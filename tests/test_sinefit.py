import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "sinefit.py"
sys.path.insert(0, str(ROOT / "benches"))

import sinefit  # noqa: E402

TONE = 100.0
OMEGA = 2 * math.pi * TONE


# HELPERS

def uneven_time(stop, step, seed):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, size=int(2 * stop / step) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < stop - 0.3 * step], stop)


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="%.8e", delimiter="  ")


def tran_columns(gain_db, harmonic, seed):
    t = uneven_time(0.15, 10e-6, seed)
    # The tone is 1.3 mV across src and ref, so the script must measure both. The second
    # harmonic on the output alone sets the residual.
    tone = np.sin(OMEGA * t + 0.4)
    # Settling in the first few ms lies outside the last ten periods and must not move the gain.
    envelope = 1 + 0.5 * np.exp(-t / 3e-3)
    wave = np.sin(OMEGA * t + 0.2) + harmonic * np.sin(2 * OMEGA * t)
    output = 1.3e-3 * 10 ** (gain_db / 20) * envelope * wave + 0.2 * np.exp(-t / 2e-3)
    return {
        "time": t,
        "v(outp)": 0.6 + output / 2,
        "v(outn)": 0.6 - output / 2,
        "v(src)": 0.6 + 0.8e-3 * tone,
        "v(ref)": 0.6 - 0.5e-3 * tone,
    }


def testmode_columns(amplitudes, start=0.0837, clock=1000.0, seed=5):
    # busy starts high and falls at 20 ms before the sequence starts, so only its rise marks state 0.
    state = 100 / clock
    stop = start + 4 * state + 0.05
    t = uneven_time(stop, 20e-6, seed)
    ramp = 5e-6
    corners = [0, 0.02, 0.02 + ramp, start - ramp, start + ramp, start + 4 * state, start + 4 * state + ramp, stop]
    busy = np.interp(t, corners, [1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0])

    # Each amplitude takes over 2 ms after its state starts, as a settling output would.
    level = np.full_like(t, 2e-3)
    for index, amplitude in enumerate(amplitudes):
        level[t >= start + index * state + 2e-3] = amplitude
    output = level * np.sin(OMEGA * t + 1.1)
    return {"time": t, "v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2, "v(busy)": busy}


def run_script(mode, folder, *options, unset=False):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if not unset:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run(
        [sys.executable, str(SCRIPT), mode, *options],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=60,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


# FIT

class FitTest(unittest.TestCase):
    def test_known_answer(self):
        t = uneven_time(0.12, 20e-6, seed=1)
        y = 0.25 * np.sin(OMEGA * t + 0.7) + 0.6 + 0.5 * (t - 0.07)
        result = sinefit.fit(t, y, TONE, 0.02, 0.12)
        self.assertAlmostEqual(result.amplitude / 0.25, 1, delta=1e-3)
        self.assertAlmostEqual(result.phase, 0.7, delta=1e-3)
        self.assertAlmostEqual(result.offset, 0.6, delta=1e-5)
        self.assertAlmostEqual(result.drift, 0.5, delta=1e-3)
        self.assertLess(result.residual_pct, 0.01)

    def test_inverted_sine(self):
        t = uneven_time(0.12, 20e-6, seed=2)
        y = 0.25 * np.sin(OMEGA * t + 0.7)
        upright = sinefit.fit(t, y, TONE, 0.02, 0.12)
        inverted = sinefit.fit(t, -y, TONE, 0.02, 0.12)
        self.assertAlmostEqual(inverted.amplitude / upright.amplitude, 1, delta=1e-6)
        self.assertAlmostEqual(abs(math.remainder(inverted.phase - upright.phase, 2 * math.pi)), math.pi, delta=1e-3)

    def test_white_noise(self):
        # Samples sit on the fit grid, so the interpolation passes the noise through unchanged.
        grid = sinefit.window_grid(TONE, 0.02, 0.12)
        step = grid[1] - grid[0]
        pad = step * np.arange(1, 11)
        t = np.concatenate([grid[0] - pad[::-1], grid, grid[-1] + pad])
        sigma = 0.01
        noise = np.random.default_rng(3).normal(0, sigma, t.size)
        result = sinefit.fit(t, np.sin(OMEGA * t) + noise, TONE, 0.02, 0.12)
        expected = 100 * sigma / (1 / math.sqrt(2))
        self.assertAlmostEqual(result.residual_pct / expected, 1, delta=0.1)

    def test_window_rules(self):
        t = uneven_time(0.12, 20e-6, seed=4)
        y = np.sin(OMEGA * t)
        with self.assertRaisesRegex(ValueError, "whole number"):
            sinefit.fit(t, y, TONE, 0.02, 0.055)
        with self.assertRaisesRegex(ValueError, "outside"):
            sinefit.fit(t, y, TONE, 0.03, 0.13)
        with self.assertRaisesRegex(ValueError, "NaN"):
            sinefit.fit(t, np.where(t > 0.05, np.nan, y), TONE, 0.02, 0.12)
        with self.assertRaisesRegex(ValueError, "zero"):
            sinefit.fit(t, np.full_like(t, 0.6), TONE, 0.02, 0.12)


# READING

class ReadTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "wave.txt"

    def tearDown(self):
        self.folder.cleanup()

    def test_round_trip(self):
        t = uneven_time(0.05, 20e-6, seed=6)
        write_wrdata(self.path, {"time": t, "v(outp)": np.sin(OMEGA * t)})
        data = sinefit.read_wrdata(self.path)
        self.assertEqual(list(data), ["time", "v(outp)"])
        np.testing.assert_allclose(data["v(outp)"], np.sin(OMEGA * t), atol=1e-8)

    def test_missing_file(self):
        with self.assertRaises(FileNotFoundError):
            sinefit.read_wrdata(self.path)

    def test_bad_files(self):
        t = np.arange(400) * 1e-5
        lines = [" time v(outp)"] + [f" {value:.8e}  {value:.8e}" for value in t]
        cases = {
            "no header": lines[1:],
            "fields, header has": lines[:50] + [lines[50] + "  1.0"] + lines[51:],
            "not a number": lines[:50] + [" 4.9e-04  1.2.3"] + lines[51:],
            "samples": lines[:100],
            "increasing": lines[:50] + [lines[49]] + lines[51:],
        }
        for pattern, content in cases.items():
            with self.subTest(pattern):
                self.path.write_text("\n".join(content) + "\n")
                with self.assertRaisesRegex(ValueError, pattern):
                    sinefit.read_wrdata(self.path)


# TEST MODE

class TestmodeTest(unittest.TestCase):
    def measure(self, amplitudes):
        return sinefit.measure_testmode(testmode_columns(amplitudes), "testmode.txt")

    def test_rising_edge_places_windows(self):
        figures = self.measure([1.0e-3, 7.0e-3, 1.25e-3, 6.0e-3])
        for name, value in [("amp_p_off_mv", 1.0), ("amp_p_on_mv", 7.0), ("amp_n_off_mv", 1.25), ("amp_n_on_mv", 6.0)]:
            self.assertAlmostEqual(figures[name] / value, 1, delta=1e-3, msg=name)
        self.assertLess(figures["resid_max_pct"], 0.05)

    def test_worst_of_two(self):
        for amplitudes, low, high in [([1e-3, 5e-3, 1e-3, 8e-3], "ratio_p", "ratio_n"),
                                      ([1e-3, 9e-3, 2e-3, 12e-3], "ratio_n", "ratio_p")]:
            with self.subTest(low=low):
                figures = self.measure(amplitudes)
                self.assertLess(figures[low], figures[high])
                self.assertEqual(figures["ratio_min"], figures[low])

    def test_no_rising_edge(self):
        columns = testmode_columns([1e-3, 5e-3, 1e-3, 8e-3])
        columns["v(busy)"] = np.full_like(columns["time"], 1.2)
        with self.assertRaisesRegex(ValueError, "rising edge"):
            sinefit.measure_testmode(columns, "testmode.txt")


# COMMAND LINE

class CommandLineTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def assertFailed(self, result, figures, absent):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        for name in absent:
            self.assertNotIn(name, figures)

    def test_tran(self):
        write_wrdata(self.path / "tran_dry.txt", tran_columns(40.0, 0.01, seed=7))
        write_wrdata(self.path / "tran_nc.txt", tran_columns(39.2, 0.005, seed=8))
        result, figures = run_script("tran", self.path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["gain_dry_db"], 40.0, delta=0.01)
        self.assertAlmostEqual(figures["gain_nc_db"], 39.2, delta=0.01)
        self.assertAlmostEqual(figures["resid_dry_pct"], 1.0, delta=0.02)
        self.assertAlmostEqual(figures["resid_nc_pct"], 0.5, delta=0.02)

    def test_testmode(self):
        write_wrdata(self.path / "testmode.txt", testmode_columns([1.0e-3, 7.0e-3, 1.25e-3, 6.0e-3]))
        result, figures = run_script("testmode", self.path)
        self.assertEqual(result.returncode, 0, result.stderr)
        for name, value in [("ratio_p", 7.0), ("ratio_n", 4.8), ("ratio_min", 4.8)]:
            self.assertAlmostEqual(figures[name] / value, 1, delta=0.005, msg=name)

    def test_testmode_clock(self):
        write_wrdata(self.path / "testmode.txt", testmode_columns([1.0e-3, 6.0e-3, 1.0e-3, 5.5e-3], clock=2000.0))
        result, figures = run_script("testmode", self.path, "--clock", "2000")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["ratio_min"] / 5.5, 1, delta=0.005)

    def test_unset_folder(self):
        write_wrdata(self.path / "testmode.txt", testmode_columns([1.0e-3, 7.0e-3, 1.25e-3, 6.0e-3]))
        result, figures = run_script("testmode", self.path, unset=True)
        self.assertFailed(result, figures, ["ratio_min"])
        self.assertEqual(result.stdout, "")

    def test_missing_file(self):
        write_wrdata(self.path / "tran_dry.txt", tran_columns(40.0, 0.0, seed=7))
        result, figures = run_script("tran", self.path)
        self.assertFailed(result, figures, ["gain_nc_db", "resid_nc_pct"])

    def test_missing_column(self):
        columns = tran_columns(40.0, 0.0, seed=7)
        del columns["v(ref)"]
        write_wrdata(self.path / "tran_dry.txt", columns)
        write_wrdata(self.path / "tran_nc.txt", tran_columns(39.2, 0.0, seed=8))
        result, figures = run_script("tran", self.path)
        self.assertFailed(result, figures, ["gain_dry_db", "resid_dry_pct"])
        self.assertIn("v(ref)", result.stderr)

    def test_garbled_line(self):
        target = self.path / "testmode.txt"
        write_wrdata(target, testmode_columns([1.0e-3, 7.0e-3, 1.25e-3, 6.0e-3]))
        lines = target.read_text().splitlines()
        lines[1000] = lines[1000].replace("e-", "x-", 1)
        target.write_text("\n".join(lines) + "\n")
        result, figures = run_script("testmode", self.path)
        self.assertFailed(result, figures, [])
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
