import math

import pytest

from analysis import MeasurementError
from analysis.headroom import saturation_margin, stack_margin, switch_headroom
from analysis.traces import at_slots


# STACK MARGIN
def test_margin_by_hand():
    # source: 1.8 - 1.5 - 0.2 = 0.1; cascode: 1.5 - 1.2 - 0.15 = 0.15
    assert stack_margin(1.8, [1.5], [1.2], 0.2, 0.15) == pytest.approx(0.1)


def test_cascode_can_be_the_worst():
    # source: 1.8 - 1.6 - 0.1 = 0.1; cascode: 1.6 - 1.35 - 0.2 = 0.05
    assert stack_margin(1.8, [1.6], [1.35], 0.1, 0.2) == pytest.approx(0.05)


def test_vdsat_sign_does_not_matter():
    # PMOS saturation voltages print negative
    assert stack_margin(1.8, [1.5], [1.2], -0.2, -0.15) == pytest.approx(0.1)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_worst_cell_in_either_order(order):
    sources, commons = [1.5, 1.45], [1.2, 1.2]
    sources = [sources[i] for i in order]
    commons = [commons[i] for i in order]
    # second cell: source 1.8 - 1.45 - 0.2 = 0.15, cascode 1.45 - 1.2 - 0.15 = 0.10
    assert stack_margin(1.8, sources, commons, 0.2, 0.15) == pytest.approx(0.10)


def test_a_cell_out_of_saturation_is_negative():
    assert stack_margin(1.8, [1.5, 1.5], [1.2, 1.45], 0.2, 0.15) == pytest.approx(-0.10)


@pytest.mark.parametrize("arguments", [
    (1.8, [], [], 0.2, 0.15),
    (1.8, [1.5, 1.5], [1.2], 0.2, 0.15),
    (1.8, [1.5], [math.nan], 0.2, 0.15),
    (None, [1.5], [1.2], 0.2, 0.15),
    (1.8, ["a"], [1.2], 0.2, 0.15),
    (1.8, [1.5], [1.2], math.inf, 0.15),
])
def test_bad_inputs_fail(arguments):
    with pytest.raises(MeasurementError):
        stack_margin(*arguments)


# DC SWEEP SLOTS
def test_slots_picked_by_value_not_position():
    assert list(at_slots([0, 1, 2, 3], [10, 11, 12, 13], [3, 0])) == [13, 10]


def test_missing_slot_fails():
    with pytest.raises(MeasurementError):
        at_slots([0, 1, 3, 4], [0, 1, 3, 4], [2])


def test_half_slot_fails():
    with pytest.raises(MeasurementError):
        at_slots([0, 0.5, 1, 2], [0, 1, 2, 3], [0, 1])


def test_half_slots_skipped_when_asked():
    sweep = [0, 0.5, 1, 1.5, 2]
    assert list(at_slots(sweep, [10, 99, 11, 98, 12], [2, 0, 1], skip_between=True)) == [12, 10, 11]


def test_missing_slot_fails_with_half_slots_skipped():
    with pytest.raises(MeasurementError, match="lacks slot 2"):
        at_slots([0, 0.5, 1, 1.5, 2.5, 3], [0, 1, 2, 3, 4, 5], [0, 1, 2, 3], skip_between=True)


# SATURATION MARGIN
def test_saturation_margin_by_hand():
    # 0.15 - 0.0 - 0.07 = 0.08 for the sink, 0.26 - 0.15 - 0.056 = 0.054 for its cascode
    assert saturation_margin(0.15, 0.0, 0.07) == pytest.approx(0.08)
    assert saturation_margin(0.26, 0.15, 0.056) == pytest.approx(0.054)


def test_triode_gives_a_negative_margin():
    assert saturation_margin(0.1, 0.05, 0.07) == pytest.approx(-0.02)


def test_saturation_margin_vdsat_sign_does_not_matter():
    assert saturation_margin(0.26, 0.15, -0.056) == pytest.approx(saturation_margin(0.26, 0.15, 0.056))


def test_swapped_drain_and_source_fail():
    with pytest.raises(MeasurementError, match="below the source"):
        saturation_margin(0.15, 0.26, 0.056)


@pytest.mark.parametrize("bad", [None, "x", float("nan")])
def test_saturation_margin_garbled(bad):
    with pytest.raises(MeasurementError):
        saturation_margin(bad, 0.0, 0.07)


# SWITCH HEADROOM
def test_switch_headroom_by_hand():
    assert switch_headroom([0.80, 0.79], 0.48) == pytest.approx(0.31)


@pytest.mark.parametrize("commons", [[0.80, 0.65], [0.65, 0.80]])
def test_switch_headroom_takes_the_least_in_either_order(commons):
    assert switch_headroom(commons, 0.48) == pytest.approx(0.17)


def test_switch_headroom_is_negative_above_x():
    assert switch_headroom([0.4], 0.48) == pytest.approx(-0.08)


@pytest.mark.parametrize("commons, output", [([], 0.48), ([0.8, float("nan")], 0.48), ([0.8], "high"), ([[0.8]], 0.48)])
def test_switch_headroom_refuses_bad_input(commons, output):
    with pytest.raises(MeasurementError):
        switch_headroom(commons, output)
