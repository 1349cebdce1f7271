"""Reading run files and writing figures for the plot scripts, with a plain message on any fault."""

import csv
import re


def read_text(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error.strerror}") from None


def values_rows(path):
    """The rows of a run's spec/values.csv, each a dict with row, where, value and unit at least."""
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            missing = [name for name in ("row", "where", "value", "unit") if name not in (reader.fieldnames or [])]
            if missing:
                raise SystemExit(f"{path} has no column {', '.join(missing)}")
            return list(reader)
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error.strerror}") from None


def log_figures(path, names):
    """The last value that a run log prints under each name, as 'name = value'."""
    text = read_text(path)
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
        try:
            figures[name] = float(found[-1])
        except (IndexError, ValueError):
            raise SystemExit(f"{path} gives no number for {name}") from None
    return figures


def save(figure, path):
    try:
        figure.savefig(path, dpi=110)
    except OSError as error:
        raise SystemExit(f"cannot write {path}: {error.strerror}") from None
