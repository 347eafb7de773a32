"""Loop parameters from block runs"""

import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares

from model import netlist, spicerun, vco_bench
from tb import trim_table

ROOT = Path(__file__).resolve().parent.parent
DIVIDE = 32
F_REF = 125e6
TARGETS = (3.9e9, 4.0e9, 4.1e9)
ENDS = (-40.0, 125.0)
PRESET_TEMPERATURES = (-40.0, 27.0, 125.0)
CODES = tuple(range(16))
TRIMS = tuple(range(-8, 8))
PUMP_VOLTAGES = (0.45, 0.9, 1.35)
CURVE_OFFSETS = (-0.3, -0.15, 0.15, 0.3)
LOAD_GRID = (0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.5)
LOAD_FREQUENCY = 2e6
GATE_FIT_TOP = 2e8
GATE_FIT_ERROR = 0.2
WELL_FIT_TOP = 1e7
WELL_FIT_ERROR = 0.01
SUPPLIES = (1.71, 1.89)
TEST_CURRENT = 10e-6
RAMP = (0.3, 1.5)
RAMP_US = 60
WINDOW_EDGES = 128
COUNT_ERROR = 1
SETTLING_MARGIN = 0.35
LOOP_DELAY = 5e-9
ASSUMED_LEVELS = {"low": -0.1, "high": 0.15}
ASSUMED_HYSTERESIS = 0.01
CHARGE_VCTL = 0.9
# The charge tables step the skew at the reference's own period: on the loop's node a 4 ns cycle took
# 2.4% off the slope at tt, -40 C and trim -5, since the node had less time to settle.
CHARGE_PERIOD = 8e-9
SEARCH_TRIM = 0
CHARGE_POINTS = 5
# The trims of the trim table also get the slope near lock at the window's ends, where the hold can
# take vctl while the trim stays. The DC current's ratio overstated the slope at 0.45 V.
SLOPE_VOLTAGES = (0.45, 1.35)
SINGLE_TEMPERATURE_SPAN = 0.5


# Search rules shared with the logic

def window_count(frequency, f_target):
    """Halved-feedback edges in a 128-cycle ref/2 window, without the count error."""
    return WINDOW_EDGES * frequency / f_target


def reachable_codes(frequencies, f_target, error=COUNT_ERROR):
    """Final codes of the binary search from code 8 when any count may be off by error.

    A count of 128 or more reads fast and keeps the trial bit, so the code rises and the
    search keeps the highest code still fast. frequencies[code] is the band at the preset.
    """
    if len(frequencies) != len(CODES):
        raise ValueError(f"{len(frequencies)} band frequencies, {len(CODES)} needed")
    finals = set()

    def descend(code, bit):
        if bit == 0:
            finals.add(code)
            return
        trial = code | bit
        count = window_count(frequencies[trial], f_target)
        if count + error >= WINDOW_EDGES:
            descend(trial, bit >> 1)
        if count - error < WINDOW_EDGES:
            descend(code, bit >> 1)

    descend(0, 8)
    return sorted(finals)


# Parameter set

@dataclass
class LoopParameters:
    source: str
    corner: str
    vdd: float
    temperature: float
    preset: dict
    bank: dict
    curves: list
    supply: dict
    pump: dict
    filter: dict
    node: dict
    window: dict
    charge: dict
    _cache: dict = field(default_factory=dict, repr=False, compare=False)

    # Save and load

    def save(self, path):
        data = {key: value for key, value in asdict(self).items() if key != "_cache"}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"{path}: no such parameter file")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not JSON: {error}") from None
        names = [name for name in cls.__dataclass_fields__ if name != "_cache"]
        missing = [name for name in names if name not in data]
        if missing:
            raise ValueError(f"{path}: missing {', '.join(missing)}")
        if not isinstance(data["source"], str) or not data["source"].strip():
            raise ValueError(f"{path}: the source field must name the run")
        parameters = cls(**{name: data[name] for name in names})
        parameters.check()
        return parameters

    def check(self):
        """Raise on a parameter set that cannot describe a working loop."""
        for name, value in self.filter.items():
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"filter {name} is {value!r}")
        shape = (len(self.pump.get("temperatures", [])), len(TRIMS), len(PUMP_VOLTAGES))
        for table in ("source_a", "sink_a"):
            values = np.asarray(self.pump[table], dtype=float)
            if shape[0] < 1 or values.shape != shape or not np.all(values > 0):
                raise ValueError(f"pump {table} must be positive, at 1 or more temperatures, "
                                 f"{len(TRIMS)} trims by {len(PUMP_VOLTAGES)} voltages")
        for entry in ([] if self.bank is None else self.bank["frequency_hz"]):
            if len(entry) != len(CODES) or not all(1e9 < value < 1e10 for value in entry):
                raise ValueError("the bank table needs an oscillation for every code")
        if not self.curves:
            raise ValueError("no tuning curve")
        if len(self.curve_temperatures) not in (1, 2):
            raise ValueError(f"tuning curves at {self.curve_temperatures} C, not at one or two temperatures")
        for curve in self.curves:
            vctl = np.asarray(curve["vctl"], dtype=float)
            if vctl.size < 3 or np.any(np.diff(vctl) <= 0) or len(curve["frequency_hz"]) != vctl.size:
                raise ValueError(f"curve of code {curve['code']} at {curve['temperature']} C is garbled")
        check_charge(self.charge)

    # Preset and comparators

    def preset_voltage(self, temperature):
        return float(_line(self.preset["temperatures"], self.preset["voltage"], temperature))

    def preset_conductance(self, temperature):
        """Conductance matrix in S from Vp onto (vctl, C1) with the preset on, at temperature.

        A preset that drives vctl alone has one switch, at its largest resistance.
        """
        impedance = self.preset.get("impedance_ohm")
        if impedance is None:
            return np.array([[1 / self.preset["resistance_ohm"], 0.0], [0.0, 0.0]])
        table = np.asarray(impedance, dtype=float)
        at = np.array([[_line(self.preset["temperatures"], table[:, row, column], temperature)
                        for column in range(2)] for row in range(2)])
        return np.linalg.inv(at)

    def thresholds(self, temperature):
        """(on, off) trip points in volts of the window and gain comparators.

        hi and the gain comparators assert as vctl rises through on, lo as it falls through on.
        The gain levels follow the replica with temperature. Where the preset has no level
        outputs, the levels are placed at fixed offsets from Vp(T), and where the window has no
        gain comparators, they trip at the levels themselves (see assumed_levels).
        """
        window = self.window
        levels = {}
        for name in ("low", "high"):
            level = self.preset.get(f"level_{name}")
            if level is None:
                at = self.preset_voltage(temperature) + ASSUMED_LEVELS[name]
                levels[name] = (at, at - ASSUMED_HYSTERESIS)
            elif f"gain_{name}_on" not in window:
                at = float(_line(self.preset["temperatures"], level, temperature))
                levels[name] = (at, at - ASSUMED_HYSTERESIS)
            else:
                shift = _line(self.preset["temperatures"], level, temperature) - \
                    _line(self.preset["temperatures"], level, self.temperature)
                levels[name] = (window[f"gain_{name}_on"] + shift, window[f"gain_{name}_off"] + shift)
        return {
            "hi": (window["hi_on"], window["hi_off"]),
            "lo": (window["lo_on"], window["lo_off"]),
            "gain_low": levels["low"],
            "gain_high": levels["high"],
        }

    @property
    def assumed_levels(self):
        return self.preset.get("level_low") is None or "gain_low_on" not in self.window

    # Bank and tuning curves

    @property
    def curve_temperatures(self):
        """The temperatures at which the tuning curves were measured, rising."""
        return sorted({float(curve["temperature"]) for curve in self.curves})

    def _bank(self):
        if self.bank is None:
            raise ValueError(f"the {self.source} measured no bank table")
        return self.bank

    def band_frequencies(self, temperature):
        """Frequency of every code at Vp(T), linear in temperature between the ends."""
        table = np.asarray(self._bank()["frequency_hz"], dtype=float)
        return [float(_line(self.bank["temperatures"], table[:, code], temperature)) for code in CODES]

    def _curve(self, code, end):
        key = ("curve", code, end)
        if key not in self._cache:
            own = [curve for curve in self.curves if curve["code"] == code and curve["temperature"] == end]
            if own:
                vctl = np.asarray(own[0]["vctl"], dtype=float)
                frequency = np.asarray(own[0]["frequency_hz"], dtype=float)
            else:
                vctl, frequency = self._shifted_curve(code, end)
            self._cache[key] = (vctl, PchipInterpolator(vctl, frequency, extrapolate=False),
                                frequency)
        return self._cache[key]

    def _shifted_curve(self, code, end):
        """A code without its own curve takes the nearest measured one, shifted by its bank offset.

        1/f^2 is the tank's capacitance times L, so a band change adds a constant to it.
        """
        measured = [curve for curve in self.curves if curve["temperature"] == end]
        if not measured:
            raise ValueError(f"no tuning curve at {end} C")
        nearest = min(measured, key=lambda curve: abs(curve["code"] - code))
        vctl = np.asarray(nearest["vctl"], dtype=float)
        frequency = np.asarray(nearest["frequency_hz"], dtype=float)
        bank = self._bank()
        index = bank["temperatures"].index(end)
        reference = float(PchipInterpolator(vctl, frequency)(self.preset_voltage(end)))
        offset = bank["frequency_hz"][index][code] ** -2 - reference ** -2
        return vctl, (frequency ** -2 + offset) ** -0.5

    def _end_frequency(self, code, end, vctl):
        grid, curve, values = self._curve(code, end)
        vctl = np.asarray(vctl, dtype=float)
        result = curve(np.clip(vctl, grid[0], grid[-1]))
        low_slope = (values[1] - values[0]) / (grid[1] - grid[0])
        high_slope = (values[-1] - values[-2]) / (grid[-1] - grid[-2])
        result = np.where(vctl < grid[0], values[0] + low_slope * (vctl - grid[0]), result)
        return np.where(vctl > grid[-1], values[-1] + high_slope * (vctl - grid[-1]), result)

    def frequency(self, code, vctl, temperature, vdd=None):
        """Settled oscillator frequency in Hz at the varactor's control voltage.

        Between the ends the curves are blended at equal distance from Vp(T), because the
        preset follows the varactor's edge and a plain blend at fixed vctl would smear it.
        """
        ends = self.curve_temperatures
        if len(ends) == 1:
            _check_single(ends[0], temperature)
            frequency = self._end_frequency(code, ends[0], vctl)
            return frequency if vdd is None else frequency + self.supply_shift(temperature, vdd)
        low, high = ends
        share = (temperature - low) / (high - low)
        preset = self.preset_voltage(temperature)
        cold = self._end_frequency(code, low, np.asarray(vctl) - preset + self.preset_voltage(low))
        hot = self._end_frequency(code, high, np.asarray(vctl) - preset + self.preset_voltage(high))
        frequency = (1 - share) * cold + share * hot
        if vdd is not None:
            frequency = frequency + self.supply_shift(temperature, vdd)
        return frequency

    def supply_shift(self, temperature, vdd):
        """Frequency change in Hz from the corner's supply to vdd; a set without a supply table holds the corner's."""
        if self.supply is None:
            if vdd != self.vdd:
                raise ValueError(f"the {self.source} measured no supply pushing, so it holds {self.vdd} V only")
            return 0.0
        return float(_line(self.supply["temperatures"], self.supply["hz_per_v"], temperature) * (vdd - self.vdd))

    def gain(self, code, vctl, temperature, step=5e-3):
        """df/dvctl in Hz/V, negative where the frequency falls with vctl."""
        return float((self.frequency(code, vctl + step, temperature) -
                      self.frequency(code, vctl - step, temperature)) / (2 * step))

    # Pump, filter and vctl node

    def pump_currents(self, trim, vctl, temperature):
        """(source, sink) magnitudes in A at a trim code and control voltage, flat beyond the table.

        Between the temperature ends the currents are linear in temperature.
        """
        if trim not in TRIMS:
            raise ValueError(f"trim {trim} is outside {TRIMS[0]} to {TRIMS[-1]}")
        row = TRIMS.index(trim)
        voltages = self.pump["vctl"]
        currents = []
        for table in ("source_a", "sink_a"):
            ends = [float(np.interp(vctl, voltages, self.pump[table][index][row]))
                    for index in range(len(self.pump["temperatures"]))]
            currents.append(float(_line(self.pump["temperatures"], ends, temperature)))
        return currents[0], currents[1]

    # Charge a cycle of the detector and pump

    def _charge_entry(self, trim):
        """Column of trim in the charge table; a trim that was not measured fails."""
        trims = self.charge["trims"]
        if trim not in trims:
            raise ValueError(f"trim {trim} has no measured charge (the table holds {trims})")
        return trims.index(trim)

    def _charge_ratio(self, trim, vctl, temperature):
        """Charge slope near lock at vctl over that at the charge table's vctl.

        Where the table holds the trim's slopes at several control voltages they are interpolated,
        flat beyond them; otherwise the pump's DC currents give the ratio.
        """
        slopes = self.charge.get("slopes")
        if slopes is not None and trim in slopes["trims"]:
            column = slopes["trims"].index(trim)
            ratios = [float(np.interp(vctl, slopes["vctl"], row[column]) /
                            np.interp(self.charge["vctl"], slopes["vctl"], row[column])) for row in slopes["slope_a"]]
            return float(_line(self.charge["temperatures"], ratios, temperature))
        here = sum(self.pump_currents(trim, vctl, temperature))
        table = sum(self.pump_currents(trim, self.charge["vctl"], temperature))
        return here / table

    def _end_charge(self, end, column, skew):
        """Charge at one temperature end, beyond the table extended with the DC current."""
        table = self.charge
        skews = table["skew_s"][end][column]
        charges = table["charge_c"][end][column]
        if skew > skews[-1]:
            return charges[-1] + table["sink_a"][end][column] * (skew - skews[-1])
        if skew < skews[0]:
            return charges[0] + table["source_a"][end][column] * (skew - skews[0])
        return float(np.interp(skew, skews, charges))

    def pulse_charge(self, trim, skew, vctl, temperature):
        """Charge in C that one cycle of port skew t_fb - t_ref takes out of vctl.

        Within the table the charge is interpolated in skew, and beyond it grows from the last point
        with the DC current measured beside it. It is linear in temperature between the ends. The
        table was measured at one vctl, so the curve is assumed to keep its shape at other control
        voltages and to scale with the pump's DC current there. The static offset's own change with
        vctl, from the pump's mismatch, is not followed.
        """
        column = self._charge_entry(trim)
        ends = [self._end_charge(end, column, skew) for end in range(len(self.charge["temperatures"]))]
        return float(_line(self.charge["temperatures"], ends, temperature)) * \
            self._charge_ratio(trim, vctl, temperature)

    def _end_slope(self, end, column):
        key = ("charge slope", end, column)
        if key not in self._cache:
            skews = self.charge["skew_s"][end][column]
            charges = self.charge["charge_c"][end][column]
            charge = _charge_module()
            zero = charge.zero_skew(skews, charges)
            self._cache[key] = (zero, charge.slope(skews, charges, zero))
        return self._cache[key]

    def zero_skew(self, trim, temperature):
        """Port skew in s at which a cycle's charge is zero, where the loop settles."""
        column = self._charge_entry(trim)
        ends = [self._end_slope(end, column)[0] for end in range(len(self.charge["temperatures"]))]
        return float(_line(self.charge["temperatures"], ends, temperature))

    def slope(self, trim, vctl, temperature):
        """dQ/ds in A at the zero-charge skew, the linear loop's Icp."""
        column = self._charge_entry(trim)
        ends = [self._end_slope(end, column)[1] for end in range(len(self.charge["temperatures"]))]
        return float(_line(self.charge["temperatures"], ends, temperature)) * \
            self._charge_ratio(trim, vctl, temperature)

    def resistance(self, temperature):
        """Filter R, linear in temperature between the ends where both were measured."""
        if "r_cold_ohm" not in self.filter:
            return self.filter["r_ohm"]
        return float(_line(list(ENDS), [self.filter["r_cold_ohm"], self.filter["r_hot_ohm"]], temperature))

    def pump_capacitance(self, vctl, temperature):
        """C2 of the filter plus the pump, preset, window and wire on vctl, the varactor's wells left out."""
        load = _blend(self.node, "capacitance_f", vctl, temperature, self.preset_voltage)
        return self.filter["c2_f"] + load + self.node["wire_f"]

    def well_capacitance(self, vctl, temperature):
        """The oscillator's load on the wells behind R3, zero where the varactor sits on vctl itself."""
        if "well_capacitance_f" not in self.node:
            return 0.0
        return _blend(self.node, "well_capacitance_f", vctl, temperature, self.preset_voltage)

    def well_resistance(self):
        """R3 between vctl and the varactor's wells, zero where the filter has none."""
        return self.filter.get("r3_ohm", 0.0)

    def node_capacitance(self, vctl, temperature):
        """Everything on vctl at the loop's crossover, the wells behind R3 included."""
        return self.pump_capacitance(vctl, temperature) + self.well_capacitance(vctl, temperature)

    def noise_inputs(self, band, vctl, temperature, trim):
        """The linear loop's inputs at one operating point, in SI units."""
        alpha, tau = self.gate_network(vctl, temperature)
        return {"f_ref_hz": F_REF, "icp_a": self.slope(trim, vctl, temperature),
                "kvco_hz_per_v": abs(self.gain(band, vctl, temperature)),
                "r_ohm": self.resistance(temperature), "c1_f": self.filter["c1_f"],
                "c2_f": self.pump_capacitance(vctl, temperature), "alpha": alpha, "tau_s": tau,
                "r3_ohm": self.well_resistance(), "cw_f": self.well_capacitance(vctl, temperature),
                "divide": DIVIDE, "delay_s": LOOP_DELAY}

    def gate_network(self, vctl, temperature):
        """(alpha, tau) of the varactor gates at this control voltage."""
        return (_blend(self.node, "alpha", vctl, temperature, self.preset_voltage),
                _blend(self.node, "tau_s", vctl, temperature, self.preset_voltage))


def _check_single(measured, temperature):
    """Fail where a table measured at one temperature is asked for at another."""
    if abs(temperature - measured) > SINGLE_TEMPERATURE_SPAN:
        raise ValueError(f"a table measured at {measured:g} C alone cannot give {temperature:g} C")


def _line(xs, ys, x):
    """Piecewise-linear through (xs, ys), extended linearly beyond the ends; one point holds at its own x."""
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if xs.size == 1:
        _check_single(float(xs[0]), x)
        return float(ys[0])
    if x <= xs[0]:
        return ys[0] + (ys[1] - ys[0]) / (xs[1] - xs[0]) * (x - xs[0])
    if x >= xs[-1]:
        return ys[-1] + (ys[-1] - ys[-2]) / (xs[-1] - xs[-2]) * (x - xs[-1])
    return float(np.interp(x, xs, ys))


def _blend(table, name, vctl, temperature, preset_voltage):
    """Value of table[name] at vctl, blended between the ends at equal distance from Vp."""
    if len(table["temperatures"]) == 1:
        _check_single(table["temperatures"][0], temperature)
        return float(np.interp(vctl, table["vctl"], table[name][0]))
    low, high = table["temperatures"]
    share = min(max((temperature - low) / (high - low), 0.0), 1.0)
    preset = preset_voltage(temperature)
    values = []
    for index, end in enumerate((low, high)):
        at = vctl - preset + preset_voltage(end)
        values.append(float(np.interp(at, table["vctl"], table[name][index])))
    return (1 - share) * values[0] + share * values[1]


def check_charge(table):
    """Raise on a charge table that is missing, garbled or cannot give a zero-charge skew and slope."""
    charge = _charge_module()
    if not isinstance(table, dict):
        raise ValueError("no charge table")
    missing = [key for key in ("temperatures", "trims", "vctl", "skew_s", "charge_c", "source_a", "sink_a")
               if key not in table]
    if missing:
        raise ValueError(f"the charge table lacks {', '.join(missing)}")
    temperatures, trims = table["temperatures"], table["trims"]
    if not (isinstance(temperatures, list) and len(temperatures) in (1, 2) and
            all(isinstance(value, (int, float)) for value in temperatures) and temperatures == sorted(set(temperatures))):
        raise ValueError(f"the charge table needs one or two rising temperatures, not {temperatures!r}")
    count = len(temperatures)
    if not (isinstance(trims, list) and trims and len(set(trims)) == len(trims)
            and all(isinstance(trim, int) and trim in TRIMS for trim in trims)):
        raise ValueError(f"the charge table's trims {trims!r} must be distinct codes of {TRIMS[0]} to {TRIMS[-1]}")
    vctl = table["vctl"]
    if not (isinstance(vctl, (int, float)) and 0 < vctl < 2):
        raise ValueError(f"the charge table's vctl {vctl!r} is not a control voltage")
    for name in ("source_a", "sink_a"):
        try:
            values = np.asarray(table[name], dtype=float)
        except (TypeError, ValueError):
            values = np.array([])
        if values.shape != (count, len(trims)) or not np.all(np.isfinite(values) & (values > 0)):
            raise ValueError(f"the charge table's {name} must be positive, {count} temperatures by {len(trims)} trims")
    for name in ("skew_s", "charge_c"):
        rows = table[name]
        if not (isinstance(rows, list) and len(rows) == count and all(len(row) == len(trims) for row in rows)):
            raise ValueError(f"the charge table's {name} must be {count} temperatures by {len(trims)} trims")
    for end, temperature in enumerate(temperatures):
        for column, trim in enumerate(trims):
            where = f"the charge of trim {trim} at {temperature:g} C"
            skews = np.asarray(table["skew_s"][end][column], dtype=float)
            charges = np.asarray(table["charge_c"][end][column], dtype=float)
            if skews.ndim != 1 or skews.shape != charges.shape or skews.size < CHARGE_POINTS:
                raise ValueError(f"{where} needs {CHARGE_POINTS} or more skews, each with a charge")
            if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges)) and np.all(np.diff(skews) > 0)):
                raise ValueError(f"{where} must be finite, with rising skews")
            if not charges[0] < 0 < charges[-1]:
                raise ValueError(f"{where} must run from negative to positive over the skews")
            zero = charge.zero_skew(skews, charges)
            if not charge.slope(skews, charges, zero) > 0:
                raise ValueError(f"{where} does not rise through its zero at {zero * 1e12:.1f} ps")
    if "slopes" in table:
        check_slopes(table["slopes"], count, trims, vctl)


def check_slopes(slopes, count, trims, vctl):
    """Raise on slopes near lock that are garbled, miss the table's vctl or hold a trim the table lacks."""
    if not isinstance(slopes, dict) or any(key not in slopes for key in ("vctl", "trims", "slope_a")):
        raise ValueError("the charge table's slopes need vctl, trims and slope_a")
    voltages, slope_trims = slopes["vctl"], slopes["trims"]
    if not (isinstance(voltages, list) and len(voltages) >= 2 and voltages == sorted(set(voltages))
            and vctl in voltages):
        raise ValueError(f"the slopes' control voltages {voltages!r} must rise and hold the table's {vctl}")
    if not (isinstance(slope_trims, list) and slope_trims and set(slope_trims) <= set(trims)):
        raise ValueError(f"the slopes' trims {slope_trims!r} must be trims of the table")
    try:
        values = np.asarray(slopes["slope_a"], dtype=float)
    except (TypeError, ValueError):
        values = np.array([])
    if values.shape != (count, len(slope_trims), len(voltages)) or not np.all(np.isfinite(values) & (values > 0)):
        raise ValueError(f"the slopes must be positive, {count} temperatures by {len(slope_trims)} trims by "
                         f"{len(voltages)} voltages")


def _charge_module():
    # model.charge takes its netlist helpers from this module, so it is imported on first use
    from model import charge

    return charge


# Netlist helpers

def subckt_ports(text, name):
    """Ports of subcircuit name in a netlist, continuation lines included."""
    return netlist.subcircuit(text, name)[0]


def instance(label, cell, ports, connections):
    """An instance line with every port connected by name; an unknown port fails."""
    unknown = [port for port in ports if port not in connections]
    if unknown:
        raise ValueError(f"{cell} has ports that the bench does not know: {', '.join(unknown)}")
    return f"{label} " + " ".join(connections[port] for port in ports) + f" {cell}"


def _wire_load():
    """The estimated wire load on vctl at the loop level."""
    text = (ROOT / "spice" / "yc_pll.spice").read_text()
    match = re.search(r"^cw_vctl\s+vctl\s+vss\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError("spice/yc_pll.spice has no cw_vctl wire load")
    value = match.group(1).lower()
    scale = {"f": 1e-15, "p": 1e-12}.get(value[-1])
    if scale is None:
        raise ValueError(f"cw_vctl value {value} has no f or p unit")
    return float(value[:-1]) * scale


class Blocks:
    """Deck fragments for the corner's cells, connected by port name."""

    def __init__(self, header, netlist):
        self.header = header
        self.netlist = netlist
        text = Path(netlist).read_text()
        self.ports = {cell: subckt_ports(text, cell) for cell in
                      ("yc_bias", "yc_cp", "yc_lpf", "yc_preset", "yc_window")}
        self.ports["yc_vco"] = subckt_ports((ROOT / "spice" / "yc_vco.spice").read_text(), "yc_vco")
        self.levels = "level_low" in self.ports["yc_preset"]
        self.c1_drive = "vc1" in self.ports["yc_preset"] and "vc1" in self.ports["yc_lpf"]
        self.gains = "gain_low" in self.ports["yc_window"]

    def top(self, title):
        return [f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"',
                f'.include "{ROOT}/spice/yc_vco.spice"', "", "vdd vdd 0 {vdd}",
                "xbias vdd 0 nbias pbias ibias_cp ibias_pre yc_bias"]

    def preset(self, enable):
        connections = dict(vdd="vdd", vss="0", en=enable, vctl="vctl", vc1="vc1", ibias="ibias_pre",
                           level_low="level_low", level_high="level_high")
        return instance("xpreset", "yc_preset", self.ports["yc_preset"], connections)

    def loop_filter(self, prefix=""):
        connections = {port: f"{prefix}{port}" for port in ("vctl", "vc1", "vwell")}
        return instance(f"x{prefix}lpf", "yc_lpf", self.ports["yc_lpf"], dict(connections, vss="0"))

    def window(self):
        connections = dict(vdd="vdd", vss="0", vctl="vctl", hi="hi", lo="lo", nbias="nbias",
                           level_low="level_low", level_high="level_high",
                           gain_low="gain_low", gain_high="gain_high")
        return instance("xwindow", "yc_window", self.ports["yc_window"], connections)

    def pump(self, out="vctl", bits="0 0 0 0", switches=("0", "vdd", "0", "vdd")):
        trim = dict(zip(("t0", "t1", "t2", "t3"), bits.split()))
        up, upb, dn, dnb = switches
        connections = dict(vdd="vdd", vss="0", up=up, upb=upb, dn=dn, dnb=dnb, out=out,
                           ibias="ibias_cp", **trim)
        return instance("xcp", "yc_cp", self.ports["yc_cp"], connections)

    def vco(self, code, control="vctl"):
        connections = dict(vdd="vdd", vss="0", vctl=control, pbias="pbias", tank_p="tank_p", tank_n="tank_n",
                           **{f"b{bit}": ("vdd" if code >> bit & 1 else "0") for bit in range(4)})
        return instance("xvco", "yc_vco", self.ports["yc_vco"], connections)

    def level_sources(self, preset, temperature):
        """Sources on the gain comparators' level inputs at the preset's levels.

        A preset without level outputs gets them at the model's assumed offsets from Vp.
        """
        lines = []
        for name in ("low", "high"):
            if preset.get(f"level_{name}") is None:
                at = float(_line(preset["temperatures"], preset["voltage"], temperature)) + ASSUMED_LEVELS[name]
            else:
                at = float(_line(preset["temperatures"], preset[f"level_{name}"], temperature))
            lines.append(f"vlevel_{name} level_{name} 0 dc {at:.6f}")
        return lines

    def logic_loads(self):
        nodes = ["hi", "lo"] + (["gain_low", "gain_high"] if self.gains else [])
        return [f"xlogic_{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2" for node in nodes]


# Static runs: preset, window, pump and filter

def preset_run(blocks, folder):
    """Vp and the replica levels at three temperatures, and the preset's output impedance.

    The impedance is read by pushing a test current into vctl and, where the preset drives C1
    too, into C1, with the filter left off so that no current flows between the two.
    """
    lines = blocks.top("preset at three temperatures") + [
        "xcpload ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        blocks.preset("vdd"), "itest 0 vctl dc 0"]
    if blocks.c1_drive:
        lines.append("itest_c1 0 vc1 dc 0")
    lines += [".control", "set num_threads=1", "set numdgt=8"]
    for index, temperature in enumerate(PRESET_TEMPERATURES):
        lines += [f"option temp={temperature:g}", "alter itest dc=0"]
        if blocks.c1_drive:
            lines.append("alter itest_c1 dc=0")
        lines += ["op", f"let vp_{index} = v(vctl)", f"print vp_{index}"]
        if blocks.levels:
            lines += [f"let low_{index} = v(level_low)", f"let high_{index} = v(level_high)",
                      f"print low_{index} high_{index}"]
        lines += [f"alter itest dc={TEST_CURRENT:g}", "op", f"let vq_{index} = v(vctl)", f"print vq_{index}"]

        # Push into C1 as well
        if blocks.c1_drive:
            lines += [f"let wq_{index} = v(vc1)", f"print wq_{index}",
                      "alter itest dc=0", f"alter itest_c1 dc={TEST_CURRENT:g}", "op",
                      f"let vr_{index} = v(vctl)", f"let wr_{index} = v(vc1)", f"print vr_{index} wr_{index}"]
    lines += ["quit", ".endc", ".end"]
    figures = spicerun.measures(spicerun.run("\n".join(lines), folder, "preset"))
    count = len(PRESET_TEMPERATURES)
    names = [f"vp_{i}" for i in range(count)] + [f"vq_{i}" for i in range(count)]
    if blocks.levels:
        names += [f"{kind}_{i}" for kind in ("low", "high") for i in range(count)]
    if blocks.c1_drive:
        names += [f"{kind}_{i}" for kind in ("wq", "vr", "wr") for i in range(count)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise RuntimeError(f"preset run lacks {', '.join(missing)}")
    resistance = max((figures[f"vq_{i}"] - figures[f"vp_{i}"]) / TEST_CURRENT for i in range(count))
    if resistance <= 0:
        raise RuntimeError(f"preset output resistance {resistance:.3g} ohm is not positive")
    impedance = None
    if blocks.c1_drive:
        impedance = [[[(figures[f"{name}_{i}"] - figures[f"vp_{i}"]) / TEST_CURRENT for name in pair]
                      for pair in (("vq", "vr"), ("wq", "wr"))] for i in range(count)]
        for temperature, matrix in zip(PRESET_TEMPERATURES, impedance):
            if not (matrix[0][0] > 0 and matrix[1][1] > 0 and np.linalg.det(matrix) > 0):
                raise RuntimeError(f"preset output impedance {matrix} ohm at {temperature:g} C is not passive")
    preset = {
        "temperatures": list(PRESET_TEMPERATURES),
        "voltage": [figures[f"vp_{i}"] for i in range(count)],
        "resistance_ohm": resistance,
        "impedance_ohm": impedance,
        "level_low": [figures[f"low_{i}"] for i in range(count)] if blocks.levels else None,
        "level_high": [figures[f"high_{i}"] for i in range(count)] if blocks.levels else None,
    }
    return preset


def trip_points(sweep, output, level):
    """vctl where output crosses level on the up sweep, then on the down sweep.

    sweep[output] holds (vctl, output) arrays for the up sweep and then the down sweep.
    """
    (up_v, up_out), (down_v, down_out) = sweep[output]
    points = []
    for vctl, values in ((up_v, up_out), (down_v, down_out)):
        above = values > level
        changes = np.nonzero(above[1:] != above[:-1])[0]
        if changes.size != 1:
            raise RuntimeError(f"{output} crosses {level:.3g} V {changes.size} times in one sweep")
        index = changes[0]
        share = (level - values[index]) / (values[index + 1] - values[index])
        points.append(float(vctl[index] + share * (vctl[index + 1] - vctl[index])))
    return points[0], points[1]


def _columns(path, count):
    """Columns of a wr_singlescale file, the sweep first; a sweep may run downward."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: no such file")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != count + 1 or table.shape[0] < 2:
        raise RuntimeError(f"{path}: {table.shape[1]} columns where {count + 1} are needed")
    return table[:, 0], [table[:, index + 1] for index in range(count)]


def window_run(blocks, folder, vdd, preset):
    """Trip points of the window and gain comparators from a slow ramp up and down.

    The replica levels come in from sources at the preset's own values at this temperature,
    because a DC sweep falls back on gmin stepping at every point and loses the hysteresis.
    """
    outputs = ["hi", "lo"] + (["gain_low", "gain_high"] if blocks.gains else [])
    levels = blocks.level_sources(preset, float(os.environ.get("SIGNOFF_TEMP", "27"))) if blocks.gains else []
    lines = blocks.top("window and gain comparators") + [
        "xcpload ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xpreload ibias_pre ibias_pre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        *levels, blocks.window(), *blocks.logic_loads(),
        f"vsweep vctl 0 pwl(0 {RAMP[0]} 2u {RAMP[0]} {2 + RAMP_US}u {RAMP[1]} {4 + RAMP_US}u {RAMP[1]} "
        f"{4 + 2 * RAMP_US}u {RAMP[0]})",
        ".control", "set num_threads=1", "set wr_singlescale",
        f"tran 20n {4 + 2 * RAMP_US}u 0 20n",
        f"wrdata window.txt v(vctl) {' '.join(f'v({name})' for name in outputs)}",
        "quit", ".endc", ".end"]
    spicerun.run("\n".join(lines), folder, "window")
    time, columns = _columns(Path(folder) / "window.txt", len(outputs) + 1)
    rising = time < (3 + RAMP_US) * 1e-6
    sweep = {name: [(columns[0][rising], columns[index + 1][rising]),
                    (columns[0][~rising], columns[index + 1][~rising])]
             for index, name in enumerate(outputs)}
    window = {}
    window["hi_on"], window["hi_off"] = trip_points(sweep, "hi", vdd / 2)
    window["lo_off"], window["lo_on"] = trip_points(sweep, "lo", vdd / 2)
    if blocks.gains:
        for name in ("low", "high"):
            window[f"gain_{name}_on"], window[f"gain_{name}_off"] = trip_points(sweep, f"gain_{name}", vdd / 2)
    return window


def pump_run(blocks, folder, ends=ENDS):
    """Source and sink currents at every trim code, a few control voltages and each temperature of ends."""
    lines = blocks.top("pump currents") + [
        "xpreload ibias_pre ibias_pre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        ".param t0=0 t1=0 t2=0 t3=0 up=0 dn=0",
        "vt0 t0 0 {t0*vdd}", "vt1 t1 0 {t1*vdd}", "vt2 t2 0 {t2*vdd}", "vt3 t3 0 {t3*vdd}",
        "vup up 0 {up*vdd}", "vupb upb 0 {(1-up)*vdd}", "vdn dn 0 {dn*vdd}", "vdnb dnb 0 {(1-dn)*vdd}",
        blocks.pump(out="out", bits="t0 t1 t2 t3", switches=("up", "upb", "dn", "dnb")),
        "vout out 0 dc 0.9",
        ".control", "set num_threads=1", "set numdgt=8"]
    start, stop = PUMP_VOLTAGES[0], PUMP_VOLTAGES[-1]
    step = PUMP_VOLTAGES[1] - PUMP_VOLTAGES[0]

    # Set the temperature after every reset, which would otherwise restore the header's
    for end_index, end in enumerate(ends):
        for trim in TRIMS:
            bits = trim & 0xF
            for kind, up, dn in (("source", 1, 0), ("sink", 0, 1)):
                lines += [f"alterparam t{bit}={bits >> bit & 1}" for bit in range(4)]
                lines += [f"alterparam up={up}", f"alterparam dn={dn}", "reset", f"option temp={end:g}",
                          f"dc vout {start:g} {stop:g} {step:g}"]
                for index in range(len(PUMP_VOLTAGES)):
                    name = f"{kind}_{end_index}_{trim + 8}_{index}"
                    lines += [f"let {name} = i(vout)[{index}]", f"print {name}"]
    lines += ["quit", ".endc", ".end"]
    figures = spicerun.measures(spicerun.run("\n".join(lines), folder, "pump"))
    pump = {"temperatures": list(ends), "trims": list(TRIMS), "vctl": list(PUMP_VOLTAGES), "source_a": [], "sink_a": []}
    for end_index, end in enumerate(ends):
        sources, sinks = [], []
        for trim in TRIMS:
            source, sink = [], []
            for index in range(len(PUMP_VOLTAGES)):
                for kind, row in (("source", source), ("sink", sink)):
                    name = f"{kind}_{end_index}_{trim + 8}_{index}"
                    if name not in figures:
                        raise RuntimeError(f"pump run lacks {name}")
                    row.append(figures[name])
            # The supply's current flows into out while the pump sources, so i(vout) is positive then.
            if min(source) <= 0 or max(sink) >= 0:
                raise RuntimeError(f"trim {trim} at {end:g} C: source {source} and sink {sink} A have the wrong sign")
            sources.append(source)
            sinks.append([-value for value in sink])
        pump["source_a"].append(sources)
        pump["sink_a"].append(sinks)
    return pump


def fit_filter(frequency, admittance):
    """R, C1 and C2 from Y(s) = s C2 + s C1 / (1 + s R C1)."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 6 or frequency.shape != admittance.shape or not np.all(np.isfinite(admittance)):
        raise ValueError("the filter fit needs 6 or more finite admittance points")
    s = 2j * np.pi * frequency

    # Start from the ends of the sweep
    total = admittance[0].imag / (2 * np.pi * frequency[0])
    c2 = admittance[-1].imag / (2 * np.pi * frequency[-1])
    resistance = 1 / max(admittance[-1].real, 1e-12)
    if not (total > c2 > 0 and resistance > 0):
        raise ValueError(f"the admittance does not look like a loop filter (C {total:.3g}, {c2:.3g} F)")
    start = np.log([resistance, total - c2, c2])

    def residual(logs):
        r, c1, c2 = np.exp(logs)
        model = s * c2 + s * c1 / (1 + s * r * c1)
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    worst = float(np.max(np.abs(residual(result.x))))
    if worst > 0.03:
        raise ValueError(f"the filter fit misses its admittance by {worst:.1%}")
    r, c1, c2 = np.exp(result.x)
    return {"r_ohm": float(r), "c1_f": float(c1), "c2_f": float(c2)}


def fit_well_resistor(frequency, admittance, top_hz=WELL_FIT_TOP):
    """R3 from the admittance at the wells' port with vctl and C1 held, up to top_hz.

    The port sees R3 and its own small capacitance, so the real part of the impedance must stay flat.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.shape != admittance.shape or not np.all(np.isfinite(admittance)) or np.any(admittance == 0):
        raise ValueError("the well resistor fit needs finite, nonzero admittance points")
    keep = frequency <= top_hz
    if np.count_nonzero(keep) < 3:
        raise ValueError(f"only {np.count_nonzero(keep)} well admittance points up to {top_hz:.3g} Hz")
    resistance = (1 / admittance[keep]).real
    middle = float(np.median(resistance))
    if not middle > 0 or np.ptp(resistance) > WELL_FIT_ERROR * middle:
        raise ValueError(f"the wells' port does not look like a resistor ({np.min(resistance):.4g} to "
                         f"{np.max(resistance):.4g} ohm)")
    return middle


def filter_run(blocks, folder, ends=True):
    """R, C1, C2 and R3 at the corner and, where ends is set, R at both temperature ends for the hold runs.

    The first copy is driven at vctl with its wells open, and the second at the wells with vctl and C1 held.
    """
    wells = "vwell" in blocks.ports["yc_lpf"]
    lines = blocks.top("filter admittance")[:4] + ["vin vctl 0 dc 0.9 ac 1", blocks.loop_filter()]
    if wells:
        lines += [blocks.loop_filter("r3"), "vr3_vctl r3vctl 0 dc 0.9", "vr3_vc1 r3vc1 0 dc 0.9",
                  "vr3_well r3vwell 0 dc 0.9 ac 1"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "ac dec 10 1e4 1e9",
              "wrdata filter.txt real(-i(vin)) imag(-i(vin))"
              + (" real(-i(vr3_well)) imag(-i(vr3_well))" if wells else "")]

    # Set the temperature after every reset, which would otherwise restore the header's
    for index, end in enumerate(ENDS if ends else ()):
        lines += ["reset", f"option temp={end:g}", "ac dec 10 1e4 1e9",
                  f"wrdata filter_{index}.txt real(-i(vin)) imag(-i(vin))"]
    lines += ["quit", ".endc", ".end"]
    spicerun.run("\n".join(lines), folder, "filter")
    frequency, columns = _columns(Path(folder) / "filter.txt", 4 if wells else 2)
    loop_filter = fit_filter(frequency, columns[0] + 1j * columns[1])
    if wells:
        loop_filter["r3_ohm"] = fit_well_resistor(frequency, columns[2] + 1j * columns[3])
    for index, name in enumerate(("r_cold_ohm", "r_hot_ohm") if ends else ()):
        frequency, (real, imaginary) = _columns(Path(folder) / f"filter_{index}.txt", 2)
        loop_filter[name] = fit_filter(frequency, real + 1j * imaginary)["r_ohm"]
    return loop_filter


def fit_gate(frequency, transfer, top_hz=GATE_FIT_TOP):
    """alpha and tau from the gate's share of a control step, H(s) = s alpha tau / (1 + s tau).

    The fit stops at three times the corner, or at top_hz, since the tank lifts the gate's
    phase from about 100 MHz. Only the doublet's effect near the loop's crossover matters.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.size < 6 or frequency.shape != transfer.shape or not np.all(np.isfinite(transfer)):
        raise ValueError("the gate fit needs 6 or more finite points")

    # Estimate the corner from the plateau below top_hz
    top = float(np.max(np.abs(transfer[frequency <= top_hz]))) if np.any(frequency <= top_hz) else 0.0
    if not 0 < top < 1:
        raise ValueError(f"the gate follows {top:.3g} of the control step, outside (0, 1)")
    corner = float(frequency[np.nonzero(np.abs(transfer) >= top / math.sqrt(2))[0][0]])
    keep = frequency <= min(top_hz, 3 * corner)
    if np.count_nonzero(keep) < 6:
        raise ValueError(f"only {np.count_nonzero(keep)} points below {min(top_hz, 3 * corner):.3g} Hz")
    s = 2j * np.pi * frequency[keep]
    measured = transfer[keep]

    def residual(logs):
        alpha, tau = np.exp(logs)
        error = s * alpha * tau / (1 + s * tau) - measured
        return np.concatenate([error.real, error.imag]) / top

    result = least_squares(residual, np.log([top, 1 / (2 * np.pi * corner)]), xtol=1e-12, ftol=1e-12)
    alpha, tau = np.exp(result.x)
    worst = float(np.max(np.abs(residual(result.x))))
    if worst > GATE_FIT_ERROR or not 0 < alpha < 1:
        raise ValueError(f"the gate network does not fit a single pole (alpha {alpha:.3g}, error {worst:.1%})")
    return float(alpha), float(tau)


def load_run(blocks, folder, preset, ends=ENDS):
    """Capacitance on vctl and on the wells at the crossover, and the gate network, with every block but the filter.

    Where the filter has a wells port, the oscillator hangs on a source of its own at the same voltage,
    so that the two loads are read apart in one sweep.
    """
    wells = "vwell" in blocks.ports["yc_lpf"]
    levels = blocks.level_sources(preset, 27.0) if blocks.gains and not blocks.levels else []
    control = "vwell" if wells else "vctl"
    lines = blocks.top("vctl node load") + [
        blocks.vco(8, control), blocks.pump(), blocks.preset("0"), blocks.window(), *blocks.logic_loads(), *levels,
        "vctl vctl 0 dc 0.9 ac 1"] + (["vwell vwell 0 dc 0.9 ac 1"] if wells else []) + [
        ".control", "set num_threads=1", "set wr_singlescale"]
    for end_index, end in enumerate(ends):
        lines.append(f"option temp={end:g}")
        for index, vctl in enumerate(LOAD_GRID):
            lines += [f"alter vctl dc={vctl:g}"] + ([f"alter vwell dc={vctl:g}"] if wells else []) + [
                "ac dec 10 1e5 1e10",
                f"wrdata load_{end_index}_{index}.txt real(-i(vctl)) imag(-i(vctl)) "
                f"real(v({vco_bench.GATES[0]})) imag(v({vco_bench.GATES[0]}))"
                + (" real(-i(vwell)) imag(-i(vwell))" if wells else "")]
    lines += ["quit", ".endc", ".end"]
    spicerun.run("\n".join(lines), folder, "load")
    load = {"temperatures": list(ends), "vctl": list(LOAD_GRID), "capacitance_f": [], "alpha": [], "tau_s": [],
            "wire_f": _wire_load(), "frequency_hz": LOAD_FREQUENCY}
    if wells:
        load["well_capacitance_f"] = []
    for end_index in range(len(ends)):
        capacitance, well, alphas, taus = [], [], [], []
        for index in range(len(LOAD_GRID)):
            frequency, columns = _columns(Path(folder) / f"load_{end_index}_{index}.txt", 6 if wells else 4)
            admittance = np.interp(LOAD_FREQUENCY, frequency, columns[1])
            capacitance.append(float(admittance / (2 * np.pi * LOAD_FREQUENCY)))
            if wells:
                admittance = np.interp(LOAD_FREQUENCY, frequency, columns[5])
                well.append(float(admittance / (2 * np.pi * LOAD_FREQUENCY)))
            alpha, tau = fit_gate(frequency, columns[2] + 1j * columns[3])
            alphas.append(alpha)
            taus.append(tau)
        load["capacitance_f"].append(capacitance)
        load["alpha"].append(alphas)
        load["tau_s"].append(taus)
        if wells:
            load["well_capacitance_f"].append(well)
    return load


# Charge a cycle of the detector and pump

def charge_trims(table=None):
    """Trims whose charge the model needs: the search's and every code of the logic's trim table."""
    table = trim_table.read_trim_table() if table is None else table
    return sorted({SEARCH_TRIM, *table})


def charge_run(header, netlist, folder, vdd, trims, skews=None, parallel=None, ends=ENDS, vctl=CHARGE_VCTL,
               slope_trims=()):
    """Charge a cycle against port skew and the DC currents at every trim and each temperature of ends.

    Every run wires the detector and pump as the loop level does, into the loop's own node with its
    mean at vctl, so that the slope is the loop's Icp.
    The runs go side by side, at most parallel at once where it is given. Each trim of slope_trims
    also gets its slope near lock at SLOPE_VOLTAGES, from short runs of the slope's skews only.
    """
    charge = _charge_module()
    skews = charge.PULSE_SKEWS if skews is None else skews
    jobs = []
    for end in ends:
        for trim in trims:
            name = _name(f"charge_{trim + 8}", end)
            jobs.append((charge.run_charge, (header, netlist, folder, name, vdd, trim, vctl, skews, end,
                                             CHARGE_PERIOD, "loop")))
            jobs.append((charge.run_dc, (header, netlist, folder, f"dc_{name}", vdd, trim, vctl, end)))
    slope_jobs = []
    for end in ends:
        for trim in slope_trims:
            for voltage in SLOPE_VOLTAGES:
                name = _name(f"slope_{trim + 8}_{voltage * 100:.0f}", end)
                slope_jobs.append((charge.run_slope, (header, netlist, folder, name, vdd, trim, voltage, end,
                                                      CHARGE_PERIOD, "loop")))
    print(f"model: charge a cycle at trims {list(trims)}, {len(skews)} skews, vctl {vctl:.4f} V, at "
          f"{', '.join(f'{end:g}' for end in ends)} C", flush=True)
    if parallel is None:
        results = iter(spicerun.side_by_side(jobs + slope_jobs))
    else:
        with ThreadPoolExecutor(max_workers=parallel) as pool:
            futures = [pool.submit(function, *arguments) for function, arguments in jobs + slope_jobs]
            results = iter([future.result() for future in futures])
    table = {"temperatures": list(ends), "trims": list(trims), "vctl": float(vctl),
             "skew_s": [], "charge_c": [], "source_a": [], "sink_a": []}
    for end in ends:
        rows = {"skew_s": [], "charge_c": [], "source_a": [], "sink_a": []}
        for trim in trims:
            (port_skews, charges), (source, sink) = next(results), next(results)
            order = np.argsort(port_skews)
            rows["skew_s"].append([float(value) for value in np.asarray(port_skews)[order]])
            rows["charge_c"].append([float(value) for value in np.asarray(charges)[order]])
            rows["source_a"].append(float(source))
            rows["sink_a"].append(float(sink))
        for key, row in rows.items():
            table[key].append(row)

    # Slopes near lock at the window's ends, with the table's own at vctl between them
    if slope_trims:
        table["slopes"] = {"vctl": sorted(SLOPE_VOLTAGES + (float(vctl),)), "trims": list(slope_trims), "slope_a": []}
        for end_index, end in enumerate(ends):
            rows = []
            for trim in slope_trims:
                column = table["trims"].index(trim)
                skews, charges = table["skew_s"][end_index][column], table["charge_c"][end_index][column]
                slopes = {float(vctl): charge.slope(skews, charges, charge.zero_skew(skews, charges))}
                for voltage in SLOPE_VOLTAGES:
                    skews, charges = next(results)
                    slopes[voltage] = charge.slope(skews, charges, charge.zero_skew(skews, charges))
                    print(f"model: trim {trim} at {end:g} C: charge slope {slopes[voltage] * 1e6:.1f} uA near lock "
                          f"at {voltage} V", flush=True)
                rows.append([slopes[voltage] for voltage in table["slopes"]["vctl"]])
            table["slopes"]["slope_a"].append(rows)
    check_charge(table)
    return table


# Oscillator runs

def _settled(rows, code):
    return vco_bench.settled_curve([row for (entry, _), row in rows if entry == code])


def oscillator_rows(folder, points, temperature, name, supply=None):
    """Raw (point, row) pairs of one oscillator session, row as vco_bench.parse_points gives it."""
    header, netlist = spicerun.header_and_netlist()
    deck = vco_bench.sweep_deck(header, netlist, points, vco_bench.TUNING_STEP, temperature)
    if supply is not None:
        if "vdd vdd 0 {vdd}" not in deck:
            raise RuntimeError("the oscillator deck has changed, so the supply cannot be set")
        deck = deck.replace("vdd vdd 0 {vdd}", f"vdd vdd 0 {supply:g}")
    log = spicerun.run(deck, folder, name)
    return list(zip(points, vco_bench.parse_points(spicerun.measures(log), points, vco_bench.TUNING_STEP)))


def _name(kind, temperature, supply=None):
    name = f"{kind}_{temperature:+.0f}c".replace("+", "p").replace("-", "m")
    return name if supply is None else f"{name}_{supply:.2f}v".replace(".", "p")


def bank_run(folder, preset):
    """One run of every code at Vp(T) at both ends, side by side; each row keeps its gate offset."""
    jobs = []
    for end in ENDS:
        vp = float(_line(preset["temperatures"], preset["voltage"], end))
        points = [(code, vp) for code in CODES]
        print(f"model: {len(points)} oscillator runs at Vp {vp:.3f} V, {end:g} C", flush=True)
        jobs.append((oscillator_rows, (folder, points, end, _name("bank", end))))
    return dict(zip(ENDS, spicerun.side_by_side(jobs)))


def settle_bank(bank_rows, curves, preset):
    """Frequency of every code at Vp(T), each run moved to Vp along the nearest measured curve.

    A run whose gates still sit e above their settled level runs as the settled oscillator does
    at vctl - e, so it is moved by K e, with K from a curve at this end.
    """
    table = []
    for end in ENDS:
        vp = float(_line(preset["temperatures"], preset["voltage"], end))
        measured = {curve["code"]: curve for curve in curves if curve["temperature"] == end}
        if not measured:
            raise RuntimeError(f"no tuning curve at {end:g} C to settle the bank runs")
        row = []
        for (code, vctl), (_, offset, frequency, *_) in bank_rows[end]:
            nearest = measured[min(measured, key=lambda other: abs(other - code))]
            if code in measured:
                row.append(float(PchipInterpolator(nearest["vctl"], nearest["frequency_hz"])(vp)))
                continue
            slope = vco_bench.gain_at(nearest["vctl"], nearest["frequency_hz"], vp)
            row.append(frequency + slope * offset)
        table.append(row)
    return {"temperatures": list(ENDS), "frequency_hz": table}


def curve_run(folder, codes, bank_rows, preset):
    """Tuning curves of the codes near lock at both ends, with the bank run at Vp.

    The points sit at fixed offsets from Vp(T), since lock points keep their place relative to it.
    """
    jobs = []
    for end in ENDS:
        vp = float(_line(preset["temperatures"], preset["voltage"], end))
        points = [(code, round(vp + offset, 6)) for code in codes for offset in CURVE_OFFSETS]
        print(f"model: {len(points)} oscillator runs for codes {codes} at {end:g} C", flush=True)
        jobs.append((oscillator_rows, (folder, points, end, _name("curve", end))))
    curves = []
    for end, found in zip(ENDS, spicerun.side_by_side(jobs)):
        for code in codes:
            rows = found + [entry for entry in bank_rows[end] if entry[0][0] == code]
            vctl, frequency = _settled(rows, code)
            curves.append({"code": code, "temperature": end, "vctl": vctl.tolist(),
                           "frequency_hz": frequency.tolist()})
    return curves


def supply_run(folder, preset, code, curves):
    """Frequency change with the supply at Vp, at both ends, each run moved to its settled gates."""
    jobs = [(oscillator_rows, (folder, [(code, float(_line(preset["temperatures"], preset["voltage"], end)))],
                               end, _name("supply", end, supply), supply))
            for end in ENDS for supply in SUPPLIES]
    found = iter(spicerun.side_by_side(jobs))
    slopes = []
    for end in ENDS:
        vp = float(_line(preset["temperatures"], preset["voltage"], end))
        curve = [curve for curve in curves if curve["code"] == code and curve["temperature"] == end][0]
        gain = vco_bench.gain_at(curve["vctl"], curve["frequency_hz"], vp)
        frequencies = []
        for supply in SUPPLIES:
            rows = next(found)
            _, offset, frequency, *_ = rows[0][1]
            frequencies.append(frequency + gain * offset)
        slopes.append((frequencies[1] - frequencies[0]) / (SUPPLIES[1] - SUPPLIES[0]))
        print(f"model: code {code} moves {slopes[-1] / 1e6:.2f} MHz/V with the supply at {end:g} C", flush=True)
    return {"temperatures": list(ENDS), "hz_per_v": slopes, "code": code}


def near_codes(bank_rows):
    """Every final code of a search with a count error of one, at either end and every target.

    The raw runs are not yet moved to Vp, so the count error is widened by SETTLING_MARGIN.
    """
    codes = set()
    for end in ENDS:
        frequencies = [row[2] for _, row in bank_rows[end]]
        for target in TARGETS:
            codes.update(reachable_codes(frequencies, target, COUNT_ERROR + SETTLING_MARGIN))
    return sorted(codes)


# Whole measurement

def _corner():
    """(header, netlist, blocks, corner, vdd, temperature) of the corner that signoff runs the bench at."""
    header, netlist = spicerun.header_and_netlist()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not (math.isfinite(vdd) and math.isfinite(temperature)):
        raise RuntimeError("SIGNOFF_VDD and SIGNOFF_TEMP must name the corner")
    return header, netlist, Blocks(header, netlist), corner, vdd, temperature


def measure(folder, trims=None, parallel=None):
    """Run the block decks at the corner in folder and return its LoopParameters.

    The charge runs, the longest, go side by side with all the others, at most parallel at once
    where it is given.
    """
    trims = charge_trims() if trims is None else sorted(trims)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, blocks, corner, vdd, temperature = _corner()

    # Run the charge decks beside the block runs
    charge, (preset, window, pump, loop_filter, load, curves, bank, supply) = spicerun.side_by_side([
        (charge_run, (header, netlist, folder, vdd, trims, None, parallel, ENDS, CHARGE_VCTL,
                      sorted(set(trim_table.read_trim_table()) & set(trims)))),
        (_block_runs, (blocks, folder, vdd)),
    ])

    # Gather the parameter set
    try:
        run = str(folder.resolve().relative_to(ROOT))
    except ValueError:
        run = str(folder.resolve())
    source = f"model bench run at corner {corner} ({vdd:g} V, {temperature:g} C) in {run}"
    parameters = LoopParameters(source=source, corner=corner, vdd=vdd, temperature=temperature, preset=preset,
                                bank=bank, curves=curves, supply=supply, pump=pump, filter=loop_filter,
                                node=load, window=window, charge=charge)
    parameters.check()
    return parameters


def step_ends(temperature):
    """The temperature ends whose tables the model bench's parameters use at temperature.

    At an end the other end's tables carry no weight, so that end alone is measured; between
    them the model interpolates, so both are.
    """
    for end in ENDS:
        if abs(temperature - end) <= SINGLE_TEMPERATURE_SPAN:
            return (end,)
    return ENDS


def measure_step(folder, band, trim, vctl=CHARGE_VCTL):
    """The parameters of a phase step on band at trim, as the model bench's parameters give them at the corner.

    The loop bench compares its transistor run with the model on this set, so it measures the
    static blocks, one tuning curve and one charge table at vctl at each temperature end that the
    model uses at the run's temperature (step_ends), and no bank table or supply pushing, which a
    phase step does not use.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, blocks, corner, vdd, temperature = _corner()
    if band not in CODES or trim not in TRIMS:
        raise ValueError(f"band {band} and trim {trim} must be codes of 0 to 15 and {TRIMS[0]} to {TRIMS[-1]}")

    # Run the charge decks beside the block runs
    ends = step_ends(temperature)
    charge, (preset, window, pump, loop_filter, load, curves) = spicerun.side_by_side([
        (charge_run, (header, netlist, folder, vdd, [trim], None, None, ends, vctl)),
        (_step_runs, (blocks, folder, vdd, band, ends)),
    ])

    # Gather the parameter set
    source = f"loop bench's step parameters at corner {corner} ({vdd:g} V, {temperature:g} C) in {folder.resolve()}"
    parameters = LoopParameters(source=source, corner=corner, vdd=vdd, temperature=temperature, preset=preset,
                                bank=None, curves=curves, supply=None, pump=pump, filter=loop_filter,
                                node=load, window=window, charge=charge)
    parameters.check()
    return parameters


def _step_runs(blocks, folder, vdd, band, ends):
    """Preset, window, pump, filter and vctl node at the ends, and the tuning curve of band at each."""
    print(f"model: preset, then window, pump, filter, vctl load and code {band}'s curve at "
          f"{', '.join(f'{end:g}' for end in ends)} C", flush=True)
    preset = preset_run(blocks, folder)
    window, pump, loop_filter, load = spicerun.side_by_side([
        (window_run, (blocks, folder, vdd, preset)),
        (pump_run, (blocks, folder, ends)),
        (filter_run, (blocks, folder, len(ends) > 1)),
        (load_run, (blocks, folder, preset, ends)),
    ])

    # Curve at the preset and its offsets, as the model bench runs it
    jobs = []
    for end in ends:
        vp = float(_line(preset["temperatures"], preset["voltage"], end))
        points = [(band, round(vp + offset, 6)) for offset in (0.0,) + CURVE_OFFSETS]
        jobs.append((oscillator_rows, (folder, points, end, _name(f"curve_{band}", end))))
    curves = []
    for end, rows in zip(ends, spicerun.side_by_side(jobs)):
        vctl, frequency = _settled(rows, band)
        curves.append({"code": band, "temperature": end, "vctl": vctl.tolist(), "frequency_hz": frequency.tolist()})
    return preset, window, pump, loop_filter, load, curves


def _block_runs(blocks, folder, vdd):
    """Preset, window, pump, filter, vctl node and oscillator runs."""

    # Static blocks, those after the preset side by side
    print("model: preset, then window, pump, filter, vctl load and gate network", flush=True)
    preset = preset_run(blocks, folder)
    window, pump, loop_filter, load = spicerun.side_by_side([
        (window_run, (blocks, folder, vdd, preset)),
        (pump_run, (blocks, folder)),
        (filter_run, (blocks, folder)),
        (load_run, (blocks, folder, preset)),
    ])

    # Oscillator
    bank_rows = bank_run(folder, preset)
    swing = min(row[3] for rows in bank_rows.values() for _, row in rows)
    print(f"model: the smallest tank amplitude at the end of a bank run is {swing:.3f} V", flush=True)
    codes = near_codes(bank_rows)
    curves = curve_run(folder, codes, bank_rows, preset)
    bank = settle_bank(bank_rows, curves, preset)
    supply = supply_run(folder, preset, codes[len(codes) // 2], curves)
    return preset, window, pump, loop_filter, load, curves, bank, supply


def step_main(argv):
    """python3 -m model.params --step FOLDER OUTPUT BAND TRIM [VCTL]: a phase step's parameters at the
    corner's temperature, the charge table at VCTL (default CHARGE_VCTL)."""
    usage = "usage: python3 -m model.params --step FOLDER OUTPUT BAND TRIM [VCTL]"
    try:
        folder, output, band, trim = argv[0], argv[1], int(argv[2]), int(argv[3])
        vctl = float(argv[4]) if len(argv) > 4 else CHARGE_VCTL
    except (IndexError, ValueError):
        print(usage, file=sys.stderr)
        return 2
    if len(argv) > 5 or band not in CODES or trim not in TRIMS or not 0.3 <= vctl <= 1.5:
        print(f"{usage}\nBAND must be a code of 0 to 15, TRIM one of {TRIMS[0]} to {TRIMS[-1]} and VCTL "
              "within 0.3 to 1.5 V", file=sys.stderr)
        return 2
    try:
        measure_step(folder, band, trim, vctl).save(output)
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model parameters failed: {error}", file=sys.stderr)
        return 1
    spicerun.print_cpu()
    return 0


def main(argv=None):
    """python3 -m model.params FOLDER OUTPUT [RUNS [TRIM ...]]: measure the corner's blocks in FOLDER and save them to OUTPUT.

    RUNS caps the charge runs at once, and the charge is measured at each TRIM given, else at every
    trim that the search and the trim table can set. With --step first, see step_main.
    """
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--step"]:
        return step_main(argv[1:])
    usage = "usage: python3 -m model.params FOLDER OUTPUT [RUNS [TRIM ...]]"
    if len(argv) < 2 or (len(argv) >= 3 and not (argv[2].isdigit() and int(argv[2]) > 0)):
        print(usage, file=sys.stderr)
        return 2
    try:
        trims = [int(text) for text in argv[3:]] or None
    except ValueError:
        trims = []
    if trims is not None and (not trims or len(set(trims)) != len(trims) or any(trim not in TRIMS for trim in trims)):
        print(f"{usage}\nTRIM must be distinct codes of {TRIMS[0]} to {TRIMS[-1]}, not {' '.join(argv[3:])}",
              file=sys.stderr)
        return 2
    try:
        measure(argv[0], trims=trims, parallel=int(argv[2]) if len(argv) >= 3 else None).save(argv[1])
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model parameters failed: {error}", file=sys.stderr)
        return 1
    spicerun.print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
