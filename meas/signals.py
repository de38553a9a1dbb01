"""Zero-crossing phase, amplitude, duty, HD3, settling and threshold measurements."""

import math

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the figure asked of it."""


def read_table(path, columns=None):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns {name: array}. Names are lower case; the first column is the scale.
    """
    try:
        with open(path) as handle:
            head = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if not head:
        raise MeasureError(f"{path}: empty file, no header of vector names")
    if not rows:
        raise MeasureError(f"{path}: header but no data")
    if any(len(row) != len(head) for row in rows):
        raise MeasureError(f"{path}: {len(head)} names but rows of another length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a line that is not all numbers") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value that is not finite")
    table = {name.lower(): data[:, index] for index, name in enumerate(head)}
    for name in columns or []:
        if name.lower() not in table:
            raise MeasureError(f"{path}: no vector {name} (has {', '.join(head)})")
    return table


def _check(time, signal):
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 3:
        raise MeasureError("time and signal must be equal 1-D arrays of at least 3 points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, signal


def crossings(time, signal, level=0.0):
    """Times where the signal crosses level, linearly interpolated: (rising, falling)."""
    time, signal = _check(time, signal)
    above = signal >= level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - signal[edges]) / (signal[edges + 1] - signal[edges])
    times = time[edges] + fraction * (time[edges + 1] - time[edges])
    rising = above[edges + 1]
    return times[rising], times[~rising]


def cycle_centres(time, signal, level=0.0):
    """Each cycle's centre: the mean of a rising crossing and the falling crossing after it.

    An offset or even harmonic moves the two crossings apart by equal amounts, so the centre
    follows the fundamental's phase; the mean of both crossings is the cycle's phase.
    """
    rising, falling = crossings(time, signal, level)
    centres = []
    for start in rising:
        after = falling[falling > start]
        if len(after):
            centres.append(0.5 * (start + after[0]))
    return np.array(centres)


def phase_deg(time, signal, reference, frequency, start=0.0, level=0.0, reference_level=0.0, min_cycles=8):
    """Mean phase lag of signal behind reference, in degrees in (-180, 180].

    Both are cut to t >= start. The lag of each cycle of the signal is taken against the
    nearest cycle centre of the reference, and the circular mean of at least min_cycles is returned.
    """
    time, signal = _check(time, signal)
    _, reference = _check(time, reference)
    keep = time >= start
    if keep.sum() < 3:
        raise MeasureError(f"no samples after {start:g} s")
    ours = cycle_centres(time[keep], signal[keep], level)
    theirs = cycle_centres(time[keep], reference[keep], reference_level)
    if len(ours) < min_cycles or len(theirs) < 2:
        raise MeasureError(f"{len(ours)} whole cycles of the signal after {start:g} s; {min_cycles} needed")
    period = 1.0 / frequency
    lags = []
    for centre in ours:
        nearest = theirs[np.argmin(np.abs(theirs - centre))]
        lags.append((centre - nearest) / period * 2 * math.pi)
    mean = math.atan2(np.mean(np.sin(lags)), np.mean(np.cos(lags)))
    spread = max(abs(math.remainder(lag - mean, 2 * math.pi)) for lag in lags)
    if spread > math.pi / 4:
        raise MeasureError(f"cycle phases spread by {math.degrees(spread):.1f} deg: not one steady phase")
    return math.degrees(mean)


def cycle_phases_deg(time, signal, reference, frequency, start=0.0, level=0.0, reference_level=0.0):
    """(centre time, lag in degrees) of each cycle of the signal after start, unwrapped against the first."""
    time, signal = _check(time, signal)
    _, reference = _check(time, reference)
    keep = time >= start
    ours = cycle_centres(time[keep], signal[keep], level)
    theirs = cycle_centres(time[keep], reference[keep], reference_level)
    if len(ours) < 2 or len(theirs) < 2:
        raise MeasureError(f"fewer than two whole cycles after {start:g} s")
    lags = np.array([(centre - theirs[np.argmin(np.abs(theirs - centre))]) * frequency * 360.0 for centre in ours])
    lags = np.degrees(np.unwrap(np.radians(lags)))
    return ours, lags


def cycle_amplitudes(time, signal, start=0.0, level=None):
    """(end time, half the peak-to-peak) of each whole cycle after start, cycles cut at rising crossings."""
    time, signal = _check(time, signal)
    keep = time >= start
    time, signal = time[keep], signal[keep]
    if len(time) < 3:
        raise MeasureError(f"no samples after {start:g} s")
    middle = 0.5 * (signal.max() + signal.min()) if level is None else level
    rising, _ = crossings(time, signal, middle)
    if len(rising) < 2:
        raise MeasureError(f"fewer than two rising crossings after {start:g} s")
    ends, amplitudes = [], []
    # each cycle's samples by index, so that a long run costs one pass
    starts = np.searchsorted(time, rising[:-1], side="left")
    stops = np.searchsorted(time, rising[1:], side="right")
    for begin, stop, last in zip(starts, stops, rising[1:]):
        if stop - begin < 4:
            raise MeasureError("fewer than 4 samples in a cycle: the time step is too coarse")
        part = signal[begin:stop]
        ends.append(last)
        amplitudes.append(0.5 * (part.max() - part.min()))
    return np.array(ends), np.array(amplitudes)


def amplitude(time, signal, start=0.0, min_cycles=8):
    """Half the peak-to-peak of each whole cycle after start, averaged."""
    _, amplitudes = cycle_amplitudes(time, signal, start)
    if len(amplitudes) < min_cycles:
        raise MeasureError(f"{len(amplitudes)} whole cycles after {start:g} s; {min_cycles} needed")
    return float(np.mean(amplitudes))


def drift(time, signal, reference, frequency, start=0.0, level=0.0, parts=2, min_cycles=4):
    """How far amplitude and phase move over the window after start: (amplitude drift in %, phase drift in deg).

    The window is cut into `parts` equal parts; in each, the amplitude (half the peak-to-peak,
    averaged over whole cycles) and the phase lag behind reference (crossings of level) are taken
    as the figures are. The drifts are the largest minus the smallest over the parts, the
    amplitude's in % of their mean: a linear ramp by r over the window reads r (parts - 1) / parts.
    """
    time, signal = _check(time, signal)
    _, reference = _check(time, reference)
    if parts < 2:
        raise MeasureError(f"a drift needs at least 2 parts of the window, not {parts}")
    span = (time[-1] - start) / parts
    if start < time[0] or span * frequency < min_cycles + 1:
        raise MeasureError(f"the window after {start:g} s is too short for {parts} parts of {min_cycles + 1} cycles")
    sizes, phases = [], []
    for part in range(parts):
        begin = start + part * span
        keep = (time >= begin) & (time <= begin + span)
        sizes.append(amplitude(time[keep], signal[keep], begin, min_cycles))
        phases.append(phase_deg(time[keep], signal[keep], reference[keep], frequency, begin, level, min_cycles=min_cycles))
    sizes = np.array(sizes)
    return float(100 * (sizes.max() - sizes.min()) / np.mean(sizes)), phase_range_deg(phases)


def duty_pct(time, signal, level, start=0.0, min_cycles=8):
    """Share of each period that the signal spends above level, in %, averaged over whole periods."""
    time, signal = _check(time, signal)
    keep = time >= start
    rising, falling = crossings(time[keep], signal[keep], level)
    periods = np.diff(rising)
    if len(periods) and np.any(np.abs(periods - np.median(periods)) > 0.1 * np.median(periods)):
        raise MeasureError("uneven periods between rising crossings: the output is not a clean square wave")
    duties = []
    for first, last in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > first) & (falling < last)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling crossings in one period: the output is not a clean square wave")
        duties.append((inside[0] - first) / (last - first))
    if len(duties) < min_cycles:
        raise MeasureError(f"{len(duties)} whole periods above and below {level:g} after {start:g} s; {min_cycles} needed")
    return 100.0 * float(np.mean(duties))


def time_mean(time, signal):
    """Time average of a signal over its whole table (trapezoids, so an uneven grid is weighted right)."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    return float(np.trapezoid(signal, time) / (time[-1] - time[0]))


def phasors(time, signal, frequency, start=0.0, harmonics=(1, 3), points=64, periods=None, min_periods=4):
    """Complex amplitude of each harmonic, x(t) = Re(sum X_k exp(j k w t)), over the last whole periods
    after start: FFT after uniform resampling."""
    time, signal = _check(time, signal)
    period = 1.0 / frequency
    whole = int(math.floor((time[-1] - start) / period + 1e-9))
    if periods is not None:
        whole = min(whole, periods)
    if whole < min_periods:
        raise MeasureError(f"{whole} whole periods after {start:g} s; {min_periods} needed")
    if 2 * max(harmonics) >= points:
        raise MeasureError(f"harmonic {max(harmonics)} needs more than {points} points a period")
    begin = time[-1] - whole * period
    if begin < time[0] - 1e-15 or begin < start - 1e-15:
        raise MeasureError("the window of whole periods does not fit the run")
    grid = begin + np.arange(whole * points) * (period / points)
    spectrum = np.fft.rfft(np.interp(grid, time, signal)) * 2 / (whole * points)
    return {k: complex(spectrum[k * whole] * np.exp(-2j * math.pi * k * frequency * begin)) for k in harmonics}


def harmonic_pct(time, signal, frequency, harmonic=3, start=0.0, periods=None, points=64):
    """Size of one harmonic against the fundamental, in %, from the phasors over whole periods."""
    if harmonic < 2:
        raise MeasureError(f"harmonic {harmonic}: a harmonic is 2 or more")
    found = phasors(time, signal, frequency, start, (1, harmonic), points, periods, min_periods=2)
    fundamental = abs(found[1])
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    return 100.0 * abs(found[harmonic]) / fundamental


def corner_hz(frequency, gain):
    """Frequency where the gain has fallen 3 dB below its first value, interpolated in log frequency."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=float)
    if frequency.shape != gain.shape or len(gain) < 3 or np.any(gain <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a corner needs rising frequencies and positive gains")
    target = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < target)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the gain never falls 3 dB in the sweep")
    high = below[0]
    low = high - 1
    fraction = (math.log(gain[low]) - math.log(target)) / (math.log(gain[low]) - math.log(gain[high]))
    return math.exp(math.log(frequency[low]) + fraction * (math.log(frequency[high]) - math.log(frequency[low])))


def settle_us(ends, amplitudes, step_time, until=None, band_db=1.0, final_cycles=20):
    """Time from the step until the cycle amplitude stays within band_db of its final value, in us.

    The final value is the mean of the last final_cycles cycles before until. A run whose last
    cycles are still outside the band, or still drift by a tenth of the band against the cycles
    before them, has not settled, and is an error, not a number.
    """
    ends, amplitudes = np.asarray(ends, dtype=float), np.asarray(amplitudes, dtype=float)
    if ends.shape != amplitudes.shape or ends.ndim != 1:
        raise MeasureError("cycle times and amplitudes must be equal 1-D arrays")
    window = (ends > step_time) & (ends <= (until if until is not None else np.inf))
    ends, amplitudes = ends[window], amplitudes[window]
    if len(amplitudes) < 2 * final_cycles:
        raise MeasureError(f"{len(amplitudes)} cycles after the step; at least {2 * final_cycles} needed")
    if np.any(amplitudes <= 0):
        raise MeasureError("an amplitude that is not positive")
    final = np.mean(amplitudes[-final_cycles:])
    error_db = np.abs(20 * np.log10(amplitudes / final))
    if np.any(error_db[-final_cycles:] > band_db):
        raise MeasureError(f"still outside {band_db:g} dB at the end of the window: not settled")
    drift_db = abs(20 * math.log10(final / np.mean(amplitudes[-2 * final_cycles:-final_cycles])))
    if drift_db > band_db / 10:
        raise MeasureError(f"still drifting by {drift_db:.2f} dB at the end of the window: not settled")
    outside = np.nonzero(error_db > band_db)[0]
    if len(outside) == 0:
        return 0.0
    return float((ends[outside[-1]] - step_time) * 1e6)


def threshold(sweep, output, level, rising_input=True):
    """Input value at which the output crosses level, on a sweep of one direction.

    The input must move one way only; an output that crosses more than once fails.
    """
    sweep, output = np.asarray(sweep, dtype=float), np.asarray(output, dtype=float)
    if sweep.shape != output.shape or sweep.ndim != 1 or len(sweep) < 3:
        raise MeasureError("sweep and output must be equal 1-D arrays of at least 3 points")
    steps = np.diff(sweep)
    if rising_input and np.any(steps < 0) or not rising_input and np.any(steps > 0):
        raise MeasureError("the input of a sweep must move one way")
    above = output >= level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    if len(edges) != 1:
        raise MeasureError(f"the output crosses {level:g} {len(edges)} times in one sweep, not once")
    index = edges[0]
    fraction = (level - output[index]) / (output[index + 1] - output[index])
    return float(sweep[index] + fraction * (sweep[index + 1] - sweep[index]))


def hysteresis(sweep, output, level):
    """Threshold on the rising input minus that on the falling input, for a sweep up then down.

    The sweep is split at its highest point. A latch switches late both ways, so its hysteresis
    is positive.
    """
    sweep, output = np.asarray(sweep, dtype=float), np.asarray(output, dtype=float)
    if sweep.shape != output.shape or sweep.ndim != 1 or len(sweep) < 6:
        raise MeasureError("sweep and output must be equal 1-D arrays of at least 6 points")
    top = int(np.argmax(sweep))
    if top < 2 or top > len(sweep) - 3:
        raise MeasureError("the sweep must rise to a peak and fall back")
    up = threshold(sweep[: top + 1], output[: top + 1], level, rising_input=True)
    down = threshold(sweep[top:], output[top:], level, rising_input=False)
    return up - down


def spread_db(amplitudes):
    """Largest over smallest amplitude, in dB."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or len(amplitudes) < 2:
        raise MeasureError("a spread needs at least two amplitudes")
    if np.any(amplitudes <= 0) or not np.all(np.isfinite(amplitudes)):
        raise MeasureError("an amplitude that is not a positive number")
    return float(20 * math.log10(amplitudes.max() / amplitudes.min()))


def phase_range_deg(phases):
    """Largest minus smallest phase, taking the wrap at 180 degrees into account."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or len(phases) < 2 or not np.all(np.isfinite(phases)):
        raise MeasureError("a phase range needs at least two finite phases")
    unwrapped = phases[0] + np.array([math.remainder(phase - phases[0], 360.0) for phase in phases])
    return float(unwrapped.max() - unwrapped.min())


def read_means(path, count):
    """Read one line of `count` numbers, as the deck's echo of its window means writes it."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) != 1 or len(lines[0]) != count:
        raise MeasureError(f"{path}: one line of {count} numbers expected")
    try:
        values = np.array(lines[0], dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value that is not a number") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value that is not finite")
    return values


def wander_pct(means):
    """Largest minus smallest of successive window means, in percent of their mean."""
    means = np.asarray(means, dtype=float)
    if means.ndim != 1 or len(means) < 2 or not np.all(np.isfinite(means)):
        raise MeasureError("a wander needs at least two finite means")
    centre = float(np.mean(means))
    if centre <= 0:
        raise MeasureError(f"the means average {centre:.4g}, not a positive control voltage")
    return float(100 * (means.max() - means.min()) / centre)
