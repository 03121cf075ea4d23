import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import extract  # noqa: E402


# HELPERS

def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<18}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="%.10e", delimiter="  ")


def one_pole(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole)


def ota_run(folder, c_gate=1.5, c_miller=4e-3, white=30e-9):
    """OTA files as model/ota.sp writes them, with known gains, capacitances and noise."""
    frequency = np.logspace(0, 8, 161)
    gain_nmos = one_pole(frequency, 6000.0, 150.0)
    gain_pmos = one_pole(frequency, 4000.0, 150.0)
    write_wrdata(os.path.join(folder, "nmos.txt"), {
        "frequency": frequency, "real(a_n)": gain_nmos.real, "imag(a_n)": gain_nmos.imag,
        "c_n": (c_gate + c_miller * (1 + gain_nmos.real)) * 1e-12,
    })
    write_wrdata(os.path.join(folder, "pmos.txt"), {
        "frequency": frequency, "real(a_p)": gain_pmos.real, "imag(a_p)": gain_pmos.imag,
    })
    noise_frequency = np.logspace(0, 4, 41)
    coupling = 5.0 / (5.0 + 0.5)
    gain = abs(one_pole(noise_frequency, 6000.0 + coupling * 4000.0, 150.0))
    write_wrdata(os.path.join(folder, "onoise.txt"), {
        "frequency": noise_frequency, "onoise_spectrum": white * gain,
    })
    return {"cc_pf": 5.0}, {"c_gate_pf": 0.5}


# FIGURES AND DECKS

class FigureTest(unittest.TestCase):
    def test_reads_name_value_lines(self):
        figures = extract.parse_figures("Circuit: x\ncin_pf = 10.09\n r_mohm = 2.6e+00 \nnot = a figure line\n", "log")
        self.assertEqual(figures, {"cin_pf": 10.09, "r_mohm": 2.6})

    def test_garbled_value_fails(self):
        with self.assertRaises(extract.ModelError):
            extract.parse_figures("cin_pf = 10.0x\n", "log")

    def test_nan_fails(self):
        with self.assertRaises(extract.ModelError):
            extract.parse_figures("cin_pf = nan\n", "log")

    def test_agreement_in_both_orders(self):
        self.assertAlmostEqual(extract.agreement(39.36, 39.28), 0.08)
        self.assertAlmostEqual(extract.agreement(39.28, 39.36), 0.08)
        self.assertAlmostEqual(extract.agreement(37.2, 39.3), 2.1)


class InlineTest(unittest.TestCase):
    def test_project_includes_are_written_in_place(self):
        with tempfile.TemporaryDirectory() as folder:
            inner = os.path.join(folder, "inner.inc")
            outer = os.path.join(folder, "outer.sp")
            Path(inner).write_text("r1 a 0 1k\n")
            # An absolute path is kept as it is, so the inner one is named relative to ROOT.
            relative = os.path.relpath(inner, extract.ROOT)
            Path(outer).write_text(f"* title\n.include {relative}\n.include /abs/models.lib\n.end\n")
            self.assertEqual(extract.inline(outer), ["* title", "r1 a 0 1k", ".include /abs/models.lib", ".end"])

    def test_missing_include_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            outer = os.path.join(folder, "outer.sp")
            Path(outer).write_text("* title\n.include no/such/file.inc\n.end\n")
            with self.assertRaises(extract.ModelError):
                extract.inline(outer)

    def test_self_include_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            outer = os.path.join(folder, "outer.sp")
            Path(outer).write_text(f"* title\n.include {os.path.relpath(outer, extract.ROOT)}\n.end\n")
            with self.assertRaises(extract.ModelError):
                extract.inline(outer)


# BLOCK PARAMETERS

class OtaTest(unittest.TestCase):
    def test_known_gain_pole_miller_and_noise(self):
        with tempfile.TemporaryDirectory() as folder:
            caps, ota = ota_run(folder)
            fit = extract.ota_parameters(folder, caps, ota)
        coupling = 5.0 / 5.5
        self.assertAlmostEqual(fit["coupling"], coupling)
        self.assertAlmostEqual(fit["a0"] / (6000.0 + coupling * 4000.0), 1.0, delta=2e-4)
        self.assertAlmostEqual(fit["f_pole"] / 150.0, 1.0, delta=0.01)
        self.assertAlmostEqual(fit["c_miller_pf"], 4e-3, delta=1e-6)
        self.assertAlmostEqual(fit["c_gate_pf"], 1.5, delta=1e-4)
        self.assertTrue(np.allclose(fit["noise_density"], 30e-9, rtol=0.01))

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            caps, ota = ota_run(folder)
            os.remove(os.path.join(folder, "pmos.txt"))
            with self.assertRaises(extract.ModelError):
                extract.ota_parameters(folder, caps, ota)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            caps, ota = ota_run(folder)
            with open(os.path.join(folder, "nmos.txt"), "a") as handle:
                handle.write(" 1e9 x 0 0\n")
            with self.assertRaises(extract.ModelError):
                extract.ota_parameters(folder, caps, ota)

    def test_gain_without_pole_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            caps, ota = ota_run(folder)
            frequency = np.logspace(0, 8, 161)
            flat = np.full_like(frequency, 5000.0)
            write_wrdata(os.path.join(folder, "nmos.txt"), {
                "frequency": frequency, "real(a_n)": flat, "imag(a_n)": 0 * flat, "c_n": 0 * flat + 1e-12,
            })
            write_wrdata(os.path.join(folder, "pmos.txt"), {
                "frequency": frequency, "real(a_p)": 0 * flat, "imag(a_p)": 0 * flat,
            })
            with self.assertRaises(extract.ModelError):
                extract.ota_parameters(folder, caps, ota)


class NoiseTest(unittest.TestCase):
    def test_white_and_corner(self):
        frequency = np.logspace(0, 4, 81)
        density = 25e-9 * np.sqrt(1 + 2800.0 / frequency)
        white, corner = extract.noise_fit(frequency, density)
        self.assertAlmostEqual(white / 25e-9, 1.0, delta=1e-3)
        self.assertAlmostEqual(corner / 2800.0, 1.0, delta=1e-2)

    def test_no_white_floor_fails(self):
        frequency = np.logspace(0, 4, 81)
        with self.assertRaises(extract.ModelError):
            extract.noise_fit(frequency, 1e-6 / frequency)


class PinNoiseTest(unittest.TestCase):
    def test_white_and_corner_from_the_block_run(self):
        with tempfile.TemporaryDirectory() as folder:
            frequency = np.logspace(0, 4, 81)
            write_wrdata(os.path.join(folder, "pin_noise.txt"), {
                "frequency": frequency, "onoise_spectrum": 270e-15 * np.sqrt(1 + 160.0 / frequency),
            })
            white, corner = extract.pin_noise_parameters(folder)
        self.assertAlmostEqual(white / 270e-15, 1.0, delta=1e-3)
        self.assertAlmostEqual(corner / 160.0, 1.0, delta=1e-2)

    def test_steeper_than_flicker_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            frequency = np.logspace(0, 4, 81)
            write_wrdata(os.path.join(folder, "pin_noise.txt"), {
                "frequency": frequency, "onoise_spectrum": 1e-12 / frequency,
            })
            with self.assertRaises(extract.ModelError):
                extract.pin_noise_parameters(folder)


class IcmfbTest(unittest.TestCase):
    def test_known_pole(self):
        value = -571.0 / (1 + 1j * 100.0 / 332.0)
        gain, pole = extract.icmfb_pole(value.real, value.imag)
        self.assertAlmostEqual(gain, 571.0, places=6)
        self.assertAlmostEqual(pole, 332.0, places=6)

    def test_non_inverting_gain_fails(self):
        value = 571.0 / (1 + 1j * 100.0 / 332.0)
        with self.assertRaises(extract.ModelError):
            extract.icmfb_pole(value.real, value.imag)


if __name__ == "__main__":
    unittest.main()
