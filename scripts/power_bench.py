"""Power bench: a full-scale line with the logic through d_cosim, then the routed logic on transistors driven by that line's cmp."""

import math
import os
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bench_runs  # noqa: E402
from bench_runs import BENCHES, unity_gain_only, deck, logic_pair, simulate  # noqa: E402
from logic_spice import spice_lines  # noqa: E402

ROUTED_NETLIST = ROOT / "build" / "logic" / "column_logic_routed.sp"
GLOBAL_COUNT = ROOT / "build" / "power" / "global_count.sp"
ANALOG_FIELDS = ("held_state_mv", "pixel_uw", "core_analog_uw", "gain_stage_uw", "bias_uw", "step",
                 "t_reset", "t_signal", "cosim_code", "cosim_flags")
LOGIC_FIELDS = ("supply", "code", "flags")
CHARGES = ("q_logic", "q_clock", "q_pins")
WIRE_CHUNK = 16
INPUTS = ("cmp", "reset_window", "signal_window")
LINE = 17.36e-6
PEDESTAL = 2
LSB = 0.5e-3

# the analog part's waveforms are handed over to within 1 mV, and the logic instance in
# the logic deck is xlogic
TOLERANCE = 1e-3
LOGIC_INSTANCE = "xlogic"

# A stretch between two events of the logic's inputs (a window edge, a cmp move, the count
# bus starting or stopping) repeats the same clock cycle once the logic has settled, or
# with the count running the same cycles of its low bits. The hold-and-go counter runs
# for at most 64 cycles behind the synchroniser's two after an event, so the logic part
# runs SETTLE cycles of a stretch, then SAMPLE cycles whose mean charge stands for the
# cycles it skips, and resumes MARGIN cycles ahead of the next event. Skips start and end
# in the clock's low phase, clear of the clock and count edges.
CLOCK = 10e-9
BOUNDARY_PHASE = 2.5e-9
SETTLE_CYCLES = 72
SAMPLE_CYCLES = 64
MARGIN_CYCLES = 8
RAMP = 0.2e-9
QUIET = 10e-3


class PowerError(bench_runs.RecordError):
    pass


def read_record(text, prefix, fields):
    return bench_runs.read_record(text, prefix, fields, PowerError)


def read_waveform(text):
    """Time and value columns of an ngspice wrdata file."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            time, value = (float(word) for word in words[:2])
        except ValueError:
            raise PowerError(f"waveform line {number} is not two numbers: {line.strip()}") from None
        if len(words) != 2 or not (math.isfinite(time) and math.isfinite(value)):
            raise PowerError(f"waveform line {number} is not two finite numbers: {line.strip()}")
        rows.append((time, value))
    if len(rows) < 2:
        raise PowerError("the waveform has fewer than two points")
    waveform = numpy.array(rows)
    if numpy.any(numpy.diff(waveform[:, 0]) <= 0):
        raise PowerError("the waveform's time does not rise at every point")
    return waveform


def simplify(waveform, tolerance):
    """The fewest points, kept from the waveform, whose straight segments stay within tolerance of every point."""
    times, values = waveform[:, 0], waveform[:, 1]
    keep = numpy.zeros(len(times), dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, len(times) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = slice(first + 1, last)
        line = values[first] + (values[last] - values[first]) * (times[inner] - times[first]) / (times[last] - times[first])
        errors = numpy.abs(values[inner] - line)
        worst = int(numpy.argmax(errors))
        if errors[worst] > tolerance:
            middle = first + 1 + worst
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return waveform[keep]


def read_count_bus(text):
    """(time, level) points of each bit's PWL source in the count bus file, level 0 or 1."""
    bus = {}
    for match in re.finditer(r"(?ms)^v(count\d+) (drive\d+) vss pwl\((.*?)^\+ \)", text):
        words = match.group(3).replace("+", " ").split()
        if len(words) % 2:
            raise PowerError(f"count source {match.group(1)} has an odd number of words")
        points = []
        for time, level in zip(words[::2], words[1::2]):
            if level not in ("0", "{vddd}"):
                raise PowerError(f"count source {match.group(1)} has the level {level}")
            try:
                seconds = float(time[:-1]) * 1e-9 if time.endswith("n") else float(time)
            except ValueError:
                raise PowerError(f"count source {match.group(1)} has the time {time}") from None
            points.append((seconds, 0.0 if level == "0" else 1.0))
        bus[match.group(2)] = numpy.array(points)
    if len(bus) != 10:
        raise PowerError(f"the count bus file has {len(bus)} sources, not 10")
    return bus


def input_events(inputs, bus):
    """Times at which an input of the logic other than the clock moves: the simplified
    waveforms' points at which an input leaves QUIET of its level at the last event, and
    the count bus's first and last edge."""
    events = set()
    for points in inputs.values():
        level = points[0, 1]
        for (t0, _), (t1, v1) in zip(points[:-1], points[1:]):
            if abs(v1 - level) > QUIET:
                events.update((t0, t1))
                level = v1
    edges = numpy.concatenate([points[1:, 0] for points in bus.values()])
    events.update((edges.min(), edges.max()))
    return sorted(events)


def boundary(time, up):
    """The next clock-cycle boundary at or after time (up), or at or before it."""
    cycles = (time - BOUNDARY_PHASE) / CLOCK
    cycles = math.ceil(cycles - 1e-9) if up else math.floor(cycles + 1e-9)
    return cycles * CLOCK + BOUNDARY_PHASE


def skips(events, line):
    """(start, cycles) of each skip in the line's own time, the sample being the SAMPLE
    cycles before start. The stretch after the last event skips to the line's end."""
    found = []
    for here, following in zip(events, events[1:] + [None]):
        start = boundary(here + SETTLE_CYCLES * CLOCK, True) + SAMPLE_CYCLES * CLOCK
        stop = line if following is None else boundary(following - MARGIN_CYCLES * CLOCK, False)
        cycles = math.floor((stop - start) / CLOCK + 1e-9)
        if cycles > 0:
            found.append((start, cycles))
    return found


def warp(points, cuts):
    """A PWL's points in the logic part's time, with each skip cut out and the level
    after it reached RAMP after the cut."""
    times, values = points[:, 0], points[:, 1]
    out = []
    removed = 0.0
    previous_end = -math.inf
    for start, cycles in cuts:
        end = start + cycles * CLOCK
        inside = (times > previous_end) & (times < start)
        out += [(t - removed, v) for t, v in zip(times[inside], values[inside])]
        before, after = numpy.interp([start, end], times, values)
        out += [(start - removed, before), (start - removed + RAMP, after)]
        removed += cycles * CLOCK
        previous_end = end
    inside = times > previous_end
    out += [(t - removed, v) for t, v in zip(times[inside], values[inside])]
    out = numpy.array(out)
    if numpy.any(numpy.diff(out[:, 0]) <= 0):
        raise PowerError("a waveform has a point within a ramp of a skip's edge")
    return out


def pwl_source(name, node, points, level=None):
    lines = [f"v{name} {node} 0 pwl("]
    for time, value in points:
        text = f"{value:.6f}" if level is None else ("{vddd}" if value > 0.5 else "0")
        lines.append(f"+ {time:.6e} {text}")
    lines.append("+ )")
    return lines


def stimulus(inputs, bus, cuts):
    """The logic part's inputs and count bus, each skip cut out."""
    lines = ["* the logic's inputs as the analog part made them and the count bus, each skip",
             "* cut out, written by scripts/power_bench.py"]
    for name, points in inputs.items():
        lines += pwl_source(name, name, warp(points, cuts))
    for node, points in bus.items():
        lines += pwl_source(node.replace("drive", "count"), node, warp(points, cuts), level=True)
    return "\n".join(lines) + "\n"


def timeline(cuts, line):
    """The logic part's end and each skip's sample (start, end) in its own time."""
    samples = []
    removed = 0.0
    for start, cycles in cuts:
        samples.append((start - SAMPLE_CYCLES * CLOCK - removed, start - removed))
        removed += cycles * CLOCK
    return line - removed, samples


def charge_deck(end, samples):
    """Parameters of the logic part's run, and the control block that prints its charges
    at the end and at the edges of each sample."""
    parameters = (f".param logic_end={end:.6e} code_time={end - 1e-9:.6e}\n"
                  ".csparam logic_end={logic_end} code_time={code_time}\n")
    lines = [".control"]
    for (index, edge), time in sample_edges(end, samples).items():
        words = []
        for name in CHARGES:
            measure = f"{name}_{index}_{edge}"
            lines.append(f"meas tran {measure} find {name} at={time:.6e}")
            words.append(f"{name}=$&{measure}")
        lines.append(f'echo "power_sample index={index} edge={edge} {" ".join(words)}"')
    lines += ['echo "power_sample done"', ".endc", ""]
    return parameters, "\n".join(lines)


def read_samples(text, count):
    """Charges at the start and end (index 0) and at each sample's edges, as the charge
    deck prints them."""
    found = {}
    for line in text.splitlines():
        if line.startswith("power_sample index="):
            record = bench_runs.read_words(line, "power_sample", PowerError)
            missing = [name for name in ("index", "edge", *CHARGES) if name not in record]
            if missing:
                raise PowerError(f"a power_sample record has no {', '.join(missing)}")
            key = (int(record["index"]), int(record["edge"]))
            if key in found:
                raise PowerError(f"the charges of sample {key[0]} are printed twice")
            found[key] = {name: record[name] for name in CHARGES}
    if "power_sample done" not in text:
        raise PowerError("the logic part's charges were not printed")
    wanted = {(index, edge) for index in range(count + 1) for edge in (0, 1)}
    if set(found) != wanted:
        raise PowerError("the logic part's charges miss a sample's edge")
    return found


def add_wire_charges(found, edges, time, charge):
    """Each printed charge record with the wires' charge at the same time beside it."""
    for key, record in found.items():
        record["q_wires"] = float(numpy.interp(edges[key], time, charge))
    return found


def sample_edges(end, samples):
    """The time of each (index, edge) that the charge deck prints."""
    edges = {(0, 0): 0.0, (0, 1): end - 1e-12}
    for index, (first, last) in enumerate(samples, 1):
        edges[(index, 0)], edges[(index, 1)] = first, last
    return edges


def line_charges(found, cuts):
    """Each charge over the whole line: the logic part's own, and each skip's cycles at its
    sample's mean charge a cycle."""
    names = found[(0, 1)].keys()
    total = {name: found[(0, 1)][name] - found[(0, 0)][name] for name in names}
    for index, (_, cycles) in enumerate(cuts, 1):
        for name in names:
            per_cycle = (found[(index, 1)][name] - found[(index, 0)][name]) / SAMPLE_CYCLES
            total[name] += cycles * per_cycle
    return total


def routed_wires(netlist_text):
    """Node and capacitance of every extracted net capacitor of the routed netlist, and
    the subcircuit's ports."""
    wires = []
    ports = None
    for line in spice_lines(netlist_text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports = words[2:]
        if not line.startswith("c_"):
            continue
        match = re.fullmatch(r"([0-9.eE+-]+)f", words[3]) if len(words) == 4 else None
        if match is None:
            raise PowerError(f"net capacitor not understood: {line}")
        wires.append((words[1], float(match.group(1)) * 1e-15))
    if ports is None:
        raise PowerError("the routed netlist has no .subckt line")
    if not wires:
        raise PowerError("the routed netlist has no net capacitors")
    return wires, ports


def instance_nodes(deck_text, instance, ports):
    """The deck's node on each port of the instance, by port name."""
    found = [line.split() for line in spice_lines(deck_text) if line.split()[:1] == [instance]]
    if len(found) != 1:
        raise PowerError(f"the deck has {len(found)} lines of {instance}, not one")
    nodes = found[0][1:-1]
    if len(nodes) != len(ports):
        raise PowerError(f"{instance} has {len(nodes)} nodes for {len(ports)} ports")
    return dict(zip(ports, nodes))


def wire_nodes(wires, ports, deck_text):
    """The deck's name of each wire's net: the instance's node on a port, else the inner net."""
    outer = instance_nodes(deck_text, LOGIC_INSTANCE, ports)
    # ngspice names every node in lower case
    return [(outer.get(node, f"{LOGIC_INSTANCE}.{node}").lower(), farads) for node, farads in wires]


def wire_decks(wires):
    """Control blocks that save the routed nets and write them out after the run, a file
    for every WIRE_CHUNK nets."""
    nodes = [node for node, _ in wires]
    saves = [".control"] + [f"save {node}" for node in nodes] + [".endc", ""]
    writes = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index in range(0, len(nodes), WIRE_CHUNK):
        chunk = " ".join(f"v({node})" for node in nodes[index:index + WIRE_CHUNK])
        writes.append(f"wrdata wires_{index // WIRE_CHUNK}.txt {chunk}")
    writes += [".endc", ""]
    return "\n".join(saves), "\n".join(writes)


def read_wire_files(texts, wires):
    """Time and the charge that the wires' rises have taken up to each time point, from
    the files that wire_decks writes."""
    farads = dict(wires)
    time = None
    charge = None
    seen = set()
    for text in texts:
        lines = text.splitlines()
        if not lines:
            raise PowerError("a wire file is empty")
        names = lines[0].split()
        if names[:1] != ["time"] or len(names) < 2:
            raise PowerError("a wire file's header is not time and its nets")
        try:
            table = numpy.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
        except ValueError:
            raise PowerError("a wire file has a word that is not a number") from None
        if table.ndim != 2 or table.shape[1] != len(names) or len(table) < 2 or not numpy.all(numpy.isfinite(table)):
            raise PowerError("a wire file's rows do not match its header")
        if time is None:
            time = table[:, 0]
            charge = numpy.zeros(len(time))
        elif not numpy.array_equal(time, table[:, 0]):
            raise PowerError("the wire files have different time points")
        for column, name in enumerate(names[1:], 1):
            node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
            if node not in farads or node in seen:
                raise PowerError(f"a wire file names the net {name}, which is not a wire or came twice")
            seen.add(node)
            rise = numpy.maximum(numpy.diff(table[:, column]), 0)
            charge[1:] += farads[node] * numpy.cumsum(rise)
    if seen != set(farads):
        raise PowerError(f"the wire files miss {len(set(farads) - seen)} nets")
    return time, charge


def figures(analog, logic, charges):
    """The column's power and the line's conversion from the two parts' records and the
    logic part's charges over the line."""
    step = analog["step"]
    if step <= 0:
        raise PowerError("the column made no step between its crossings")
    to_uw = logic["supply"] / LINE * 1e6
    parts = {
        "pixel_uw": analog["pixel_uw"],
        "core_analog_uw": analog["core_analog_uw"],
        "gain_stage_uw": analog["gain_stage_uw"],
        "logic_uw": -charges["q_logic"] * to_uw,
        "clock_tree_uw": -charges["q_clock"] * to_uw,
        "pins_uw": charges["q_pins"] * to_uw,
        "bias_uw": analog["bias_uw"],
    }
    result = dict(parts)
    result["column_uw"] = sum(parts.values())
    result["wires_uw"] = charges["q_wires"] * to_uw
    result["held_state_mv"] = analog["held_state_mv"]
    result["full_scale_code"] = logic["code"]
    result["full_scale_step_mv"] = step * 1e3
    result["full_scale_error_pct"] = 100 * ((logic["code"] - PEDESTAL) * LSB - step) / step
    result["flag_errors"] = logic["flags"]
    result["cosim_code"] = analog["cosim_code"]
    result["cosim_flag_errors"] = analog["cosim_flags"]
    return result


def main():
    unity_gain_only("power bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    for built in (ROUTED_NETLIST, GLOBAL_COUNT):
        if not built.exists():
            raise SystemExit(f"{built} is missing; run make all")

    analog_deck = deck(folder, "analog", "power line, analog part",
                       [header, netlist, logic_pair(folder), BENCHES / "power" / "analog.sp"])
    analog = read_record(simulate(analog_deck, folder, prefix="power_analog"), "power_analog", ANALOG_FIELDS)
    inputs = {}
    for name in INPUTS:
        waveform = read_waveform((folder / f"{name}_wave.txt").read_text())
        if waveform[-1, 0] < LINE * (1 - 1e-6):
            raise PowerError(f"the waveform of {name} ends before the line does")
        inputs[name] = simplify(waveform, TOLERANCE)
    bus = read_count_bus(GLOBAL_COUNT.read_text())

    cuts = skips(input_events(inputs, bus), LINE)
    end, samples = timeline(cuts, LINE)
    (folder / "stimulus.sp").write_text(stimulus(inputs, bus, cuts))
    parameters, charge_control = charge_deck(end, samples)
    (folder / "timeline.sp").write_text(parameters)
    logic_text = (BENCHES / "power" / "logic.sp").read_text()
    wires = wire_nodes(*routed_wires(ROUTED_NETLIST.read_text()), logic_text)
    saves, wire_control = wire_decks(wires)
    (folder / "wire_saves.sp").write_text(saves)
    (folder / "charges.sp").write_text(charge_control + wire_control)
    logic_deck = deck(folder, "logic", "power line, logic part",
                      [header, ROUTED_NETLIST, folder / "stimulus.sp", folder / "timeline.sp",
                       folder / "wire_saves.sp", BENCHES / "power" / "logic.sp", folder / "charges.sp"])
    text = simulate(logic_deck, folder, prefix="power_logic")
    logic = read_record(text, "power_logic", LOGIC_FIELDS)
    found = read_samples(text, len(samples))
    files = sorted(folder.glob("wires_*.txt"), key=lambda path: int(path.stem.split("_")[1]))
    if len(files) != -(-len(wires) // WIRE_CHUNK):
        raise PowerError(f"the logic part wrote {len(files)} wire files")
    time, wire_charge = read_wire_files([path.read_text() for path in files], wires)
    charges = line_charges(add_wire_charges(found, sample_edges(end, samples), time, wire_charge), cuts)

    print(f"logic_simulated_us = {end * 1e6:.6g}")
    print(f"logic_skipped_cycles = {sum(cycles for _, cycles in cuts)}")
    for name, value in figures(analog, logic, charges).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
