"""Draws the held node's settling while S2 auto-zeroes the comparator, from the autozero bench's
autozero_settling.txt and the figures in the run.log of its run folder."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import plot_files  # noqa: E402

LSB_V = 0.5e-3
BAND_LSB = 0.25
FIGURES = ("t_close", "top_final", "settle_us")
TICKS_LSB = (-1000, -100, -10, -1, -BAND_LSB, 0, BAND_LSB, 1, 10, 100, 1000)


def read_waveforms(path):
    """Time and held node, from wrdata with or without its vector names and single scale."""
    lines = plot_files.read_text(path).splitlines()

    if lines and not re.match(r"\s*[-+.\d]", lines[0]):
        lines = lines[1:]
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines if line.strip()])
    except ValueError:
        raise SystemExit(f"{path} has a line that is not all numbers") from None
    if table.ndim != 2 or len(table) < 2:
        raise SystemExit(f"{path} holds no waveform")

    if table.shape[1] not in (4, 6):
        raise SystemExit(f"{path} has {table.shape[1]} columns, not time, v(xcore.top), v(ramp) and v(s2)")
    time, top = table[:, 0], table[:, 1]
    if not np.isfinite(table).all() or np.any(np.diff(time) < 0):
        raise SystemExit(f"{path} is not a finite waveform in time order")
    return time, top


def read_figures(path):
    figures = plot_files.log_figures(path, FIGURES)
    text = plot_files.read_text(path)

    # the final value's averaging window ends just before s2 starts to open
    window = re.search(r"(?m)^top_final\s*=.*\bto=\s*(\S+)", text)
    try:
        figures["final_end"] = float(window.group(1))
    except (AttributeError, ValueError):
        raise SystemExit(f"{path} gives no averaging window for top_final") from None
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("folder", metavar="RUN_FOLDER", help="the autozero bench's run folder")
    parser.add_argument("-o", "--out", default="doc/autozero_settling.png")
    arguments = parser.parse_args()

    folder = Path(arguments.folder)
    time, top = read_waveforms(folder / "autozero_settling.txt")
    figures = read_figures(folder / "run.log")

    shown = (time >= figures["t_close"]) & (time <= figures["final_end"])
    if shown.sum() < 2:
        raise SystemExit(f"{folder} has no samples between s2 closing and the end of the final value's window")
    since_close_us = (time[shown] - figures["t_close"]) * 1e6
    error_lsb = (top[shown] - figures["top_final"]) / LSB_V

    figure, axes = plt.subplots(figsize=(6, 4), layout="constrained")
    axes.axhspan(-BAND_LSB, BAND_LSB, color="tab:green", alpha=0.25, linewidth=0, label=f"±{BAND_LSB:g} LSB")
    axes.plot(since_close_us, error_lsb, color="tab:blue", linewidth=1.2)
    axes.axvline(figures["settle_us"], color="black", linestyle="--", linewidth=0.8,
                 label=f"settled, {figures['settle_us']:.2f} us")

    # linear within 1 LSB, so that the band stays visible beside the 1000 LSB start
    axes.set_yscale("symlog", linthresh=1.0, linscale=3.0)
    axes.set_yticks(TICKS_LSB, [f"{tick:g}" for tick in TICKS_LSB])
    axes.set_ylim(min(TICKS_LSB[0], error_lsb.min()), max(TICKS_LSB[-1], error_lsb.max()))
    axes.set_xlim(0, since_close_us[-1])
    axes.set_xlabel("time from S2 closing (us)")
    axes.set_ylabel("held node minus final value (LSB)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="upper right", fontsize="small")

    plot_files.save(figure, arguments.out)


if __name__ == "__main__":
    main()
