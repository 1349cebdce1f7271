import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import power_bench  # noqa: E402

ANALOG = ("power_analog held_state_mv=0.01 pixel_uw=7.5 core_analog_uw=5.0 gain_stage_uw=1.1 bias_uw=1.0 "
          "step=0.48 t_reset=1.96E-06 t_signal=1.33E-05 cosim_code=958 cosim_flags=0\npower_analog done\n")
LOGIC = "power_logic supply=1.2 code=958 flags=0\npower_logic done\n"
LINE = power_bench.LINE
CLOCK = power_bench.CLOCK


def analog():
    return power_bench.read_record(ANALOG, "power_analog", power_bench.ANALOG_FIELDS)


def logic():
    return power_bench.read_record(LOGIC, "power_logic", power_bench.LOGIC_FIELDS)


def charges(**values):
    return {name: values.get(name, 0.0) for name in (*power_bench.CHARGES, "q_wires")}


def test_known_figures():
    # 17.36 fC a line at 1.2 V is 1.2 nW, and the supplies' charge is negative
    unit = 17.36e-15
    figures = power_bench.figures(analog(), logic(), charges(q_logic=-5000 * unit, q_clock=-100 * unit,
                                                             q_pins=1500 * unit, q_wires=unit))
    assert figures["logic_uw"] == pytest.approx(6.0)
    assert figures["clock_tree_uw"] == pytest.approx(0.12)
    assert figures["pins_uw"] == pytest.approx(1.8)
    assert figures["wires_uw"] == pytest.approx(1.2e-3)
    assert figures["column_uw"] == pytest.approx(7.5 + 5.0 + 1.1 + 6.0 + 0.12 + 1.8 + 1.0)
    # code 958 less the pedestal of 2 is 478 mV against a step of 480 mV
    assert figures["full_scale_error_pct"] == pytest.approx(-0.41667, abs=1e-4)
    assert figures["full_scale_code"] == 958
    assert figures["flag_errors"] == 0


def test_error_follows_the_code_not_the_cosim():
    record = logic()
    record["code"] = 962
    figures = power_bench.figures(analog(), record, charges())
    assert figures["full_scale_error_pct"] == pytest.approx(0.0)
    assert figures["cosim_code"] == 958


def test_no_step_fails():
    record = analog()
    record["step"] = -0.001
    with pytest.raises(power_bench.PowerError, match="no step"):
        power_bench.figures(record, logic(), charges())


@pytest.mark.parametrize("text, message", [
    (LOGIC.replace("power_logic done\n", ""), "did not finish"),
    (LOGIC.replace(" code=958", ""), "no code"),
    (LOGIC.replace("code=958", "code=958x"), "unreadable"),
    (LOGIC.replace("code=958", "code=nan"), "not finite"),
])
def test_broken_record_fails(text, message):
    with pytest.raises(power_bench.PowerError, match=message):
        power_bench.read_record(text, "power_logic", power_bench.LOGIC_FIELDS)


def test_waveform_read():
    waveform = power_bench.read_waveform(" 0.0 0.1\n 1e-9 0.2\n\n 2e-9 1.2\n")
    assert waveform.shape == (3, 2)
    assert waveform[2, 1] == 1.2


@pytest.mark.parametrize("text", [
    "0 0.1\n",
    "0 0.1\n1e-9 x\n",
    "0 0.1\n1e-9 0.2 0.3\n",
    "0 0.1\n0 0.2\n",
    "1e-9 0.1\n0 0.2\n",
    "0 0.1\n1e-9 inf\n",
])
def test_broken_waveform_fails(text):
    with pytest.raises(power_bench.PowerError):
        power_bench.read_waveform(text)


def test_simplify_keeps_the_corners():
    times = numpy.linspace(0, 10e-9, 1001)
    values = numpy.interp(times, [0, 4e-9, 4.2e-9, 10e-9], [0, 0, 1.2, 1.2])
    kept = power_bench.simplify(numpy.column_stack([times, values]), 1e-3)
    assert len(kept) <= 6
    rebuilt = numpy.interp(times, kept[:, 0], kept[:, 1])
    assert numpy.max(numpy.abs(rebuilt - values)) <= 1e-3


def test_simplify_keeps_a_small_bump():
    times = numpy.linspace(0, 1e-6, 2001)
    values = 0.6 + 0.01 * numpy.exp(-((times - 0.5e-6) / 20e-9) ** 2)
    kept = power_bench.simplify(numpy.column_stack([times, values]), 1e-3)
    rebuilt = numpy.interp(times, kept[:, 0], kept[:, 1])
    assert numpy.max(numpy.abs(rebuilt - values)) <= 1e-3
    assert numpy.max(kept[:, 1]) > 0.609
    assert 3 < len(kept) < 100


def test_pwl_source():
    lines = power_bench.pwl_source("cmp", "cmp", numpy.array([[0, 0.0], [1e-9, 1.2]]))
    assert lines[0] == "vcmp cmp 0 pwl("
    assert "+ 1.000000e-09 1.200000" in lines
    assert power_bench.pwl_source("count0", "drive0", numpy.array([[0, 0.0], [1e-9, 1.0]]), level=True)[2] \
        == "+ 1.000000e-09 {vddd}"


ROUTED = (".subckt toggle_routed clk q VDD VDD_CLOCK VSS\nxa n1 clk VDD VSS sg13g2_inv_1\n"
          "xb q n1 VDD VSS sg13g2_inv_1\nc_clk clk VSS 1.5f\nc_n1 n1 VSS 0.25f\nc_q q VSS 2f\n.ends\n")
DECK = "xlogic clk_pin\n+ full vddd clock_d 0 toggle_routed\n"


def test_routed_wires():
    wires, ports = power_bench.routed_wires(ROUTED)
    assert ports == ["clk", "q", "VDD", "VDD_CLOCK", "VSS"]
    assert wires == [("clk", pytest.approx(1.5e-15)), ("n1", pytest.approx(0.25e-15)), ("q", pytest.approx(2e-15))]
    # nets on a port take the deck's node, inner nets the instance's, all in lower case
    named = power_bench.wire_nodes(wires, ports, DECK)
    assert [node for node, _ in named] == ["clk_pin", "xlogic.n1", "full"]
    saves, writes = power_bench.wire_decks(named)
    assert "save xlogic.n1" in saves
    assert "wrdata wires_0.txt v(clk_pin) v(xlogic.n1) v(full)" in writes


def test_instance_with_other_nodes_fails():
    wires, ports = power_bench.routed_wires(ROUTED)
    with pytest.raises(power_bench.PowerError, match="4 nodes for 5 ports"):
        power_bench.wire_nodes(wires, ports, "xlogic clk_pin full vddd 0 toggle_routed\n")
    with pytest.raises(power_bench.PowerError, match="not one"):
        power_bench.wire_nodes(wires, ports, DECK + DECK)


WIRE_FILE = (" time v(clk_pin) v(xlogic.n1) v(full)\n 0 0 1.2 0\n 1e-9 1.2 0 0.6\n 2e-9 0 1.2 1.2\n"
             " 3e-9 1.2 0 0\n")


def test_wire_charge_counts_rises_only():
    wires = [("clk_pin", 1e-15), ("xlogic.n1", 2e-15), ("full", 3e-15)]
    time, charge = power_bench.read_wire_files([WIRE_FILE], wires)
    assert time.tolist() == [0, 1e-9, 2e-9, 3e-9]
    # clk rises at 1 and 3 ns, n1 at 2 ns, full by 0.6 V at 1 ns and at 2 ns
    assert charge.tolist() == pytest.approx([0, 1.2e-15 + 1.8e-15, 3.0e-15 + 2.4e-15 + 1.8e-15, 7.2e-15 + 1.2e-15])


@pytest.mark.parametrize("text", [
    WIRE_FILE.replace("v(full)", "v(other)"),
    WIRE_FILE.replace(" 3e-9 1.2 0 0\n", " 3e-9 1.2 0\n"),
    WIRE_FILE.replace(" 3e-9 1.2 0 0\n", " 3e-9 1.2 x 0\n"),
    WIRE_FILE.replace(" time", " when"),
    "",
])
def test_broken_wire_file_fails(text):
    wires = [("clk_pin", 1e-15), ("xlogic.n1", 2e-15), ("full", 3e-15)]
    with pytest.raises(power_bench.PowerError):
        power_bench.read_wire_files([text], wires)


def test_wire_files_must_cover_every_net():
    wires = [("clk_pin", 1e-15), ("xlogic.n1", 2e-15), ("full", 3e-15), ("xlogic.n2", 1e-15)]
    with pytest.raises(power_bench.PowerError, match="miss 1 nets"):
        power_bench.read_wire_files([WIRE_FILE], wires)


@pytest.mark.parametrize("netlist", [".subckt x a VDD VSS\n.ends\n", "c_a a VSS 1.5p\n", "c_a a VSS\n"])
def test_broken_routed_wires_fail(netlist):
    with pytest.raises(power_bench.PowerError):
        power_bench.routed_wires(netlist)


# the line's timeline: events, skips, and the logic part's own time

COUNT_BUS = "".join(
    f"vcount{bit} drive{bit} vss pwl(\n+ 0 0\n+ {4000 + bit}.000n 0 {4000 + bit}.200n {{vddd}}\n"
    f"+ {9000 + bit}.000n {{vddd}} {9000 + bit}.200n 0\n+ )\n" for bit in range(10))


def test_count_bus():
    bus = power_bench.read_count_bus(COUNT_BUS)
    assert sorted(bus) == [f"drive{bit}" for bit in range(10)]
    assert bus["drive3"][:, 0].tolist() == pytest.approx([0, 4003e-9, 4003.2e-9, 9003e-9, 9003.2e-9])
    assert bus["drive3"][:, 1].tolist() == [0, 0, 1, 1, 0]


@pytest.mark.parametrize("text", [
    COUNT_BUS.replace("vcount9 drive9", "vtally9 drive9"),
    COUNT_BUS.replace("4002.200n {vddd}", "4002.200n 1.2"),
    COUNT_BUS.replace("4002.200n", "4002.2x0n"),
    COUNT_BUS.replace("+ 4002.000n 0 4002.200n {vddd}", "+ 4002.000n 0 4002.200n"),
])
def test_broken_count_bus_fails(text):
    with pytest.raises(power_bench.PowerError):
        power_bench.read_count_bus(text)


def step(time, low, high):
    return numpy.array([[0, low], [time, low], [time + 0.2e-9, high], [LINE, high]])


def test_events_and_skips():
    bus = power_bench.read_count_bus(COUNT_BUS)
    inputs = {"cmp": step(2e-6, 0.0, 1.2), "reset_window": step(1e-6, 0.0, 1.2),
              "signal_window": numpy.array([[0, 0.0], [LINE, 0.005]])}
    events = power_bench.input_events(inputs, bus)
    # a window's 5 mV drift is no event, and the count bus gives its first and last edge
    assert events == pytest.approx([1e-6, 1.0002e-6, 2e-6, 2.0002e-6, 4000e-9, 9009.2e-9])
    cuts = power_bench.skips(events, LINE)
    settle, sample, margin = (power_bench.SETTLE_CYCLES, power_bench.SAMPLE_CYCLES, power_bench.MARGIN_CYCLES)
    # the stretch from 2 us to the count's start is long enough, and the tail runs to the line's end
    first = power_bench.boundary(2.0002e-6 + settle * CLOCK, True) + sample * CLOCK
    assert cuts[0][0] == pytest.approx(first)
    assert cuts[0][0] + cuts[0][1] * CLOCK <= 4000e-9 - margin * CLOCK + 1e-15
    assert cuts[-1][0] + (cuts[-1][1] + 1) * CLOCK > LINE
    for start, cycles in cuts:
        assert (start - power_bench.BOUNDARY_PHASE) / CLOCK == pytest.approx(round((start - 2.5e-9) / CLOCK))
        assert cycles > 0


def test_no_skip_in_a_short_stretch():
    cuts = power_bench.skips([1e-6, 1e-6 + 100 * CLOCK], 1e-6 + 101 * CLOCK)
    assert cuts == []


def test_warp_cuts_the_skips():
    cuts = [(1002.5e-9, 100), (5002.5e-9, 10)]
    points = numpy.array([[0, 0.0], [500e-9, 0.0], [500.2e-9, 1.0], [1500e-9, 1.0], [1500.2e-9, 0.0],
                          [6000e-9, 0.0], [6000.2e-9, 1.0]])
    warped = power_bench.warp(points, cuts)
    assert numpy.all(numpy.diff(warped[:, 0]) > 0)
    # the edge at 1.5 us falls inside the first skip: the level after it is reached 0.2 ns after the cut
    assert warped == pytest.approx(numpy.array([
        [0, 0.0], [500e-9, 0.0], [500.2e-9, 1.0], [1002.5e-9, 1.0], [1002.7e-9, 0.0],
        [4002.5e-9, 0.0], [4002.7e-9, 0.0], [4900e-9, 0.0], [4900.2e-9, 1.0]]))


def test_timeline_and_line_charges():
    cuts = [(1002.5e-9, 100), (5002.5e-9, 10)]
    end, samples = power_bench.timeline(cuts, LINE)
    assert end == pytest.approx(LINE - 110 * CLOCK)
    sample = power_bench.SAMPLE_CYCLES * CLOCK
    assert numpy.array(samples) == pytest.approx(numpy.array([(1002.5e-9 - sample, 1002.5e-9),
                                                              (4002.5e-9 - sample, 4002.5e-9)]))

    # a charge of 1 a cycle in the first sample and 2 in the second, and 1000 over the run
    found = {(0, 0): charges(), (0, 1): charges(q_logic=1000.0),
             (1, 0): charges(q_logic=10.0), (1, 1): charges(q_logic=10.0 + power_bench.SAMPLE_CYCLES),
             (2, 0): charges(q_logic=20.0), (2, 1): charges(q_logic=20.0 + 2 * power_bench.SAMPLE_CYCLES)}
    total = power_bench.line_charges(found, cuts)
    assert total["q_logic"] == pytest.approx(1000 + 100 * 1 + 10 * 2)
    assert total["q_pins"] == 0


def test_charge_deck_and_its_readout():
    parameters, control = power_bench.charge_deck(8e-6, [(1e-6, 1.64e-6)])
    assert ".param logic_end=8.000000e-06 code_time=7.999000e-06" in parameters
    assert "meas tran q_pins_1_1 find q_pins at=1.640000e-06" in control
    lines = [f"power_sample index={index} edge={edge} q_logic={index} q_clock=0 q_pins=0"
             for index in (0, 1) for edge in (0, 1)]
    found = power_bench.read_samples("\n".join(lines + ["power_sample done"]), 1)
    assert found[(1, 1)]["q_logic"] == 1
    with pytest.raises(power_bench.PowerError, match="miss"):
        power_bench.read_samples("\n".join(lines[:-1] + ["power_sample done"]), 1)
    with pytest.raises(power_bench.PowerError, match="twice"):
        power_bench.read_samples("\n".join(lines + lines[-1:] + ["power_sample done"]), 1)
    with pytest.raises(power_bench.PowerError, match="not printed"):
        power_bench.read_samples("\n".join(lines), 1)


def test_warp_refuses_an_edge_at_a_cut():
    points = numpy.array([[0, 0.0], [1002.6e-9, 0.0], [1002.8e-9, 1.0], [2000e-9, 1.0]])
    with pytest.raises(power_bench.PowerError, match="within a ramp"):
        power_bench.warp(points, [(902.5e-9, 10)])


def test_wire_charge_at_each_printed_edge():
    edges = power_bench.sample_edges(8e-6, [(1e-6, 1.64e-6)])
    assert edges == {(0, 0): 0.0, (0, 1): pytest.approx(8e-6 - 1e-12), (1, 0): 1e-6, (1, 1): 1.64e-6}
    found = {key: charges() for key in edges}
    time = numpy.array([0, 1e-6, 2e-6, 8e-6])
    charge = numpy.array([0, 1e-15, 3e-15, 9e-15])
    power_bench.add_wire_charges(found, edges, time, charge)
    assert found[(1, 1)]["q_wires"] == pytest.approx(1e-15 + 0.64 * 2e-15)
    assert found[(0, 1)]["q_wires"] == pytest.approx(9e-15, rel=1e-6)


def test_sample_record_without_a_charge_fails():
    text = "power_sample index=0 edge=0 q_logic=1 q_clock=0\npower_sample done\n"
    with pytest.raises(power_bench.PowerError, match="no q_pins"):
        power_bench.read_samples(text, 0)
