"""Verilog-A model of the chain, fitted from block runs at the run's corner, against the transistors.

Usage: python3 -m meas.model, from the project root, with SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST set. Everything is written into SIGNOFF_DIR. Prints 'name = value'.
"""

import math
import os
import re
import shutil
import subprocess
import sys
import time as clock

import numpy as np

from meas import law, signals
from meas.post import say
from meas.signals import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCE = os.path.join(ROOT, "model", "agc.va")
TEMPLATES = os.path.join(ROOT, "benches", "model")
BENCHES = os.path.join(ROOT, "benches")

CARRIER_HZ = 40e6
OMEGA = 2 * math.pi * CARRIER_HZ
SOURCE_OHM = 200.0
LEVELS_MV = (25, 44, 79, 141, 250)
CORNER_LEVEL_MV = 79
VC_POINTS = 16
VC_BELOW = 0.8
VC_ABOVE = 1.2
K3_LEVEL_MV = 250
K3_VC_SHARE = 1 / 3
TR_FROM_US = 0.3
MODEL_FROM_US = 7.5
MODEL_WANDER_PCT = 0.2
AM_LEVEL_MV = 80
AM_DEPTH = 0.3
AM_HZ = 1e3
AM_CYCLES = 2
AM_FROM_US = 7.5
AM_TOLERANCE = 0.02
SHARP = 16
POLE_TOLERANCE = 0.05

# the sign-off's settings for every ngspice run; hsa reads the kit's expressions as the other benches do
SPICEINIT = """set num_threads=1
set numdgt=10
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
"""

# what in an ngspice log means that a run failed, though ngspice exited 0
FAILURES = re.compile(r"^.*(\berror\b|failed!|transient op finished|timestep too small|simulation\(s\) aborted"
                      r"|simulation interrupted|no such vector|unknown model|can't find model).*$",
                      re.IGNORECASE | re.MULTILINE)


# decks

def fill(template, values):
    """The template with each @NAME@ replaced; a token left over, or a value not used, is an error."""
    text = template
    for name, value in values.items():
        token = f"@{name}@"
        if token not in text:
            raise MeasureError(f"the template has no {token}")
        text = text.replace(token, str(value))
    left = sorted(set(re.findall(r"@[A-Z_0-9]+@", text)))
    if left:
        raise MeasureError(f"the template's {', '.join(left)} got no value")
    return text


def log_failure(text):
    """The first line of an ngspice log that says the run failed, or None."""
    match = FAILURES.search(text)
    return match.group(0).strip() if match else None


def run_deck(folder, name, values):
    """Write a deck from benches/model/NAME.sp into the folder and run ngspice on it, one run at a time."""
    with open(os.path.join(TEMPLATES, f"{name}.sp")) as handle:
        deck = fill(handle.read(), values)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(folder, f"{name}.log")
    print(f"model: running {name}.sp", flush=True)
    start = clock.monotonic()
    with open(log, "w") as handle:
        try:
            code = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT).returncode
        except FileNotFoundError:
            raise MeasureError("ngspice is not on the path") from None
    with open(log, errors="replace") as handle:
        failure = log_failure(handle.read())
    if code != 0:
        raise MeasureError(f"{name}.sp: ngspice exited with {code}; see {log}")
    if failure:
        raise MeasureError(f"{name}.sp failed: '{failure}'; see {log}")
    print(f"model: {name}.sp took {clock.monotonic() - start:.0f} s", flush=True)


def compile_model(folder):
    """Compile model/agc.va with OpenVAF into the folder."""
    if shutil.which("openvaf") is None:
        raise MeasureError("openvaf is not on the path: the model cannot be compiled")
    target = os.path.join(folder, "agc.osdi")
    result = subprocess.run(["openvaf", MODEL_SOURCE, "-o", target], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(target):
        raise MeasureError(f"openvaf failed on {MODEL_SOURCE}: {result.stdout.strip()} {result.stderr.strip()}")
    return target


def number_list(values, digits=6):
    return " ".join(f"{value:.{digits}g}" for value in values)


# measurements

def ampm_error_deg(model_deg, transistor_deg):
    """Largest difference of the two phase-against-level curves, each taken about its own mean."""
    model_deg, transistor_deg = np.asarray(model_deg, dtype=float), np.asarray(transistor_deg, dtype=float)
    if model_deg.shape != transistor_deg.shape or model_deg.ndim != 1 or len(model_deg) < 2:
        raise MeasureError("the comparison needs one phase per level from each, at two levels or more")
    if not (np.all(np.isfinite(model_deg)) and np.all(np.isfinite(transistor_deg))):
        raise MeasureError("a phase that is not finite")
    curves = []
    for phases in (model_deg, transistor_deg):
        unwrapped = phases[0] + np.array([math.remainder(phase - phases[0], 360.0) for phase in phases])
        curves.append(unwrapped - unwrapped.mean())
    return float(np.max(np.abs(curves[0] - curves[1])))


def am_depth(ends, amplitudes, start, frequency, cycles):
    """(mean, modulation depth) of cycle amplitudes fitted with A0 + a cos + b sin at frequency.

    Only cycles that end within the whole modulation cycles after start are used.
    """
    ends, amplitudes = np.asarray(ends, dtype=float), np.asarray(amplitudes, dtype=float)
    if ends.shape != amplitudes.shape or ends.ndim != 1:
        raise MeasureError("cycle times and amplitudes must be equal 1-D arrays")
    stop = start + cycles / frequency
    keep = (ends >= start) & (ends <= stop)
    if keep.sum() < 20 * cycles:
        raise MeasureError(f"{keep.sum()} carrier cycles in {cycles} modulation cycles; {20 * cycles} needed")
    if ends[keep][-1] < stop - 0.01 / frequency:
        raise MeasureError(f"the run ends before {cycles} whole modulation cycles")
    angle = 2 * math.pi * frequency * (ends[keep] - start)
    basis = np.column_stack([np.ones_like(angle), np.cos(angle), np.sin(angle)])
    (centre, cosine, sine), *_ = np.linalg.lstsq(basis, amplitudes[keep], rcond=None)
    if centre <= 0:
        raise MeasureError("the mean amplitude is not positive")
    return float(centre), float(math.hypot(cosine, sine) / centre)


def suppression_db(depth_in, depth_out):
    """AM suppression: input modulation depth over output modulation depth, in dB."""
    if not depth_in > 0 or not depth_out > 0:
        raise MeasureError(f"modulation depths {depth_in:g} in, {depth_out:g} out: both must be positive")
    return 20 * math.log10(depth_in / depth_out)


# fits

def fit_squarer(amplitudes, squared):
    """(beta_sq, k4) of Isq = beta_sq/4 v^2 (1 - k4 v^2), eq. (16), from the mean squared part at each amplitude."""
    amplitudes, squared = np.asarray(amplitudes, dtype=float), np.asarray(squared, dtype=float)
    if amplitudes.shape != squared.shape or len(squared) < 2:
        raise MeasureError("the squarer fit needs a squared current at each of two amplitudes or more")
    if np.any(amplitudes <= 0) or np.any(squared <= 0):
        raise MeasureError(f"a squared current that is not positive: {list(squared)}")
    # mean of v^2 over a sine is a^2/2, of v^4 is 3 a^4/8; rows weighted relatively
    basis = np.column_stack([amplitudes ** 2 / 2, -3 * amplitudes ** 4 / 8]) / squared[:, None]
    (quarter, compression), *_ = np.linalg.lstsq(basis, np.ones_like(squared), rcond=None)
    if quarter <= 0:
        raise MeasureError("the squarer fit gives no positive conversion factor")
    return 4 * quarter, compression / quarter


def soft_ceiling(vlaw, vc_max, sharp=SHARP):
    return (vlaw ** -sharp + vc_max ** -sharp) ** (-1 / sharp)


def fit_law(currents, vcs, vc_max, sharp=SHARP):
    """(vc1, if1, n0, n1) of Vc = vc1 (IF/if1)^-(n0 + n1 u), u = ln(IF/if1), under the ceiling.

    Eq. (17) has the exponent 1/2; the MOS loop and the filter's mirrors move it. The ceiling's
    soft minimum is undone at each point first, so the law is fitted under it; if1 is the
    geometric mean of the currents.
    """
    currents, vcs = np.asarray(currents, dtype=float), np.asarray(vcs, dtype=float)
    if currents.shape != vcs.shape or len(vcs) < 3:
        raise MeasureError("the law fit needs a Vc at each of three currents or more")
    if np.any(currents <= 0) or np.any(vcs <= 0):
        raise MeasureError("a filtered current or Vc that is not positive")
    if np.any(vcs >= vc_max):
        raise MeasureError(f"Vc {max(vcs):.4g} V reaches the ceiling {vc_max:.4g} V: no law to fit there")
    vlaw = (vcs ** -sharp - vc_max ** -sharp) ** (-1 / sharp)
    if1 = float(math.exp(np.mean(np.log(currents))))
    u = np.log(currents / if1)
    basis = np.column_stack([np.ones_like(u), -u, -u ** 2])
    (log_vc1, n0, n1), *_ = np.linalg.lstsq(basis, np.log(vlaw), rcond=None)
    if n0 <= 0:
        raise MeasureError(f"the law's exponent is {n0:.3g}: Vc does not fall as IF rises")
    return float(math.exp(log_vc1)), if1, float(n0), float(n1)


def law_vc(current, vc1, if1, n0, n1, vc_max, sharp=SHARP, if_min=1e-12):
    """Vc of the fitted law, as model/agc.va computes it."""
    u = math.log(max(current, if_min) / if1)
    return soft_ceiling(vc1 * math.exp(-(n0 + n1 * u) * u), vc_max, sharp)


def fit_output(impedance, frequency=CARRIER_HZ):
    """(ro, cout) of a differential output impedance: Ro || Cout."""
    admittance = 1 / complex(impedance)
    if admittance.real <= 0 or admittance.imag <= 0:
        raise MeasureError(f"the output impedance {impedance:.4g} ohm is not a resistor with a capacitor")
    return 1 / admittance.real, admittance.imag / (2 * math.pi * frequency)


def single_pole(frequencies, impedances, tolerance=POLE_TOLERANCE):
    """(ro, cout) at the carrier, after checking that Ro || Cout holds over the sweep within tolerance."""
    frequencies = np.asarray(frequencies, dtype=float)
    near = np.nonzero(np.isclose(frequencies, CARRIER_HZ, rtol=1e-6))[0]
    if len(near) != 1:
        raise MeasureError("the output impedance sweep holds no point at the carrier")
    fits = np.array([fit_output(z, f) for f, z in zip(frequencies, impedances)])
    ro, cout = fits[near[0]]
    spread = np.max(np.abs(fits / [ro, cout] - 1), axis=0)
    if np.any(spread > tolerance):
        raise MeasureError(f"the output is not one pole: Ro moves {100 * spread[0]:.1f} % and Cout "
                           f"{100 * spread[1]:.1f} % over {frequencies.min() / 1e6:g} to {frequencies.max() / 1e6:g} MHz")
    return float(ro), float(cout)


def fit_input(pins):
    """(rin, cin) of the differential input seen from the 200 ohm source, from the pins against a 1 V EMF."""
    pins = np.asarray(pins, dtype=complex)
    admittance = np.mean((1 - pins) / (SOURCE_OHM * pins))
    if admittance.imag <= 0:
        raise MeasureError("the pins lead the EMF: no input capacitance to fit")
    # a conductance too small to resolve leaves a large resistor
    rin = 1 / admittance.real if admittance.real > 1e-9 else 1e9
    return rin, admittance.imag / OMEGA


def output_pole(ro, cout):
    return 1 / (2 * math.pi * ro * cout)


def fit_gain(vcs, gains):
    """(alpha_m, a2, a4) of A = alpha_m Vc (1 + a2 Vc^2 + a4 Vc^4), eq. (5), from gains below the pole."""
    vcs, gains = np.asarray(vcs, dtype=float), np.asarray(gains, dtype=float)
    if vcs.shape != gains.shape or len(vcs) < 3:
        raise MeasureError("the gain fit needs a gain at each of three Vc or more")
    if np.any(vcs <= 0) or np.any(gains <= 0):
        raise MeasureError("a Vc or gain that is not positive")
    per_volt = gains / vcs
    basis = np.column_stack([np.ones_like(vcs), vcs ** 2, vcs ** 4]) / per_volt[:, None]
    (alpha, bend2, bend4), *_ = np.linalg.lstsq(basis, np.ones_like(vcs), rcond=None)
    if alpha <= 0:
        raise MeasureError("the gain fit gives no positive gain per volt")
    return float(alpha), float(bend2 / alpha), float(bend4 / alpha)


def gain_law(vcs, alpha_m, a2, a4):
    vcs = np.asarray(vcs, dtype=float)
    return alpha_m * vcs * (1 + a2 * vcs ** 2 + a4 * vcs ** 4)


def fit_zero(vcs, phases_rad, gains, ro):
    """(phi0, dc0, dc2, dc4) of the phase against Vc below the pole: phi0 - w Ro dCgd(Vc) / A(Vc), eq. (6).

    dCgd = dc0 + dc2 Vc^2 + dc4 Vc^4. The zero's phase is a few mrad, so its arctangent is
    taken as its argument.
    """
    vcs, phases_rad, gains = (np.asarray(x, dtype=float) for x in (vcs, phases_rad, gains))
    if not vcs.shape == phases_rad.shape == gains.shape or len(vcs) < 5:
        raise MeasureError("the zero fit needs a phase and gain at each of five Vc or more")
    if np.any(gains <= 0):
        raise MeasureError("a gain that is not positive")
    phases_rad = np.unwrap(phases_rad)
    lever = -OMEGA * ro / gains
    basis = np.column_stack([np.ones_like(vcs), lever, lever * vcs ** 2, lever * vcs ** 4])
    (phi0, dc0, dc2, dc4), *_ = np.linalg.lstsq(basis, phases_rad, rcond=None)
    return float(phi0), float(dc0), float(dc2), float(dc4)


def fit_k3(vpin, vout, pole_hz):
    """k3 of i = g (v + k3 v^3), eq. (8), from the pins' and output's phasors (harmonics 1 and 3).

    The output pole is taken out of each harmonic first, and the compression that k3 gives
    the fundamental is allowed for.
    """
    def pole(frequency):
        return 1 / (1 + 1j * frequency / pole_hz)
    ratio = 4 * (vout[3] / pole(3 * CARRIER_HZ)) / ((vout[1] / pole(CARRIER_HZ)) * vpin[1] ** 2)
    size = abs(vpin[1]) ** 2
    return float(ratio.real / (1 - 0.75 * ratio.real * size))


def fit_slicer(vin, vout):
    """(gain, vmid, vsw, voff) of vmid + vsw tanh(gain (vin - voff) / vsw) from a DC sweep."""
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    if vin.shape != vout.shape or len(vin) < 5 or np.any(np.diff(vin) <= 0):
        raise MeasureError("the slicer sweep needs a rising input of five points or more")
    vmid = 0.5 * (vout.max() + vout.min())
    vsw = 0.5 * (vout.max() - vout.min())
    if vsw <= 0:
        raise MeasureError("the slicer output does not move")
    voff = signals.threshold(vin, vout, vmid)
    # slope where tanh is still within 6 % of straight, else the crossing segment
    near = np.abs(vout - vmid) < 0.25 * vsw
    if near.sum() >= 3 and np.all(np.diff(np.nonzero(near)[0]) == 1):
        gain = float(np.polyfit(vin[near], vout[near], 1)[0])
    else:
        index = min(max(int(np.searchsorted(vin, voff)) - 1, 0), len(vin) - 2)
        gain = float((vout[index + 1] - vout[index]) / (vin[index + 1] - vin[index]))
    return gain, float(vmid), float(vsw), voff


# the runs

def level_window(table, level_mv, start):
    """The EMF must be the run's level within 2 % over the measured window."""
    keep = table["time"] >= start
    law.check_level(table["time"][keep], table["emf"][keep], level_mv)


def control_path(folder):
    """Transistors: Vc, squared current and filtered current at each level; ceiling; corner."""
    run_deck(folder, "control", {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
                                 "BENCHES": BENCHES, "LEVELS": number_list(LEVELS_MV),
                                 "CORNER_LEVEL": CORNER_LEVEL_MV})
    vc_max = float(signals.read_means(os.path.join(folder, "ctl_ceiling.txt"), 1)[0])
    if vc_max <= 0:
        raise MeasureError(f"Vc with no signal is {vc_max:.4g} V: no ceiling")
    pins, squared, filtered, vcs = [], [], [], []
    for level in LEVELS_MV:
        table = signals.read_table(os.path.join(folder, f"ctl_{level}.txt"),
                                   ["time", "emf", "vpin", "vc", "isq", "iref", "iif"])
        time = table["time"]
        law.check_level(time, table["emf"], level)
        pins.append(signals.amplitude(time, table["vpin"]))
        squared.append(signals.time_mean(time, table["isq"]) - signals.time_mean(time, table["iref"]))
        filtered.append(signals.time_mean(time, table["iif"]))
        vcs.append(signals.time_mean(time, table["vc"]))
    sweep = signals.read_table(os.path.join(folder, "ctl_ac.txt"), ["frequency", "gain"])
    fc = signals.corner_hz(sweep["frequency"], sweep["gain"])
    return {"vc_max": vc_max, "pins": np.array(pins), "squared": np.array(squared),
            "filtered": np.array(filtered), "vcs": np.array(vcs), "fc": fc}


def vga_small_signal(folder, vcs):
    """Transistors: output and pins against a 1 V EMF at 40 MHz over Vc; output impedance, one pole."""
    run_deck(folder, "vga_ac", {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
                                "BENCHES": BENCHES, "VC_LIST": number_list(vcs),
                                "VC_MID": f"{math.sqrt(vcs[0] * vcs[-1]):.6g}"})
    table = signals.read_table(os.path.join(folder, "vga_ac.txt"), ["ac_vc", "out_re", "out_im", "pin_re", "pin_im"])
    if len(table["ac_vc"]) != len(vcs) or not np.allclose(table["ac_vc"], vcs, rtol=1e-4):
        raise MeasureError("vga_ac.txt does not hold the Vc list that was asked for")
    zout = signals.read_table(os.path.join(folder, "vga_zout.txt"), ["frequency", "z_re", "z_im"])
    return (table["ac_vc"], table["out_re"] + 1j * table["out_im"], table["pin_re"] + 1j * table["pin_im"],
            single_pole(zout["frequency"], zout["z_re"] + 1j * zout["z_im"]))


def slicer_sweep(folder):
    """Transistors: the slicer's transfer curve (swing, offset) and, finer, its gain at the crossing."""
    run_deck(folder, "slicer_dc", {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
                                   "BENCHES": BENCHES})
    coarse = signals.read_table(os.path.join(folder, "slicer_dc.txt"), ["vin", "vout"])
    fine = signals.read_table(os.path.join(folder, "slicer_fine.txt"), ["vin", "vout"])
    _, vmid, vsw, voff = fit_slicer(coarse["vin"], coarse["vout"])
    gain, *_ = fit_slicer(fine["vin"], fine["vout"])
    return gain, vmid, vsw, voff


def vga_levelled(folder, vcs, vc_k3):
    """Transistors: the block at each level with its control path's Vc, and the k3 run."""
    runs = [f"tr_{level}" for level in LEVELS_MV] + ["tr_k3"]
    levels = list(LEVELS_MV) + [K3_LEVEL_MV]
    run_deck(folder, "vga_tran", {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
                                  "BENCHES": BENCHES, "RUNS": " ".join(runs), "RUN_LEVELS": number_list(levels),
                                  "RUN_VCS": number_list(list(vcs) + [vc_k3]),
                                  "RUN_INDEXES": " ".join(str(k + 1) for k in range(len(runs)))})
    tables = {}
    for run, level in zip(runs, levels):
        table = signals.read_table(os.path.join(folder, f"{run}.txt"), ["time", "emf", "vout", "vpin"])
        start = table["time"][0] + TR_FROM_US * 1e-6
        level_window(table, level, start)
        tables[run] = (table, start)
    return tables


def model_cards(vga, control, slicer):
    def card(name, kind, values):
        return f".model {name} {kind} " + " ".join(f"{key}={value:.8g}" for key, value in values.items())
    return "\n".join([card("agc_vga_fit", "agc_vga", vga), card("agc_control_fit", "agc_control", control),
                      card("agc_slicer_fit", "agc_slicer", slicer)])


def model_runs(folder, osdi, cards):
    run_deck(folder, "chain", {"OSDI": osdi, "MODELS": cards, "LEVELS": number_list(LEVELS_MV),
                               "AM_LEVEL": AM_LEVEL_MV, "AM_DEPTH": AM_DEPTH, "AM_FROM": f"{AM_FROM_US:g}u",
                               "AM_STOP": f"{AM_FROM_US * 1e-6 + AM_CYCLES / AM_HZ:.7g}"})


def wander_pct(time, vc, settle_s, window_s=0.5e-6):
    """Vc's mean over the last window against the window that ends where the measured part starts."""
    early = (time >= settle_s - window_s) & (time < settle_s)
    late = time >= time[-1] - window_s
    if early.sum() < 10 or late.sum() < 10:
        raise MeasureError("too few samples to see whether Vc holds still")
    first, last = signals.time_mean(time[early], vc[early]), signals.time_mean(time[late], vc[late])
    return 100 * abs(last - first) / abs(last)


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ.get(key, "")):
            raise MeasureError(f"{key} is {os.environ.get(key)!r}: not a file")
    if not folder or not os.path.isdir(folder):
        raise MeasureError(f"SIGNOFF_DIR is {folder!r}: not a folder")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    osdi = compile_model(folder)

    # control path: squarer, filter, inverse square root
    control = control_path(folder)
    beta_sq, k4 = fit_squarer(control["pins"], control["squared"])
    ires = float(control["filtered"][0] - control["squared"][0])
    vc1, if1, n0, n1 = fit_law(control["squared"] + ires, control["vcs"], control["vc_max"])
    say("model_beta_sq_ua_per_v2", 1e6 * beta_sq)
    say("model_k4_per_v2", k4)
    say("model_fc_khz", 1e-3 * control["fc"])
    say("model_ires_na", 1e9 * ires)
    say("model_vc_max_mv", 1e3 * control["vc_max"])
    say("model_law_vc1_mv", 1e3 * vc1)
    say("model_law_if1_na", 1e9 * if1)
    say("model_law_n0", n0)
    say("model_law_n1", n1)
    for level, vc in zip(LEVELS_MV, control["vcs"]):
        say(f"tr_vc_{level}mv_mv", 1e3 * vc)

    # VGA small signal over the Vc that the levels use
    lowest, highest = VC_BELOW * control["vcs"].min(), min(VC_ABOVE * control["vcs"].max(), control["vc_max"])
    grid = np.geomspace(lowest, highest, VC_POINTS)
    vcs, outputs, pins, (ro, cout) = vga_small_signal(folder, grid)
    rin, cin = fit_input(pins)
    pole_hz = output_pole(ro, cout)
    below_pole = (outputs / pins) * (1 + 1j * CARRIER_HZ / pole_hz)
    alpha_m, a2, a4 = fit_gain(vcs, np.abs(below_pole))
    phi0, dc0, dc2, dc4 = fit_zero(vcs, np.angle(below_pole), gain_law(vcs, alpha_m, a2, a4), ro)
    say("model_rin_kohm", 1e-3 * rin)
    say("tr_cin_ff", 1e15 * cin)
    say("model_ro_kohm", 1e-3 * ro)
    say("model_cout_ff", 1e15 * cout)
    say("model_pole_mhz", 1e-6 * pole_hz)
    say("model_alpha_m_per_v", alpha_m)
    say("model_a2_per_v2", a2)
    say("model_a4_per_v4", a4)
    say("model_dc0_ff", 1e15 * dc0)
    say("model_dc2_ff_per_v2", 1e15 * dc2)
    say("model_dc4_ff_per_v4", 1e15 * dc4)
    residual = np.degrees(np.unwrap(np.angle(below_pole)) - (phi0 - OMEGA * ro * (dc0 + dc2 * vcs ** 2 + dc4 * vcs ** 4)
                                                             / gain_law(vcs, alpha_m, a2, a4)))
    say("model_zero_fit_residual_deg", float(np.max(np.abs(residual))))

    # slicer
    slicer_gain, vmid, vsw, voff = slicer_sweep(folder)
    say("model_slicer_gain", slicer_gain)
    say("model_slicer_swing_v", 2 * vsw)
    say("model_slicer_offset_mv", 1e3 * voff)

    # transistors levelled at each level's Vc, and the third-order run at a low gain
    vc_k3 = K3_VC_SHARE * control["vcs"][LEVELS_MV.index(K3_LEVEL_MV)]
    tables = vga_levelled(folder, control["vcs"], vc_k3)
    table, start = tables["tr_k3"]
    k3 = fit_k3(signals.phasors(table["time"], table["vpin"], CARRIER_HZ, start),
                signals.phasors(table["time"], table["vout"], CARRIER_HZ, start), pole_hz)
    say("model_k3_per_v2", k3)
    transistor = []
    for level in LEVELS_MV:
        table, start = tables[f"tr_{level}"]
        transistor.append(signals.phase_deg(table["time"], table["vout"], table["emf"], CARRIER_HZ, start))
        say(f"tr_phase_{level}mv_deg", transistor[-1])
        say(f"tr_vout_{level}mv_mv", 1e3 * signals.amplitude(table["time"], table["vout"], start))

    # the model, levelled at each level, then 1 kHz AM
    cards = model_cards(
        {"rin": rin, "alpha_m": alpha_m, "a2": a2, "a4": a4, "ro": ro, "cout": cout,
         "dc0": dc0, "dc2": dc2, "dc4": dc4, "k3": k3},
        {"beta_sq": beta_sq, "k4": k4, "fc": control["fc"], "ires": ires, "vc1": vc1, "if1": if1, "n0": n0,
         "n1": n1, "vc_max": control["vc_max"], "sharp": SHARP},
        {"gain": slicer_gain, "vmid": vmid, "vsw": vsw, "voff": voff})
    model_runs(folder, osdi, cards)
    model = []
    for level in LEVELS_MV:
        table = signals.read_table(os.path.join(folder, f"model_{level}.txt"), ["time", "emf", "vout", "vc"])
        start = MODEL_FROM_US * 1e-6
        level_window(table, level, start)
        wander = wander_pct(table["time"], table["vc"], start)
        if wander > MODEL_WANDER_PCT:
            raise MeasureError(f"model at {level} mV: Vc moves {wander:.3f} % after levelling, over {MODEL_WANDER_PCT} %")
        keep = table["time"] >= start
        say(f"model_vc_{level}mv_mv", 1e3 * signals.time_mean(table["time"][keep], table["vc"][keep]))
        say(f"model_vout_{level}mv_mv", 1e3 * signals.amplitude(table["time"], table["vout"], start))
        model.append(signals.phase_deg(table["time"], table["vout"], table["emf"], CARRIER_HZ, start))
        say(f"model_phase_{level}mv_deg", model[-1])
    say("tr_ampm_deg", signals.phase_range_deg(transistor))
    say("model_ampm_deg", signals.phase_range_deg(model))
    say("ampm_err_deg", ampm_error_deg(model, transistor))

    table = signals.read_table(os.path.join(folder, "model_am1k.txt"), ["time", "emf", "vout"])
    start = AM_FROM_US * 1e-6
    ends, sizes = signals.cycle_amplitudes(table["time"], table["emf"])
    level_in, depth_in = am_depth(ends, sizes, start, AM_HZ, AM_CYCLES)
    if abs(level_in / (1e-3 * AM_LEVEL_MV) - 1) > AM_TOLERANCE or abs(depth_in / AM_DEPTH - 1) > AM_TOLERANCE:
        raise MeasureError(f"the AM run's EMF is {1e3 * level_in:.4g} mV at {100 * depth_in:.3g} %, "
                           f"not {AM_LEVEL_MV} mV at {100 * AM_DEPTH:g} %")
    ends, sizes = signals.cycle_amplitudes(table["time"], table["vout"])
    _, depth_out = am_depth(ends, sizes, start, AM_HZ, AM_CYCLES)
    say("model_am1k_depth_in_pct", 100 * depth_in)
    say("model_am1k_depth_out_pct", 100 * depth_out)
    say("am1k_db", suppression_db(depth_in, depth_out))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"meas.model: {error}", file=sys.stderr)
        sys.exit(1)
