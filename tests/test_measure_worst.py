# ----------------------------------------------------------------------------
# test_measure_worst.py  worst-case pickers in both orders
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure.errors import MeasureError
from measure.worst import farthest_from_one_log, greatest, largest_magnitude, least


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest(order):
    values = np.array([2.5, -1.0, 7.0])[::order]

    assert least(values) == -1.0
    assert greatest(values) == 7.0


@pytest.mark.parametrize("order", [1, -1])
def test_largest_magnitude_keeps_sign(order):
    assert largest_magnitude(np.array([0.03, -0.08, 0.05])[::order]) == -0.08


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_from_one_log(order):
    # 1.22 is farther from one on a linear scale, 0.8 on a log scale
    assert farthest_from_one_log(np.array([0.8, 1.22])[::order]) == 0.8
    assert farthest_from_one_log(np.array([1.3, 0.8])[::order]) == 1.3


@pytest.mark.parametrize("picker", [least, greatest, largest_magnitude, farthest_from_one_log])
def test_empty_or_nan_fails(picker):
    with pytest.raises(MeasureError):
        picker([])
    with pytest.raises(MeasureError):
        picker([1.0, np.nan])


@pytest.mark.parametrize("ratios", [[1.1, 0.0], [1.1, -0.9], [1.1, np.inf]])
def test_ratio_out_of_range_fails(ratios):
    with pytest.raises(MeasureError):
        farthest_from_one_log(ratios)
