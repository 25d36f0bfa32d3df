import math

import pytest

from measure.worst import worst


@pytest.mark.parametrize("values", [
    {"cell1": 4.0, "cell2": 1.5, "cell3": 9.0},
    {"cell3": 9.0, "cell2": 1.5, "cell1": 4.0},
])
def test_picks_in_both_orders(values):
    assert worst(values, "min") == ("cell2", 1.5)
    assert worst(values, "max") == ("cell3", 9.0)


def test_negative_values():
    values = {"fall": -3.0, "rise": -7.0}
    assert worst(values, "min") == ("rise", -7.0)
    assert worst(values, "max") == ("fall", -3.0)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_raises(bad):
    with pytest.raises(ValueError):
        worst({"a": 1.0, "b": bad}, "min")


def test_empty_raises():
    with pytest.raises(ValueError):
        worst({}, "max")


def test_unknown_sense_raises():
    with pytest.raises(ValueError):
        worst({"a": 1.0}, "least")
