import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import textwrap
from datetime import datetime, timezone
from pathlib import Path

import matplotlib
import matplotlib.image
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.collections import LineCollection
from matplotlib.ticker import MaxNLocator, ScalarFormatter

from sylrx import measure, search, stimulus

matplotlib.use("Agg")

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
NOISE_CORNERS = ["tt", "ss_hot"]
PREVIOUS_NOISE = ROOT / "doc" / "datasheet" / "noise_previous_tt.csv"
MISMATCH_CORNER = "ss_cold"
RESIDUAL_LIMIT_UA = 0.5
GDS = ROOT / "build" / "layout" / "rx_channel.gds"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
DPI = 100
POINTS_PER_UI = 100
MAX_EYE_ERRORS = 12                    # a tenth of a PRBS7 period


class DatasheetError(Exception):
    pass


# INPUTS
def _need(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    return path


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def read_values(path):
    """Rows of spec/values.csv as (row, where, value, unit, netlist)."""
    lines = _need(path).read_text().splitlines()
    header = ["row", "where", "value", "unit", "netlist"]
    if not lines or lines[0].split(",") != header:
        raise DatasheetError(f"{path}: the header is not {','.join(header)}")
    rows = []
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if not fields:
            continue
        if len(fields) != 5 or fields[4] not in ("schematic", "extracted", "configured"):
            raise DatasheetError(f"{path}:{number}: garbled line {','.join(fields)!r}")
        rows.append((fields[0], fields[1], _number(fields[2], f"{path}:{number}"), fields[3], fields[4]))
    return rows


def row_values(rows, name, path):
    values = {where: value for row, where, value, _, _ in rows if row == name}
    if not values:
        raise DatasheetError(f"{path}: no {name} row")
    return values


def sample_values(rows, name, path):
    """{sample number: value} of a mismatch row at the mismatch corner."""
    values = {}
    for where, value in row_values(rows, name, path).items():
        found = re.fullmatch(rf"{MISMATCH_CORNER} sample (\d+)", where)
        if not found:
            raise DatasheetError(f"{path}: {name} at {where!r}, not at an {MISMATCH_CORNER} sample")
        values[int(found.group(1))] = value
    return values


def read_figures(path):
    """The 'name = value' lines that a bench printed."""
    figures = {}
    for number, line in enumerate(_need(path).read_text().splitlines(), start=1):
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if found:
            figures[found.group(1)] = _number(found.group(2), f"{path}:{number}")
    return figures


def read_table(path, columns):
    """Numeric columns of a CSV file with a header line, every row complete; '#' lines are comments."""
    lines = [line for line in _need(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    header = lines[0].split(",") if lines else []
    missing = [name for name in columns if name not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no data")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{number}: garbled line {line[:80]!r}")
        rows.append([_number(fields[header.index(name)], f"{path}:{number}") for name in columns])
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(columns)}


def worst_corner(eyes):
    """The corner of the smallest eye; the first listed wins a tie."""
    if not eyes:
        raise DatasheetError("no eye figures")
    return min(eyes, key=lambda corner: eyes[corner])


def run_name(results):
    """The verdict and time of the run's report.json, or else the folder's name."""
    report = results / "report.json"
    if not report.is_file():
        return str(results.relative_to(ROOT)) if results.is_relative_to(ROOT) else results.name
    try:
        record = json.loads(report.read_text())
        verdict = f"signoff {record['name']}, SIGNOFF {record['verdict']}"
    except (ValueError, KeyError, TypeError):
        raise DatasheetError(f"{report}: no name and verdict") from None
    stamp = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"{verdict}, {stamp}"


def transistor_source(results, rows):
    if rows and all(row[4] == "extracted" for row in rows):
        return "transistors, extracted"
    folder = results / "netlists"
    netlists = [path.name for path in folder.glob("*.spice")]
    if not netlists:
        raise DatasheetError(f"{folder}: no netlists to tell the extracted cells by")
    extracted = sorted(name[:-len(".spice")] for name in netlists if not name.endswith(".schematic.spice"))
    if not extracted:
        return "transistors, schematic"
    return f"transistors with {', '.join(extracted)} extracted"


def check_layout(results):
    """The GDS must be the one that the channel's own run judged, when its report lists it."""
    _need(GDS)
    report = results.parent / "rx_channel" / "report.json"
    if not report.is_file():
        return
    inputs = json.loads(report.read_text()).get("inputs", {})
    recorded = inputs.get(str(GDS.relative_to(ROOT)))
    if recorded and recorded != hashlib.sha256(GDS.read_bytes()).hexdigest():
        raise DatasheetError(f"{GDS} is not the layout that {report} judged; run make layout on that commit")


# EYE FOLDING
def crossing_offset_ns(time_ns, volts, start_ns, stop_ns, bit_ns, threshold):
    """Circular mean of the threshold crossings between two times, as a delay in 0 .. bit_ns after the bit clock."""
    times = measure.crossings(time_ns, volts, threshold)
    times = times[(times >= start_ns) & (times <= stop_ns)]
    if len(times) < measure.MIN_CROSSINGS:
        raise DatasheetError(f"{len(times)} crossings from {start_ns:.1f} to {stop_ns:.1f} ns")
    angles = 2 * math.pi * (times - start_ns) / bit_ns
    centre = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    return (centre / (2 * math.pi) * bit_ns) % bit_ns


def fold_eye(time_ns, volts, start_ns, stop_ns, bit_ns, threshold):
    """Traces 2 UI long, one a bit, with the crossings at 0.5 and 1.5 UI.

    Returns the phase in UI and an array of traces, one a row. Only traces that lie between
    start_ns and stop_ns are kept.
    """
    offset = crossing_offset_ns(time_ns, volts, start_ns, stop_ns, bit_ns, threshold)
    first = start_ns + offset - 0.5 * bit_ns
    starts = first + bit_ns * np.arange(math.ceil((start_ns - first) / bit_ns),
                                        math.floor((stop_ns - first) / bit_ns) - 1)
    if len(starts) < 2:
        raise DatasheetError(f"no whole 2 UI trace from {start_ns:.1f} to {stop_ns:.1f} ns")
    phase = np.linspace(0.0, 2.0, 2 * POINTS_PER_UI + 1)
    traces = np.interp(starts[:, None] + phase[None, :] * bit_ns, time_ns, volts)
    return phase, traces


def receive_eye(time_ns, volts, bit_ns=stimulus.BIT_NS, windows=None):
    """The buffer's eye over the PRBS7 bursts of the receive bench, each found by its latency."""
    folded = []
    for start, periods in windows or stimulus.data_windows():
        # The buffer's sense against the light is not fixed, so both are tried on the first period.
        trials = [measure.bit_errors(time_ns, sense * volts, start, bit_ns, 0.0, 1) for sense in (1, -1)]
        best = min(trials, key=lambda trial: trial.errors)
        if best.errors > MAX_EYE_ERRORS:
            raise DatasheetError(f"the buffer output from {start} ns has {best.errors} bit errors in 127, "
                                 "so it does not carry the data")
        begin = start + best.latency_ns
        phase, traces = fold_eye(time_ns, volts, begin, begin + periods * measure.PRBS7_PERIOD * bit_ns, bit_ns, 0.0)
        folded.append(traces)
    return phase, np.vstack(folded)


# FIGURES
def _figure(rows=1, height=4.2, sharex=False):
    figure, axes = plt.subplots(rows, 1, figsize=(6.4, height), sharex=sharex, squeeze=False)
    return figure, list(axes[:, 0])


def _save(figure, path, run, source, tight=True):
    width = figure.get_figwidth() * DPI
    footer = textwrap.wrap(f"Generated by make datasheet from {run} ({source})", width=int(width / 5.2))
    figure.text(0.01, 0.005, "\n".join(footer), fontsize=6.5, color="0.35", va="bottom")
    if tight:
        figure.tight_layout(rect=(0, 15 * len(footer) / (figure.get_figheight() * DPI), 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw_transimpedance(responses, path, run, source):
    figure, (axes,) = _figure()
    for corner, table in responses.items():
        axes.semilogx(table["frequency_hz"], table["chain_dbohm"], color=COLOURS[corner], label=corner)
    typical = responses["tt"]
    axes.semilogx(typical["frequency_hz"], typical["model_dbohm"], "--", color="0.5", label="model, tt")
    peak = max(float(np.max(table["chain_dbohm"])) for table in responses.values())
    axes.set_ylim(peak - 35, peak + 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance (dBohm)")
    axes.set_title("Photocurrent to CML buffer output")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    _save(figure, path, run, f"{source}, and the model")


def draw_noise(noises, path, run, source, previous=None):
    figure, (axes,) = _figure()
    if previous is not None:
        axes.loglog(previous["frequency_hz"], previous["tia_pa_rthz"], ":", color="0.4",
                    label="tt, previous input stage")
    for corner, table in noises.items():
        axes.loglog(table["frequency_hz"], table["tia_pa_rthz"], color=COLOURS[corner], label=f"{corner}, simulated")
        axes.loglog(table["frequency_hz"], table["model_pa_rthz"], "--", color=COLOURS[corner],
                    label=f"{corner}, model fit")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (pA/\u221aHz)")
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(ScalarFormatter())
    axes.tick_params(axis="y", which="minor", labelsize=7)
    axes.set_title("TIA with its photodiode")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    _save(figure, path, run, f"{source}, and the model fit")


def draw_eye(eyes, path, run, source):
    figure, panels = _figure(rows=len(eyes), height=2.4 * len(eyes) + 0.6, sharex=True)
    for axes, (title, phase, traces) in zip(panels, eyes):
        millivolts = traces * 1e3
        lines = [np.column_stack([phase, trace]) for trace in millivolts]
        axes.add_collection(LineCollection(lines, colors="tab:blue", linewidths=0.5, alpha=0.12))
        span = float(np.max(np.abs(millivolts)))
        axes.set_xlim(0, 2)
        axes.set_ylim(-1.15 * span, 1.15 * span)
        axes.set_ylabel("v(bufp) - v(bufn) (mV)")
        axes.set_title(title, fontsize=10)
        axes.grid(True, alpha=0.3)
    panels[-1].set_xlabel("Time (UI of 2 ns)")
    _save(figure, path, run, source)


def draw_offsets(before, after, path, run, source):
    figure, (top, bottom) = _figure(rows=2, height=4.8, sharex=True)
    samples = sorted(before)
    top.plot(samples, [before[sample] for sample in samples], "o", color="tab:blue", markersize=4)
    top.axhline(0, color="0.5", linewidth=0.8)
    top.set_ylabel("Before trim (uA)")
    top.set_title(f"Input-referred offset, {len(samples)} mismatch samples at {MISMATCH_CORNER}", fontsize=10)
    bottom.plot(samples, [after[sample] for sample in samples], "o", color="tab:green", markersize=4)
    for limit in (-RESIDUAL_LIMIT_UA, RESIDUAL_LIMIT_UA):
        bottom.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    bottom.text(samples[0], 1.05 * RESIDUAL_LIMIT_UA, f"limit \u00b1{RESIDUAL_LIMIT_UA} uA", color="tab:red",
                fontsize=8)
    bottom.set_ylim(-1.5 * RESIDUAL_LIMIT_UA, 1.5 * RESIDUAL_LIMIT_UA)
    bottom.set_ylabel("After trim (uA)")
    bottom.set_xlabel("Sample")
    bottom.xaxis.set_major_locator(MaxNLocator(integer=True))
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    _save(figure, path, run, source)


def draw_dac(transfer, path, run):
    figure, (top, bottom) = _figure(rows=2, height=4.8, sharex=True)
    codes, threshold = transfer["code"], transfer["threshold_ua"]
    top.plot(codes, threshold, ".", color="tab:blue", markersize=3, label="model")
    top.plot(codes, codes * search.LSB_UA, color="0.5", linewidth=0.8, label=f"{search.LSB_UA} uA x code")
    top.set_ylabel("Threshold (uA)")
    top.set_title("Trim DAC at tt", fontsize=10)
    top.legend(fontsize=8)
    bottom.step(codes, threshold - codes * search.LSB_UA, where="mid", color="tab:blue")
    bottom.axhline(0, color="0.5", linewidth=0.8)
    bottom.set_ylabel("Deviation (uA)")
    bottom.set_xlabel("Code")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    _save(figure, path, run, "the model")


RENDER = """
import pya
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.load_layout(gds, True)
if lyp:
    view.load_layer_props(lyp)
view.max_hier()
cell = view.cellview(index).layout().top_cell()
box = cell.dbbox()
height = int(round(int(width) * box.height() / box.width()))
view.save_image_with_options(png, int(width), height, 0, 2, 0, box, False)
print("bbox = %.3f %.3f %.3f %.3f %s" % (box.left, box.bottom, box.right, box.top, cell.name))
"""


def render_layout(width=460):
    """The channel drawn by KLayout, as pixels, its box in um and its name."""
    lyp = str(LAYER_PROPERTIES) if LAYER_PROPERTIES.is_file() else ""
    with tempfile.TemporaryDirectory() as folder:
        script, image = Path(folder) / "render.py", Path(folder) / "layout.png"
        script.write_text(RENDER)
        try:
            done = subprocess.run(["klayout", "-zz", "-rd", f"gds={GDS}", "-rd", f"lyp={lyp}", "-rd", f"png={image}",
                                   "-rd", f"width={width}", "-r", str(script)], capture_output=True, text=True,
                                  timeout=1800)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise DatasheetError(f"klayout did not run: {error}") from None
        found = re.search(r"^bbox = (\S+) (\S+) (\S+) (\S+) (\S+)$", done.stdout, re.MULTILINE)
        if done.returncode or not found or not image.is_file():
            raise DatasheetError(f"klayout could not render {GDS}:\n{done.stdout}{done.stderr}")
        pixels = matplotlib.image.imread(image)
    box = tuple(float(found.group(index)) for index in range(1, 5))
    layers = "SKY130 layer colours" if lyp else "KLayout's default colours"
    return pixels, box, f"{found.group(5)}, {box[2] - box[0]:.1f} by {box[3] - box[1]:.1f} um, {layers}"


def draw_layout(layout, path, run):
    pixels, (left, bottom, right, top), title = layout

    # One image pixel to one figure pixel keeps the fill patterns sharp and the file small.
    height, width = pixels.shape[:2]
    margin_left, margin_right, margin_bottom, margin_top = 70, 25, 80, 35
    size_x, size_y = width + margin_left + margin_right, height + margin_bottom + margin_top
    figure = plt.figure(figsize=(size_x / DPI, size_y / DPI))
    axes = figure.add_axes((margin_left / size_x, margin_bottom / size_y, width / size_x, height / size_y))
    axes.imshow(pixels, extent=(left, right, bottom, top), interpolation="nearest", aspect="auto")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title, fontsize=10)
    _save(figure, path, run, f"the layout, {GDS.relative_to(ROOT)}", tight=False)


# RUN
def load(results):
    spec = results / "spec"
    values_path = spec / "values.csv"
    rows = read_values(values_path)
    data = {"run": run_name(results), "source": transistor_source(results, rows)}

    data["responses"] = {corner: read_table(spec / "model" / corner / "response.csv",
                                            ["frequency_hz", "chain_dbohm", "model_dbohm"]) for corner in CORNERS}
    data["noises"] = {corner: read_table(spec / "model" / corner / "noise.csv",
                                         ["frequency_hz", "tia_pa_rthz", "model_pa_rthz"]) for corner in NOISE_CORNERS}
    data["noise_previous"] = read_table(PREVIOUS_NOISE, ["frequency_hz", "tia_pa_rthz"])
    transfer = read_table(spec / "model" / "tt" / "dac_transfer.csv", ["code", "threshold_ua"])
    if list(transfer["code"]) != list(range(search.CODE_MIN, search.CODE_MAX + 1)):
        raise DatasheetError(f"{spec}/model/tt/dac_transfer.csv: codes are not {search.CODE_MIN}..{search.CODE_MAX}")
    data["transfer"] = transfer

    # eye at tt and the worst corner
    eyes = row_values(rows, "eye", values_path)
    unknown = sorted(set(eyes) - set(CORNERS))
    if unknown or "tt" not in eyes:
        raise DatasheetError(f"{values_path}: eye rows at {', '.join(eyes)}; tt and corner names are needed")
    worst = worst_corner({corner: eyes[corner] for corner in CORNERS if corner in eyes})
    data["eyes"] = []
    for corner in dict.fromkeys(["tt", worst]):
        label = f"{corner}, eye row {eyes[corner]:.3f} UI at dout"
        if corner == worst:
            label += f", smallest of {len(eyes)} corner{'s' if len(eyes) > 1 else ''}"
        trace = _need(spec / "receive" / corner / "receive_buffer.txt")
        try:
            phase, traces = receive_eye(*measure.read_trace(trace))
        except ValueError as error:
            text = str(error)
            raise DatasheetError(text if text.startswith(str(trace)) else f"{trace}: {text}") from None
        data["eyes"].append((label, phase, traces))

    # offsets before and after trim, signed from each sample's log
    before = sample_values(rows, "offset_untrimmed", values_path)
    after = sample_values(rows, "residual_offset", values_path)
    if set(before) != set(after):
        raise DatasheetError(f"{values_path}: offset_untrimmed and residual_offset have different samples")
    signed = {}
    for sample in sorted(after):
        log = spec / "trim_dc" / f"{MISMATCH_CORNER}_sample_{sample}" / "command.log"
        figures = read_figures(log)
        if "residual_signed_ua" not in figures:
            raise DatasheetError(f"{log}: no residual_signed_ua")
        if abs(abs(figures["residual_signed_ua"]) - after[sample]) > 1e-3:
            raise DatasheetError(f"{log}: residual_signed_ua {figures['residual_signed_ua']} does not match "
                                 f"residual_offset {after[sample]} in {values_path}")
        signed[sample] = figures["residual_signed_ua"]
    data["before"], data["after"] = before, signed

    check_layout(results)
    data["layout"] = render_layout()
    return data


def draw(data, folder):
    folder.mkdir(parents=True, exist_ok=True)
    run, source = data["run"], data["source"]
    draw_transimpedance(data["responses"], folder / "transimpedance.png", run, source)
    draw_noise(data["noises"], folder / "noise_density.png", run, source, data.get("noise_previous"))
    draw_eye(data["eyes"], folder / "eye.png", run, source)
    draw_offsets(data["before"], data["after"], folder / "offset_trim.png", run, source)
    draw_dac(data["transfer"], folder / "dac_transfer.png", run)
    draw_layout(data["layout"], folder / "layout.png", run)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py", description="Datasheet curves from a sign-off run")
    parser.add_argument("results", nargs="?", type=Path, default=ROOT / "build" / "signoff" / "sylrx")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet")
    arguments = parser.parse_args(argv)
    results = arguments.results.resolve()
    try:
        if not results.is_dir():
            raise DatasheetError(f"{results}: no results folder")
        draw(load(results), arguments.out)
    except (DatasheetError, OSError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in sorted(arguments.out.glob("*.png")):
        print(f"{path}: {path.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
