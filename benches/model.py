import csv
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from sylrx import model
from sylrx.ngspice import Ngspice, SimulationError
from sylrx.trim import CODE_PINS, check_core, pin_levels, signoff_environment

ROOT = Path(__file__).resolve().parents[1]
MISMATCH_SAMPLES = 30
FIT_STOP_HZ = 3e9
NOISE_FIT_HZ = (1e4, 2e9)
TEST_CURRENT_UA = 10.0
NULL_UA = 0.001
NULL_STEPS = 6

# every run biases the macro the same way: 20 uA into ibias from a source with a 1 Mohm shunt
SUPPLY = ["vdd vdd 0 {vdd}", "iref vdd ibias dc 20u", "rref vdd ibias 1meg"]


class Bench:
    def __init__(self, environment, log):
        self.folder = Path(environment["dir"])
        self.header = environment["header"]
        self.netlist = environment["netlist"]
        self.vdd = float(environment["vdd"])
        check_core(self.netlist, [ROOT / "spice" / "sylrx.spice", ROOT / "spice" / "la.spice"])
        self.spice = Ngspice(log)
        self.loaded = False

    def load(self, name, lines, header=None):
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join([f"sylrx model: {name}", f".include {header or self.header}",
                                   f".include {self.netlist}", *lines, ".end", ""]))
        if self.loaded:
            self.spice.command("remcirc")
        self.spice.load(deck)
        self.loaded = True

    def complex(self, expression):
        self.spice.command(f"let model_re = real({expression})")
        self.spice.command(f"let model_im = imag({expression})")
        return np.array(self.spice.vector("model_re")) + 1j * np.array(self.spice.vector("model_im"))

    def select_plot(self, kind):
        """Make the newest plot of a kind current; ngspice numbers plots across circuits."""
        listing = self.spice.command("setplot")
        names = [line.split("\t")[0].split()[-1] for line in listing if line.rstrip().endswith(f"({kind})")]
        if not names:
            raise SimulationError(f"ngspice has no plot of {kind}")
        self.spice.command(f"setplot {names[0]}")

    def op(self, *names):
        self.spice.command("op")
        return [self.spice.value(name) for name in names]

    # CHAIN
    # The whole macro as in the ac bench: threshold code +30 against 15 uA of light.
    def chain(self):
        self.load("chain", [
            f".include {ROOT}/spice/sylrx.spice", f".include {ROOT}/benches/photodiode.inc", *SUPPLY,
            "xdut ina ibias dout sign m5 m4 m3 m2 m1 m0 half vdd 0 sylrx", "cdout dout 0 10f",
            "iph vdd pd dc 15u ac 1", *code_sources(30)])
        levels = self.op("v(xdut.outa)", "v(xdut.outr)", "v(xdut.xla.mid1p)", "v(xdut.xla.mid1n)",
                         "v(xdut.xla.mid2p)", "v(xdut.xla.mid2n)", "v(xdut.lap)", "v(xdut.lan)")
        inputs = [(levels[index] + levels[index + 1]) / 2 for index in range(0, 8, 2)]
        self.spice.command("ac dec 50 1e5 3e10")
        frequency = self.complex("frequency").real
        return frequency, self.complex("v(xdut.bufp) - v(xdut.bufn)"), inputs

    # TIA
    # The core with its photodiode, bias and la_input load, at the chain's operating point.
    def tia(self):
        self.load("tia", [
            f".include {ROOT}/benches/photodiode.inc", *SUPPLY,
            "xbias ibias nb pb pc vg3 nbg vdd 0 bias",
            "xcore ina inr outa outr ba br ba br sign m5 m4 m3 m2 m1 m0 half nb pb pc vg3 vdd 0 rx_core",
            "xload outa outr loadp loadn nbg vdd 0 la_input",
            "iph vdd pd dc 15u ac 1", *code_sources(30)])
        self.spice.command("ac dec 50 1e5 3e10")
        frequency = self.complex("frequency").real
        response = self.complex("v(outa) - v(outr)")
        self.spice.command(f"noise v(outa,outr) iph dec 20 {NOISE_FIT_HZ[0]} {NOISE_FIT_HZ[1]}")
        self.select_plot("Noise Spectral Density Curves")
        noise_frequency = self.complex("frequency").real
        density = np.array(self.spice.vector("inoise_spectrum")) ** 2
        dac = self.dac()
        return frequency, response, noise_frequency, density, dac

    def dac(self):
        """Each bit's threshold current: the light that brings the TIA output back to its dark level.

        Nulling the output keeps the TIA at one operating point, so its own curvature does not enter
        the bits. A secant step from the linear estimate converges in two or three points.
        """
        def output(code=0, half=False, light_ua=0.0):
            self.set_code(code, half)
            self.spice.command(f"alter iph dc = {light_ua * 1e-6}")
            outa, outr = self.op("v(outa)", "v(outr)")
            return outa - outr

        dark = output()
        transimpedance = (output(light_ua=TEST_CURRENT_UA) - dark) / TEST_CURRENT_UA
        if transimpedance <= 0:
            raise SimulationError(f"the TIA's DC transimpedance reads {transimpedance} V/uA")

        def null_ua(code, half=False):
            light, error = 0.0, output(code, half) - dark
            slope = transimpedance
            for _ in range(NULL_STEPS):
                if abs(error) < transimpedance * NULL_UA:
                    return light
                following = light - error / slope
                following_error = output(code, half, following) - dark
                slope = (following_error - error) / (following - light)
                light, error = following, following_error
            raise SimulationError(f"the TIA output did not return to its dark level at code {code}")

        positive = [null_ua(1 << bit) for bit in range(6)]
        negative = [-null_ua(-(1 << bit)) for bit in range(6)]
        half = -null_ua(0, half=True)
        return {"positive_ua": positive, "negative_ua": negative, "half_ua": half,
                "transimpedance_ohm": transimpedance * 1e6}

    def set_code(self, code, half):
        for name, level in zip(CODE_PINS, pin_levels(code, half)):
            self.spice.command(f"alter v{name} dc = {level * self.vdd}")

    # STAGES
    # Each stage from a source at the chain's input level, loaded by the stage after it.
    def stages(self, levels):
        cells = [("la_input", "la_stage"), ("la_stage", "la_stage"), ("la_stage", "cml_buf"), ("cml_buf", "cml2cmos")]
        lines = [*SUPPLY, "xbias ibias nb pb pc vg3 nbg vdd 0 bias"]
        for index, ((cell, load), level) in enumerate(zip(cells, levels), start=1):
            lines += [f"v{index}p in{index}p 0 dc {level} ac 0.5", f"v{index}n in{index}n 0 dc {level} ac 0.5 180",
                      f"x{index} in{index}p in{index}n out{index}p out{index}n nbg vdd 0 {cell}"]
            if load == "cml2cmos":
                lines += [f"xl{index} out{index}p out{index}n dout{index} nbg vdd 0 cml2cmos", f"cl{index} dout{index} 0 10f"]
            else:
                lines += [f"xl{index} out{index}p out{index}n load{index}p load{index}n nbg vdd 0 {load}"]
        self.load("stages", lines)
        self.spice.command("ac dec 50 1e5 3e10")
        frequency = self.complex("frequency").real
        return frequency, [self.complex(f"v(out{index}p) - v(out{index}n)") for index in range(1, 5)]

    # OFFSET SPREAD
    # One copy of each block a sample, reloaded with the kit's mismatch on and a seed of its own.
    # The TIA reads its dark offset directly. Each stage has both inputs at the same level, and its
    # output offset is referred to the photocurrent through the gains ahead of it.
    def offsets(self, levels, gains, transimpedance):
        header = Path(self.header).read_text()
        seed = re.search(r"^\.option seed=(\d+)", header, re.MULTILINE)
        if ".param MC_MM_SWITCH=0" not in header or not seed:
            raise SimulationError("the header has no mismatch switch or seed to set")
        seed = int(seed.group(1))
        cells = ["la_input", "la_stage", "la_stage", "cml_buf"]
        lines = [*SUPPLY, "xbias ibias nb pb pc vg3 nbg vdd 0 bias",
                 "xcore ina inr outa outr ba br ba br 0 0 0 0 0 0 0 0 nb pb pc vg3 vdd 0 rx_core",
                 "xload outa outr loadp loadn nbg vdd 0 la_input"]
        for index, (cell, level) in enumerate(zip(cells, levels)):
            lines += [f"vs{index} s{index} 0 {level}", f"xs{index} s{index} s{index} p{index} n{index} nbg vdd 0 {cell}"]
        samples = []
        for sample in range(MISMATCH_SAMPLES):
            mismatch = self.folder / "header_mismatch.spice"
            mismatch.write_text("\n".join(
                ".param MC_MM_SWITCH=1" if line.startswith(".param MC_MM_SWITCH") else
                f".option seed={seed * 1000 + sample}" if line.startswith(".option seed=") else line
                for line in header.splitlines()) + "\n")
            self.load("offsets", lines, header=mismatch)
            self.spice.command("op")
            tia = (self.spice.value("v(outa)") - self.spice.value("v(outr)")) / transimpedance
            stages = []
            ahead = transimpedance
            for index, gain in enumerate(gains):
                output = self.spice.value(f"v(p{index})") - self.spice.value(f"v(n{index})")
                stages.append(output / gain / ahead)
                ahead *= gain
            samples.append([tia * 1e6, *[value * 1e6 for value in stages]])
        return np.array(samples)


def code_sources(code):
    return [f"v{name} {name} 0 {{{level} * vdd}}" for name, level in zip(CODE_PINS, pin_levels(code, False))]


def main():
    environment = signoff_environment("SIGNOFF_CORNER")
    folder = Path(environment["dir"])
    with open(folder / "model.log", "w") as log:
        bench = Bench(environment, log)
        frequency, chain, levels = bench.chain()
        tia_frequency, tia, noise_frequency, density, dac = bench.tia()
        stage_frequency, stages = bench.stages(levels)

        tia_block = model.fit_poles(tia_frequency, tia, real_poles=1, pairs=1, stop_hz=FIT_STOP_HZ)
        stage_blocks = [model.fit_poles(stage_frequency, response, real_poles=1, pairs=0, stop_hz=FIT_STOP_HZ)
                        for response in stages]
        offsets = bench.offsets(levels, [block.gain for block in stage_blocks], dac["transimpedance_ohm"])

    totals = offsets.sum(axis=1)
    record = {
        "tia": tia_block, "stages": tuple(stage_blocks),
        "noise": model.fit_noise(noise_frequency, density),
        "dac": model.Dac(tuple(dac["positive_ua"]), tuple(dac["negative_ua"]), dac["half_ua"]),
        "offset_sigma_ua": float(np.std(totals, ddof=1)),
    }
    receiver = model.Receiver(**record)
    chain_bw = model.bandwidth_hz(frequency, chain)
    model_bw = receiver.bandwidth_hz()
    full_positive, full_negative = receiver.dac.full_scale_ua()

    # RECORDS
    (folder / "parameters.json").write_text(json.dumps({
        "corner": environment.get("corner", ""), "parameters": receiver.parameters()}, indent=1))
    with open(folder / "dac_transfer.csv", "w", newline="") as handle:
        csv.writer(handle).writerows([("code", "threshold_ua"), *receiver.dac.transfer()])
    with open(folder / "offsets.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["tia_ua", "la_input_ua", "la_stage_2_ua", "la_stage_3_ua", "cml_buf_ua", "total_ua"])
        writer.writerows(np.column_stack([offsets, totals]).round(4).tolist())
    with open(folder / "response.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "chain_dbohm", "model_dbohm"])
        for point, value, predicted in zip(frequency, chain, receiver.response(frequency)):
            writer.writerow([f"{point:.6g}", f"{20 * np.log10(abs(value)):.4f}", f"{20 * np.log10(abs(predicted)):.4f}"])

    with open(folder / "noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "tia_pa_rthz", "model_pa_rthz"])
        for point, value, fitted in zip(noise_frequency, density, receiver.noise.density(noise_frequency)):
            writer.writerow([f"{point:.6g}", f"{np.sqrt(value) * 1e12:.4f}", f"{np.sqrt(fitted) * 1e12:.4f}"])

    spread = np.std(offsets, axis=0, ddof=1)
    bit_positive, bit_negative = receiver.dac.bit_errors_ua()
    figures = {
        "bw_mhz": model_bw / 1e6,
        "chain_bw_mhz": chain_bw / 1e6,
        "bw_error_pct": 100 * abs(model_bw - chain_bw) / chain_bw,
        "zt_dbohm": 20 * np.log10(receiver.transimpedance_ohm()),
        "input_pole_mhz": receiver.input_pole_hz() / 1e6,
        "noise_ua": receiver.noise_rms_ua(),
        "decision_noise_ua": receiver.decision_noise_ua(),
        "eye_height": receiver.eye_height(),
        "offset_sigma_ua": record["offset_sigma_ua"],
        "offset_sigma_tia_ua": spread[0],
        "offset_sigma_la_input_ua": spread[1],
        "offset_sigma_later_ua": float(np.sqrt(np.sum(spread[2:] ** 2))),
        "dac_step_error_ua": receiver.dac.step_error_ua(),
        "dac_linearity_error_ua": receiver.dac.linearity_error_ua(),
        "dac_full_scale_positive_ua": full_positive,
        "dac_full_scale_negative_ua": full_negative,
        "dac_worst_bit_error_ua": max(abs(error) for error in bit_positive + bit_negative),
        "worst_residual_ua": receiver.worst_residual_ua(),
        "sensitivity_uapp": receiver.sensitivity_uapp(),
        "trim_yield_pct": receiver.trim_yield_pct(),
        "trim_yield_noiseless_pct": receiver.trim_yield_pct(votes=1, noise_ua=0.0),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
