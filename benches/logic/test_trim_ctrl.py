import json
import math
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge, Timer, ValueChange

from sylrx import model, search

CLOCK_NS = 20
DOUT_DELAY_NS = 3          # dout moves this long after the DAC pins, between clock edges
THRESHOLD_CODE = 30
FUSE_CODES = (0, THRESHOLD_CODE, -THRESHOLD_CODE)
SWEEP_STEP_UA = 0.125
SWEEP_LIMIT_UA = 33.0
MISS_TOLERANCE_SIGMAS = 3
BUDGET_NOISE_UA = 0.65     # the input noise budget, larger than one LSB

# NOISY RUNS
# name: (VOTES, searches, noise in uA or None for the model's own)
NOISY_RUNS = {
    "noisy_production": (search.production_votes(), 6, None),
    "noisy_single_read": (1, 400, None),
    "noisy_budget_single_read": (1, 400, BUDGET_NOISE_UA),
    "noisy_budget_three_votes": (3, 400, BUDGET_NOISE_UA),
}
OFFSET_SEED = 11
RTL_NOISE_SEED = 12


def receiver():
    return model.typical()


def noisy_offsets(rx, count):
    rng = np.random.default_rng(OFFSET_SEED)
    return [float(value) for value in np.clip(rng.normal(0.0, rx.offset_sigma_ua, count), -31.0, 31.0)]


def miss_tolerance(model_share, count):
    """Three standard deviations of a binomial share of count searches about the model's exact share,
    plus half a search, so that a share the model puts near zero is not judged to the last search."""
    return MISS_TOLERANCE_SIGMAS * math.sqrt(model_share * (1 - model_share) / count) + 0.5 / count


# CHECK RECORD
class Record:
    def __init__(self, name):
        self.name = name
        self.checks = 0
        self.failed = []
        self.searches = 0
        self.figures = {}

    def check(self, condition, message):
        self.checks += 1
        if not condition:
            self.failed.append(message)

    def equal(self, seen, expected, message):
        self.check(seen == expected, f"{message}: {seen!r}, expected {expected!r}")

    def close(self):
        record = {"test": self.name, "checks": self.checks, "failed_checks": len(self.failed),
                  "searches": self.searches, **self.figures}
        folder = Path(os.environ["LOGIC_RESULTS"])
        (folder / f"{self.name}.json").write_text(json.dumps(record, indent=1) + "\n")
        assert not self.failed, f"{len(self.failed)} of {self.checks} checks failed, first: " + "; ".join(self.failed[:5])


# PINS
def resolved(signal):
    return signal.value.is_resolvable


def dac_pins(dut):
    """(sign, magnitude, half), or None while any pin is unknown."""
    if not all(resolved(pin) for pin in (dut.dac_sign, dut.dac_mag, dut.dac_half)):
        return None
    return int(dut.dac_sign.value), int(dut.dac_mag.value), int(dut.dac_half.value)


def signed_code(sign, magnitude):
    return -magnitude if sign else magnitude


def code_out(dut):
    return dut.code_out.value.to_signed() if resolved(dut.code_out) else None


def done(dut):
    return int(dut.trim_done.value) if resolved(dut.trim_done) else None


# BENCH
class Bench:
    def __init__(self, dut, rx, noise_ua=0.0, seed=None):
        self.dut = dut
        self.rx = rx
        self.noise_ua = noise_ua
        self.rng = np.random.default_rng(seed) if noise_ua else None
        self.votes = int(dut.VOTES.value)
        self.step_clocks = search.clocks_per_step(self.votes)
        self.dout = model.comparator(rx.dac, 0.0)

    def set_offset(self, offset_ua):
        self.dout = model.comparator(self.rx.dac, offset_ua, self.noise_ua, self.rng)

    async def start(self, thr_code=THRESHOLD_CODE):
        dut = self.dut
        dut.rst_n.value = 0
        dut.trim_start.value = 0
        dut.dout.value = 0
        dut.thr_code.value = thr_code
        Clock(dut.clk, CLOCK_NS, unit="ns").start()
        cocotb.start_soon(self.drive_dout())
        await Timer(3 * CLOCK_NS + 7, unit="ns")
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        await ClockCycles(dut.clk, 2)

    async def drive_dout(self):
        # Noise is drawn afresh on every clock, so a noisy run also wakes on the clock
        dut = self.dut
        pins = (dut.dac_sign, dut.dac_mag, dut.dac_half)
        while True:
            if self.noise_ua:
                await First(RisingEdge(dut.clk), *(ValueChange(pin) for pin in pins))
            else:
                await First(*(ValueChange(pin) for pin in pins))
            await Timer(DOUT_DELAY_NS, unit="ns")
            state = dac_pins(dut)
            if state is not None:
                sign, magnitude, half = state
                dut.dout.value = int(bool(self.dout(signed_code(sign, magnitude), bool(half))))

    async def pulse_start(self):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.trim_start.value = 1
        await FallingEdge(dut.clk)
        dut.trim_start.value = 0

    async def search(self, record, offset_ua):
        """One search. Returns the trial codes, each with the clocks it was held, and the final code."""
        dut = self.dut
        self.set_offset(offset_ua)
        record.searches += 1
        await self.pulse_start()

        # TRIALS ON THE PINS
        trials = []
        limit = search.STEPS * self.step_clocks + 4
        for _ in range(limit):
            state = dac_pins(dut)
            if state is None:
                record.check(False, f"offset {offset_ua}: DAC pins unknown during the search")
                return trials, None
            sign, magnitude, half = state
            if not half:
                break
            record.check(not (sign and magnitude == 0), f"offset {offset_ua}: negative zero on the DAC pins")
            code = signed_code(sign, magnitude)
            if trials and trials[-1][0] == code:
                trials[-1][1] += 1
            else:
                trials.append([code, 1])
            await FallingEdge(dut.clk)
        else:
            record.check(False, f"offset {offset_ua}: search still running after {limit} clocks")
            return trials, None

        record.equal(done(dut), 1, f"offset {offset_ua}: trim_done after the search")

        # FINAL CODE
        thr_code = dut.thr_code.value.to_signed()
        dut.thr_code.value = 0
        await Timer(1, unit="ns")
        final = code_out(dut)
        dut.thr_code.value = thr_code
        await Timer(1, unit="ns")
        return [tuple(trial) for trial in trials], final

    async def check_search(self, record, offset_ua):
        """Search, then check it trial for trial against the Python search."""
        rtl_trials, final = await self.search(record, offset_ua)
        dout = model.comparator(self.rx.dac, offset_ua)
        expected, _ = search.trials(dout, self.votes)
        expected_code = search.search(dout, self.votes)
        where = f"offset {offset_ua:+.3f} uA"

        record.equal([code for code, _ in rtl_trials], [code for code, _ in expected], f"{where}: trial codes")
        record.equal([clocks for _, clocks in rtl_trials], [self.step_clocks] * len(rtl_trials),
                     f"{where}: clocks a trial")

        # The pins show each kept or dropped bit in the next trial; the last one shows in the code
        for step in range(min(len(rtl_trials), len(expected)) - 1):
            kept = bool((rtl_trials[step + 1][0] + 64) >> (6 - step) & 1)
            record.equal(kept, expected[step][1], f"{where}: decision {step + 1}")
        record.equal(final, expected_code, f"{where}: final code")

        await self.check_fused(record, expected_code, FUSE_CODES, where)
        return final, expected_code

    async def check_fused(self, record, code, thr_codes, where):
        dut = self.dut
        saved = dut.thr_code.value.to_signed()
        for thr_code in thr_codes:
            dut.thr_code.value = thr_code
            await Timer(1, unit="ns")
            fused = search.fused_code(code, thr_code)
            record.equal(code_out(dut), fused, f"{where}: code_out at thr_code {thr_code}")
            record.equal(dac_pins(dut), (*search.sign_magnitude(fused), 0), f"{where}: DAC pins at thr_code {thr_code}")
            record.equal(done(dut), 1, f"{where}: trim_done at thr_code {thr_code}")
        dut.thr_code.value = saved
        await Timer(1, unit="ns")

    def check_idle(self, record, thr_code, where):
        fused = search.fused_code(0, thr_code)
        record.equal(code_out(self.dut), fused, f"{where}: code_out")
        record.equal(done(self.dut), 0, f"{where}: trim_done")
        record.equal(dac_pins(self.dut), (*search.sign_magnitude(fused), 0), f"{where}: DAC pins")


def sweep_offsets():
    count = round(SWEEP_LIMIT_UA / SWEEP_STEP_UA)
    return [step * SWEEP_STEP_UA for step in range(-count, count + 1)]


# NOISELESS SEARCH
@cocotb.test()
async def noiseless_sweep(dut):
    record = Record("noiseless_sweep")
    bench = Bench(dut, receiver())
    await bench.start()
    codes = set()
    for offset_ua in sweep_offsets():
        _, expected = await bench.check_search(record, offset_ua)
        codes.add(expected)
    record.check({search.CODE_MIN, search.CODE_MAX} <= codes, "the sweep misses a clamp")
    record.check(bench.rx.dac.threshold_ua(search.CODE_MIN, True) > -SWEEP_LIMIT_UA,
                 "the sweep stops above the lowest trial threshold")
    record.figures["codes"] = len(codes)
    record.close()


@cocotb.test()
async def production_noiseless(dut):
    record = Record("production_noiseless")
    bench = Bench(dut, receiver())
    await bench.start()
    for offset_ua in (-32.0, 0.4, 32.0):
        await bench.check_search(record, offset_ua)
    record.close()


# THRESHOLD ADDER
@cocotb.test()
async def threshold_saturation(dut):
    record = Record("threshold_saturation")
    bench = Bench(dut, receiver())
    await bench.start()
    every_thr_code = range(-64, 64)
    for offset_ua in (31.9, 30.1, 0.1, -30.1, -31.4, -32.5):
        _, expected = await bench.check_search(record, offset_ua)
        await bench.check_fused(record, expected, every_thr_code, f"code {expected}")
    record.close()


# RESET
@cocotb.test()
async def reset_mid_search(dut):
    record = Record("reset_mid_search")
    bench = Bench(dut, receiver())
    await bench.start()
    bench.check_idle(record, THRESHOLD_CODE, "after the first reset")

    await bench.check_search(record, 5.0)
    record.equal(code_out(dut), search.fused_code(10, THRESHOLD_CODE), "code_out after the first search")

    # Reset lands between clock edges, three steps into the next search
    bench.set_offset(-12.3)
    await bench.pulse_start()
    await ClockCycles(dut.clk, 3 * bench.step_clocks + 1)
    await Timer(7, unit="ns")
    record.equal(int(dut.dac_half.value), 1, "half unit on before the reset")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    bench.check_idle(record, THRESHOLD_CODE, "in reset")

    for thr_code in (-64, -63, 63, THRESHOLD_CODE):
        dut.thr_code.value = thr_code
        await Timer(2, unit="ns")
        bench.check_idle(record, thr_code, f"in reset, thr_code {thr_code}")

    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(3 * bench.step_clocks):
        await FallingEdge(dut.clk)
        bench.check_idle(record, THRESHOLD_CODE, "after release")

    await bench.check_search(record, -12.3)
    record.close()


@cocotb.test()
async def start_held_through_reset(dut):
    record = Record("start_held_through_reset")
    bench = Bench(dut, receiver())
    await bench.start()
    await bench.check_search(record, 7.1)

    # trim_start rises while in reset and stays high after release
    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    dut.trim_start.value = 1
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(2 * search.STEPS * bench.step_clocks):
        await FallingEdge(dut.clk)
        bench.check_idle(record, THRESHOLD_CODE, "trim_start held through reset")

    # A fresh rising edge starts the search
    dut.trim_start.value = 0
    await ClockCycles(dut.clk, 2)
    await bench.check_search(record, -4.6)
    record.close()


# NOISE
async def noisy_run(dut, name):
    votes, count, noise_ua = NOISY_RUNS[name]
    record = Record(name)
    rx = receiver()
    noise_ua = rx.decision_noise_ua() if noise_ua is None else noise_ua
    bench = Bench(dut, rx, noise_ua, RTL_NOISE_SEED)
    record.equal(bench.votes, votes, "VOTES of the build")
    await bench.start()

    offsets = noisy_offsets(rx, count)
    misses = 0
    for offset_ua in offsets:
        _, final = await bench.search(record, offset_ua)
        if final is None:
            continue
        residual = offset_ua - rx.dac.threshold_ua(final)
        misses += abs(residual) > model.TRIM_LIMIT_UA
    model_share = rx.noisy_miss_share(offsets, votes, noise_ua)
    model_misses = round(model_share * count)
    tolerance = miss_tolerance(model_share, count)
    share = misses / count
    record.check(abs(share - model_share) <= tolerance,
                 f"miss share {share:.4f} against the model's {model_share:.4f}, tolerance {tolerance:.4f}")
    record.figures.update(votes=votes, noise_ua=noise_ua, count=count, misses=misses,
                          model_misses=model_misses, share=share, model_share=model_share, tolerance=tolerance)
    record.close()


@cocotb.test()
async def noisy_production(dut):
    await noisy_run(dut, "noisy_production")


@cocotb.test()
async def noisy_single_read(dut):
    await noisy_run(dut, "noisy_single_read")


@cocotb.test()
async def noisy_budget_single_read(dut):
    await noisy_run(dut, "noisy_budget_single_read")


@cocotb.test()
async def noisy_budget_three_votes(dut):
    await noisy_run(dut, "noisy_budget_three_votes")
