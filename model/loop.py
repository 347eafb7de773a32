"""Cycle-by-cycle loop model"""

import math

import numpy as np
from scipy.linalg import expm

from model import waveform
from model.params import DIVIDE, F_REF

SUBSTEP = 1e-9
TABLE_STEP = 2e-3
TABLE_TEMPERATURE_STEP = 0.5
TABLE_SUPPLY_STEP = 1e-3
UPDATE_VOLTAGE_STEP = 5e-3


class Loop:
    """Detector, pump, filter, varactor gates and oscillator, advanced one reference cycle a time.

    The detector is the tri-state kind: a reference edge sets up, a feedback edge sets down, and
    both together reset. Because the oscillator gain is negative, up makes the pump sink. The pump
    delivers its DC current during each pulse, and at the pulse's end the rest of the charge that
    the measured table gives for that skew lands on vctl at once, so that coincident edges still
    deliver the detector and pump's static offset.
    """

    def __init__(self, parameters, temperature, f_ref, vdd=1.8, vctl=None, band=None):
        self.parameters = parameters
        self.temperature = float(temperature)
        self.vdd = float(vdd)
        self.f_ref = float(f_ref)
        if not self.f_ref > 0:
            raise ValueError(f"reference frequency {f_ref!r} must be positive")
        start = parameters.preset_voltage(self.temperature) if vctl is None else float(vctl)

        # Filter, gates and oscillator phase
        self.vctl = start
        self.middle = start
        self.well = start
        self.gate = 0.0
        self.phase = 0.0
        self.time = 0.0
        self.state = 0
        self.pulse_start = None
        self.trim = None
        self.slips = 0
        self.gain_scale = 1.0
        self.frequency_offset = 0.0
        self.fb_edges = []
        self.phase_error = 0.0
        self.band = None if band is None else int(band)
        self._table_key = None
        self._update_key = None
        self._threshold_key = None

        # Comparators
        self.hi = False
        self.lo = False
        self.gain = 0
        self._gain_bits = [False, False]
        self._compare()
        self.frequency = float(self._frequency(np.array([self.vctl]))[0])

    # Slowly varying parameters

    def _frequency(self, vctl):
        table_key = (self.band, round(self.temperature / TABLE_TEMPERATURE_STEP),
                     round(self.vdd / TABLE_SUPPLY_STEP))
        if table_key != self._table_key:
            band = 8 if self.band is None else self.band
            grid = np.arange(-0.5, self.vdd + 0.5 + TABLE_STEP, TABLE_STEP)
            self._grid = grid
            self._table = self.parameters.frequency(band, grid, self.temperature, self.vdd)
            self._table_key = table_key
        return np.interp(vctl, self._grid, self._table) + self.frequency_offset

    def _update(self, trim):
        key = (trim, round(self.vctl / UPDATE_VOLTAGE_STEP), round(self.temperature / TABLE_TEMPERATURE_STEP))
        if key == self._update_key:
            return
        parameters = self.parameters
        self._update_key = key
        self.c1 = parameters.filter["c1_f"]
        self.r = parameters.resistance(self.temperature)
        self.c2 = parameters.pump_capacitance(self.vctl, self.temperature)
        self.cw = parameters.well_capacitance(self.vctl, self.temperature)
        self.r3 = parameters.well_resistance()

        # Without R3 the wells are part of vctl
        self.wells = self.r3 > 0 and self.cw > 0
        if not self.wells:
            self.c2 += self.cw
        self.alpha, self.tau = parameters.gate_network(self.vctl, self.temperature)
        self.preset_conductance = parameters.preset_conductance(self.temperature)
        self.source, self.sink = parameters.pump_currents(trim, self.vctl, self.temperature)
        self.trim = trim

    def _compare(self):
        key = round(self.temperature / TABLE_TEMPERATURE_STEP)
        if key != self._threshold_key:
            self._thresholds = self.parameters.thresholds(self.temperature)
            self._threshold_key = key
        thresholds = self._thresholds
        on, off = thresholds["hi"]
        self.hi = self.vctl >= on if not self.hi else self.vctl > off
        on, off = thresholds["lo"]
        self.lo = self.vctl <= on if not self.lo else self.vctl < off
        for index, name in enumerate(("gain_low", "gain_high")):
            on, off = thresholds[name]
            bit = self._gain_bits[index]
            self._gain_bits[index] = self.vctl >= on if not bit else self.vctl > off
        self.gain = int(self._gain_bits[0]) + 2 * int(self._gain_bits[1])

    # Closed-form segments

    def _segment(self, times, current, preset_voltage):
        """(vctl, middle, well, gate) at times after now, with a constant pump current and the preset on or off.

        The nodes vctl, C1 and, with R3, the wells, and the gates' offset form one linear system,
        which is stepped exactly through the matrix exponential. The gates follow alpha of every
        change on the wells and return with tau.
        """
        nodes = 3 if self.wells else 2
        network = np.zeros((nodes, nodes))
        network[:2, :2] += np.array([[1, -1], [-1, 1]]) / self.r
        capacitance = np.array([self.c2, self.c1, self.cw][:nodes])
        drive = np.zeros(nodes)
        drive[0] = current
        if self.wells:
            network[np.ix_([0, 2], [0, 2])] += np.array([[1, -1], [-1, 1]]) / self.r3

        # The preset drives vctl and, through its own switch, C1
        if preset_voltage is not None:
            network[:2, :2] += self.preset_conductance
            drive[:2] += self.preset_conductance @ np.array([preset_voltage, preset_voltage])

        # Augment with the gates and a constant
        size = nodes + 2
        matrix = np.zeros((size, size))
        matrix[:nodes, :nodes] = -network / capacitance[:, None]
        matrix[:nodes, -1] = drive / capacitance
        tracked = nodes - 1 if self.wells else 0
        if self.tau > 0:
            matrix[nodes] = self.alpha * matrix[tracked]
            matrix[nodes, nodes] = -1 / self.tau
        start = np.array([self.vctl, self.middle, self.well][:nodes] + [self.gate if self.tau > 0 else 0.0, 1.0])

        # Step a uniform grid by one exponential, any other times one by one
        times = np.asarray(times, dtype=float)
        steps = np.diff(times)
        if times.size > 1 and times[0] == 0 and np.allclose(steps, steps[0], rtol=1e-9, atol=0):
            transition = expm(matrix * steps[0])
            states = [start]
            for _ in steps:
                states.append(transition @ states[-1])
            states = np.array(states)
        else:
            states = np.array([expm(matrix * time) @ start for time in times])
        vctl, middle = states[:, 0], states[:, 1]
        well = states[:, 2] if self.wells else vctl
        return vctl, middle, well, states[:, nodes]

    def _advance(self, duration, current, preset_voltage, target):
        """Run up to duration; stop early where the phase reaches target. Returns the time run."""
        steps = max(2, int(math.ceil(duration / SUBSTEP)))
        times = np.linspace(0.0, duration, steps + 1)
        vctl, middle, well, gate = self._segment(times, current, preset_voltage)
        frequency = self._frequency(well - gate) / DIVIDE
        phase = self.phase + np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(times))])
        run = duration
        if phase[-1] >= target:
            index = int(np.searchsorted(phase, target))
            index = max(index, 1)
            rate = frequency[index - 1]
            run = times[index - 1] + (target - phase[index - 1]) / rate
            run = min(max(run, 0.0), duration)
            vctl, middle, well, gate = self._segment(np.array([run]), current, preset_voltage)
            end_phase = target
        else:
            vctl, middle, well, gate = vctl[-1:], middle[-1:], well[-1:], gate[-1:]
            end_phase = phase[-1]

        # Keep vctl within the rails the pump can reach
        self.vctl = float(min(max(vctl[-1], 0.0), self.vdd))
        self.middle = float(middle[-1])
        self.well = self.vctl if not self.wells else float(well[-1])
        self.gate = float(gate[-1])
        self.phase = float(end_phase)
        self.time += run
        return run

    def _current(self, pump_en):
        if not pump_en or self.state == 0:
            return 0.0
        scale = self.gain_scale
        return -scale * self.sink if self.state > 0 else scale * self.source

    def _end_pulse(self, skew):
        """Put the table's charge for skew, less what the pulse's DC current delivered, onto vctl."""
        delivered = (self.sink if skew > 0 else self.source) * skew
        measured = self.parameters.pulse_charge(self.trim, skew, self.vctl, self.temperature)
        step = -self.gain_scale * (measured - delivered) / self.c2
        self.vctl = float(min(max(self.vctl + step, 0.0), self.vdd))

        # The wells behind R3 take no step, so neither do the gates
        if not self.wells:
            self.well = self.vctl
            self.gate += self.alpha * step

    # One reference cycle

    def reference_edge(self, pump_en):
        if not pump_en:
            self.state = 0
        elif self.state < 0:
            self.state = 0
            self._end_pulse(self.pulse_start - self.time)
        elif self.state == 0:
            self.state = 1
            self.pulse_start = self.time
        else:
            self.slips += 1

    def feedback_edge(self, pump_en):
        if not pump_en:
            self.state = 0
        elif self.state > 0:
            self.state = 0
            self._end_pulse(self.time - self.pulse_start)
        elif self.state == 0:
            self.state = -1
            self.pulse_start = self.time
        else:
            self.slips += 1

    def run_until(self, stop, trim, preset, pump_en):
        """Advance to time stop, handling feedback edges; returns their times."""
        edges = []
        preset_voltage = self.parameters.preset_voltage(self.temperature) if preset else None
        while self.time < stop - 1e-18:
            self._update(trim)
            target = math.floor(self.phase) + 1
            self._advance(stop - self.time, self._current(pump_en), preset_voltage, target)
            if self.phase >= target:
                edges.append(self.time)
                self.feedback_edge(pump_en)
        self.fb_edges.extend(edges)
        return edges

    def cycle(self, band, trim, preset, pump_en):
        """One reference cycle from the reference edge now.

        Returns the feedback edge times in the cycle on the loop's own clock, which reads
        .time at the cycle's reference edge.
        """
        if band != self.band:
            self.band = int(band)
            self._table_key = None
        start = self.time
        previous = self.fb_edges[-1] if self.fb_edges else None
        self.reference_edge(pump_en)
        edges = self.run_until(start + 1 / self.f_ref, int(trim), bool(preset), bool(pump_en))

        # Error against the nearer feedback edge
        candidates = [edge for edge in (previous, edges[0] if edges else None) if edge is not None]
        if candidates:
            nearest = min(candidates, key=lambda edge: abs(edge - start))
            self.phase_error = nearest - start
        self.frequency = float(self._frequency(np.array([self.well - self.gate]))[0])
        self._compare()
        return edges


def phase_step(parameters, band, vctl, temperature, step_s, cycles, trim=0, gain_scale=1.0, start_offset_v=0.0):
    """Phase error t_fb - t_ref in s at each reference edge after the reference is made late by step_s.

    The oscillator is shifted so that it runs at exactly 32 f_ref at vctl, because the transistor
    run starts at its own predicted lock voltage. The loop starts start_offset_v away from that
    point with settled gates, and with the feedback edge step_s ahead of the first reference edge,
    so the first error is -step_s.
    """
    if cycles < 1 or int(cycles) != cycles:
        raise ValueError(f"cycles must be a positive whole number, got {cycles!r}")
    if not math.isfinite(step_s) or abs(step_s) >= 0.5 / F_REF:
        raise ValueError(f"step {step_s!r} s must lie within half a reference period")
    loop = Loop(parameters, temperature, F_REF, vdd=parameters.vdd, vctl=vctl + start_offset_v, band=band)
    loop.gain_scale = float(gain_scale)
    loop._update(int(trim))
    loop.frequency_offset = DIVIDE * F_REF - float(loop._frequency(np.array([vctl]))[0])
    rate = float(loop._frequency(np.array([vctl + start_offset_v]))[0]) / DIVIDE

    # Place the first feedback edge step_s before the first reference edge
    if step_s > 0:
        loop.time = -step_s
        loop.fb_edges.append(-step_s)
        loop.feedback_edge(True)
        loop.run_until(0.0, int(trim), False, True)
    else:
        loop.phase = step_s * rate

    # Run the cycles and measure at the detector's inputs
    references = []
    for _ in range(int(cycles)):
        references.append(loop.time)
        loop.cycle(band, trim, False, True)
    return waveform.phase_errors(np.array(references), np.array(loop.fb_edges))
