"""Draws the INL from the model at tt and ss_hot and the temporal-noise estimate at 125 C at tt
against the analog gain, from a run's spec/values.csv."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import plot_files  # noqa: E402
from bench_runs import GAINS  # noqa: E402

CORNER = "tt"
INL_CORNERS = ("tt", "ss_hot")
UNITY_LSB_UV = 500.0
INL_LIMIT_LSB = 1.0

# the rows of each figure: the specification's at unity gain, the project's at the others
INL_ROWS = {1: "inl", 2: "gain_inl", 4: "gain_inl", 8: "gain_inl"}
NOISE_ROWS = {1: "temporal_noise", 2: "gain_noise", 4: "gain_noise", 8: "gain_noise"}


def place(where):
    """The corner and the settings of a values.csv 'where', such as 'tt gain=2.0 temp=125'."""
    corner, *settings = where.split()
    values = {}
    for setting in settings:
        name, _, value = setting.partition("=")
        try:
            values[name] = float(value)
        except ValueError:
            raise SystemExit(f"cannot read the setting {setting!r} in {where!r}") from None
    return corner, values


def figure_by_gain(rows, names, unit, path, corner=CORNER):
    """One value at the corner for each gain, from the row that the gain names; gain 1 where no gain is set."""
    found = {}
    for gain, name in names.items():
        matches = []
        for row in rows:
            if row["row"] != name:
                continue
            where, settings = place(row["where"])
            if where == corner and settings.get("gain", 1.0) == gain:
                matches.append(row)
        if len(matches) != 1:
            raise SystemExit(f"{path} has {len(matches)} rows {name} at {corner} and gain {gain}; one is needed")
        if matches[0]["unit"] != unit:
            raise SystemExit(f"{path} gives {name} in {matches[0]['unit']!r}, not {unit}")
        try:
            found[gain] = float(matches[0]["value"])
        except (TypeError, ValueError):
            raise SystemExit(f"{path} gives {name} at gain {gain} as {matches[0]['value']!r}") from None
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("values", metavar="VALUES_CSV", help="spec/values.csv of a run that holds the model and noise rows")
    parser.add_argument("-o", "--out", default="doc/gain.png")
    arguments = parser.parse_args()

    rows = plot_files.values_rows(Path(arguments.values))
    inl = {corner: figure_by_gain(rows, INL_ROWS, "LSB", arguments.values, corner) for corner in INL_CORNERS}
    noise = figure_by_gain(rows, NOISE_ROWS, "LSB", arguments.values)
    gains = list(GAINS)

    figure, (inl_axes, noise_axes) = plt.subplots(1, 2, figsize=(7.5, 3.2), layout="constrained")
    for corner, style in zip(INL_CORNERS, ("o-", "s--")):
        inl_axes.plot(gains, [inl[corner][gain] for gain in gains], style, label=corner)
    inl_axes.axhline(INL_LIMIT_LSB, color="tab:red", linestyle="--", linewidth=1)
    inl_axes.set_ylim(0, 1.2 * max(INL_LIMIT_LSB, *(value for corner in inl.values() for value in corner.values())))
    inl_axes.legend(fontsize="small", loc="upper left")
    inl_axes.set_ylabel("INL over 1024 codes (LSB)")
    inl_axes.set_title("INL, model from the core runs", fontsize="medium")

    noise_axes.plot(gains, [noise[gain] for gain in gains], "o-", color="tab:blue", label="LSB")
    noise_axes.set_ylim(0, 1.2 * max(noise.values()))
    noise_axes.set_ylabel("noise (LSB)", color="tab:blue")
    column = noise_axes.twinx()
    column.plot(gains, [noise[gain] * UNITY_LSB_UV / gain for gain in gains], "s--", color="tab:green")
    column.set_ylim(0, 1.2 * max(noise[gain] * UNITY_LSB_UV / gain for gain in gains))
    column.set_ylabel("noise at the column (uV)", color="tab:green")
    noise_axes.set_title(f"temporal noise at 125 C, {CORNER}, estimate", fontsize="medium")

    for axes in (inl_axes, noise_axes):
        axes.set_xscale("log", base=2)
        axes.set_xticks(gains, [f"{gain}x" for gain in gains])
        axes.set_xlabel("analog gain")
        axes.grid(True, linewidth=0.3)
    plot_files.save(figure, arguments.out)


if __name__ == "__main__":
    main()
