"""Row bench: the judged row after a full-scale and after a dark row, with the rest of the row dark and at full scale."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from bench_runs import BENCHES, unity_gain_only, RecordError, deck, logic_pair, read_record, simulate  # noqa: E402

FULL = "{full_electrons}", "{full_per_kelvin}", "{full_per_volt}"
DARK = "0", "0", "0"

# 15 LSB short of the 100 mV column's step, so that the rest crosses about 15 clocks
# before that column
EARLY = "{kept_back+1510*0.925/gain}", "{step_per_kelvin}", "{step_per_volt}"

# the previous row's image and the image of the judged row's other 1279 columns
CASES = {
    "after_full": (FULL, DARK),
    "after_dark": (DARK, DARK),
    "rest_full": (DARK, FULL),
    "rest_early": (DARK, EARLY),
}
CROSSINGS = ("t_reset_dark", "t_signal_dark", "t_reset_step", "t_signal_step")
LINES = ("vdda", "vss", "vddg", "vssg", "vddd", "vssd")
FIELDS = ("held_state_mv", "dark_code", "step_code", "dark_flags", "step_flags",
          "dark_exact", "step_exact", "step", "reset_count", "vbload_drift_uv", "rest_lead", *CROSSINGS,
          *(f"{name}_{part}" for name in CROSSINGS for part in ("ns", "ps")),
          *(f"drop_{line}" for line in LINES))
LINE = 17.36e-6
PEDESTAL = 2
LSB = 0.5e-3


class RowError(RecordError):
    pass


def read_row_line(text):
    """The judged row's figures from one run's log."""
    record = read_record(text, "row_line", FIELDS, RowError)
    # a measure that finds no crossing leaves -1, and the judged row starts one line in
    late = [name for name in CROSSINGS if record[name] <= LINE]
    if late:
        raise RowError(f"the judged row has no crossing for {', '.join(late)}")
    if record["step"] <= 0:
        raise RowError("the 100 mV column made no step between its crossings")
    return record


def case_figures(records):
    """Figures of each case, and the row change and streak between them."""
    figures = {}
    for name, record in records.items():
        figures[f"{name}_dark_exact_lsb"] = record["dark_exact"]
        figures[f"{name}_step_exact_lsb"] = record["step_exact"]
        figures[f"{name}_dark_code"] = record["dark_code"]
        figures[f"{name}_step_code"] = record["step_code"]
        figures[f"{name}_step_error_pct"] = 100 * ((record["step_code"] - PEDESTAL) * LSB - record["step"]) / record["step"]
        figures[f"{name}_flag_errors"] = record["dark_flags"] + record["step_flags"]
        figures[f"{name}_reset_count"] = record["reset_count"]
        figures[f"{name}_vbload_drift_uv"] = record["vbload_drift_uv"]
        for crossing in CROSSINGS:
            figures[f"{name}_{crossing}_ns"] = record[f"{crossing}_ns"] + record[f"{crossing}_ps"] / 1000
    figures["row_change_lsb"] = abs(records["after_full"]["dark_exact"] - records["after_dark"]["dark_exact"])
    figures["streak_lsb"] = abs(records["rest_full"]["dark_exact"] - records["after_dark"]["dark_exact"])
    figures["lit_streak_lsb"] = abs(records["rest_full"]["step_exact"] - records["after_dark"]["step_exact"])
    figures["early_streak_lsb"] = abs(records["rest_early"]["step_exact"] - records["after_dark"]["step_exact"])
    figures["early_dark_streak_lsb"] = abs(records["rest_early"]["dark_exact"] - records["after_dark"]["dark_exact"])
    figures["rest_lead_lsb"] = records["rest_early"]["rest_lead"]
    for line in LINES:
        figures[f"drop_{line}_mv"] = max(record[f"drop_{line}"] for record in records.values())
    figures["dark_code"] = max(record["dark_code"] for record in records.values())
    figures["step_error_pct"] = max((figures[f"{name}_step_error_pct"] for name in records), key=abs)
    figures["black_level_lsb"] = min(record["dark_exact"] for record in records.values())
    figures["flag_errors"] = sum(figures[f"{name}_flag_errors"] for name in records)
    figures["held_state_mv"] = max(record["held_state_mv"] for record in records.values())
    return figures


def run_case(name, images, header, netlist, folder):
    (previous, rest) = images
    case_folder = folder / name
    case_folder.mkdir(exist_ok=True)
    settings = case_folder / "images.sp"
    settings.write_text(
        f".param previous_electrons={previous[0]} previous_per_kelvin={previous[1]} previous_per_volt={previous[2]}\n"
        f".param rest_electrons={rest[0]} rest_per_kelvin={rest[1]} rest_per_volt={rest[2]}\n")
    parts = [header, netlist, ROOT / "cells" / "channel.sp", logic_pair(case_folder), settings,
             BENCHES / "row" / "lines.sp"]
    lines = deck(case_folder, "lines", f"row bench, {name.replace('_', ' ')}", parts)
    try:
        return read_row_line(simulate(lines, case_folder, prefix="row_line"))
    except SystemExit:
        notes = lines.with_suffix(".log").read_text(errors="replace") + lines.with_suffix(".stderr").read_text(errors="replace")
        if "Timestep too small" not in notes:
            raise

    # gear may stop short on a time step too small. the logic's image runs once a process,
    # so the line is taken again in a new run, by trapezoidal steps.
    trapezoidal = case_folder / "trapezoidal.sp"
    trapezoidal.write_text(".option method=trap\n")
    lines = deck(case_folder, "lines_trapezoidal", f"row bench, {name.replace('_', ' ')}, trapezoidal",
                 [header, trapezoidal, *parts[1:]])
    return read_row_line(simulate(lines, case_folder, prefix="row_line"))


def main():
    unity_gain_only("row bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # one case after another, since sign-off gives each bench run one core
    records = {name: run_case(name, images, header, netlist, folder) for name, images in CASES.items()}

    for name, value in case_figures(records).items():
        print(f"{name} = {value:.10g}")


if __name__ == "__main__":
    main()
