"""Draws the column's power at tt as horizontal bars, part by part, from a run's spec/values.csv and
the power bench's command.log beside it."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import plot_files  # noqa: E402

CORNER = "tt"
ROW = "column_power"
LIMIT_UW = 30.0
PARTS = {
    "pixel_uw": "pixel follower and column load",
    "core_analog_uw": "core analog",
    "gain_stage_uw": "gain stage",
    "logic_uw": "column logic",
    "clock_tree_uw": "clock tree",
    "pins_uw": "clock and count pins",
    "bias_uw": "share of the bias masters",
}


def read_total(path):
    rows = [row for row in plot_files.values_rows(path) if row["row"] == ROW and row["where"] == CORNER]

    if len(rows) != 1:
        raise SystemExit(f"{path} has {len(rows)} rows {ROW} at {CORNER}; one is needed")
    if rows[0]["unit"] != "uW":
        raise SystemExit(f"{path} gives {ROW} in {rows[0]['unit']!r}, not uW")
    try:
        return float(rows[0]["value"])
    except (TypeError, ValueError):
        raise SystemExit(f"{path} gives {ROW} as {rows[0]['value']!r}") from None


def read_parts(path):
    return plot_files.log_figures(path, [*PARTS, "column_uw"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("values", metavar="VALUES_CSV", help="spec/values.csv of a run that holds the power bench")
    parser.add_argument("-o", "--out", default="doc/power_breakdown.png")
    arguments = parser.parse_args()

    values = Path(arguments.values)
    total = read_total(values)

    # values.csv holds only the judged total, so the parts come from the bench's own log
    log = values.parent / "power" / CORNER / "command.log"
    parts = read_parts(log)
    if abs(parts["column_uw"] - total) > 1e-3 * total:
        raise SystemExit(f"{log} gives column_uw = {parts['column_uw']:g}, but {values} gives {total:g}: not the same run")

    labels = [*PARTS.values(), "column total"]
    powers = [*(parts[name] for name in PARTS), total]
    colours = ["tab:blue"] * len(PARTS) + ["tab:gray"]

    figure, axes = plt.subplots(figsize=(6, 3.5), layout="constrained")
    bars = axes.barh(labels, powers, color=colours)
    axes.bar_label(bars, fmt="%.2f", padding=3, fontsize="small")
    axes.axvline(LIMIT_UW, color="tab:red", linestyle="--", linewidth=1)
    axes.annotate(f"limit {LIMIT_UW:g} uW", (LIMIT_UW, 1), xycoords=("data", "axes fraction"),
                  xytext=(-3, -3), textcoords="offset points", ha="right", va="top", fontsize="small", color="tab:red")
    axes.invert_yaxis()
    axes.set_xlim(0, 1.1 * max(LIMIT_UW, total))
    axes.set_xlabel(f"power over one line at {CORNER} (uW)")
    axes.grid(alpha=0.3, axis="x")

    plot_files.save(figure, arguments.out)


if __name__ == "__main__":
    main()
