"""PRBS eye and edges"""

import math
from dataclasses import dataclass

import numpy as np

from . import MeasureError

# Pattern and sources
RATE_BPS = 11.3e9
BIT_S = 1 / RATE_BPS
PATTERN_BITS = 127
PERIODS = 3
COMMON_V = 2.3
# Each input steps this far above or below the common mode, 400 mVppd differential.
STEP_V = 0.1
# Each change is a linear ramp of this length from 0 to 100 %, 15 ps from 20 to 80 %.
EDGE_S = 25e-12

# Measurement. The second period is measured: on the extracted driver at typical the third gave the same eye
# within 0.3 mV and the same edges within 0.05 ps, and stopping after the second saves a third of every run.
MEASURED_PERIOD = 1
PHASE_STEP_S = 0.25e-12
RUN_BITS = 3
LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8
# An output of less than 1 mV peak to peak over the measured period is taken as flat.
FLAT_V = 1e-3
END_SLACK_S = 0.5e-12


def prbs7():
    """Return one period of PRBS7, x^7 + x^6 + 1, from a Fibonacci register seeded with all ones.

    Each step shifts the register left and appends bit 6 xor bit 5 of the old register. The pattern is the
    sequence of appended bits, so that b[k] = b[k-6] xor b[k-7] with the seed standing for b[-7] to b[-1].
    It starts with its run of six zeros and ends with its run of seven ones.
    """
    state = 0x7F
    bits = []
    for _ in range(PATTERN_BITS):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


PATTERN = np.array(prbs7())


def window(period=MEASURED_PERIOD):
    """Return the start and stop time of one pattern period of the sources."""
    start = period * PATTERN_BITS * BIT_S
    return start, start + PATTERN_BITS * BIT_S


@dataclass
class Alignment:
    """Output latency, whole bits and fraction, with the crossings and matched bit centres it rests on."""

    latency_s: float
    whole_bits: int
    fraction_s: float
    matched_bits: int
    crossings: int
    mid_v: float


@dataclass
class Eye:
    eye_vppd: float
    phase_s: float


@dataclass
class Edges:
    rise_s: float
    fall_s: float
    rise_count: int
    fall_count: int
    rise_at_s: float
    fall_at_s: float
    high_v: float
    low_v: float


def check_trace(time, values, start, stop, what):
    """Check that a trace is finite, in time order and spans start to stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError(f"{what}: needs a time vector and a trace of the same length, at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: the trace holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{what}: time goes backwards")
    # Allow a short gap at the end, because a deck may round its stop time.
    if time[0] > start or time[-1] < stop - END_SLACK_S:
        raise MeasureError(f"{what}: the trace spans {time[0] * 1e9:.4f} ns to {time[-1] * 1e9:.4f} ns, "
                           f"short of {start * 1e9:.4f} ns to {stop * 1e9:.4f} ns (truncated)")
    return time, values


def mid_crossings(time, difference, mid, band):
    """Return the times at which the trace crosses mid on its way from below mid - band to above mid + band,
    or back."""
    side = np.where(difference > mid + band, 1, np.where(difference < mid - band, -1, 0))
    outside = np.flatnonzero(side)
    changes = np.flatnonzero(np.diff(side[outside]) != 0)
    crossings = []
    for change in changes:
        first, last = outside[change], outside[change + 1]

        # Take the last sign change of the trace about mid before it leaves the band
        above = difference[first:last + 1] > mid
        flips = np.flatnonzero(above[1:] != above[:-1])
        index = first + flips[-1]
        before, after = difference[index] - mid, difference[index + 1] - mid
        fraction = before / (before - after)
        crossings.append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.array(crossings)


def bit_starts(first_s, start, count):
    """Return the whole numbers i of the count times first_s + i T from start on."""
    first = math.ceil((start - first_s) / BIT_S - 1e-9)
    return np.arange(first, first + count)


def align(time, difference):
    """Find the output latency against the sources' bit boundaries.

    The fraction of a bit is the circular mean of the mid-level crossings of the measured period against
    the bit boundaries k T. The whole bits are the shift of the pattern that agrees best with the sign of
    the output at the bit centres. Only a non-inverting shift is searched, so an inverted output finds no
    good shift and reads as a closed eye.
    """
    start, stop = window()
    time, difference = check_trace(time, difference, start - 1.5 * BIT_S, stop, "differential output")

    # Find the mid level and check the swing
    inside = (time >= start) & (time <= stop)
    highest, lowest = difference[inside].max(), difference[inside].min()
    if highest - lowest < FLAT_V:
        raise MeasureError(f"differential output spans {1000 * (highest - lowest):.4f} mV over the measured "
                           f"period, below {1000 * FLAT_V:g} mV, so it is taken as flat")
    mid = (highest + lowest) / 2

    # Average the crossings' phase against the bit boundaries
    crossings = mid_crossings(time, difference, mid, (highest - lowest) / 4)
    crossings = crossings[(crossings >= start) & (crossings < stop)]
    if len(crossings) == 0:
        raise MeasureError("differential output has no mid-level crossing in the measured period")
    angle = np.angle(np.mean(np.exp(2j * np.pi * crossings / BIT_S)))
    fraction_s = (angle / (2 * np.pi) * BIT_S) % BIT_S

    # Match the signs at the bit centres with each shift of the pattern
    indices = bit_starts(fraction_s + BIT_S / 2, start, PATTERN_BITS)
    centres = fraction_s + (indices + 0.5) * BIT_S
    signs = np.where(np.interp(centres, time, difference) > mid, 1, -1)
    shifts = np.arange(PATTERN_BITS)
    expected = 2 * PATTERN[(indices[None, :] - shifts[:, None]) % PATTERN_BITS] - 1
    scores = expected @ signs
    shift = int(np.argmax(scores))
    matched = int(scores[shift] + PATTERN_BITS) // 2
    return Alignment(float(shift * BIT_S + fraction_s), shift, float(fraction_s), matched, len(crossings), float(mid))


def open_eye(time, difference, alignment):
    """Return the vertical opening at the best sampling phase over the measured period.

    For each phase on a grid of about PHASE_STEP_S across one bit after the output's bit boundary, the 127
    sampling times of that phase inside the measured period are read by linear interpolation. The opening
    is the lowest sample of the ones minus the highest sample of the zeros, and the best phase is the one
    with the largest opening.
    """
    start, stop = window()
    time, difference = check_trace(time, difference, start, stop, "differential output")
    latency = alignment.latency_s

    # Lay the sampling times of every phase
    steps = round(BIT_S / PHASE_STEP_S)
    phases = np.arange(steps) * BIT_S / steps
    offsets = (latency + phases - start) % BIT_S
    times = start + offsets[:, None] + np.arange(PATTERN_BITS)[None, :] * BIT_S
    bits = np.rint((times - latency - phases[:, None]) / BIT_S).astype(int) % PATTERN_BITS
    ones = PATTERN[bits] == 1

    # Open the eye at each phase
    samples = np.interp(times, time, difference)
    lowest_one = np.where(ones, samples, np.inf).min(axis=1)
    highest_zero = np.where(ones, -np.inf, samples).max(axis=1)
    openings = lowest_one - highest_zero
    best = int(np.argmax(openings))
    return Eye(float(openings[best]), float(phases[best]))


def edge_time(time, difference, boundary, low_v, high_v, rising):
    """Return the 20-80 % time of the edge at one output bit boundary.

    The search runs from the centre of the last bit of the run to the next boundary. The 80 % time is the
    first crossing of 80 % and the 20 % time the last crossing of 20 % before it, both linearly interpolated.
    """
    begin, end = boundary - BIT_S / 2, boundary + BIT_S
    inside = (time > begin) & (time < end)
    times = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(times, time, difference)
    level = (values - low_v) / (high_v - low_v) if rising else (high_v - values) / (high_v - low_v)
    kind = "rise" if rising else "fall"
    where = f"{kind} at {boundary * 1e9:.4f} ns"

    # Find the first 80 % crossing
    if level[0] >= LOW_FRACTION:
        raise MeasureError(f"{where}: the output is already past 20 % half a bit before the boundary")
    reached = np.flatnonzero(level >= HIGH_FRACTION)
    if len(reached) == 0:
        raise MeasureError(f"{where}: no 80 % crossing within one bit after the boundary")
    last = reached[0]

    # Find the last 20 % crossing before it
    rises = np.flatnonzero((level[:last] < LOW_FRACTION) & (level[1:last + 1] >= LOW_FRACTION))
    first = rises[-1]

    def crossing(index, fraction):
        share = (fraction - level[index]) / (level[index + 1] - level[index])
        return times[index] + share * (times[index + 1] - times[index])

    return crossing(last - 1, HIGH_FRACTION) - crossing(first, LOW_FRACTION)


def measure_edges(time, difference, alignment):
    """Return the worst 20-80 % rise and fall of the measured period.

    The 0 % and 100 % levels are the settled low and high levels, the means of the output at the centres of
    the bits inside runs (bits whose neighbours on both sides are equal to them) of the measured period.
    A rise is a boundary from a run of at least three zeros to a one, a fall from at least three ones to a
    zero. The 127 boundaries that start one bit before the period are taken, so that each transition of the
    pattern is measured once with a whole bit of the output after it.
    """
    start, stop = window()
    time, difference = check_trace(time, difference, start - 1.5 * BIT_S, stop, "differential output")
    latency = alignment.latency_s

    # Read the settled levels at bit centres inside runs
    indices = bit_starts(latency + BIT_S / 2, start, PATTERN_BITS)
    centres = latency + (indices + 0.5) * BIT_S
    bits = PATTERN[indices % PATTERN_BITS]
    inner = (PATTERN[(indices - 1) % PATTERN_BITS] == bits) & (PATTERN[(indices + 1) % PATTERN_BITS] == bits)
    samples = np.interp(centres, time, difference)
    if not np.any(inner & (bits == 1)) or not np.any(inner & (bits == 0)):
        raise MeasureError("the measured period has no bit inside a run of ones and of zeros")
    high_v = float(samples[inner & (bits == 1)].mean())
    low_v = float(samples[inner & (bits == 0)].mean())
    if high_v - low_v < FLAT_V:
        raise MeasureError(f"settled high level {high_v:.4f} V is not {1000 * FLAT_V:g} mV above the settled "
                           f"low level {low_v:.4f} V, so the output does not follow the pattern")

    # Time the edges that follow a run
    worst = {True: (-math.inf, None), False: (-math.inf, None)}
    counts = {True: 0, False: 0}
    for index in bit_starts(latency, start - BIT_S, PATTERN_BITS):
        run = PATTERN[(index - np.arange(1, RUN_BITS + 1)) % PATTERN_BITS]
        bit = PATTERN[index % PATTERN_BITS]
        if np.any(run != run[0]) or bit == run[0]:
            continue
        boundary = latency + index * BIT_S
        rising = bool(bit == 1)
        duration = edge_time(time, difference, boundary, low_v, high_v, rising)
        counts[rising] += 1
        if duration > worst[rising][0]:
            worst[rising] = (duration, boundary)
    if counts[True] < 1 or counts[False] < 1:
        raise MeasureError(f"the measured period has {counts[True]} rises and {counts[False]} falls after a "
                           f"run of {RUN_BITS} bits, at least one of each is needed")
    return Edges(worst[True][0], worst[False][0], counts[True], counts[False], worst[True][1], worst[False][1],
                 high_v, low_v)


def mean_drawn_current(time, current, start=None, stop=None):
    """Return the time-weighted mean current drawn from a supply over start to stop (the measured period).

    ngspice counts a source's current from its positive node through the source, so a supply that delivers
    current reads negative, and the drawn current is its negative.
    """
    if start is None:
        start, stop = window()
    time, current = check_trace(time, current, start, stop, "supply current")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(times, time, current)
    return float(-np.trapezoid(values, times) / (stop - start))


def peak_to_peak(time, values, start=None, stop=None, what="trace"):
    """Return the peak-to-peak value of a trace over start to stop (the measured period), the trace read at
    both ends by linear interpolation."""
    if start is None:
        start, stop = window()
    time, values = check_trace(time, values, start, stop, what)
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    chosen = np.concatenate((ends, values[inside]))
    return float(chosen.max() - chosen.min())
