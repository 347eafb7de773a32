"""Self-checking cases of the start-up logic around the loop"""

import cocotb
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

from tb.checks import Checks
from tb.driver import DIVIDE, Driver, EdgeLog, FixedFeedback, Registers, now
from tb.plant import (CORNERS, TARGETS, corner_loop, model_temperatures, preset_frequencies, searched_codes,
                      stand_in)
from tb.trim_table import read_trim_table

CYCLE_PS = 16000
PRESET_CYCLES = 128
SETTLE_CYCLES = 16
WINDOW_CYCLES = 128
LOCK_LIMIT_US = 20.0
CTRL, BAND, TRIM, STATUS = range(4)
TRIM_TABLE = read_trim_table()
TEMPERATURES = model_temperatures()
WATCHED = ("lock", "band", "preset", "pump_en", "drift_alarm", "icp_trim")


class Bench:
    """Driver, register port and output logs of one case."""

    def __init__(self, dut, loop):
        self.dut = dut
        self.loop = loop
        self.driver = Driver(dut, loop)
        self.registers = Registers(dut)
        self.logs = {}
        self.release = None

    async def start(self, reset_ns=100):
        dut = self.dut
        dut.rst_n.value = 0
        dut.fb_clk.value = 0
        dut.ref_clk.value = 0
        self.driver.start()
        self.logs = {name: EdgeLog(getattr(dut, name)) for name in WATCHED}
        await Timer(reset_ns, unit="ns")
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        self.release = now()

        # Skip the reset synchronisers, which ignore register writes
        for _ in range(4):
            await FallingEdge(dut.clk)

    async def wait_us(self, microseconds):
        await Timer(round(microseconds * 1e6), unit="ps")

    async def status(self):
        value = await self.registers.read(STATUS)
        return {
            "lock": value & 1, "lost_lock": value >> 1 & 1, "alarm": value >> 2 & 1,
            "cal_done": value >> 3 & 1, "cal_fail": value >> 4 & 1,
            "drift_alarm": value >> 5 & 1, "outcome": value >> 6 & 3,
        }

    def since_release_us(self, time):
        return (time - self.release) * 1e-6

    def band_changes_after(self, time):
        return [change for change in self.logs["band"].changes if change[0] > time]


def signed(value):
    return value - 16 if value & 8 else value


def target_name(f_ref):
    return f"{DIVIDE * f_ref / 1e9:.1f}GHz"


async def lock_and_hold(bench, checks, codes, hold_us=4.0):
    """Run to lock, check the lock time, the band, the trim and the hold."""
    dut = bench.dut
    await bench.wait_us(LOCK_LIMIT_US + hold_us)
    rise = bench.logs["lock"].first(1, after=bench.release)
    lock_us = bench.since_release_us(rise) if rise is not None else None
    checks.expect(lock_us is not None and lock_us <= LOCK_LIMIT_US, "lock rises within 20 us",
                  f"lock at {lock_us if lock_us is None else round(lock_us, 3)} us")
    band = dut.band.value.to_unsigned()
    checks.expect(band in codes, "band is one that the search may keep", f"band {band}, allowed {codes}")
    preset_fall = bench.logs["preset"].first(0, after=bench.release)
    pump_rise = bench.logs["pump_en"].first(1, after=bench.release)
    checks.expect(preset_fall is not None and preset_fall == pump_rise, "preset and pump released together",
                  f"preset falls at {preset_fall}, pump_en rises at {pump_rise}")
    status = await bench.status()
    checks.expect(status["cal_done"] == 1 and status["cal_fail"] == 0, "cal_done set, cal_fail clear",
                  f"status {status}")
    trim = signed(dut.icp_trim.value.to_unsigned())
    checks.expect(trim == TRIM_TABLE[status["outcome"]], "trim from the table entry of the gain outcome",
                  f"outcome {status['outcome']}, trim {trim}")
    if rise is not None:
        checks.expect(not bench.logs["lock"].falls() or bench.logs["lock"].falls()[-1] < rise,
                      "lock held to the end", f"falls {bench.logs['lock'].falls()}")
        checks.expect(not bench.band_changes_after(rise), "band unchanged after lock",
                      f"changes {bench.band_changes_after(rise)}")
    vctl = bench.loop.vctl
    checks.expect(0.4 <= vctl <= 1.4, "vctl inside the window at the end", f"vctl {vctl:.3f} V")
    return rise


# Search and lock at each corner and target

@cocotb.test()
@cocotb.parametrize(corner=list(CORNERS), target=list(TARGETS), temperature=list(TEMPERATURES))
async def search_lock(dut, corner, target, temperature):
    f_ref = target / DIVIDE
    checks = Checks(dut, f"search_lock/{corner}/{target_name(f_ref)}/{temperature:g}C")
    codes = searched_codes(preset_frequencies(lambda: corner_loop(corner, f_ref, temperature)), f_ref)
    bench = Bench(dut, corner_loop(corner, f_ref, temperature))
    await bench.start()
    await lock_and_hold(bench, checks, codes)
    checks.finish()


# Targets beyond the bank, where calibration cannot succeed

@cocotb.test()
@cocotb.parametrize(end=["top", "bottom"])
async def beyond_bank(dut, end):
    checks = Checks(dut, f"beyond_bank/{end}")
    corner = "ss" if end == "top" else "ff"
    frequencies = preset_frequencies(lambda: corner_loop(corner, 125e6))
    target = frequencies[0] * 1.08 if end == "top" else frequencies[15] * 0.92
    f_ref = target / DIVIDE
    bench = Bench(dut, corner_loop(corner, f_ref))
    await bench.start()
    await bench.wait_us(LOCK_LIMIT_US + 5.0)
    status = await bench.status()
    band = dut.band.value.to_unsigned()
    checks.expect(band == (0 if end == "top" else 15), "search ends at the bank end", f"band {band}")
    checks.expect(status["cal_fail"] == 1, "cal_fail set", f"status {status}")
    checks.expect(not bench.logs["lock"].rises(), "lock never rises", f"rises {bench.logs['lock'].rises()}")
    checks.finish()


# Fifth window at each bank end with an exact count

@cocotb.test()
@cocotb.parametrize(case=[("top", 130, 0), ("top", 131, 1), ("bottom", 127, 0), ("bottom", 126, 0),
                          ("bottom", 125, 1)])
async def fifth_window(dut, case):
    end, count, fail = case
    checks = Checks(dut, f"fifth_window/{end}/{count}")
    f_ref = 125e6
    bench = Bench(dut, FixedFeedback(f_ref * count / 128, f_ref))
    await bench.start()

    # Wait for the release that follows the fifth window
    await First(RisingEdge(dut.pump_en), Timer(20, unit="us"))
    released = bench.since_release_us(now())
    search_us = (PRESET_CYCLES + 5 * (SETTLE_CYCLES + WINDOW_CYCLES)) * CYCLE_PS * 1e-6
    checks.expect(abs(released - search_us) < 0.1, "release after five windows",
                  f"at {released:.3f} us, expected {search_us:.3f} us")
    await bench.wait_us(0.1)
    status = await bench.status()
    band = dut.band.value.to_unsigned()
    checks.expect(band == (15 if end == "top" else 0), "search ends at the bank end", f"band {band}")
    checks.expect(status["cal_fail"] == fail, f"cal_fail {'set' if fail else 'clear'} after the fifth window",
                  f"status {status}")
    if fail:
        await bench.wait_us(3.0)
        checks.expect(not bench.logs["lock"].rises(), "lock never rises after a failed calibration")
    checks.finish()


# Bank ends that must not fail: code 15 fast by 1.5 counts at ff, code 0 slow by 0.7 counts at ss

@cocotb.test()
@cocotb.parametrize(case=[("ff", 15, 129.5, TEMPERATURES[0]), ("ss", 0, 127.3, TEMPERATURES[-1])])
async def bank_end_right(dut, case):
    corner, end, count, temperature = case
    frequencies = preset_frequencies(lambda: corner_loop(corner, 125e6, temperature))
    f_ref = frequencies[end] * WINDOW_CYCLES / count / DIVIDE
    checks = Checks(dut, f"bank_end_right/{corner}/code{end}/{count:g}")
    bench = Bench(dut, corner_loop(corner, f_ref, temperature))
    await bench.start()
    await lock_and_hold(bench, checks, [end])
    checks.finish()


# One slip at each phase of ref/2

@cocotb.test()
@cocotb.parametrize(kind=["drop", "extra"], phase=[0, 1])
async def single_slip(dut, kind, phase):
    checks = Checks(dut, f"single_slip/{kind}/{phase}")
    f_ref = 125e6
    bench = Bench(dut, stand_in("tt", f_ref))
    await bench.start()
    await bench.wait_us(LOCK_LIMIT_US)
    rise = bench.logs["lock"].first(1)
    checks.expect(rise is not None and dut.lock.value == 1, "locked before the slip")
    band = dut.band.value.to_unsigned()

    # Slip once, then watch lock stay low
    bench.driver.inject(kind, phase)
    await bench.wait_us(0.1)
    injected = bench.driver.injected
    checks.expect(len(injected) == 1 and injected[0][1] == phase, "slip injected at the asked phase",
                  f"{injected}")
    await bench.wait_us(3.0)
    falls = bench.logs["lock"].falls()
    delay_cycles = (falls[-1] - injected[0][2]) / CYCLE_PS if falls and injected else None
    checks.expect(delay_cycles is not None and delay_cycles <= 8, "lock falls within 8 cycles of the slip",
                  f"after {delay_cycles} cycles")
    checks.expect(dut.lock.value == 0 and len(bench.logs["lock"].rises()) == 1, "lock stays low after the fall")
    status = await bench.status()
    checks.expect(status["lost_lock"] == 1 and status["cal_fail"] == 0, "lost_lock set, cal_fail clear",
                  f"status {status}")
    checks.expect(dut.band.value.to_unsigned() == band, "band unchanged after the slip")
    checks.finish()


# A 5 MHz offset that slips once every 6.4 us

@cocotb.test()
async def offset_5mhz(dut):
    checks = Checks(dut, "offset_5mhz")
    f_ref = 125e6
    bench = Bench(dut, FixedFeedback((4.0e9 + 5e6) / DIVIDE, f_ref))
    await bench.start()
    await bench.wait_us(40.0)
    rises = bench.logs["lock"].rises()
    falls = bench.logs["lock"].falls()
    checks.expect(len(rises) <= 1, "lock rises at most once", f"rises {rises}")
    checks.expect(dut.lock.value == 0, "lock low at the end")
    high_us = sum((fall - rise) for rise, fall in zip(rises, falls)) * 1e-6
    checks.expect(high_us < 7.0, "lock high for less than one slip period", f"{high_us:.2f} us")
    status = await bench.status()
    checks.expect(status["lost_lock"] == (1 if rises else 0), "lost_lock set after the fall", f"status {status}")
    checks.finish()


# Feedback that the search can place, then a fixed offset after release

class BandFeedback(FixedFeedback):
    """Bands 80 MHz apart around the target until release, then the target plus an offset."""

    def __init__(self, f_ref, offset):
        super().__init__(f_ref, f_ref)
        self.target = DIVIDE * f_ref
        self.offset = offset

    def cycle(self, band, trim, preset, pump_en):
        if preset:
            self.f_fb = (self.target + (7.5 - band) * 80e6) / DIVIDE
        else:
            self.f_fb = (self.target + self.offset) / DIVIDE
        return super().cycle(band, trim, preset, pump_en)


# A band 20 MHz short with vctl at its lower limit, so that lock rises between slips

@cocotb.test()
async def band_short(dut):
    checks = Checks(dut, "band_short")
    f_ref = 125e6
    feedback = BandFeedback(f_ref, -20e6)
    bench = Bench(dut, feedback)
    await bench.start()
    await RisingEdge(dut.pump_en)
    feedback.lo = True
    await bench.wait_us(15.0)
    rises = bench.logs["lock"].rises()
    falls = bench.logs["lock"].falls()
    checks.expect(len(rises) == 1 and len(falls) == 1, "lock rises once and falls once",
                  f"rises {rises}, falls {falls}")
    checks.expect(dut.lock.value == 0, "lock low at the end")
    status = await bench.status()
    checks.expect(status["lost_lock"] == 1 and status["cal_fail"] == 1, "lost_lock and cal_fail set",
                  f"status {status}")
    checks.expect(dut.band.value.to_unsigned() == 7, "band held at the searched code 7",
                  f"band {dut.band.value}")
    checks.finish()


# Lock that never rises, with and without a window comparator asserted

@cocotb.test()
@cocotb.parametrize(hi=[True, False])
async def no_lock(dut, hi):
    checks = Checks(dut, f"no_lock/{'hi' if hi else 'inside'}")
    f_ref = 125e6
    feedback = BandFeedback(f_ref, 40e6)
    bench = Bench(dut, feedback)
    await bench.start()
    fail_log = EdgeLog(dut.sequencer.cal_fail)
    await RisingEdge(dut.pump_en)
    released = now()
    feedback.hi = hi
    await bench.wait_us(8.0)
    checks.expect(dut.band.value.to_unsigned() == 7, "search keeps code 7", f"band {dut.band.value}")
    checks.expect(not bench.logs["lock"].rises(), "lock never rises")
    status = await bench.status()
    checks.expect(status["cal_fail"] == int(hi), f"cal_fail {'set' if hi else 'clear'}", f"status {status}")
    if hi:
        rise = fail_log.first(1)
        cycles = (rise - released) / CYCLE_PS if rise is not None else None
        checks.expect(cycles is not None and 375 <= cycles <= 378, "cal_fail 375 cycles (6 us) after release",
                      f"after {cycles} cycles")
    checks.finish()


# Drift alarm as the loop follows the reference towards each window edge

@cocotb.test()
@cocotb.parametrize(edge=["lo", "hi"])
async def drift_edge(dut, edge):
    checks = Checks(dut, f"drift_edge/{edge}")
    f_ref = 125e6
    loop = stand_in("tt", f_ref)
    bench = Bench(dut, loop)
    await bench.start()
    await bench.wait_us(LOCK_LIMIT_US)
    checks.expect(dut.lock.value == 1 and dut.drift_alarm.value == 0, "locked without an alarm")
    band = dut.band.value.to_unsigned()

    # Ramp the reference until the model's comparator asserts, then hold
    sign = 1 if edge == "lo" else -1
    steps = 0
    while not getattr(loop, edge) and steps < 400:
        loop.f_ref += sign * 20e3
        steps += 1
        await bench.wait_us(0.02)
    asserted = now()
    checks.expect(getattr(loop, edge), f"model asserts {edge} on the ramp", f"vctl {loop.vctl:.3f} V")
    await bench.wait_us(0.5)
    rise = bench.logs["drift_alarm"].first(1, after=asserted - 2 * CYCLE_PS)
    cycles = (rise - asserted) / CYCLE_PS if rise is not None else None
    checks.expect(cycles is not None and 8 <= cycles <= 13, "drift_alarm rises 8 to 13 cycles after the comparator",
                  f"after {cycles} cycles")

    # Ramp back and see the live alarm fall and the sticky bit stay
    while getattr(loop, edge) and steps > 0:
        loop.f_ref -= sign * 20e3
        steps -= 1
        await bench.wait_us(0.02)
    await bench.wait_us(1.0)
    checks.expect(dut.drift_alarm.value == 0, "drift_alarm falls once vctl is back inside")
    status = await bench.status()
    checks.expect(status["alarm"] == 1 and status["drift_alarm"] == 0, "sticky alarm stays set", f"status {status}")
    await bench.registers.write(CTRL, 0x08)
    status = await bench.status()
    checks.expect(status["alarm"] == 0, "alarm clear resets the sticky bit", f"status {status}")
    checks.expect(dut.lock.value == 1 and len(bench.logs["lock"].rises()) == 1, "lock held through the ramp")
    checks.expect(dut.band.value.to_unsigned() == band, "band unchanged")
    checks.finish()


# Filter of the drift monitor on short and long comparator pulses

@cocotb.test()
@cocotb.parametrize(edge=["hi", "lo"])
async def drift_filter(dut, edge):
    checks = Checks(dut, f"drift_filter/{edge}")
    f_ref = 125e6
    feedback = FixedFeedback(f_ref, f_ref)
    bench = Bench(dut, feedback)
    await bench.start()
    await bench.wait_us(LOCK_LIMIT_US)
    checks.expect(dut.lock.value == 1, "locked on an exact feedback")

    # A pulse of 6 cycles is filtered out
    setattr(feedback, edge, True)
    await Timer(6 * CYCLE_PS, unit="ps")
    setattr(feedback, edge, False)
    await bench.wait_us(0.5)
    checks.expect(not bench.logs["drift_alarm"].rises(), "6-cycle pulse raises no alarm")

    # A held level raises the alarm, and its end lowers the live one
    setattr(feedback, edge, True)
    asserted = now()
    await bench.wait_us(1.0)
    rise = bench.logs["drift_alarm"].first(1)
    cycles = (rise - asserted) / CYCLE_PS if rise is not None else None
    checks.expect(cycles is not None and 8 <= cycles <= 13, "held level raises drift_alarm after 8 to 13 cycles",
                  f"after {cycles} cycles")
    setattr(feedback, edge, False)
    cleared = now()
    await bench.wait_us(0.5)
    fall = bench.logs["drift_alarm"].first(0, after=cleared)
    cycles = (fall - cleared) / CYCLE_PS if fall is not None else None
    checks.expect(cycles is not None and 8 <= cycles <= 13, "drift_alarm falls 8 to 13 cycles after the level",
                  f"after {cycles} cycles")
    status = await bench.status()
    checks.expect(status["alarm"] == 1, "sticky alarm set", f"status {status}")
    checks.expect(dut.lock.value == 1, "lock unaffected by the drift monitor")
    checks.finish()


# Each gain-comparator outcome selects its own table entry, and the impossible 10 reads as between

@cocotb.test()
@cocotb.parametrize(bits=[0b00, 0b01, 0b11, 0b10])
async def gain_outcome(dut, bits):
    checks = Checks(dut, f"gain_outcome/{bits:02b}")
    outcome = {0b00: 0, 0b01: 1, 0b11: 2, 0b10: 1}[bits]
    entries = (-3, 2, 5)
    f_ref = 125e6
    feedback = FixedFeedback(f_ref, f_ref)
    feedback.gain = bits
    bench = Bench(dut, feedback)
    await bench.start()
    for index, entry in enumerate(entries):
        await bench.registers.write(TRIM, index << 6 | entry & 0xF)
    readback = await bench.registers.read(TRIM)
    checks.expect(readback == (2 << 6 | entries[2] & 0xF), "TRIM reads back the last entry", f"{readback:#04x}")
    await bench.wait_us(LOCK_LIMIT_US)
    trim = signed(dut.icp_trim.value.to_unsigned())
    checks.expect(trim == entries[outcome], "icp_trim is the entry of the outcome", f"trim {trim}")
    status = await bench.status()
    checks.expect(status["outcome"] == outcome, "STATUS holds the outcome", f"status {status}")
    value = await bench.registers.read(BAND)
    checks.expect(signed(value >> 4) == entries[outcome], "BAND reads the trim in use", f"{value:#04x}")
    checks.expect(dut.lock.value == 1, "lock rises")
    checks.finish()


# Band override, trim override and restart through the registers

@cocotb.test()
async def band_override(dut):
    checks = Checks(dut, "band_override")
    f_ref = 125e6
    codes = searched_codes(preset_frequencies(lambda: stand_in("tt", f_ref)), f_ref)
    code = max(codes) + 1
    bench = Bench(dut, stand_in("tt", f_ref))
    await bench.start()
    await bench.registers.write(BAND, code)
    await bench.registers.write(CTRL, 0x01)
    value = await bench.registers.read(CTRL)
    checks.expect(value == 0x01, "CTRL reads back the override enable", f"{value:#04x}")
    await bench.registers.write(CTRL, 0x05)
    restarted = now()
    await bench.wait_us(LOCK_LIMIT_US)
    bands = {level for time, level in bench.logs["band"].changes if time > restarted}
    checks.expect(dut.band.value.to_unsigned() == code and bands <= {code}, "band held at the override",
                  f"bands {sorted(bands)}")
    presets = bench.logs["preset"].falls()
    preset_us = (presets[-1] - restarted) * 1e-6 if presets else None
    checks.expect(preset_us is not None and preset_us < 2.5, "search skipped", f"preset released after {preset_us} us")
    checks.expect(dut.lock.value == 1, "lock rises on the override code")
    value = await bench.registers.read(BAND)
    checks.expect(value & 0xF == code, "BAND reads the band in use", f"{value:#04x}")
    checks.finish()


@cocotb.test()
async def trim_override(dut):
    checks = Checks(dut, "trim_override")
    f_ref = 125e6
    bench = Bench(dut, stand_in("tt", f_ref))
    await bench.start()
    await bench.wait_us(LOCK_LIMIT_US)
    checks.expect(dut.lock.value == 1, "locked before the override")
    table_trim = signed(dut.icp_trim.value.to_unsigned())
    await bench.registers.write(BAND, (-5 & 0xF) << 4)
    await bench.registers.write(CTRL, 0x02)
    await FallingEdge(dut.clk)
    checks.expect(signed(dut.icp_trim.value.to_unsigned()) == -5, "icp_trim follows the override",
                  f"{dut.icp_trim.value}")
    value = await bench.registers.read(BAND)
    checks.expect(value >> 4 == (-5 & 0xF), "BAND reads the trim in use", f"{value:#04x}")
    await bench.wait_us(2.0)
    await bench.registers.write(CTRL, 0x00)
    await bench.wait_us(0.1)
    checks.expect(signed(dut.icp_trim.value.to_unsigned()) == table_trim, "icp_trim returns to the table")
    checks.expect(dut.lock.value == 1 and len(bench.logs["lock"].rises()) == 1, "lock held through the override")
    checks.finish()


@cocotb.test()
async def restart(dut):
    checks = Checks(dut, "restart")
    f_ref = 125e6
    codes = searched_codes(preset_frequencies(lambda: stand_in("tt", f_ref)), f_ref)
    bench = Bench(dut, stand_in("tt", f_ref))
    await bench.start()
    await bench.wait_us(LOCK_LIMIT_US)
    checks.expect(dut.lock.value == 1, "locked before the restart")
    bench.driver.inject("drop", 0)
    await bench.wait_us(1.0)
    status = await bench.status()
    checks.expect(status["lost_lock"] == 1, "lost_lock set by a slip", f"status {status}")

    # Restart, with every other CTRL bit written as well
    await bench.registers.write(CTRL, 0x0C)
    restarted = now()
    await bench.wait_us(0.1)
    checks.expect(dut.preset.value == 1 and dut.pump_en.value == 0 and dut.lock.value == 0,
                  "restart presets vctl and stops the pump")
    status = await bench.status()
    checks.expect(status["lost_lock"] == 0 and status["cal_done"] == 0 and status["cal_fail"] == 0,
                  "restart clears the status", f"status {status}")
    value = await bench.registers.read(CTRL)
    checks.expect(value == 0x00, "restart and alarm clear read as zero", f"{value:#04x}")
    await bench.wait_us(LOCK_LIMIT_US)
    rise = bench.logs["lock"].first(1, after=restarted)
    checks.expect(rise is not None and (rise - restarted) * 1e-6 <= LOCK_LIMIT_US, "lock rises again",
                  f"at {rise}")
    checks.expect(dut.band.value.to_unsigned() in codes, "search keeps an allowed band again",
                  f"band {dut.band.value}")
    checks.finish()
