import math
import re
import subprocess
from pathlib import Path

import pytest

from sylrx.search import dark_dout, fused_code, sat, search, trials

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_search.sp"
VVP = ROOT / "build" / "trim_ctrl.vvp"
VDD = 1.8
CLOCK_NS = 20.0
MEASURES = ["reset_code", "reset_dac", "reset_done", *(f"trial{step}" for step in range(7)), "search_half",
            "done_at", "code_out", "dac_code", "trim_done", "dac_half", "held_code", "held_dac",
            "after_code", "after_dac", "after_done", "after_half"]


@pytest.fixture(scope="module")
def vvp():
    subprocess.run(["make", "-C", str(ROOT), "rtl"], check=True, capture_output=True, timeout=120)
    assert VVP.is_file()
    return VVP


def deck_with(params):
    text = DECK.read_text()
    for name, value in params.items():
        text, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", text)
        assert count == 1, f"no .param {name} in {DECK.name}"
    return text


def run_deck(vvp, tmp_path, **params):
    # ngspice hangs when Icarus finds no VVP file, so its absence is caught here.
    assert vvp.is_file(), f"no {vvp}"
    (tmp_path / "trim_ctrl.vvp").symlink_to(vvp)
    (tmp_path / "cosim.sp").write_text(deck_with(params))
    try:
        done = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired as error:
        raise AssertionError(f"ngspice timed out: {error}") from None
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"(?im)^\s*error|failed|mismatched|already run", log), log
    found = {}
    for name in MEASURES:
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
    first_edge_ns = 70.0  # first rising clock edge that sees trim_start high
    assert math.isclose(found["done_at"] * 1e9 - first_edge_ns, 28 * CLOCK_NS, abs_tol=1.0)


def test_comparator_delay_within_two_clocks(vvp, tmp_path):
    found = run_deck(vvp, tmp_path, offset_ua=5.0, cmp_delay="30n")
    assert code(found["code_out"]) == 10


def test_comparator_delay_beyond_two_clocks_breaks(vvp, tmp_path):
    found = run_deck(vvp, tmp_path, offset_ua=5.0, cmp_delay="50n")
    assert code(found["code_out"]) != 10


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
    done = subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr


# BROKEN RUNS
def test_missing_vvp_fails(tmp_path):
    with pytest.raises(AssertionError):
        run_deck(tmp_path / "nothing.vvp", tmp_path, offset_ua=1.0)


def test_unknown_param_fails():
    with pytest.raises(AssertionError):
        deck_with({"no_such_param": 1})
