# Running-state window tests

import math

import pytest

from tagref.measure import MeasureError
from tagref.running import CORE_MAX_NA, CORE_MIN_NA, core_range, outside_window, running


# Window

def test_window_is_the_bias_row():
    assert (CORE_MIN_NA, CORE_MAX_NA) == (60, 160)


def test_known_currents_pass():
    assert outside_window([97.9, 88.8, 112.7]) == []
    assert running(100.0)


@pytest.mark.parametrize("value", [59.9, 160.1])
def test_just_outside_each_edge_refuses(value):
    print(f"core at {value} nA")
    assert outside_window([100.0, value, 100.0]) == [1]
    assert not running(value)


@pytest.mark.parametrize("value", [60.0, 160.0])
def test_edges_pass(value):
    assert running(value)


def test_false_states_found_in_order():
    assert outside_window([246.0, 100.0, 6.0, 100.0, 160.1]) == [0, 2, 4]


# Range

@pytest.mark.parametrize("values", [[88.8, 112.7], [112.7, 88.8]])
def test_range_either_order(values):
    assert core_range(values) == (88.8, 112.7)


def test_range_of_one_point():
    assert core_range([97.9]) == (97.9, 97.9)


# Bad input

@pytest.mark.parametrize("values", [[], "97.9", None, 97.9, [97.9, "x"], [97.9, None], [True], [math.nan], [100.0, math.inf]])
def test_missing_or_garbled_currents_fail(values):
    with pytest.raises(MeasureError):
        outside_window(values)
    with pytest.raises(MeasureError):
        core_range(values)
