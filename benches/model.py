import csv
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from sylrx import model, records, search, trim
from sylrx.ngspice import Ngspice, SimulationError
from sylrx.trim import CODE_PINS, check_netlist, pin_levels, signoff_environment

ROOT = Path(__file__).resolve().parents[1]
MISMATCH_SAMPLES = 30
FIT_STOP_HZ = 3e9
NOISE_FIT_HZ = (1e4, 2e9)
TEST_CURRENT_UA = 10.0
NULL_UA = 0.001
NULL_STEPS = 6

# FIT RULES
# Each block takes the fewest poles that follow its response within a share of its gain below
# FIT_STOP_HZ. A stage has one pole, and la_input's RC filter adds a second. The TIA starts from
# its input pole and the local loop's pair. Its photodiode network and loop leave zeros that no
# all-pole fit follows closely, and a fourth pole trades the band edge for 3 GHz, so it gets 10 %.
TIA_POLES = (3, 4)
TIA_TOLERANCE = 0.10
STAGE_POLES = (1, 2, 3)
STAGE_TOLERANCE = 0.03

# DRIFT SAMPLES
# Ten mismatch samples of the whole macro keep the bench within its CPU plan (trim_drift runs 15)
DRIFT_SAMPLES = 10
DRIFT_SEED_OFFSET = 500          # past the block samples' seeds
TRIM_TEMPERATURE = 27
DRIFT_TEMPERATURES = (-40, 125)

# every run biases the macro the same way: 20 uA into ibias from a PMOS mirror on vdd
SUPPLY = ["vdd vdd 0 {vdd}", f".include {ROOT}/benches/reference.inc", "iref ref_in 0 dc 20u",
          "xref ibias ref_in vdd reference"]

# the stages after the TIA, in the macro's order
CHAIN = ["la_input", "la_stage", "la_stage", "cml_buf", "cml2cmos"]


class Bench:
    def __init__(self, environment, log):
        self.folder = Path(environment["dir"])
        self.header = environment["header"]
        self.netlist = environment["netlist"]
        self.vdd = float(environment["vdd"])
        check_netlist(self.netlist)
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
            f".include {ROOT}/spice/rx_channel.spice", f".include {ROOT}/benches/photodiode.inc", *SUPPLY,
            "xdut ina ibias dout sign m5 m4 m3 m2 m1 m0 half vdd 0 rx_channel", "cdout dout 0 10f",
            "iph vdd pd dc 15u ac 1", *code_sources(30)])
        levels = self.op("v(xdut.outa)", "v(xdut.outr)", "v(xdut.xla.mid1p)", "v(xdut.xla.mid1n)",
                         "v(xdut.xla.mid2p)", "v(xdut.xla.mid2n)", "v(xdut.lap)", "v(xdut.lan)")
        inputs = [(levels[index] + levels[index + 1]) / 2 for index in range(0, 8, 2)]
        self.spice.command("ac dec 50 1e5 3e10")
        frequency = self.complex("frequency").real
        return frequency, self.complex("v(xdut.bufp) - v(xdut.bufn)"), inputs

    # TIA
    # The core with its photodiode and bias at the chain's operating point, loaded by every stage
    # after it.
    def tia(self):
        self.load("tia", [
            f".include {ROOT}/benches/photodiode.inc", *SUPPLY,
            "xbias ibias nb pb pc vg3 nbg vdd 0 bias",
            "xcore ina inr outa outr ba br ba br sign m5 m4 m3 m2 m1 m0 half nb pb pc vg3 vdd 0 rx_core",
            *load_chain("outa", "outr", 0, "t"),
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
    # Each stage from a source at the chain's input level, loaded by every stage after it.
    def stages(self, levels):
        lines = [*SUPPLY, "xbias ibias nb pb pc vg3 nbg vdd 0 bias"]
        for index, (cell, level) in enumerate(zip(CHAIN[:4], levels), start=1):
            lines += [f"v{index}p in{index}p 0 dc {level} ac 0.5", f"v{index}n in{index}n 0 dc {level} ac 0.5 180",
                      f"x{index} in{index}p in{index}n out{index}p out{index}n nbg vdd 0 {cell}",
                      *load_chain(f"out{index}p", f"out{index}n", index, f"s{index}")]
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
        seed = header_seed(header)
        cells = ["la_input", "la_stage", "la_stage", "cml_buf"]
        lines = [*SUPPLY, "xbias ibias nb pb pc vg3 nbg vdd 0 bias",
                 "xcore ina inr outa outr ba br ba br 0 0 0 0 0 0 0 0 nb pb pc vg3 vdd 0 rx_core",
                 "xload outa outr loadp loadn nbg vdd 0 la_input"]
        for index, (cell, level) in enumerate(zip(cells, levels)):
            lines += [f"vs{index} s{index} 0 {level}", f"xs{index} s{index} s{index} p{index} n{index} nbg vdd 0 {cell}"]
        samples = []
        for sample in range(MISMATCH_SAMPLES):
            mismatch = self.folder / "header_mismatch.spice"
            mismatch.write_text(mismatch_header(header, seed * 1000 + sample))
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


def load_chain(positive, negative, first, prefix):
    """The stages of the macro from CHAIN[first] on, driven from a node pair, as a block's load.

    A stage's input admittance follows its own load through the Miller capacitance, and that one
    the load after it, so the whole remaining chain is the load that the block sees in the macro.
    """
    lines = []
    for index, cell in enumerate(CHAIN[first:-1]):
        following = (f"{prefix}{index}p", f"{prefix}{index}n")
        lines.append(f"x{prefix}{index} {positive} {negative} {following[0]} {following[1]} nbg vdd 0 {cell}")
        positive, negative = following
    return lines + [f"x{prefix}dout {positive} {negative} {prefix}dout nbg vdd 0 cml2cmos", f"c{prefix}dout {prefix}dout 0 10f"]


def header_seed(header):
    seed = re.search(r"^\.option seed=(\d+)", header, re.MULTILINE)
    if ".param MC_MM_SWITCH=0" not in header or not seed:
        raise SimulationError("the header has no mismatch switch or seed to set")
    return int(seed.group(1))


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch on and a seed of its own."""
    return "\n".join(".param MC_MM_SWITCH=1" if line.startswith(".param MC_MM_SWITCH") else
                     f".option seed={seed}" if line.startswith(".option seed=") else line
                     for line in header.splitlines()) + "\n"


# DRIFT
# Each sample of the whole macro is trimmed at 27 C by the search on operating points, then read
# with its code held at both ends of the temperature range. libngspice holds one circuit per
# process, so every sample runs in a process of its own.
def drift_sample(environment, sample):
    header = Path(environment["header"]).read_text()
    seed = header_seed(header) * 1000 + DRIFT_SEED_OFFSET + sample
    folder = Path(environment["dir"]) / f"drift{sample}"
    folder.mkdir(exist_ok=True)
    mismatch = folder / "header_mismatch.spice"
    mismatch.write_text(mismatch_header(header, seed))
    with open(folder / "drift.log", "w") as log:
        receiver = trim.Receiver(folder, mismatch, environment["netlist"], environment["vdd"], log)
        # the code was trimmed, so the offset is searched near zero first
        code, held = receiver.trimmed_offsets(DRIFT_TEMPERATURES, TRIM_TEMPERATURE,
                                              trim.NEAR_TRIMMED_UA, trim.COARSE_RESOLUTION_UA)
        offsets = {str(celsius): value for celsius, value in held.items()}
    (folder / "drift.json").write_text(json.dumps({"sample": sample, "seed": seed, "code": code, "offsets_ua": offsets}))


def read_drift(path, sample):
    """A drift sample's record: its code and its offset at each temperature."""
    record = records.read_json(path, SimulationError, f"drift sample {sample} wrote no record {path}")
    offsets = record.get("offsets_ua") if isinstance(record, dict) else None
    code = record.get("code") if isinstance(record, dict) else None
    if record.get("sample") != sample or not isinstance(offsets, dict) or isinstance(code, bool) or \
            not isinstance(code, int) or not search.CODE_MIN <= code <= search.CODE_MAX:
        raise SimulationError(f"drift record {path} is not sample {sample} with its code and offsets")
    if sorted(offsets) != sorted(str(celsius) for celsius in DRIFT_TEMPERATURES):
        raise SimulationError(f"drift record {path} holds {sorted(offsets)}, not {list(DRIFT_TEMPERATURES)} C")
    for value in offsets.values():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SimulationError(f"drift record {path} has an offset that is not a number: {value!r}")
    return record


def worst_drift_ua(records):
    """Largest offset magnitude over every sample and temperature."""
    if not records:
        raise SimulationError("no drift sample to judge")
    return max(abs(value) for record in records for value in record["offsets_ua"].values())


def drift(environment):
    records = []
    for sample in range(DRIFT_SAMPLES):
        record = Path(environment["dir"]) / f"drift{sample}" / "drift.json"
        record.unlink(missing_ok=True)
        run = subprocess.run([sys.executable, __file__, "drift", str(sample)], cwd=ROOT, capture_output=True,
                             text=True, timeout=1800)
        if run.returncode != 0:
            raise SimulationError(f"drift sample {sample} failed: {run.stderr.strip()[-600:]}")
        records.append(read_drift(record, sample))
    return records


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

        tia_block = model.fit_fewest_poles(tia_frequency, tia, FIT_STOP_HZ, TIA_POLES, TIA_TOLERANCE)
        stage_blocks = [model.fit_fewest_poles(stage_frequency, response, FIT_STOP_HZ, STAGE_POLES, STAGE_TOLERANCE)
                        for response in stages]
        offsets = bench.offsets(levels, [block.gain for block in stage_blocks], dac["transimpedance_ohm"])
    drift_records = drift(environment)

    totals = offsets.sum(axis=1)
    record = {
        "tia": tia_block, "stages": tuple(stage_blocks),
        "noise": model.fit_noise(noise_frequency, density),
        "dac": model.Dac(tuple(dac["positive_ua"]), tuple(dac["negative_ua"]), dac["half_ua"]),
        "offset_sigma_ua": float(np.std(totals, ddof=1)),
        "drift_ua": worst_drift_ua(drift_records),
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
    with open(folder / "drift.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "seed", "code", *[f"offset_{celsius}c_ua" for celsius in DRIFT_TEMPERATURES]])
        for entry in drift_records:
            writer.writerow([entry["sample"], entry["seed"], entry["code"],
                             *[f"{entry['offsets_ua'][str(celsius)]:.4f}" for celsius in DRIFT_TEMPERATURES]])
    with open(folder / "blocks.csv", "w", newline="") as handle:
        if not np.array_equal(tia_frequency, stage_frequency):
            raise SimulationError("the TIA and stage runs have different frequency points")
        names = ["tia", "la_input", "la_stage_2", "la_stage_3", "cml_buf"]
        columns = []
        for block, response in zip((tia_block, *stage_blocks), (tia, *stages)):
            fitted = block.response(tia_frequency)
            columns += [20 * np.log10(np.abs(response)), np.degrees(np.angle(response)),
                        20 * np.log10(np.abs(fitted)), np.degrees(np.angle(fitted))]
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", *[f"{name}_{part}" for name in names for part in ("db", "deg", "model_db", "model_deg")]])
        for index, point in enumerate(tia_frequency):
            writer.writerow([f"{point:.6g}", *[f"{column[index]:.4f}" for column in columns]])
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
    votes = search.production_votes()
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
        "residual_ua": receiver.worst_residual_ua(),
        "drift_ua": receiver.drift_ua,
        "drift_samples": len(drift_records),
        "threshold_error_ua": receiver.threshold_error_ua(),
        "sensitivity_uapp": receiver.sensitivity_uapp(),
        "trim_votes": votes,
        "trim_yield_pct": receiver.trim_yield_pct(votes),
        "trim_yield_noiseless_pct": receiver.trim_yield_pct(votes=1, noise_ua=0.0),
        "tia_poles": len(receiver.tia.all_poles()),
        "la_input_poles": len(receiver.stages[0].all_poles()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["drift"]:
            drift_sample(signoff_environment(), int(sys.argv[2]))
        else:
            main()
    except (SimulationError, model.ModelError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
