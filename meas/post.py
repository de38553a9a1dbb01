"""Figures of the benches, from the data files that their decks write into the run folder.

Usage: python3 -m meas.post BENCH [FOLDER]; FOLDER defaults to $SIGNOFF_DIR. Prints 'name = value'.
"""

import math
import os
import sys

import numpy as np

from meas import law, signals
from meas.signals import MeasureError

CARRIER_HZ = 40e6
RANGE_MV = (25, 44, 79, 141, 250)
LEVEL_MV = 79
HD3_MV = 250
MARGIN_MV = (25, 250)
SETTLE_FROM_US = 0.3
WANDER_PCT = 1.0
# The chain benches restart each fine run from the levelled state and measure after a short lead-in.
LEVELLED_FROM_US = 0.1
# chain_am's lead-in is two AM periods longer: its coarse run levels at 1 ns steps and reltol 1e-3, and
# at fast transistors, 1.98 V and 0 C the fine run's own level lies about 1.5 % away, which it reaches
# in about 2 us. A scratch chain_am deck of 2026-12-25 at that crossing with a 5 us fine run read its
# AM periods at 230.05, 233.06, 233.45, 233.57 and 233.55 mV: from 2.1 us its drift is 0.047 %. The
# deck with a 0.1 us lead-in read 0.71 %, which the drift check refuses.
AM_LEAD_US = 2.1
# Largest drift over a chain bench's measured window: between its halves (chain_range) or its two AM
# periods (chain_am, which also compares their phase peak to peak). The signoff sim runs of
# 2026-12-24 read at most 0.026 % and 0.0018 deg (chain_range at the four corners and in mismatch
# samples 1 and 2 at tt) and 0.038 %, 0.0014 deg and 0.0065 deg peak to peak (chain_am at tt). The
# ends of 5 us fine runs at tt, levelled by themselves, read 0.008 % and 0.0006 deg over 0.5 us, and
# 0.025 %, 0.0002 deg and 0.0054 deg peak to peak over two AM periods. The restart that held the
# filter capacitor alone read up to 2.0 % and 0.25 deg (44 mV at ff_hot), and 0.29 % and 0.012 deg
# in chain_am. A period's phase peak to peak is the spread of 40 single cycles, each with about
# 0.01 deg of step jitter: at ss_hot two levelled periods (12 us coarse run, a signoff sim of
# 2026-12-24) differed by 0.029 deg in peak to peak, with no drift in mean phase
# (0.004 deg) or level (0.027 %), so peak to peak is held to 0.05 deg.
DRIFT_AMP_PCT = 0.1
DRIFT_PHASE_DEG = 0.005
DRIFT_PP_DEG = 0.05
AM_HZ = 1e6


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


def levelled_window(table, name, lead_us=LEVELLED_FROM_US):
    """The measured part of a fine run that starts from the levelled state: all but its lead-in."""
    start = table["time"][0] + lead_us * 1e-6
    if table["time"][-1] - start < 8 / CARRIER_HZ:
        raise MeasureError(f"{name}: the fine run is shorter than its {lead_us:g} us lead-in plus 8 cycles")
    return start


def held_still(name, amp_pct, phase_deg, pp_deg=None):
    """Refuse a measured window whose output still moves: the chain was not levelled."""
    moved = [f"{amp_pct:.3g} % in amplitude", f"{phase_deg:.3g} deg in phase"]
    bound = [f"{DRIFT_AMP_PCT:g} %", f"{DRIFT_PHASE_DEG:g} deg"]
    still = amp_pct <= DRIFT_AMP_PCT and phase_deg <= DRIFT_PHASE_DEG
    if pp_deg is not None:
        moved.append(f"{pp_deg:.3g} deg in phase peak to peak")
        bound.append(f"{DRIFT_PP_DEG:g} deg")
        still = still and pp_deg <= DRIFT_PP_DEG
    if not still:
        raise MeasureError(f"{name}: the output moves by {', '.join(moved[:-1])} and {moved[-1]} over the measured "
                           f"window, more than {', '.join(bound[:-1])} and {bound[-1]}: the chain is not levelled")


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


def levelled_vc(folder, level):
    """Vc at the end of the coarse run, which must hold still: a wandering Vc is no levelled state."""
    means = signals.read_means(os.path.join(folder, f"wander_{level}.txt"), 4)
    wander = signals.wander_pct(means)
    say(f"vc_{level}mv_v", float(means[-1]))
    if wander > WANDER_PCT:
        raise MeasureError(f"{level} mV: Vc wanders by {wander:.2f} % over the last 2 us of the coarse run, "
                           f"over {WANDER_PCT:g} %: the chain is not levelled (still settling, or a slow oscillation)")
    return wander


def chain_range(folder):
    vdd = supply_volts()
    phases, amplitudes, drifts = [], [], []
    worst_margin = None
    worst_wander = None
    for level in RANGE_MV:
        wander = levelled_vc(folder, level)
        worst_wander = wander if worst_wander is None else max(worst_wander, wander)
        name = f"range_{level}.txt"
        table = signals.read_table(os.path.join(folder, name), ["time", "emf", "vout", "car", "idd"])
        time = table["time"]
        start = levelled_window(table, name)
        keep = time >= start
        # Crossings are taken at the output's own mean: the untrimmed offset can exceed the
        # carrier at the low levels, and a cycle's mean crossing time does not move with it.
        offset = float(np.mean(table["vout"][keep]))
        drift = signals.drift(time, table["vout"], table["emf"], CARRIER_HZ, start, level=offset)
        held_still(f"{level} mV", *drift)
        drifts.append(drift)
        say(f"offset_{level}mv_mv", 1e3 * offset)
        phase = signals.phase_deg(time, table["vout"], table["emf"], CARRIER_HZ, start, level=offset)
        size = signals.amplitude(time, table["vout"], start)
        phases.append(phase)
        amplitudes.append(size)
        say(f"phase_{level}mv_deg", phase)
        say(f"vout_{level}mv_mv", 1e3 * size)
        say("duty_pct", signals.duty_pct(time, table["car"], vdd / 2, start))
        say("idd_ma", -1e3 * signals.time_mean(time[keep], table["idd"][keep]))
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
    say("vc_wander_pct", worst_wander)
    say("drift_amp_pct", max(amp for amp, _ in drifts))
    say("drift_phase_deg", max(phase for _, phase in drifts))


def chain_am(folder):
    vdd = supply_volts()
    table = signals.read_table(os.path.join(folder, "am.txt"), ["time", "emf", "vout", "car"])
    time = table["time"]
    start = levelled_window(table, "am.txt", AM_LEAD_US)
    periods = int(np.floor((time[-1] - start) * AM_HZ + 1e-6))
    if periods < 2:
        raise MeasureError("am.txt: fewer than two 1 MHz AM periods after the lead-in")
    stop = start + periods / AM_HZ
    centres, lags = signals.cycle_phases_deg(time, table["car"], table["emf"], CARRIER_HZ, start, vdd / 2)
    ends, sizes = signals.cycle_amplitudes(time, table["vout"], start)
    middles = ends - 0.5 / CARRIER_HZ
    lags, centres = lags[centres <= stop], centres[centres <= stop]
    sizes, middles = sizes[middles <= stop], middles[middles <= stop]
    # each AM period alone: its phase track and mean level must repeat in the next
    tracks, means, levels = [], [], []
    for period in range(periods):
        begin = start + period / AM_HZ
        inside = (centres > begin) & (centres <= begin + 1 / AM_HZ)
        cycles = (middles > begin) & (middles <= begin + 1 / AM_HZ)
        if inside.sum() != round(CARRIER_HZ / AM_HZ) or cycles.sum() != round(CARRIER_HZ / AM_HZ):
            raise MeasureError(f"am.txt: AM period {period + 1} holds {inside.sum()} phases and {cycles.sum()} "
                               f"amplitudes, not the {CARRIER_HZ / AM_HZ:g} carrier cycles of a period")
        tracks.append(float(lags[inside].max() - lags[inside].min()))
        means.append(float(np.mean(lags[inside])))
        levels.append(float(np.mean(sizes[cycles])))
    levels = np.array(levels)
    amp_pct = float(100 * (levels.max() - levels.min()) / np.mean(levels))
    phase = signals.phase_range_deg(means)
    pp = max(tracks) - min(tracks)
    held_still("am.txt", amp_pct, phase, pp)
    say("phase_pp_deg", float(lags.max() - lags.min()))
    say("vout_am_pct", 100 * float((sizes.max() - sizes.min()) / (sizes.max() + sizes.min())))
    say("drift_amp_pct", amp_pct)
    say("drift_phase_deg", phase)
    say("drift_pp_deg", pp)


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


SLICER_MV = (100, 200)
SLICER_WINDOW_US = 0.3
LEVEL_TOLERANCE = 0.05
STEADY_TOLERANCE = 0.02


def slicer_window(table):
    """The measured part of a slicer run: its last 0.3 us, and never its first 0.3 us."""
    return max(fine_window(table), table["time"][-1] - SLICER_WINDOW_US * 1e-6)


def on_level(name, sizes, target):
    """Refuse a drive level more than 5 % off its target, or an envelope that moves by 2 %."""
    size = float(np.mean(sizes))
    if not abs(size / target - 1) <= LEVEL_TOLERANCE:
        raise MeasureError(f"{name} is {1e3 * size:.4g} mV, more than {100 * LEVEL_TOLERANCE:g} % off its "
                           f"{1e3 * target:g} mV: the bench misses the level that its row states")
    if sizes.max() > (1 + STEADY_TOLERANCE) * sizes.min():
        raise MeasureError(f"{name}: the envelope moves from {1e3 * sizes.min():.4g} to {1e3 * sizes.max():.4g} mV "
                           f"over the window: not a steady level")
    return size


def slicer(folder):
    vdd = supply_volts()
    car, vga, sizes = {}, {}, {}
    for level in SLICER_MV:
        table = signals.read_table(os.path.join(folder, f"slicer_{level}.txt"), ["time", "emf", "vout", "car"])
        time = table["time"]
        start = slicer_window(table)
        size = signals.amplitude(time, table["vout"], start)
        _, sizes[level] = signals.cycle_amplitudes(time, table["vout"], start)
        car[level] = signals.phase_deg(time, table["car"], table["emf"], CARRIER_HZ, start, vdd / 2)
        vga[level] = signals.phase_deg(time, table["vout"], table["emf"], CARRIER_HZ, start)
        say(f"vout_{level}_mv", 1e3 * size)
        say(f"duty_{level}_pct", signals.duty_pct(time, table["car"], vdd / 2, start))
    for level in SLICER_MV:
        on_level(f"vout_{level}_mv", sizes[level], 1e-3 * level)
    say("ampm_deg", signals.phase_range_deg([car[100], car[200]]))
    say("vga_ampm_deg", signals.phase_range_deg([vga[100], vga[200]]))
    sweep = signals.read_table(os.path.join(folder, "hysteresis.txt"), ["time", "vin", "out"])
    # the sweep first falls from 0 to its lowest point, then rises and falls once
    bottom = int(np.argmin(sweep["vin"][: int(np.argmax(sweep["vin"])) + 1]))
    say("hyst_mv", 1e3 * signals.hysteresis(sweep["vin"][bottom:], sweep["out"][bottom:], vdd / 2))


START_MV = (25, 250)
# final level: the last 2 us, steady against the 2 us before it (past the row's 10 us in a 20 us run)
START_FINAL_CYCLES = 80
START_LEAST_MV = 20


def enable_edge(time, enable, vdd):
    """Time of the one rising edge of EN through VDD/2; a falling edge, or none, or two, fail."""
    rising, falling = signals.crossings(time, enable, vdd / 2)
    if len(rising) != 1 or len(falling) != 0:
        raise MeasureError(f"EN crosses VDD/2 {len(rising)} times rising and {len(falling)} times falling; "
                           "one rising edge expected")
    return float(rising[0])


def period_amplitudes(time, signal, start, frequency=CARRIER_HZ):
    """(end time, half the peak-to-peak) of each whole carrier period after start, counted from start.

    It needs no zero crossings, so it reads an output that grows from nothing; a flat output reads 1 nV.
    """
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 3:
        raise MeasureError("time and signal must be equal 1-D arrays of at least 3 points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    period = 1.0 / frequency
    count = int(np.floor((time[-1] - start) / period + 1e-6))
    if start < time[0] or count < 1:
        raise MeasureError(f"no whole carrier period between {start:g} s and the end of the run")
    edges = start + period * np.arange(count + 1)
    firsts, lasts = np.searchsorted(time, edges[:-1], "left"), np.searchsorted(time, edges[1:], "right")
    sizes = []
    for first, last in zip(firsts, lasts):
        if last - first < 4:
            raise MeasureError("fewer than 4 samples in a carrier period: the time step is too coarse")
        part = signal[first:last]
        sizes.append(max(0.5 * float(part.max() - part.min()), 1e-9))
    return edges[1:], np.array(sizes)


def chain_start(folder):
    vdd = supply_volts()
    worst = None
    for level in START_MV:
        table = signals.read_table(os.path.join(folder, f"start_{level}.txt"), ["time", "enable", "vout"])
        edge = enable_edge(table["time"], table["enable"], vdd)
        ends, sizes = period_amplitudes(table["time"], table["vout"], edge)
        try:
            value = signals.settle_us(ends, sizes, edge, final_cycles=START_FINAL_CYCLES)
        except MeasureError as error:
            raise MeasureError(f"{level} mV: {error}") from None
        final = float(np.mean(sizes[-START_FINAL_CYCLES:]))
        say(f"final_{level}mv_mv", 1e3 * final)
        if final < 1e-3 * START_LEAST_MV:
            raise MeasureError(f"{level} mV: the output ends at {1e3 * final:.3g} mV, under {START_LEAST_MV:g} mV: "
                               "the chain never started")
        say(f"start_{level}mv_us", value)
        worst = value if worst is None else max(worst, value)
    say("start_us", worst)


VGA_TOP_V = 0.38
VGA_LEVELLED_MV = 200
VGA_HD3_MV = (25, 79, 250)
VGA_FROM_US = 0.5


def gain_at(vcs, gains, vc):
    """The .ac gain at one Vc of the sweep, which must hold that point."""
    near = np.nonzero(np.isclose(vcs, vc, rtol=1e-3, atol=0))[0]
    if len(near) != 1:
        raise MeasureError(f"the .ac sweep has no single point at Vc {vc:g} V")
    return float(gains[near[0]])


def vga_window(table, name):
    """The measured part of a vga run: after 0.5 us, at least 8 whole cycles."""
    start = table["time"][0] + VGA_FROM_US * 1e-6
    if table["time"][-1] - start < 8 / CARRIER_HZ:
        raise MeasureError(f"{name}: the transient is shorter than 0.5 us plus 8 cycles")
    return start


def vga(folder):
    sweep = signals.read_table(os.path.join(folder, "vga_ac.txt"), ["ac_vc", "ac_gain", "ac_phase"])
    vcs, gains = sweep["ac_vc"], sweep["ac_gain"]
    top = gain_at(vcs, gains, VGA_TOP_V)
    bottom = gain_at(vcs, gains, VGA_TOP_V / 10)
    say("gain_bottom", bottom)
    say("gain_mid", gain_at(vcs, gains, VGA_TOP_V / math.sqrt(10)))
    say("gain_max", top)
    say("alpha_per_v", top / VGA_TOP_V)
    say("gain_law_db", 20 * math.log10(10 * bottom / top))

    hd3, worst = {}, None
    for level in VGA_HD3_MV:
        name = f"vga_hd3_{level}.txt"
        table = signals.read_table(os.path.join(folder, name), ["time", "emf", "vout"])
        start = vga_window(table, name)
        _, sizes = signals.cycle_amplitudes(table["time"], table["vout"], start)
        say(f"vout_{level}mv_mv", 1e3 * on_level(f"vout_{level}mv_mv", sizes, 1e-3 * VGA_LEVELLED_MV))
        hd3[level] = signals.harmonic_pct(table["time"], table["vout"], CARRIER_HZ, 3, start)
        say(f"hd3_{level}mv_pct", hd3[level])
        if level in MARGIN_MV:
            keep = table["time"] >= start
            margin = smallest_margin({key: column[keep] for key, column in table.items()}, name, level)
            worst = margin if worst is None else min(worst, margin)
    say("hd3_pct", max(hd3.values()))
    say("margin_mv", 1e3 * worst)

    phases = []
    for level in (25, 250):
        name = f"vga_ampm_{level}.txt"
        table = signals.read_table(os.path.join(folder, name), ["time", "emf", "vout"])
        start = vga_window(table, name)
        phases.append(signals.phase_deg(table["time"], table["vout"], table["emf"], CARRIER_HZ, start))
        say(f"phase_{level}mv_deg", phases[-1])
    say("ampm_deg", signals.phase_range_deg(phases))


# DC currents into ISQ, in uA, at which cm_loop breaks the loop: Vc from the top of the control range
# (no carrier) to its bottom, closest where the margin dips (the top third of the range at ff_hot).
CM_LOOP_ISQ_UA = ("0", "0.1", "0.15", "0.2", "0.3", "0.5", "1", "2", "4", "9")
# Vc that the sweep must reach at its ends, so that it spans the control range (0.038 to 0.38 V at
# the chain's 250 and 25 mV levels).
CM_LOOP_VC_TOP = 0.25
CM_LOOP_VC_BOTTOM = 0.05


def unity_crossing(frequency, magnitude, phase_deg):
    """(frequency, phase) where the loop gain first falls through 1, interpolated in log frequency."""
    frequency, magnitude, phase_deg = (np.asarray(x, dtype=float) for x in (frequency, magnitude, phase_deg))
    if np.any(frequency <= 0) or np.any(magnitude <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the loop gain needs rising positive frequencies and positive magnitudes")
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency: no loop to judge")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls to 1 in the sweep")
    high = below[0]
    low = high - 1
    fraction = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    crossing = math.exp(math.log(frequency[low]) + fraction * (math.log(frequency[high]) - math.log(frequency[low])))
    return crossing, float(phase_deg[low] + fraction * (phase_deg[high] - phase_deg[low]))


def phase_margin_deg(frequency, magnitude, phase_deg):
    """180 degrees plus the loop-gain phase at unity gain, for a loop whose phase starts near 0."""
    phase_deg = np.asarray(phase_deg, dtype=float)
    if abs(math.remainder(phase_deg[0], 360.0)) > 45:
        raise MeasureError(f"the loop-gain phase starts at {phase_deg[0]:.1f} deg: not a negative-feedback loop")
    _, phase = unity_crossing(frequency, magnitude, phase_deg - 360.0 * round(phase_deg[0] / 360.0))
    return 180.0 + phase


def cm_loop(folder):
    margins, controls = [], []
    for current in CM_LOOP_ISQ_UA:
        name = f"cm_loop_isq_{current}ua.txt"
        table = signals.read_table(os.path.join(folder, name), ["frequency", "loop_mag", "loop_deg", "vc"])
        control = float(table["vc"][0])
        if np.ptp(table["vc"]) > 1e-9:
            raise MeasureError(f"{name}: its Vc column is not one value")
        crossing, _ = unity_crossing(table["frequency"], table["loop_mag"], table["loop_deg"])
        margin = phase_margin_deg(table["frequency"], table["loop_mag"], table["loop_deg"])
        say(f"vc_{current}ua_mv", 1e3 * control)
        say(f"dc_gain_{current}ua_db", 20 * math.log10(table["loop_mag"][0]))
        say(f"ugf_{current}ua_mhz", crossing / 1e6)
        say(f"phase_margin_{current}ua_deg", margin)
        margins.append(margin)
        controls.append(control)
    if np.any(np.diff(controls) >= 0):
        raise MeasureError(f"Vc does not fall with the current into ISQ: {', '.join(f'{1e3 * v:.1f}' for v in controls)} mV")
    if controls[0] < CM_LOOP_VC_TOP or controls[-1] > CM_LOOP_VC_BOTTOM:
        raise MeasureError(f"Vc runs from {1e3 * controls[0]:.1f} to {1e3 * controls[-1]:.1f} mV: the sweep does not span "
                           f"the control range ({1e3 * CM_LOOP_VC_TOP:g} mV or more to {1e3 * CM_LOOP_VC_BOTTOM:g} mV or less)")
    worst = int(np.argmin(margins))
    say("vc_worst_mv", 1e3 * controls[worst])
    say("phase_margin_deg", min(margins))


LIMITER_STEP_S = 25e-12


def small_signal(frequency, gain):
    """(gain at the carrier, -3 dB frequency against the sweep's lowest frequency) of an .ac sweep."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=float)
    if len(frequency) < 2 or not frequency[0] < CARRIER_HZ < frequency[-1]:
        raise MeasureError(f"the .ac sweep does not span the {CARRIER_HZ / 1e6:g} MHz carrier")
    return float(np.interp(math.log(CARRIER_HZ), np.log(frequency), gain)), signals.corner_hz(frequency, gain)


def limiter(folder):
    sweep = signals.read_table(os.path.join(folder, "limiter_ac.txt"), ["frequency", "gain", "gain_deg"])
    gain, corner = small_signal(sweep["frequency"], sweep["gain"])
    say("gain_db", 20 * math.log10(gain))
    say("bw_mhz", corner / 1e6)

    phases, sizes, currents = [], [], []
    for level in RANGE_MV:
        name = f"limiter_{level}.txt"
        table = signals.read_table(os.path.join(folder, name), ["time", "emf", "vout", "idd"])
        time = table["time"]
        start = fine_window(table)
        keep = time >= start
        if np.max(np.diff(time[keep])) > 1.01 * LIMITER_STEP_S:
            raise MeasureError(f"{name}: a time step over {LIMITER_STEP_S * 1e12:g} ps in the measured window")
        _, drive = signals.cycle_amplitudes(time, table["emf"], start)
        on_level(f"emf_{level}mv_mv", drive, 1e-3 * level)
        # crossings at the output's own mean, as the chain's are taken
        offset = float(np.mean(table["vout"][keep]))
        phases.append(signals.phase_deg(time, table["vout"], table["emf"], CARRIER_HZ, start, level=offset))
        sizes.append(signals.amplitude(time, table["vout"], start))
        currents.append(-1e3 * signals.time_mean(time[keep], table["idd"][keep]))
        say(f"phase_{level}mv_deg", phases[-1])
        say(f"amp_{level}mv_mv", 1e3 * sizes[-1])
    say("idd_ma", max(currents))
    say("ampm_deg", signals.phase_range_deg(phases))
    say("spread_db", signals.spread_db(sizes))


PEDESTAL_GAIN = (0.5, 2.0)


def pedestal_error(points):
    """(IF current at zero injection, path gain) from (injected, IF current) operating points.

    The gain is the change of IF current over the change of injected current between the zero
    point and the largest injection; a path that passes a known squared current at under half or
    over twice its size has no pedestal to speak of, and fails.
    """
    points = sorted((float(injected), float(current)) for injected, current in points)
    if len(points) < 2:
        raise MeasureError("the pedestal needs the zero-signal point and one injected point")
    if len({injected for injected, _ in points}) != len(points):
        raise MeasureError("two operating points at the same injected current")
    if points[0][0] != 0.0:
        raise MeasureError(f"no operating point at zero injection (the smallest is {points[0][0]:.3g} A)")
    zero, (top, top_current) = points[0][1], points[-1]
    gain = (top_current - zero) / top
    if not PEDESTAL_GAIN[0] <= gain <= PEDESTAL_GAIN[1]:
        raise MeasureError(f"the filter passes {gain:.3g} of an injected squared current: the path does not work")
    return zero, gain


def pedestal(folder):
    names = sorted(name for name in os.listdir(folder) if name.startswith("pedestal_") and name.endswith(".txt"))
    points = []
    for name in names:
        table = signals.read_table(os.path.join(folder, name), ["injected", "iif"])
        points.extend(zip(table["injected"], table["iif"]))
    zero, gain = pedestal_error(points)
    say("gain", gain)
    say("pedestal_na", 1e9 * zero)


BENCHES = {"chain_range": chain_range, "vga": vga, "cm_loop": cm_loop, "chain_am": chain_am, "chain_step": chain_step, "slicer": slicer,
           "chain_start": chain_start, "lpf": lambda folder: law.lpf(folder, say), "limiter": limiter,
           "pedestal": pedestal}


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
