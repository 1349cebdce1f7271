import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from model import channel  # noqa: E402
import model_bench  # noqa: E402

V_AZ = 0.8
COUPLING = 0.96
OVERDRIVES = [1e-3, 2e-3, 4e-3, 8e-3, 16e-3, 32e-3]


def ideal_records(coupling=COUPLING, tau=50e-9, swing=5e-3, threshold=0.5e-3, latency=10e-9, drop_sign=1.0,
                  gain=1, pedestal=2, signal_head=0):
    """Core-run records of a channel with linear coupling, no feedthrough and a comparator that
    is the same at every common mode, so that its delay cancels between the crossings."""
    lsb_step = COUPLING * channel.UNITY_LSB / gain
    v_top = V_AZ + 31 * lsb_step
    lines = [f"model_run settings v_az={V_AZ} v_top={v_top} lsb_step={lsb_step} d_shift=15 signal_head={signal_head} "
             f"gain={gain} pedestal={pedestal}"]
    lines += [f"model_run drift level={level} rate=0" for level in (V_AZ, V_AZ - 0.53)]
    for k in range(channel.SWEEP_POINTS):
        column = 1.5 - 0.01 * k
        lines.append(f"model_run sweep col={column} top={V_AZ - drop_sign * coupling * 0.01 * k}")
    for drop in (0, 0.14 / gain, 0.28 / gain, 0.42 / gain, 0.555 / gain):
        top = V_AZ - coupling * drop
        clocks = (v_top - top) / lsb_step
        lines.append(f"model_run level drop={drop} col={1.5 - drop} top={top} cm={top} share=1 zero_clocks={clocks} ramp_delay=1e-9")
        for overdrive in OVERDRIVES:
            delay = channel.Comparator.step_delay(overdrive, tau, swing, threshold, latency)
            lines.append(f"model_run step drop={drop} overdrive={overdrive} differential={-overdrive} step_delay={delay}")
    lines.append("model_run done")
    return "\n".join(lines) + "\n"


def ideal_channel():
    return channel.Channel.from_block_runs(channel.read_block_runs(ideal_records()))


@pytest.fixture(scope="module")
def ideal():
    return ideal_channel()


def test_ideal_channel_codes_a_known_step(ideal):
    # neither crossing sits on a clock edge
    assert ideal.code(0.1001) == 202
    assert ideal.code(0.1006) == 203
    assert ideal.code(0.0) == ideal.pedestal
    assert ideal.code(0.5001) == 1002


def test_ideal_channel_has_no_inl(ideal):
    inl, dnl, width = channel.linearity(channel.transitions(ideal))
    assert max(abs(inl)) < 0.01
    assert max(abs(dnl)) < 0.01
    assert width == pytest.approx(channel.UNITY_LSB, rel=1e-4)


@pytest.mark.parametrize("gain", [2, 8])
def test_gain_narrows_the_lsb(gain):
    channel_at_gain = channel.Channel.from_block_runs(channel.read_block_runs(ideal_records(gain=gain)))
    _, _, width = channel.linearity(channel.transitions(channel_at_gain))
    assert channel_at_gain.lsb == channel.UNITY_LSB / gain
    assert width == pytest.approx(channel.UNITY_LSB / gain, rel=1e-4)
    # a hair above 200 LSB, so that neither crossing sits on a clock edge
    assert channel_at_gain.code(0.1001 / gain) == 200 + channel_at_gain.pedestal


def test_pedestal_shifts_every_code():
    raised = channel.Channel.from_block_runs(channel.read_block_runs(ideal_records(pedestal=7)))
    assert raised.pedestal == 7
    assert raised.code(0.0) == 7
    assert raised.code(0.1001) == 207
    assert raised.code(0.5001) == 1007
    assert raised.exact_code(0.1) == pytest.approx(207, abs=0.01)
    levels = channel.transitions(raised)
    assert levels[207] == pytest.approx(channel.transitions(ideal_channel())[202], abs=1e-7)


def test_signal_head_moves_the_ramp_and_the_window_together():
    # the signal ramp starts 12 steps above v_top and its window opens 12 clocks later
    led = channel.Channel.from_block_runs(channel.read_block_runs(ideal_records(gain=8, signal_head=12)))
    plain = channel.Channel.from_block_runs(channel.read_block_runs(ideal_records(gain=8)))
    assert led.windows()[1] - plain.windows()[1] == pytest.approx(12 * channel.CLOCK)
    for step in (0.0, 0.1001 / 8, 0.5001 / 8):
        assert led.code(step) == plain.code(step)
        assert led.exact_code(step) == pytest.approx(plain.exact_code(step), abs=1e-6)


@pytest.mark.parametrize("name", ["gain", "pedestal", "signal_head"])
def test_settings_without_a_gain_setting_fail(name):
    text = re.sub(rf" {name}=\S+", "", ideal_records())
    with pytest.raises(channel.BlockRunError, match=name):
        channel.read_block_runs(text)


def test_half_coupling_halves_the_code():
    # the held node follows the column at half the ramp's step, so a step counts half
    half = channel.Channel.from_block_runs(channel.read_block_runs(ideal_records(coupling=COUPLING / 2)))
    assert half.code(0.2002) == 202


def test_negative_steps_clip_to_zero(ideal):
    assert ideal.code(-0.0021) == 0


def test_overrange_reads_full_scale(ideal):
    assert ideal.convert(0.6) == (channel.FULL_CODE, "overrange")


def test_inverted_sweep_is_refused():
    with pytest.raises(channel.BlockRunError):
        channel.Channel.from_block_runs(channel.read_block_runs(ideal_records(drop_sign=-1.0)))


def test_comparator_fit_recovers_its_parameters():
    truth = dict(tau=80e-9, swing=5e-3, threshold=0.6e-3, latency=9e-9)
    delays = channel.Comparator.step_delay(OVERDRIVES, **truth)
    fitted = channel.Comparator.fit([0.8, 0.6, 0.4], [(OVERDRIVES, delays)] * 3)
    parameters = fitted.at(0.6)
    for name, value in truth.items():
        assert float(parameters[name]) == pytest.approx(value, rel=0.02, abs=1e-12)


def test_ramp_delay_settles_to_one_pole_lag():
    # railed far above, the output lags a ramp by tau once it leaves the rail
    slope = 0.05e-3 / 1e-9
    delay = channel.Comparator.ramp_delay(slope, tau=50e-9, swing=1.0, threshold=0.5e-3, latency=10e-9)
    assert delay == pytest.approx(50e-9 + 0.5e-3 / slope + 10e-9, abs=0.05e-9)


def test_slower_comparator_at_low_common_mode_bends_the_transfer():
    lines = []
    for line in ideal_records().splitlines():
        if line.startswith("model_run level drop=0.555"):
            line = line.replace("ramp_delay=1e-9", "ramp_delay=31e-9")
        lines.append(line)
    bent = channel.Channel.from_block_runs(channel.read_block_runs("\n".join(lines)))
    inl, _, _ = channel.linearity(channel.transitions(bent))
    assert max(abs(inl)) > 0.5


@pytest.mark.parametrize("values, expected", [([0.3, -0.9, 0.5], -0.9), ([-0.9, 0.3, 0.5], -0.9), ([0.5, -0.3], 0.5), ([-0.3, 0.5], 0.5)])
def test_worst_picks_the_largest_magnitude_in_either_order(values, expected):
    assert channel.worst(values) == expected


def test_linearity_finds_the_bow_in_either_direction():
    codes = np.arange(channel.FULL_CODE + 1)
    for sign in (1, -1):
        bow = sign * 0.8 * np.sin(np.pi * (codes - 1) / (channel.FULL_CODE - 1)) * channel.UNITY_LSB
        levels = (codes - 1.5) * channel.UNITY_LSB + bow
        inl, _, _ = channel.linearity(levels)
        assert channel.worst(inl) == pytest.approx(sign * 0.8, abs=0.01)


def test_unfinished_records_fail():
    text = ideal_records().replace("model_run done\n", "")
    with pytest.raises(channel.BlockRunError, match="did not finish"):
        channel.read_block_runs(text)


def test_garbled_value_fails():
    text = ideal_records().replace("share=1 ", "share=1.0.3 ", 1)
    with pytest.raises(channel.BlockRunError, match="unreadable"):
        channel.read_block_runs(text)


def test_missing_sweep_point_fails():
    lines = ideal_records().splitlines()
    lines.remove(next(line for line in lines if line.startswith("model_run sweep")))
    with pytest.raises(channel.BlockRunError, match="sweep"):
        channel.read_block_runs("\n".join(lines))


def test_retried_pass_is_kept_and_a_short_one_fails():
    text = ideal_records().replace("model_run done", "model_run retry pass=sweep\nmodel_run done")
    assert channel.read_block_runs(text)["retry"] == ["pass=sweep"]
    with pytest.raises(channel.BlockRunError, match="short"):
        channel.read_block_runs(text.replace("model_run retry", "model_run short"))


def test_empty_file_fails():
    with pytest.raises(channel.BlockRunError):
        channel.read_block_runs("")


def test_level_without_a_crossing_fails():
    text = ideal_records().replace("ramp_delay=1e-9", "ramp_delay=-1e-6", 1)
    with pytest.raises(channel.BlockRunError, match="no ramp crossing"):
        channel.read_block_runs(text)


LINE = """model_line held_error=1e-5
model_line column=small code=202 flags=0 step=0.1 t_reset=1.8e-6 t_signal=5.6e-6
model_line column=large code=961 flags=0 step=0.48 t_reset=1.8e-6 t_signal=13.2e-6
model_line done
"""


def test_line_records_are_read():
    columns = model_bench.read_line(LINE)
    assert columns["small"]["code"] == 202
    assert columns["large"]["step"] == pytest.approx(0.48)


@pytest.mark.parametrize("broken", [
    LINE.replace("model_line done\n", ""),
    LINE.replace("code=961", "code=x"),
    "\n".join(line for line in LINE.splitlines() if "large" not in line),
    LINE.replace("t_signal=5.6e-6", "t_signal=-1"),
    # a reset crossing missed before the transfer: the first crossing is the signal's
    LINE.replace("t_reset=1.8e-6 t_signal=5.6e-6", "t_reset=5.6e-6 t_signal=5.6e-6"),
])
def test_broken_line_records_fail(broken):
    with pytest.raises(model_bench.LineError):
        model_bench.read_line(broken)


def test_gain_is_one_unless_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_GAIN", raising=False)
    assert model_bench.read_gain() == 1
    monkeypatch.setenv("SIGNOFF_GAIN", "8")
    assert model_bench.read_gain() == 8


@pytest.mark.parametrize("text", ["3", "16", "0", "", "eight", "nan"])
def test_other_gains_are_refused(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_GAIN", text)
    with pytest.raises(SystemExit):
        model_bench.read_gain()


def test_missing_core_runs_log_stops_the_bench(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["model_bench.py", "--core-runs", str(tmp_path / "none.log")])
    with pytest.raises(SystemExit, match="cannot read"):
        model_bench.main()


def test_short_core_runs_log_stops_the_bench(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    log = tmp_path / "core_runs.log"
    log.write_text("\n".join(ideal_records().splitlines()[:20]) + "\n")
    monkeypatch.setattr(sys, "argv", ["model_bench.py", "--core-runs", str(log)])
    with pytest.raises(channel.BlockRunError):
        model_bench.main()


def test_record_reads_figures_and_skips_other_lines():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
    import model_record
    text = "inl_lsb = 0.5\n    columns = read_line(simulate(line, folder))\nstep_code = 202\nstep_mv = twelve\n"
    assert model_record.figures(text) == {"inl_lsb": 0.5, "step_code": 202.0}
