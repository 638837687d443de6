import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import special

from sylrx import model, search

ROOT = Path(__file__).resolve().parents[1]
IDEAL_DAC = model.Dac((0.5, 1, 2, 4, 8, 16), (0.5, 1, 2, 4, 8, 16), 0.25)
FLAT = model.Block(1.0, (1e13,))
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def receiver(tia=None, noise=None, dac=IDEAL_DAC, sigma=3.0, drift=0.0):
    return model.Receiver(tia or model.Block(1000.0, (1e9,)), (FLAT,) * 4,
                          noise or model.Noise(1e-24, 0.0, 0.0), dac, sigma, drift)


def white_for(sigma_ua, pole=1e9):
    """White density that gives sigma_ua at the decision through one pole."""
    return (sigma_ua * 1e-6) ** 2 / (pole * math.atan(model.NOISE_WHOLE_HZ / pole))


# RESPONSE AND FITS

def test_single_pole_bandwidth_is_the_pole():
    frequency = np.logspace(5, 11, 3001)
    block = model.Block(2.0, (1e9,))
    assert model.bandwidth_hz(frequency, block.response(frequency)) == pytest.approx(1e9, rel=2e-3)
    assert abs(block.response([1e9])[0]) == pytest.approx(2 / math.sqrt(2), rel=1e-6)


def test_fit_recovers_a_single_pole_and_a_pair():
    frequency = np.logspace(5, 10, 251)
    known = model.Block(-2.7, (6e8, complex(9e8, 1.7e9)))
    fitted = model.fit_fewest_poles(frequency, known.response(frequency), 3e9, (3,), 0.03)
    assert fitted.gain == pytest.approx(-2.7, rel=1e-4)
    assert fitted.poles_hz[0] == pytest.approx(6e8, rel=1e-3)
    assert complex(fitted.poles_hz[1]) == pytest.approx(complex(9e8, 1.7e9), rel=1e-3)


def test_fewest_poles_keep_a_single_pole():
    frequency = np.logspace(5, 10.5, 276)
    known = model.Block(2.4, (3.1e9,))
    fitted = model.fit_fewest_poles(frequency, known.response(frequency), 3e9, (1, 2, 3), 0.03)
    assert fitted.poles_hz == pytest.approx((3.1e9,), rel=1e-3)


@pytest.mark.parametrize("poles", [(9e8, 3.2e9), (3.2e9, 9e8)])
def test_fewest_poles_find_two_real_poles(poles):
    # la_input with its RC pole: one pole misses by 16% of the gain
    frequency = np.logspace(5, 10.5, 276)
    known = model.Block(2.2, poles)
    response = known.response(frequency)
    with pytest.raises(model.ModelError):
        model.fit_fewest_poles(frequency, response, 3e9, (1,), 0.03)
    fitted = model.fit_fewest_poles(frequency, response, 3e9, (1, 2, 3), 0.03)
    assert fitted.gain == pytest.approx(2.2, rel=1e-4)
    assert fitted.poles_hz == pytest.approx((9e8, 3.2e9), rel=1e-3)
    assert model.bandwidth_hz(frequency, fitted.response(frequency)) == pytest.approx(
        model.bandwidth_hz(frequency, response), rel=1e-3)


def test_chain_with_a_two_pole_stage_keeps_its_bandwidth():
    frequency = np.logspace(5, 10.5, 276)
    stage = model.Block(2.2, (9e8, 3.2e9))
    fitted = model.fit_fewest_poles(frequency, stage.response(frequency), 3e9, (1, 2, 3), 0.03)
    tia = model.Block(1200.0, (1.1e9, complex(2e9, 2.5e9)))
    noise = model.Noise(1e-24, 0, 0)
    exact = model.Receiver(tia, (stage, model.Block(2.0, (3e9,)), model.Block(2.0, (3e9,)), FLAT),
                           noise, IDEAL_DAC, 3.0, 0.0)
    modelled = model.Receiver(tia, (fitted, model.Block(2.0, (3e9,)), model.Block(2.0, (3e9,)), FLAT),
                              noise, IDEAL_DAC, 3.0, 0.0)
    assert len(fitted.all_poles()) == 2
    assert modelled.bandwidth_hz() == pytest.approx(exact.bandwidth_hz(), rel=2e-3)


def test_fewest_poles_take_a_pair_when_it_rings():
    frequency = np.logspace(5, 10.5, 276)
    known = model.Block(-1.5, (complex(8e8, 1.4e9),))
    fitted = model.fit_fewest_poles(frequency, known.response(frequency), 3e9, (1, 2, 3), 0.03)
    assert len(fitted.all_poles()) == 2
    assert complex(fitted.poles_hz[0]) == pytest.approx(complex(8e8, 1.4e9), rel=1e-3)


def test_fewest_poles_fail_where_no_order_follows():
    # a zero below the stop frequency is outside an all-pole fit
    frequency = np.logspace(5, 10.5, 276)
    s = 2j * np.pi * frequency
    response = 2.0 * (1 + s / (2 * np.pi * 3e8)) / (1 + s / (2 * np.pi * 5e9)) ** 2
    with pytest.raises(model.ModelError):
        model.fit_fewest_poles(frequency, response, 3e9, (1, 2, 3), 0.03)


@pytest.mark.parametrize("orders", [(), (0,), (1.5,)])
def test_fewest_poles_need_whole_orders(orders):
    frequency = np.logspace(5, 10.5, 276)
    with pytest.raises(model.ModelError):
        model.fit_fewest_poles(frequency, model.Block(1.0, (1e9,)).response(frequency), 3e9, orders, 0.03)


def test_fit_rejects_garbled_responses():
    frequency = np.logspace(5, 10, 50)
    with pytest.raises(model.ModelError):
        model.fit_fewest_poles(frequency[:-1], np.ones(50), 3e9, (1,), 0.03)
    response = model.Block(1.0, (1e9,)).response(frequency)
    response[10] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_fewest_poles(frequency, response, 3e9, (1,), 0.03)


def test_bandwidth_of_a_flat_response_fails():
    frequency = np.logspace(5, 9, 100)
    with pytest.raises(model.ModelError):
        model.bandwidth_hz(frequency, np.ones(100))


def test_chain_multiplies_its_blocks():
    pole = 1e9
    chain = model.Receiver(model.Block(1000.0, (pole,)), (model.Block(2.0, (pole,)),) + (FLAT,) * 3,
                           model.Noise(1e-24, 0, 0), IDEAL_DAC, 3.0, 0.0)
    # two equal poles fall 3 dB at pole * sqrt(sqrt(2) - 1)
    assert chain.bandwidth_hz() == pytest.approx(pole * math.sqrt(math.sqrt(2) - 1), rel=2e-3)
    assert chain.transimpedance_ohm() == pytest.approx(2000.0)


# NOISE

def test_noise_fit_recovers_its_terms():
    frequency = np.logspace(4, 9.3, 60)
    known = model.Noise(2e-25, 3e-20, 4e-43)
    fitted = model.fit_noise(frequency, known.density(frequency))
    assert fitted.white == pytest.approx(2e-25, rel=1e-3)
    assert fitted.flicker == pytest.approx(3e-20, rel=1e-3)
    assert fitted.rising == pytest.approx(4e-43, rel=1e-3)


def test_noise_fit_rejects_a_negative_density():
    with pytest.raises(model.ModelError):
        model.fit_noise([1e4, 1e5, 1e6], [1e-24, -1e-24, 1e-24])


def test_white_noise_through_one_pole():
    # one pole: the integral of S / (1 + (f/fp)^2) to F is S fp atan(F / fp)
    white, pole = 1e-24, 1e9
    chain = receiver(model.Block(1000.0, (pole,)), model.Noise(white, 0.0, 0.0))
    expected = math.sqrt(white * pole * (math.atan(350e6 / pole) - math.atan(1e3 / pole))) * 1e6
    assert chain.noise_rms_ua() == pytest.approx(expected, rel=1e-3)


# SENSITIVITY

def test_q_of_ber():
    assert model.q_of_ber(1e-12) == pytest.approx(7.034, abs=1e-3)
    assert 0.5 * special.erfc(model.Q_BER / math.sqrt(2)) < 1e-12


def test_sensitivity_of_a_wide_clean_chain():
    # one pole at 1 GHz leaves no intersymbol interference at 500 Mb/s; an ideal DAC leaves at most
    # a quarter LSB of residual, and the drift adds to it
    white, pole = 1e-24, 1e9
    chain = receiver(model.Block(1000.0, (pole,)), model.Noise(white, 0.0, 0.0), drift=1.04)
    sigma = math.sqrt(white * pole * math.atan(model.NOISE_WHOLE_HZ / pole)) * 1e6
    assert chain.eye_height() == pytest.approx(1.0, abs=1e-3)
    assert chain.worst_residual_ua() == pytest.approx(0.25, abs=0.011)
    assert chain.threshold_error_ua() == pytest.approx(0.25 + 1.04, abs=0.011)
    assert chain.sensitivity_uapp() == pytest.approx(2 * (7.4 * sigma + 0.25 + 1.04), rel=0.01)


def test_plan_sensitivity_budget():
    # 0.60 uA at the decision, e = 1.3 uA and h = 0.95 give 12 uA pp
    assert 2 * (model.Q_BER * 0.60 + 1.3) / 0.95 == pytest.approx(12.08, abs=0.01)
    chain = receiver(model.Block(1000.0, (1e9,)), model.Noise(white_for(0.60), 0.0, 0.0), drift=1.05)
    assert chain.decision_noise_ua() == pytest.approx(0.60, rel=1e-3)
    assert chain.sensitivity_uapp() == pytest.approx(2 * (7.4 * 0.60 + 1.3), abs=0.03)


def test_slow_chain_closes_the_eye():
    chain = receiver(model.Block(1000.0, (150e6,)))
    assert 0.3 < chain.eye_height() < 0.8


# DAC

def test_dac_threshold_signs_and_half_unit():
    assert IDEAL_DAC.threshold_ua(30) == pytest.approx(15.0)
    assert IDEAL_DAC.threshold_ua(-5) == pytest.approx(-2.5)
    assert IDEAL_DAC.threshold_ua(1, half=True) == pytest.approx(0.25)
    assert IDEAL_DAC.full_scale_ua() == (31.5, -31.5)


@pytest.mark.parametrize("positive_msb, negative_msb", [(16.3, 16.0), (16.0, 16.3)])
def test_step_error_finds_the_msb_of_either_sign(positive_msb, negative_msb):
    dac = model.Dac((0.5, 1, 2, 4, 8, positive_msb), (0.5, 1, 2, 4, 8, negative_msb), 0.25)
    assert dac.step_error_ua() == pytest.approx(0.3)
    positive, negative = dac.bit_errors_ua()
    assert max(map(abs, positive + negative)) == pytest.approx(0.3)


@pytest.mark.parametrize("errors", [(0.2, -0.1), (-0.1, 0.2)])
def test_worst_residual_of_either_sign(errors):
    dac = model.Dac((0.5, 1, 2, 4, 8 + errors[0], 16), (0.5, 1, 2, 4, 8 + errors[1], 16), 0.25)
    assert receiver(dac=dac).worst_residual_ua() == pytest.approx(0.25 + 0.2, abs=0.011)


# TRIM YIELD

def test_trim_yield_of_a_narrow_spread_is_whole():
    assert receiver(sigma=1.0).trim_yield_pct(noise_ua=0.0) == pytest.approx(100.0)


def test_trim_yield_follows_the_range():
    # with thr_code +30 the code may reach +33 (16.75 uA); below -31.5 uA the clamp leaves 0.5 uA at -32
    sigma = 20.0
    expected = 50 * (special.erf(16.75 / sigma / math.sqrt(2)) - special.erf(-32.0 / sigma / math.sqrt(2)))
    assert receiver(sigma=sigma).trim_yield_pct(noise_ua=0.0) == pytest.approx(expected, abs=0.3)


def test_noisy_search_with_one_read_loses_the_msb():
    # 2000 seeded searches of the Python search at +0.4 uA and 0.65 uA rms lost 821
    assert receiver().noisy_miss_share([0.4], votes=1, noise_ua=0.65) == pytest.approx(821 / 2000, abs=0.035)
    assert receiver().noisy_miss_share([0.4], votes=255, noise_ua=0.65) < 1e-6


def test_code_probabilities_match_the_search_without_noise():
    chain = receiver()
    for offset in (-40.0, -31.6, -0.3, 0.1, 7.3, 16.8, 40.0):
        codes = chain.code_probabilities([offset])
        assert codes.get(search.search(model.comparator(IDEAL_DAC, offset)), 0)[0] == pytest.approx(1.0)


def test_code_probabilities_against_seeded_searches():
    chain = receiver()
    rng = np.random.default_rng(5)
    runs = [chain.residual_ua(2.1, votes=3, noise_ua=1.0, rng=rng)[1] for _ in range(3000)]
    codes = chain.code_probabilities([2.1], votes=3, noise_ua=1.0)
    for code in (3, 4, 5):
        assert runs.count(code) / 3000 == pytest.approx(codes[code][0], abs=0.03)


def test_trim_yield_follows_the_rtl_vote_count(monkeypatch):
    chain = receiver(sigma=3.0)
    monkeypatch.setattr(search, "production_votes", lambda: 3)
    assert chain.trim_yield_pct(noise_ua=1.0) == pytest.approx(chain.trim_yield_pct(votes=3, noise_ua=1.0))
    assert chain.trim_yield_pct(noise_ua=1.0) != pytest.approx(chain.trim_yield_pct(votes=255, noise_ua=1.0))


def test_noise_lowers_the_trim_yield():
    chain = receiver(sigma=3.0)
    assert chain.trim_yield_pct(votes=255, noise_ua=2.5) < chain.trim_yield_pct(votes=1, noise_ua=0.0) - 1


# PRODUCTION VOTE COUNT

def noisy(sigma_ua):
    return receiver(model.Block(1000.0, (1e9,)), model.Noise(white_for(sigma_ua), 0.0, 0.0), sigma=3.0)


@pytest.mark.parametrize("order", [("quiet", "loud"), ("loud", "quiet")])
def test_vote_count_is_the_smallest_for_the_worst_corner(order):
    corners = {"quiet": noisy(0.6), "loud": noisy(2.4)}
    corners = {name: corners[name] for name in order}
    votes, yields = model.vote_count(corners)
    assert votes == (1 << votes.bit_length()) - 1
    assert min(yields.values()) >= model.YIELD_TARGET_PCT
    assert yields["loud"] < yields["quiet"]
    fewer = votes >> 1
    assert corners["loud"].trim_yield_pct(fewer) < model.YIELD_TARGET_PCT
    # the loud corner alone decides it, and a quarter of its noise needs far fewer votes
    assert model.vote_count({"loud": corners["loud"]})[0] == votes
    assert model.vote_count({"quiet": corners["quiet"]})[0] <= votes >> 3


def test_vote_count_known_answer():
    # at 2.4 uA the search needs 2047 votes for 99.99 %, as the exact search statistics give at tt
    votes, yields = model.vote_count({"tt": noisy(2.4)})
    assert votes == 2047
    assert noisy(2.4).trim_yield_pct(1023) < model.YIELD_TARGET_PCT <= yields["tt"]


def test_vote_count_where_the_range_caps_the_yield():
    # an offset spread of 8 uA leaves the +16.75 uA range in about 2 % of parts, whatever the count,
    # so the count only has to bring the search within 0.01 % of a noiseless one
    short = receiver(model.Block(1000.0, (1e9,)), model.Noise(white_for(0.9), 0.0, 0.0), sigma=8.0)
    ceiling = short.trim_yield_pct(votes=1, noise_ua=0.0)
    assert 95 < ceiling < 99
    targets = model.vote_targets({"tt": short})
    assert targets["tt"] == pytest.approx(ceiling - model.NOISE_LOSS_PCT)
    votes, yields = model.vote_count({"tt": short})
    assert yields["tt"] >= ceiling - model.NOISE_LOSS_PCT
    assert short.trim_yield_pct(votes >> 1) < ceiling - model.NOISE_LOSS_PCT


def test_vote_count_fails_when_no_count_fits():
    with pytest.raises(model.ModelError):
        model.vote_count({"tt": noisy(2.4)}, bits_max=4)
    with pytest.raises(model.ModelError):
        model.vote_count({})


def write_corner(folder, corner, chain):
    (folder / corner).mkdir(parents=True, exist_ok=True)
    (folder / corner / "parameters.json").write_text(json.dumps({"corner": corner, "parameters": chain.parameters()}))


def test_locked_corners():
    assert model.locked_corners() == CORNERS


def test_votes_command(tmp_path, capsys):
    for corner in CORNERS:
        write_corner(tmp_path, corner, noisy(2.4 if corner == "ff_hot" else 0.6))
    assert model.main(["votes", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["votes"] == "2047"
    assert float(lines["trim_yield_pct_ff_hot"]) >= model.YIELD_TARGET_PCT
    assert lines["rtl_votes"] == str(search.production_votes())
    assert all(f"trim_yield_pct_{corner}" in lines for corner in CORNERS)


@pytest.mark.parametrize("damage", ["missing", "garbled", "other_corner", "no_parameters"])
def test_votes_command_fails_on_missing_or_garbled_results(tmp_path, damage):
    for corner in CORNERS:
        write_corner(tmp_path, corner, noisy(0.6))
    path = tmp_path / "ss_hot" / "parameters.json"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text('{"corner": "ss_hot", "parameters": ')
    elif damage == "other_corner":
        path.write_text(path.read_text().replace('"ss_hot"', '"tt"'))
    else:
        path.write_text('{"corner": "ss_hot"}')
    with pytest.raises(model.ModelError):
        model.read_corners(tmp_path)


def test_votes_command_usage(capsys):
    assert model.main(["votes"]) == 2
    assert model.main(["votes", "a", "b"]) == 2


# DRIFT SAMPLES OF THE BENCH

def drift_record(path, sample=0, **change):
    record = {"sample": sample, "seed": 1500 + sample, "code": 7, "offsets_ua": {"-40": -0.8, "125": 0.6}}
    record.update(change)
    path.write_text(json.dumps(record))
    return path


def test_drift_record_known_answer(tmp_path):
    record = bench.read_drift(drift_record(tmp_path / "drift.json", 2, offsets_ua={"-40": 0.31, "125": -1.2}), 2)
    assert record["code"] == 7
    assert bench.worst_drift_ua([record]) == pytest.approx(1.2)


@pytest.mark.parametrize("offsets", [((-1.3, 0.2), (0.4, 0.9)), ((0.4, 0.9), (-1.3, 0.2))])
def test_worst_drift_of_either_sign_and_order(offsets):
    records = [{"offsets_ua": {"-40": cold, "125": hot}} for cold, hot in offsets]
    assert bench.worst_drift_ua(records) == pytest.approx(1.3)


@pytest.mark.parametrize("change", [
    {"sample": 1},
    {"code": "7"},
    {"code": 64},
    {"code": True},
    {"offsets_ua": {"-40": 0.1}},
    {"offsets_ua": {"-40": 0.1, "27": 0.2}},
    {"offsets_ua": {"-40": 0.1, "125": None}},
    {"offsets_ua": {"-40": 0.1, "125": float("nan")}},
    {"offsets_ua": [0.1, 0.2]},
])
def test_garbled_drift_record_fails(tmp_path, change):
    with pytest.raises(bench.SimulationError):
        bench.read_drift(drift_record(tmp_path / "drift.json", **change), 0)


def test_missing_drift_record_fails(tmp_path):
    with pytest.raises(bench.SimulationError):
        bench.read_drift(tmp_path / "drift.json", 0)
    (tmp_path / "drift.json").write_text("{")
    with pytest.raises(bench.SimulationError):
        bench.read_drift(tmp_path / "drift.json", 0)
    with pytest.raises(bench.SimulationError):
        bench.worst_drift_ua([])


@pytest.mark.parametrize("returncode, writes", [(1, True), (0, False)])
def test_failed_drift_sample_fails_the_bench(tmp_path, monkeypatch, returncode, writes):
    def run(command, **_):
        sample = int(command[-1])
        if writes:
            (tmp_path / f"drift{sample}").mkdir(exist_ok=True)
            drift_record(tmp_path / f"drift{sample}" / "drift.json", sample)
        return bench.subprocess.CompletedProcess(command, returncode, "", "no convergence")

    monkeypatch.setattr(bench.subprocess, "run", run)
    with pytest.raises(bench.SimulationError):
        bench.drift({"dir": str(tmp_path)})


def test_drift_samples_are_read_in_turn(tmp_path, monkeypatch):
    def run(command, **_):
        sample = int(command[-1])
        (tmp_path / f"drift{sample}").mkdir(exist_ok=True)
        drift_record(tmp_path / f"drift{sample}" / "drift.json", sample, offsets_ua={"-40": 0.1 * sample, "125": -0.05})
        return bench.subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(bench.subprocess, "run", run)
    records = bench.drift({"dir": str(tmp_path)})
    assert [record["sample"] for record in records] == list(range(bench.DRIFT_SAMPLES))
    assert bench.worst_drift_ua(records) == pytest.approx(0.1 * (bench.DRIFT_SAMPLES - 1))


def test_mismatch_header_sets_switch_and_seed():
    header = "* tt\n.param MC_MM_SWITCH=0\n.option seed=3 \n.temp 27\n"
    assert bench.header_seed(header) == 3
    written = bench.mismatch_header(header, 3517)
    assert ".param MC_MM_SWITCH=1" in written and ".option seed=3517" in written
    assert "MC_MM_SWITCH=0" not in written and ".temp 27" in written
    with pytest.raises(bench.SimulationError):
        bench.header_seed("* tt\n.option seed=3\n")
    with pytest.raises(bench.SimulationError):
        bench.header_seed("* tt\n.param MC_MM_SWITCH=0\n")


# PARAMETERS

def test_parameters_round_trip():
    original = model.Receiver(model.Block(1200.0, (6e8, complex(9e8, 1.7e9))),
                              (model.Block(2.2, (9e8, 3e9)),) + (model.Block(2.9, (3e9,)),) * 3,
                              model.Noise(1e-24, 1e-20, 1e-42), IDEAL_DAC, 3.1, 1.04)
    restored = model.Receiver.from_parameters(original.parameters())
    assert restored.bandwidth_hz() == pytest.approx(original.bandwidth_hz())
    assert restored.stages[0].poles_hz == (9e8, 3e9)
    assert restored.offset_sigma_ua == 3.1
    assert restored.drift_ua == 1.04


@pytest.mark.parametrize("garble", [
    lambda record: record.pop("noise"),
    lambda record: record["stages"].pop(),
    lambda record: record["dac"].update(positive_ua=[0.5, 1, 2]),
    lambda record: record["tia"].update(gain="n/a"),
    lambda record: record.update(offset_sigma_ua=float("nan")),
    lambda record: record["tia"].update(poles_hz=[]),
    lambda record: record.pop("drift_ua"),
    lambda record: record.update(drift_ua=-0.5),
])
def test_missing_or_garbled_block_results_fail(garble):
    record = receiver().parameters()
    garble(record)
    with pytest.raises(model.ModelError):
        model.Receiver.from_parameters(record)
