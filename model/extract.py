import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import sinefit  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)

# The non-contact electrode, for the model and for model/channel.sp alike.
R_ELECTRODE = 1e9
C_ELECTRODE = 20e-12
TONE = sinefit.TONE
FIT_PERIODS = sinefit.TRAN_PERIODS
MODEL_FIGURES = ["gain_mid_db", "f_upper_khz", "f_lower_hz", "cnet_diff_pf", "cnet_cm_pf", "cnet_se_pf",
                 "gpin_diff_ns", "gpin_cm_ns", "en_100hz_nv", "vn_ota_uvrms", "en_nc_100hz_uv",
                 "in_100hz_model_fa", "vn_nc_model_uvrms", "vn_dry_model_uvrms"]


class ModelError(Exception):
    pass


# DECKS

def inline(path, seen=()):
    """Deck text with every project include written in place, as signoff does for its own decks."""
    if path in seen:
        raise ModelError(f"{path}: includes itself")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    text = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            text.extend(inline(os.path.join(ROOT, match.group(1)), seen + (path,)))
        else:
            text.append(line)
    return text


def write_deck(deck, folder, header, netlist, parameters=None):
    """run.sp in its own folder: the corner's header, the listed cells, levels from earlier runs, then the deck body."""
    os.makedirs(folder, exist_ok=True)
    body = inline(os.path.join(ROOT, deck))
    title, body = body[0], body[1:]
    with open(header) as handle:
        header_lines = handle.read().splitlines()
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        levels = [f".param {name}={value:.9g}" for name, value in (parameters or {}).items()]
        handle.write("\n".join([title] + header_lines + [f".include {netlist}"] + levels + body) + "\n")
    return path


def parse_figures(text, source):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"{source}: {name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise ModelError(f"{source}: {name} is not finite: {value}")
        figures[name] = number
    return figures


def simulate(deck, workdir, header, netlist, needed, parameters=None):
    name = os.path.splitext(os.path.basename(deck))[0]
    folder = os.path.join(workdir, name)
    path = write_deck(deck, folder, header, netlist, parameters)
    environment = dict(os.environ, ROOT=ROOT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{path}: ngspice exited {result.returncode}")
    figures = parse_figures(result.stdout, path)
    missing = [key for key in needed if key not in figures]
    if missing:
        raise ModelError(f"{path}: no figure {', '.join(missing)}")
    return figures


# BLOCK PARAMETERS

def table(path, minimum=20):
    try:
        return sinefit.read_wrdata(path, minimum)
    except (OSError, ValueError) as error:
        raise ModelError(str(error)) from None


def ota_parameters(folder, caps, ota):
    """Open-loop gain and pole of the OTA with its PMOS gates coupled through Cc, its
    Miller coupling to the opposite output, and its input-referred noise."""
    nmos = table(os.path.join(folder, "nmos.txt"))
    pmos = table(os.path.join(folder, "pmos.txt"))
    frequency = sinefit.column(nmos, "frequency", "nmos.txt")
    if not np.array_equal(frequency, sinefit.column(pmos, "frequency", "pmos.txt")):
        raise ModelError("nmos.txt and pmos.txt have different frequencies")
    gain_nmos = sinefit.column(nmos, "real(a_n)", "nmos.txt") + 1j * sinefit.column(nmos, "imag(a_n)", "nmos.txt")
    gain_pmos = sinefit.column(pmos, "real(a_p)", "pmos.txt") + 1j * sinefit.column(pmos, "imag(a_p)", "pmos.txt")

    # The PMOS gates see the summing node through Cc against their own capacitance.
    coupling = caps["cc_pf"] / (caps["cc_pf"] + ota["c_gate_pf"])
    gain = gain_nmos + coupling * gain_pmos
    a0 = abs(gain[0])
    below = np.flatnonzero(abs(gain) < a0 / math.sqrt(2))
    if a0 < 100 or below.size == 0 or below[0] == 0:
        raise ModelError(f"OTA gain {a0:.4g} has no dominant pole in the sweep")
    k = below[0]
    level = 20 * math.log10(a0 / math.sqrt(2))
    decibels = 20 * np.log10(abs(gain[k - 1:k + 1]))
    f_pole = 10 ** np.interp(level, decibels[::-1], np.log10(frequency[k - 1:k + 1])[::-1])

    # c_n = C_gate + C_miller (1 + Re A_n): any capacitance from a summing node to
    # the opposite output acts as more Cf in the channel.
    c_n = sinefit.column(nmos, "c_n", "nmos.txt") * 1e12
    basis = np.column_stack([np.ones_like(c_n), 1 + gain_nmos.real])
    (c_gate, c_miller), *_ = np.linalg.lstsq(basis, c_n, rcond=None)

    noise = table(os.path.join(folder, "onoise.txt"))
    noise_frequency = sinefit.column(noise, "frequency", "onoise.txt")
    gain_at_noise = np.interp(np.log10(noise_frequency), np.log10(frequency), abs(gain))
    density = sinefit.column(noise, "onoise_spectrum", "onoise.txt") / gain_at_noise
    return {
        "a0": a0, "f_pole": f_pole, "coupling": coupling,
        "c_gate_pf": c_gate, "c_miller_pf": c_miller,
        "noise_frequency": noise_frequency, "noise_density": density,
    }


def noise_fit(frequency, density, low=10.0, high=2e3):
    """e^2 = white^2 (1 + corner/f) through the density at two frequencies."""
    power_low = np.interp(math.log10(low), np.log10(frequency), density ** 2)
    power_high = np.interp(math.log10(high), np.log10(frequency), density ** 2)
    white = (power_high * high - power_low * low) / (high - low)
    if not white > 0:
        raise ModelError(f"noise has no white floor below {high:g} Hz")
    return math.sqrt(white), (power_low - white) * low / white


def pin_noise_parameters(folder):
    """White level and flicker corner of the pins' differential short-circuit current,
    through its density at 10 Hz and 100 Hz."""
    noise = table(os.path.join(folder, "pin_noise.txt"))
    frequency = sinefit.column(noise, "frequency", "pin_noise.txt")
    density = sinefit.column(noise, "onoise_spectrum", "pin_noise.txt")
    return noise_fit(frequency, density, low=10.0, high=100.0)


def icmfb_pole(real, imaginary):
    """M over TN as -H0 / (1 + jf/f_icm), from its value at 100 Hz."""
    gain = -(real + 1j * imaginary)
    if not (gain.real > 0 and gain.imag < 0):
        raise ModelError(f"icmfb gain {real:+.4g}{imaginary:+.4g}j at 100 Hz is not an inverting lowpass")
    ratio = -gain.imag / gain.real
    return gain.real * (1 + ratio ** 2), TONE / ratio


def model_parameters(caps, ota, icmfb, pin, booster, ota_fit, pin_noise):
    summing_parasitic = caps["csum_pf"] - caps["cin_pf"] - caps["cf_pf"] - caps["cc_pf"] - caps["ccm_pf"]
    gate_coupling = caps["cc_pf"] * (1 - ota_fit["coupling"])
    h_icm, f_icm = icmfb_pole(icmfb["h_icmfb_re"], icmfb["h_icmfb_im"])
    c_sum = caps["cin_pf"] + caps["cf_pf"] + ota_fit["c_gate_pf"] + gate_coupling + summing_parasitic + caps["ccm_pf"]
    white, corner = noise_fit(ota_fit["noise_frequency"], ota_fit["noise_density"] * c_sum / caps["cin_pf"])
    pf = 1e-12
    ns = 1e-9
    return {
        "R_EL": R_ELECTRODE, "C_EL": C_ELECTRODE,
        "CIN": caps["cin_pf"] * pf,
        "CF": (caps["cf_pf"] - caps["cf_same_pf"] + ota_fit["c_miller_pf"]) * pf,
        "CP_DIFF": (ota_fit["c_gate_pf"] + gate_coupling + summing_parasitic) * pf,
        "CP_CM": (ota_fit["c_gate_pf"] * (1 - ota["k_tn_re"]) + gate_coupling + summing_parasitic) * pf,
        "CCM": caps["ccm_pf"] * pf,
        "RF": pin["rf_tohm"] * 1e12,
        "A0": ota_fit["a0"], "F_OTA": ota_fit["f_pole"],
        "K_TN": ota["k_tn_re"], "H_ICM": h_icm, "F_ICM": f_icm,
        "C_PIN": (caps["cin_par_diff_pf"] + pin["c_pin_pf"]) * pf,
        "G_PIN": pin["g_pin_ns"] * ns,
        "C_BST_ON_DIFF": booster["c_on_diff_pf"] * pf, "G_BST_ON_DIFF": booster["g_on_diff_ns"] * ns,
        "C_BST_ON_CM": booster["c_on_cm_pf"] * pf, "G_BST_ON_CM": booster["g_on_cm_ns"] * ns,
        "C_BST_OFF_DIFF": booster["c_off_diff_pf"] * pf, "G_BST_OFF_DIFF": booster["g_off_diff_ns"] * ns,
        "C_BST_OFF_CM": booster["c_off_cm_pf"] * pf, "G_BST_OFF_CM": booster["g_off_cm_ns"] * ns,
        "EN_WHITE": white, "F_FLICKER": corner,
        "IN_WHITE": pin_noise[0], "F_IN_FLICKER": pin_noise[1],
    }


# MODEL RUN

def agreement(model_db, transistor_db):
    return abs(model_db - transistor_db)


def run_model(parameters, workdir):
    folder = os.path.join(workdir, "model")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "model_parameters.svh"), "w") as handle:
        handle.write(",\n".join(f".{name}({value:.9g})" for name, value in parameters.items()) + "\n")
    compiled = os.path.join(folder, "model_tb.vvp")
    sources = [os.path.join(ROOT, "model", name) for name in ("vilbiofront_model.sv", "model_tb.sv")]
    compile_run = subprocess.run(["iverilog", "-g2012", "-I", folder, "-s", "model_tb", "-o", compiled] + sources,
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise ModelError(f"iverilog exited {compile_run.returncode}: {compile_run.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", compiled], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"vvp exited {result.returncode}")
    figures = parse_figures(result.stdout, compiled)
    for name in MODEL_FIGURES:
        if name not in figures:
            raise ModelError(f"model run printed no {name}")

    path = os.path.join(folder, "model_tone.txt")
    data = table(path, minimum=sinefit.MINIMUM_SAMPLES)
    t = sinefit.column(data, "time", path)
    t1 = t[-1]
    t0 = t1 - FIT_PERIODS / TONE
    try:
        out_fit = sinefit.fit(t, sinefit.column(data, "v(out)", path), TONE, t0, t1)
        in_fit = sinefit.fit(t, sinefit.column(data, "v(src)", path), TONE, t0, t1)
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    figures["gain_nc_model_db"] = 20 * math.log10(out_fit.amplitude / in_fit.amplitude)
    figures["resid_model_pct"] = out_fit.residual_pct
    return figures


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "model")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    # BLOCK RUNS
    caps = simulate("model/caps.sp", workdir, header, netlist,
                    ["cin_pf", "cf_pf", "cf_same_pf", "cin_par_diff_pf", "cc_pf", "ccm_pf", "csum_pf"])
    ota = simulate("model/ota.sp", workdir, header, netlist, ["tn_v", "c_gate_pf", "k_tn_re"])
    ota_fit = ota_parameters(os.path.join(workdir, "ota"), caps, ota)
    icmfb = simulate("model/icmfb.sp", workdir, header, netlist, ["h_icmfb_re", "h_icmfb_im"],
                     {"tn_level": ota["tn_v"]})
    pin = simulate("model/pin.sp", workdir, header, netlist, ["rf_tohm", "c_pin_pf", "g_pin_ns"])
    booster = simulate("model/booster.sp", workdir, header, netlist,
                       ["c_on_diff_pf", "g_on_diff_ns", "c_on_cm_pf", "g_on_cm_ns", "c_off_diff_pf",
                        "g_off_diff_ns", "c_off_cm_pf", "g_off_cm_ns", "r_mohm"])
    pin_currents = simulate("model/pin_noise.sp", workdir, header, netlist, ["isc_diff_10hz_fa", "isc_diff_100hz_fa"])
    pin_noise = pin_noise_parameters(os.path.join(workdir, "pin_noise"))
    parameters = model_parameters(caps, ota, icmfb, pin, booster, ota_fit, pin_noise)

    # MODEL AND TRANSISTORS
    model = run_model(parameters, workdir)
    channel = simulate("model/channel.sp", workdir, header, netlist, ["gain_nc_db", "op_dev_mv"],
                       {"r_electrode": R_ELECTRODE, "c_electrode": C_ELECTRODE})

    # FIGURES
    printed = {
        "a0_db": 20 * math.log10(ota_fit["a0"]), "f_ota_hz": ota_fit["f_pole"],
        "c_miller_ff": ota_fit["c_miller_pf"] * 1e3,
        "cneg_pf": -booster["c_on_diff_pf"], "r_mohm": booster["r_mohm"],
        "cin_pf": caps["cin_pf"], "cf_pf": caps["cf_pf"],
        "en_white_nv": parameters["EN_WHITE"] * 1e9, "f_flicker_hz": parameters["F_FLICKER"],
        "isc_diff_10hz_fa": pin_currents["isc_diff_10hz_fa"], "isc_diff_100hz_fa": pin_currents["isc_diff_100hz_fa"],
        "in_white_fa": parameters["IN_WHITE"] * 1e15, "f_in_flicker_hz": parameters["F_IN_FLICKER"],
    }
    printed.update({name: model[name] for name in MODEL_FIGURES})
    printed["gain_nc_model_db"] = model["gain_nc_model_db"]
    printed["resid_model_pct"] = model["resid_model_pct"]
    printed["gain_nc_db"] = channel["gain_nc_db"]
    printed["op_dev_mv"] = channel["op_dev_mv"]
    printed["err_db"] = agreement(model["gain_nc_model_db"], channel["gain_nc_db"])
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
