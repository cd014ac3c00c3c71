# ------------------------------------------------------------------------------
# tests/test_rst.py    simple reStructuredText tables
# ------------------------------------------------------------------------------
import pytest

from bbpll.rst import simple_table


def test_columns_take_the_widest_cell():
    lines = simple_table(["Corner", "LSB ps"], [["tt", 1.74], ["ss_hot", "2.5"]])
    assert lines == ["======  ======",
                     "Corner  LSB ps",
                     "======  ======",
                     "tt      1.74",
                     "ss_hot  2.5",
                     "======  ======"]


def test_a_short_row_fails():
    with pytest.raises(ValueError):
        simple_table(["a", "b"], [["1"]])
