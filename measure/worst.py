# ----------------------------------------------------------------------------
# worst.py  worst-case pickers for bench figures
# ----------------------------------------------------------------------------
import numpy as np

from measure.errors import MeasureError


def _values(values, what="values"):
    array = np.asarray(values, dtype=float).ravel()
    if array.size == 0:
        raise MeasureError(f"no {what} to pick from")
    if np.isnan(array).any():
        raise MeasureError(f"{what} hold NaN")
    return array


def least(values):
    return float(np.min(_values(values)))


def greatest(values):
    return float(np.max(_values(values)))


def largest_magnitude(values):
    array = _values(values)
    return float(array[np.argmax(np.abs(array))])


def farthest_from_one_log(ratios):
    array = _values(ratios, "ratios")
    if not (np.isfinite(array).all() and (array > 0).all()):
        raise MeasureError("ratios must be positive and finite")
    return float(array[np.argmax(np.abs(np.log(array)))])
