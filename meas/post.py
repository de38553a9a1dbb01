"""Figures of the benches, from the data files that their decks write into the run folder.

Usage: python3 -m meas.post BENCH [FOLDER]; FOLDER defaults to $SIGNOFF_DIR. Prints 'name = value'.
"""

import os
import sys

import numpy as np

from meas import signals
from meas.signals import MeasureError

CARRIER_HZ = 40e6
RANGE_MV = (25, 44, 79, 141, 250)
LEVEL_MV = 79
HD3_MV = 250
MARGIN_MV = (25, 250)
SETTLE_FROM_US = 0.3


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def supply_volts():
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is {text!r}: the supply, which sets the slicer's threshold, is unknown") from None


def fine_window(table):
    """The measured part of a fine transient: all but its first 0.3 us."""
    start = table["time"][0] + SETTLE_FROM_US * 1e-6
    if table["time"][-1] - start < 8 / CARRIER_HZ:
        raise MeasureError("the fine transient is shorter than 0.3 us plus 8 cycles")
    return start


def margins(table):
    """Smallest Vds - Vdsat, over the window, of each device whose vectors the deck wrote."""
    found = {}
    for name in table:
        if name.startswith("vds_"):
            device = name[4:]
            if f"vdsat_{device}" not in table:
                raise MeasureError(f"vds_{device} has no vdsat_{device}")
            found[device] = float(np.min(table[name] - table[f"vdsat_{device}"]))
    return found


def smallest_margin(table, source, level):
    """Print and return the smallest Vds - Vdsat at one level, naming its device."""
    found = margins(table)
    if not found:
        raise MeasureError(f"{source} holds no vds_/vdsat_ pairs of the quad and control devices")
    device = min(found, key=found.get)
    say(f"margin_{level}mv_mv", 1e3 * found[device])
    print(f"note: smallest Vds - Vdsat at {level} mV is {device}'s", flush=True)
    return found[device]


def chain_range(folder):
    vdd = supply_volts()
    phases, amplitudes = [], []
    worst_margin = None
    for level in RANGE_MV:
        table = signals.read_table(os.path.join(folder, f"range_{level}.txt"), ["time", "emf", "vout", "car", "idd"])
        time = table["time"]
        start = fine_window(table)
        keep = time >= start
        phase = signals.phase_deg(time, table["vout"], table["emf"], CARRIER_HZ, start)
        size = signals.amplitude(time, table["vout"], start)
        phases.append(phase)
        amplitudes.append(size)
        say(f"phase_{level}mv_deg", phase)
        say(f"vout_{level}mv_mv", 1e3 * size)
        say("duty_pct", signals.duty_pct(time, table["car"], vdd / 2, start))
        say("idd_ma", -1e3 * float(np.trapezoid(table["idd"][keep], time[keep]) / (time[keep][-1] - time[keep][0])))
        if level == LEVEL_MV:
            say("vout_mv", 1e3 * size)
        if level == HD3_MV:
            say("hd3_pct", signals.harmonic_pct(time, table["vout"], CARRIER_HZ, 3, start))
        if level in MARGIN_MV:
            margin = smallest_margin(table, f"range_{level}.txt", level)
            worst_margin = margin if worst_margin is None else min(worst_margin, margin)
    say("ampm_deg", signals.phase_range_deg(phases))
    say("spread_db", signals.spread_db(amplitudes))
    say("margin_mv", 1e3 * worst_margin)


def chain_am(folder):
    vdd = supply_volts()
    table = signals.read_table(os.path.join(folder, "am.txt"), ["time", "emf", "vout", "car"])
    start = fine_window(table)
    _, lags = signals.cycle_phases_deg(table["time"], table["car"], table["emf"], CARRIER_HZ, start, vdd / 2)
    if (table["time"][-1] - start) < 2e-6:
        raise MeasureError("fewer than two 1 MHz AM periods measured")
    _, sizes = signals.cycle_amplitudes(table["time"], table["vout"], start)
    say("phase_pp_deg", float(lags.max() - lags.min()))
    say("vout_am_pct", 100 * float((sizes.max() - sizes.min()) / (sizes.max() + sizes.min())))


def step_times(time, envelope):
    """Start of each ramp of the source's amplitude control; exactly two are expected."""
    moving = np.abs(np.diff(envelope)) > 1e-6 * np.max(np.abs(envelope))
    starts = np.nonzero(moving & ~np.concatenate([[False], moving[:-1]]))[0]
    if len(starts) != 2:
        raise MeasureError(f"the amplitude control makes {len(starts)} steps, not 2")
    return float(time[starts[0]]), float(time[starts[1]])


def chain_step(folder):
    worst = None
    for run in ("step_high", "step_low"):
        table = signals.read_table(os.path.join(folder, f"{run}.txt"), ["time", "vout", "amp"])
        step1, step2 = step_times(table["time"], table["amp"])
        ends, sizes = signals.cycle_amplitudes(table["time"], table["vout"])
        for step, until, name in ((step1, step2, "up"), (step2, table["time"][-1], "down")):
            value = signals.settle_us(ends, sizes, step, until)
            say(f"settle_{run}_{name}_us", value)
            worst = value if worst is None else max(worst, value)
    say("settle_us", worst)


def slicer(folder):
    vdd = supply_volts()
    car, vga = {}, {}
    for level in (100, 200):
        table = signals.read_table(os.path.join(folder, f"slicer_{level}.txt"), ["time", "emf", "vout", "car"])
        time = table["time"]
        start = fine_window(table)
        size = signals.amplitude(time, table["vout"], start)
        car[level] = signals.phase_deg(time, table["car"], table["emf"], CARRIER_HZ, start, vdd / 2)
        vga[level] = signals.phase_deg(time, table["vout"], table["emf"], CARRIER_HZ, start)
        say(f"vout_{level}_mv", 1e3 * size)
        say(f"duty_{level}_pct", signals.duty_pct(time, table["car"], vdd / 2, start))
    say("ampm_deg", signals.phase_range_deg([car[100], car[200]]))
    say("vga_ampm_deg", signals.phase_range_deg([vga[100], vga[200]]))
    sweep = signals.read_table(os.path.join(folder, "hysteresis.txt"), ["time", "vin", "out"])
    # the sweep first falls from 0 to its lowest point, then rises and falls once
    bottom = int(np.argmin(sweep["vin"][: int(np.argmax(sweep["vin"])) + 1]))
    say("hyst_mv", 1e3 * signals.hysteresis(sweep["vin"][bottom:], sweep["out"][bottom:], vdd / 2))


def vga(folder):
    phases, worst = [], None
    for level in MARGIN_MV:
        table = signals.read_table(os.path.join(folder, f"vga_{level}.txt"), ["time", "emf", "vout"])
        start = fine_window(table)
        phases.append(signals.phase_deg(table["time"], table["vout"], table["emf"], CARRIER_HZ, start))
        say(f"vout_{level}mv_mv", 1e3 * signals.amplitude(table["time"], table["vout"], start))
        margin = smallest_margin(table, f"vga_{level}.txt", level)
        worst = margin if worst is None else min(worst, margin)
    say("ampm_deg", signals.phase_range_deg(phases))
    say("margin_mv", 1e3 * worst)


BENCHES = {"chain_range": chain_range, "vga": vga, "chain_am": chain_am, "chain_step": chain_step, "slicer": slicer}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m meas.post {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder or not os.path.isdir(folder):
        print(f"meas.post: no run folder {folder!r} (give one, or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    print(f"meas.post: {argv[1]} figures from {folder}", flush=True)
    try:
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"meas.post: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
