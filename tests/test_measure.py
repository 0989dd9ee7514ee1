"""Waveform measurement tests"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from tupcml import ROOT, simulate
from tupcml.measure import MeasureError, prbs, raw, sources, stress

CASES = ROOT / "tests" / "cases"
T = prbs.BIT_S
START, STOP = prbs.window()
LN4 = math.log(4)


def run_deck(folder, name, deck):
    """Run a deck with ngspice in its own folder and return the folder."""
    simulate.run(name, deck, (), folder)
    return folder


# raw reader
RC_DECK = """raw reader RC
v1 in 0 dc 1 ac 1 pulse(0 1 0 1p 1p 1 2)
x1 in out half
r2 out 0 1k
c1 out 0 1n
.subckt half a b
ra a mid 500
rb mid b 500
.ends half
.control
set num_threads=1
tran 10n 3u 0 10n
write tran.raw
set filetype=ascii
write tran_ascii.raw
op
write op_ascii.raw
set filetype=binary
write op.raw
ac dec 5 1e3 1e8
write ac.raw
set filetype=ascii
write ac_ascii.raw
.endc
.end
"""
RC_TAU_S = 500 * 1e-9


@pytest.fixture(scope="module")
def rc_folder(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("rc"), "rc", RC_DECK)


def test_raw_names_follow_ngspice(rc_folder):
    plot = raw.read(rc_folder / "tran.raw")
    print(f"tran.raw vectors: {plot.names}")
    assert plot.name == "Transient Analysis" and not plot.complex
    assert dict(zip(plot.names, plot.kinds)) == {
        "time": "time", "v(in)": "voltage", "v(out)": "voltage", "v(x1.mid)": "voltage", "i(v1)": "current"}
    assert plot.names[0] == "time"


@pytest.mark.parametrize("name", ["tran.raw", "tran_ascii.raw"])
def test_raw_transient_matches_rc(rc_folder, name):
    plot = raw.read(rc_folder / name)
    time = plot.time()
    hand = 0.5 * (1 - np.exp(-time / RC_TAU_S))
    # Take the mid node of the divider x1 as the mean of in and out
    middle = (plot.node("in") + plot.node("out")) / 2
    print(f"{name}: {plot.points} points, v(out) at 1 us {np.interp(1e-6, time, plot.node('out')):.6f} V, "
          f"hand {0.5 * (1 - math.exp(-2)):.6f} V, largest difference {np.abs(plot.node('out') - hand).max():.2e} V")
    assert np.abs(plot.node("out") - hand).max() < 2e-3
    assert np.allclose(plot.node("x1.mid"), middle, atol=1e-9)
    assert np.allclose(plot.branch("v1"), -(plot.node("in") - plot.node("out")) / 1000, atol=1e-9)


@pytest.mark.parametrize("name", ["op.raw", "op_ascii.raw"])
def test_raw_operating_point(rc_folder, name):
    plot = raw.read(rc_folder / name)
    print(f"{name}: {plot.name}, v(out) {plot.node('out')[0]} V against 0.5 V, i(v1) {plot.branch('v1')[0]} A "
          f"against -0.5 mA")
    assert plot.points == 1
    assert plot.node("out")[0] == pytest.approx(0.5, rel=1e-9)
    assert plot.branch("v1")[0] == pytest.approx(-0.5e-3, rel=1e-9)


@pytest.mark.parametrize("name", ["ac.raw", "ac_ascii.raw"])
def test_raw_ac_matches_pole(rc_folder, name):
    plot = raw.read(rc_folder / name)
    frequency = plot.scale.real
    hand = 0.5 / (1 + 2j * np.pi * frequency * RC_TAU_S)
    found = plot.node("out")
    print(f"{name}: {plot.points} points, v(out) at {frequency[10]:.4g} Hz {found[10]:.6f}, hand {hand[10]:.6f}")
    assert plot.complex and plot.name == "AC Analysis"
    assert np.allclose(found, hand, rtol=1e-9, atol=1e-12)


def test_raw_binary_and_ascii_agree(rc_folder):
    for binary, text in (("tran.raw", "tran_ascii.raw"), ("ac.raw", "ac_ascii.raw")):
        first, second = raw.read(rc_folder / binary), raw.read(rc_folder / text)
        # Take each difference against the vector's largest value, because ASCII keeps 16 digits
        largest = max(np.abs(first.vectors[name] - second.vectors[name]).max() / np.abs(second.vectors[name]).max()
                      for name in first.names)
        print(f"{binary} against {text}: largest difference {largest:.2e} of the vector's largest value")
        assert first.names == second.names and largest < 1e-12


def test_raw_last_plot_of_several(rc_folder, tmp_path):
    joined = tmp_path / "joined.raw"
    joined.write_bytes(b"".join((rc_folder / name).read_bytes() for name in ("ac.raw", "op_ascii.raw", "tran.raw")))
    plots = raw.read_plots(joined)
    print(f"plots: {[plot.name for plot in plots]}, last {raw.read(joined).name}")
    assert [plot.name for plot in plots] == ["AC Analysis", "Operating Point", "Transient Analysis"]
    assert raw.read(joined).name == "Transient Analysis"


@pytest.mark.parametrize("name, cut", [("tran.raw", 8), ("tran.raw", 500), ("tran_ascii.raw", 30),
                                       ("ac_ascii.raw", 200), ("tran.raw", -1)])
def test_raw_truncated_fails(rc_folder, tmp_path, name, cut):
    data = (rc_folder / name).read_bytes()
    # Cut the data block, or with -1 the header in the middle of the variable list
    kept = data[:data.index(b"Variables:") + 20] if cut < 0 else data[:-cut]
    (tmp_path / name).write_bytes(kept)
    with pytest.raises(MeasureError) as caught:
        raw.read(tmp_path / name)
    print(caught.value)


@pytest.mark.parametrize("name, old, new", [
    ("tran.raw", b"No. Points:", b"No. Pts:"),
    ("tran.raw", b"No. Variables: 5", b"No. Variables: five"),
    ("tran.raw", b"Flags: real", b"Flags: fuzzy"),
    ("tran.raw", b"\t2\tv(out)\tvoltage", b"\t7\tv(out)\tvoltage"),
    ("tran_ascii.raw", b"Values:", b"Numbers:"),
    ("op_ascii.raw", b"5.000000000000000e-01", b"5.0000000000000q0e-01"),
])
def test_raw_garbled_fails(rc_folder, tmp_path, name, old, new):
    data = (rc_folder / name).read_bytes()
    assert old in data
    (tmp_path / name).write_bytes(data.replace(old, new, 1))
    with pytest.raises(MeasureError) as caught:
        raw.read(tmp_path / name)
    print(caught.value)


def test_raw_trailing_bytes_fail(rc_folder, tmp_path):
    (tmp_path / "tail.raw").write_bytes((rc_folder / "op.raw").read_bytes() + b"\x00junk after the data")
    with pytest.raises(MeasureError, match="not a plot") as caught:
        raw.read(tmp_path / "tail.raw")
    print(caught.value)


def test_raw_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found") as caught:
        raw.read(tmp_path / "nowhere.raw")
    print(caught.value)


def test_raw_missing_vector_fails(rc_folder):
    plot = raw.read(rc_folder / "tran.raw")
    for lookup in (lambda: plot.vector("v(nowhere)"), lambda: plot.node("nowhere"), lambda: plot.branch("v9"),
                   lambda: plot.node("v1")):
        with pytest.raises(MeasureError) as caught:
            lookup()
        print(caught.value)


def test_raw_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError) and issubclass(raw.RawError, MeasureError)


# PRBS7 pattern
def runs(bits):
    lengths = {0: [], 1: []}
    # Rotate to start on a change, so that the run across the period's end is counted once
    start = next(index for index in range(len(bits)) if bits[index] != bits[index - 1])
    rotated = bits[start:] + bits[:start]
    count = 1
    for previous, bit in zip(rotated, rotated[1:] + rotated[:1]):
        if bit == previous:
            count += 1
        else:
            lengths[previous].append(count)
            count = 1
    return lengths


def test_prbs7_properties():
    """Bit order: the pattern is the sequence of bits fed back into a register seeded with all ones,
    b[k] = b[k-6] xor b[k-7], so that it starts 0000001 and ends with its seven ones."""
    bits = prbs.prbs7()
    lengths = runs(bits)
    print(f"first 16 bits {''.join(map(str, bits[:16]))}, {sum(bits)} ones, {len(bits) - sum(bits)} zeros, "
          f"longest runs of ones {max(lengths[1])} and zeros {max(lengths[0])}")
    assert len(bits) == 127 and sum(bits) == 64
    assert max(lengths[1]) == 7 and max(lengths[0]) == 6
    assert bits[:7] == [0, 0, 0, 0, 0, 0, 1] and bits[-7:] == [1] * 7

    # Check the feedback across the period's end, so that the pattern repeats with period 127
    assert all(bits[k] == bits[(k - 6) % 127] ^ bits[(k - 7) % 127] for k in range(127))
    windows = {tuple(bits[(k + j) % 127] for j in range(7)) for k in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows


def test_prbs7_edges_after_runs():
    lengths = runs(prbs.prbs7())
    long_zeros = sum(length >= 3 for length in lengths[0])
    long_ones = sum(length >= 3 for length in lengths[1])
    print(f"runs of three or more: {long_zeros} of zeros, {long_ones} of ones")
    assert long_zeros == 8 and long_ones == 8


# PRBS7 data sources
def test_committed_sources_are_generated():
    committed = (ROOT / "benches" / "prbs7_sources.inc").read_text()
    text = sources.text()
    print(f"benches/prbs7_sources.inc {len(committed)} characters, generator {len(text)}")
    assert committed == text
    assert committed.startswith("* PRBS7 data sources, generated by python -m tupcml.measure.sources")
    assert max(len(line) for line in text.splitlines()) <= 120


@pytest.fixture(scope="module")
def source_plot(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sources")
    (folder / "prbs7_sources.inc").write_text(sources.text())
    deck = f"""sources parse-back
.include prbs7_sources.inc
.control
set num_threads=1
tran 1p {prbs.PERIODS * 127 * T:.6e} 0 5p
write sources.raw
.endc
.end
"""
    return raw.read(run_deck(folder, "sources", deck) / "sources.raw")


def test_sources_levels_at_bit_centres(source_plot):
    time = source_plot.time()
    bits = sources.bits()
    for index in (0, 5, 6, 7, 126, 127, 200, 254, 300, 380):
        centre = (index + 0.5) * T
        positive = np.interp(centre, time, source_plot.node("datap"))
        negative = np.interp(centre, time, source_plot.node("datan"))
        hand = prbs.COMMON_V + (prbs.STEP_V if bits[index] else -prbs.STEP_V)
        print(f"bit {index} = {bits[index]}: datap {positive:.6f} V, datan {negative:.6f} V, hand datap {hand} V")
        assert positive == pytest.approx(hand, abs=1e-9)
        assert negative == pytest.approx(2 * prbs.COMMON_V - hand, abs=1e-9)
    assert np.allclose(source_plot.node("datap") + source_plot.node("datan"), 2 * prbs.COMMON_V, atol=1e-9)


@pytest.mark.parametrize("index", [6, 7, 300])
def test_sources_edge_is_15_ps(source_plot, index):
    time = source_plot.time()
    positive = source_plot.node("datap")
    bits = sources.bits()
    assert bits[index] != bits[index - 1]
    low, high = prbs.COMMON_V - prbs.STEP_V, prbs.COMMON_V + prbs.STEP_V
    near = (time > index * T - 20e-12) & (time < index * T + 20e-12)
    # Read the ramp from the low end, so that the same interpolation serves both directions
    sign = 1 if bits[index] else -1
    level = (sign * (positive[near] - low) + (0 if sign > 0 else high - low)) / (high - low)
    crossing = {fraction: np.interp(fraction, level, time[near]) for fraction in (0.2, 0.5, 0.8)}
    print(f"edge at bit {index}: 20-80 % {1e12 * (crossing[0.8] - crossing[0.2]):.4f} ps against 15 ps, "
          f"50 % at {1e12 * (crossing[0.5] - index * T):+.4f} ps from k T")
    assert crossing[0.8] - crossing[0.2] == pytest.approx(15e-12, abs=0.01e-12)
    assert crossing[0.5] == pytest.approx(index * T, abs=0.01e-12)


# Eye and edges on first-order waveforms
def first_order(latency_s, rise_tau, fall_tau=None, amplitude=0.4, step=0.2e-12, tau_of=None, stop=None):
    """Return the exact response of a first-order output to the pattern, bit k starting at latency_s + k T.

    A one approaches +amplitude with rise_tau, a zero -amplitude with fall_tau, unless tau_of(k) names the
    time constant of bit k.
    """
    fall_tau = rise_tau if fall_tau is None else fall_tau
    bits = sources.bits()
    boundaries = latency_s + np.arange(len(bits) + 1) * T
    end = boundaries[-1] + 2 * T if stop is None else stop
    time = np.union1d(np.arange(0, end, step), boundaries[boundaries < end])
    values = np.empty_like(time)
    level = amplitude if bits[0] else -amplitude
    values[:np.searchsorted(time, boundaries[0])] = level
    for index, bit in enumerate(bits):
        target = amplitude if bit else -amplitude
        tau = tau_of(index) if tau_of else (rise_tau if bit else fall_tau)
        finish = boundaries[index + 1] if index + 1 < len(bits) else end
        first, last = np.searchsorted(time, [boundaries[index], finish])
        values[first:last] = target + (level - target) * np.exp(-(time[first:last] - boundaries[index]) / tau)
        level = target + (level - target) * np.exp(-(finish - boundaries[index]) / tau)
    return time, values


def measure(time, difference):
    alignment = prbs.align(time, difference)
    return alignment, prbs.open_eye(time, difference, alignment), prbs.measure_edges(time, difference, alignment)


@pytest.mark.parametrize("latency_s", [0.0, 20e-12, 85e-12, 5 * T + 40e-12, 60 * T])
def test_first_order_edges(latency_s):
    tau = 12e-12
    alignment, eye, edges = measure(*first_order(latency_s, tau))
    print(f"latency {latency_s * 1e12:.2f} ps: found {alignment.whole_bits} bits and "
          f"{alignment.fraction_s * 1e12:.3f} ps; rise {edges.rise_s * 1e12:.4f} ps, fall {edges.fall_s * 1e12:.4f} ps, "
          f"hand tau ln 4 {tau * LN4 * 1e12:.4f} ps, {edges.rise_count} and {edges.fall_count} edges")
    assert edges.rise_s == pytest.approx(tau * LN4, rel=0.02)
    assert edges.fall_s == pytest.approx(tau * LN4, rel=0.02)
    assert (edges.rise_count, edges.fall_count) == (8, 8)
    # The 50 % crossing of a first-order step lags its start by tau ln 2
    assert (alignment.latency_s - latency_s - tau * math.log(2)) == pytest.approx(0, abs=0.05e-12)
    assert alignment.matched_bits == 127


@pytest.mark.parametrize("rise_tau, fall_tau", [(16e-12, 9e-12), (9e-12, 16e-12)])
def test_asymmetric_edges(rise_tau, fall_tau):
    alignment, eye, edges = measure(*first_order(30e-12, rise_tau, fall_tau))
    print(f"rise tau {rise_tau * 1e12:g} ps, fall tau {fall_tau * 1e12:g} ps: rise {edges.rise_s * 1e12:.4f} ps "
          f"against {rise_tau * LN4 * 1e12:.4f} ps, fall {edges.fall_s * 1e12:.4f} ps against "
          f"{fall_tau * LN4 * 1e12:.4f} ps")
    assert edges.rise_s == pytest.approx(rise_tau * LN4, rel=0.02)
    assert edges.fall_s == pytest.approx(fall_tau * LN4, rel=0.02)


def test_edges_after_runs_of_three_count_and_of_two_do_not():
    """Make the edges after runs of exactly three the slowest that count, and those after runs of two slower."""
    bits = sources.bits()

    def tau_of(index):
        if bits[index] == bits[index - 1]:
            return tau_of.last
        run = 1
        while bits[index - 1 - run] == bits[index - 1]:
            run += 1
        slow = {3: 14e-12, 2: 20e-12} if bits[index] else {3: 13e-12, 2: 19e-12}
        tau_of.last = slow.get(run, 8e-12)
        return tau_of.last

    tau_of.last = 8e-12
    alignment, eye, edges = measure(*first_order(25e-12, None, tau_of=tau_of))
    print(f"rise {edges.rise_s * 1e12:.4f} ps against {14 * LN4:.4f} ps, fall {edges.fall_s * 1e12:.4f} ps against "
          f"{13 * LN4:.4f} ps (runs of two would give {20 * LN4:.4f} and {19 * LN4:.4f} ps)")
    assert edges.rise_s == pytest.approx(14e-12 * LN4, rel=0.02)
    assert edges.fall_s == pytest.approx(13e-12 * LN4, rel=0.02)


@pytest.mark.parametrize("order", ["first", "last"])
def test_worst_edge_in_either_order(order):
    """Slow down one rise and one fall of the pattern, the first or the last of the period that are measured."""
    latency_s = 25e-12
    bits = sources.bits()
    # Boundaries from one bit before the period on are measured, so with this latency from bit 253 on
    measured = range(253, 253 + 127)
    qualifying = {bit: [index for index in measured if bits[index] == bit and bits[index - 1] != bit
                        and bits[index - 3] == bits[index - 2] == bits[index - 1]] for bit in (0, 1)}
    chosen = {bit: qualifying[bit][0 if order == "first" else -1] % 127 for bit in (0, 1)}

    def tau_of(index):
        return 15e-12 if index % 127 == chosen[bits[index]] and bits[index] != bits[index - 1] else 10e-12

    alignment, eye, edges = measure(*first_order(latency_s, None, tau_of=tau_of))
    rise_bit = round((edges.rise_at_s - alignment.latency_s) / T) % 127
    fall_bit = round((edges.fall_at_s - alignment.latency_s) / T) % 127
    print(f"slow rise at pattern bit {chosen[1]}, fall at {chosen[0]}: rise {edges.rise_s * 1e12:.4f} ps at bit "
          f"{rise_bit}, fall {edges.fall_s * 1e12:.4f} ps at bit {fall_bit}, hand {15 * LN4:.4f} ps")
    assert edges.rise_s == pytest.approx(15e-12 * LN4, rel=0.02) and rise_bit == chosen[1]
    assert edges.fall_s == pytest.approx(15e-12 * LN4, rel=0.02) and fall_bit == chosen[0]


def brute_force_eye(time, difference, latency_s, step=0.05e-12):
    """Open the eye bit by bit at every phase of a fine grid from the known bit boundaries."""
    bits = sources.bits()
    best = -math.inf
    for phase in np.arange(0, T, step):
        ones, zeros = [], []
        for index in range(254, 381):
            value = float(np.interp(latency_s + index * T + phase, time, difference))
            (ones if bits[index] else zeros).append(value)
        best = max(best, min(ones) - max(zeros))
    return best


@pytest.mark.parametrize("latency_s, tau", [(30e-12, 25e-12), (3 * T + 70e-12, 33e-12)])
def test_eye_matches_brute_force(latency_s, tau):
    time, difference = first_order(latency_s, tau, 0.8 * tau)
    alignment, eye, edges = measure(time, difference)
    hand = brute_force_eye(time, difference, latency_s)
    print(f"tau {tau * 1e12:g} ps: eye {eye.eye_vppd:.6f} V at phase {eye.phase_s * 1e12:.2f} ps, "
          f"brute force {hand:.6f} V")
    assert eye.eye_vppd == pytest.approx(hand, abs=1e-3)


def test_eye_matches_analytic_isi():
    """A first-order output of amplitude A and tau 40 ps: the worst one follows a long run of zeros, so the
    opening just before the next boundary is 2 A (1 - 2 exp(-T / tau))."""
    amplitude, tau = 0.4, 40e-12
    alignment, eye, edges = measure(*first_order(10e-12, tau, amplitude=amplitude))
    hand = 2 * amplitude * (1 - 2 * math.exp(-T / tau))
    print(f"eye {eye.eye_vppd:.6f} V against {hand:.6f} V, full swing {2 * amplitude} V")
    assert eye.eye_vppd == pytest.approx(hand, abs=2e-3)


def test_inverted_output_gives_negative_eye():
    time, difference = first_order(20e-12, 12e-12)
    alignment = prbs.align(time, -difference)
    eye = prbs.open_eye(time, -difference, alignment)
    print(f"inverted: {alignment.matched_bits} of 127 bit centres match, eye {eye.eye_vppd:.4f} V")
    assert eye.eye_vppd < 0
    with pytest.raises(MeasureError) as caught:
        prbs.measure_edges(time, -difference, alignment)
    print(caught.value)


@pytest.mark.parametrize("amplitude, flat", [(0.0, True), (0.45e-3, True), (0.55e-3, False)])
def test_flat_output(amplitude, flat):
    time, difference = first_order(20e-12, 12e-12, amplitude=amplitude)
    print(f"output of {2000 * amplitude:.2f} mV peak to peak, flat below {1000 * prbs.FLAT_V:g} mV")
    if flat:
        with pytest.raises(MeasureError) as caught:
            measure(time, difference)
        print(caught.value)
    else:
        alignment, eye, edges = measure(time, difference)
        assert eye.eye_vppd == pytest.approx(2 * amplitude, rel=0.01)


@pytest.mark.parametrize("stop, truncated", [(STOP - 0.4e-12, False), (STOP - 0.6e-12, True), (STOP - 3.7e-9, True)])
def test_truncated_output(stop, truncated):
    time, difference = first_order(20e-12, 12e-12, stop=stop)
    print(f"output ends {(STOP - time[-1]) * 1e12:.3f} ps before the measured period's end")
    if truncated:
        with pytest.raises(MeasureError, match="truncated") as caught:
            measure(time, difference)
        print(caught.value)
    else:
        measure(time, difference)


def test_late_start_fails():
    time, difference = first_order(20e-12, 12e-12)
    late = time >= START - T
    with pytest.raises(MeasureError, match="truncated") as caught:
        measure(time[late], difference[late])
    print(caught.value)


def test_edge_without_80_percent_fails():
    """A 60 ps pole does not reach 80 % within one bit after a run, when the next bit changes back."""
    time, difference = first_order(20e-12, 60e-12)
    with pytest.raises(MeasureError) as caught:
        measure(time, difference)
    print(caught.value)


# Supply current
def test_constant_current():
    time = np.linspace(0, 40e-9, 4001)
    current = np.full_like(time, -12.5e-3)
    found = prbs.mean_drawn_current(time, current)
    print(f"constant -12.5 mA through the source: drawn {found * 1e3:.6f} mA")
    assert found == pytest.approx(12.5e-3, rel=1e-12)


def test_square_wave_current():
    """A square wave of 0 and 8 mA above 10 mA, with 50 mA before the measured period."""
    time = np.union1d(np.linspace(0, 40e-9, 200001), [START, STOP])
    square = np.where(((time - START) / (T / 2)).astype(int) % 2 == 0, 8e-3, 0.0)
    drawn = 10e-3 + square + np.where(time < START, 50e-3, 0)
    found = prbs.mean_drawn_current(time, -drawn)
    print(f"drawn {found * 1e3:.4f} mA against 14 mA")
    assert found == pytest.approx(14e-3, rel=2e-3)


def test_supply_current_from_ngspice(tmp_path):
    deck = f"""supply current
vcc vcc 0 2.5
rload vcc 0 250
isquare vcc 0 pulse(0 8m 0 1p 1p {T / 2 - 1e-12:.6e} {T:.6e})
ipre vcc 0 pwl(0 50m {START - 1e-12:.6e} 50m {START:.6e} 0)
.control
set num_threads=1
tran 1p {STOP + 1e-9:.6e} 0 20p
write supply.raw
.endc
.end
"""
    plot = raw.read(run_deck(tmp_path, "supply", deck) / "supply.raw")
    found = prbs.mean_drawn_current(plot.time(), plot.branch("vcc"))
    print(f"10 mA load and an 8 mA square wave: drawn {found * 1e3:.6f} mA against 14 mA")
    assert found == pytest.approx(14e-3, rel=1e-4)


def test_supply_current_truncated_fails():
    time = np.linspace(0, STOP - 3.7e-9, 301)
    with pytest.raises(MeasureError, match="truncated") as caught:
        prbs.mean_drawn_current(time, np.full_like(time, -1e-3))
    print(caught.value)


# Output driven by the generated sources through a pole
def ramp_through_pole(time, edge, tau):
    """Return the response of a pole tau to a 0-to-1 linear ramp of duration edge starting at time 0."""
    time = np.asarray(time, dtype=float)
    during = (time - tau * (1 - np.exp(-time / tau))) / edge
    after = 1 - tau / edge * (np.exp(edge / tau) - 1) * np.exp(-time / tau)
    return np.where(time < 0, 0, np.where(time <= edge, during, after))


def ramp_20_80(edge, tau):
    time = np.linspace(0, edge + 20 * tau, 2000001)
    level = ramp_through_pole(time, edge, tau)
    return np.interp(0.8, level, time) - np.interp(0.2, level, time)


POLE_TAU_S = 10e-12
POST_DECK = """stand-in driver, PRBS7 at 11.3 Gb/s
{models}.include prbs7_sources.inc
.include cells.spice
xdut datap datan outp outn vcc 0 stand_in
vcc vcc 0 2.5

* a bench device, outside the circuit under test
xqbench vcc 0 0 0 npn13G2 Nx=1

.control
set num_threads=1
tran 0.5p 23n 11.1n 0.5p
write prbs.raw
meas tran vcas_pp pp v(xdut.vcas) from={start} to={stop}
meas tran vcp_pp pp v(xdut.vcp) from={start} to={stop}
print vcas_pp
print vcp_pp
op
write unbiased.raw
.endc
.end
"""


@pytest.fixture(scope="module")
def post_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("post")
    (folder / "prbs7_sources.inc").write_text(sources.text())
    shutil.copy(CASES / "post_cells.spice", folder / "cells.spice")
    deck = POST_DECK.format(models=simulate.corner_lines(), start=f"{START:.6e}", stop=f"{STOP:.6e}")
    (folder / "run.sp").write_text(deck)
    return run_deck(folder, "run", deck)


def test_pole_edges_match_analytic(post_folder):
    plot = raw.read(post_folder / "prbs.raw")
    difference = plot.node("outp") - plot.node("outn")
    alignment, eye, edges = measure(plot.time(), difference)
    hand = ramp_20_80(prbs.EDGE_S, POLE_TAU_S)
    print(f"25 ps ramp through a 10 ps pole: rise {edges.rise_s * 1e12:.4f} ps, fall {edges.fall_s * 1e12:.4f} ps, "
          f"hand {hand * 1e12:.4f} ps; eye {eye.eye_vppd:.4f} V; latency {alignment.latency_s * 1e12:.3f} ps")
    assert edges.rise_s == pytest.approx(hand, rel=0.03)
    assert edges.fall_s == pytest.approx(hand, rel=0.03)
    assert 0.38 < eye.eye_vppd <= 0.4


# Device voltages
STRESS_PORTS = ("c1", "b1", "e1", "d1", "g1", "s1", "c2", "b2", "e2", "g2", "s2")
# The unit lifts e2 by 0.25 V, so VCE2 = c2 - e2 - 0.25 and xm2 has d = e2 + 0.25, g = g2 and s = s2.
# Each base sits on its emitter, so no npn13G2 conducts.
STRESS_CASES = [
    # name, node voltages, worst VCE and device, worst MOS term, its signed value and device
    ("vgs1", dict(c1=1.9, e1=0.5, d1=0.5, g1=1.2, s1=0.0, c2=1.6, e2=0.25, g2=0.8, s2=0.5),
     1.4, "xdut.xq1", "VGS", 1.2, "xdut.xm1"),
    ("vgd1", dict(c1=1.6, e1=0.2, d1=1.5, g1=0.2, s1=0.3, c2=1.5, e2=0.1, g2=0.9, s2=0.6),
     1.4, "xdut.xq1", "VGD", -1.3, "xdut.xm1"),
    ("vds1", dict(c1=2.0, e1=0.6, d1=0.1, g1=0.6, s1=1.25, c2=1.2, e2=0.0, g2=0.3, s2=0.4),
     1.4, "xdut.xq1", "VDS", -1.15, "xdut.xm1"),
    ("vgs2", dict(c1=1.1, e1=0.2, d1=0.6, g1=0.4, s1=0.2, c2=2.4, e2=0.85, g2=0.35, s2=1.6),
     1.3, "xdut.xunit.xq2", "VGS", -1.25, "xdut.xunit.xm2"),
    ("vgd2", dict(c1=1.0, e1=0.1, d1=0.5, g1=0.7, s1=0.3, c2=1.85, e2=0.3, g2=1.75, s2=0.9),
     1.3, "xdut.xunit.xq2", "VGD", 1.2, "xdut.xunit.xm2"),
    ("vds2", dict(c1=1.4, e1=0.5, d1=0.9, g1=0.5, s1=0.6, c2=3.05, e2=1.5, g2=1.0, s2=0.5),
     1.3, "xdut.xunit.xq2", "VDS", 1.25, "xdut.xunit.xm2"),
]


def stress_deck(nodes, analysis="op", write="write unbiased.raw", waves=None):
    voltages = dict(nodes, b1=nodes["e1"], b2=nodes["e2"] + 0.25)
    voltages.update(waves or {})
    lines = [f"v{port} {port} 0 {voltages[port]}" for port in STRESS_PORTS]
    return f"""device voltage test
{simulate.corner_lines()}.include cells.spice
xdut {' '.join(STRESS_PORTS)} 0 stress_top
{chr(10).join(lines)}
.control
set num_threads=1
{analysis}
{write}
.endc
.end
"""


def stress_folder(ngspice_runs, nodes, **options):
    """The folder of a run of the test cells, laid out as signoff lays it; the tests only read it."""
    deck = stress_deck(nodes, **options)
    files = {"cells.spice": (CASES / "stress_cells.spice").read_text(), "run.sp": deck}
    return ngspice_runs.run("run", deck, files=files).folder


def hand_terms(nodes):
    """Return VCE of both npn and VGS, VGD, VDS of both MOS by hand."""
    lift = nodes["e2"] + 0.25
    return {
        "xdut.xq1": nodes["c1"] - nodes["e1"],
        "xdut.xunit.xq2": nodes["c2"] - lift,
        "xdut.xm1": (nodes["g1"] - nodes["s1"], nodes["g1"] - nodes["d1"], nodes["d1"] - nodes["s1"]),
        "xdut.xunit.xm2": (nodes["g2"] - nodes["s2"], nodes["g2"] - lift, lift - nodes["s2"]),
    }


@pytest.mark.parametrize("case", STRESS_CASES, ids=[case[0] for case in STRESS_CASES])
def test_stress_picks_worst(ngspice_runs, case):
    name, nodes, vce_hand, vce_device, term, signed, mos_device = case
    terms = hand_terms(nodes)
    # Check that the case's hand values are the greatest, with no tie
    vces = sorted((terms["xdut.xq1"], terms["xdut.xunit.xq2"]))
    magnitudes = sorted(abs(value) for key in ("xdut.xm1", "xdut.xunit.xm2") for value in terms[key])
    assert vces[-1] == pytest.approx(vce_hand) and vces[-1] - vces[-2] > 0.05
    assert magnitudes[-1] == pytest.approx(abs(signed)) and magnitudes[-1] - magnitudes[-2] > 0.05

    folder = stress_folder(ngspice_runs, nodes)
    devices, left_out = stress.read_devices(folder)
    plot = raw.read(folder / "unbiased.raw")
    vce = stress.worst_vce(plot, devices)
    mos = stress.worst_mos(plot, devices)
    print(f"{name}: VCE {vce.value:.6f} V on {vce.device.name}, hand {vce_hand} V on {vce_device}; "
          f"|{mos.term}| {mos.value:.6f} V ({mos.signed:+.6f}) on {mos.device.name}, hand {term} {signed:+} on "
          f"{mos_device}")
    assert (vce.device.name, vce.value) == (vce_device, pytest.approx(vce_hand, abs=1e-9))
    assert (mos.device.name, mos.term, mos.signed) == (mos_device, term, pytest.approx(signed, abs=1e-9))
    assert mos.value == pytest.approx(abs(signed), abs=1e-9)


def test_stress_devices_and_names(ngspice_runs):
    devices, left_out = stress.read_devices(stress_folder(ngspice_runs, STRESS_CASES[0][1]))
    found = {device.name: (device.kind, device.nodes) for device in devices}
    print(found)
    assert found == {
        "xdut.xq1": ("npn13g2", {"c": "c1", "b": "b1", "e": "e1", "bn": "0"}),
        "xdut.xm1": ("sg13_lv_nmos", {"d": "d1", "g": "g1", "s": "s1", "b": "0"}),
        "xdut.xunit.xq2": ("npn13g2", {"c": "c2", "b": "b2", "e": "xdut.xunit.lift", "bn": "0"}),
        "xdut.xunit.xm2": ("sg13_lv_pmos", {"d": "xdut.xunit.lift", "g": "g2", "s": "s2", "b": "0"}),
    }
    assert left_out == []


def test_stress_time_window(ngspice_runs):
    """Hold VCE of xq1 at 2.0 V for the first nanosecond, then at 1.2 V, and VCE of xq2 at 0.95 V."""
    nodes = dict(STRESS_CASES[0][1], c2=1.45)
    folder = stress_folder(ngspice_runs, nodes, analysis="tran 10p 4n", write="write prbs.raw",
                           waves={"c1": "pwl(0 2.5 1n 2.5 1.1n 1.7)"})
    devices, left_out = stress.read_devices(folder)
    plot = raw.read(folder / "prbs.raw")
    whole = stress.worst_vce(plot, devices)
    late = stress.worst_vce(plot, devices, 2e-9, 4e-9)
    print(f"whole run: {whole.value:.6f} V on {whole.device.name} at {whole.time * 1e9:.3f} ns; "
          f"2 ns to 4 ns: {late.value:.6f} V on {late.device.name}")
    assert (whole.device.name, whole.value) == ("xdut.xq1", pytest.approx(2.0, abs=1e-9))
    assert whole.time < 1e-9
    assert (late.device.name, late.value) == ("xdut.xq1", pytest.approx(1.2, abs=1e-9))
    with pytest.raises(MeasureError, match="no time point") as caught:
        stress.worst_vce(plot, devices, 5e-9, 6e-9)
    print(caught.value)


def test_stress_missing_node_fails(ngspice_runs):
    kept = " ".join(f"v({port})" for port in STRESS_PORTS)
    folder = stress_folder(ngspice_runs, STRESS_CASES[0][1], write=f"write unbiased.raw {kept}")
    devices, left_out = stress.read_devices(folder)
    plot = raw.read(folder / "unbiased.raw")
    print(f"raw vectors: {plot.names}")
    with pytest.raises(MeasureError, match="xdut.xunit.lift") as caught:
        stress.worst_vce(plot, devices)
    print(caught.value)
    with pytest.raises(MeasureError, match="xdut.xunit.lift"):
        stress.worst_mos(plot, devices)


@pytest.fixture(scope="module")
def stress_plot(ngspice_runs):
    folder = stress_folder(ngspice_runs, STRESS_CASES[0][1])
    return raw.read(folder / "unbiased.raw")


def cells_variant(tmp_path, old="", new=""):
    """Write a run folder whose cells.spice is the test cells with one edit, or none."""
    text = (CASES / "stress_cells.spice").read_text()
    assert old in text
    (tmp_path / "cells.spice").write_text(text.replace(old, new, 1) if old else text)
    (tmp_path / "run.sp").write_text(stress_deck(STRESS_CASES[0][1]))
    return tmp_path


@pytest.mark.parametrize("old, new", [
    (".ends stress_unit\n", ""),
    (".subckt stress_unit", ".ends\n.subckt stress_unit"),
    (".ends stress_top", ".ends stress_unit"),
    ("xq1 c1 b1 e1 vss npn13G2 Nx=1", "xq1 c1 b1 e1 vss npn13G2 Nx={1"),
    ("xm1 d1 g1 s1", "%% m1 d1 g1 s1"),
    ("xr1 c vss", "xr1\x00\x07 c vss"),
    ("* Device voltage test cells", "+ Device voltage test cells"),
    (".subckt stress_unit", ".subckt stress_unit x y\n.subckt stress_unit"),
    ("xunit c2 b2 e2 g2 s2 vss stress_unit", "xunit c2 b2 e2 g2 s2 stress_unit"),
    ("xq1 c1 b1 e1 vss npn13G2", "xq1 c1 b1 e1 npn13G2"),
    ("xunit c2 b2 e2 g2 s2 vss stress_unit", "xunit stress_unit"),
    ("vlift lift e 0.25", "xloop c b e g s vss stress_top"),
])
def test_stress_garbled_netlist_fails(tmp_path, stress_plot, old, new):
    folder = cells_variant(tmp_path, old, new)
    with pytest.raises(MeasureError) as caught:
        devices, left_out = stress.read_devices(folder)
        stress.worst_vce(stress_plot, devices)
    print(f"{old!r} -> {new!r}: {caught.value}")


def test_stress_run_deck_with_wrong_pin_count_fails(tmp_path):
    folder = cells_variant(tmp_path)
    deck = (folder / "run.sp").read_text().replace(" 0 stress_top", " stress_top")
    (folder / "run.sp").write_text(deck)
    with pytest.raises(MeasureError, match="pins") as caught:
        stress.read_devices(folder)
    print(caught.value)


NPN_LINES = ("xq1 c1 b1 e1 vss npn13G2 Nx=1\n", "xq2 c b lift vss npn13G2\n+ Nx=1\n")
MOS_LINES = ("xm1 d1 g1 s1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1\n",
             "xm2 lift g s vss sg13_lv_pmos w=1.0u l=0.13u ng=1 $ pmos with its drain inside the cell\n")


def without(tmp_path, lines):
    folder = cells_variant(tmp_path, lines[0], "")
    text = (folder / "cells.spice").read_text()
    assert lines[1] in text
    (folder / "cells.spice").write_text(text.replace(lines[1], ""))
    return stress.read_devices(folder)[0]


def test_stress_no_npn_fails(tmp_path, stress_plot):
    devices = without(tmp_path, NPN_LINES)
    print(f"devices left: {[device.name for device in devices]}")
    with pytest.raises(MeasureError, match="no npn13G2") as caught:
        stress.worst_vce(stress_plot, devices)
    print(caught.value)
    assert stress.worst_mos(stress_plot, devices).device.name == "xdut.xm1"


def test_stress_no_mos_fails(tmp_path, stress_plot):
    devices = without(tmp_path, MOS_LINES)
    print(f"devices left: {[device.name for device in devices]}")
    with pytest.raises(MeasureError, match="no sg13_lv_nmos") as caught:
        stress.worst_mos(stress_plot, devices)
    print(caught.value)
    assert stress.worst_vce(stress_plot, devices).device.name == "xdut.xq1"


def test_stress_flatten_names():
    cells = stress.parse("""
.subckt inner a b
xq b a x gnd npn13G2
.ends
.subckt outer p q
xi p n inner
xm q n 0 vsub SG13_LV_NMOS w=1u
xc p q cap_cmim w=1u
.ends outer
""", "inline")
    deck = stress.parse("title line\nxtop in out outer\nxbench in 0 0 0 npn13G2\n.global vsub\n", "deck", title=True)
    devices = stress.flatten(cells, [deck.top[0]], deck.globals)
    found = {device.name: device.nodes for device in devices}
    print(found)
    assert found == {
        "xtop.xi.xq": {"c": "xtop.n", "b": "in", "e": "xtop.xi.x", "bn": "0"},
        "xtop.xm": {"d": "out", "g": "xtop.n", "s": "0", "b": "vsub"},
    }


# post command
def post(*arguments, environment=None):
    result = subprocess.run([sys.executable, "-m", "tupcml.measure.post", *arguments], cwd=ROOT,
                            capture_output=True, text=True, env=environment or dict(os.environ, PYTHONPATH=str(ROOT)))
    print(f"post {' '.join(arguments[:1])} exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        if "=" in line:
            name, value = (part.strip() for part in line.split("="))
            found[name] = float(value)
        else:
            assert not any(word in line.lower() for word in ("error", "fatal"))
    return found


def test_post_prbs_prints_figures(post_folder):
    result = post("prbs", "--dir", str(post_folder))
    assert result.returncode == 0
    found = figures(result.stdout)
    hand = ramp_20_80(prbs.EDGE_S, POLE_TAU_S) * 1e12
    assert list(found) == ["eye_vppd", "rise_ps", "fall_ps", "icc_ma", "vcas_ripple_mv", "vcp_ripple_mv",
                           "vce_max_v", "mos_v_max"]
    print(f"rise {found['rise_ps']} ps and fall {found['fall_ps']} ps against {hand:.4f} ps, icc {found['icc_ma']} mA "
          f"against 10 mA, vcas_ripple_mv {found['vcas_ripple_mv']} against 12 mV, vce_max_v {found['vce_max_v']} V "
          f"against 1.8 V, mos_v_max {found['mos_v_max']} V against 1 V")
    assert found["rise_ps"] == pytest.approx(hand, rel=0.03)
    assert found["fall_ps"] == pytest.approx(hand, rel=0.03)
    assert 0.38 < found["eye_vppd"] <= 0.4
    assert found["icc_ma"] == pytest.approx(10.0, rel=1e-4)
    assert found["vcas_ripple_mv"] == pytest.approx(12.0, abs=1e-6)
    assert found["vce_max_v"] == pytest.approx(1.8, abs=1e-6)
    assert found["mos_v_max"] == pytest.approx(1.0, abs=1e-6)
    assert "xqbench" in result.stdout


def test_post_unbiased_from_environment(post_folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(post_folder))
    result = post("unbiased", environment=environment)
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found == {"vce_max_v": pytest.approx(1.8, abs=1e-9), "mos_v_max": pytest.approx(1.0, abs=1e-9)}


@pytest.mark.parametrize("bench, missing", [("prbs", "prbs.raw"), ("unbiased", "unbiased.raw"),
                                            ("prbs", "cells.spice")])
def test_post_missing_file_fails(post_folder, tmp_path, bench, missing):
    for name in ("run.sp", "cells.spice", "prbs.raw", "unbiased.raw"):
        if name != missing:
            shutil.copy(post_folder / name, tmp_path / name)
    result = post(bench, "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "=" not in result.stdout and missing in result.stderr


def test_post_unknown_supply_fails(post_folder):
    result = post("prbs", "--dir", str(post_folder), "--supply", "vdd")
    assert result.returncode != 0
    assert "=" not in result.stdout and "vdd" in result.stderr


def test_post_without_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = post("prbs", environment=dict(environment, PYTHONPATH=str(ROOT)))
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


# Bias-line ripple
def ripple_trace(peak_mv, first_at, second_at, step=1e-12):
    """Return a trace at 1.9 V with one peak of +peak_mv / 2 at first_at and one of -peak_mv / 2 at second_at."""
    time = np.arange(START - 50e-12, STOP + 50e-12, step)
    values = np.full_like(time, 1.9)
    for at, sign in ((first_at, 1), (second_at, -1)):
        values[np.argmin(np.abs(time - at))] += sign * peak_mv / 2e3
    return time, values


@pytest.mark.parametrize("peak_mv", [19.99, 20.01])
@pytest.mark.parametrize("order", ["high first", "low first"])
def test_ripple_either_side_of_20_mv(peak_mv, order):
    early, late = START + 2e-9, STOP - 3e-9
    first, second = (early, late) if order == "high first" else (late, early)
    time, values = ripple_trace(peak_mv, first, second)
    found = 1e3 * prbs.peak_to_peak(time, values)
    print(f"{order}, peaks {peak_mv} mV apart: ripple {found:.6f} mV")
    assert found == pytest.approx(peak_mv, abs=1e-9)
    assert (found > 20.0) == (peak_mv > 20.0)


@pytest.mark.parametrize("inside", [True, False])
def test_ripple_window_edges(inside):
    """Put both peaks 2 ps inside or outside the measured period, the high one at its start and the low one at
    its end."""
    offset = 2e-12 if inside else -2e-12
    time, values = ripple_trace(30.0, START + offset, STOP - offset)
    found = 1e3 * prbs.peak_to_peak(time, values)
    print(f"peaks {'inside' if inside else 'outside'} the measured period: ripple {found:.6f} mV")
    assert found == pytest.approx(30.0 if inside else 0.0, abs=1e-9)


@pytest.mark.parametrize("fault", ["nan", "short", "backwards"])
def test_ripple_bad_trace_fails(fault):
    time, values = ripple_trace(10.0, START + 1e-9, STOP - 1e-9)
    if fault == "nan":
        values[len(values) // 2] = np.nan
    elif fault == "short":
        time, values = time[time < STOP - 5e-12], values[time < STOP - 5e-12]
    else:
        time[100], time[101] = time[101], time[100]
    with pytest.raises(MeasureError) as caught:
        prbs.peak_to_peak(time, values, what="v(xdut.vcas)")
    print(f"{fault}: {caught.value}")


def test_ripple_matches_ngspice_meas(post_folder):
    """Check the post's ripple figures against ngspice's own meas pp over the same run and period."""
    result = post("prbs", "--dir", str(post_folder))
    assert result.returncode == 0
    found = figures(result.stdout)
    measured = simulate.printed_values((post_folder / "run.out").read_text())
    for figure, name in (("vcas_ripple_mv", "vcas_pp"), ("vcp_ripple_mv", "vcp_pp")):
        meas_mv = 1e3 * float(measured[name][-1])
        print(f"{figure} = {found[figure]:.6f}, ngspice meas pp {meas_mv:.6f} mV")
        assert found[figure] == pytest.approx(meas_mv, rel=1e-4)


@pytest.mark.parametrize("node", ["xdut.vcas", "xdut.vcp"])
def test_post_missing_bias_line_fails(post_folder, tmp_path, node):
    """Rename one bias line in a copy of the raw file, as an extracted netlist might name it, and expect no figure."""
    for name in ("run.sp", "cells.spice"):
        shutil.copy(post_folder / name, tmp_path / name)
    data = (post_folder / "prbs.raw").read_bytes()
    old = f"v({node})".encode()
    assert data.count(old) == 1
    (tmp_path / "prbs.raw").write_bytes(data.replace(old, old[:-2] + b"x)"))
    result = post("prbs", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "=" not in result.stdout and node in result.stderr
