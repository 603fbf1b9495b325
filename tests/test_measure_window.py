# ----------------------------------------------------------------------------
# test_measure_window.py  FLAG decoding and window judgement
# ----------------------------------------------------------------------------
import pytest

from measure import window
from measure.errors import MeasureError


def test_flag_code_reads_each_bit_in_order():
    assert window.flag_code(1.2, 0.0, 1.2) == window.WITHIN
    assert window.flag_code(0.0, 1.2, 1.2) == window.BELOW
    assert window.flag_code(1.1, 1.15, 1.2) == window.ABOVE
    assert window.flag_code(0.05, 0.1, 1.2) == window.NO_RESULT


def test_flag_code_refuses_mid_rail_and_nan():
    with pytest.raises(MeasureError):
        window.flag_code(0.6, 0.0, 1.2)
    with pytest.raises(MeasureError):
        window.flag_code(float("nan"), 0.0, 1.2)


@pytest.mark.parametrize("pout, code", [(-11.0, window.BELOW), (-1.5, window.WITHIN), (5.0, window.ABOVE)])
def test_clear_steps_accept_one_code(pout, code):
    assert window.accepted_codes(pout) == {code}


def test_grace_near_each_edge():
    assert window.accepted_codes(-5.5) == {window.BELOW, window.WITHIN}
    assert window.accepted_codes(2.5) == {window.WITHIN, window.ABOVE}


def test_errors_count_contradictions_and_no_result():
    assert window.is_error(window.ABOVE, -11.0)
    assert window.is_error(window.BELOW, 5.0)
    assert window.is_error(window.NO_RESULT, -1.5)
    assert not window.is_error(window.WITHIN, -1.5)


def test_edges_are_not_swapped():
    # A factor of two or a swapped sign on the edges moves these verdicts.
    assert window.is_error(window.WITHIN, -8.0)
    assert window.is_error(window.WITHIN, 5.0)
    assert not window.is_error(window.BELOW, -8.0)


@pytest.mark.parametrize("low, high, error", [(-3.5, 2.3, 1.5), (-5.3, 0.5, 1.5), (-6.0, 2.0, 1.0), (-5.0, 2.4, 0.4)])
def test_edge_error_takes_the_worse_edge_either_side(low, high, error):
    assert window.edge_error(low, high) == pytest.approx(error)


def test_edge_error_of_swapped_edges_fails():
    with pytest.raises(MeasureError):
        window.edge_error(2.0, -5.0)


@pytest.mark.parametrize("low, high", [(float("nan"), 2.0), (-5.0, float("inf"))])
def test_edge_error_of_missing_edge_fails(low, high):
    with pytest.raises(MeasureError):
        window.edge_error(low, high)


def test_drive_offsets_keep_sign_and_order():
    offsets = window.drive_offsets([-10.2, -2.1], [-11.0, -1.5])

    assert list(offsets) == pytest.approx([0.8, -0.6])
    assert list(window.drive_offsets([-2.1, -10.2], [-1.5, -11.0])) == pytest.approx([-0.6, 0.8])


@pytest.mark.parametrize("pout, aim", [([], []), ([-10.0], [-11.0, -1.5]), ([float("nan"), -1.0], [-11.0, -1.5])])
def test_drive_offsets_of_bad_input_fail(pout, aim):
    with pytest.raises(MeasureError):
        window.drive_offsets(pout, aim)
