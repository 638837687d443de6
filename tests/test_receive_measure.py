import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from decks import figures
from sylrx import search, stimulus
from sylrx.measure import prbs7

ROOT = Path(__file__).resolve().parents[1]
PHASES = "\n".join(line for line in stimulus.include_text().splitlines() if line.startswith(".param"))


def deck(folder, switch_ua, done=1.8, load_ohm=1000.0, code=-7):
    """The receive bench's measures, on its own phases, with a behavioural dout that rises at a known light current."""
    text = f"""known search check
.param vdd=1.8
{PHASES}
vdd vdd 0 {{vdd}}
rload vdd 0 {load_ohm}
vcode code 0 {code}
vdone done 0 {done}
blight light 0 v = i_ramp_from + (time - t_ramp_start) / (t_ramp_stop - t_ramp_start) * (i_ramp_to - i_ramp_from)
bdout dout 0 v = (time > t_ramp_start && v(light) > {switch_ua}u) ? vdd : 0
.tran 1n {{t_stop}}
.include {ROOT}/benches/receive_measure.inc
.end
"""
    path = folder / "known_receive.sp"
    path.write_text(text)
    return path


@pytest.mark.parametrize("switch_ua", [0.3, -0.3, 0.45])
def test_small_residual_completes_the_search(tmp_path, switch_ua):
    values, log = figures(deck(tmp_path, switch_ua))
    assert values["residual_ua"] == pytest.approx(abs(switch_ua), abs=0.02), log
    assert values["search_done"] == 1
    assert values["search_code"] == -7


@pytest.mark.parametrize("switch_ua", [1.3, -0.9, 0.56])
def test_large_residual_fails_the_search(tmp_path, switch_ua):
    values, log = figures(deck(tmp_path, switch_ua))
    assert values["residual_ua"] == pytest.approx(abs(switch_ua), abs=0.02), log
    assert values["search_done"] == 0


def test_search_without_trim_done_fails(tmp_path):
    values, _ = figures(deck(tmp_path, 0.1, done=0))
    assert values["trim_done"] == 0
    assert values["search_done"] == 0


def test_power_is_the_mean_supply_power(tmp_path):
    values, _ = figures(deck(tmp_path, 0.1, load_ohm=400.0))
    assert values["power_mw"] == pytest.approx(1.8 ** 2 / 400.0 * 1e3, rel=1e-3)


def test_no_switch_in_the_ramp_gives_no_residual(tmp_path):
    values, log = figures(deck(tmp_path, 4.0))
    assert "residual_ua" not in values
    assert "search_done" not in values
    assert "failed" in log


# POST
def load_post():
    spec = importlib.util.spec_from_file_location("receive_post", ROOT / "benches" / "receive_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_bursts(path, delay_ns=0.9, flips=()):
    """dout of a receiver that decodes every burst of the bench after a fixed delay."""
    time, volts, level = [0.0], [0.0], 0
    for burst, (start, periods) in enumerate(stimulus.data_windows()):
        bits = np.tile(prbs7(), periods)
        for index in flips if burst == 0 else ():
            bits[index] ^= 1
        for index, bit in enumerate(list(bits) + [0]):
            if bit != level:
                edge = start + delay_ns + index * stimulus.BIT_NS
                time += [edge - 0.05, edge + 0.05]
                volts += [1.8 * level, 1.8 * bit]
                level = bit
    time.append(stimulus.stop_ns())
    volts.append(0.0)
    path.write_text("".join(f" {t * 1e-9:.12e}  {v:.6e}\n" for t, v in zip(time, volts)))


def run_post(monkeypatch, tmp_path, capsys, stimulus_text, flips=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_bursts(tmp_path / "receive_dout.txt", flips=flips)
    included = tmp_path / "receive_stimulus.inc"
    if stimulus_text is not None:
        included.write_text(stimulus_text)
    status = load_post().main(included)
    return status, dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("flips, errors", [((), "0"), ((3, 200), "2")])
def test_post_measures_every_burst(monkeypatch, tmp_path, capsys, flips, errors):
    status, found = run_post(monkeypatch, tmp_path, capsys, stimulus.include_text(), flips)
    assert status == 0
    assert found["bit_errors"] == errors and found["compared_bits"] == "381"


@pytest.mark.parametrize("stimulus_text", [None, stimulus.include_text().replace("t_first=", "t_first=1")])
def test_post_refuses_another_stimulus(monkeypatch, tmp_path, capsys, stimulus_text):
    status, found = run_post(monkeypatch, tmp_path, capsys, stimulus_text)
    assert status == 1 and "bit_errors" not in found


# PHASES
def test_search_ends_before_its_check():
    votes = re.findall(r"trim_ctrl #\(\.VOTES\((\d+)\)\)", (ROOT / "benches" / "receive_top.sv").read_text())
    assert len(votes) == 1
    rising = stimulus.CLOCK_NS / 2  # first rising clock edge
    first_edge = rising + math.ceil((stimulus.START_RISE - rising) / stimulus.CLOCK_NS) * stimulus.CLOCK_NS
    done_ns = first_edge + search.STEPS * search.clocks_per_step(int(votes[0])) * stimulus.CLOCK_NS
    assert done_ns + stimulus.CLOCK_NS / 2 <= stimulus.CHECK_START - 10.0
