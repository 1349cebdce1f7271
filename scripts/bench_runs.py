"""Decks of the bench scripts: written into the run's folder, simulated there, and checked."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
COSIM_IMAGE = ROOT / "build" / "cosim" / "column_logic_cosim.vvp"


def deck(folder, name, title, includes):
    path = folder / f"{name}.sp"
    path.write_text("\n".join([title, *(f'.include "{include}"' for include in includes), ".end", ""]))
    return path


def simulate(path, folder, prefix="model_run"):
    log = path.with_suffix(".log")
    # ngspice's notes on stderr could land inside a record on stdout, so each has a file
    # of its own, and both are searched for errors
    notes = path.with_suffix(".stderr")
    with open(log, "w") as stream, open(notes, "w") as note_stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=note_stream)
    text = log.read_text(errors="replace")
    both = text + "\n" + notes.read_text(errors="replace")
    # a measure that finds no crossing is expected, and the decks mark it -1. a pass
    # that stops short is run once more, so each stop needs its own retry.
    errors = re.findall(r"(?m)^(?:Error|ERROR)\b(?!: measure).*", both)
    stops = len(re.findall(r"Timestep too small", both))
    retries = len(re.findall(rf"(?m)^{prefix} retry ", text))
    short = re.findall(rf"(?m)^{prefix} short .*", text)
    if done.returncode != 0 or errors or short or stops > retries:
        raise SystemExit(f"ngspice failed on {path.name}; see {log}")
    return text


def logic_pair(folder):
    """The logic pair with the cosim image linked into the run's folder, since ngspice lowers the case of sim_args."""
    if not COSIM_IMAGE.exists():
        raise SystemExit(f"{COSIM_IMAGE} is missing; run make cosim")
    link = folder / "column_logic_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM_IMAGE)
    text = (BENCHES / "logic_pair.sp").read_text()
    text, count = re.subn(r'sim_args=\["[^"]*"\]', 'sim_args=["./column_logic_cosim.vvp"]', text)
    if count != 1:
        raise SystemExit("benches/logic_pair.sp has no single sim_args to point at the cosim image")
    path = folder / "logic_pair.sp"
    path.write_text(text)
    return path


class RecordError(ValueError):
    pass


def read_record(text, prefix, fields, error=RecordError):
    """The figures of a run's log, from its lines 'PREFIX name=value ...', which must end
    with the line 'PREFIX done' and hold every one of fields."""
    record = {}
    for line in text.splitlines():
        if line.startswith(prefix + " ") and "=" in line:
            record.update(read_words(line, prefix, error))
    if f"{prefix} done" not in text:
        raise error(f"the {prefix} run did not finish")
    missing = [name for name in fields if name not in record]
    if missing:
        raise error(f"the {prefix} record has no {', '.join(missing)}")
    return record


def read_words(line, prefix, error=RecordError):
    """The name=value words of one record line after its prefix, each a finite number."""
    words = {}
    for word in line.split()[1:]:
        name, _, value = word.partition("=")
        try:
            words[name] = float(value)
        except ValueError:
            raise error(f"unreadable {prefix} record: {line.strip()}") from None
        if not math.isfinite(words[name]):
            raise error(f"{prefix} record with a value that is not finite: {line.strip()}")
    return words


GAINS = (1, 2, 4, 8)


def read_gain(gains=GAINS):
    """The analog gain that the sign-off tool sets for a command bench, 1 where it sets none."""
    text = os.environ.get("SIGNOFF_GAIN", "1")
    try:
        gain = float(text)
    except ValueError:
        gain = None
    if gain not in gains:
        raise SystemExit(f"SIGNOFF_GAIN={text} is not one of the gains {', '.join(map(str, gains))}")
    return int(gain)


def unity_gain_only(bench):
    """Stops a bench whose pedestal and LSB are gain 1's when the sign-off tool sets another gain."""
    try:
        read_gain((1,))
    except SystemExit:
        raise SystemExit(f"the {bench} runs at gain 1 only, and SIGNOFF_GAIN is {os.environ['SIGNOFF_GAIN']}") from None
