"""Stand-in loop with a fixed linear tuning curve per band"""

from collections.abc import Mapping
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from model.params import DIVIDE, TRIMS, LoopParameters

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")
TEMPERATURE = 27.0
VCTL_MIN = 0.05
VCTL_MAX = 1.75


@dataclass
class Curve:
    """Bank, pump, filter and comparator figures of one corner, linearised at Vp.

    top is code 0 at Vp, step the mean band step and gain the magnitude of K at Vp on code 8.
    icp is the pump's charge slope at lock on trim 0. The comparator pairs are (on, off) trip points.
    """

    top: float
    step: float
    gain: float
    vp: float
    icp: float
    trim_step: float
    resistance: float
    c1: float
    c2: float
    hi: tuple
    lo: tuple
    level_low: float
    level_high: float

    def frequency(self, band, vctl):
        return self.top - band * self.step - self.gain * (vctl - self.vp)


def curve_from(parameters, temperature=TEMPERATURE):
    """The stand-in's linear figures from the model's parameters at one temperature."""
    vp = parameters.preset_voltage(temperature)
    bands = parameters.band_frequencies(temperature)

    # Take the charge slope at trim 0, with each trim step moving it as the DC current moves
    def current(trim):
        return sum(parameters.pump_currents(trim, vp, temperature)) / 2

    slope = parameters.slope(0, vp, temperature)

    thresholds = parameters.thresholds(temperature)
    return Curve(
        top=bands[0],
        step=(bands[0] - bands[-1]) / (len(bands) - 1),
        gain=-parameters.gain(8, vp, temperature),
        vp=vp,
        icp=slope,
        trim_step=slope / current(0) * (current(TRIMS[-1]) - current(TRIMS[0])) / (len(TRIMS) - 1),
        resistance=parameters.resistance(temperature),
        c1=parameters.filter["c1_f"],
        c2=parameters.node_capacitance(vp, temperature),
        hi=tuple(float(value) for value in thresholds["hi"]),
        lo=tuple(float(value) for value in thresholds["lo"]),
        level_low=float(thresholds["gain_low"][0]),
        level_high=float(thresholds["gain_high"][0]),
    )


@lru_cache(maxsize=None)
def case_curve(corner):
    path = CASES / f"loop_{corner}.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the stand-in takes its figures from the model's cases "
                                "(python3 -m model.model_bench --cases)")
    return curve_from(LoopParameters.load(path))


class CaseCurves(Mapping):
    """Curves of tests/cases, read when a corner is first asked for."""

    def __getitem__(self, corner):
        if corner not in CORNERS:
            raise KeyError(corner)
        return case_curve(corner)

    def __iter__(self):
        return iter(CORNERS)

    def __len__(self):
        return len(CORNERS)


CURVES = CaseCurves()


class StandInLoop:
    """Same interface as the loop model, on a Curve, with a tri-state detector."""

    def __init__(self, curve, temperature=27.0, f_ref=125e6, vdd=None, vctl=None):
        self.curve = curve
        self.temperature = temperature
        self.vdd = 1.8 if vdd is None else vdd
        self.f_ref = f_ref
        self.vctl = curve.vp if vctl is None else vctl
        self.integral = self.vctl
        self.frequency = curve.frequency(8, self.vctl)
        self.phase_error = 0.0
        self.hi = False
        self.lo = False
        self.gain = 0
        self.level_low = curve.level_low
        self.level_high = curve.level_high

        # Loop time, feedback phase in feedback cycles, and the detector's state (+1 up, -1 down)
        self.time = 0.0
        self.phase = 0.5
        self.state = 0
        self.update_comparators()

    def update_comparators(self):
        hi_on, hi_off = self.curve.hi
        lo_on, lo_off = self.curve.lo
        if self.vctl > (hi_off if self.hi else hi_on):
            self.hi = True
        elif self.vctl < hi_off:
            self.hi = False
        if self.vctl < (lo_off if self.lo else lo_on):
            self.lo = True
        elif self.vctl > lo_off:
            self.lo = False
        self.gain = int(self.vctl > self.level_low) | int(self.vctl > self.level_high) << 1

    def cycle(self, band, trim, preset, pump_en):
        period = 1.0 / self.f_ref
        self.frequency = self.curve.frequency(band, self.vctl)
        rate = self.frequency / DIVIDE

        # Feedback edges where the phase crosses a whole cycle
        edges = []
        next_edge = (1.0 - self.phase) / rate
        while next_edge < period:
            edges.append(next_edge)
            next_edge += 1.0 / rate
        self.phase = (self.phase + rate * period) % 1.0

        # Run the detector over the edges in time order, the reference at zero
        current = self.curve.icp + self.curve.trim_step * trim
        charge = 0.0
        if pump_en and not preset:
            events = [(0.0, "ref")] + [(t, "fb") for t in edges] + [(period, "end")]
            time = 0.0
            for when, kind in events:
                charge -= self.state * current * (when - time)
                time = when
                if kind == "ref":
                    self.state = 0 if self.state < 0 else 1
                elif kind == "fb":
                    self.state = 0 if self.state > 0 else -1
        else:
            self.state = 0

        # Move vctl: the resistor's kick as phase, the capacitors' charge as voltage
        if preset:
            self.integral = self.curve.vp
            self.vctl = self.curve.vp
        else:
            # Drop the resistor's kick at a rail, where the pump has no headroom left to push further.
            free = self.integral + charge / (self.curve.c1 + self.curve.c2)
            self.integral = min(max(free, VCTL_MIN), VCTL_MAX)
            if self.integral == free:
                self.phase = (self.phase - self.curve.gain * self.curve.resistance * charge / DIVIDE) % 1.0
            self.vctl = self.integral
        self.phase_error = edges[0] if edges and edges[0] < period / 2 else (edges[-1] - period if edges else 0.0)
        self.update_comparators()
        start = self.time
        self.time += period
        return [start + edge for edge in edges]
