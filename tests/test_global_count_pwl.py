import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import global_count_pwl  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "global_count_pwl.py"
FIRST = 3505.0


def levels_at(text, time_ns):
    """The count that the ten PWL sources give at a time, read back from the deck."""
    value = 0
    for bit in range(10):
        body = re.search(rf"vcount{bit} drive{bit} vss pwl\((.*?)\+ \)", text, re.S)[1]
        words = body.replace("+", " ").split()
        level = 0
        for time, high in zip(words[0::2], words[1::2]):
            if float(time.rstrip("n")) <= time_ns:
                level = 1 if high == "{vddd}" else 0
        value |= level << bit
    return value


def change_times(text):
    """Every time at which some bit starts or ends a change, in ns."""
    times = []
    for body in re.findall(r"pwl\((.*?)\+ \)", text, re.S):
        times += [float(word.rstrip("n")) for word in body.replace("+", " ").split()[2::2]]
    return times


def test_count_reads_edge_less_61():
    counts = global_count_pwl.counts(1100)
    assert counts[:62] == [0] * 62
    assert counts[61] == 0 and counts[62] == 1 and counts[161] == 100
    assert counts[1083] == 1022 and counts[1084] == 1023 and counts[1099] == 1023


def test_pedestal_moves_the_start():
    counts = global_count_pwl.counts(1100, pedestal=14)
    assert counts[:50] == [0] * 50
    assert counts[50] == 1 and counts[149] == 100
    assert counts[1071] == 1022 and counts[1072] == 1023
    assert counts[1100] == 1023 and counts[1101] == 0


def test_full_scale_held_one_edge_then_zero():
    counts = global_count_pwl.counts(1100)
    assert counts[1100] == 1023
    assert counts[1101] == 0
    assert len(counts) == 1102


def test_deck_levels_follow_clock_edges():
    text = global_count_pwl.deck(FIRST * 1e-9, 10e-9, 1100)
    assert levels_at(text, FIRST + 61 * 10 + 5) == 0
    assert levels_at(text, FIRST + 62 * 10 + 5) == 1
    assert levels_at(text, FIRST + 161 * 10 + 5) == 100
    assert levels_at(text, FIRST + 162 * 10 + 5) == 101
    assert levels_at(text, FIRST + 1100 * 10 + 5) == 1023
    assert levels_at(text, FIRST + 1101 * 10 + 5) == 0


def test_deck_levels_at_another_pedestal():
    text = global_count_pwl.deck(FIRST * 1e-9, 10e-9, 1100, pedestal=14)
    assert levels_at(text, FIRST + 49 * 10 + 5) == 0
    assert levels_at(text, FIRST + 50 * 10 + 5) == 1
    assert levels_at(text, FIRST + 149 * 10 + 5) == 100
    assert levels_at(text, FIRST + 1100 * 10 + 5) == 1023
    assert levels_at(text, FIRST + 1101 * 10 + 5) == 0


def test_count_changes_inside_the_arrival_range():
    text = global_count_pwl.deck(FIRST * 1e-9, 10e-9, 1100)
    assert levels_at(text, FIRST + 62 * 10 + 0.45) == 0
    assert levels_at(text, FIRST + 62 * 10 + 3.0) == 1
    offsets = {round((time - FIRST) % 10, 3) for time in change_times(text)}
    assert offsets == {1.0, 1.2}


def test_delay_moves_every_change():
    text = global_count_pwl.deck(FIRST * 1e-9, 10e-9, 1100, delay_s=2.5e-9)
    offsets = {round((time - FIRST) % 10, 3) for time in change_times(text)}
    assert offsets == {2.5, 2.7}


def test_period_scales_the_time_axis():
    slow = global_count_pwl.deck(FIRST * 1e-9, 20e-9, 1100)
    assert levels_at(slow, FIRST + 100 * 20 + 5) == 39
    assert levels_at(slow, FIRST + 100 * 10 + 5) == 0


def test_no_two_points_share_a_time():
    text = global_count_pwl.deck(FIRST * 1e-9, 10e-9, 1100)
    for body in re.findall(r"pwl\((.*?)\+ \)", text, re.S):
        times = [float(word.rstrip("n")) for word in body.replace("+", " ").split()[0::2]]
        assert times == sorted(times) and len(set(times)) == len(times)


def test_command_line_defaults_match_the_signal_window(tmp_path):
    output = tmp_path / "out.sp"
    subprocess.run([sys.executable, str(SCRIPT), str(output)], check=True)
    text = output.read_text()
    assert text == global_count_pwl.deck(FIRST * 1e-9, 10e-9, 1100)
    assert min(change_times(text)) == pytest.approx(FIRST + 62 * 10 + 1.0)


@pytest.mark.parametrize("pedestal", [0, 14, 31])
def test_command_line_pedestal(tmp_path, pedestal):
    output = tmp_path / "out.sp"
    subprocess.run([sys.executable, str(SCRIPT), str(output), "--pedestal", str(pedestal)], check=True)
    text = output.read_text()
    assert text == global_count_pwl.deck(FIRST * 1e-9, 10e-9, 1100, pedestal=pedestal)
    assert min(change_times(text)) == pytest.approx(FIRST + (64 - pedestal) * 10 + 1.0)


@pytest.mark.parametrize("arguments", [
    ["--window-edges", "40"],
    ["--pedestal", "31", "--window-edges", "32"],
    ["--pedestal", "32"],
    ["--pedestal", "-1"],
    ["--pedestal", "2.5"],
    ["--period-ns", "0"],
    ["--period-ns", "ten"],
    ["--period-ns", "nan"],
    ["--delay-ns", "0.1"],
    ["--delay-ns", "2.9"],
    ["--delay-ns", "nan"],
])
def test_bad_arguments_fail(tmp_path, arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "out.sp"), *arguments], capture_output=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.sp").exists()


def test_missing_output_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent" / "out.sp")], capture_output=True)
    assert result.returncode != 0
