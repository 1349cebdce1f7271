"""Writes the bench global count as ten PWL sources, for decks without XSPICE.

The count follows benches/cosim/global_counter.sv. Rising clock edge e of the
signal window loads e - (63 - P) for the pedestal P (0 before, 1023 at most),
full scale is held for one edge after the window, and the count is 0 again from
the next edge. Each change starts a set delay after its clock edge, and the whole
edge must fall inside the 0.5 ns to 3.0 ns in which the count may change at the
column's pins.
"""

import argparse
import sys

PEDESTAL = 2
PEDESTAL_BITS = 5
FULL = 1023
EARLIEST_S = 0.5e-9
LATEST_S = 3.0e-9
EDGE_S = 200e-12


def start(pedestal):
    """The last window edge that loads 0."""
    return 63 - pedestal


def counts(window_edges, pedestal=PEDESTAL):
    """The count loaded at each clock edge from the window's first edge on."""
    values = [min(max(edge - start(pedestal), 0), FULL) for edge in range(window_edges)]
    return values + [values[-1], 0]


def transitions(first_edge_s, period_s, window_edges, bit, pedestal=PEDESTAL):
    """(time, level) of one bit's changes, as loaded on each edge."""
    previous = 0
    for edge, value in enumerate(counts(window_edges, pedestal)):
        level = value >> bit & 1
        if level != previous:
            yield first_edge_s + edge * period_s, level
            previous = level


def source(name, node, changes, delay_s, edge_s):
    points = ["0 0"]
    for time, level in changes:
        before, after = (0, "{vddd}") if level else ("{vddd}", 0)
        start = (time + delay_s) * 1e9
        points.append(f"{start:.3f}n {before} {start + edge_s * 1e9:.3f}n {after}")
    lines = [f"v{name} {node} vss pwl("]
    lines += [f"+ {point}" for point in points]
    lines.append("+ )")
    return "\n".join(lines)


def deck(first_edge_s, period_s, window_edges, delay_s=1.0e-9, edge_s=EDGE_S, pedestal=PEDESTAL):
    nodes = [f"drive{bit}" for bit in range(9, -1, -1)]
    parts = ["* global count bus, written by scripts/global_count_pwl.py",
             f".subckt global_count_bus {' '.join(nodes)} vss"]
    for bit in range(9, -1, -1):
        changes = transitions(first_edge_s, period_s, window_edges, bit, pedestal)
        parts.append(source(f"count{bit}", f"drive{bit}", changes, delay_s, edge_s))
    parts.append(".ends global_count_bus")
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("output")
    parser.add_argument("--first-edge-ns", type=float, default=3505.0)
    parser.add_argument("--period-ns", type=float, default=10.0)
    parser.add_argument("--window-edges", type=int, default=1100)
    parser.add_argument("--delay-ns", type=float, default=1.0)
    parser.add_argument("--pedestal", type=int, default=PEDESTAL)
    args = parser.parse_args(argv)
    if not 0 <= args.pedestal < 2 ** PEDESTAL_BITS:
        parser.error(f"the pedestal must fit the counter's {PEDESTAL_BITS} bits, 0 to {2 ** PEDESTAL_BITS - 1}")
    if not args.period_ns > 0 or args.window_edges <= start(args.pedestal):
        parser.error(f"the period must be positive and the window longer than {start(args.pedestal)} edges")
    delay_s = args.delay_ns * 1e-9
    if not EARLIEST_S <= delay_s <= LATEST_S - EDGE_S:
        parser.error("each count edge must lie 0.5 ns to 3.0 ns after its clock edge")
    text = deck(args.first_edge_ns * 1e-9, args.period_ns * 1e-9, args.window_edges, delay_s,
                pedestal=args.pedestal)
    with open(args.output, "w") as file:
        file.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
