"""Spread of the reset crossing and the dark code over the dark bench's mismatch samples, from the
run folders that signoff sim leaves, one line for each corner."""

import argparse
import re
import statistics
from pathlib import Path

import plot_files

WINDOW_FIRST, WINDOW_LAST = 0.5, 60.5


def runs(folders):
    """Run logs by corner, from each folder's spec/dark/<corner>[_gain_G]_sample_N/run.log."""
    found = {}
    for folder in folders:
        for log in sorted(Path(folder).glob("spec/dark/*_sample_*/run.log")):
            corner = re.sub(r"(_gain_[0-9.]+)?_sample_[0-9]+$", "", log.parent.name)
            found.setdefault(corner, []).append(log)
    if not found:
        raise SystemExit(f"no dark samples under {', '.join(map(str, folders))}")
    return found


def spread(logs):
    figures = [plot_files.log_figures(log, ("reset_count", "dark_code_lsb")) for log in logs]
    counts = [figure["reset_count"] for figure in figures]
    codes = [figure["dark_code_lsb"] for figure in figures]
    return {
        "samples": len(logs),
        "reset_low": min(counts), "reset_mean": statistics.fmean(counts), "reset_high": max(counts),
        "reset_sigma": statistics.stdev(counts),
        "margin": min(min(counts) - WINDOW_FIRST, WINDOW_LAST - max(counts)),
        "dark_mean": statistics.fmean(codes), "dark_sigma": statistics.stdev(codes),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--samples", type=int, default=30)
    arguments = parser.parse_args()

    print("corner   samples  reset low  mean   high  sigma  margin  dark mean  sigma (clocks, LSB)")
    short = []
    for corner, logs in sorted(runs(arguments.folders).items()):
        row = spread(logs)
        print(f"{corner:8s} {row['samples']:7d} {row['reset_low']:10.2f} {row['reset_mean']:6.2f} {row['reset_high']:6.2f}"
              f" {row['reset_sigma']:6.2f} {row['margin']:7.2f} {row['dark_mean']:10.3f} {row['dark_sigma']:6.3f}")
        if row["samples"] != arguments.samples:
            short.append(f"{corner} has {row['samples']} samples, not {arguments.samples}")
    if short:
        raise SystemExit("; ".join(short))


if __name__ == "__main__":
    main()
