import math
import re
import subprocess
from pathlib import Path

import pytest

from sylrx.search import (clocks_per_step, dark_dout, fused_code, production_votes, sat,
                          search, trials)

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_search.sp"
RTL = ROOT / "rtl" / "trim_ctrl.sv"
VVP = ROOT / "build" / "trim_ctrl.vvp"
VDD = 1.8
CLOCK_NS = 20.0
T_START_NS = 65.0  # t_start of the case deck
FIRST_EDGE_NS = 70.0  # first rising clock edge that sees trim_start high
HANG_GUARD_S = 1800
WIDE_VOTES = 255  # largest count that a whole search runs with in a test
MEASURES = ["reset_code", "reset_dac", "reset_done", *(f"trial{step}" for step in range(7)), "search_half",
            "done_at", "code_out", "dac_code", "trim_done", "dac_half", "held_code", "held_dac",
            "after_code", "after_dac", "after_done", "after_half"]


def compile_rtl(votes, target):
    return subprocess.run(["iverilog", "-g2012", "-Wall", f"-Ptrim_ctrl.VOTES={votes}", "-s", "trim_ctrl",
                           "-o", str(target), str(RTL)], capture_output=True, text=True, timeout=HANG_GUARD_S)


@pytest.fixture(scope="module")
def production_vvp():
    subprocess.run(["make", "-C", str(ROOT), "rtl"], check=True, capture_output=True, timeout=HANG_GUARD_S)
    assert VVP.is_file()
    return VVP


@pytest.fixture(scope="module")
def voted_vvp(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rtl")

    def build(votes):
        target = folder / f"trim_ctrl_votes{votes}.vvp"
        if not target.is_file():
            done = compile_rtl(votes, target)
            assert done.returncode == 0 and not done.stderr, done.stdout + done.stderr
        return target

    return build


# The single-read build keeps the four-clock step, so the cases below hold it clock for clock.
@pytest.fixture(scope="module")
def vvp(voted_vvp):
    return voted_vvp(1)


def deck_with(params, measures=MEASURES):
    text = DECK.read_text()
    for name, value in params.items():
        text, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", text)
        assert count == 1, f"no .param {name} in {DECK.name}"
    for name in set(MEASURES) - set(measures):
        text, count = re.subn(rf"(?m)^\.meas tran {name} .*\n", "", text)
        assert count == 1, f"no .meas {name} in {DECK.name}"
    return text


def run_deck(vvp, tmp_path, measures=MEASURES, **params):
    # ngspice hangs when Icarus finds no VVP file, so its absence is caught here.
    assert vvp.is_file(), f"no {vvp}"
    (tmp_path / "trim_ctrl.vvp").symlink_to(vvp)
    (tmp_path / "cosim.sp").write_text(deck_with(params, measures))
    try:
        done = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=tmp_path, capture_output=True, text=True,
                              timeout=HANG_GUARD_S)
    except subprocess.TimeoutExpired as error:
        raise AssertionError(f"ngspice timed out: {error}") from None
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"(?im)^\s*error|failed|mismatched|already run", log), log
    found = {}
    for name in measures:
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        assert len(values) == 1, f"{name}: {values}\n{log}"
        found[name] = float(values[0])
    return found


def logic(volts):
    assert min(abs(volts), abs(volts - VDD)) < 0.01, volts
    return volts > VDD / 2


def code(value):
    assert abs(value - round(value)) < 1e-6, value
    return round(value)


# SEARCH
@pytest.mark.parametrize("offset_ua, thr_first", [
    (-3.3, 0), (-3.1, 0), (5.0, 0), (0.1, 0), (-0.1, 0), (5.0, -20), (16.6, 30), (-31.6, 30),
    (40.0, 30), (-40.0, 0), (-40.0, 30),
])
def test_search_result(vvp, tmp_path, offset_ua, thr_first):
    found = run_deck(vvp, tmp_path, offset_ua=offset_ua, thr_first=thr_first, thr_second=thr_first)
    expected = search(dark_dout(offset_ua))
    assert [code(found[f"trial{step}"]) for step in range(7)] == [trial for trial, _ in trials(dark_dout(offset_ua))[0]]
    assert code(found["code_out"]) == fused_code(expected, thr_first)
    assert code(found["dac_code"]) == fused_code(expected, thr_first)
    assert logic(found["trim_done"]) and not logic(found["dac_half"]) and logic(found["search_half"])


def test_known_negative_offset(vvp, tmp_path):
    found = run_deck(vvp, tmp_path, offset_ua=-3.3, thr_first=0)
    assert code(found["code_out"]) == -7


def test_search_takes_28_clocks(vvp, tmp_path):
    found = run_deck(vvp, tmp_path, offset_ua=-3.3)
    assert math.isclose(found["done_at"] * 1e9 - FIRST_EDGE_NS, 28 * CLOCK_NS, abs_tol=1.0)


def test_comparator_delay_within_two_clocks(vvp, tmp_path):
    found = run_deck(vvp, tmp_path, offset_ua=5.0, cmp_delay="30n")
    assert code(found["code_out"]) == 10


def test_comparator_delay_beyond_two_clocks_breaks(vvp, tmp_path):
    found = run_deck(vvp, tmp_path, offset_ua=5.0, cmp_delay="50n")
    assert code(found["code_out"]) != 10


# MAJORITY VOTE
def flipped_dout(offset_ua, votes, flips):
    """The deck's comparator with the first flips reads of every trial inverted."""
    clean = dark_dout(offset_ua)
    count = iter(range(7 * votes))
    return lambda code: clean(code) != (next(count) % votes < flips)


def run_voted(vvp, tmp_path, votes, flips, offset_ua):
    step_ns = clocks_per_step(votes) * CLOCK_NS
    reset_ns = FIRST_EDGE_NS + 7 * step_ns + 200.0
    return run_deck(vvp, tmp_path, offset_ua=offset_ua, thr_first=0, thr_second=0, step=f"{step_ns}n",
                    flips=flips, t_reset=f"{reset_ns}n", t_end=f"{reset_ns + 300.0}n")


def check_voted(found, votes, flips, offset_ua, expected):
    dout = flipped_dout(offset_ua, votes, flips)
    steps, _ = trials(dout, votes)
    assert [code(found[f"trial{step}"]) for step in range(7)] == [trial for trial, _ in steps]
    assert search(flipped_dout(offset_ua, votes, flips), votes) == expected
    assert code(found["code_out"]) == expected and code(found["dac_code"]) == expected
    assert logic(found["trim_done"]) and not logic(found["dac_half"]) and logic(found["search_half"])
    step_clocks = 3 + votes
    assert math.isclose(found["done_at"] * 1e9 - FIRST_EDGE_NS, 7 * step_clocks * CLOCK_NS, abs_tol=1.0)


# A minority of inverted reads leaves the clean result, and a majority inverts every decision.
@pytest.mark.parametrize("votes, flips, offset_ua, expected", [
    (3, 0, -3.3, -7), (3, 1, -3.3, -7), (3, 1, 5.0, 10), (3, 2, 5.0, -63), (3, 1, 0.4, 1),
    (5, 0, 16.6, 33), (5, 2, -3.3, -7), (5, 2, 16.6, 33), (5, 3, 5.0, -63), (5, 3, -40.0, 63),
    (1, 1, 5.0, -63),
])
def test_voted_search(voted_vvp, tmp_path, votes, flips, offset_ua, expected):
    found = run_voted(voted_vvp(votes), tmp_path, votes, flips, offset_ua)
    check_voted(found, votes, flips, offset_ua, expected)


# A whole search at the production count costs ngspice tens of seconds, so the whole search runs on a
# build of at most WIDE_VOTES, and the production build is held to its own count on the first decision.
@pytest.mark.parametrize("majority, expected", [(False, 10), (True, -63)])
def test_wide_count_search(voted_vvp, tmp_path, majority, expected):
    votes = min(production_votes(), WIDE_VOTES)
    flips = (votes + 1) // 2 if majority else (votes - 1) // 2
    found = run_voted(voted_vvp(votes), tmp_path, votes, flips, 5.0)
    check_voted(found, votes, flips, 5.0, expected)


@pytest.mark.parametrize("majority, second_trial", [(False, 32), (True, -32)])
def test_production_first_decision(production_vvp, tmp_path, majority, second_trial):
    votes = production_votes()
    flips = (votes + 1) // 2 if majority else (votes - 1) // 2
    step_ns = clocks_per_step(votes) * CLOCK_NS
    end_ns = T_START_NS + 50.0 + step_ns + 20.0  # just after trial1 is read
    found = run_deck(production_vvp, tmp_path, ["reset_code", "trial0", "trial1"], offset_ua=5.0, thr_first=0,
                     thr_second=0, step=f"{step_ns}n", flips=flips, t_reset=f"{end_ns + 100.0}n", t_end=f"{end_ns}n")
    steps, _ = trials(flipped_dout(5.0, votes, flips), votes)
    assert [code(found["trial0"]), code(found["trial1"])] == [trial for trial, _ in steps[:2]]
    assert code(found["trial1"]) == second_trial
    assert code(found["reset_code"]) == 0


@pytest.mark.parametrize("votes", [0, 2, 4, 256])
def test_even_votes_refused_by_icarus(tmp_path, votes):
    done = compile_rtl(votes, tmp_path / "refused.vvp")
    assert done.returncode != 0
    assert "VOTES must be odd" in done.stdout + done.stderr


@pytest.mark.parametrize("votes", [0, 2])
def test_even_votes_refused_by_yosys(votes):
    done = subprocess.run(["yosys", "-p", f"read_slang -G VOTES={votes} rtl/trim_ctrl.sv"], cwd=ROOT,
                          capture_output=True, text=True, timeout=HANG_GUARD_S)
    assert done.returncode != 0
    assert "VOTES must be odd" in done.stdout + done.stderr


# RESET
@pytest.mark.parametrize("thr_first, thr_second", [(0, 30), (30, -7), (-64, 63), (12, -64)])
def test_reset_restores_threshold(vvp, tmp_path, thr_first, thr_second):
    found = run_deck(vvp, tmp_path, offset_ua=-3.3, thr_first=thr_first, thr_second=thr_second)
    assert code(found["reset_code"]) == sat(thr_first) and code(found["reset_dac"]) == sat(thr_first)
    assert not logic(found["reset_done"])
    assert code(found["held_code"]) == sat(thr_second) and code(found["held_dac"]) == sat(thr_second)
    assert code(found["after_code"]) == sat(thr_second) and code(found["after_dac"]) == sat(thr_second)
    assert not logic(found["after_done"]) and not logic(found["after_half"])


def test_start_held_through_reset_starts_nothing(vvp, tmp_path):
    found = run_deck(vvp, tmp_path, offset_ua=-3.3, thr_second=30, t_start_end="2000n")
    assert code(found["code_out"]) == -7
    assert code(found["after_dac"]) == 30 and not logic(found["after_half"]) and not logic(found["after_done"])


# SYNTHESIS
def test_synthesis_has_no_latch():
    script = "read_slang rtl/trim_ctrl.sv; synth -top trim_ctrl; select -assert-none t:$dlatch t:$_DLATCH*; select -assert-min 20 t:$_DFF*"
    done = subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT, capture_output=True, text=True,
                          timeout=HANG_GUARD_S)
    assert done.returncode == 0, done.stdout + done.stderr


# BROKEN RUNS
def test_missing_vvp_fails(tmp_path):
    with pytest.raises(AssertionError):
        run_deck(tmp_path / "nothing.vvp", tmp_path, offset_ua=1.0)


def test_unknown_param_fails():
    with pytest.raises(AssertionError):
        deck_with({"no_such_param": 1})
