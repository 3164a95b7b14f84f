import math

import numpy as np
import pytest

from analysis import MeasurementError
from analysis.linearity import code_error_lsb, inl_dnl, worst


# INL AND DNL
def test_ideal_ramp_with_offset_and_gain():
    levels = -0.4 + 0.8 / 255 * np.arange(256)
    inl, dnl = inl_dnl(levels)
    assert inl.shape == (256,) and dnl.shape == (255,)
    assert np.max(np.abs(inl)) < 1e-9
    assert np.max(np.abs(dnl)) < 1e-9


def test_single_step_error_by_hand():
    # levels 0, 1, 3, 4 give lsb = 4/3
    inl, dnl = inl_dnl([0.0, 1.0, 3.0, 4.0])
    assert inl == pytest.approx([0.0, (1 - 4 / 3) * 3 / 4, (3 - 8 / 3) * 3 / 4, 0.0])
    assert dnl == pytest.approx([0.75 - 1, 1.5 - 1, 0.75 - 1])


def test_mid_code_bump():
    levels = np.arange(256, dtype=float)
    levels[128] += 0.3
    inl, dnl = inl_dnl(levels)
    assert inl[128] == pytest.approx(0.3)
    assert dnl[127] == pytest.approx(0.3)
    assert dnl[128] == pytest.approx(-0.3)
    assert worst(inl) == pytest.approx(0.3)


def test_lsb_comes_from_the_endpoints_not_the_step_count():
    levels = 2.0 * np.arange(16)
    levels[-1] += 1.5  # full scale 31.5 over 15 steps
    inl, dnl = inl_dnl(levels)
    lsb = 31.5 / 15
    assert inl[7] == pytest.approx((14 - 7 * lsb) / lsb)
    assert dnl[-1] == pytest.approx(3.5 / lsb - 1)


@pytest.mark.parametrize(
    "levels",
    [
        [0.0, 1.0],
        [],
        [0.0, 1.0, 2.0, math.nan],
        [0.0, math.inf, 2.0],
        [1.0, 1.0, 1.0],
        [2.0, 1.0, 0.0],
        [[0.0, 1.0], [2.0, 3.0]],
        ["a", "b", "c"],
    ],
)
def test_bad_levels_fail(levels):
    with pytest.raises(MeasurementError):
        inl_dnl(levels)


# WORST
@pytest.mark.parametrize("values, expected", [([0.2, -0.7, 0.5], 0.7), ([-0.2, 0.7, -0.5], 0.7), ([-0.3], 0.3)])
def test_worst_drops_the_sign(values, expected):
    assert worst(values) == pytest.approx(expected)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst([0.1, math.nan])


# CODE ERROR
def test_code_error_of_a_sparse_set():
    lsb = 0.8 / 255
    codes = [0, 17, 128, 200, 255]
    levels = [-0.4 + code * lsb for code in codes]
    levels[2] += 0.4 * lsb
    levels[3] -= 0.7 * lsb
    assert code_error_lsb(codes, levels) == pytest.approx(0.7)


def test_code_error_in_either_order():
    lsb = 0.8 / 255
    ramp = {code: -0.4 + code * lsb for code in (0, 64, 192, 255)}
    first = ramp | {64: ramp[64] + 0.9 * lsb, 192: ramp[192] - 0.3 * lsb}
    second = ramp | {64: ramp[64] + 0.3 * lsb, 192: ramp[192] - 0.9 * lsb}
    assert code_error_lsb(list(first), list(first.values())) == pytest.approx(0.9)
    assert code_error_lsb(list(second), list(second.values())) == pytest.approx(0.9)
    assert code_error_lsb(list(first)[::-1], list(first.values())[::-1]) == pytest.approx(0.9)


def test_code_error_uses_the_endpoint_line():
    # a gain error stays on the line, a shifted top code tilts it to lsb = 1.1
    codes = [0, 128, 255]
    assert code_error_lsb(codes, [1.0, 1.0 + 128 * 2.0, 1.0 + 255 * 2.0]) == pytest.approx(0.0, abs=1e-12)
    assert code_error_lsb(codes, [0.0, 128.0, 255.0 + 25.5]) == pytest.approx((128 * 1.1 - 128) / 1.1, rel=1e-12)


def test_code_error_with_other_resolution():
    assert code_error_lsb([0, 5, 15], [0.0, 5.25, 15.0], bits=4) == pytest.approx(0.25)


@pytest.mark.parametrize(
    "codes, levels",
    [
        ([1, 128, 255], [0.0, 1.0, 2.0]),
        ([0, 128, 254], [0.0, 1.0, 2.0]),
        ([0, 128, 128, 255], [0.0, 1.0, 1.0, 2.0]),
        ([0, 128, 255], [0.0, math.nan, 2.0]),
        ([0, 128, 255], [0.0, 1.0]),
        ([0, 127.5, 255], [0.0, 1.0, 2.0]),
        ([0, 256, 255], [0.0, 1.0, 2.0]),
        ([0, 128, 255], [2.0, 1.0, 0.0]),
        ([0, 128, 255], [1.0, 1.0, 1.0]),
    ],
)
def test_bad_code_set_fails(codes, levels):
    with pytest.raises(MeasurementError):
        code_error_lsb(codes, levels)
