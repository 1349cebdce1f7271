"""Reading run files and writing figures for the plot scripts, with a plain message on any fault."""

import re


def read_text(path):
    try:
        return path.read_text(errors="replace")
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
