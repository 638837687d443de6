import pytest

from sylrx.search import (dark_dout, fused_code, ideal_code, sat, search,
                          sign_magnitude, trials)


def quarter_lsb_offsets():
    return [step * 0.125 for step in range(-8 * 33, 8 * 33 + 1)]


# KNOWN ANSWERS
@pytest.mark.parametrize("offset_ua, code", [
    (0.0, 0), (5.0, 10), (-3.3, -7), (-3.1, -6), (3.1, 6), (0.25, 0),
    (-0.25, -1), (0.3, 1), (15.0, 30), (-31.75, -63), (31.4, 63),
])
def test_known_codes(offset_ua, code):
    assert search(dark_dout(offset_ua)) == code
    assert ideal_code(offset_ua) == code


def test_negative_offset_rounds_to_nearest():
    code = search(dark_dout(-3.1))
    assert code == -6
    assert abs(-3.1 - code * 0.5) <= 0.25


def test_whole_range_in_quarter_lsb_steps():
    for offset_ua in quarter_lsb_offsets():
        code = search(dark_dout(offset_ua))
        assert code == ideal_code(offset_ua), offset_ua
        if -31.5 <= offset_ua <= 31.5:
            assert abs(offset_ua - 0.5 * code) <= 0.25, offset_ua


def test_trial_order_msb_first():
    steps, _ = trials(dark_dout(5.0))
    assert [code for code, _ in steps] == [0, 32, 16, 8, 12, 10, 11]
    assert [high for _, high in steps] == [True, False, False, True, False, True, False]


def test_every_search_has_seven_steps():
    for offset_ua in (-40.0, -3.3, 0.0, 40.0):
        steps, _ = trials(dark_dout(offset_ua))
        assert len(steps) == 7


# CLAMPS
def test_all_low_clamps_to_minus_63():
    assert search(lambda code: False) == -63


def test_all_high_ends_at_plus_63():
    assert search(lambda code: True) == 63


def test_trials_stay_in_dac_range():
    seen = set()
    for offset_ua in quarter_lsb_offsets():
        seen.update(code for code, _ in trials(dark_dout(offset_ua))[0])
    assert min(seen) == -63 and max(seen) == 63


# SATURATION
@pytest.mark.parametrize("code, thr_code, expected", [
    (0, 30, 30), (33, 30, 63), (34, 30, 63), (-63, -64, -63), (-7, 30, 23),
    (10, -20, -10), (0, -64, -63), (63, 63, 63),
])
def test_fused_code(code, thr_code, expected):
    assert fused_code(code, thr_code) == expected


def test_sat_both_sides():
    assert sat(100) == 63 and sat(-100) == -63 and sat(-63) == -63 and sat(5) == 5


# SIGN AND MAGNITUDE
@pytest.mark.parametrize("code, pair", [(0, (0, 0)), (5, (0, 5)), (-5, (1, 5)), (63, (0, 63)), (-63, (1, 63))])
def test_sign_magnitude(code, pair):
    assert sign_magnitude(code) == pair


@pytest.mark.parametrize("code", [64, -64, 200])
def test_sign_magnitude_out_of_range(code):
    with pytest.raises(ValueError):
        sign_magnitude(code)
