import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

AUTOZERO_LOG = """\
t_close             =  4.010658e-07
top_final           =  8.004082e-01 from=  5.000000e-06 to=  5.391251e-06
settle_us = 0.565366
"""

POWER_LOG = """\
pixel_uw = 7.46371
core_analog_uw = 4.96665
gain_stage_uw = 1.03634
logic_uw = 7.63762
clock_tree_uw = 0.00185
pins_uw = 1.86644
bias_uw = 0.81
column_uw = 23.78255
"""


def plot(script, *arguments):
    return subprocess.run([sys.executable, str(SCRIPTS / script), *map(str, arguments)],
                          capture_output=True, text=True)


def assert_png(result, path):
    assert result.returncode == 0, result.stderr
    assert path.read_bytes().startswith(PNG_SIGNATURE)


def assert_refused(result, path):
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert result.stderr.strip()
    assert not path.exists()


# model

@pytest.fixture
def model_runs(tmp_path):
    folders = []
    for corner, bow in (("tt", 0.2), ("ss_hot", -0.3)):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        lines = ["code,transition_v,inl_lsb"]
        for code in range(1, 9):
            inl = bow * (code - 1) * (8 - code) / 12
            lines.append(f"{code},{(code - 1 + inl) * 0.5e-3:.6g},{inl:.4g}")
        (folder / "transfer.csv").write_text("\n".join(lines) + "\n")
        folders.append(folder)
    return folders


def test_model_plot(model_runs, tmp_path):
    out = tmp_path / "model.png"
    assert_png(plot("plot_model.py", *model_runs, "-o", out), out)


def test_model_missing_table(model_runs, tmp_path):
    (model_runs[1] / "transfer.csv").unlink()
    out = tmp_path / "model.png"
    assert_refused(plot("plot_model.py", *model_runs, "-o", out), out)


@pytest.mark.parametrize("text", ["code,transition_v\n1,0.0\n", "code,transition_v,inl_lsb\n1,0.0,high\n",
                                  "code,transition_v,inl_lsb\n"])
def test_model_garbled_table(model_runs, tmp_path, text):
    (model_runs[0] / "transfer.csv").write_text(text)
    out = tmp_path / "model.png"
    assert_refused(plot("plot_model.py", *model_runs, "-o", out), out)


# auto-zero

@pytest.fixture
def autozero_run(tmp_path):
    folder = tmp_path / "spec" / "autozero" / "tt"
    folder.mkdir(parents=True)
    lines = []
    for step in range(60):
        time = step * 0.1e-6
        top = 0.8004082 - 0.53 * 2.0 ** (-max(0.0, time - 0.4e-6) / 0.05e-6)
        s2 = 3.3 if 0.4e-6 < time < 5.4e-6 else 0.0
        lines.append(f" {time:.10e}  {top:.10e}  {time:.10e}  8.0e-01  {time:.10e}  {s2:.10e} ")
    (folder / "autozero_settling.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(AUTOZERO_LOG)
    return folder


def test_autozero_plot(autozero_run, tmp_path):
    out = tmp_path / "autozero.png"
    assert_png(plot("plot_autozero.py", autozero_run, "-o", out), out)


def test_autozero_missing_waveform(autozero_run, tmp_path):
    (autozero_run / "autozero_settling.txt").unlink()
    out = tmp_path / "autozero.png"
    assert_refused(plot("plot_autozero.py", autozero_run, "-o", out), out)


def test_autozero_missing_figure(autozero_run, tmp_path):
    (autozero_run / "run.log").write_text(AUTOZERO_LOG.replace("settle_us = 0.565366", "settle_us = nothing"))
    out = tmp_path / "autozero.png"
    assert_refused(plot("plot_autozero.py", autozero_run, "-o", out), out)


def test_autozero_garbled_waveform(autozero_run, tmp_path):
    path = autozero_run / "autozero_settling.txt"
    path.write_text(path.read_text() + " 6.0e-06  0.8  6.0e-06  done\n")
    out = tmp_path / "autozero.png"
    assert_refused(plot("plot_autozero.py", autozero_run, "-o", out), out)


# power

@pytest.fixture
def power_values(tmp_path):
    spec = tmp_path / "spec"
    (spec / "power" / "tt").mkdir(parents=True)
    (spec / "power" / "tt" / "command.log").write_text(POWER_LOG)
    values = spec / "values.csv"
    values.write_text("row,where,value,unit,netlist\ncolumn_power,tt,23.78255,uW,schematic\n"
                      "held_state_power,tt,7.77156e-13,mV,schematic\n")
    return values


def test_power_plot(power_values, tmp_path):
    out = tmp_path / "power.png"
    assert_png(plot("plot_power.py", power_values, "-o", out), out)


def test_power_missing_values(power_values, tmp_path):
    power_values.unlink()
    out = tmp_path / "power.png"
    assert_refused(plot("plot_power.py", power_values, "-o", out), out)


def test_power_missing_part(power_values, tmp_path):
    log = power_values.parent / "power" / "tt" / "command.log"
    log.write_text(POWER_LOG.replace("logic_uw = 7.63762\n", ""))
    out = tmp_path / "power.png"
    assert_refused(plot("plot_power.py", power_values, "-o", out), out)


def test_power_garbled_values(power_values, tmp_path):
    power_values.write_text("row,where,value,unit,netlist\ncolumn_power,tt,twenty,uW,schematic\n")
    out = tmp_path / "power.png"
    assert_refused(plot("plot_power.py", power_values, "-o", out), out)


# gain

GAIN_VALUES = """\
row,where,value,unit,netlist
inl,tt,0.125,LSB,layout
inl,ss_hot,0.2,LSB,layout
temporal_noise,tt temp=125,0.571,LSB,schematic
gain_inl,tt gain=2.0,0.3,LSB,layout
gain_inl,tt gain=4.0,0.4,LSB,layout
gain_inl,tt gain=8.0,0.6,LSB,layout
gain_inl,ss_hot gain=2.0,0.4,LSB,layout
gain_inl,ss_hot gain=4.0,0.9,LSB,layout
gain_inl,ss_hot gain=8.0,1.2,LSB,layout
gain_inl,ff_hot gain=8.0,0.7,LSB,layout
gain_noise,tt gain=2.0 temp=125,0.9,LSB,schematic
gain_noise,tt gain=4.0 temp=125,1.5,LSB,schematic
gain_noise,tt gain=8.0 temp=125,2.8,LSB,schematic
"""


@pytest.fixture
def gain_values(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(GAIN_VALUES)
    return values


def test_gain_plot(gain_values, tmp_path):
    out = tmp_path / "gain.png"
    assert_png(plot("plot_gain.py", gain_values, "-o", out), out)


@pytest.mark.parametrize("text", [
    GAIN_VALUES.replace("gain_noise,tt gain=4.0 temp=125,1.5,LSB,schematic\n", ""),
    GAIN_VALUES.replace("gain_inl,tt gain=8.0,0.6,", "gain_inl,tt gain=8.0,six,"),
    GAIN_VALUES.replace("gain_inl,tt gain=2.0,0.3,LSB", "gain_inl,tt gain=2.0,0.3,%"),
    GAIN_VALUES.replace("tt gain=2.0 temp=125", "tt gain=two temp=125"),
    GAIN_VALUES + "gain_inl,tt gain=2.0,0.35,LSB,layout\n",
    "row,where,value\ninl,tt,0.125\n",
])
def test_gain_plot_refuses_a_short_or_garbled_run(gain_values, tmp_path, text):
    gain_values.write_text(text)
    out = tmp_path / "gain.png"
    assert_refused(plot("plot_gain.py", gain_values, "-o", out), out)


def test_gain_plot_missing_values(tmp_path):
    out = tmp_path / "gain.png"
    assert_refused(plot("plot_gain.py", tmp_path / "values.csv", "-o", out), out)
