import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from sylrx import measure, search, stimulus, trim
from sylrx.ngspice import SimulationError, run_batch

TRIM_TEMPERATURE = 27
THRESHOLD_CODE = 12
PEAK_UA = 12.0
DATA_START_NS = 20.0
TAIL_NS = 30.0
BRACKET_UA = (0.0, 12.0)
RESOLUTION_UA = 0.01
DECK = "sensitivity_eye.sp"
TRACE = "sensitivity_dout.txt"


# TRIM AT 27 C
def trimmed(environment, log):
    """The search's code at 27 C, and the DC threshold that sat(code + 12) gives at the corner's temperature."""
    receiver = trim.Receiver(environment["dir"], environment["header"], environment["netlist"], environment["vdd"],
                             log)
    receiver.set_temperature(TRIM_TEMPERATURE)
    code = receiver.trim()
    held = search.fused_code(code, THRESHOLD_CODE)
    receiver.set_temperature(float(environment["temp"]))
    return code, held, receiver.threshold_ua(held, near_ua=BRACKET_UA, resolution_ua=RESOLUTION_UA)


# TRANSIENT
def stop_ns():
    return DATA_START_NS + measure.PRBS7_PERIOD * stimulus.BIT_NS + TAIL_NS


def light_points():
    return stimulus.burst([(0.0, 0.0)], DATA_START_NS, 1, PEAK_UA)


def deck_text(header, netlist, held):
    """The macro with the held code on the DAC pins through 500 ohm, as the logic drives them, and no logic."""
    pins = [(name, level) for name, level in zip(trim.CODE_PINS, trim.pin_levels(held, half=False))]
    return "\n".join([
        f"sylrx sensitivity eye: one PRBS7 period at {PEAK_UA:g} uA pp with DAC code {held:+d} held",
        f".include {header}",
        f".include {netlist}",
        f".include {trim.ROOT}/spice/rx_channel.spice",
        f".include {trim.ROOT}/benches/photodiode.inc",
        f".include {trim.ROOT}/benches/reference.inc",
        "",
        "* SUPPLY AND REFERENCE",
        "vdd vdd 0 {vdd}",
        "iref ref_in 0 dc 20u",
        "xref ibias ref_in vdd reference",
        "",
        "* RECEIVER",
        "xdut ina ibias dout sign m5 m4 m3 m2 m1 m0 half vdd 0 rx_channel",
        "cdout dout 0 10f",
        "",
        "* DAC PINS",
        *[f"v{name} drive_{name} 0 {{{level} * vdd}}\nr{name} drive_{name} {name} 500" for name, level in pins],
        "",
        "* LIGHT",
        f"iph vdd pd {stimulus.pwl(light_points(), 'u')}",
        "",
        f".tran 10p {stop_ns()}n 0 20p",
        ".control",
        "save v(dout)",
        "run",
        f"wrdata {TRACE} v(dout)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def run_transient(environment, held):
    folder = Path(environment["dir"])
    trim.check_netlist(environment["netlist"])
    (folder / DECK).write_text(deck_text(environment["header"], environment["netlist"], held))
    (folder / TRACE).unlink(missing_ok=True)
    run_batch(folder, DECK, "sensitivity_eye.log")
    return folder / TRACE


def main():
    environment = trim.signoff_environment("SIGNOFF_TEMP")
    with open(Path(environment["dir"]) / "trim.log", "w") as log:
        code, held, threshold = trimmed(environment, log)
    trace = run_transient(environment, held)

    print(f"code_27c = {code}")
    print(f"dac_code = {held}")
    print(f"threshold_ua = {threshold:.3f}")
    sys.stdout.flush()
    return measure.main([str(trace), "--bit-ns", str(stimulus.BIT_NS), "--threshold", str(float(environment["vdd"]) / 2),
                         "--segment", f"{DATA_START_NS}:1"])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sensitivity_eye failed: {error}", file=sys.stderr)
        sys.exit(1)
