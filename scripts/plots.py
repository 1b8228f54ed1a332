#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import io
import json
import math
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from divtail import enc  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CORNER_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green", "ff_hot": "tab:orange"}
NOMINAL_PF = 5
CHARGE_START = 300e-9
SIGNOFF_SOURCE = "sign-off bench {}, schematic cells with the extracted follower and shaper"
PILEUP_COLUMNS = ["rate_hz", "vtcd", "peak_error_mean_pct", "peak_error_rms_pct", "baseline_mv", "dc_expected_mv"]
FIGURE_SIZE = (8, 5)
DPI = 100
DEFAULT_PLOTS = ["delta", "tail", "noise", "layout"]
ALL_PLOTS = DEFAULT_PLOTS + ["pileup"]


class PlotInputError(Exception):
    """Input that a plot can't be drawn from."""


def run_folder(runs, bench, corner):
    for root in runs:
        folder = os.path.join(root, bench, corner)
        if os.path.isdir(folder):
            return folder
    raise PlotInputError(f"no run folder {bench}/{corner} under {', '.join(runs)} "
                         f"(run make signoff, or signoff sim for bench {bench} at {corner})")


def read_trace(path, what):
    try:
        rows = enc.read_columns(path, what)
    except enc.EncInputError as error:
        raise PlotInputError(str(error)) from None
    if not all(later[0] > earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise PlotInputError(f"{path}: time does not rise")
    return rows


def read_spectrum(path):
    try:
        return enc.read_spectrum(path)
    except enc.EncInputError as error:
        raise PlotInputError(str(error)) from None


def read_figures(path):
    """Figures printed as 'name = number' in a run's log."""
    if not os.path.isfile(path):
        raise PlotInputError(f"{path}: missing log")
    figures = {}
    pattern = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
    with open(path, encoding="ascii", errors="replace") as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    return figures


def need_figure(figures, name, path):
    if name not in figures:
        raise PlotInputError(f"{path}: no figure {name}")
    return figures[name]


def new_figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=FIGURE_SIZE, dpi=DPI)
    return figure, axes


def save(figure, caption, out, name):
    figure.text(0.01, 0.01, caption, fontsize=8, color="dimgray", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    os.makedirs(out, exist_ok=True)
    path = os.path.join(out, name)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI)
    plt.close(figure)

    # Store a 256-colour palette to keep the files small
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=256, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE).save(path, optimize=True)
    print(f"plots: wrote {path} ({os.path.getsize(path) / 1000:.0f} kB)")


# Delta response at the corners

def plot_delta(args):
    traces = []
    for corner in CORNERS:
        folder = run_folder(args.runs, "delta", corner)
        log = os.path.join(folder, "run.log")
        figures = read_figures(log)
        gain = need_figure(figures, "gain_mv_per_fc", log)
        peaking = need_figure(figures, "peaking_ns", log)
        trace = read_trace(os.path.join(folder, "delta.dat"), "delta response")
        traces.append((corner, gain, peaking, trace))

    figure, axes = new_figure()
    for corner, gain, peaking, trace in traces:
        times = [(t - CHARGE_START) * 1e9 for t, _ in trace]
        volts = [v * 1e3 for _, v in trace]
        axes.plot(times, volts, color=CORNER_COLOURS[corner], linewidth=1.2,
                  label=f"{corner}: {gain:.1f} mV/fC, peak at {peaking:.1f} ns")
    axes.set_xlim(-20, 400)
    axes.set_xlabel("time from the charge (ns)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title("Delta response, 25,000 e at 5 pF, tail cancellation on")
    axes.axhline(0, color="gray", linewidth=0.5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=9)
    save(figure, "Source: " + SIGNOFF_SOURCE.format("delta"), args.out, "delta.png")


# Tail response with and without cancellation

def plot_tail(args):
    folder = run_folder(args.runs, "tail", "tt")
    log = os.path.join(folder, "run.log")
    figures = read_figures(log)
    runs = []
    for suffix, name, colour, label in [
        ("_off", "tail_off.dat", "tab:red", "VTCD at VSS (cancellation off), residue {:.1f} %"),
        ("", "tail_on.dat", "black", "VTCD at VDD (cancellation on), residue {:.2f} %"),
    ]:
        residue = need_figure(figures, f"residue{suffix}_pct", log)
        late = (need_figure(figures, f"trise{suffix}", log) + need_figure(figures, f"tfall{suffix}", log)) / 2 + 200e-9
        volts = need_figure(figures, f"vlate{suffix}", log)
        trace = read_trace(os.path.join(folder, name), "tail response")
        runs.append((trace, (late, volts), colour, label.format(residue)))

    figure, axes = new_figure()
    for trace, (late, volts), colour, label in runs:
        axes.plot([(t - CHARGE_START) * 1e6 for t, _ in trace], [v * 1e3 for _, v in trace],
                  color=colour, linewidth=1.2, label=label)
        axes.plot([(late - CHARGE_START) * 1e6], [volts * 1e3], marker="o", color=colour, markersize=5)
    axes.set_xlim(-0.05, 2.0)
    axes.set_xlabel("time from the charge (µs)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title("Response to 250,000 e with a 200 ns ion tail at tt")
    axes.axhline(0, color="gray", linewidth=0.5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=9)
    save(figure, "Source: " + SIGNOFF_SOURCE.format("tail") + ", residue (dots) 200 ns after the peak",
         args.out, "tail.png")


# Output noise and ENC

def read_enc_points(folder):
    log = os.path.join(folder, "post.log")
    if not os.path.isfile(log):
        raise PlotInputError(f"{log}: missing ENC output of enc.py")
    points = []
    pattern = re.compile(r"^enc_([0-9.]+)pf_e = ([-+0-9.eE]+)$")
    with open(log, encoding="ascii", errors="replace") as handle:
        for line in handle:
            match = pattern.match(line.strip())
            if match:
                points.append((float(match.group(1)), float(match.group(2))))
    if len(points) < 2:
        raise PlotInputError(f"{log}: holds {len(points)} enc_<C>pf_e figures, needs at least 2")
    return sorted(points)


def plot_noise(args):
    corners = []
    for corner in CORNERS:
        folder = run_folder(args.runs, "noise", corner)
        spectrum = read_spectrum(os.path.join(folder, f"noise_{NOMINAL_PF}p.dat"))
        corners.append((corner, spectrum, read_enc_points(folder)))

    figure, (density_axes, enc_axes) = new_figure(2)
    for corner, spectrum, points in corners:
        colour = CORNER_COLOURS[corner]
        density_axes.loglog([f for f, _ in spectrum], [d * 1e9 for _, d in spectrum],
                            color=colour, linewidth=1.2, label=corner)
        enc_axes.plot([c for c, _ in points], [e for _, e in points], marker="o",
                      color=colour, linewidth=1.2, label=corner)
    density_axes.set_xlabel("frequency (Hz)")
    density_axes.set_ylabel("output noise (nV/√Hz)")
    density_axes.set_title(f"Differential output noise, {NOMINAL_PF} pF")
    density_axes.grid(alpha=0.3, which="both")
    density_axes.legend(fontsize=9)
    enc_axes.set_xlabel("detector capacitance (pF)")
    enc_axes.set_ylabel("ENC (e rms)")
    enc_axes.set_title("Equivalent noise charge")
    enc_axes.set_xlim(0, None)
    enc_axes.set_ylim(0, None)
    enc_axes.grid(alpha=0.3)
    enc_axes.legend(fontsize=9)
    save(figure, "Source: " + SIGNOFF_SOURCE.format("noise") + ", ENC from divtail/enc.py", args.out, "noise.png")


# Pile-up from the model

def vtcd_state(value):
    """Sort rank, colour and legend label of one VTCD column value."""
    text = value.strip().lower()
    if text in ("0", "0.0", "off", "vss", "low", "false"):
        return 1, "tab:red", "VTCD at VSS (cancellation off)"
    if text in ("1", "on", "vdd", "high", "true"):
        return 0, "black", "VTCD at VDD (cancellation on)"
    return 2, None, f"VTCD {value.strip()}"


def read_pileup(path):
    if not os.path.isfile(path):
        raise PlotInputError(f"{path}: missing pile-up table (run make pileup)")
    with open(path, newline="", encoding="ascii", errors="replace") as handle:
        reader = csv.DictReader(handle)
        columns = [name.strip() for name in (reader.fieldnames or [])]
        missing = [name for name in PILEUP_COLUMNS if name not in columns]
        if missing:
            raise PlotInputError(f"{path}: missing column {', '.join(missing)} (has {', '.join(columns) or 'none'})")
        states = {}
        for number, row in enumerate(reader, start=2):
            row = {(key or "").strip(): (value or "").strip() for key, value in row.items()}
            try:
                values = {name: float(row[name]) for name in PILEUP_COLUMNS if name != "vtcd"}
            except ValueError:
                raise PlotInputError(f"{path}:{number}: a needed column is not numeric") from None
            if not all(math.isfinite(value) for value in values.values()):
                raise PlotInputError(f"{path}:{number}: a needed column is not finite")
            if values["rate_hz"] <= 0:
                raise PlotInputError(f"{path}:{number}: rate_hz {values['rate_hz']:g} is not positive")
            states.setdefault(row["vtcd"], []).append(values)
    if not states:
        raise PlotInputError(f"{path}: no data rows")
    return {state: sorted(rows, key=lambda values: values["rate_hz"]) for state, rows in states.items()}


def plot_pileup(args):
    states = read_pileup(args.csv)

    figure, (error_axes, baseline_axes) = new_figure(2)
    ordered = sorted(states, key=lambda state: vtcd_state(state)[::2])
    for index, state in enumerate(ordered):
        _, colour, label = vtcd_state(state)
        rows = states[state]
        rates = [values["rate_hz"] for values in rows]
        error_axes.errorbar(rates, [values["peak_error_mean_pct"] for values in rows],
                            yerr=[values["peak_error_rms_pct"] for values in rows],
                            color=colour, marker="o", capsize=3, linewidth=1.2, label=label)
        line, = baseline_axes.plot(rates, [values["baseline_mv"] for values in rows],
                                   color=colour, marker="o", linewidth=1.2, label=label)
        baseline_axes.plot(rates, [values["dc_expected_mv"] for values in rows], color=line.get_color(),
                           linestyle="--", linewidth=1.0, label="expected DC shift" if index == 0 else None)
    error_axes.set_xscale("log")
    error_axes.set_xlabel("rate (Hz)")
    error_axes.set_ylabel("peak error (%), mean and rms")
    error_axes.set_title("Pile-up in the model: peak error")
    error_axes.axhline(0, color="gray", linewidth=0.5)
    error_axes.grid(alpha=0.3, which="both")
    error_axes.legend(fontsize=8)
    baseline_axes.set_xscale("log")
    baseline_axes.set_xlabel("rate (Hz)")
    baseline_axes.set_ylabel("baseline shift (mV)")
    baseline_axes.set_title("Pile-up in the model: baseline")
    baseline_axes.grid(alpha=0.3, which="both")
    baseline_axes.legend(fontsize=8)
    save(figure, f"Source: real-number model of the channel, {args.csv}", args.out, "pileup.png")


# Drawn core

def plot_layout(args):
    index = os.path.join(args.pictures, "layout.json")
    if not os.path.isfile(index):
        raise PlotInputError(f"{index}: missing (run $PYTHON_EXE scripts/layout_png.py)")
    with open(index) as handle:
        pictures = json.load(handle)
    if not pictures:
        raise PlotInputError(f"{index}: lists no cells")
    images = []
    for picture in pictures:
        if not os.path.isfile(picture["png"]):
            raise PlotInputError(f"{picture['png']}: missing picture of {picture['cell']}")
        images.append((picture, plt.imread(picture["png"])))

    # Place the cells side by side on one scale
    figure, axes = new_figure()
    gap = 0.1 * sum(picture["width_um"] for picture, _ in images)
    tallest = max(picture["height_um"] for picture, _ in images)
    left = 0.0
    for picture, image in images:
        width, height = picture["width_um"], picture["height_um"]
        axes.imshow(image, extent=(left, left + width, 0, height), interpolation="antialiased")
        axes.text(left + width / 2, height + 0.02 * tallest, f"{picture['cell']}\n{width:.1f} × {height:.1f} µm",
                  ha="center", va="bottom", fontsize=10)
        left += width + gap

    # Draw a scale bar under the cells
    bar = 50 if left > 200 else 10
    axes.plot([0, bar], [-0.06 * tallest] * 2, color="black", linewidth=3, solid_capstyle="butt")
    axes.text(bar / 2, -0.08 * tallest, f"{bar} µm", ha="center", va="top", fontsize=9)
    axes.set_xlim(-0.02 * left, left - gap + 0.02 * left)
    axes.set_ylim(-0.14 * tallest, 1.16 * tallest)
    axes.set_aspect("equal")
    axes.axis("off")
    axes.set_title("Drawn core")
    save(figure, "Source: GDS under build/layout, drawn by the layout scripts and rendered with KLayout",
         args.out, "layout.png")


PLOTTERS = {"delta": plot_delta, "tail": plot_tail, "noise": plot_noise, "layout": plot_layout, "pileup": plot_pileup}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the sign-off's run folders.")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"any of {', '.join(ALL_PLOTS)} (default: {' '.join(DEFAULT_PLOTS)})")
    parser.add_argument("--runs", action="append", metavar="DIR",
                        help="folder with BENCH/CORNER run folders, repeatable, first hit wins "
                             "(default: build/signoff/divtail/spec)")
    parser.add_argument("--csv", default="build/pileup/pileup.csv", help="pile-up table of the model")
    parser.add_argument("--pictures", default="build/plots", help="folder of scripts/layout_png.py's output")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    args = parser.parse_args(argv)
    args.runs = args.runs or ["build/signoff/divtail/spec"]
    plots = args.plots or DEFAULT_PLOTS
    unknown = [name for name in plots if name not in PLOTTERS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}; choose from {', '.join(ALL_PLOTS)}")

    failed = []
    for name in plots:
        print(f"plots: drawing {name}")
        try:
            PLOTTERS[name](args)
        except PlotInputError as error:
            print(f"plots: error: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: error: no plot drawn for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
