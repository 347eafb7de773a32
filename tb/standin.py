"""Stand-in loop with a fixed linear tuning curve per band"""

from dataclasses import dataclass

DIVIDE = 32
ICP = 200e-6
TRIM_STEP = 12.5e-6
R = 8.5e3
C1 = 45e-12
C2 = 1.9e-12
VCTL_MIN = 0.05
VCTL_MAX = 1.75
HI = 1.3
LO = 0.5
HYSTERESIS = 0.01


@dataclass
class Curve:
    """Oscillator frequency at Vp of code 0, band step and gain magnitude."""

    top: float
    step: float
    gain: float
    vp: float = 0.9

    def frequency(self, band, vctl):
        return self.top - band * self.step - self.gain * (vctl - self.vp)


CURVES = {
    "tt": Curve(top=4.28e9, step=38e6, gain=300e6),
    "ss": Curve(top=4.075e9, step=36e6, gain=280e6),
    "ff": Curve(top=4.445e9, step=35e6, gain=320e6),
}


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
        self.level_low = curve.vp + 0.11
        self.level_high = curve.vp + 0.24

        # Loop time, feedback phase in feedback cycles, and the detector's state (+1 up, -1 down)
        self.time = 0.0
        self.phase = 0.5
        self.state = 0
        self.update_comparators()

    def update_comparators(self):
        if self.vctl > HI + (0 if self.hi else HYSTERESIS):
            self.hi = True
        elif self.vctl < HI:
            self.hi = False
        if self.vctl < LO - (0 if self.lo else HYSTERESIS):
            self.lo = True
        elif self.vctl > LO:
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
        current = ICP + TRIM_STEP * trim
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
            free = self.integral + charge / (C1 + C2)
            self.integral = min(max(free, VCTL_MIN), VCTL_MAX)
            if self.integral == free:
                self.phase = (self.phase - self.curve.gain * R * charge / DIVIDE) % 1.0
            self.vctl = self.integral
        self.phase_error = edges[0] if edges and edges[0] < period / 2 else (edges[-1] - period if edges else 0.0)
        self.update_comparators()
        start = self.time
        self.time += period
        return [start + edge for edge in edges]
