#!/usr/bin/env python3
# kohl_rail datasheet plots
import argparse
import csv
import datetime
import math
import os
import re
import subprocess
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import step_response  # noqa: E402
from step_response import crossing  # noqa: E402

SCRIPT = "scripts/plot_datasheet.py"
DATASHEET = "signoff/datasheet/kohl_rail_datasheet.toml"
PROJECT = "signoff/kohl_rail.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_NAMES = {"tt": "tt 1.8 V 27 C", "ss_cold": "ss 1.7 V -40 C", "ff_hot": "ff 1.9 V 85 C"}
CORNER_VDD = {"tt": 1.8, "ss_cold": 1.7, "ff_hot": 1.9}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CODE_BITS = 7
STEP_V = 0.5

# the sweep bench's two curves: file suffix, step in V, the figure the run log prints for it, the
# level of FULL and the corrections searched
SWEEP_EDGE_V = 0.15
SWEEP_MODES = (
    ("full", 0.02, "sweep_error_mv", "FULL high", "DN at the high tap, DP at the low tap, DM at VDD/2"),
    ("single", 0.1, "sweep_single_mv", "FULL low", "DM at VDD/2"),
)

# 640 x 400 px for one panel, 640 x 480 px for several
ONE_PANEL = (6.4, 4.0)
PANELS = (6.4, 4.8)
DPI = 100


class DatasheetError(Exception):
    pass


# ---- readers ----

def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: not a finite number: {text!r}")
    return value


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = read_lines(path)
    if not lines:
        raise DatasheetError(f"{path}: empty")
    header = lines[0].split()
    if header != list(names):
        raise DatasheetError(f"{path}:1: columns {header}, expected {list(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise DatasheetError(f"{path}:{number}: cannot read {line!r}")
        rows.append([parse_number(field, f"{path}:{number}") for field in fields])
    if len(rows) < 2:
        raise DatasheetError(f"{path}: fewer than two rows of data")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def read_columns(path, count):
    """Columns of an ngspice wrdata file written with no header line."""
    rows = []
    for number, line in enumerate(read_lines(path), start=1):
        fields = line.split()
        if len(fields) != count:
            raise DatasheetError(f"{path}:{number}: cannot read {line!r}")
        rows.append([parse_number(field, f"{path}:{number}") for field in fields])
    if len(rows) < 2:
        raise DatasheetError(f"{path}: fewer than two rows of data")
    table = np.array(rows)
    return [table[:, index] for index in range(count)]


WHERE_PATTERNS = (
    (re.compile(r"^(\w+)$"), "corner"),
    (re.compile(r"^(\w+) sample (\d+)$"), "sample"),
    (re.compile(r"^(\w+), (\w+) of (\d+) samples$"), "statistic"),
)


def read_values(path):
    """Rows of signoff's spec/values.csv."""
    lines = read_lines(path)
    if not lines:
        raise DatasheetError(f"{path}: empty")
    reader = csv.reader(lines)
    header = next(reader)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}:1: unexpected header {header}")
    records = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path}:{number}: cannot read {fields}")
        row, where, value, unit, netlist = fields
        record = {"row": row, "value": parse_number(value, f"{path}:{number}"), "unit": unit,
                  "netlist": netlist, "corner": None, "sample": None, "statistic": None}
        for pattern, kind in WHERE_PATTERNS:
            match = pattern.match(where)
            if not match:
                continue
            record["corner"] = match.group(1)
            if kind == "sample":
                record["sample"] = int(match.group(2))
            elif kind == "statistic":
                record["statistic"] = match.group(2)
            break
        else:
            raise DatasheetError(f"{path}:{number}: cannot read where {where!r}")
        records.append(record)
    return records


def sample_values(records, row, corners, samples):
    """Per-sample values of one row: {corner: [value of sample 1, 2, ...]}."""
    found = {corner: {} for corner in corners}
    for record in records:
        if record["row"] != row or record["sample"] is None:
            continue
        if record["corner"] not in found:
            raise DatasheetError(f"row {row}: unexpected corner {record['corner']}")
        if record["sample"] in found[record["corner"]]:
            raise DatasheetError(f"row {row}: {record['corner']} sample {record['sample']} twice")
        found[record["corner"]][record["sample"]] = record["value"]
    values = {}
    for corner in corners:
        numbers = sorted(found[corner])
        if numbers != list(range(1, samples + 1)):
            raise DatasheetError(f"row {row} at {corner}: samples {numbers}, expected 1 to {samples}")
        values[corner] = [found[corner][number] for number in numbers]
    return values


def read_log_figure(path, name):
    """The one value that a run printed as 'name = number'."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    hits = [match.group(1) for match in map(pattern.match, read_lines(path)) if match]
    if len(hits) != 1:
        raise DatasheetError(f"{path}: {len(hits)} lines '{name} = ...', expected one")
    return parse_number(hits[0], path)


def check_sample_files(folder, suffix, corners, samples):
    """Fail unless the runs' files CORNER_sample_K + suffix in folder are K = 1 to samples at each corner."""
    try:
        names = os.listdir(folder)
    except OSError as error:
        raise DatasheetError(f"cannot list {folder}: {error.strerror}") from None
    pattern = re.compile(rf"^(\w+)_sample_(\d+){re.escape(suffix)}$")
    found = {corner: [] for corner in corners}
    for name in names:
        match = pattern.match(name)
        if not match:
            continue
        if match.group(1) not in found:
            raise DatasheetError(f"{folder}: {name} is of corner {match.group(1)}, expected {', '.join(corners)}")
        found[match.group(1)].append(int(match.group(2)))
    for corner in corners:
        numbers = sorted(found[corner])
        if numbers != list(range(1, samples + 1)):
            shown = f"{numbers[0]} to {numbers[-1]} ({len(numbers)} files)" if numbers else "none"
            raise DatasheetError(f"{folder}: {corner} samples *{suffix} {shown}, expected 1 to {samples}")


CELL_HEADING = re.compile(r"^\* (\w+)(, extracted by Magic)?$")


def read_cells(path):
    """The cell headings of a run's cells.spice: (bench, extracted cells, schematic cells)."""
    lines = read_lines(path)
    match = re.match(r"^\* The cells of bench (\w+)$", lines[0]) if lines else None
    if not match:
        raise DatasheetError(f"{path}:1: not the headings of a run's cells.spice")
    extracted, schematic = [], []
    for number, line in enumerate(lines[1:], start=2):
        heading = CELL_HEADING.match(line)
        if not heading:
            raise DatasheetError(f"{path}:{number}: cannot read {line!r}")
        (extracted if heading.group(2) else schematic).append(heading.group(1))
    if not extracted and not schematic:
        raise DatasheetError(f"{path}: no cells")
    return match.group(1), extracted, schematic


# ---- figures read off the curves ----

def worst(values, pick):
    """(key, value) of the largest (pick max) or smallest (pick min) value of a dict."""
    if not values:
        raise DatasheetError("no values to compare")
    choose = {"max": max, "min": min}[pick]
    key = choose(values, key=lambda name: values[name])
    return key, values[key]


def largest_magnitude(values):
    """(sample number from 1, value) of the value farthest from zero."""
    number, _ = worst({number: abs(value) for number, value in enumerate(values, start=1)}, "max")
    return number, values[number - 1]


def interpolate(x, y, at, log_x=False):
    if log_x:
        return float(np.interp(math.log10(at), np.log10(x), y))
    return float(np.interp(at, x, y))


def loop_figures(curve):
    """Low-frequency gain, unity-gain frequency, phase margin and gain margin of a loop gain."""
    freq, gain, phase = curve["frequency"], curve["gain_db"], curve["phase_deg"]
    ugf = crossing(freq, gain, 0.0, log_x=True)
    if ugf is None:
        raise DatasheetError("the loop gain never crosses 0 dB")
    figures = {"gain_db": float(gain[0]), "gain_at_hz": float(freq[0]), "ugf_mhz": ugf / 1e6,
               "pm_deg": 180.0 + interpolate(freq, phase, ugf, log_x=True),
               "f180_mhz": None, "gm_db": None}
    f180 = crossing(freq, phase, -180.0, log_x=True)
    if f180 is not None:
        figures["f180_mhz"] = f180 / 1e6
        figures["gm_db"] = -interpolate(freq, gain, f180, log_x=True)
    return figures


def settling(time, vin, vout):
    """Each input edge of a step trace, as scripts/step_response.py measures it."""
    try:
        return step_response.settling(time, vin, vout)
    except step_response.StepError as error:
        raise DatasheetError(str(error)) from None


def logic_rise(time, signal, vdd):
    """First time a logic line rises through half the supply."""
    above_half = signal - 0.5 * vdd
    above = above_half >= 0
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rises) == 0:
        raise DatasheetError("the line never rises")
    i = rises[0]
    return crossing(time[i:i + 2], above_half[i:i + 2], 0.0)


def code_from_bits(bits, vdd):
    """Trim code from its bit lines, each read against half the supply."""
    code = np.zeros(len(vdd), dtype=int)
    for weight, bit in enumerate(bits):
        code += (bit > 0.5 * vdd).astype(int) << weight
    return code


def drop_glitches(time, code, shortest):
    """The code with every value held for less than shortest replaced by the one before it."""
    kept = code.copy()
    starts = np.concatenate(([0], np.nonzero(code[1:] != code[:-1])[0] + 1, [len(code)]))
    for first, after in zip(starts[1:-1], starts[2:]):
        held = time[after] - time[first] if after < len(code) else math.inf
        if held < shortest:
            kept[first:after] = kept[first - 1]
    return kept


def search_figures(curve):
    vdd = curve["vdd_v"]
    bits = [curve[f"c{bit}_v"] for bit in range(CODE_BITS)]
    # The bits of one step change up to a gate delay apart, so drop codes held for under 50 ns.
    code = drop_glitches(curve["time"], code_from_bits(bits, vdd), 50e-9)
    t_rst = logic_rise(curve["time"], curve["rst_n_v"], vdd)
    t_done = logic_rise(curve["time"], curve["done_v"], vdd)
    return {"t_rst": t_rst, "t_done": t_done, "search_us": (t_done - t_rst) * 1e6,
            "code": int(code[-1]), "code_trace": code}


def drift_curve(path):
    """(common mode in V, offset in mV) of one drift run: the sweep of vin and offset_cm."""
    cm, offset = read_columns(path, 2)
    if cm.min() < 0 or cm.max() > 2.0 or cm.max() - cm.min() < 1.2:
        raise DatasheetError(f"{path}: {cm.min():.3g} to {cm.max():.3g} V is not a common-mode sweep")
    return cm, offset


def sweep_curve(path, vdd, step):
    """(common mode in V, |OUT - INP| in mV) of one sweep of the sweep bench, from the top down."""
    cm, error = read_columns(path, 2)
    count = round((vdd - 2 * SWEEP_EDGE_V) / step) + 1
    expected = (vdd - SWEEP_EDGE_V) - step * np.arange(count)
    if len(cm) != count or np.abs(cm - expected).max() > 1e-6:
        raise DatasheetError(f"{path}: {cm[0]:.4g} to {cm[-1]:.4g} V in {len(cm)} points is not the sweep "
                             f"from {vdd - SWEEP_EDGE_V:.4g} V down to {SWEEP_EDGE_V} V in {step * 1e3:g} mV steps")
    negative = np.nonzero(error < 0)[0]
    if len(negative):
        raise DatasheetError(f"{path}:{negative[0] + 1}: |OUT - INP| of {error[negative[0]]:.4g} mV is negative")
    return cm, error


def sweep_runs(data, samples):
    """The sweep bench's curves at tt, {mode: [(common mode, error) of sample 1, 2, ...]}."""
    folder = os.path.join(data, "sweep")
    for suffix in [f"_{mode}.txt" for mode, *_ in SWEEP_MODES] + [".log"]:
        check_sample_files(folder, suffix, ["tt"], samples)
    curves = {mode: [] for mode, *_ in SWEEP_MODES}
    for sample in range(1, samples + 1):
        log = os.path.join(folder, f"tt_sample_{sample}.log")
        for mode, step, figure, _, _ in SWEEP_MODES:
            path = os.path.join(folder, f"tt_sample_{sample}_{mode}.txt")
            cm, error = sweep_curve(path, CORNER_VDD["tt"], step)
            # The run prints the largest error of each curve, to six digits.
            printed = read_log_figure(log, figure)
            if abs(float(error.max()) - printed) > 1e-5 * max(1.0, abs(printed)):
                raise DatasheetError(f"{path}: largest error {error.max():.6g} mV disagrees with {figure} "
                                     f"= {printed:.6g} in {log}")
            curves[mode].append((cm, error))
    return curves


def worst_sample(curves):
    """(sample number from 1, largest error, its common mode) of the curve with the largest error."""
    largest = {number: float(error.max()) for number, (_, error) in enumerate(curves, start=1)}
    number, value = worst(largest, "max")
    cm, error = curves[number - 1]
    return number, value, float(cm[int(np.argmax(error))])


def offset_spread(values):
    """Mean and 3 sigma (sample standard deviation) of the signed offsets of one corner."""
    if len(values) < 2:
        raise DatasheetError(f"{len(values)} samples: a spread needs two or more")
    return float(np.mean(values)), 3.0 * float(np.std(values, ddof=1))


# ---- provenance ----

def git_commit():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], check=True, capture_output=True,
                                text=True).stdout.strip()
        changed = subprocess.run(["git", "diff", "--quiet", "HEAD"], capture_output=True).returncode
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"cannot read the git commit: {error}") from None
    if changed not in (0, 1):
        raise DatasheetError("cannot tell whether the work tree has changes")
    return commit + (" with uncommitted changes" if changed else "")


def netlist_words(cell_files):
    """Which blocks the runs of one plot simulated extracted; every run must agree."""
    if not cell_files:
        raise DatasheetError("no runs to name")
    seen = {tuple(read_cells(path)[1]) for path in cell_files}
    if len(seen) != 1:
        raise DatasheetError(f"the runs of one plot used different netlists: {sorted(seen)}")
    extracted = seen.pop()
    if not extracted:
        return "every block from its schematic"
    return f"blocks {', '.join(extracted)} extracted from their layouts, the others from their schematics"


class Stamp:
    def __init__(self, date, commit):
        self.date = date
        self.commit = commit

    def footnote(self, command, cell_files, runs=None):
        described = f" ({runs})" if runs else ""
        return (f"run: {command}{described}\n{netlist_words(cell_files)}\n"
                f"{self.date}, commit {self.commit}; generated by {SCRIPT}")


def save(figure, path, command, footnote):
    figure.text(0.01, 0.005, footnote, fontsize=5.5, va="bottom", ha="left", color="0.3")
    metadata = {"Software": SCRIPT, "Comment": f"generated by {SCRIPT}", "Source": command}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)
    print(f"wrote generated {path} ({os.path.getsize(path) // 1024} kB)")


# ---- plots ----

def curve_paths(data, bench, corners):
    return ({corner: os.path.join(data, f"{bench}_{corner}.dat") for corner in corners},
            [os.path.join(data, f"{bench}_{corner}.cells") for corner in corners])


def sim_command(config, bench, corners, samples=None):
    command = f"signoff sim {config} {bench} --corner {','.join(corners)}"
    return command if samples is None else f"{command} --samples {samples}"


def plot_gain_phase(data, out, stamp, figures):
    print("plotting the loop gain")
    paths, cells = curve_paths(data, "gain_phase", CORNERS)
    curves = {corner: read_wrdata(paths[corner], ["frequency", "gain_db", "phase_deg"]) for corner in CORNERS}
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=PANELS)
    for corner in CORNERS:
        curve = curves[corner]
        found = loop_figures(curve)
        figures.append((f"loop gain at {found['gain_at_hz']:g} Hz", corner, found["gain_db"], "dB"))
        figures.append(("unity-gain frequency", corner, found["ugf_mhz"], "MHz"))
        figures.append(("phase margin", corner, found["pm_deg"], "deg"))
        if found["gm_db"] is None:
            figures.append(("gain margin (phase stays above -180 deg)", corner, None, "dB"))
        else:
            figures.append(("gain margin", corner, found["gm_db"], "dB"))
            figures.append(("-180 deg frequency", corner, found["f180_mhz"], "MHz"))
        label = f"{CORNER_NAMES[corner]}: {found['ugf_mhz']:.1f} MHz, PM {found['pm_deg']:.0f} deg"
        gain_axes.semilogx(curve["frequency"], curve["gain_db"], color=COLOURS[corner], label=label)
        phase_axes.semilogx(curve["frequency"], curve["phase_deg"], color=COLOURS[corner])
    # label the axes
    gain_axes.axhline(0, color="0.5", linewidth=0.6)
    phase_axes.axhline(-180, color="0.5", linewidth=0.6)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_ylim(-360, 10)
    phase_axes.set_yticks([-360, -270, -180, -90, 0])
    gain_axes.legend(fontsize=7, loc="lower left")
    gain_axes.set_title("Loop gain of the follower, 10 kOhm || 10 pF, VDD/2", fontsize=10)
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.93, bottom=0.18, hspace=0.08)
    command = sim_command(DATASHEET, "gain_phase", CORNERS)
    save(figure, os.path.join(out, "datasheet_gain_phase.png"), command, stamp.footnote(command, cells))


def plot_follower_error(data, out, stamp, figures):
    print("plotting the follower error")
    paths, cells = curve_paths(data, "follower_error", CORNERS)
    figure, axes = plt.subplots(figsize=ONE_PANEL)
    for corner in CORNERS:
        curve = read_wrdata(paths[corner], ["v-sweep", "in_v", "error_mv"])
        largest = float(np.abs(curve["error_mv"]).max())
        figures.append(("follower error, largest |OUT - IN|", corner, largest, "mV"))
        axes.plot(curve["in_v"], curve["error_mv"], color=COLOURS[corner],
                  label=f"{CORNER_NAMES[corner]}: largest {largest:.2f} mV")
    axes.axhline(0, color="0.5", linewidth=0.6)
    axes.set_xlabel("IN (V)")
    axes.set_ylabel("OUT - IN (mV)")
    axes.set_title("Follower error, code 64, 10 kOhm || 10 pF to VDD/2", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.22)
    command = sim_command(DATASHEET, "follower_error", CORNERS)
    save(figure, os.path.join(out, "datasheet_follower_error.png"), command, stamp.footnote(command, cells))


def plot_step(data, out, stamp, figures):
    print("plotting the step response")
    paths, cells = curve_paths(data, "step", CORNERS)
    figure, axes = plt.subplots(2, 2, sharex=True, figsize=PANELS)
    window = (-0.1e-6, 1.0e-6)
    band_mv = None
    for corner in CORNERS:
        curve = read_wrdata(paths[corner], ["time", "in_v", "out_v"])
        edges = settling(curve["time"], curve["in_v"], curve["out_v"])
        if [edge["rising"] for edge in edges] != [True, False]:
            raise DatasheetError(f"{paths[corner]}: expected one rising and one falling step")
        for column, edge in enumerate(edges):
            name = "rise" if edge["rising"] else "fall"
            figures.append((f"settling to 0.1%, {name}", corner, edge["settle_ns"], "ns"))
            figures.append((f"overshoot, {name}", corner, edge["overshoot_mv"], "mV"))
            t = curve["time"] - edge["start"]
            shown = (t >= window[0]) & (t <= window[1])
            label = f"{CORNER_NAMES[corner]}: {edge['settle_ns']:.0f} ns"
            axes[0][column].plot(t[shown] * 1e6, curve["out_v"][shown], color=COLOURS[corner])
            axes[1][column].plot(t[shown] * 1e6, (curve["out_v"][shown] - edge["final"]) * 1e3,
                                 color=COLOURS[corner], label=label)
            axes[1][column].axvline(edge["settle_ns"] / 1e3, color=COLOURS[corner], linewidth=0.6,
                                    linestyle=":")
            if abs(edge["band"] - STEP_V * 1e-3) > 1e-6:
                raise DatasheetError(f"{paths[corner]}: the input steps by {edge['band'] * 1e3:.4g} V, not {STEP_V} V")
            band_mv = edge["band"] * 1e3
    # label the axes and shade the band
    for column, name in enumerate(("rise", "fall")):
        axes[0][column].set_title(name, fontsize=9)
        axes[1][column].axhspan(-band_mv, band_mv, color="0.85", label=f"0.1% band (+/-{band_mv:.1f} mV)")
        axes[1][column].set_ylim(-4 * band_mv, 4 * band_mv)
        axes[1][column].set_xlabel("time from the input edge (us)")
        axes[1][column].legend(fontsize=6, loc="upper right")
        for row in (0, 1):
            axes[row][column].grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("OUT (V)")
    axes[1][0].set_ylabel("OUT - settled (mV)")
    figure.suptitle("Follower step between VDD/2 - 0.25 V and VDD/2 + 0.25 V, 10 kOhm || 10 pF to VDD/2",
                    fontsize=9)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.88, bottom=0.22, hspace=0.12, wspace=0.22)
    command = sim_command(DATASHEET, "step", CORNERS)
    save(figure, os.path.join(out, "datasheet_step.png"), command, stamp.footnote(command, cells))


def plot_supply(data, out, stamp, figures):
    print("plotting the supply current")
    paths, cells = curve_paths(data, "supply_cm", CORNERS)
    figure, axes = plt.subplots(figsize=ONE_PANEL)
    for corner in CORNERS:
        curve = read_wrdata(paths[corner], ["v-sweep", "in_v", "idd_ua"])
        least, most = float(curve["idd_ua"].min()), float(curve["idd_ua"].max())
        figures.append(("supply current over the common mode, least", corner, least, "uA"))
        figures.append(("supply current over the common mode, most", corner, most, "uA"))
        axes.plot(curve["in_v"], curve["idd_ua"], color=COLOURS[corner],
                  label=f"{CORNER_NAMES[corner]}: {least:.0f} to {most:.0f} uA")
    axes.set_xlabel("common mode IN (V)")
    axes.set_ylabel("supply current (uA)")
    axes.set_title("Quiescent supply current, follower, load returned to the input", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.22)
    command = sim_command(DATASHEET, "supply_cm", CORNERS)
    save(figure, os.path.join(out, "datasheet_supply.png"), command, stamp.footnote(command, cells))


SEARCH_NAMES = ["time", "vdd_v", "out_v", "rst_n_v", "preset_v", "compare_v", "done_v"] + [
    f"c{bit}_v" for bit in range(CODE_BITS)]


def plot_search(data, out, stamp, figures):
    print("plotting the trim search")
    curve = read_wrdata(os.path.join(data, "search_tt.dat"), SEARCH_NAMES)
    found = search_figures(curve)
    figures.append(("search time, RST_N rise to DONE rise", "tt", found["search_us"], "us"))
    figures.append(("code at the end of the search (no mismatch)", "tt", found["code"], ""))
    t = (curve["time"] - found["t_rst"]) * 1e6
    shown = t >= -5
    vdd = curve["vdd_v"][shown]
    figure, (out_axes, logic_axes, code_axes) = plt.subplots(
        3, 1, sharex=True, figsize=PANELS, gridspec_kw={"height_ratios": [2, 2, 1.4]})
    # draw OUT, the logic lines stacked, and the code
    out_axes.plot(t[shown], curve["out_v"][shown], color="tab:blue", linewidth=0.8)
    out_axes.set_ylabel("OUT (V)")
    lines = (("RST_N", "rst_n_v"), ("PRESET", "preset_v"), ("COMPARE", "compare_v"), ("DONE", "done_v"))
    for place, (name, column) in enumerate(lines):
        level = len(lines) - 1 - place
        logic_axes.plot(t[shown], level * 1.5 + curve[column][shown] / vdd, color="0.2", linewidth=0.8)
        logic_axes.text(-4.5, level * 1.5 + 0.3, name, fontsize=6.5, va="center")
    logic_axes.set_yticks([])
    code_axes.step(t[shown], found["code_trace"][shown], where="post", color="tab:purple")
    code_axes.set_ylabel("code")
    code_axes.set_ylim(0, 128)
    code_axes.set_yticks([0, 32, 64, 96, 127])
    code_axes.set_xlabel("time from RST_N rising (us)")
    code_axes.text(0.99, 0.1, f"code {found['code']}, DONE {found['search_us']:.1f} us after RST_N",
                   transform=code_axes.transAxes, ha="right", fontsize=7)
    for axes in (out_axes, logic_axes, code_axes):
        axes.grid(True, linewidth=0.3)
    out_axes.set_title("Trim search at tt, INP at VDD/2, no mismatch, RTL through d_cosim", fontsize=10)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.93, bottom=0.18, hspace=0.1)
    command = sim_command(DATASHEET, "search", ["tt"])
    save(figure, os.path.join(out, "datasheet_search.png"), command,
         stamp.footnote(command, [os.path.join(data, "search_tt.cells")]))


def trim_offsets(data, samples):
    """Signed offset before and magnitude after the search, {corner: [sample 1, 2, ...]} each."""
    check_sample_files(os.path.join(data, "trim"), ".log", CORNERS, samples)
    records = read_values(os.path.join(data, "trim", "values.csv"))
    after = sample_values(records, "offset_trimmed", CORNERS, samples)
    before_magnitude = sample_values(records, "offset_untrimmed", CORNERS, samples)
    # values.csv holds each sample's |offset_before_mv| (row offset_untrimmed) but the signed figure only
    # as mean +/- 3 sigma, so the sign is read from each sample's run log and checked against the CSV.
    before = {}
    for corner in CORNERS:
        before[corner] = []
        for sample in range(1, samples + 1):
            log = os.path.join(data, "trim", f"{corner}_sample_{sample}.log")
            value = read_log_figure(log, "offset_before_mv")
            expected = before_magnitude[corner][sample - 1]
            if abs(abs(value) - expected) > 1e-6 * max(1.0, expected):
                raise DatasheetError(f"{log}: offset_before_mv {value} disagrees with values.csv ({expected})")
            before[corner].append(value)
    return before, after


def plot_trim(data, out, stamp, figures, samples):
    print("plotting the offsets of the trim runs")
    before, after = trim_offsets(data, samples)
    figure, (before_axes, after_axes) = plt.subplots(1, 2, figsize=ONE_PANEL)
    spread = np.linspace(-0.15, 0.15, samples)
    for place, corner in enumerate(CORNERS):
        sample_before, worst_before = largest_magnitude(before[corner])
        sample_after, worst_after = largest_magnitude(after[corner])
        mean, three_sigma = offset_spread(before[corner])
        figures.append((f"offset before the search, mean of {samples} samples", corner, mean, "mV"))
        figures.append((f"offset before the search, 3 sigma of {samples} samples", corner, three_sigma, "mV"))
        figures.append((f"offset before the search, largest of {samples} samples (sample {sample_before})",
                        corner, worst_before, "mV"))
        figures.append((f"|offset| after the search, largest of {samples} samples (sample {sample_after})",
                        corner, worst_after, "mV"))
        before_axes.plot(place + spread, before[corner], "o", markersize=2.5, color=COLOURS[corner])
        before_axes.hlines([mean - three_sigma, mean, mean + three_sigma], place - 0.3, place + 0.3,
                           colors="0.3", linewidths=[0.8, 0.5, 0.8])
        after_axes.plot(place + spread, after[corner], "o", markersize=2.5, color=COLOURS[corner])
    # mark the trimmed offset's limit, with room for a sample above it
    after_axes.axhline(0.6, color="tab:red", linewidth=0.8, linestyle="--")
    after_axes.text(2.4, 0.57, "limit 0.6 mV", fontsize=6.5, ha="right", va="top", color="tab:red")
    after_axes.set_ylim(0, max(0.65, 1.05 * max(max(values) for values in after.values())))
    before_axes.axhline(0, color="0.5", linewidth=0.6)
    before_axes.set_ylabel("OUT - INP at code 64 (mV)")
    after_axes.set_ylabel("|OUT - INP| after DONE (mV)")
    before_axes.set_title("before the search (bars: mean, +/-3 sigma)", fontsize=9)
    after_axes.set_title("after the search", fontsize=9)
    for axes in (before_axes, after_axes):
        axes.set_xticks(range(len(CORNERS)), CORNERS, fontsize=7)
        axes.set_xlim(-0.5, len(CORNERS) - 0.5)
        axes.grid(True, axis="y", linewidth=0.3)
    figure.suptitle(f"Offset at VDD/2, {samples} mismatch samples a corner", fontsize=10)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.86, bottom=0.22, wspace=0.35)
    command = sim_command(PROJECT, "trim", CORNERS, samples)
    check_sample_files(os.path.join(data, "trim"), ".cells", CORNERS, samples)
    cells = [os.path.join(data, "trim", f"{corner}_sample_{sample}.cells")
             for corner in CORNERS for sample in range(1, samples + 1)]
    save(figure, os.path.join(out, "datasheet_trim.png"), command,
         stamp.footnote(command, cells, f"{samples} mismatch samples a corner"))


def plot_drift(data, out, stamp, figures, samples):
    print("plotting the trimmed offset over the common mode")
    figure, axes = plt.subplots(figsize=ONE_PANEL)
    for suffix in (".txt", ".cells"):
        check_sample_files(os.path.join(data, "drift"), suffix, ["tt"], samples)
    largest = {}
    for sample in range(1, samples + 1):
        cm, offset = drift_curve(os.path.join(data, "drift", f"tt_sample_{sample}.txt"))
        largest[sample] = float(np.abs(offset).max())
        axes.plot(cm, offset, color="tab:blue", linewidth=0.7)
    sample, value = worst(largest, "max")
    figures.append((f"trimmed offset over the common mode, largest of {samples} samples (sample {sample})",
                    "tt", value, "mV"))
    axes.axhline(0, color="0.5", linewidth=0.6)
    axes.set_xlabel("common mode IN (V)")
    axes.set_ylabel("OUT - IN after the search (mV)")
    axes.set_title(f"Trimmed offset over the common mode, code held from VDD/2, {samples} samples, tt",
                   fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.22)
    command = sim_command(PROJECT, "drift", ["tt"])
    cells = [os.path.join(data, "drift", f"tt_sample_{sample}.cells") for sample in range(1, samples + 1)]
    save(figure, os.path.join(out, "datasheet_drift.png"), command, stamp.footnote(command, cells))


def plot_fullrange(data, out, stamp, figures, samples):
    print("plotting the follower error over the common mode after each search")
    curves = sweep_runs(data, samples)
    figure, panels = plt.subplots(len(SWEEP_MODES), 1, sharex=True, figsize=PANELS)
    for axes, (mode, step, _, name, searched) in zip(panels, SWEEP_MODES):
        sample, largest, at = worst_sample(curves[mode])
        figures.append((f"follower error over the common mode, {name}, largest of {samples} samples "
                        f"(sample {sample}, at {at:.2f} V)", "tt", largest, "mV"))
        cm = curves[mode][0][0]
        errors = np.array([error for _, error in curves[mode]])
        # shade every sample's span, then the median and the worst sample
        axes.fill_between(cm, errors.min(axis=0), errors.max(axis=0), color="tab:blue", alpha=0.25,
                          linewidth=0, label=f"span of the {samples} samples")
        axes.plot(cm, np.median(errors, axis=0), color="tab:blue", linewidth=0.8, linestyle="--",
                  label="median")
        axes.plot(cm, curves[mode][sample - 1][1], color="tab:red", linewidth=1.0,
                  label=f"worst, sample {sample}: {largest:.3f} mV at {at:.2f} V")
        axes.set_ylim(bottom=0)
        axes.set_ylabel("|OUT - INP| (mV)")
        axes.set_title(f"{name}: {searched} searched ({step * 1e3:g} mV steps)", fontsize=8)
        axes.legend(fontsize=6.5, loc="best")
        axes.grid(True, linewidth=0.3)
    panels[-1].set_xlabel("common mode INP (V)")
    figure.suptitle(f"Follower error with the codes held, {samples} samples at {CORNER_NAMES['tt']}, "
                    "10 kOhm || 10 pF", fontsize=9)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.9, bottom=0.19, hspace=0.3)
    command = sim_command(PROJECT, "sweep", ["tt"], samples)
    check_sample_files(os.path.join(data, "sweep"), ".cells", ["tt"], samples)
    cells = [os.path.join(data, "sweep", f"tt_sample_{sample}.cells") for sample in range(1, samples + 1)]
    save(figure, os.path.join(out, "datasheet_fullrange.png"), command,
         stamp.footnote(command, cells, f"{samples} mismatch samples at tt"))


def write_figures(path, figures):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["figure", "corner", "value", "unit"])
        for name, corner, value, unit in figures:
            writer.writerow([name, corner, "" if value is None else f"{value:.4g}", unit])
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="kohl_rail datasheet plots")
    parser.add_argument("data", help="folder of the collected runs (build/datasheet)")
    parser.add_argument("out", help="folder of the PNGs (doc)")
    parser.add_argument("--trim-samples", type=int, default=64, help="mismatch samples a corner of the trim runs")
    parser.add_argument("--sweep-samples", type=int, default=64, help="mismatch samples of the sweep runs")
    parser.add_argument("--drift-samples", type=int, default=16, help="mismatch samples of the drift runs")
    args = parser.parse_args(argv)

    # read the commit once, then draw every plot
    try:
        stamp = Stamp(datetime.datetime.now(datetime.timezone.utc).date().isoformat(), git_commit())
        figures = []
        plot_gain_phase(args.data, args.out, stamp, figures)
        plot_follower_error(args.data, args.out, stamp, figures)
        plot_trim(args.data, args.out, stamp, figures, args.trim_samples)
        plot_search(args.data, args.out, stamp, figures)
        plot_step(args.data, args.out, stamp, figures)
        plot_supply(args.data, args.out, stamp, figures)
        plot_drift(args.data, args.out, stamp, figures, args.drift_samples)
        plot_fullrange(args.data, args.out, stamp, figures, args.sweep_samples)
        write_figures(os.path.join(args.data, "figures.csv"), figures)
    except DatasheetError as error:
        sys.exit(f"plot_datasheet: {error}")
    for name, corner, value, unit in figures:
        shown = "none" if value is None else f"{value:.4g}"
        print(f"  {corner:8s} {name}: {shown} {unit}")


if __name__ == "__main__":
    main()
