import argparse
import math
import os
import re
import sys

MARKER = "released operating point:"
# A gmin stepping that completes ends in a plain Newton solve with no added
# conductance, so only the fallbacks that leave no DC solution are refused.
FALLBACKS = ("Transient op started", "source stepping failed", "singular matrix", "Timestep too small")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
OP_LIMIT_MV = 10.0
YIELD_ZIN_GOHM = 1.5
YIELD_GAIN_DB = (38.5, 41.5)


# READING

def read_text(path):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        return handle.read()


def released_log(text, path):
    """The part of the log after the released circuit was loaded."""
    position = text.find(MARKER)
    if position < 0:
        raise ValueError(f"{path}: no released operating point in the log")
    tail = text[position:]
    for line in tail.splitlines():
        if any(word.lower() in line.lower() for word in FALLBACKS):
            raise ValueError(f"{path}: the released operating point did not converge ({line.strip()})")
    return tail


def read_figures(text, path):
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: not a 'name = number' line: {line.strip()}")
        name, value = match.group(1), match.group(2)
        try:
            number_value = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} is not a number: {value}") from None
        if not math.isfinite(number_value):
            raise ValueError(f"{path}:{number}: {name} is not finite")
        if name in figures:
            raise ValueError(f"{path}:{number}: {name} given twice")
        figures[name] = number_value
    if not figures:
        raise ValueError(f"{path}: no figures")
    return figures


# CHECK

def checked(folder):
    log_path = os.path.join(folder, "run.log")
    figures_path = os.path.join(folder, "figures.txt")
    released_log(read_text(log_path), log_path)
    figures = read_figures(read_text(figures_path), figures_path)
    if "op_dev_mv" not in figures:
        raise ValueError(f"{figures_path}: no op_dev_mv")
    if not 0 <= figures["op_dev_mv"] <= OP_LIMIT_MV:
        raise ValueError(f"{figures_path}: a teraohm node sits {figures['op_dev_mv']:.3g} mV from its reference "
                         f"(at most {OP_LIMIT_MV:g} mV)")
    return figures


def yield_flag(figures):
    """1 when a mismatch sample meets both yield limits, else 0."""
    for name in ("zin_min_gohm", "gain_db"):
        if name not in figures:
            raise ValueError(f"no {name} for the yield")
    low, high = YIELD_GAIN_DB
    passed = figures["zin_min_gohm"] >= YIELD_ZIN_GOHM and low <= figures["gain_db"] <= high
    return 1.0 if passed else 0.0


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the figures of an operating-point bench once its operating point holds")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--yield", dest="with_yield", action="store_true", help="add ok, the yield flag of a mismatch sample")
    args = parser.parse_args(argv)
    if not args.folder:
        print("opfigures: no run folder (SIGNOFF_DIR is not set)", file=sys.stderr)
        return 2
    try:
        figures = checked(args.folder)
        if args.with_yield:
            figures["ok"] = yield_flag(figures)
    except (OSError, ValueError) as error:
        print(f"opfigures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
