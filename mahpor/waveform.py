"""Figures of the power-up, ramp and RF benches, taken from waveforms."""

import numpy as np

CARRIER_HZ = 915e6
DEFINED_RAIL_V = 1.0      # below this rail nothing is defined
LOWEST_FALL_V = 1.92      # lowest falling threshold the specification allows
RESET_LOW_RATIO = 0.1
EDGE_TIME = 0.5e-6       # longest release edge; a slower climb of NRST is a fault


class WaveformError(ValueError):
    pass


def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise WaveformError("a waveform needs at least two points")
    if not np.all(np.isfinite(time)):
        raise WaveformError("time holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time must increase")
    out = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise WaveformError("signals and time differ in length")
        if not np.all(np.isfinite(signal)):
            raise WaveformError("a signal holds NaN or infinity")
        out.append(signal)
    return time, out


def releases(time, rail, nrst, lowest_fall=LOWEST_FALL_V):
    """Count the releases of an active-low reset.

    A release is a rise of NRST through half the rail while the rail is at or
    above 1.0 V, and NRST already above half the rail when the rail first
    reaches 1.0 V counts as one. Once NRST has reached 90% of the rail, a later
    dip below 90% counts as another release. NRST above 10% of the rail while
    the rail is between 1.0 V and the lowest allowed falling threshold is a
    false release and counts once for each such stretch.
    """
    time, (rail, nrst) = _check(time, rail, nrst)
    defined = rail >= DEFINED_RAIL_V
    if not np.any(defined):
        raise WaveformError("the rail never reaches 1.0 V")

    count = 0
    armed = True        # waiting for a rise through half the rail
    high = False        # NRST has reached 90% of the rail
    dipped = False      # a dip was counted and NRST has not recovered
    false_open = False
    for index in np.flatnonzero(defined):
        level, half = nrst[index], rail[index] / 2
        if rail[index] < lowest_fall and level > RESET_LOW_RATIO * rail[index]:
            if not false_open:
                count += 1
                false_open = True
        else:
            false_open = False

        if high:
            if level < 0.9 * rail[index]:
                count += 1
                high, dipped = False, True
        elif dipped:
            if level >= 0.9 * rail[index]:
                high, dipped = True, False
        elif armed:
            if level > half:
                count += 1
                armed = False
                high = level >= 0.9 * rail[index]
        else:
            if level >= 0.9 * rail[index]:
                high = True
            elif level < half:
                armed = True
    return count


def release_index(rail, nrst):
    """Index of the first rise of NRST through half the rail at a defined rail,
    or None."""
    candidates = np.flatnonzero((rail >= DEFINED_RAIL_V) & (nrst > rail / 2))
    return int(candidates[0]) if candidates.size else None


def reset_ratio_max(time, rail, nrst, edge_time=EDGE_TIME):
    """Highest NRST over rail from the rail's first 1.0 V up to the release.

    The release edge itself is left out: it runs from where NRST over rail
    last started to climb before its rise through 10%, and must fit within
    edge_time before the release. A slower rise is no edge, and the reset
    level is then read up to the release. With no release the whole run
    counts.
    """
    time, (rail, nrst) = _check(time, rail, nrst)
    defined = np.flatnonzero(rail >= DEFINED_RAIL_V)
    if defined.size == 0:
        raise WaveformError("the rail never reaches 1.0 V")
    first = defined[0]
    end = release_index(rail, nrst)
    if end is None:
        end = rail.size
    elif end > first:
        ratio = np.full_like(rail, np.inf)
        np.divide(nrst, rail, out=ratio, where=rail > 0)
        low = np.flatnonzero(ratio[first:end] <= RESET_LOW_RATIO)
        if low.size:
            edge_start = first + low[-1] + 1
            if time[end] - time[edge_start] < edge_time:
                # walk back to where the ratio started to climb
                while (edge_start > first + 1 and ratio[edge_start - 1] > ratio[edge_start - 2]
                       and time[end] - time[edge_start - 1] < edge_time):
                    edge_start -= 1
                end = edge_start
    # a reset already released at 1.0 V leaves only that point
    end = max(end, first + 1)
    return float(np.max(nrst[first:end] / rail[first:end]))


def after(time, signals, start):
    """The samples from start on, for a bench whose figures cover part of a run."""
    time, signals = _check(time, *signals)
    if not time[0] <= start < time[-1]:
        raise WaveformError(f"the run does not span {start * 1e6:.3f} us")
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise WaveformError("too few points after the start")
    return time[keep], [signal[keep] for signal in signals]


def assertions(time, rail, nrst):
    """Count the assertions of an active-low reset on a falling rail.

    The run must start released, with NRST at or above 90% of a rail of at
    least 1.0 V. An assertion is a fall of NRST through half the rail while
    the rail is at or above 1.0 V. A dip below 90% of the rail that recovers
    to 90% without reaching half counts as one, and once NRST has been below
    10% of the rail, every rise above 10% counts as another.
    """
    time, (rail, nrst) = _check(time, rail, nrst)
    if rail[0] < DEFINED_RAIL_V or nrst[0] < 0.9 * rail[0]:
        raise WaveformError("reset is not released where the run starts")

    count = 0
    state = "high"
    for index in np.flatnonzero(rail >= DEFINED_RAIL_V):
        level, span = nrst[index], rail[index]
        if state in ("high", "dip", "middle") and level < span / 2:
            count += 1
            state = "falling"
        elif state == "high" and level < 0.9 * span:
            state = "dip"
        elif state == "dip" and level >= 0.9 * span:
            count += 1
            state = "high"
        elif state == "falling":
            if level < RESET_LOW_RATIO * span:
                state = "low"
            elif level > span / 2:
                state = "middle"
        elif state == "low" and level > RESET_LOW_RATIO * span:
            count += 1
            state = "glitch"
        elif state == "glitch" and level < RESET_LOW_RATIO * span:
            state = "low"
    return count


def fall_crossing(time, rail, level):
    """Time at which the rail first falls through level, interpolated."""
    below = np.flatnonzero((rail[:-1] >= level) & (rail[1:] < level))
    if below.size == 0:
        raise WaveformError(f"the rail never falls through {level} V")
    index = below[0]
    share = (rail[index] - level) / (rail[index] - rail[index + 1])
    return float(time[index] + share * (time[index + 1] - time[index]))


def reset_window_max(time, rail, nrst, delay=0.0, top=LOWEST_FALL_V, bottom=DEFINED_RAIL_V):
    """Highest NRST over rail wherever the rail is from top down to bottom,
    from delay after the rail first falls through top to the end of the run."""
    time, (rail, nrst) = _check(time, rail, nrst)
    begin = fall_crossing(time, rail, top) + delay
    window = (time >= begin) & (rail <= top) & (rail >= bottom)
    if not np.any(window):
        raise WaveformError("no point of the run lies in the reset window")
    return float(np.max(nrst[window] / rail[window]))


def start_voltage(time, rail, bias, final_rail=2.5, tolerance=0.05):
    """Rail at which the bias first reaches 90% of its value at the final
    rail, taken at the end of the run."""
    time, (rail, bias) = _check(time, rail, bias)
    if abs(rail[-1] - final_rail) > tolerance:
        raise WaveformError(
            f"the run ends at {rail[-1]:.3f} V of rail, not {final_rail} V")
    target = 0.9 * bias[-1]
    if target <= 0:
        raise WaveformError("the bias at the end of the run is not positive")
    reached = np.flatnonzero(bias >= target)
    return float(rail[reached[0]])


def cycle_average(time, signal, period=1 / CARRIER_HZ):
    """Average of a signal over each whole carrier period, with the period's
    mid times."""
    time, (signal,) = _check(time, signal)
    cycles = int((time[-1] - time[0]) / period)
    if cycles < 1:
        raise WaveformError("the run is shorter than one carrier period")
    samples = 32
    grid = time[0] + np.arange(cycles * samples + 1) * (period / samples)
    values = np.interp(grid, time, signal)
    # trapezoid over each period
    pairs = (values[:-1] + values[1:]) / 2
    averages = pairs.reshape(cycles, samples).mean(axis=1)
    middles = time[0] + (np.arange(cycles) + 0.5) * period
    return middles, averages


def drift(middles, averages, window):
    """Least-squares slope (V/s) of cycle averages over the last window."""
    keep = middles >= middles[-1] - window
    if np.count_nonzero(keep) < 3:
        raise WaveformError("too few carrier periods in the drift window")
    slope, _ = np.polyfit(middles[keep], averages[keep], 1)
    return float(slope)


def settled_rail(time, rail, window=1e-6, max_drift=2e3):
    """Settled rail: the mean over the last window of whole carrier periods,
    given only when the drift over that window is under max_drift (V/s)."""
    middles, averages = cycle_average(time, rail)
    if middles[-1] - middles[0] < window:
        raise WaveformError("the run is shorter than the drift window")
    slope = drift(middles, averages, window)
    if abs(slope) >= max_drift:
        raise WaveformError(
            f"the rail still drifts at {slope * 1e-6 * 1e3:.2f} mV/us")
    keep = middles >= middles[-1] - window
    return float(np.mean(averages[keep])), slope


def settled_peak(time, rail, window=1e-6, max_drift=2e3):
    """Highest rail of a run that has peaked and then drifted less than
    max_drift (V/s) over its last window."""
    time, (rail,) = _check(time, rail)
    peak_index = int(np.argmax(rail))
    if time[peak_index] > time[-1] - window:
        raise WaveformError("the rail peaks within the last drift window")
    middles, averages = cycle_average(time, rail)
    slope = drift(middles, averages, window)
    if abs(slope) >= max_drift:
        raise WaveformError(
            f"the rail still drifts at {slope * 1e-6 * 1e3:.2f} mV/us")
    return float(rail[peak_index]), slope


def notch(time, rail, nrst, notch_start):
    """Lowest rail and highest rail from the notch's start on, and the lowest
    NRST over rail of the whole run."""
    time, (rail, nrst) = _check(time, rail, nrst)
    after = time >= notch_start
    if not after.any() or time[0] > notch_start:
        raise WaveformError("the run does not span the notch's start")
    if np.any(rail <= 0):
        raise WaveformError("the rail must stay positive for the reset ratio")
    return float(rail[after].min()), float(rail[after].max()), float(np.min(nrst / rail))
