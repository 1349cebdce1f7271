"""Longer record of the model against the transistors: the model bench at each gain and corner,
then its transistor line again for more pairs of column steps, with the model's code for each."""

import argparse
import concurrent.futures
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from bench_runs import GAINS  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")

# column steps at unity gain, divided by the gain. the largest stays below full scale with
# the pedestal of 22 at 8x
STEP_PAIRS = ((0.02, 0.25), (0.05, 0.35), (0.15, 0.45), (0.2, 0.495))
BENCH_PAIR = (0.1, 0.48)

FIELDS = ("gain", "corner", "step_v", "measured_mv", "transistor_code", "model_code", "difference_lsb", "inl_lsb")
BENCH_FIGURES = ("inl_lsb", "delay_reset_ns", "reset_fall_clocks", "step_mv", "step_code", "step_model_code",
                 "full_scale_mv", "full_scale_code", "full_scale_model_code")


class RecordError(RuntimeError):
    pass


def figures(text):
    """The bench's figures, each a line 'name = number'. Other lines, such as a traceback's, are
    not figures; a bench that stopped early lacks figures, which the caller finds."""
    values = {}
    for name, value in re.findall(r"(?m)^([a-z_]+) = (\S+)$", text):
        try:
            values[name] = float(value)
        except ValueError:
            continue
    return values


def bench(corner, gain, folder):
    """One whole model bench at the corner and gain, whose header and netlist the sweep reuses.

    Without --at, signoff sim runs the bench at every gain that a row names, so gain 1 is
    asked for too. It exits non-zero when a row misses its limit, which the record does not
    judge, so a bench counts as run when its log holds every figure that the record reads.
    """
    done = subprocess.run(["signoff", "sim", "signoff/boncolumn.toml", "model", "--corner", corner, "--samples", "0",
                           "--at", f"gain={gain}", "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    runs = [run for run in (folder / "spec" / "model").glob(f"{corner}*") if (run / "command.log").exists()]
    values = figures((runs[0] / "command.log").read_text()) if len(runs) == 1 else {}
    if any(name not in values for name in BENCH_FIGURES) or not (runs[0] / "header.spice").exists():
        raise RecordError(f"the model bench failed at gain {gain}, {corner}:\n{(done.stdout + done.stderr)[-2000:]}")
    return runs[0], values


def sweep(corner, gain, run, folder, small, large):
    folder.mkdir(parents=True, exist_ok=True)
    environment = os.environ | {
        "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(run / "header.spice"), "SIGNOFF_NETLIST": str(run / "cells.spice"),
        "SIGNOFF_GAIN": str(gain), "SPICE_USERINIT_DIR": str(run.parents[2] / "spice"), "PDK": "ihp-sg13g2",
        "OPENBLAS_NUM_THREADS": "1"}
    # the core runs are the bench's own, so each sweep runs only its transistor line
    done = subprocess.run([sys.executable, "scripts/model_bench.py", "--small-step", f"{small:.9g}",
                           "--large-step", f"{large:.9g}", "--core-runs", str(run / "core_runs.log")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    if done.returncode != 0:
        return None, done.stdout + done.stderr
    return figures(done.stdout), ""


def record(corner, gain, out):
    """The bench's own pair of steps and the sweep's pairs at one corner and gain."""
    try:
        run, bench_values = bench(corner, gain, out / f"gain_{gain}_{corner}_bench")
    except RecordError as error:
        return None, [], [str(error)]
    pairs, failures = [(BENCH_PAIR[0] / gain, BENCH_PAIR[1] / gain, bench_values)], []
    for small, large in STEP_PAIRS:
        small, large = small / gain, large / gain
        values, log = sweep(corner, gain, run, out / f"gain_{gain}_{corner}_{small:.6g}_{large:.6g}", small, large)
        if values is None:
            failures.append(f"gain {gain} {corner} {small:.6g} {large:.6g}: "
                            f"{log.strip().splitlines()[-1] if log.strip() else 'no output'}")
            continue
        pairs.append((small, large, values))
    rows = []
    for small, large, values in pairs:
        for size, key in ((small, "step"), (large, "full_scale")):
            rows.append({"gain": gain, "corner": corner, "step_v": round(size, 9), "measured_mv": values[f"{key}_mv"],
                         "transistor_code": int(values[f"{key}_code"]), "model_code": int(values[f"{key}_model_code"]),
                         "difference_lsb": int(values[f"{key}_model_code"] - values[f"{key}_code"]),
                         "inl_lsb": values["inl_lsb"]})
    rows.sort(key=lambda row: row["step_v"])
    differences = ",".join(f"{row['difference_lsb']:+d}" for row in rows)
    line = (f"gain={gain} corner={corner} inl_lsb={bench_values['inl_lsb']:.3g} "
            f"delay_reset_ns={bench_values['delay_reset_ns']:.4g} reset_fall_clocks={bench_values['reset_fall_clocks']:.4g} "
            f"steps={len(rows)} differences_lsb={differences}")
    return line, rows, failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model_record")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--gains", default=",".join(map(str, GAINS)))
    parser.add_argument("--jobs", type=int, default=4, help="benches at once, each one ngspice run at a time")
    arguments = parser.parse_args()

    corners = arguments.corners.split(",")
    gains = [int(gain) for gain in arguments.gains.split(",")]
    if not set(gains) <= set(GAINS) or arguments.jobs < 1:
        raise SystemExit(f"gains must be among {GAINS} and jobs at least 1")

    cases = [(gain, corner) for gain in gains for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda case: record(case[1], case[0], arguments.out), cases))
    rows = [row for _, found, _ in results for row in found]
    failures = [failure for _, _, found in results for failure in found]

    arguments.out.mkdir(parents=True, exist_ok=True)
    with open(arguments.out / "summary.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    for line, _, _ in results:
        if line:
            print(line)
    if rows:
        print(f"worst_difference_lsb = {max(abs(row['difference_lsb']) for row in rows)}")
    for failure in failures:
        print(f"failed: {failure}")
    if failures or not rows:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
