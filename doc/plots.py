"""Datasheet curves drawn from the result folders of a sign-off run."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches import if_response_post, system, tester, trimmed  # noqa: E402
from measure import MeasureError, parse_figures, read_wrdata, s11_max_db  # noqa: E402
from measure.checks import parse_number  # noqa: E402

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "downmixer.limits.toml"
CORNERS = ("tt", "slow", "fast")
TRIM_CORNERS = ("slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
BAND_GHZ = {"3p1": 3.1, "4p5": 4.5, "6p5": 6.5, "8p5": 8.5, "10p6": 10.6}
SWEEP_GHZ = [frequency / 1e9 for frequency in trimmed.SWEEP]
RF_TOP_GHZ = 10.6
# Figures print with four digits, so a row's gain and the sweep's differ by rounding alone.
AGREEMENT_DB = 0.01
TARGET_DB = tester.TARGET_DBM - tester.RF_DBM
CODES = 32
SIZE = (6, 4)
DPI = 100


def read_text(path):
    try:
        return path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def spec_limits():
    """The specification's gain_6g5 band and s11 limit."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(read_text(LIMITS))["spec"]}
        return (rows["gain_6g5"]["min"], rows["gain_6g5"]["max"]), rows["s11"]["max"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise MeasureError(f"{LIMITS} gives no gain_6g5 band or s11 limit: {error}") from error


def core_view(folder):
    """extracted or schematic, as the run's cells file says of mixer_core."""
    lines = read_text(folder / "cells.spice").splitlines()
    if "* mixer_core, extracted by Magic" in lines:
        return "extracted"
    if "* mixer_core" in lines:
        return "schematic"
    raise MeasureError(f"{folder / 'cells.spice'} holds no mixer_core")


def source(folders, run):
    views = {core_view(folder) for folder in folders}
    if len(views) != 1:
        raise MeasureError(f"the runs {', '.join(map(str, folders))} mix the extracted and the schematic core")
    blocks = "extracted core, other blocks schematic" if views == {"extracted"} else "all blocks schematic"
    return f"Transistors, {blocks}, {run}"


def run_name(text):
    """The run as its command and commit; a folder would name one machine."""
    text = " ".join(text.split())
    if not text:
        raise MeasureError("--run is empty; give the command and the commit, as in 'make signoff at 687d1a0'")
    if re.search(r"(^|\s)[~/]", text):
        raise MeasureError(f"--run {text!r} holds a folder; give the command and the commit")
    if not re.search(r"\b[0-9a-f]{7,40}\b", text):
        raise MeasureError(f"--run {text!r} names no commit; give the command and the commit")
    return text


def integer(value, name):
    if value != int(value):
        raise MeasureError(f"{name} = {value} is not an integer")
    return int(value)


def band_gains(folder):
    """Trimmed gain in dB at each band frequency, and the latched code."""
    names = ["gain_6p5_db", "code"] + [f"dev_{name}_db" for name in BAND_GHZ if name != "6p5"]
    figures = parse_figures(read_text(folder / "command.log"), names)
    centre = figures["gain_6p5_db"]
    gains = [centre + (0.0 if name == "6p5" else figures[f"dev_{name}_db"]) for name in BAND_GHZ]
    return np.array(gains), integer(figures["code"], f"code in {folder}")


def sweep_gains(folder, band):
    """Trimmed gain in dB at each frequency of the dense sweep, checked against the rows' gains."""
    names = [f"band_{trimmed.frequency_label(frequency)}_db" for frequency in trimmed.SWEEP]
    figures = parse_figures(read_text(folder / "command.log"), names)
    for name, gain in zip(BAND_GHZ, band):
        swept = figures[f"band_{name}_db"]
        if abs(swept - gain) > AGREEMENT_DB:
            raise MeasureError(f"{folder}: band_{name}_db = {swept:g} differs from the rows' {gain:.4g} dB")
    return np.array([figures[name] for name in names])


def trim_folder(spec, corner):
    """The trim bench's run of a corner, at one temperature and supply."""
    folders = [path for path in (spec / "trim").glob(f"{corner}_temp_*") if "_sample_" not in path.name]
    if len(folders) != 1:
        raise MeasureError(f"expected one trim run of corner {corner} in {spec / 'trim'}, found {len(folders)}")
    match = re.fullmatch(rf"{corner}_temp_(-?[\d.]+)_vdd_([\d.]+)", folders[0].name)
    if not match:
        raise MeasureError(f"trim run folder {folders[0]} is not named CORNER_temp_T_vdd_V")
    return folders[0], f"{match.group(1)} C, {match.group(2)} V"


def code_gains(folder):
    """Gain in dB at each fixed code, and the code that the logic latched."""
    path = folder / "command.log"
    text = read_text(path)
    gains = {}
    for line in text.splitlines():
        if not re.match(r"code\s+\d", line):
            continue
        match = re.fullmatch(r"code +(\d+): +(\S+) dB", line)
        if not match:
            raise MeasureError(f"{path}: garbled line {line!r}")
        code = int(match.group(1))
        if code in gains:
            raise MeasureError(f"{path}: code {code} appears twice")
        gains[code] = parse_number(match.group(2), f"{path}, code {code}")
    missing = sorted(set(range(CODES)) - set(gains))
    if missing:
        raise MeasureError(f"{path}: lacks the gain at codes {missing}")
    if len(gains) != CODES:
        raise MeasureError(f"{path}: holds codes beyond {CODES - 1}")
    latched = integer(parse_figures(text, ["code"])["code"], f"code in {path}")
    return np.array([gains[code] for code in range(CODES)]), latched


def s11_db(folder):
    """Frequency in GHz, |S11| in dB, and its largest value over the band."""
    data = read_wrdata(folder / "s11.txt", ["s_1_1"])
    frequency, s11 = data["frequency"], data["s_1_1"]
    if not np.iscomplexobj(s11):
        raise MeasureError(f"{folder / 's11.txt'} holds s_1_1 as one real column, not real and imaginary")
    largest = s11_max_db(frequency, s11, 3.1e9, 10.6e9)
    return frequency / 1e9, 20 * np.log10(np.abs(s11)), largest


def if_gains(folder):
    """IF frequency in GHz and conversion gain in dB at each IF tone of the IF-response bench."""
    names = [f"gain_if_{label}_db" for _, label in if_response_post.IFS]
    figures = parse_figures(read_text(folder / "post.log"), names)
    frequency = np.array([frequency / 1e9 for frequency, _ in if_response_post.IFS])
    return frequency, np.array([figures[name] for name in names])


def vddd(folder):
    match = re.search(r"^\.param\s+vddd\s*=\s*(\S+)\s*$", read_text(folder / "header.spice"), re.MULTILINE)
    if not match:
        raise MeasureError(f"{folder / 'header.spice'} sets no vddd")
    return parse_number(match.group(1), f"vddd in {folder / 'header.spice'}")


def trim_sequence(folder):
    """Time, IF differential voltage, done, and the code at each clock cycle's middle.

    A cycle whose T pins hold an undecided level gets None for its code.
    """
    pins = [f"v({pin})" for pin in tester.PINS]
    data = read_wrdata(folder / "system" / "result.txt", pins + ["v(done)", "v(ifp)", "v(ifn)"])
    high = vddd(folder)
    t = data["time"]
    cycles = int(t[-1] / tester.CLOCK_PERIOD - 0.5) + 1
    if t[-1] < 0.5 * tester.CLOCK_PERIOD:
        raise MeasureError(f"{folder} holds less than one clock cycle")

    codes = []
    for cycle in range(cycles):
        try:
            codes.append(tester.code_at(data, (cycle + 0.5) * tester.CLOCK_PERIOD, high))
        except MeasureError:
            codes.append(None)
    return t, data["v(ifp)"] - data["v(ifn)"], data["v(done)"], codes


def finish(figure, axes, title, caption, path, run):
    axes.set_title(f"{title}\n{caption}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Title": title, "Description": f"Generated by doc/plots.py from {run}"})
    plt.close(figure)


def draw_gain_band(bands, dense, limits, caption, path, run):
    figure, axes = plt.subplots(figsize=SIZE)
    rows = list(BAND_GHZ.values())
    axes.axhspan(limits[0], limits[1], color="0.93", linewidth=0)
    axes.text(rows[0], limits[1], " gain limits at 6.5 GHz", va="top", fontsize=8, color="0.45")
    axes.axvspan(RF_TOP_GHZ, SWEEP_GHZ[-1], color="0.85", alpha=0.5, linewidth=0)
    axes.text(SWEEP_GHZ[-1], limits[1], "above the band ", ha="right", va="top", fontsize=8, color="0.45")
    for frequency in rows:
        axes.axvline(frequency, color="0.7", linewidth=0.6, linestyle=":")
    for corner, (gains, code) in bands.items():
        axes.plot(SWEEP_GHZ, dense[corner], ".-", color=COLOURS[corner], label=f"{corner}, code {code}")
        axes.plot(rows, gains, "o", color=COLOURS[corner], markersize=8, markerfacecolor="none")
    axes.plot([], [], "o", color="0.3", markersize=8, markerfacecolor="none", label="row frequencies")
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_xlim(SWEEP_GHZ[0] - 0.2, SWEEP_GHZ[-1] + 0.2)
    axes.set_xticks(rows + [SWEEP_GHZ[-1]])
    axes.legend(fontsize=8, loc="lower left")
    finish(figure, axes, "Trimmed conversion gain, LO 0.5 GHz below RF", caption, path, run)


def draw_gain_code(sweeps, caption, path, run):
    figure, axes = plt.subplots(figsize=SIZE)
    codes = np.arange(CODES)
    axes.axhline(TARGET_DB, color="0.6", linewidth=0.8, linestyle="--")
    axes.text(CODES - 1, TARGET_DB, f"target {TARGET_DB:.1f} dB ", ha="right", va="bottom", fontsize=8, color="0.45")
    for corner, (gains, latched, conditions) in sweeps.items():
        axes.plot(codes, gains, ".-", color=COLOURS[corner], label=f"{corner}, {conditions}, latched code {latched}")
        axes.plot(latched, gains[latched], "o", color=COLOURS[corner], markersize=9, markerfacecolor="none")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Conversion gain at 6.5 GHz (dB)")
    axes.set_xlim(-0.5, CODES - 0.5)
    axes.legend(fontsize=8, loc="lower left")
    finish(figure, axes, "Gain against trim code, LO at 6.0 GHz", caption, path, run)


def draw_s11(curves, limit, caption, path, run):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    axes.text(3.1, limit, f" limit {limit:g} dB", va="bottom", fontsize=8, color="tab:red")
    for corner, (frequency, magnitude, largest) in curves.items():
        axes.plot(frequency, magnitude, color=COLOURS[corner], label=f"{corner}, largest {largest:.2f} dB")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|S11| (dB)")
    axes.set_xlim(3.1, 10.6)
    axes.legend(fontsize=8, loc="upper right", bbox_to_anchor=(1.0, 0.93))
    finish(figure, axes, "RF-port S11, LO static", caption, path, run)


def draw_if_response(curves, caption, path, run):
    figure, axes = plt.subplots(figsize=SIZE)
    edges = [frequency / 1e9 for frequency, label in if_response_post.IFS if label in if_response_post.CHANNEL_EDGES]
    axes.axvspan(*edges, color="0.9", linewidth=0)
    axes.text(edges[0], 0.02, " UWB channel", transform=axes.get_xaxis_transform(), fontsize=8, color="0.45")
    for corner, (frequency, gains) in curves.items():
        centre = gains[list(frequency).index(tester.IF_HZ / 1e9)]
        axes.plot(frequency, gains, ".-", color=COLOURS[corner], label=corner)
        axes.hlines([centre - 1.0, centre + 1.0], *edges, color=COLOURS[corner], linewidth=0.8, linestyle=":")
    axes.set_xlabel("IF frequency (GHz)")
    axes.set_ylabel("Conversion gain at code 16 (dB)")
    axes.legend(fontsize=8, loc="lower left")
    finish(figure, axes, "Gain against IF frequency, LO at 6.0 GHz, dotted: +/-1 dB of the 0.5 GHz gain", caption,
           path, run)


def draw_trim_sequence(sequence, caption, path, run):
    t, if_voltage, done, codes = sequence
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    ns = t * 1e9

    # The IF tone is denser than the pixels and draws a moire, so each IF period is drawn as its extremes.
    periods = int(np.ceil(t[-1] * tester.IF_HZ))
    bins = np.minimum((t * tester.IF_HZ).astype(int), periods - 1)
    low = np.full(periods, np.inf)
    high = np.full(periods, -np.inf)
    np.minimum.at(low, bins, if_voltage * 1e3)
    np.maximum.at(high, bins, if_voltage * 1e3)
    filled = np.isfinite(low)
    centres = (np.arange(periods) + 0.5) / tester.IF_HZ * 1e9
    top.fill_between(centres[filled], low[filled], high[filled], color="tab:blue", linewidth=0)
    swing = max(high[filled].max(), -low[filled].min())
    top.set_ylim(-1.1 * swing, 1.6 * swing)
    for step in range(tester.STEPS):
        start, stop = tester.detect_window(step)
        top.axvspan(start * 1e9, stop * 1e9, color="0.8", linewidth=0)
    top.text(tester.detect_window(0)[0] * 1e9, 1.15 * swing, "tester reads", fontsize=8, color="0.3")
    top.axvspan(system.IF_WINDOW[0] * 1e9, system.IF_WINDOW[1] * 1e9, color="tab:green", alpha=0.3, linewidth=0)
    top.text(system.IF_WINDOW[1] * 1e9, 1.15 * swing, "gain read ", ha="right", fontsize=8, color="tab:green")
    top.set_ylabel("ifp - ifn (mV)")

    period = tester.CLOCK_PERIOD * 1e9
    edges = np.arange(len(codes) + 1) * period
    values = [np.nan if code is None else code for code in codes]
    bottom.stairs(values, edges, baseline=None, color="tab:blue", linewidth=1.5, label="code on T[4:0]")
    for cycle, code in enumerate(codes):
        if code is None:
            bottom.axvspan(edges[cycle], edges[cycle + 1], color="tab:red", alpha=0.3, linewidth=0)
    if None in codes:
        bottom.plot([], [], "s", color="tab:red", alpha=0.3, label="undecided level")
    bottom.set_ylabel("Code")
    bottom.set_ylim(-1, CODES)
    bottom.set_yticks([0, 8, 16, 24, 31])
    bottom.set_xlabel("Time (ns)")
    bottom.set_xlim(0, ns[-1])
    level = bottom.twinx()
    level.plot(ns, done, color="tab:orange", linewidth=1, label="done")
    level.set_ylabel("done (V)")
    lines, labels = bottom.get_legend_handles_labels()
    more_lines, more_labels = level.get_legend_handles_labels()
    bottom.legend(lines + more_lines, labels + more_labels, fontsize=8, loc="upper left")
    finish(figure, top, "Production trim at tt, IF extremes of each period, code at mid-cycle", caption, path, run)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", type=Path, required=True, help="folder of a signoff run, holding spec/")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNG files")
    parser.add_argument("--run", required=True, help="the run's command and commit, as in 'make signoff at 687d1a0'")
    options = parser.parse_args(arguments)
    spec = options.results / "spec"

    try:
        run = run_name(options.run)
        gain_limits, s11_limit = spec_limits()
        bands = {corner: band_gains(spec / "trimmed" / corner) for corner in CORNERS}
        dense = {corner: sweep_gains(spec / "trimmed" / corner, bands[corner][0]) for corner in CORNERS}
        trims = {corner: trim_folder(spec, corner) for corner in TRIM_CORNERS}
        sweeps = {corner: (*code_gains(folder), conditions) for corner, (folder, conditions) in trims.items()}
        curves = {corner: s11_db(spec / "s11" / corner) for corner in CORNERS}
        sequence = trim_sequence(spec / "system" / "tt")
        responses = {corner: if_gains(spec / "if_response" / corner) for corner in CORNERS}
        captions = {
            "gain_band": source([spec / "trimmed" / corner for corner in CORNERS], run),
            "gain_code": source([folder for folder, _ in trims.values()], run),
            "s11": source([spec / "s11" / corner for corner in CORNERS], run),
            "trim_sequence": source([spec / "system" / "tt"], run),
            "if_response": source([spec / "if_response" / corner for corner in CORNERS], run),
        }
    except MeasureError as error:
        sys.exit(f"plots: {error}")
    undecided = sequence[3].count(None)
    if undecided:
        print(f"plots: {undecided} clock cycles of the trim hold an undecided level, drawn shaded", file=sys.stderr)

    options.out.mkdir(parents=True, exist_ok=True)
    draw_gain_band(bands, dense, gain_limits, captions["gain_band"], options.out / "gain_band.png", run)
    draw_gain_code(sweeps, captions["gain_code"], options.out / "gain_code.png", run)
    draw_s11(curves, s11_limit, captions["s11"], options.out / "s11.png", run)
    draw_trim_sequence(sequence, captions["trim_sequence"], options.out / "trim_sequence.png", run)
    draw_if_response(responses, captions["if_response"], options.out / "if_response.png", run)


if __name__ == "__main__":
    main()
