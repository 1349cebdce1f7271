"""Behavioural model of one boncolumn channel, from the column step to the latched code."""

import dataclasses
import re

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq, least_squares

# line timing
CLOCK = 10e-9
EDGE_PHASE = 5e-9
RESET_RAMP_START = 1.50e-6
SIGNAL_RAMP_START = 3.35e-6
HELD_TIME = 3.34e-6
RESET_EDGES = 64
SIGNAL_EDGES = 1100

# code
UNITY_LSB = 0.5e-3
FULL_CODE = 1023
COUNTER_TOP = 63

# what the core runs must hold
SETTINGS = ("v_az", "v_top", "lsb_step", "d_shift", "signal_head", "gain", "pedestal")
SWEEP_POINTS = 57
DRIFT_POINTS = 2
MIN_LEVELS = 3
MIN_STEPS = 3


class BlockRunError(ValueError):
    pass


def read_block_runs(text):
    """The core runs' records, by kind, each a dict of floats. Anything short or garbled raises."""
    runs = {"settings": [], "drift": [], "sweep": [], "level": [], "step": [], "retry": []}
    done = False
    for line in text.splitlines():
        if not line.startswith("model_run"):
            continue
        words = line.split()
        if words[1:] == ["done"]:
            done = True
            continue
        if words[1:2] == ["short"]:
            raise BlockRunError(f"a pass stopped short twice: {line.strip()}")
        if words[1:2] == ["retry"]:
            runs["retry"].append(" ".join(words[2:]))
            continue
        if len(words) < 3 or words[1] not in runs:
            raise BlockRunError(f"unknown record: {line.strip()}")
        record = {}
        for word in words[2:]:
            name, _, value = word.partition("=")
            try:
                record[name] = float(value)
            except ValueError:
                raise BlockRunError(f"unreadable value in: {line.strip()}") from None
            if not np.isfinite(record[name]):
                raise BlockRunError(f"value not finite in: {line.strip()}")
        runs[words[1]].append(record)
    if not done:
        raise BlockRunError("the core runs did not finish")
    wanted = {"settings": 1, "drift": DRIFT_POINTS, "sweep": SWEEP_POINTS}
    for kind, count in wanted.items():
        if len(runs[kind]) != count:
            raise BlockRunError(f"{len(runs[kind])} {kind} records, {count} expected")
    missing = [name for name in SETTINGS if name not in runs["settings"][0]]
    if missing:
        raise BlockRunError(f"the settings record has no {', '.join(missing)}")
    if len(runs["level"]) < MIN_LEVELS:
        raise BlockRunError(f"{len(runs['level'])} common-mode levels, {MIN_LEVELS} or more expected")
    for level in runs["level"]:
        if level["ramp_delay"] <= 0 or level["cm"] <= 0:
            raise BlockRunError(f"no ramp crossing at the column drop of {level['drop']} V")
    return runs


@dataclasses.dataclass
class Comparator:
    """Preamplifier and gain stage as one pole from a railed output, a threshold and a latency.

    A step of overdrive v below the held node trips the gain stage after
    latency + tau ln((swing + v - threshold) / (v - threshold)), where swing is the
    railed output referred to the input. Each parameter follows the inputs' common mode.
    """

    levels: np.ndarray
    tau: np.ndarray
    swing: np.ndarray
    threshold: np.ndarray
    latency: np.ndarray

    def __post_init__(self):
        order = np.argsort(self.levels)
        self.levels = np.asarray(self.levels, float)[order]
        self._curves = {name: PchipInterpolator(self.levels, np.asarray(getattr(self, name), float)[order], extrapolate=True)
                        for name in ("tau", "swing", "threshold", "latency")}

    def at(self, level):
        level = np.clip(level, self.levels[0], self.levels[-1])
        return {name: curve(level) for name, curve in self._curves.items()}

    @staticmethod
    def step_delay(overdrive, tau, swing, threshold, latency):
        overdrive = np.asarray(overdrive, float)
        beyond = overdrive - threshold
        if np.any(beyond <= 0):
            raise ValueError("an overdrive at or below the threshold never trips")
        return latency + tau * np.log((swing + beyond) / beyond)

    @staticmethod
    def ramp_delay(slope, tau, swing, threshold, latency):
        """Delay from the zero crossing of a ramp of slope V/s to the decision.

        The output leaves its rail once the ramp is swing - threshold above the crossing,
        then lags the ramp by one pole.
        """
        leave = (threshold - swing) / slope

        def lag(time):
            return slope * time - threshold - slope * tau * (1 - np.exp(-(time - leave) / tau))

        high = max(leave, 0.0) + 50 * tau + abs(threshold) / slope + 1e-9
        return brentq(lag, leave + 1e-15, high, xtol=1e-13) + latency

    @classmethod
    def fit(cls, levels, steps):
        """One fit of the four parameters for each common-mode level, from its step delays.

        A level at which fewer than three steps decide is left out of the fit.
        """
        fitted = {name: [] for name in ("tau", "swing", "threshold", "latency")}
        kept = []
        for level, (overdrive, delay) in zip(levels, steps):
            overdrive, delay = np.asarray(overdrive, float), np.asarray(delay, float)
            tripped = delay > 0
            if tripped.sum() < MIN_STEPS:
                continue
            overdrive, delay = overdrive[tripped], delay[tripped]

            def error(parameters):
                return cls.step_delay(overdrive, *parameters) / delay - 1

            low = [1e-10, 1e-5, -20e-3, 0.0]
            high = [5e-6, 1.0, 0.999 * overdrive.min(), 200e-9]
            start = [100e-9, 5e-3, min(0.3 * overdrive.min(), 0.5e-3), 5e-9]
            result = least_squares(error, start, bounds=(low, high))
            if not result.success:
                raise BlockRunError(f"the comparator fit failed at the level {level:.3f} V")
            for name, value in zip(fitted, result.x):
                fitted[name].append(value)
            kept.append(level)
        if len(kept) < 2:
            raise BlockRunError(f"the step runs decided at only {len(kept)} common-mode levels")
        return cls(np.asarray(kept, float), *(np.asarray(values) for values in fitted.values()))


@dataclasses.dataclass
class Channel:
    """The core and logic from the column step to the code, in the line's timing."""

    v_az: float
    v_top: float
    lsb_step: float
    d_shift: float
    signal_head: float
    lsb: float
    pedestal: int
    column_drop: np.ndarray
    held_drop: np.ndarray
    held_reset: float
    fall_levels: np.ndarray
    fall: np.ndarray
    level_steps: np.ndarray
    droop_levels: np.ndarray
    droop: np.ndarray
    delay_levels: np.ndarray
    delay: np.ndarray
    comparator: Comparator

    def __post_init__(self):
        order = np.argsort(self.fall_levels)
        self._fall = PchipInterpolator(self.fall_levels[order], self.fall[order], extrapolate=True)
        self._fall_by_step = PchipInterpolator(self.level_steps, self.fall, extrapolate=True)
        order = np.argsort(self.delay_levels)
        self._delay = PchipInterpolator(self.delay_levels[order], self.delay[order], extrapolate=True)

    @classmethod
    def from_block_runs(cls, runs):
        settings = runs["settings"][0]
        sweep = runs["sweep"]
        columns = np.array([point["col"] for point in sweep])
        tops = np.array([point["top"] for point in sweep])
        drift = sorted(runs["drift"], key=lambda point: point["level"])
        droop_levels = np.array([point["level"] for point in drift])
        droop = np.array([point["rate"] for point in drift])

        # the sweep's points are taken 0.1 us apart from 5 us on, so each is moved
        # back to the time at which the level runs take the held node, along its drift
        times = 5e-6 + 0.1e-6 * np.arange(len(sweep))
        rates = np.interp(tops, droop_levels, droop)
        tops = tops - rates * (times - HELD_TIME)
        drop = columns[0] - columns
        if np.any(np.diff(drop) <= 0):
            raise BlockRunError("the column sweep does not fall monotonically")
        if np.any(np.diff(tops) >= 0):
            raise BlockRunError("the held node does not follow the column down")

        levels = sorted(runs["level"], key=lambda level: level["drop"])
        held_reset = levels[0]["top"]
        level_steps = np.array([levels[0]["col"] - level["col"] for level in levels])
        if np.any(np.diff(level_steps) <= 0):
            raise BlockRunError("the level runs' column does not fall from one level to the next")
        steps = []
        for level in levels:
            own = [step for step in runs["step"] if step["drop"] == level["drop"]]
            steps.append(([-step["differential"] for step in own], [step["step_delay"] for step in own]))
        comparator = Comparator.fit([level["cm"] for level in levels], steps)
        return cls(
            v_az=settings["v_az"], v_top=settings["v_top"], lsb_step=settings["lsb_step"], d_shift=settings["d_shift"],
            signal_head=settings["signal_head"], lsb=UNITY_LSB / settings["gain"], pedestal=round(settings["pedestal"]),
            column_drop=drop, held_drop=tops[0] - tops, held_reset=held_reset,
            fall_levels=np.array([level["top"] for level in levels]),
            fall=np.array([level["zero_clocks"] for level in levels]) * settings["lsb_step"],
            level_steps=level_steps,
            droop_levels=droop_levels, droop=droop,
            delay_levels=np.array([level["cm"] for level in levels]), delay=np.array([level["ramp_delay"] for level in levels]),
            comparator=comparator)

    # held node
    def ramp_fall(self, level):
        """How far the ramp falls from v_top before it meets a held level.

        The ramp feeds through the input pair into the held node, more while the pair is
        near balance, so the fall is longer than the gap and not quite in proportion to it.
        """
        return self._fall(level)

    def fall_for_step(self, column_step):
        """How far the ramp falls from v_top before it meets the held node, for a column step.

        The held node floats from the auto-zero on, so its charge is the same at every
        crossing, and at the crossing the input pair is at balance whatever the step. The
        level it crosses at is then a smooth function of the column step, even where the held
        node after the transfer is not: at high gain V_TOP sits within the pair's linear range,
        and the pair's charge, which the step moves with the ramp at its top, moves back as
        the ramp comes down. So the fall is taken against the column step, measured at the
        runs' own levels, and not composed of the sweep and the fall at a held level.
        """
        return float(self._fall_by_step(column_step))

    def ramp_share(self, level):
        """The share of the ramp's fall that reaches the comparator's differential input."""
        return (self.v_top - level) / self.ramp_fall(level)

    # analog crossing
    def crossing_delay(self, common_mode):
        """Comparator delay after the ramp meets the held node, at the line's slope."""
        return float(self._delay(np.clip(common_mode, self.delay_levels.min(), self.delay_levels.max())))

    def crossing(self, fall, ramp_start):
        """The time at which cmp rises, for a ramp that falls from v_top by fall to the crossing."""
        return ramp_start + fall / self.lsb_step * CLOCK + self.crossing_delay(self.v_top - fall)

    def hold_coupling(self):
        """C_H over C_H plus the held node's other capacitance, the sweep's straight-line slope."""
        return float(np.polyfit(self.column_drop, self.held_drop, 1)[0])

    def far_share(self):
        """The ramp's share once the pair has left balance, from the levels below the reset level."""
        levels = self.fall_levels[self.fall_levels < self.held_reset]
        return float(1 / np.polyfit(self.v_top - levels, self._fall(levels), 1)[0])

    def local_share(self, level):
        """The share near the crossing, from the slope of the fall against the held level."""
        return float(-1 / self._fall.derivative()(level))

    # logic
    @staticmethod
    def first_edge(window_open):
        return np.ceil((window_open - EDGE_PHASE) / CLOCK) * CLOCK + EDGE_PHASE

    @classmethod
    def synchroniser_edge(cls, decision, window_open):
        """Index of the first clock edge of the window that samples cmp high."""
        return int(np.ceil((decision - cls.first_edge(window_open)) / CLOCK))

    def hold_and_go(self, reset_edge, signal_edge):
        """The code that the counter and the global-count latch give, with its flag."""
        if reset_edge <= 0 or reset_edge >= RESET_EDGES:
            return 0, "reset_miss"
        if signal_edge >= SIGNAL_EDGES:
            return FULL_CODE, "overrange"
        carry_edge = signal_edge + COUNTER_TOP - reset_edge
        global_count = carry_edge - (COUNTER_TOP - self.pedestal)
        return int(np.clip(global_count, 0, FULL_CODE)), ""

    def signal_start(self):
        """When the signal ramp passes v_top: it starts signal_head clocks above it."""
        return SIGNAL_RAMP_START + self.signal_head * CLOCK

    def windows(self):
        return RESET_RAMP_START + self.d_shift * CLOCK, self.signal_start() + self.d_shift * CLOCK

    def reset_decision(self):
        return self.crossing(self.fall_for_step(0.0), RESET_RAMP_START)

    def signal_decision(self, column_step):
        return self.crossing(self.fall_for_step(column_step), self.signal_start())

    def convert(self, column_step):
        reset_open, signal_open = self.windows()
        return self.hold_and_go(self.synchroniser_edge(self.reset_decision(), reset_open),
                                self.synchroniser_edge(self.signal_decision(column_step), signal_open))

    def code(self, column_step):
        return self.convert(column_step)[0]

    def exact_code(self, column_step):
        """The code before either crossing is rounded to a clock edge."""
        return self.pedestal + (self.signal_decision(column_step) - self.signal_start()
                                - self.reset_decision() + RESET_RAMP_START) / CLOCK


def transitions(channel):
    """Column step at which each code from 1 to 1023 is first reached.

    A code rises where the signal decision passes a clock edge, so each transition is
    the root of the decision time against that edge's time.
    """
    low, high = -(channel.pedestal + 6) * channel.lsb, (FULL_CODE + 40) * channel.lsb
    reset_open, signal_open = channel.windows()
    reset_edge = channel.synchroniser_edge(channel.reset_decision(), reset_open)
    if reset_edge <= 0 or reset_edge >= RESET_EDGES:
        raise ValueError(f"the reset crossing falls on edge {reset_edge}, outside its window")
    probe = np.linspace(low, high, 400)
    decisions = np.array([channel.signal_decision(step) for step in probe])
    if np.any(np.diff(decisions) <= 0):
        raise ValueError("the signal decision does not move monotonically with the step")
    first = channel.first_edge(signal_open)
    levels = np.full(FULL_CODE + 1, np.nan)
    for code in range(1, FULL_CODE + 1):
        edge_time = first + (code - channel.pedestal + reset_edge - 1) * CLOCK
        if not decisions[0] < edge_time < decisions[-1]:
            raise ValueError(f"code {code} is not reached inside the sweep")
        levels[code] = brentq(lambda step: channel.signal_decision(step) - edge_time, low, high, xtol=1e-9)
    return levels


def linearity(levels):
    """INL and DNL in LSB against the end-point line through codes 1 and 1023."""
    codes = np.arange(1, FULL_CODE + 1)
    points = levels[1:]
    width = (points[-1] - points[0]) / (FULL_CODE - 1)
    inl = (points - (points[0] + (codes - 1) * width)) / width
    dnl = np.diff(points) / width - 1
    return inl, dnl, width


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    return float(values[np.argmax(np.abs(values))])
