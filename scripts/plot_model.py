"""Draws the channel model's transfer curve and its INL against code, one line for each corner,
from the transfer.csv that the model bench leaves in each run folder."""

import argparse
import csv
import os
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import plot_files  # noqa: E402

COLUMNS = ("code", "transition_v", "inl_lsb")
INL_LIMIT_LSB = 1.0


def read_transfer(folder):
    path = Path(folder) / "transfer.csv"
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
            if missing:
                raise SystemExit(f"{path} has no column {', '.join(missing)}")
            rows = list(reader)
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error.strerror}") from None

    if not rows:
        raise SystemExit(f"{path} holds no codes")
    try:
        table = {name: np.array([float(row[name]) for row in rows]) for name in COLUMNS}
    except (TypeError, ValueError):
        raise SystemExit(f"{path} has a row that is not all numbers") from None
    if not all(np.isfinite(values).all() for values in table.values()):
        raise SystemExit(f"{path} has a value that is not finite")
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("folders", nargs="+", metavar="RUN_FOLDER", help="a model run folder, named after its corner")
    parser.add_argument("-o", "--out", default="doc/model_transfer.png")
    arguments = parser.parse_args()

    corners = {Path(os.path.abspath(folder)).name: read_transfer(folder) for folder in arguments.folders}

    figure, (transfer, inl) = plt.subplots(2, 1, figsize=(6, 4.5), layout="constrained")
    for corner, table in corners.items():
        transfer.step(table["transition_v"] * 1e3, table["code"], where="post", linewidth=1, label=corner)
        inl.plot(table["code"], table["inl_lsb"], linewidth=1, label=corner)

    transfer.set_xlabel("column step (mV)")
    transfer.set_ylabel("code")
    transfer.grid(alpha=0.3)
    transfer.legend(loc="upper left", fontsize="small")

    for limit in (-INL_LIMIT_LSB, INL_LIMIT_LSB):
        inl.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    inl.annotate(f"limit ±{INL_LIMIT_LSB:g} LSB", (1, INL_LIMIT_LSB), xycoords=("axes fraction", "data"),
                 xytext=(-4, 3), textcoords="offset points", ha="right", va="bottom", fontsize="small")
    reach = max(1.3 * INL_LIMIT_LSB, 1.1 * max(abs(table["inl_lsb"]).max() for table in corners.values()))
    inl.set_ylim(-reach, reach)
    inl.set_xlabel("code")
    inl.set_ylabel("INL (LSB)")
    inl.grid(alpha=0.3)

    plot_files.save(figure, arguments.out)


if __name__ == "__main__":
    main()
