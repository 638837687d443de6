import math

import numpy as np
import pytest
from scipy import special

from sylrx import model, search

IDEAL_DAC = model.Dac((0.5, 1, 2, 4, 8, 16), (0.5, 1, 2, 4, 8, 16), 0.25)
FLAT = model.Block(1.0, (1e13,))


def receiver(tia=None, noise=None, dac=IDEAL_DAC, sigma=3.0):
    return model.Receiver(tia or model.Block(1000.0, (1e9,)), (FLAT,) * 4,
                          noise or model.Noise(1e-24, 0.0, 0.0), dac, sigma)


# RESPONSE AND FITS

def test_single_pole_bandwidth_is_the_pole():
    frequency = np.logspace(5, 11, 3001)
    block = model.Block(2.0, (1e9,))
    assert model.bandwidth_hz(frequency, block.response(frequency)) == pytest.approx(1e9, rel=2e-3)
    assert abs(block.response([1e9])[0]) == pytest.approx(2 / math.sqrt(2), rel=1e-6)


def test_fit_recovers_a_single_pole_and_a_pair():
    frequency = np.logspace(5, 10, 251)
    known = model.Block(-2.7, (6e8, complex(9e8, 1.7e9)))
    fitted = model.fit_poles(frequency, known.response(frequency), real_poles=1, pairs=1, stop_hz=3e9)
    assert fitted.gain == pytest.approx(-2.7, rel=1e-4)
    assert fitted.poles_hz[0] == pytest.approx(6e8, rel=1e-3)
    assert complex(fitted.poles_hz[1]) == pytest.approx(complex(9e8, 1.7e9), rel=1e-3)


def test_fit_rejects_garbled_responses():
    frequency = np.logspace(5, 10, 50)
    with pytest.raises(model.ModelError):
        model.fit_poles(frequency[:-1], np.ones(50), 1, 0, 3e9)
    response = model.Block(1.0, (1e9,)).response(frequency)
    response[10] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_poles(frequency, response, 1, 0, 3e9)


def test_bandwidth_of_a_flat_response_fails():
    frequency = np.logspace(5, 9, 100)
    with pytest.raises(model.ModelError):
        model.bandwidth_hz(frequency, np.ones(100))


def test_chain_multiplies_its_blocks():
    pole = 1e9
    chain = model.Receiver(model.Block(1000.0, (pole,)), (model.Block(2.0, (pole,)),) + (FLAT,) * 3,
                           model.Noise(1e-24, 0, 0), IDEAL_DAC, 3.0)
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
    # one pole at 1 GHz leaves no intersymbol interference at 500 Mb/s; an ideal DAC leaves half an
    # LSB of threshold error and at most a quarter LSB of residual
    white, pole = 1e-24, 1e9
    chain = receiver(model.Block(1000.0, (pole,)), model.Noise(white, 0.0, 0.0))
    sigma = math.sqrt(white * pole * math.atan(model.NOISE_WHOLE_HZ / pole)) * 1e6
    assert chain.eye_height() == pytest.approx(1.0, abs=1e-3)
    assert chain.worst_residual_ua() == pytest.approx(0.25, abs=0.011)
    assert chain.sensitivity_uapp() == pytest.approx(2 * (7.4 * sigma + 0.25 + 0.25), rel=0.01)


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


def test_noise_lowers_the_trim_yield():
    chain = receiver(sigma=3.0)
    assert chain.trim_yield_pct(votes=255, noise_ua=2.5) < chain.trim_yield_pct(votes=1, noise_ua=0.0) - 1


# PARAMETERS

def test_parameters_round_trip():
    original = model.Receiver(model.Block(1200.0, (6e8, complex(9e8, 1.7e9))), (model.Block(2.9, (3e9,)),) * 4,
                              model.Noise(1e-24, 1e-20, 1e-42), IDEAL_DAC, 3.1)
    restored = model.Receiver.from_parameters(original.parameters())
    assert restored.bandwidth_hz() == pytest.approx(original.bandwidth_hz())
    assert restored.offset_sigma_ua == 3.1


@pytest.mark.parametrize("garble", [
    lambda record: record.pop("noise"),
    lambda record: record["stages"].pop(),
    lambda record: record["dac"].update(positive_ua=[0.5, 1, 2]),
    lambda record: record["tia"].update(gain="n/a"),
    lambda record: record.update(offset_sigma_ua=float("nan")),
    lambda record: record["tia"].update(poles_hz=[]),
])
def test_missing_or_garbled_block_results_fail(garble):
    record = receiver().parameters()
    garble(record)
    with pytest.raises(model.ModelError):
        model.Receiver.from_parameters(record)
