"""Longer record of the model against the transistors: the model bench at each corner,
then its transistor line again for more pairs of column steps, with the model's code for each."""

import argparse
import concurrent.futures
import csv
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
STEP_PAIRS = ((0.02, 0.25), (0.05, 0.35), (0.15, 0.45), (0.2, 0.505))


def bench(corner, folder):
    """One whole model bench at the corner, whose header and netlist the sweep reuses."""
    done = subprocess.run(["signoff", "sim", "signoff/boncolumn.toml", "model", "--corner", corner, "--samples", "0",
                           "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    run = folder / "spec" / "model" / corner
    if done.returncode != 0 or not (run / "header.spice").exists():
        raise SystemExit(f"the model bench failed at {corner}:\n{done.stdout[-2000:]}")
    return run


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name.strip()] = float(value)
    return values


def sweep(corner, run, folder, small, large):
    folder.mkdir(parents=True, exist_ok=True)
    environment = os.environ | {
        "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(run / "header.spice"), "SIGNOFF_NETLIST": str(run / "cells.spice"),
        "SPICE_USERINIT_DIR": str(run.parents[2] / "spice"), "PDK": "ihp-sg13g2", "OPENBLAS_NUM_THREADS": "1"}
    done = subprocess.run([sys.executable, "scripts/model_bench.py", "--small-step", str(small), "--large-step", str(large)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    if done.returncode != 0:
        return None, done.stdout + done.stderr
    return figures(done.stdout), ""


def record(corner, out):
    """The bench's own pair of steps and the sweep's pairs at one corner."""
    run = bench(corner, out / f"{corner}_bench")
    pairs, failures = [(0.1, 0.48, figures((run / "command.log").read_text()))], []
    for small, large in STEP_PAIRS:
        values, log = sweep(corner, run, out / f"{corner}_{small}_{large}", small, large)
        if values is None:
            failures.append(f"{corner} {small} {large}: {log.strip().splitlines()[-1] if log.strip() else 'no output'}")
            continue
        pairs.append((small, large, values))
    rows = []
    for small, large, values in pairs:
        for size, key in ((small, "step"), (large, "full_scale")):
            rows.append({"corner": corner, "step_v": size, "measured_mv": values[f"{key}_mv"],
                         "transistor_code": int(values[f"{key}_code"]), "model_code": int(values[f"{key}_model_code"]),
                         "difference_lsb": int(values[f"{key}_model_code"] - values[f"{key}_code"]),
                         "inl_lsb": values["inl_lsb"]})
    return rows, failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model_record")
    parser.add_argument("--corners", default=",".join(CORNERS))
    arguments = parser.parse_args()

    # one corner a worker, each running its ngspice decks one after another
    corners = arguments.corners.split(",")
    with concurrent.futures.ThreadPoolExecutor(len(corners)) as pool:
        results = list(pool.map(lambda corner: record(corner, arguments.out), corners))
    rows = sorted((row for found, _ in results for row in found), key=lambda row: (row["corner"], row["step_v"]))
    failures = [failure for _, found in results for failure in found]

    arguments.out.mkdir(parents=True, exist_ok=True)
    with open(arguments.out / "summary.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(" ".join(f"{name}={value}" for name, value in row.items()))
    print(f"worst_difference_lsb = {max(abs(row['difference_lsb']) for row in rows)}")
    for failure in failures:
        print(f"failed: {failure}")
    if failures:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
