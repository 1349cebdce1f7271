"""Model bench: core runs at the corner, the channel model over all codes, and a transistor line to compare."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from bench_runs import BENCHES, deck, logic_pair, read_gain, simulate  # noqa: E402
from model import channel  # noqa: E402

TRANSFER = 2.30e-6


class LineError(ValueError):
    pass


def read_line(text):
    """Code, flags and measured step of each column of the transistor line."""
    columns = {}
    for line in text.splitlines():
        if not line.startswith("model_line column="):
            continue
        record = dict(word.split("=", 1) for word in line.split()[1:])
        try:
            columns[record["column"]] = {name: float(record[name]) for name in ("code", "flags", "step", "t_reset", "t_signal")}
        except (KeyError, ValueError):
            raise LineError(f"unreadable line record: {line.strip()}") from None
    if "model_line done" not in text:
        raise LineError("the transistor line did not finish")
    if set(columns) != {"small", "large"}:
        raise LineError(f"the transistor line gave the columns {sorted(columns)}, not small and large")
    for name, column in columns.items():
        if min(column["t_reset"], column["t_signal"]) <= 0:
            raise LineError(f"the {name} column's comparator did not cross twice")
        if column["t_reset"] >= TRANSFER or column["t_signal"] <= column["t_reset"]:
            raise LineError(f"the {name} column's first crossing came at {column['t_reset'] * 1e6:.3f} us, "
                            f"after the transfer starts, so it had no reset crossing")
    return columns


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--small-step", type=float)
    parser.add_argument("--large-step", type=float)
    parser.add_argument("--core-runs", type=Path,
                        help="core_runs.log of an earlier run at the same corner and gain, read in place of running them")
    arguments = parser.parse_args()

    gain = read_gain()
    small_step = 0.1 / gain if arguments.small_step is None else arguments.small_step
    large_step = 0.48 / gain if arguments.large_step is None else arguments.large_step
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # The header's gain comes ahead of ramp_settings.sp, whose default would win, so
    # every deck ends with the gain once more.
    gain_settings = folder / "gain_settings.sp"
    gain_settings.write_text(f".param gain={gain}\n")

    if arguments.core_runs is None:
        core_runs = deck(folder, "core_runs", "model core runs",
                         [header, netlist, BENCHES / "model" / "core_runs.sp", gain_settings])
        runs = channel.read_block_runs(simulate(core_runs, folder))
    else:
        try:
            runs = channel.read_block_runs(arguments.core_runs.read_text(errors="replace"))
        except OSError as error:
            raise SystemExit(f"cannot read {arguments.core_runs}: {error.strerror}") from None
    if runs["settings"][0]["gain"] != gain:
        raise SystemExit(f"the core runs took the gain {runs['settings'][0]['gain']:g}, not {gain}")
    model = channel.Channel.from_block_runs(runs)

    settings = folder / "line_settings.sp"
    settings.write_text(f".param small_step={small_step:.9g} large_step={large_step:.9g}\n")
    line = deck(folder, "line", "model transistor line",
                [header, netlist, logic_pair(folder), BENCHES / "model" / "line.sp", settings, gain_settings])
    columns = read_line(simulate(line, folder))

    levels = channel.transitions(model)
    inl, dnl, width = channel.linearity(levels)
    small, large = columns["small"], columns["large"]
    small_model, large_model = model.code(small["step"]), model.code(large["step"])

    figures = {
        "gain": gain,
        "pedestal": model.pedestal,
        "inl_lsb": max(abs(inl)),
        "inl_signed_lsb": channel.worst(inl),
        "dnl_lsb": max(abs(dnl)),
        "model_lsb_uv": width * 1e6,
        "step_mv": small["step"] * 1e3,
        "step_code": small["code"],
        "step_model_code": small_model,
        "step_difference_lsb": abs(small_model - small["code"]),
        "full_scale_mv": large["step"] * 1e3,
        "full_scale_code": large["code"],
        "full_scale_model_code": large_model,
        "full_scale_difference_lsb": abs(large_model - large["code"]),
        "line_flag_errors_small": small["flags"],
        "line_flag_errors_large": large["flags"],
        "hold_coupling": model.hold_coupling(),
        "ramp_share": model.far_share(),
        "net_gain": model.hold_coupling() / model.far_share(),
        "delay_reset_ns": model.crossing_delay(model.v_top - float(model.ramp_fall(model.held_reset))) * 1e9,
        "reset_fall_clocks": float(model.ramp_fall(model.held_reset)) / model.lsb_step,
        "delay_span_ns": (max(model.delay) - min(model.delay)) * 1e9,
        "step_levels_fitted": len(model.comparator.levels),
        "retried_passes": len(runs["retry"]),
        "comparator_fit_error_ns": comparator_check(model, runs) * 1e9,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    table = folder / "transfer.csv"
    with open(table, "w") as stream:
        stream.write("code,transition_v,inl_lsb\n")
        for code in range(1, channel.FULL_CODE + 1):
            stream.write(f"{code},{levels[code]:.9g},{inl[code - 1]:.6g}\n")


def comparator_check(model, runs):
    """Largest gap between the one-pole fit's ramp delay and the ramp run's own, over the fitted levels."""
    gaps = []
    for level in runs["level"]:
        if not model.comparator.levels.min() <= level["cm"] <= model.comparator.levels.max():
            continue
        slope = model.lsb_step / channel.CLOCK * model.local_share(level["top"])
        parameters = {name: float(value) for name, value in model.comparator.at(level["cm"]).items()}
        gaps.append(model.comparator.ramp_delay(slope, **parameters) - level["ramp_delay"])
    return channel.worst(gaps)


if __name__ == "__main__":
    main()
