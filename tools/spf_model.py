#!/usr/bin/env python3
"""Event-driven model of the spenfire neuron and its control logic."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

PERIOD = 1e-6
SYNAPSES = 8
CODES = 16
LEAK_CODES = 8

# spf_ctrl timing in clock cycles
N_REF = 4
CLR_CYCLES = 4
WAIT_CYCLES = 4
TRIAL_CYCLES = CLR_CYCLES + N_REF + WAIT_CYCLES
DELIVER_START = CLR_CYCLES - 1
DELIVER_END = CLR_CYCLES + N_REF - 1
DECIDE = TRIAL_CYCLES - 1
SETTLE_END = CLR_CYCLES - 1
QUIET_CYCLES = 4
# first edge, then two synchroniser edges and the quiet count
GUARD_CYCLES = 2 + QUIET_CYCLES


# parameters

@dataclass
class Parameters:
    vrst: float
    threshold: float
    capacitance: np.ndarray
    weight_current: np.ndarray
    event_weights: np.ndarray
    event_error: np.ndarray
    delay_slopes: np.ndarray
    delays: np.ndarray
    release: float
    hold_resistance: float
    hold: float
    leak: np.ndarray
    noise: float = 0.0
    hysteresis: float = 0.0

    def switching_error(self, weight):
        """Charge that one on-off pair of the select adds to w x I x T, interpolated between measured weights."""
        if weight == 0:
            return 0.0
        return float(np.interp(weight, self.event_weights, self.event_error))

    def delay(self, slope):
        """Comparator and spike buffer delay at a membrane slope in V/s, interpolated on log slope."""
        if slope <= 0:
            return float(self.delays[0])
        return float(np.interp(math.log(slope), np.log(self.delay_slopes), self.delays))


def _vector(values, name, length, low, high):
    array = np.asarray(values, dtype=float)
    if array.shape != (length,) or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must hold {length} numbers")
    if np.any(array < low) or np.any(array > high):
        raise ValueError(f"{name} holds a value outside {low:g} to {high:g}")
    return array


def _number(values, name, low, high):
    value = values.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"parameter {name} is missing or not a number")
    if not low <= value <= high:
        raise ValueError(f"parameter {name} = {value} is outside {low:g} to {high:g}")
    return float(value)


def parameters_from(values):
    """Model parameters from the block runs' values (units as the parameter file writes them)."""
    if not isinstance(values, dict):
        raise ValueError("the parameter file does not hold a table of values")
    try:
        capacitance = _vector(values["capacitance_pf"], "capacitance_pf", CODES, 1, 10) * 1e-12
        weight = _vector(values["weight_na"], "weight_na", CODES, -1, 1000) * 1e-9
        event_weights = _vector(values["event_weights"], "event_weights", len(values["event_weights"]), 1, 15)
        event_error = _vector(values["event_error_fc"], "event_error_fc", len(event_weights), -50, 50) * 1e-15
        slopes = _vector(values["delay_slopes_v_per_s"], "delay_slopes_v_per_s",
                         len(values["delay_slopes_v_per_s"]), 1e2, 1e9)
        delays = _vector(values["delay_ns"], "delay_ns", len(slopes), 0, 1e4) * 1e-9
        leak = _vector(values["leak_na"], "leak_na", LEAK_CODES, -0.1, 20) * 1e-9
    except KeyError as missing:
        raise ValueError(f"parameter {missing} is missing") from None
    except TypeError:
        raise ValueError("a parameter list is not a list of numbers") from None
    if len(event_weights) < 2 or np.any(np.diff(event_weights) <= 0):
        raise ValueError("event weights must rise, two or more of them")
    order = np.argsort(slopes)
    return Parameters(
        vrst=_number(values, "vrst_v", 0, 1),
        threshold=_number(values, "threshold_v", 0, 1.5),
        capacitance=capacitance,
        weight_current=weight,
        event_weights=event_weights,
        event_error=event_error,
        delay_slopes=slopes[order],
        delays=delays[order],
        release=_number(values, "release_mv", -100, 100) * 1e-3,
        hold_resistance=_number(values, "hold_kohm", 0, 100) * 1e3,
        hold=_number(values, "hold_us", 1e-4, 100) * 1e-6,
        leak=leak,
        noise=_number(values, "noise_uv", 0, 1e5) * 1e-6,
        hysteresis=_number(values, "hysteresis_mv", -100, 100) * 1e-3,
    )


def read_parameters(path):
    """Parameters from a parameter file written by the block runs. A missing or garbled file raises."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"no parameter file at {path}: {error.strerror}") from None
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not a readable parameter file: {error.msg}") from None
    return parameters_from(values)


# membrane, comparator and pulse generator

class Neuron:
    """The analog neuron: charge into C(trim), threshold, delayed spike, hold at vrst, release and leak.

    offset is this neuron's own comparator offset. With noise on, every approach to the threshold draws its
    own noise sample from the generator."""

    def __init__(self, parameters, offset=0.0, noise=False, seed=None, weight_current=None):
        self.p = parameters
        self.offset = offset
        self.random = np.random.default_rng(seed) if noise else None
        self.weight_current = [parameters.weight_current] * SYNAPSES if weight_current is None else weight_current
        self.v = parameters.vrst
        self.trim = 0
        self.clear = True
        self.free_at = -math.inf
        self.spike_at = None
        self.armed = True
        self.time = 0.0
        self.current = 0.0
        self.released_at = []
        self.spikes = []
        self.draw_threshold()

    def draw_threshold(self):
        self.vth = self.p.threshold + self.offset
        if self.random is not None:
            self.vth += self.random.normal(0, self.p.noise)

    def release(self, t):
        # mem leaves the reset at the drop that the input current makes across the reset path
        self.v = self.p.vrst + self.p.release + self.current * self.p.hold_resistance
        self.released_at.append(t)
        self.draw_threshold()
        self.armed = self.v < self.vth - self.p.hysteresis

    def set_clear(self, t, level):
        if self.clear and not level and t >= self.free_at:
            self.release(t)
        if level:
            self.v = self.p.vrst
            self.spike_at = None
        self.clear = level

    def inject(self, charge):
        if not self.clear and self.spike_at is None and self.free_at <= self.time:
            self.v += charge / self.p.capacitance[self.trim]

    def integrate(self, dt, current, leak):
        """Advance the free membrane by dt. Returns the time at which it crosses vth, or None."""
        c = self.p.capacitance[self.trim]
        if self.armed and self.spike_at is None and self.v >= self.vth:
            return 0.0
        t = 0.0
        while t < dt:
            if self.v < self.p.vrst:
                if current <= 0:
                    return None
                reach = (self.p.vrst - self.v) * c / current
                if reach >= dt - t:
                    self.v += current * (dt - t) / c
                    return None
                self.v = self.p.vrst
                t += reach
                continue
            net = current - leak
            if net <= 0:
                self.v = max(self.p.vrst, self.v + net * (dt - t) / c)
                return None
            cross = max(0.0, (self.vth - self.v) * c / net)
            if self.armed and self.spike_at is None and cross < dt - t:
                self.v = self.vth
                return t + cross
            self.v += net * (dt - t) / c
            return None
        return None

    def advance(self, start, end, current, leak):
        """Run from start to end with a constant input and leak current. Returns the spike times."""
        spikes = []
        self.current = current
        t = start
        while t < end:
            self.time = t
            if self.clear:
                return spikes
            if t < self.free_at:
                if self.free_at >= end:
                    return spikes
                t = self.free_at
                self.release(t)
                continue
            if self.spike_at is not None:
                if self.spike_at >= end:
                    self.integrate(end - t, current, leak)
                    return spikes
                spike = self.spike_at
                spikes.append(spike)
                self.spikes.append(spike)
                self.spike_at = None
                self.v = self.p.vrst
                self.free_at = spike + self.p.hold
                t = spike
                continue
            crossing = self.integrate(end - t, current, leak)
            if crossing is None:
                return spikes
            t += crossing
            slope = (current - leak) / self.p.capacitance[self.trim]
            self.spike_at = t + self.p.delay(slope)
        return spikes


# control logic, as spf_ctrl runs it

class Control:
    """Cycle model of spf_ctrl. edge() is one rising clock edge with nonblocking updates."""

    def __init__(self):
        self.state = "START"
        self.count = 0
        self.bit_index = 3
        self.trim = 0
        self.clr = True
        self.ready = False
        self.sel = [False] * SYNAPSES
        self.flag_clear = False
        self.seen = False
        self.sync = [False, False]
        self.level = [True, True]
        self.high = False
        self.quiet_count = 0
        self.loading = False
        self.decisions = []

    def spike(self):
        self.high = True
        if not self.flag_clear:
            self.seen = True

    @property
    def quiet(self):
        return self.quiet_count == QUIET_CYCLES

    def edge(self, ev, trim_in=0, trim_load=False):
        """One edge. A spike since the last edge counts as spike high at this one."""
        fired = self.sync[1]
        self.sync = [self.seen, self.sync[0]]
        quiet = self.quiet
        if self.level[1]:
            self.quiet_count = 0
        elif not quiet:
            self.quiet_count += 1
        self.level = [self.high, self.level[0]]
        self.high = False
        flag_clear = False
        state, count, bit_index, trim = self.state, self.count, self.bit_index, self.trim
        clr, ready, sel = self.clr, self.ready, list(self.sel)
        mask = 1 << self.bit_index
        kept = self.trim if fired else self.trim & ~mask

        if self.state == "START":
            count, bit_index, state = 0, 3, "GUARD"
            self.loading = trim_load
            trim = trim_in if trim_load else 0b1000
        elif self.state == "GUARD":
            if quiet:
                state = "SETTLE" if self.loading else "TRIAL"
        elif self.state == "TRIAL":
            count = self.count + 1
            if self.count == DELIVER_START:
                clr, sel, flag_clear = False, [True] + [False] * (SYNAPSES - 1), True
            if self.count == DELIVER_END:
                sel = [False] * SYNAPSES
            if self.count == DECIDE:
                count, clr = 0, True
                self.decisions.append((self.trim, fired))
                if self.bit_index == 0:
                    trim, state = kept, "SETTLE"
                else:
                    trim, bit_index = kept | (mask >> 1), self.bit_index - 1
        elif self.state == "SETTLE":
            count = self.count + 1
            if self.count == SETTLE_END:
                clr, ready, state = False, True, "RUN"
        elif self.state == "RUN":
            sel = list(ev)

        self.state, self.count, self.bit_index, self.trim = state, count, bit_index, trim
        self.clr, self.ready, self.sel, self.flag_clear = clr, ready, sel, flag_clear
        if flag_clear:
            self.seen = False

    def code0(self, w0):
        return w0 if self.ready else 15

    def leak_en(self, leak):
        return leak if self.ready else 0


# the neuron with its logic

@dataclass
class Stimulus:
    """Bench inputs: the first clock edge after rst_n rises, events by edge, static pins."""
    first_edge: float
    cycles: int
    events: dict = field(default_factory=dict)
    weights: tuple = (0,) * SYNAPSES
    leak: int = 0
    trim_in: int = 0
    trim_load: bool = False

    def ev(self, cycle):
        return [synapse in self.events.get(cycle, ()) for synapse in range(SYNAPSES)]


@dataclass
class Run:
    spikes: list
    releases: list
    trim: int
    ready_at: float
    decisions: list


def simulate(parameters, stimulus, neuron=None):
    """The neuron and its logic from the first clock edge after reset, one clock cycle at a time."""
    neuron = neuron or Neuron(parameters)
    control = Control()
    ready_at = None
    previous_sel = [False] * SYNAPSES
    previous_weight = [0] * SYNAPSES
    for cycle in range(stimulus.cycles):
        t = stimulus.first_edge + cycle * PERIOD
        neuron.time = t
        control.edge(stimulus.ev(cycle), stimulus.trim_in, stimulus.trim_load)
        if control.ready and ready_at is None:
            ready_at = t
        weights = list(stimulus.weights)
        weights[0] = control.code0(stimulus.weights[0])

        # a select that turns off adds its switching error once
        for synapse in range(SYNAPSES):
            if previous_sel[synapse] and not control.sel[synapse]:
                neuron.inject(parameters.switching_error(previous_weight[synapse]))
        previous_sel, previous_weight = list(control.sel), weights

        current = sum(neuron.weight_current[k][weights[k]] for k in range(SYNAPSES) if control.sel[k])
        neuron.trim = control.trim
        neuron.current = current
        neuron.set_clear(t, control.clr)
        leak = parameters.leak[control.leak_en(stimulus.leak)]
        for _ in neuron.advance(t, t + PERIOD, current, leak):
            control.spike()
    return Run(neuron.spikes, neuron.released_at, control.trim, ready_at, control.decisions)


def trim_search(parameters, neuron=None):
    """The code that the logic's search settles on, from rst_n's release."""
    run = simulate(parameters, Stimulus(first_edge=0.0, cycles=GUARD_CYCLES + 4 * TRIAL_CYCLES + CLR_CYCLES + 2),
                   neuron)
    if run.ready_at is None:
        raise ValueError("the modelled search never reached ready")
    return run.trim, run.decisions


# measurements as the benches make them

HELD_FIRST_EDGE = 51e-6
HELD_CYCLES = 67


def held_charge(parameters, code, neuron=None):
    """Charge per spike at a loaded code, as the held deck measures it: synapse 0 held on at code 2 with the
    leak off, charge = input current x (next spike - release)."""
    events = {cycle: (0, 1) if cycle < 19 else (0,) for cycle in range(16, HELD_CYCLES)}
    stimulus = Stimulus(first_edge=HELD_FIRST_EDGE, cycles=HELD_CYCLES, events=events,
                        weights=(2,) + (15,) * (SYNAPSES - 1), trim_in=code, trim_load=True)
    run = simulate(parameters, stimulus, neuron)
    spikes = [t for t in run.spikes if t > run.ready_at]
    if len(spikes) < 2:
        raise ValueError(f"the modelled held run fired {len(spikes)} times, not twice")
    release = min(t for t in run.releases if t > spikes[0])
    weight = (neuron.weight_current[0] if neuron else parameters.weight_current)[2]
    return weight * (spikes[1] - release)


def pattern_count(parameters, events, code, weights, leak, first_edge=51e-6, start_edge=63e-6, end=215e-6):
    """Spikes after ready on an event list of (cycle, synapse), cycle 0 sampled at start_edge."""
    offset = round((start_edge - first_edge) / PERIOD)
    by_edge = {}
    for cycle, synapse in events:
        by_edge.setdefault(cycle + offset, []).append(synapse)
    stimulus = Stimulus(first_edge=first_edge, cycles=round((end - first_edge) / PERIOD), events=by_edge,
                        weights=tuple(weights), leak=leak, trim_in=code, trim_load=True)
    run = simulate(parameters, stimulus)
    return sum(1 for t in run.spikes if t > run.ready_at)


def firing_rate(parameters, code=None, neuron=None, weight=2, spikes=12):
    """Rate with synapse 0 held on at one weight and the leak off, after the search (code None) or at a
    loaded code. The rate is taken from the second spike on."""
    cycles = GUARD_CYCLES + 4 * TRIAL_CYCLES + CLR_CYCLES + 2
    period_guess = parameters.capacitance[-1] * 0.5 / max(parameters.weight_current[weight], 1e-12)
    cycles += int(spikes * period_guess / PERIOD) + 20
    events = {cycle: (0,) for cycle in range(cycles)}
    stimulus = Stimulus(first_edge=0.0, cycles=cycles, events=events, weights=(weight,) + (0,) * (SYNAPSES - 1),
                        trim_in=code or 0, trim_load=code is not None)
    run = simulate(parameters, stimulus, neuron)
    fired = [t for t in run.spikes if t > run.ready_at]
    if len(fired) < 4:
        raise ValueError("the modelled neuron fired too few times for a rate")
    fired = fired[1:]
    return (len(fired) - 1) / (fired[-1] - fired[0]), run.trim


def worst(values):
    """The value farthest from zero and where it stands."""
    if not values:
        raise ValueError("no values to pick a worst from")
    index = max(range(len(values)), key=lambda k: abs(values[k]))
    return values[index], index
