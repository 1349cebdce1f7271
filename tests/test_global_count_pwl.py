import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import global_count_pwl  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "global_count_pwl.py"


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


def test_count_reads_edge_less_62():
    counts = global_count_pwl.counts(1100)
    assert counts[:62] == [0] * 62
    assert counts[62] == 0 and counts[63] == 1 and counts[162] == 100
    assert counts[1085] == 1023 and counts[1099] == 1023


def test_full_scale_held_one_edge_then_zero():
    counts = global_count_pwl.counts(1100)
    assert counts[1100] == 1023
    assert counts[1101] == 0
    assert len(counts) == 1102


def test_deck_levels_follow_clock_edges():
    text = global_count_pwl.deck(3305e-9, 10e-9, 1100)
    first = 3305.0
    assert levels_at(text, first + 62 * 10 + 5) == 0
    assert levels_at(text, first + 63 * 10 + 5) == 1
    assert levels_at(text, first + 162 * 10 + 5) == 100
    assert levels_at(text, first + 163 * 10 + 5) == 101
    assert levels_at(text, first + 1100 * 10 + 5) == 1023
    assert levels_at(text, first + 1101 * 10 + 5) == 0


def test_edges_follow_the_clock_edge_not_precede_it():
    text = global_count_pwl.deck(3305e-9, 10e-9, 1100)
    assert levels_at(text, 3305.0 + 63 * 10 + 0.05) == 0
    assert levels_at(text, 3305.0 + 63 * 10 + 0.35) == 1


def test_period_scales_the_time_axis():
    slow = global_count_pwl.deck(3305e-9, 20e-9, 1100)
    assert levels_at(slow, 3305.0 + 100 * 20 + 5) == 38
    assert levels_at(slow, 3305.0 + 100 * 10 + 5) == 0


def test_no_two_points_share_a_time():
    text = global_count_pwl.deck(3305e-9, 10e-9, 1100)
    for body in re.findall(r"pwl\((.*?)\+ \)", text, re.S):
        times = [float(word.rstrip("n")) for word in body.replace("+", " ").split()[0::2]]
        assert times == sorted(times) and len(set(times)) == len(times)


@pytest.mark.parametrize("arguments", [["--window-edges", "40"], ["--period-ns", "0"], ["--period-ns", "ten"]])
def test_bad_arguments_fail(tmp_path, arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "out.sp"), *arguments], capture_output=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.sp").exists()


def test_missing_output_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent" / "out.sp")], capture_output=True)
    assert result.returncode != 0
