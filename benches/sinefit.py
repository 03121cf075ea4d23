import argparse
import math
import os
import sys
from typing import NamedTuple

import numpy as np

TONE = 100.0  # Hz, both benches
TRAN_PERIODS = 10
CLOCK = 1000.0  # Hz, test controller
STATE_CLOCKS = 100
HOLD_FIRST = 60
HOLD_LAST = 100
STATES = 4
POINTS_PER_PERIOD = 200
MINIMUM_SAMPLES = 300


# READING

def read_wrdata(path, minimum=MINIMUM_SAMPLES):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()

    header = lines[0].split() if lines else []
    if not header:
        raise ValueError(f"{path}: empty file or empty header line")
    try:
        [float(name) for name in header]
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: no header line (set wr_vecnames before wrdata)")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated column name in header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: value is not finite")
        rows.append(row)

    if len(rows) < minimum:
        raise ValueError(f"{path}: {len(rows)} samples, at least {minimum} needed")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: {header[0]} is not strictly increasing")
    return {name: table[:, index] for index, name in enumerate(header)}


def column(data, name, path):
    if name not in data:
        raise ValueError(f"{path}: no column {name}")
    return data[name]


# FITTING

class Fit(NamedTuple):
    amplitude: float
    phase: float  # rad, against sin(2*pi*freq*t) at absolute time
    offset: float
    drift: float  # per second, about the window centre
    residual_pct: float


def window_grid(freq, t0, t1, points=POINTS_PER_PERIOD):
    periods = (t1 - t0) * freq
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 1e-6 * whole:
        raise ValueError(f"window of {periods:.6g} periods at {freq:g} Hz is not a whole number of periods")
    count = whole * points
    step = (t1 - t0) / count
    return t0 + (np.arange(count) + 0.5) * step


def fit(t, y, freq, t0, t1, points=POINTS_PER_PERIOD):
    """Least-squares fit of y ~ amplitude*sin(2*pi*freq*t + phase) + offset + drift*(t - tmid)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise ValueError("time and signal must be 1-D arrays of the same length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("NaN or infinity in the data")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    grid = window_grid(freq, t0, t1, points)
    slack = 1e-9 * (t1 - t0)
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise ValueError(f"window {t0:.6g} s to {t1:.6g} s lies outside the data ({t[0]:.6g} s to {t[-1]:.6g} s)")

    # Least squares on the uniform grid
    sample = np.interp(grid, t, y)
    angle = 2 * np.pi * freq * grid
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(grid), grid - 0.5 * (t0 + t1)])
    (sine, cosine, offset, drift), *_ = np.linalg.lstsq(basis, sample, rcond=None)
    amplitude = math.hypot(sine, cosine)
    residual = sample - basis @ np.array([sine, cosine, offset, drift])

    # A flat signal still fits a rounding-level amplitude, so compare against the signal size.
    if not math.isfinite(amplitude):
        raise ValueError("fit returned NaN")
    if amplitude == 0 or amplitude <= 1e-9 * np.max(np.abs(sample)):
        raise ValueError("fitted amplitude is zero")
    rms = math.sqrt(np.mean(residual ** 2))
    return Fit(amplitude, math.atan2(cosine, sine), float(offset), float(drift), 100 * rms / (amplitude / math.sqrt(2)))


def rising_edge(t, signal):
    peak = np.max(signal)
    if not peak > 0:
        raise ValueError("busy never goes above 0 V")
    level = 0.5 * peak
    below = signal < level
    edges = np.flatnonzero(below[:-1] & ~below[1:])
    if edges.size == 0:
        raise ValueError("busy has no rising edge")
    index = edges[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return t[index] + fraction * (t[index + 1] - t[index])


# MEASUREMENTS

def measure_tran(path, part):
    data = read_wrdata(path)
    t = column(data, "time", path)
    output = column(data, "v(outp)", path) - column(data, "v(outn)", path)
    tone = column(data, "v(src)", path) - column(data, "v(ref)", path)
    t1 = t[-1]
    t0 = t1 - TRAN_PERIODS / TONE
    out_fit = fit(t, output, TONE, t0, t1)
    in_fit = fit(t, tone, TONE, t0, t1)
    return {
        f"gain_{part}_db": 20 * math.log10(out_fit.amplitude / in_fit.amplitude),
        f"resid_{part}_pct": out_fit.residual_pct,
    }


def measure_testmode(data, path, clock=CLOCK):
    if not (math.isfinite(clock) and clock > 0):
        raise ValueError(f"clock of {clock:g} Hz is not a positive frequency")
    t = column(data, "time", path)
    output = column(data, "v(outp)", path) - column(data, "v(outn)", path)
    start = rising_edge(t, column(data, "v(busy)", path))

    # Hold window of each state
    fits = []
    for state in range(STATES):
        first = start + (state * STATE_CLOCKS + HOLD_FIRST) / clock
        last = start + (state * STATE_CLOCKS + HOLD_LAST) / clock
        fits.append(fit(t, output, TONE, first, last))

    p_off, p_on, n_off, n_on = (result.amplitude for result in fits)
    return {
        "ratio_p": p_on / p_off,
        "ratio_n": n_on / n_off,
        "ratio_min": min(p_on / p_off, n_on / n_off),
        "amp_p_off_mv": 1e3 * p_off,
        "amp_p_on_mv": 1e3 * p_on,
        "amp_n_off_mv": 1e3 * n_off,
        "amp_n_on_mv": 1e3 * n_on,
        "resid_max_pct": max(result.residual_pct for result in fits),
    }


# COMMAND LINE

def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sinefit", description="Sine-fit figures from the ngspice benches.")
    modes = parser.add_subparsers(dest="mode", required=True)
    modes.add_parser("tran", help="gain and residual of tran_dry.txt and tran_nc.txt")
    testmode = modes.add_parser("testmode", help="booster ratios from testmode.txt")
    testmode.add_argument("--clock", type=float, default=CLOCK, metavar="HZ", help="controller clock (default 1000)")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sinefit: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # Each part prints only once all of its figures are measured.
    try:
        if args.mode == "tran":
            for part in ("dry", "nc"):
                emit(measure_tran(os.path.join(folder, f"tran_{part}.txt"), part))
        else:
            path = os.path.join(folder, "testmode.txt")
            emit(measure_testmode(read_wrdata(path), path, args.clock))
    except Exception as error:
        message = " ".join(str(error).split()) or type(error).__name__
        print(f"sinefit {args.mode}: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
