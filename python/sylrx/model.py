import json
import math
import sys
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy import signal, special, stats

from sylrx import records, search

BIT_RATE = 500e6
Q_BER = 7.4                  # BER 1e-12 as the specification counts it
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 350e6        # the noise row's band
NOISE_WHOLE_HZ = 20e9        # far above the last pole, for the noise at the decision
TRIM_LIMIT_UA = 0.5
THRESHOLD_CODE = 30
YIELD_TARGET_PCT = 99.99
NOISE_LOSS_PCT = 0.01          # what the search may lose to noise where the DAC range caps the yield
VOTE_BITS_MAX = 16
TYPICAL = Path(__file__).with_name("typical.json")
LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "sylrx.limits.toml"


class ModelError(ValueError):
    pass


class UnstableFit(ModelError):
    pass


def _number(record, key):
    try:
        value = float(record[key])
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"block result {key!r} is missing or not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"block result {key!r} is not finite ({value})")
    return value


def _numbers(record, key, count):
    values = record.get(key) if isinstance(record, dict) else None
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise ModelError(f"block result {key!r} must hold {count} numbers")
    return [_number({key: value}, key) for value in values]


# FREQUENCY RESPONSE
# Every block is a gain over a product of poles, in Hz. A pole is a real number or a complex
# pair given by one member with a positive imaginary part.

@dataclass(frozen=True)
class Block:
    gain: float
    poles_hz: tuple

    def response(self, frequency_hz):
        s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
        result = np.full(s.shape, self.gain, dtype=complex)
        for pole in self.all_poles():
            result = result / (1 - s / (2 * np.pi * pole))
        return result

    def all_poles(self):
        """Poles as roots in Hz (negative real part), conjugates included."""
        roots = []
        for pole in self.poles_hz:
            pole = complex(pole)
            if pole.imag == 0:
                roots.append(complex(-abs(pole.real), 0))
            else:
                roots += [complex(-abs(pole.real), abs(pole.imag)), complex(-abs(pole.real), -abs(pole.imag))]
        return roots


def fit_fewest_poles(frequency_hz, response, stop_hz, orders, tolerance):
    """The all-pole fit with the fewest poles that follows the response within tolerance of its gain below stop_hz.

    Each order is a Sanathanan-Koerner iteration on H = g / D(s), with D(0) = 1 and s in GHz, and
    its roots decide which poles come out real. The gain is the response at the lowest frequency.
    An order whose fit leaves a pole in the right half plane is passed over. When no order comes
    within tolerance, the closest fit is kept if it misses by no more than 10% of the gain.
    """
    fits = []
    for order in orders:
        try:
            block, miss = _fit(frequency_hz, response, order, stop_hz)
        except UnstableFit:
            continue
        if miss <= tolerance:
            return block
        fits.append((miss, block))
    if not fits:
        raise ModelError(f"no fit of {', '.join(map(str, orders))} poles is stable")
    miss, block = min(fits, key=lambda fit: fit[0])
    if miss > 0.1:
        raise ModelError(f"the closest fitted response misses the simulated one by {miss:.1%} of its gain")
    return block


def _fit(frequency_hz, response, order, stop_hz):
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency_hz.shape != response.shape or len(frequency_hz) < 8 or not np.all(np.isfinite(response)):
        raise ModelError("a response to fit needs equal, finite sequences of at least 8 points")
    if not isinstance(order, int) or order < 1:
        raise ModelError(f"a fit needs at least one pole, not {order!r}")
    keep = frequency_hz <= stop_hz
    s = 2j * np.pi * frequency_hz[keep] / 1e9
    measured = response[keep]
    gain = response[0].real
    weight = np.ones(len(s))
    for _ in range(12):
        matrix = np.column_stack([measured * s ** power for power in range(1, order + 1)]) * weight[:, None]
        target = (gain - measured) * weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        denominator = np.concatenate([[1.0], solution])
        weight = 1 / np.abs(np.polyval(denominator[::-1], s))
    roots = np.roots(denominator[::-1]) * 1e9 / (2 * np.pi)
    if len(roots) != order or np.any(roots.real >= 0):
        raise UnstableFit(f"fitted poles {roots} are not all stable")

    # one member of each complex pair, the one above the real axis
    poles = [float(-root.real) if abs(root.imag) <= 1e-6 * abs(root) else complex(-root.real, root.imag)
             for root in roots if abs(root.imag) <= 1e-6 * abs(root) or root.imag > 0]
    block = Block(gain, tuple(sorted(poles, key=abs)))
    miss = np.max(np.abs(block.response(frequency_hz[keep]) - measured)) / abs(gain)
    return block, float(miss)


def bandwidth_hz(frequency_hz, response):
    """First frequency where the magnitude falls 3 dB below its value at the lowest frequency."""
    magnitude = np.abs(np.asarray(response))
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if len(frequency_hz) != len(magnitude) or len(below) == 0 or below[0] == 0:
        raise ModelError("the response never falls 3 dB below its low-frequency value")
    index = below[0]
    low, high = magnitude[index - 1], magnitude[index]
    share = (level - low) / (high - low)
    return math.exp(math.log(frequency_hz[index - 1]) + share * math.log(frequency_hz[index] / frequency_hz[index - 1]))


# NOISE
# Input-referred current density of the TIA with its photodiode, in A^2/Hz:
# S(f) = white + flicker / f + rising * f^2. The last term is the voltage noise of the input
# stage across the photodiode's capacitance.

@dataclass(frozen=True)
class Noise:
    white: float
    flicker: float
    rising: float

    def density(self, frequency_hz):
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        return self.white + self.flicker / frequency_hz + self.rising * frequency_hz ** 2


def fit_noise(frequency_hz, density):
    """Least-squares fit of the three terms, each point weighted by its own size."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency_hz.shape != density.shape or len(density) < 3 or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ModelError("a noise density to fit needs at least 3 positive points")
    terms = np.column_stack([np.ones_like(frequency_hz), 1 / frequency_hz, frequency_hz ** 2]) / density[:, None]
    # the columns span some 30 decades, so each is scaled to unit length before the solve
    scale = np.linalg.norm(terms, axis=0)
    solution, *_ = np.linalg.lstsq(terms / scale, np.ones_like(density), rcond=None)
    solution = solution / scale
    return Noise(*(max(0.0, float(value)) for value in solution))


# TRIM DAC
# Input-referred threshold currents in uA, read through the TIA: each bit for a positive code
# (into inr) and for a negative one (into ina), and the half unit (into ina).

@dataclass(frozen=True)
class Dac:
    positive_ua: tuple         # bit 0 first
    negative_ua: tuple
    half_ua: float

    def threshold_ua(self, code, half=False):
        """Decision threshold set by a signed code, the half unit lowering it."""
        sign, magnitude = search.sign_magnitude(code)
        bits = self.negative_ua if sign else self.positive_ua
        current = sum(bits[bit] for bit in range(6) if magnitude >> bit & 1)
        return (-current if sign else current) - (self.half_ua if half else 0.0)

    def transfer(self):
        return [(code, self.threshold_ua(code)) for code in range(search.CODE_MIN, search.CODE_MAX + 1)]

    def bit_errors_ua(self):
        """Each bit's current less its ideal 2^k LSB, positive codes then negative ones."""
        ideal = [search.LSB_UA * (1 << bit) for bit in range(6)]
        return ([current - target for current, target in zip(self.positive_ua, ideal)],
                [current - target for current, target in zip(self.negative_ua, ideal)])

    def step_error_ua(self):
        """Largest departure of one code step from the LSB over the whole signed range."""
        levels = [level for _, level in self.transfer()]
        return max(abs(b - a - search.LSB_UA) for a, b in zip(levels, levels[1:]))

    def linearity_error_ua(self):
        return max(abs(level - code * search.LSB_UA) for code, level in self.transfer())

    def full_scale_ua(self):
        return self.threshold_ua(search.CODE_MAX), self.threshold_ua(search.CODE_MIN)


# RECEIVER
# The offset spread comes from the blocks, not from the whole chain. The model bench draws 30
# mismatch samples of each block at its corner: the TIA (rx_core with bias and its la_input load)
# reads its dark output offset over its DC transimpedance, and each later stage, both inputs at the
# chain's level, reads its output offset over its own gain and every gain ahead of it. The
# contributions add per sample, and offset_sigma_ua is the spread of the sums. drift_ua is the
# largest offset of a few mismatch samples of the whole macro, trimmed at 27 C and held at -40 and
# 125 C at the corner's process and supply.

@dataclass(frozen=True)
class Receiver:
    tia: Block                 # photocurrent to TIA output, photodiode network included
    stages: tuple              # la_input, la_stage, la_stage, cml_buf
    noise: Noise
    dac: Dac
    offset_sigma_ua: float
    drift_ua: float

    def response(self, frequency_hz):
        result = self.tia.response(frequency_hz)
        for stage in self.stages:
            result = result * stage.response(frequency_hz)
        return result

    def transimpedance_ohm(self):
        return abs(self.tia.gain * np.prod([stage.gain for stage in self.stages]))

    def bandwidth_hz(self):
        frequency = np.logspace(5, 10.5, 2201)
        return bandwidth_hz(frequency, self.response(frequency))

    def input_pole_hz(self):
        """Lowest real pole of the TIA with its photodiode."""
        real = [abs(pole) for pole in self.tia.poles_hz if not complex(pole).imag]
        if not real:
            raise ModelError("the TIA fit has no real pole")
        return min(real)

    def noise_rms_ua(self, stop_hz=NOISE_STOP_HZ):
        """Input-referred noise integrated through the normalised response, 1 kHz to stop_hz."""
        frequency = np.logspace(math.log10(NOISE_START_HZ), math.log10(stop_hz), 4001)
        shape = np.abs(self.response(frequency) / self.transimpedance_ohm()) ** 2
        return math.sqrt(np.trapezoid(self.noise.density(frequency) * shape, frequency)) * 1e6

    def pulse_response(self, points_per_bit=64, bits=24):
        """Response to one bit of unit height, and its time axis in bit periods."""
        poles = [2 * np.pi * pole for block in (self.tia, *self.stages) for pole in block.all_poles()]
        gain = np.prod([-pole for pole in poles]).real
        system = signal.ZerosPolesGain([], poles, gain)
        time = np.arange(bits * points_per_bit) / (points_per_bit * BIT_RATE)
        _, step = signal.step(system, T=time)
        pulse = step.copy()
        pulse[points_per_bit:] -= step[:-points_per_bit]
        return time * BIT_RATE, pulse

    def eye_height(self, points_per_bit=64):
        """Worst-case vertical eye over the signal swing at the best sampling phase."""
        _, pulse = self.pulse_response(points_per_bit)
        bits = len(pulse) // points_per_bit
        cursors = pulse[:bits * points_per_bit].reshape(bits, points_per_bit)
        main = np.argmax(cursors.max(axis=1))
        height = cursors[main] - (np.abs(cursors).sum(axis=0) - np.abs(cursors[main]))
        return float(height.max())

    def decision_noise_ua(self):
        return self.noise_rms_ua(NOISE_WHOLE_HZ)

    def residual_ua(self, offset_ua, votes=1, noise_ua=0.0, rng=None):
        """Search against the model's comparator, then the offset left with the half unit off."""
        code = search.search(comparator(self.dac, offset_ua, noise_ua, rng), votes)
        return offset_ua - self.dac.threshold_ua(code), code

    def worst_residual_ua(self):
        """Largest noiseless residual over the offsets that the signed code can reach."""
        high, low = self.dac.full_scale_ua()
        return max(abs(self.residual_ua(offset)[0]) for offset in np.arange(low + 0.25, high - 0.25, 0.01))

    def threshold_error_ua(self):
        """Threshold error that the receiver carries in use: the worst residual after trim plus the drift."""
        return self.worst_residual_ua() + self.drift_ua

    def sensitivity_uapp(self):
        """Smallest peak-to-peak photocurrent with Q = 7.4 of eye left on each side of the threshold.

        I_pp h / 2 = Q sigma + e, where sigma is the noise at the decision, e the threshold error
        and h the worst-case eye height over the swing that the poles leave.
        """
        margin = Q_BER * self.decision_noise_ua() + self.threshold_error_ua()
        return 2 * margin / self.eye_height()

    def code_probabilities(self, offsets_ua, votes=1, noise_ua=0.0):
        """Probability of every final code of the search at each offset, under Gaussian noise on each read.

        Each trial keeps its bit when more than half of its reads are high, so a trial at margin m
        is kept with the binomial tail of the single-read probability Phi(m / sigma).
        """
        search.check_votes(votes)
        offsets_ua = np.asarray(offsets_ua, dtype=float)
        paths = {0: np.ones(len(offsets_ua))}
        for bit in reversed(range(search.STEPS)):
            following = {}
            for offset_code, share in paths.items():
                trial = offset_code | (1 << bit)
                margin = offsets_ua - self.dac.threshold_ua(trial - 64, half=True)
                read = special.ndtr(margin / noise_ua) if noise_ua > 0 else (margin > 0).astype(float)
                kept = stats.binom.sf((votes - 1) // 2, votes, read)
                following[trial] = following.get(trial, 0) + share * kept
                following[offset_code] = following.get(offset_code, 0) + share * (1 - kept)
            paths = following
        codes = {}
        for offset_code, share in paths.items():
            code = max(search.CODE_MIN, offset_code - 64)
            codes[code] = codes.get(code, 0) + share
        return codes

    def trim_yield_pct(self, votes=None, noise_ua=None, step_ua=0.01):
        """Share of a Gaussian offset spread that trims to within 0.5 uA with thr_code +30 in range.

        The search reads the comparator votes times a trial (trim_ctrl's default count unless
        given), with the decision noise of the chain unless noise_ua is given.
        """
        votes = search.production_votes() if votes is None else votes
        noise_ua = self.decision_noise_ua() if noise_ua is None else noise_ua
        span = 6 * self.offset_sigma_ua
        offsets = np.arange(-span, span + step_ua, step_ua)
        weight = np.exp(-0.5 * (offsets / self.offset_sigma_ua) ** 2)
        passed = np.zeros(len(offsets))
        for code, share in self.code_probabilities(offsets, votes, noise_ua).items():
            good = (np.abs(offsets - self.dac.threshold_ua(code)) <= TRIM_LIMIT_UA) & (code + THRESHOLD_CODE <= search.CODE_MAX)
            passed += share * good
        return float(100 * np.sum(weight * passed) / np.sum(weight))

    def noisy_miss_share(self, offsets_ua, votes, noise_ua):
        """Expected share of searches under input noise whose residual exceeds 0.5 uA."""
        offsets_ua = np.asarray(offsets_ua, dtype=float)
        missed = np.zeros(len(offsets_ua))
        for code, share in self.code_probabilities(offsets_ua, votes, noise_ua).items():
            missed += share * (np.abs(offsets_ua - self.dac.threshold_ua(code)) > TRIM_LIMIT_UA)
        return float(np.mean(missed))

    def parameters(self):
        record = asdict(self)
        record["stages"] = list(record["stages"])
        record["dac"] = {key: list(value) if isinstance(value, tuple) else value for key, value in record["dac"].items()}
        record["tia"]["poles_hz"] = [_pole_record(pole) for pole in self.tia.poles_hz]
        for stage in record["stages"]:
            stage["poles_hz"] = [_pole_record(pole) for pole in stage["poles_hz"]]
        return record

    @classmethod
    def from_parameters(cls, record):
        def block(entry, name):
            if not isinstance(entry, dict) or not isinstance(entry.get("poles_hz"), list) or not entry["poles_hz"]:
                raise ModelError(f"block result {name} has no poles")
            return Block(_number(entry, "gain"), tuple(_pole(value, name) for value in entry["poles_hz"]))

        if not isinstance(record, dict):
            raise ModelError("model parameters must be a record")
        stages = record.get("stages")
        if not isinstance(stages, list) or len(stages) != 4:
            raise ModelError("block results must hold the four stages after the TIA")
        noise, dac = record.get("noise"), record.get("dac")
        if not isinstance(noise, dict) or not isinstance(dac, dict):
            raise ModelError("block results must hold the noise and the DAC")
        return cls(
            tia=block(record.get("tia"), "tia"),
            stages=tuple(block(stage, f"stage {index + 1}") for index, stage in enumerate(stages)),
            noise=Noise(*(_number(noise, key) for key in ("white", "flicker", "rising"))),
            dac=Dac(tuple(_numbers(dac, "positive_ua", 6)), tuple(_numbers(dac, "negative_ua", 6)), _number(dac, "half_ua")),
            offset_sigma_ua=_number(record, "offset_sigma_ua"),
            drift_ua=_magnitude(record, "drift_ua"),
        )


def _magnitude(record, key):
    value = _number(record, key)
    if value < 0:
        raise ModelError(f"block result {key!r} is a magnitude, not {value}")
    return value


def _pole_record(pole):
    pole = complex(pole)
    return [pole.real, pole.imag] if pole.imag else pole.real


def _pole(value, name):
    if isinstance(value, list) and len(value) == 2:
        pole = complex(_number({"p": value[0]}, "p"), _number({"p": value[1]}, "p"))
    else:
        pole = _number({"pole": value}, "pole")
    if abs(pole) <= 0:
        raise ModelError(f"block result {name} has a pole at zero")
    return pole


def comparator(dac, offset_ua, noise_ua=0.0, rng=None):
    """dout of a dark input: high while the offset and the noise exceed the trial threshold."""
    if noise_ua and rng is None:
        raise ModelError("a noisy comparator needs a seeded generator")

    def dout(code, half=True):
        noise = rng.normal(0.0, noise_ua) if noise_ua else 0.0
        return offset_ua + noise - dac.threshold_ua(code, half) > 0

    return dout


def q_of_ber(ber):
    """Q factor of a Gaussian decision at the given bit error rate."""
    return math.sqrt(2) * special.erfcinv(2 * ber)


def typical():
    """The model at the typical corner, from the committed record of a model bench run."""
    record = json.loads(TYPICAL.read_text())
    return Receiver.from_parameters(record["parameters"])


def write_typical(source, target=TYPICAL):
    """Copy the parameters of a model bench run at tt into the committed record, saying where they came from."""
    run = json.loads(Path(source).read_text())
    if run.get("corner") != "tt":
        raise ModelError(f"{source} is not a model bench run at tt")
    Receiver.from_parameters(run["parameters"])
    record = {"generated": f"by make typical from {source}; do not edit", "corner": "tt",
              "parameters": run["parameters"]}
    Path(target).write_text(json.dumps(record, indent=1) + "\n")


# PRODUCTION VOTE COUNT
# Counts of the form 2^k - 1 are tried, each the largest that trim_ctrl's k-bit tally of high reads holds

def locked_corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not corners:
        raise ModelError(f"{limits} names no corner")
    return corners


def read_corners(folder, corners=None):
    """The model at each corner from a sign-off run's model results (one folder a corner)."""
    corners = locked_corners() if corners is None else corners
    receivers = {}
    for corner in corners:
        path = Path(folder) / corner / "parameters.json"
        run = records.read_json(path, ModelError, f"no model results for {corner} ({path})")
        if not isinstance(run, dict) or run.get("corner") != corner:
            raise ModelError(f"{path} is not a model bench run at {corner}")
        receivers[corner] = Receiver.from_parameters(run.get("parameters"))
    return receivers


def vote_targets(receivers, target_pct=YIELD_TARGET_PCT, loss_pct=NOISE_LOSS_PCT):
    """Yield each corner's search must reach: target_pct, or within loss_pct of a noiseless search
    where the DAC's range alone leaves less than target_pct + loss_pct."""
    return {corner: min(target_pct, receiver.trim_yield_pct(votes=1, noise_ua=0.0) - loss_pct)
            for corner, receiver in receivers.items()}


def vote_count(receivers, target_pct=YIELD_TARGET_PCT, bits_max=VOTE_BITS_MAX, loss_pct=NOISE_LOSS_PCT):
    """Smallest count of the form 2^k - 1 that meets every corner's target of vote_targets.

    Returns the count and the yield at each corner.
    """
    if not receivers:
        raise ModelError("no corner to count votes for")
    targets = vote_targets(receivers, target_pct, loss_pct)
    for bits in range(1, bits_max + 1):
        votes = (1 << bits) - 1
        yields = {corner: receiver.trim_yield_pct(votes) for corner, receiver in receivers.items()}
        if all(yields[corner] >= targets[corner] for corner in receivers):
            return votes, yields
    raise ModelError(f"no count up to {(1 << bits_max) - 1} votes reaches its target at every corner")


def main(arguments):
    usage = "usage: python3 -m sylrx.model PARAMETERS.json | votes RESULTS/spec/model"
    if len(arguments) == 1 and arguments[0] != "votes":
        write_typical(arguments[0])
        return 0
    if len(arguments) != 2 or arguments[0] != "votes":
        print(usage, file=sys.stderr)
        return 2

    receivers = read_corners(arguments[1])
    votes, yields = vote_count(receivers)
    print(f"votes = {votes}")
    for corner, value in yields.items():
        print(f"trim_yield_pct_{corner} = {value:.4f}")
    for corner, receiver in receivers.items():
        print(f"noiseless_trim_yield_pct_{corner} = {receiver.trim_yield_pct(votes=1, noise_ua=0.0):.4f}")
    rtl_votes = search.production_votes()
    print(f"rtl_votes = {rtl_votes}")
    for corner, receiver in receivers.items():
        print(f"rtl_trim_yield_pct_{corner} = {receiver.trim_yield_pct(rtl_votes):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ModelError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
