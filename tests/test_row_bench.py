import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_runs  # noqa: E402
import row_bench  # noqa: E402


def record(dark_exact=2.4, step_exact=202.3, dark_code=2, step_code=202, step=0.1, dark_flags=0, step_flags=0,
           drop_vss=3.1):
    return (f"row_line held_state_mv=1e-10 dark_code={dark_code} step_code={step_code} "
            f"dark_flags={dark_flags} step_flags={step_flags}\n"
            f"row_line dark_exact={dark_exact} step_exact={step_exact} step={step} reset_count=31.1 "
            "vbload_drift_uv=-90 rest_lead=15.2\n"
            "row_line t_reset_dark=1.9e-5 t_signal_dark=2.1e-5 t_reset_step=1.9e-5 t_signal_step=2.3e-5\n"
            "row_line t_reset_dark_ns=1834 t_reset_dark_ps=567.891 t_signal_dark_ns=3685 t_signal_dark_ps=1.5 "
            "t_reset_step_ns=1834 t_reset_step_ps=512 t_signal_step_ns=5704 t_signal_step_ps=999.999\n"
            f"row_line drop_vdda=3.2 drop_vss={drop_vss} drop_vddg=1.3 drop_vssg=1.2 drop_vddd=8.9 drop_vssd=8.8\n"
            "row_line done\n")


def records(**cases):
    texts = {"after_full": record(), "after_dark": record(), "rest_full": record(), "rest_early": record()}
    texts.update(cases)
    return {name: row_bench.read_row_line(text) for name, text in texts.items()}


def test_known_row_change_and_streak():
    figures = row_bench.case_figures(records(after_full=record(dark_exact=2.5), rest_full=record(dark_exact=2.1)))
    assert figures["row_change_lsb"] == pytest.approx(0.1)
    assert figures["streak_lsb"] == pytest.approx(0.3)
    assert figures["black_level_lsb"] == pytest.approx(2.1)


def test_known_lit_and_early_streaks():
    figures = row_bench.case_figures(records(rest_full=record(step_exact=201.2), rest_early=record(step_exact=202.45)))
    assert figures["lit_streak_lsb"] == pytest.approx(1.1)
    assert figures["early_streak_lsb"] == pytest.approx(0.15)
    assert figures["rest_lead_lsb"] == pytest.approx(15.2)


def test_crossing_times_keep_their_picoseconds():
    figures = row_bench.case_figures(records())
    assert figures["after_dark_t_reset_dark_ns"] == pytest.approx(1834.567891, abs=1e-9)
    assert figures["after_dark_t_signal_step_ns"] == pytest.approx(5704.999999, abs=1e-9)


def test_static_drop_is_the_largest_of_the_cases():
    figures = row_bench.case_figures(records(rest_full=record(drop_vss=3.4)))
    assert figures["drop_vss_mv"] == pytest.approx(3.4)


def test_step_error_of_a_known_code():
    # 202 less the pedestal is 200 LSB, exactly 100 mV; 206 reads 2% high
    figures = row_bench.case_figures(records(rest_full=record(step_code=206)))
    assert figures["after_dark_step_error_pct"] == pytest.approx(0.0)
    assert figures["rest_full_step_error_pct"] == pytest.approx(2.0)
    assert figures["step_error_pct"] == pytest.approx(2.0)


@pytest.mark.parametrize("first, second", [(196, 203), (203, 196)])
def test_worst_step_error_in_both_orders(first, second):
    figures = row_bench.case_figures(records(after_full=record(step_code=first), rest_full=record(step_code=second)))
    assert figures["step_error_pct"] == pytest.approx(-3.0)


@pytest.mark.parametrize("first, second", [(1, 4), (4, 1)])
def test_worst_dark_code_in_both_orders(first, second):
    figures = row_bench.case_figures(records(after_full=record(dark_code=first), rest_full=record(dark_code=second)))
    assert figures["dark_code"] == 4


def test_flag_errors_add_up():
    figures = row_bench.case_figures(records(after_dark=record(dark_flags=1), rest_full=record(step_flags=2)))
    assert figures["flag_errors"] == 3


@pytest.mark.parametrize("text", [
    record().replace("row_line done\n", ""),
    record().replace(" step=0.1", ""),
    record().replace("dark_exact=2.4", "dark_exact=nan-ish"),
    record(step=-0.001),
    record().replace("dark_exact=2.4", "dark_exact=nan"),
    record().replace("t_signal_dark=2.1e-5", "t_signal_dark=-1"),
    "",
])
def test_broken_records_fail(text):
    with pytest.raises(row_bench.RowError):
        row_bench.read_row_line(text)


@pytest.mark.parametrize("text", ["2", "8.0", "one"])
def test_the_row_bench_refuses_another_gain(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_GAIN", text)
    with pytest.raises(SystemExit, match="gain 1 only"):
        row_bench.main()


@pytest.mark.parametrize("text", [None, "1", "1.0"])
def test_unity_gain_passes(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_GAIN", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_GAIN", text)
    bench_runs.unity_gain_only("row bench")


def fake_runs(monkeypatch, tmp_path, first_notes):
    """run_case with ngspice replaced: the first run fails with first_notes in its log, and
    any further run prints a good record. Returns the decks that were run."""
    ran = []

    def simulate(path, folder, prefix):
        ran.append(path)
        if len(ran) == 1:
            path.with_suffix(".log").write_text(first_notes)
            path.with_suffix(".stderr").write_text("")
            raise SystemExit(f"ngspice failed on {path.name}")
        return record()

    monkeypatch.setattr(row_bench, "simulate", simulate)
    monkeypatch.setattr(row_bench, "logic_pair", lambda folder: folder / "logic_pair.sp")
    return ran


def test_a_case_that_stops_short_runs_again_by_trapezoidal_steps(monkeypatch, tmp_path):
    ran = fake_runs(monkeypatch, tmp_path, "doAnalyses: TRAN:  Timestep too small; time = 3.9e-07\n")
    found = row_bench.run_case("after_dark", row_bench.CASES["after_dark"], "header.spice", "cells.spice", tmp_path)
    assert found["dark_exact"] == pytest.approx(2.4)
    assert [path.name for path in ran] == ["lines.sp", "lines_trapezoidal.sp"]
    assert "method=trap" in (tmp_path / "after_dark" / "trapezoidal.sp").read_text()
    assert "trapezoidal.sp" in ran[1].read_text()


def test_a_case_that_fails_otherwise_is_not_run_again(monkeypatch, tmp_path):
    ran = fake_runs(monkeypatch, tmp_path, "Error: unknown subckt\n")
    with pytest.raises(SystemExit):
        row_bench.run_case("after_dark", row_bench.CASES["after_dark"], "header.spice", "cells.spice", tmp_path)
    assert len(ran) == 1
