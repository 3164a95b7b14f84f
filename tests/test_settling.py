import math

import numpy as np
import pytest

from analysis import MeasurementError
from analysis.settling import clock_kick_lsb, settle_ns
from analysis.traces import rising_edges

LSB = 0.8 / 255
LOW = -0.4
HIGH = 0.4
STEP = 0.1e-12


def clock(time, first_edge, period=20e-9):
    """Clock at 1.8 V with rising edges at first_edge + n * period."""
    phase = ((time - first_edge) / period) % 1.0
    return np.where(phase < 0.5, 1.8, 0.0)


def pole(time, edge, start, end, tau, delay=0.0):
    """Single-pole move from start to end that begins delay after the edge."""
    elapsed = np.clip(time - edge - delay, 0.0, None)
    return end + (start - end) * np.exp(-elapsed / tau)


# SINGLE POLE
@pytest.mark.parametrize("start, end", [(LOW, HIGH), (HIGH, LOW)])
def test_single_pole_settles_in_ln_510_tau(start, end):
    tau = 1e-9
    time = np.arange(0, 20e-9, STEP)
    vdiff = pole(time, 2e-9, start, end, tau)
    result = settle_ns(time, vdiff, 2e-9, 19e-9, start, end, LSB)
    assert result == pytest.approx(math.log(2 * 255) * tau * 1e9, rel=0.01)
    assert result == pytest.approx(6.234, rel=0.01)


# BOTH DIRECTIONS IN ONE RECORD
@pytest.mark.parametrize(
    "first, second",
    [((LOW, HIGH, 0.5e-9), (HIGH, LOW, 0.8e-9)), ((HIGH, LOW, 0.8e-9), (LOW, HIGH, 0.5e-9))],
)
def test_rising_and_falling_steps_with_their_own_edges(first, second):
    time = np.arange(0, 40e-9, 1e-12)
    clk = clock(time, 5e-9)
    edges = rising_edges(time, clk, 0.9)
    assert edges == pytest.approx([5e-9, 25e-9], abs=1e-12)

    delay = 0.4e-9
    vdiff = np.where(
        time < edges[1],
        pole(time, edges[0], first[0], first[1], first[2], delay),
        pole(time, edges[1], second[0], second[1], second[2], delay),
    )
    expected = [delay + tau * math.log(510) for _, _, tau in (first, second)]

    settled_first = settle_ns(time, vdiff, edges[0], edges[1], first[0], first[1], LSB)
    settled_second = settle_ns(time, vdiff, edges[1], 40e-9 - 1e-12, second[0], second[1], LSB)
    assert settled_first == pytest.approx(expected[0] * 1e9, rel=0.002)
    assert settled_second == pytest.approx(expected[1] * 1e9, rel=0.002)


def test_step_within_one_lsb_of_full_scale_is_accepted():
    time = np.arange(0, 20e-9, STEP)
    end = HIGH - 0.9 * LSB
    vdiff = pole(time, 2e-9, LOW, end, 1e-9)
    result = settle_ns(time, vdiff, 2e-9, 19e-9, LOW, end, LSB)
    assert result == pytest.approx(math.log((end - LOW) / (0.5 * LSB)), rel=0.01)


# RINGING
def test_late_excursion_sets_the_time():
    # A 2 LSB triangle from 16.0 to 16.4 ns leaves the band and is back in at
    # 16.2 + 0.2 * (1 - 0.5 / 2) = 16.35 ns, 14.35 ns after the edge.
    time = np.arange(0, 20e-9, STEP)
    bump = np.interp(time, [16.0e-9, 16.2e-9, 16.4e-9], [0.0, 2 * LSB, 0.0], left=0.0, right=0.0)
    vdiff = pole(time, 2e-9, LOW, HIGH, 0.5e-9) + bump
    assert settle_ns(time, vdiff, 2e-9, 18e-9, LOW, HIGH, LSB) == pytest.approx(14.35, abs=1e-3)


def test_ringing_settles_after_the_last_peak_above_half_an_lsb():
    # The error is 100 LSB * exp(-t / 1 ns) * cos(pi * t / 1 ns), so the last peak outside the
    # band is at 5 ns (0.67 LSB) and the error falls back to 0.5 LSB before 5.5 ns.
    time = np.arange(0, 30e-9, STEP)
    elapsed = np.clip(time - 2e-9, 0.0, None)
    vdiff = HIGH - 100 * LSB * np.exp(-elapsed / 1e-9) * np.cos(np.pi * elapsed / 1e-9)
    vdiff[time < 2e-9] = LOW

    low, high = 5.0, 5.5
    for _ in range(60):
        middle = 0.5 * (low + high)
        if 100 * math.exp(-middle) * -math.cos(math.pi * middle) > 0.5:
            low = middle
        else:
            high = middle
    assert settle_ns(time, vdiff, 2e-9, 29e-9, LOW, HIGH, LSB) == pytest.approx(low, abs=1e-4)


# FAILURES
def test_flat_trace_fails():
    time = np.arange(0, 20e-9, STEP)
    with pytest.raises(MeasurementError, match="full-scale"):
        settle_ns(time, np.full(time.size, LOW), 2e-9, 19e-9, LOW, LOW, LSB)


def test_half_step_fails():
    time = np.arange(0, 20e-9, STEP)
    vdiff = pole(time, 2e-9, LOW, 0.0, 1e-9)
    with pytest.raises(MeasurementError, match="full-scale"):
        settle_ns(time, vdiff, 2e-9, 19e-9, LOW, 0.0, LSB)


def test_step_two_lsb_short_fails():
    time = np.arange(0, 20e-9, STEP)
    end = HIGH - 2 * LSB
    vdiff = pole(time, 2e-9, LOW, end, 1e-9)
    with pytest.raises(MeasurementError, match="full-scale"):
        settle_ns(time, vdiff, 2e-9, 19e-9, LOW, end, LSB)


def test_swapped_levels_fail_as_never_entering():
    time = np.arange(0, 20e-9, STEP)
    vdiff = pole(time, 2e-9, LOW, HIGH, 1e-9)
    with pytest.raises(MeasurementError, match="outside the 0.5 LSB band"):
        settle_ns(time, vdiff, 2e-9, 19e-9, HIGH, LOW, LSB)


def test_slow_trace_fails():
    time = np.arange(0, 20e-9, STEP)
    vdiff = pole(time, 2e-9, LOW, HIGH, 4e-9)
    with pytest.raises(MeasurementError, match="outside the 0.5 LSB band"):
        settle_ns(time, vdiff, 2e-9, 19e-9, LOW, HIGH, LSB)


def test_leaving_the_band_at_the_end_fails():
    time = np.arange(0, 20e-9, STEP)
    bump = np.interp(time, [18.5e-9, 19.5e-9], [0.0, 3 * LSB], left=0.0, right=3 * LSB)
    vdiff = pole(time, 2e-9, LOW, HIGH, 0.5e-9) + bump
    with pytest.raises(MeasurementError, match="outside the 0.5 LSB band"):
        settle_ns(time, vdiff, 2e-9, 19.5e-9, LOW, HIGH, LSB)


def test_step_before_the_edge_fails():
    time = np.arange(0, 20e-9, STEP)
    vdiff = pole(time, 2e-9, LOW, HIGH, 0.5e-9)
    with pytest.raises(MeasurementError, match="already inside"):
        settle_ns(time, vdiff, 12e-9, 19e-9, LOW, HIGH, LSB)


@pytest.mark.parametrize("edge, end", [(-1e-9, 19e-9), (2e-9, 25e-9), (10e-9, 5e-9), (math.nan, 19e-9)])
def test_window_outside_the_trace_fails(edge, end):
    time = np.arange(0, 20e-9, STEP)
    vdiff = pole(time, 2e-9, LOW, HIGH, 1e-9)
    with pytest.raises(MeasurementError):
        settle_ns(time, vdiff, edge, end, LOW, HIGH, LSB)


@pytest.mark.parametrize("lsb", [0.0, -LSB, math.inf])
def test_bad_lsb_fails(lsb):
    time = np.arange(0, 20e-9, STEP)
    vdiff = pole(time, 2e-9, LOW, HIGH, 1e-9)
    with pytest.raises(MeasurementError):
        settle_ns(time, vdiff, 2e-9, 19e-9, LOW, HIGH, lsb)


def test_non_finite_trace_fails():
    time = np.arange(0, 20e-9, STEP)
    vdiff = pole(time, 2e-9, LOW, HIGH, 1e-9)
    vdiff[3000] = math.inf
    with pytest.raises(MeasurementError):
        settle_ns(time, vdiff, 2e-9, 19e-9, LOW, HIGH, LSB)


# CLOCK KICK
KICK_EDGES = [10e-9, 15e-9, 20e-9, 25e-9]
KICK_SPAN = 4.7e-9


def held(time, bumps):
    """HIGH with triangular bumps, each (start, height in LSB), 0.4 ns wide."""
    vdiff = np.full(time.size, HIGH)
    for start, height in bumps:
        vdiff += np.interp(time, [start, start + 0.2e-9, start + 0.4e-9], [0.0, height * LSB, 0.0], left=0.0, right=0.0)
    return vdiff


def test_kick_is_the_largest_excursion_either_way():
    time = np.arange(0, 30e-9, 1e-12)
    vdiff = held(time, [(10.05e-9, 1.30), (15.05e-9, -1.14), (20.05e-9, 0.8), (25.05e-9, -0.6)])
    assert clock_kick_lsb(time, vdiff, KICK_EDGES, KICK_SPAN, HIGH, LSB) == pytest.approx(1.30, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.4, -0.9), (-0.9, 0.4)])
def test_worst_edge_is_found_in_either_order(first, second):
    time = np.arange(0, 30e-9, 1e-12)
    vdiff = held(time, [(10.05e-9, first), (15.05e-9, second)])
    assert clock_kick_lsb(time, vdiff, KICK_EDGES, KICK_SPAN, HIGH, LSB) == pytest.approx(0.9, rel=1e-3)


def test_excursion_before_the_first_edge_is_not_judged():
    # the output is still settling from the step 5 ns before the first judged edge
    time = np.arange(0, 30e-9, 1e-12)
    vdiff = held(time, [(9.2e-9, 3.0), (20.05e-9, 0.25)])
    assert clock_kick_lsb(time, vdiff, KICK_EDGES, KICK_SPAN, HIGH, LSB) == pytest.approx(0.25, rel=1e-3)


def test_offset_from_the_settled_level_counts():
    time = np.arange(0, 30e-9, 1e-12)
    assert clock_kick_lsb(time, held(time, []), KICK_EDGES, KICK_SPAN, HIGH - 0.5 * LSB, LSB) == pytest.approx(0.5)


def test_kick_scales_with_the_lsb():
    time = np.arange(0, 30e-9, 1e-12)
    vdiff = held(time, [(15.05e-9, 1.0)])
    assert clock_kick_lsb(time, vdiff, KICK_EDGES, KICK_SPAN, HIGH, 2 * LSB) == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("edges, span, lsb", [
    ([], KICK_SPAN, LSB),
    (None, KICK_SPAN, LSB),
    ([10e-9, math.nan], KICK_SPAN, LSB),
    ([27e-9], KICK_SPAN, LSB),
    ([-1e-9], KICK_SPAN, LSB),
    (KICK_EDGES, 0.0, LSB),
    (KICK_EDGES, KICK_SPAN, 0.0),
    (KICK_EDGES, KICK_SPAN, -LSB),
])
def test_kick_without_a_proper_window_fails(edges, span, lsb):
    time = np.arange(0, 30e-9, 1e-12)
    with pytest.raises(MeasurementError):
        clock_kick_lsb(time, held(time, []), edges, span, HIGH, lsb)


def test_kick_on_a_garbled_trace_fails():
    time = np.arange(0, 30e-9, 1e-12)
    vdiff = held(time, [])
    vdiff[12000] = math.nan
    with pytest.raises(MeasurementError):
        clock_kick_lsb(time, vdiff, KICK_EDGES, KICK_SPAN, HIGH, LSB)
    with pytest.raises(MeasurementError):
        clock_kick_lsb(time, vdiff[:-1], KICK_EDGES, KICK_SPAN, HIGH, LSB)
