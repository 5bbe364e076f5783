"""cocotb side of the co-simulation: the model's Plant closes the loop around the RTL."""

import heapq
import json
import math
import os
import traceback
from collections import deque

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, Timer

from sisal.model import LoopParams, ModelError, Plant, lock_point

PS = 1e-12
DIV_PULSE = 250e-12
RESET_CYCLES = 4

CTRL, NDIV, BAND, TRIM, STATUS, COUNT = range(6)
ENABLE, AUTO_RELOCK, MANUAL = 1, 2, 4
LOL_BIT = 2
NDIV_ERROR = 1 << 15

SEARCH_CYCLES = 64
TRIM_CYCLES = 512
TRIM_OFFSET = 20
CHOOSE_UPPER = 4

# Every gain from the sample to the ring. The proportional hold's carry-over acts through kp.
LOOP_GAINS = ("gi", "kp", "gi_memory", "cm_gain")

CONTROLS = ("en", "preset", "psel", "band", "trim", "ndiv")
WATCHED = ("lock", "lol", "cal_fail")
TRACE_COLUMNS = ("time_s", "ring_hz", "vctrl_v", "en", "preset", "band", "trim", "ndiv", "state", "lock", "lol",
                 "cal_fail")


class CosimError(RuntimeError):
    """The co-simulation could not go on."""


def ps(t):
    return int(round(t / PS))


def level(handle):
    value = handle.value
    if not value.is_resolvable:
        raise CosimError(f"{handle._name} is {value} at {get_sim_time('ps')} ps")
    return int(value)


class Loop:
    """The RTL and the Plant stepped together from one REFCLK edge to the next."""

    def __init__(self, dut, params, ref_phase=0.0, divclk_phase=0.0):
        self.dut = dut
        self.params = params
        self.plant = Plant(params, ref_phase=ref_phase)
        self.period = params.period
        self.t = 0.0
        self.queue = []
        self.order = 0
        self.controls = None
        self.bus = deque()
        self.active = None
        self.changes = {name: [] for name in WATCHED}
        self.bands = []
        self.state = {name: 0 for name in WATCHED}
        self.read_only = False
        self.enable_delay = divclk_phase * params.period
        self.trace = []
        self.traced = (0.0, 0.0)

    # Events and clocks

    def push(self, t, name, value):
        self.order += 1
        heapq.heappush(self.queue, (ps(t), self.order, name, value))

    async def step(self):
        t = self.t
        refs = [edge for edge in self.plant.refclk_edges(t, t + 1.5 * self.period) if ps(edge) > ps(t)]
        t_next = refs[0] if refs else t + self.period
        for edge in self.plant.advance(t_next):
            self.push(edge, "divclk", 1)
            self.push(edge + DIV_PULSE, "divclk", 0)
        if refs:
            self.push(t_next, "refclk", 1)
            self.push(t_next + self.period / 2, "refclk", 0)

        end = ps(t_next)
        while self.queue and self.queue[0][0] <= end:
            when, _, name, value = heapq.heappop(self.queue)
            now = int(get_sim_time("ps"))
            if when > now:
                await Timer(when - now, "ps")
                self.read_only = False
            elif self.read_only:
                # an edge rounded onto the last REFCLK edge's picosecond goes one picosecond late
                await Timer(1, "ps")
                self.read_only = False
            if name == "refclk" and value == 0:
                self.drive_bus()
            getattr(self.dut, name).value = value
        self.t = t_next
        if refs:
            if int(get_sim_time("ps")) < end:
                await Timer(end - int(get_sim_time("ps")), "ps")
                self.read_only = False
            await ReadOnly()
            self.read_only = True
            self.after_rise()

    def drive_bus(self):
        if self.active is not None and self.active["done"]:
            self.dut.write.value = 0
            self.active = None
        if self.active is None and self.bus:
            self.active = self.bus.popleft()
            self.dut.address.value = self.active["address"]
            self.dut.write_data.value = self.active["data"] & 0xFFFF
            self.dut.write.value = self.active["write"]
            self.active["driven"] = True

    def after_rise(self):
        controls = tuple(level(getattr(self.dut, name)) for name in CONTROLS)
        if controls != self.controls:
            enable, preset, psel, band, trim, ndiv = controls
            if enable and (self.controls is None or not self.controls[0]) and self.enable_delay:
                # the ring starts late by a share of a period, which moves the divided clock's phase
                self.plant.advance(self.t + self.enable_delay)
            self.plant.set_controls(enable=bool(enable), preset=bool(preset), psel=psel, band=band,
                                    trim=trim, ndiv=ndiv)
            if self.controls is None or band != self.controls[3]:
                self.bands.append((self.t, band))
            self.controls = controls
        for name in WATCHED:
            self.state[name] = level(getattr(self.dut, name))
        if self.active is not None and self.active.get("driven") and not self.active["done"]:
            self.active["done"] = True
            self.active["time"] = self.t
            self.active["read"] = level(self.dut.read_data)
        self.record()

    def record(self):
        """One row of the trace at each REFCLK edge, with the ring's mean frequency over the cycle before."""
        plant = self.plant
        since, phase = self.traced
        elapsed = plant.t - since
        frequency = (plant.phase - phase) / elapsed if elapsed > 0 else 0.0
        self.traced = (plant.t, plant.phase)
        enable, preset, _, band, trim, ndiv = self.controls
        self.trace.append((self.t, frequency, plant.vctrl, enable, preset, band, trim, ndiv, level(self.dut.state),
                           self.state["lock"], self.state["lol"], self.state["cal_fail"]))

    def save_trace(self, path):
        with open(path, "w") as file:
            file.write(",".join(TRACE_COLUMNS) + "\n")
            for t, frequency, vctrl, *codes in self.trace:
                file.write(f"{t:.9e},{frequency:.7e},{vctrl:.6f}," + ",".join(str(code) for code in codes) + "\n")

    async def watch(self, name):
        handle = getattr(self.dut, name)
        while True:
            await handle.value_change
            value = handle.value
            self.changes[name].append((get_sim_time("ps") * PS, int(value) if value.is_resolvable else -1))

    # Running

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.refclk.value = 0
        dut.divclk.value = 0
        dut.write.value = 0
        dut.address.value = 0
        dut.write_data.value = 0
        for name in WATCHED:
            cocotb.start_soon(self.watch(name))
        await Timer(1, "ps")
        for _ in range(RESET_CYCLES):
            await self.step()
        await Timer(ps(self.period / 2) - 2, "ps")
        self.read_only = False
        dut.rst_n.value = 1
        for _ in range(2):
            await self.step()

    async def run(self, duration, until=None):
        """Steps for a duration, or until the condition holds; returns whether it held."""
        stop = self.t + duration
        while self.t < stop:
            await self.step()
            if until is not None and until():
                return True
        return False

    async def access(self, address, data, write):
        operation = {"address": address, "data": data, "write": int(write), "done": False}
        self.bus.append(operation)
        while not operation["done"]:
            await self.step()
        return operation

    async def write(self, address, data):
        """Writes a register; returns the time of the REFCLK edge that took it."""
        return (await self.access(address, data, True))["time"]

    async def read(self, address):
        return (await self.access(address, 0, False))["read"]

    # Observations

    def first_change(self, name, value, after):
        for time, level_now in self.changes[name]:
            if time >= after and level_now == value:
                return time
        return None

    def ever(self, name, value, after=0.0):
        return self.first_change(name, value, after) is not None


# Model expectations

def preset_frequency(params, band, preset):
    return params.ring_frequency(band, params.presets[preset])


def ideal_difference(params, band, ndiv):
    """D that exact counts would give: 512 reference cycles at the high preset less the low one."""
    scale = TRIM_CYCLES / (ndiv * params.f_ref)
    return scale * (preset_frequency(params, band, "high") - preset_frequency(params, band, "low"))


def expected_trim(difference, numerator):
    """round(numerator / D) - 20, with halves rounded up as the divider does."""
    quotient = math.floor((2 * numerator + difference) / (2 * difference))
    return quotient - TRIM_OFFSET


def search_count(params, band, ndiv):
    """Divided edges that an exact count over the search window would give at the middle preset."""
    return SEARCH_CYCLES * preset_frequency(params, band, "mid") / (ndiv * params.f_ref)


def kept_band(lower_band, counts):
    """The band that the search keeps from the counts of a band and the one above: the nearer to 64,
    the lower on a tie."""
    lower, upper = counts
    return lower_band if abs(lower - SEARCH_CYCLES) <= abs(upper - SEARCH_CYCLES) else lower_band + 1


def nearest_bands(params, ndiv):
    """The two bands whose middle-preset counts bracket 64; the search may keep either."""
    target = ndiv * params.f_ref
    below = [band for band in sorted(params.bands) if preset_frequency(params, band, "mid") <= target]
    lower = below[-1] if below else min(params.bands)
    return {lower, min(lower + 1, max(params.bands))}


def cut_loop(params, gain):
    """A copy of the parameters with every path from the sample to the ring scaled by a gain."""
    if gain <= 0:
        raise ValueError(f"gain {gain} must be positive")
    data = params.to_dict()
    for name in LOOP_GAINS:
        value = data[name]
        data[name] = [v * gain for v in value] if isinstance(value, list) else value * gain
    data["generated_by"] = f"{params.generated_by}, loop gains times {gain}"
    return LoopParams(**data)


def lock_bands(params, ndiv, trim):
    """Bands in which the model has an equilibrium at N·f_ref inside the clamp."""
    held = []
    for band in sorted(params.bands):
        try:
            lock_point(params, ndiv, band, trim)
        except ModelError:
            continue
        held.append(band)
    return held


def scaled(params, factor, bands=None):
    """A copy of the parameters with the ring tables of some bands scaled in frequency."""
    data = params.to_dict()
    for key, (grid, freq) in data["bands"].items():
        if bands is None or int(key) in bands:
            data["bands"][key] = [grid, [f * factor for f in freq]]
    data["generated_by"] = f"{params.generated_by}, bands scaled by {factor:.6f}"
    return LoopParams(**data)


# Checks

class Checks:
    def __init__(self):
        self.items = []
        self.figures = {}
        self.notes = []

    def __call__(self, name, passed, text=""):
        self.items.append({"check": name, "passed": bool(passed), "text": text})
        return passed

    @property
    def passed(self):
        return bool(self.items) and all(item["passed"] for item in self.items)


def us(t):
    return None if t is None else round(t * 1e6, 4)


async def cold_start(loop, check, ndiv, auto_relock=True, limit=12e-6, extra=1e-6):
    """Reset, N, enable; returns the time of the enable and of LOCK (or None)."""
    await loop.start()
    await loop.write(NDIV, ndiv)
    enabled = await loop.write(CTRL, ENABLE | (AUTO_RELOCK if auto_relock else 0))
    await loop.run(limit, until=lambda: loop.state["lock"] or loop.state["cal_fail"])
    locked = loop.first_change("lock", 1, enabled)
    if locked is not None:
        await loop.run(extra)
    return enabled, locked


async def report_codes(loop, check):
    band = await loop.read(BAND)
    trim = await loop.read(TRIM)
    count = await loop.read(COUNT)
    if count >= 1 << 15:
        count -= 1 << 16
    check.figures.update(band=band, trim=trim, count_difference=count)
    return band, trim, count


def check_in_lock(loop, check, ndiv, since):
    params = loop.params
    target = ndiv * params.f_ref
    check("lock_high", loop.state["lock"] == 1, f"LOCK {loop.state['lock']}")
    check("no_lol", not loop.ever("lol", 1, since), f"LOL changes {loop.changes['lol']}")
    check("no_cal_fail", loop.state["cal_fail"] == 0, f"CAL_FAIL {loop.state['cal_fail']}")
    error = loop.plant.last_phase_error
    ratio = loop.plant.frequency / target - 1
    check("model_at_target", abs(ratio) < 0.01 and error is not None and abs(error) < 0.1 * params.period,
          f"ring {loop.plant.frequency / 1e9:.4f} GHz for {target / 1e9:.3f} GHz, phase error {error}")
    check.figures.update(ring_ghz=round(loop.plant.frequency / 1e9, 5),
                         phase_error_ps=None if error is None else round(error / PS, 2))


def check_codes(loop, check, ndiv, band, trim, count):
    params = loop.params
    check("band_nearest", band in nearest_bands(params, ndiv),
          f"band {band}, bands bracketing the target {sorted(nearest_bands(params, ndiv))}")
    ideal = ideal_difference(params, band, ndiv)
    check("count_difference", abs(count - ideal) <= 1.0, f"D {count} against {ideal:.3f} from the model")
    if count >= 16:
        numerator = int(os.environ["SISAL_TRIM_NUMERATOR"])
        want = expected_trim(count, numerator)
        check("trim_mapping", trim == want, f"TRIM {trim}, round({numerator} / {count}) - 20 = {want}")
    check.figures["ideal_difference"] = round(ideal, 4)


# Cases

async def case_cold_start(loop, check, ndiv):
    enabled, locked = await cold_start(loop, check, ndiv)
    lock_time = None if locked is None else locked - enabled
    check.figures["lock_time_us"] = us(lock_time)
    check("locked", lock_time is not None, f"CAL_FAIL {loop.state['cal_fail']}")
    check("lock_within_10us", lock_time is not None and lock_time <= 10e-6, f"lock time {us(lock_time)} us")
    band, trim, count = await report_codes(loop, check)
    check_in_lock(loop, check, ndiv, enabled)
    check_codes(loop, check, ndiv, band, trim, count)


class SearchProbe:
    """The two counts that the band choice compares, read from the sequencer as it leaves CHOOSE_UPPER."""

    def __init__(self, loop):
        self.loop = loop
        self.state = None
        self.upper_band = None
        self.counts = None

    def __call__(self):
        dut = self.loop.dut
        state = level(dut.state)
        if state == CHOOSE_UPPER and self.state != CHOOSE_UPPER:
            self.upper_band = self.loop.controls[3]
        elif self.state == CHOOSE_UPPER and state != CHOOSE_UPPER:
            self.counts = (level(dut.control.count_lower), level(dut.control.edges))
        self.state = state
        return False


def check_band_choice(loop, check, ndiv, probe, band):
    """The counts of both bands within one of the model's, and the band kept by the tie rule."""
    if not check("band_choice_seen", probe.counts is not None, "the search never compared two bands"):
        return
    lower_band = probe.upper_band - 1
    exact = [search_count(loop.params, b, ndiv) for b in (lower_band, lower_band + 1)]
    check("search_counts", all(abs(c - e) <= 1.0 for c, e in zip(probe.counts, exact)),
          f"counts {probe.counts} against {exact[0]:.3f} and {exact[1]:.3f} from the model")
    want = kept_band(lower_band, probe.counts)
    check("band_choice_rule", band == want, f"band {band} kept from counts {probe.counts}, the rule keeps {want}")
    check.figures["search_counts"] = list(probe.counts)
    distances = [abs(c - SEARCH_CYCLES) for c in probe.counts]
    kept = "a tie, so the lower band" if distances[0] == distances[1] else "the nearer band"
    check.notes.append(f"band {lower_band} counted {probe.counts[0]} (exact {exact[0]:.2f}) and band "
                       f"{lower_band + 1} counted {probe.counts[1]} (exact {exact[1]:.2f}), {distances[0]} "
                       f"and {distances[1]} from {SEARCH_CYCLES}, {kept} {band} kept")


async def case_calibrate(loop, check, ndiv):
    await loop.start()
    await loop.write(NDIV, ndiv)
    enabled = await loop.write(CTRL, ENABLE)
    probe = SearchProbe(loop)
    # the trim is written when the loop first closes
    closed = await loop.run(8e-6, until=lambda: probe() or loop.controls is not None and loop.controls[1] == 0
                            or loop.state["cal_fail"])
    check("calibrated", closed and not loop.state["cal_fail"], f"CAL_FAIL {loop.state['cal_fail']}")
    check.figures["calibration_us"] = us(loop.t - enabled)
    band, trim, count = await report_codes(loop, check)
    check_codes(loop, check, ndiv, band, trim, count)
    check_band_choice(loop, check, ndiv, probe, band)


async def case_overlap(loop, check, ndiv, share, lower_band=None):
    """Target placed between the middle-preset frequencies of two bands."""
    params = loop.params
    if lower_band is None:
        lower_band = min(nearest_bands(params, ndiv))
    low = preset_frequency(params, lower_band, "mid")
    high = preset_frequency(params, lower_band + 1, "mid")
    point = low * (high / low) ** share
    loop.params = scaled(params, ndiv * params.f_ref / point)
    loop.plant = Plant(loop.params, ref_phase=loop.plant.ref_phase)
    enabled, locked = await cold_start(loop, check, ndiv)
    lock_time = None if locked is None else locked - enabled
    check.figures["lock_time_us"] = us(lock_time)
    check("lock_within_10us", lock_time is not None and lock_time <= 10e-6, f"lock time {us(lock_time)} us")
    band, trim, count = await report_codes(loop, check)
    check("band_of_overlap", band in (lower_band, lower_band + 1), f"band {band}")
    check_in_lock(loop, check, ndiv, enabled)


async def case_slip(loop, check, ndiv):
    enabled, locked = await cold_start(loop, check, ndiv, auto_relock=False, extra=0.5e-6)
    if not check("locked_before_slip", locked is not None and loop.state["lock"], "no lock"):
        return
    slipped = loop.t
    loop.plant.slip(1)
    await loop.run(0.2e-6)
    lol = loop.first_change("lol", 1, slipped)
    check.figures["lol_after_ns"] = None if lol is None else round((lol - slipped) * 1e9, 1)
    check("lol_set", lol is not None and loop.state["lol"] == 1, f"LOL {loop.state['lol']}")
    check("lock_dropped", loop.state["lock"] == 0, f"LOCK {loop.state['lock']}")
    status = await loop.read(STATUS)
    check("status_lol", status & LOL_BIT, f"STATUS {status:#06x}")
    await loop.write(STATUS, LOL_BIT)
    status = await loop.read(STATUS)
    check("lol_cleared", not status & LOL_BIT and loop.state["lol"] == 0, f"STATUS {status:#06x}")


async def case_hold(loop, check, ndiv, hold):
    """A clean lock held for a while sets no LOL."""
    enabled, locked = await cold_start(loop, check, ndiv, extra=0.0)
    if not check("locked", locked is not None and loop.state["lock"], "no lock"):
        return
    await loop.run(hold)
    check.figures["held_us"] = us(loop.t - locked)
    check("lock_kept", not loop.ever("lock", 0, locked), f"LOCK changes {loop.changes['lock']}")
    check_in_lock(loop, check, ndiv, enabled)


async def case_registers(loop, check):
    """Reset values, read-back, manual codes, and enable cleared."""
    await loop.start()
    expected = {CTRL: 0, NDIV: 24, BAND: 16, TRIM: 32, STATUS: 0, COUNT: 0, 6: 0, 7: 0}
    for address, value in expected.items():
        read = await loop.read(address)
        check(f"reset_value_{address}", read == value, f"address {address} reads {read:#06x}, not {value:#06x}")
    await loop.write(BAND, 7)
    await loop.write(TRIM, 45)
    check("no_change_before_start", loop.controls[3:5] == (16, 32), f"BAND, TRIM {loop.controls[3:5]}")
    await loop.write(CTRL, ENABLE | MANUAL | AUTO_RELOCK)
    control = await loop.read(CTRL)
    check("ctrl_read_back", control == ENABLE | MANUAL | AUTO_RELOCK, f"CTRL {control:#06x}")
    await loop.run(0.4e-6)
    check("manual_codes", loop.controls[0] == 1 and loop.controls[3:5] == (7, 45),
          f"EN {loop.controls[0]}, BAND, TRIM {loop.controls[3:5]}")
    band, trim = await loop.read(BAND), await loop.read(TRIM)
    check("codes_read_back", (band, trim) == (7, 45), f"BAND {band}, TRIM {trim}")
    status = await loop.read(STATUS)
    check("busy_in_acquisition", status & 8 and status >> 4 == 8, f"STATUS {status:#06x}")
    await loop.write(CTRL, 0)
    await loop.run(0.02e-6)
    status = await loop.read(STATUS)
    check("disabled", loop.controls[0] == 0 and loop.controls[1] == 1 and status == 0,
          f"EN {loop.controls[0]}, PRESET {loop.controls[1]}, STATUS {status:#06x}")


async def case_multiple(loop, check, ndiv, multiple):
    """Manual band with the ring at a multiple or submultiple of N·f_ref: the sampler may hold it,
    the logic must not call it LOCK."""
    params = loop.params
    target = multiple * ndiv * params.f_ref
    band = min(params.bands, key=lambda b: abs(preset_frequency(params, b, "mid") - target))
    await loop.start()
    await loop.write(NDIV, ndiv)
    await loop.write(BAND, band)
    await loop.write(TRIM, 32)
    enabled = await loop.write(CTRL, ENABLE | MANUAL)
    await loop.run(5e-6, until=lambda: loop.state["cal_fail"])
    ratio = loop.plant.frequency / target
    check.figures.update(band=band, ring_ghz=round(loop.plant.frequency / 1e9, 5),
                         ratio_to_multiple=round(ratio, 5))
    check("ring_near_multiple", abs(ratio - 1) < 0.06, f"ring at {ratio:.4f} of {target / 1e9:.3f} GHz")
    check("never_locked", not loop.ever("lock", 1, enabled), f"LOCK changes {loop.changes['lock']}")
    check("cal_fail", loop.state["cal_fail"] == 1, f"CAL_FAIL {loop.state['cal_fail']}")


async def case_ref_stop(loop, check, ndiv):
    enabled, locked = await cold_start(loop, check, ndiv, extra=0.5e-6)
    if not check("locked_before_stop", locked is not None and loop.state["lock"], "no lock"):
        return
    stopped = loop.t
    loop.plant.ref_on = False
    await loop.run(1e-6)
    lol = loop.first_change("lol", 1, stopped)
    dropped = loop.first_change("lock", 0, stopped)
    check.figures["lol_after_ns"] = None if lol is None else round((lol - stopped) * 1e9, 1)
    check("lol_within_100ns", lol is not None and lol - stopped <= 100e-9, f"LOL at {check.figures['lol_after_ns']} ns")
    check("lock_dropped_within_100ns", dropped is not None and dropped - stopped <= 100e-9,
          f"LOCK fell at {dropped}")
    returned = loop.t
    loop.plant.ref_on = True
    await loop.run(10.5e-6, until=lambda: loop.state["lock"])
    relocked = loop.first_change("lock", 1, returned)
    check.figures["relock_us"] = us(None if relocked is None else relocked - returned)
    check("relock_within_10us", relocked is not None and relocked - returned <= 10e-6,
          f"relock after {check.figures['relock_us']} us")
    check("lol_sticky", loop.state["lol"] == 1, f"LOL {loop.state['lol']}")


async def case_dead_leg(loop, check, ndiv):
    """The band the search keeps has a dead control leg: its frequency hardly follows VCTRL."""
    params = loop.params
    target = ndiv * params.f_ref
    band = min(nearest_bands(params, ndiv),
               key=lambda b: (abs(preset_frequency(params, b, "mid") - target), b))
    data = params.to_dict()
    grid, freq = data["bands"][str(band)]
    centre = params.ring_frequency(band, params.presets["mid"])
    data["bands"][str(band)] = [grid, [centre * (1 + 0.002 * (v - params.presets["mid"])) for v in grid]]
    data["generated_by"] = f"{params.generated_by}, band {band} with a dead control leg"
    loop.params = LoopParams(**data)
    loop.plant = Plant(loop.params)
    enabled, locked = await cold_start(loop, check, ndiv, limit=20e-6)
    ended = loop.first_change("cal_fail", 1, enabled)
    check.figures["dead_band"] = band
    check.figures["cal_fail_us"] = us(None if ended is None else ended - enabled)
    check("cal_fail_within_20us", ended is not None and ended - enabled <= 20e-6, f"CAL_FAIL at {ended}")
    check("never_locked", not loop.ever("lock", 1, enabled), f"LOCK changes {loop.changes['lock']}")
    await report_codes(loop, check)


async def case_outside(loop, check, ndiv, factor):
    """Every band scaled so that the target lies outside them all."""
    loop.params = scaled(loop.params, factor)
    loop.plant = Plant(loop.params)
    enabled, locked = await cold_start(loop, check, ndiv, limit=20e-6)
    ended = loop.first_change("cal_fail", 1, enabled)
    check.figures["cal_fail_us"] = us(None if ended is None else ended - enabled)
    check("cal_fail_within_20us", ended is not None and ended - enabled <= 20e-6, f"CAL_FAIL at {ended}")
    check("never_locked", not loop.ever("lock", 1, enabled), f"LOCK changes {loop.changes['lock']}")
    await report_codes(loop, check)


async def case_hops(loop, check, ndiv, gain, lower_band=None):
    """Every loop gain cut and the target put between two bands, so that no band can pull in:
    acquisition hops twice and then gives up."""
    params = loop.params
    if lower_band is None:
        lower_band = min(nearest_bands(params, ndiv))
    low = preset_frequency(params, lower_band, "mid")
    high = preset_frequency(params, lower_band + 1, "mid")
    params = scaled(params, ndiv * params.f_ref / (low * high) ** 0.5)
    loop.params = cut_loop(params, gain)
    loop.plant = Plant(loop.params)
    enabled, locked = await cold_start(loop, check, ndiv, limit=20e-6)
    ended = loop.first_change("cal_fail", 1, enabled)
    bands = [band for time, band in loop.bands if time > enabled]
    closed = [band for time, band in loop.bands if time > enabled + 6e-6]
    check.figures["bands"] = bands
    check.figures["cal_fail_us"] = us(None if ended is None else ended - enabled)
    check("cal_fail_within_20us", ended is not None and ended - enabled <= 20e-6, f"CAL_FAIL at {ended}")
    check("never_locked", not loop.ever("lock", 1, enabled), f"LOCK changes {loop.changes['lock']}")
    check("two_hops", len(closed) == 2 and all(abs(a - b) == 1 for a, b in zip(bands[-3:], bands[-2:])),
          f"bands after the trim {closed}, all {bands}")
    trim = loop.controls[4]
    held = lock_bands(loop.params, ndiv, trim)
    check("no_band_holds", not held, f"the model holds N·f_ref in bands {held} at TRIM {trim}")


async def case_ndiv_write(loop, check, ndiv, new_ndiv):
    enabled, locked = await cold_start(loop, check, ndiv, extra=0.5e-6)
    if not check("locked_before_write", locked is not None and loop.state["lock"], "no lock"):
        return
    written = await loop.write(NDIV, new_ndiv)
    await loop.run(0.1e-6)
    dropped = loop.first_change("lock", 0, written)
    check("lock_dropped", dropped is not None and dropped - written <= 50e-9, f"LOCK fell at {dropped}")
    check("ndiv_applied", loop.controls[5] == new_ndiv, f"NDIV output {loop.controls[5]}")
    await loop.run(12e-6, until=lambda: loop.state["lock"] or loop.state["cal_fail"])
    relocked = loop.first_change("lock", 1, written)
    check.figures["relock_us"] = us(None if relocked is None else relocked - written)
    check("relock_within_10us", relocked is not None and relocked - written <= 10e-6,
          f"relock after {check.figures['relock_us']} us")
    await loop.run(0.5e-6)
    check_in_lock(loop, check, new_ndiv, enabled)


async def case_ndiv_range(loop, check, ndiv, bad_values):
    enabled, locked = await cold_start(loop, check, ndiv, extra=0.3e-6)
    if not check("locked_before_write", locked is not None and loop.state["lock"], "no lock"):
        return
    start = loop.t
    for value in bad_values:
        await loop.write(NDIV, value)
        readback = await loop.read(NDIV)
        check(f"error_flag_{value}", readback & NDIV_ERROR, f"NDIV reads {readback:#06x}")
        check(f"not_applied_{value}", (readback & 0x1F) == ndiv and loop.controls[5] == ndiv,
              f"NDIV reads {readback & 0x1F}, output {loop.controls[5]}")
    await loop.run(1e-6)
    check("lock_kept", loop.state["lock"] == 1 and not loop.ever("lock", 0, start),
          f"LOCK changes {loop.changes['lock']}")
    check("no_lol", not loop.ever("lol", 1, enabled), f"LOL changes {loop.changes['lol']}")


CASES = {
    "cold_start": case_cold_start,
    "calibrate": case_calibrate,
    "overlap": case_overlap,
    "slip": case_slip,
    "multiple": case_multiple,
    "ref_stop": case_ref_stop,
    "dead_leg": case_dead_leg,
    "outside": case_outside,
    "hops": case_hops,
    "ndiv_write": case_ndiv_write,
    "ndiv_range": case_ndiv_range,
    "hold": case_hold,
    "registers": case_registers,
}


@cocotb.test()
async def case(dut):
    name = os.environ["SISAL_CASE"]
    arguments = json.loads(os.environ.get("SISAL_CASE_ARGUMENTS", "{}"))
    params_path = os.environ.get("SISAL_PARAMS", "")
    result_path = os.environ["SISAL_RESULT"]
    trace_path = os.environ.get("SISAL_TRACE", "")
    ref_phase = float(arguments.pop("ref_phase", 0.0))
    divclk_phase = float(arguments.pop("divclk_phase", 0.0))

    check = Checks()
    error = None
    loop = None
    try:
        params = LoopParams.load(params_path) if params_path else LoopParams.nominal()
        loop = Loop(dut, params, ref_phase=ref_phase, divclk_phase=divclk_phase)
        await CASES[name](loop, check, **arguments)
        check.figures["simulated_us"] = us(loop.t)
    except Exception:
        error = traceback.format_exc()
    if trace_path and loop is not None:
        loop.save_trace(trace_path)

    result = {"case": name, "arguments": arguments, "passed": check.passed and error is None,
              "checks": check.items, "figures": check.figures, "notes": check.notes, "error": error}
    with open(result_path, "w") as file:
        json.dump(result, file, indent=1)
    assert result["passed"], f"case {name} failed"
