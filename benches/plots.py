import argparse
import math
import os
import re
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import opfigures

TITLE = re.compile(r"^\* run at (.+)$")
BOOSTER = re.compile(r"(?im)^\.param\s+bst_on\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^([A-Za-z0-9-]+)_(.+)_sample_(\d+)$")
MC_CORNERS = ("slow", "tt", "fast")
MC_SAMPLES = 30
DPI = 100
CORNER_DB = 3.0103  # as the ac bench finds its corners


# READING

def read_curves(path, names):
    """The columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    lines = [line for line in opfigures.read_text(path).splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    header = [word.split(".")[-1] for word in lines[0].split()]
    if header != ["frequency", *names]:
        raise ValueError(f"{path}: columns {' '.join(header)}, expected frequency {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()}") from None
        if len(values) != len(header) or not all(map(math.isfinite, values)):
            raise ValueError(f"{path}:{number}: expected {len(header)} finite numbers: {line.strip()}")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two points")
    table = numpy.array(rows)
    if not numpy.all(numpy.diff(table[:, 0]) > 0):
        raise ValueError(f"{path}: frequency does not rise")
    return dict(zip(header, table.T))


def read_figures(path):
    return opfigures.read_figures(opfigures.read_text(path), path)


def run_title(folder):
    path = os.path.join(folder, "run.sp")
    match = TITLE.match(opfigures.read_text(path).split("\n", 1)[0])
    if not match:
        raise ValueError(f"{path}: no '* run at' title line")
    return match.group(1)


def booster_on(folder):
    """The last bst_on of the run's deck, which is the one that ngspice takes."""
    path = os.path.join(folder, "run.sp")
    found = BOOSTER.findall(opfigures.read_text(path))
    if not found:
        raise ValueError(f"{path}: no .param bst_on")
    return float(found[-1]) != 0


def run_folder(out, bench):
    """The one run folder that 'signoff sim ... --out OUT' left for the bench."""
    place = os.path.join(out, "spec", bench)
    if not os.path.isdir(place):
        raise FileNotFoundError(f"{place}: no such folder")
    found = sorted(name for name in os.listdir(place) if os.path.isdir(os.path.join(place, name)))
    if len(found) != 1:
        raise ValueError(f"{place}: expected one run folder, found {len(found)}")
    return os.path.join(place, found[0])


def read_run(out, bench, data, names):
    """Curves and figures of a run whose post script accepted it."""
    folder = run_folder(out, bench)
    figures = read_figures(os.path.join(folder, "post.log"))
    curves = read_curves(os.path.join(folder, data), names)
    return {"title": run_title(folder), "figures": figures, "curves": curves, "folder": folder,
            "booster_on": booster_on(folder)}


def read_ac(out):
    return read_run(out, "ac", "ac_diff.txt", ["gain", "z_p", "z_n"])


def read_noise(out):
    return read_run(out, "noise", "noise_density.txt", ["inoise_spectrum"])


def read_sample(folder):
    """(|Zin| in GOhm, gain in dB), or None where the run gave no value."""
    if not os.path.isfile(os.path.join(folder, "run.log")):
        raise FileNotFoundError(f"{folder}: no run.log, so the sample never ran")
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        return None
    lines = [line.strip() for line in opfigures.read_text(path).splitlines() if line.strip()]
    # opfigures prints its refusal instead of figures, which is a sample with no value.
    if any(line.startswith("opfigures:") for line in lines):
        return None
    figures = read_figures(path)
    if "zin_min_gohm" not in figures or "gain_db" not in figures:
        return None
    return figures["zin_min_gohm"], figures["gain_db"]


def read_mc(run, samples=MC_SAMPLES):
    """{corner: [sample values or None]} and the conditions, from a finished signoff run."""
    place = os.path.join(run, "spec", "mc")
    if not os.path.isdir(place):
        raise FileNotFoundError(f"{place}: no such folder")
    found, conditions = {}, set()
    for name in sorted(os.listdir(place)):
        match = SAMPLE.match(name)
        if not match or not os.path.isdir(os.path.join(place, name)):
            continue
        corner, where, sample = match.group(1), match.group(2), int(match.group(3))
        conditions.add(where)
        found.setdefault(corner, {})[sample] = read_sample(os.path.join(place, name))
    if len(conditions) > 1:
        raise ValueError(f"{place}: samples at different conditions: {', '.join(sorted(conditions))}")
    for corner in MC_CORNERS:
        count = len(found.get(corner, {}))
        if count != samples:
            raise ValueError(f"{place}: {count} samples at {corner}, expected {samples}")
    extra = sorted(set(found) - set(MC_CORNERS))
    if extra:
        raise ValueError(f"{place}: samples at unexpected corners: {', '.join(extra)}")
    values = {corner: [found[corner][sample] for sample in sorted(found[corner])] for corner in MC_CORNERS}
    return values, conditions.pop()


def conditions_text(where):
    words = dict(re.findall(r"(vdd|temp)_(-?[0-9.]+)", where))
    if set(words) != {"vdd", "temp"}:
        return where
    return f"{float(words['vdd']):g} V, {float(words['temp']):g} C"


# PLOTTING

def new_axes(pyplot):
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=DPI)
    axes.grid(True, which="major", alpha=0.5)
    axes.grid(True, which="minor", alpha=0.15)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


def plot_gain(pyplot, ac, path):
    curves, figures = ac["curves"], ac["figures"]
    figure, axes = new_axes(pyplot)
    axes.semilogx(curves["frequency"], curves["gain"], color="tab:blue")

    # printed -3 dB corners
    corners = []
    if "f_lower_hz" in figures:
        corners.append((figures["f_lower_hz"], f"{figures['f_lower_hz']:.3g} Hz"))
    if "f_upper_khz" in figures:
        corners.append((figures["f_upper_khz"] * 1e3, f"{figures['f_upper_khz']:.3g} kHz"))
    for frequency, label in corners:
        axes.axvline(frequency, color="gray", linestyle="--", linewidth=0.8)
        axes.annotate(label, (frequency, figures["gain_db"] - CORNER_DB), xytext=(4, -14),
                      textcoords="offset points", fontsize=8)
    axes.axhline(figures["gain_db"] - CORNER_DB, color="gray", linestyle=":", linewidth=0.8)

    axes.set_xlim(1e-4, 1e7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title(f"Differential gain, {ac['title']}, {figures['gain_db']:.2f} dB at 100 Hz", fontsize=10)
    save(figure, path)


def plot_zin(pyplot, on, off, path):
    figure, axes = new_axes(pyplot)
    for run, state, color in ((on, "booster on", "tab:blue"), (off, "booster off", "tab:orange")):
        curves = run["curves"]
        axes.loglog(curves["frequency"], curves["z_p"], color=color, linewidth=3, alpha=0.45, label=f"INP, {state}")
        axes.loglog(curves["frequency"], curves["z_n"], color=color, linewidth=1, linestyle="--", label=f"INN, {state}")
    axes.axvline(100, color="gray", linestyle=":", linewidth=0.8)
    axes.annotate("100 Hz", (100, 0.02), xycoords=("data", "axes fraction"), xytext=(4, 0),
                  textcoords="offset points", fontsize=8)
    axes.set_xlim(1e-4, 1e7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Zin| (Ohm)")
    axes.set_title(f"Input impedance per pin, differential drive, {on['title']}", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, path)


def plot_noise(pyplot, noise, path):
    curves, figures = noise["curves"], noise["figures"]
    figure, axes = new_axes(pyplot)
    axes.loglog(curves["frequency"], curves["inoise_spectrum"], color="tab:blue")
    axes.set_xlim(1, 1e4)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (V/sqrt(Hz))")
    axes.set_title(f"Input-referred noise, dry-contact electrode, booster on, {noise['title']}\n"
                   f"{figures['vn_uvrms']:.2f} uVrms over 1 Hz to 10 kHz", fontsize=10)
    save(figure, path)


def plot_mc(pyplot, values, where, path):
    figure, axes = new_axes(pyplot)
    low, high = opfigures.YIELD_GAIN_DB
    axes.axvspan(low, high, color="tab:green", alpha=0.08)
    axes.axhline(opfigures.YIELD_ZIN_GOHM, color="tab:green", linestyle="--", linewidth=0.8,
                 label=f"yield bounds: {opfigures.YIELD_ZIN_GOHM:g} GOhm, {low:g} to {high:g} dB")
    colors = {"slow": "tab:blue", "tt": "tab:orange", "fast": "tab:red"}
    for corner, samples in values.items():
        given = [sample for sample in samples if sample is not None]
        missing = len(samples) - len(given)
        zin = [sample[0] for sample in given]
        gain = [sample[1] for sample in given]
        axes.scatter(gain, zin, s=18, color=colors[corner],
                     label=f"{corner}: {missing} of {len(samples)} gave no value")
    axes.set_xlabel("differential gain at 100 Hz (dB)")
    axes.set_ylabel("lowest |Zin| at 100 Hz (GOhm)")
    axes.set_title(f"Mismatch samples of mc_yield at {conditions_text(where)}", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the datasheet curves from signoff run folders")
    commands = parser.add_subparsers(dest="plot", required=True)
    gain = commands.add_parser("gain", help="differential gain from an ac run")
    gain.add_argument("ac", help="--out folder of signoff sim ... ac")
    gain.add_argument("png")
    zin = commands.add_parser("zin", help="|Zin| per pin, booster on and off, from two ac runs")
    zin.add_argument("ac", help="--out folder of signoff sim ... ac")
    zin.add_argument("ac_off", help="--out folder of signoff sim ... ac --at bst_on=0")
    zin.add_argument("png")
    noise = commands.add_parser("noise", help="input-referred noise density from a noise run")
    noise.add_argument("noise", help="--out folder of signoff sim ... noise")
    noise.add_argument("png")
    spread = commands.add_parser("mc", help="mismatch spread of |Zin| and gain from a finished signoff run")
    spread.add_argument("run", help="folder of signoff run")
    spread.add_argument("png")
    args = parser.parse_args(argv)

    try:
        if args.plot == "gain":
            data = [read_ac(args.ac)]
        elif args.plot == "zin":
            data = [read_ac(args.ac), read_ac(args.ac_off)]
            if not data[0]["booster_on"] or data[1]["booster_on"]:
                raise ValueError(f"{args.ac} must have the booster on and {args.ac_off} off")
        elif args.plot == "noise":
            data = [read_noise(args.noise)]
        else:
            data = list(read_mc(args.run))
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    drawing = {"gain": plot_gain, "zin": plot_zin, "noise": plot_noise, "mc": plot_mc}[args.plot]
    drawing(pyplot, *data, args.png)
    sources = [run["folder"] for run in data] if args.plot != "mc" else [os.path.join(args.run, "spec", "mc")]
    print(f"plots: {args.png} from {', '.join(sources)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
