import random

import pytest

from sylrx.search import (clocks_per_step, dark_dout, fused_code, ideal_code, production_votes,
                          sat, search, sign_magnitude, trial_threshold_ua,
                          trials)

NOISE_UA = 0.65
NOISY_OFFSET_UA = 0.4
NOISY_SEARCHES = 2000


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


# MAJORITY VOTE
def reads(*levels):
    """Comparator that returns the given levels in turn, whatever the code."""
    sequence = iter(levels)
    return lambda code: next(sequence)


def test_votes_one_matches_single_read():
    for offset_ua in quarter_lsb_offsets():
        assert trials(dark_dout(offset_ua), votes=1) == trials(dark_dout(offset_ua))


@pytest.mark.parametrize("levels, kept", [
    ((True, False, False), False), ((False, True, True), True), ((True, True, False), True),
    ((False, False, True), False), ((True, False, True), True), ((False, True, False), False),
])
def test_majority_of_three(levels, kept):
    steps, _ = trials(reads(*levels, *[False] * 18), votes=3)
    assert steps[0] == (0, kept)


def test_majority_of_five_needs_three():
    steps, _ = trials(reads(*[True, True, False, False, False] * 7), votes=5)
    assert [high for _, high in steps] == [False] * 7
    steps, _ = trials(reads(*[False, False, True, True, True] * 7), votes=5)
    assert [high for _, high in steps] == [True] * 7


def test_each_trial_reads_votes_times():
    calls = []
    search(lambda code: calls.append(code) or code < 10, votes=5)
    assert len(calls) == 35
    assert all(len(set(calls[index:index + 5])) == 1 for index in range(0, 35, 5))


def test_clocks_per_step():
    assert [clocks_per_step(votes) for votes in (1, 3, 5, 255)] == [4, 6, 8, 258]


@pytest.mark.parametrize("votes", [0, 2, 4, -1, 3.0, True, "3", None])
def test_bad_votes_refused(votes):
    with pytest.raises(ValueError):
        search(dark_dout(1.0), votes=votes)
    with pytest.raises(ValueError):
        clocks_per_step(votes)


# NOISY COMPARATOR
def noisy_dout(offset_ua, noise_ua, seed):
    draw = random.Random(seed)
    return lambda code: offset_ua + draw.gauss(0.0, noise_ua) - trial_threshold_ua(code) > 0


def noisy_misses(votes):
    misses = 0
    for seed in range(NOISY_SEARCHES):
        code = search(noisy_dout(NOISY_OFFSET_UA, NOISE_UA, seed), votes=votes)
        misses += abs(NOISY_OFFSET_UA - 0.5 * code) > 0.5
    return misses


def test_noiseless_offset_finds_plus_one():
    assert search(noisy_dout(NOISY_OFFSET_UA, 0.0, 0)) == 1
    assert search(noisy_dout(NOISY_OFFSET_UA, 0.0, 0), votes=255) == 1


def test_majority_keeps_residual_under_noise():
    single = noisy_misses(1)
    voted = noisy_misses(255)
    print(f"residual above 0.5 uA in {NOISY_SEARCHES} searches: {single} with one read, {voted} with 255 votes")
    assert single > 0.05 * NOISY_SEARCHES
    assert voted < 0.01 * NOISY_SEARCHES


def test_production_votes_read_from_rtl(tmp_path):
    assert production_votes() % 2 == 1
    rtl = tmp_path / "trim_ctrl.sv"
    rtl.write_text("module m #(\n    parameter int unsigned VOTES = 255  // odd\n) ();\nendmodule\n")
    assert production_votes(rtl) == 255


@pytest.mark.parametrize("text", ["module m; endmodule\n",
                                  "parameter int unsigned VOTES = 256\n",
                                  "parameter int unsigned VOTES = 3\nparameter int unsigned VOTES = 5\n"])
def test_production_votes_garbled(tmp_path, text):
    rtl = tmp_path / "trim_ctrl.sv"
    rtl.write_text(text)
    with pytest.raises(ValueError):
        production_votes(rtl)


def test_production_votes_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        production_votes(tmp_path / "none.sv")
