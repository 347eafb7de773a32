"""Clock and comparator driver that closes the logic around a loop"""

import heapq
import math

import cocotb
from cocotb.triggers import Edge, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

DIVIDE = 32


def seconds(picoseconds):
    return picoseconds * 1e-12


def now():
    return get_sim_time("ps")


def resolved(signal, default):
    value = signal.value
    return int(value) if value.is_resolvable else default


def signed_trim(signal):
    value = signal.value
    return value.to_signed() if value.is_resolvable else 0


def gain_bits(gain):
    if isinstance(gain, (tuple, list)):
        return int(bool(gain[0])) | int(bool(gain[1])) << 1
    return int(gain) & 3


class FixedFeedback:
    """A free-running feedback clock with comparator outputs set by hand."""

    def __init__(self, f_fb, f_ref=125e6, delay=1e-9):
        self.f_fb = f_fb
        self.f_ref = f_ref
        self.frequency = f_fb * DIVIDE
        self.hi = False
        self.lo = False
        self.gain = 1
        self.vctl = float("nan")
        self.phase_error = 0.0

        # Loop time at the current reference edge, and the next feedback edge after it
        self.time = 0.0
        self.next_edge = delay

    def cycle(self, band, trim, preset, pump_en):
        period = 1.0 / self.f_ref
        edges = []
        while self.next_edge < period:
            edges.append(self.time + self.next_edge)
            self.next_edge += 1.0 / self.f_fb
        self.next_edge -= period
        self.time += period
        self.frequency = self.f_fb * DIVIDE
        return edges


class Record:
    """State at one reference edge: the logic's outputs before it, the loop after it."""

    __slots__ = ("time", "band", "trim", "preset", "pump_en", "lock", "drift_alarm",
                 "vctl", "frequency", "phase_error", "hi", "lo", "gain", "edges")

    def __init__(self, **values):
        for name, value in values.items():
            setattr(self, name, value)


class Driver:
    """Makes ref_clk, runs the loop once a reference period, and drives fb_clk and the comparators."""

    def __init__(self, dut, loop):
        self.dut = dut
        self.loop = loop
        self.records = []
        self.events = []
        self.order = 0
        self.reference = 0.0
        self.drop_phase = None
        self.extra_phase = None
        self.injected = []
        self.hold = False

    def push(self, time, name, value):
        heapq.heappush(self.events, (round(time * 1e12), self.order, name, value))
        self.order += 1

    def start(self, delay=2e-9):
        self.reference = seconds(now()) + delay
        self.push(self.reference, "ref", 1)
        self.apply_comparators()
        self.task = cocotb.start_soon(self.run())

    def apply_comparators(self):
        self.dut.cmp_hi.value = int(bool(self.loop.hi))
        self.dut.cmp_lo.value = int(bool(self.loop.lo))
        self.dut.cmp_gain.value = gain_bits(self.loop.gain)

    def inject(self, kind, phase):
        """Drop or add one feedback pulse in the next reference period at this ref/2 phase."""
        if kind == "drop":
            self.drop_phase = phase
        else:
            self.extra_phase = phase

    async def run(self):
        while True:
            time, _, name, value = heapq.heappop(self.events)
            delay = time - now()
            if delay > 0:
                await Timer(delay, unit="ps")
            if name == "ref":
                self.dut.ref_clk.value = value
                if value:
                    self.reference_edge()
            else:
                self.dut.fb_clk.value = value

    def reference_edge(self):
        dut = self.dut
        period = 1.0 / self.loop.f_ref
        start = self.reference
        self.reference += period
        self.push(start + period / 2, "ref", 0)
        self.push(self.reference, "ref", 1)

        # Read the logic's outputs as they stand before this edge
        band = resolved(dut.band, 8)
        trim = signed_trim(dut.icp_trim)
        preset = bool(resolved(dut.preset, 1))
        pump_en = bool(resolved(dut.pump_en, 0))
        phase = resolved(dut.clk, 0)

        # Advance the loop one reference period, taking its edges from the loop's own time of this edge
        origin = self.loop.time
        edges = [edge - origin for edge in self.loop.cycle(band, trim, preset, pump_en)]
        half = DIVIDE / 2 / self.loop.frequency if self.loop.frequency > 0 else period / 2

        # Inject a slip where asked
        if self.drop_phase is not None and self.drop_phase == phase and edges:
            self.injected.append(("drop", phase, now()))
            edges = edges[1:]
            self.drop_phase = None
        if self.extra_phase is not None and self.extra_phase == phase and edges:
            self.injected.append(("extra", phase, now()))
            extra = edges[0] + half + 1.0e-9
            self.push(start + extra, "fb", 1)
            self.push(start + extra + 1.0e-9, "fb", 0)
            self.extra_phase = None

        for edge in edges:
            self.push(start + edge, "fb", 1)
            self.push(start + edge + half, "fb", 0)
        self.apply_comparators()

        self.records.append(Record(
            time=now(), band=band, trim=trim, preset=preset, pump_en=pump_en,
            lock=resolved(dut.lock, 0), drift_alarm=resolved(dut.drift_alarm, 0),
            vctl=getattr(self.loop, "vctl", math.nan), frequency=self.loop.frequency,
            phase_error=getattr(self.loop, "phase_error", math.nan),
            hi=bool(self.loop.hi), lo=bool(self.loop.lo), gain=gain_bits(self.loop.gain),
            edges=len(edges)))


class EdgeLog:
    """Times (ps) and values of every change of one output."""

    def __init__(self, signal):
        self.signal = signal
        self.changes = []
        self.task = cocotb.start_soon(self.run())

    async def run(self):
        while True:
            await Edge(self.signal)
            value = self.signal.value
            self.changes.append((now(), int(value) if value.is_resolvable else None))

    def rises(self):
        return [time for time, value in self.changes if value == 1]

    def falls(self):
        return [time for time, value in self.changes if value == 0]

    def first(self, value, after=0):
        for time, level in self.changes:
            if level == value and time >= after:
                return time
        return None


class Registers:
    """Register port in the ref/2 domain, driven on the falling edge of the internal clock."""

    def __init__(self, dut):
        self.dut = dut
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data & 0xFF
        dut.reg_we.value = 1
        await FallingEdge(dut.clk)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value = address
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        return dut.reg_rdata.value.to_unsigned()
