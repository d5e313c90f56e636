import numpy as np
import pytest

import dec_post
import measure


def thermometer(codes):
    return np.asarray(codes)[:, None] >= np.arange(1, 16)[None, :]


def test_every_code_decoded_right():
    codes = np.arange(16)
    assert dec_post.select_errors(codes, thermometer(codes)) == 0


def test_a_line_off_by_one_code_counts_each_wrong_line():
    codes = np.array([7, 8, 15])
    selects = thermometer(codes)
    selects[1, 7] = False
    selects[0, 8] = True
    assert dec_post.select_errors(codes, selects) == 2


def test_every_unit_selected_is_caught():
    codes = np.array([7, 8])
    assert dec_post.select_errors(codes, np.ones((2, 15), dtype=bool)) == 8 + 7


def test_a_short_table_fails():
    with pytest.raises(measure.MeasureError):
        dec_post.select_errors(np.arange(4), thermometer(np.arange(3)))
