import pytest

from loop import fit_table
from measure import MeasureError


def test_table_is_sorted_and_extended_along_the_end_slopes():
    table = fit_table([(0.33, 4.3e9), (0.31, 3.4e9), (0.35, 5.2e9)])
    assert [v for v, _ in table] == pytest.approx([0.11, 0.31, 0.33, 0.35, 0.55])
    assert table[0][1] == pytest.approx(3.4e9 - 0.2 * 0.9e9 / 0.02)
    assert table[-1][1] == pytest.approx(5.2e9 + 0.2 * 0.9e9 / 0.02)


def test_two_views_of_one_state_are_averaged():
    table = fit_table([(0.3314, 4.3488e9), (0.33145, 4.3515e9), (0.3164, 3.424e9)])
    assert len(table) == 4
    assert table[2] == pytest.approx((0.331425, 4.35015e9))


def test_falling_or_single_points_fail():
    with pytest.raises(MeasureError):
        fit_table([(0.31, 4.0e9), (0.33, 3.9e9)])
    with pytest.raises(MeasureError):
        fit_table([(0.31, 4.0e9)])
    with pytest.raises(MeasureError):
        fit_table([])
