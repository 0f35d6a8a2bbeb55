# ----------------------------------------------------------------------------
# bench.py  cocotb cases of the control logic around the edge model
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer, ValueChange

from dolac.model import Fit, Plant

ROOT  = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

# ============================================================================
# Constants
# ============================================================================

STEP_PS        = 8000          # one clk period, the plant is stepped once a cycle
FBCLK_HIGH_PS  = 3000
F_LOCK         = 16e9
F_COUNT        = 31.25e6       # oscillator frequency of one count in a 512-cycle window
TARGET_RESET   = 512
LOCK_LIMIT_US  = 100
CASE_LIMIT     = dict(timeout_time=3, timeout_unit="ms")

ADDR_CONTROL   = 0x0
ADDR_STATUS    = 0x1
ADDR_FLAGS     = 0x2
ADDR_BAND      = 0x3
ADDR_TRIM      = 0x4
ADDR_TARGET_LO = 0x5
ADDR_TARGET_HI = 0x6
ADDR_DIFF      = 0x7

S_BIAS, S_AMP, S_TRIM, S_SEARCH, S_CLOSE, S_LOCKED, S_NO_BAND, S_NO_CLOCK = range(8)

PLANT_OUTPUTS = ("amp_lo", "amp_hi", "amp_set", "phase_wide")

OUTPUTS = ("bias_en", "aac_en", "trim", "band", "cp_hold",
           "locked", "lol", "no_band", "no_clock", "rdata")

RESET_VALUES = dict(bias_en=0, aac_en=0, trim=8, band=16, cp_hold=1,
                    locked=0, lol=0, no_band=0, no_clock=0)


# ============================================================================
# Band frequencies seen by the search
# ============================================================================

_held = {}


def held_frequencies(fit, temp_c, trim):
    """Oscillator frequency of every band with the pump held, as the search counts it."""
    key = (fit.corner, temp_c, trim)
    if key not in _held:
        frequencies = []
        for band in range(32):
            plant = Plant(fit, temp_c)
            plant.bias_en = plant.aac_en = plant.hold = True
            plant.trim = trim
            plant.band = band
            edges = plant.advance(3e-6)
            edges = [t for t in edges if t > 1e-6]
            if len(edges) < 2:
                raise AssertionError(f"band {band} does not oscillate in the model")
            frequencies.append(128 * (len(edges) - 1) / (edges[-1] - edges[0]))
        _held[key] = frequencies
    return _held[key]


def nearest_band_problem(frequencies, band, f_target):
    """The chosen band must be the nearest within one count (the window's resolution)."""
    best = min(range(32), key=lambda b: abs(frequencies[b] - f_target))
    error = abs(frequencies[band] - f_target)
    if error > abs(frequencies[best] - f_target) + F_COUNT:
        return (f"band {band} is {error / 1e6:.0f} MHz from {f_target / 1e9:.4f} GHz, "
                f"band {best} is {abs(frequencies[best] - f_target) / 1e6:.0f} MHz")
    return None


# ============================================================================
# Logic closed around the plant
# ============================================================================

class Loop:

    def __init__(self, dut, corner="tt", temp_c=27.0):
        self.dut = dut
        self.fit = Fit.load(CASES / f"model_{corner}.txt")
        self.plant = Plant(self.fit, temp_c)
        self.values = {}
        self.unknown = []
        self.band_moves = []
        self.released_band = None
        self.trims = []
        self.restarting = False
        self.pending = []
        self.now = 0
        self.driven = {}

    # start-up with fbclk stopped (undriven) through reset
    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.sel.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        for name in PLANT_OUTPUTS:
            getattr(dut, name).value = 0
            self.driven[name] = 0
        self.clock = Clock(dut.clk, 8, unit="ns")
        self.clock.start()
        cocotb.start_soon(self.run())
        await Timer(200, unit="ns")
        dut.rst_n.value = 1

        # the register port leaves reset through the two-flop reset synchroniser
        await Timer(32, unit="ns")

    async def run(self):
        await Timer(2, unit="ns")
        self.now = 2000
        while True:
            self.sample()
            end = self.now + STEP_PS
            for edge in self.plant.advance(end * 1e-12):
                at = max(round(edge * 1e12), self.now)
                self.pending.append((at, 1))
                self.pending.append((at + FBCLK_HIGH_PS, 0))
            self.drive()

            self.pending.sort()
            while self.pending and self.pending[0][0] < end:
                at, level = self.pending.pop(0)
                if at > self.now:
                    await Timer(at - self.now, unit="ps")
                    self.now = at
                self.dut.fbclk.value = level
            await Timer(end - self.now, unit="ps")
            self.now = end

    # Each input is written only when it changes, because a write a step on every
    # input took a few per cent of the bench's CPU time.
    def drive(self):
        for name in PLANT_OUTPUTS:
            level = int(bool(getattr(self.plant, name)))
            if self.driven.get(name) != level:
                getattr(self.dut, name).value = level
                self.driven[name] = level

    def sample(self):
        for name in OUTPUTS:
            text = str(getattr(self.dut, name).value)
            if any(c not in "01" for c in text):
                self.unknown.append(f"{name}={text} at {self.now / 1e6:.3f} us")
                continue
            self.values[name] = int(text, 2)
        values = self.values
        plant = self.plant
        plant.band = values.get("band", plant.band)
        plant.trim = values.get("trim", plant.trim)
        if int(self.dut.state.value) == S_TRIM and (not self.trims or self.trims[-1] != plant.trim):
            self.trims.append(plant.trim)
        plant.hold = bool(values.get("cp_hold", 1))
        plant.bias_en = bool(values.get("bias_en", 0))
        plant.aac_en = bool(values.get("aac_en", 0))

        # the band never moves once the pump has been released, until a restart
        if self.restarting:
            if values.get("cp_hold") and values.get("band") == 16:
                self.restarting = False
                self.released_band = None
        elif self.released_band is None:
            if not values.get("cp_hold", 1):
                self.released_band = values["band"]
        elif values.get("band") != self.released_band:
            self.band_moves.append(f"band {self.released_band} to {values.get('band')} "
                                   f"at {self.now / 1e6:.3f} us")
            self.released_band = values.get("band")

    @property
    def state(self):
        return int(self.dut.state.value)

    @property
    def time_us(self):
        return self.now / 1e6

    # waiting
    async def wait_us(self, duration):
        await Timer(round(duration * 1e6), unit="ps")

    async def until(self, predicate, limit_us, step_us=0.5):
        waited = 0.0
        while not predicate():
            if waited >= limit_us:
                return False
            await self.wait_us(step_us)
            waited += step_us
        return True

    async def ramp(self, temp_to, duration_us, watch=None, steps=100):
        temp_from = self.plant.temp_c
        for i in range(1, steps + 1):
            await self.wait_us(duration_us / steps)
            self.plant.temp_c = temp_from + (temp_to - temp_from) * i / steps
            if watch:
                watch()

    # register port
    async def write(self, addr, data):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.sel.value = 1
        dut.we.value = 1
        dut.addr.value = addr
        dut.wdata.value = data
        await FallingEdge(dut.clk)
        dut.sel.value = 0
        dut.we.value = 0

    async def read(self, addr):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.sel.value = 1
        dut.we.value = 0
        dut.addr.value = addr
        await Timer(1, unit="ns")
        text = str(dut.rdata.value)
        dut.sel.value = 0
        if any(c not in "01" for c in text):
            self.unknown.append(f"rdata={text} reading {addr:#x}")
            return -1
        return int(text, 2)

    async def set_target(self, count):
        await self.write(ADDR_TARGET_LO, count & 0xFF)
        await self.write(ADDR_TARGET_HI, count >> 8)

    async def restart(self):
        self.restarting = True
        await self.write(ADDR_CONTROL, 0x01)
        await Timer(32, unit="ns")

    # checks
    def common_problems(self):
        problems = []
        if self.unknown:
            problems.append(f"unknown outputs: {', '.join(self.unknown[:4])}")
        if self.band_moves:
            problems.append(f"band moved after start-up: {', '.join(self.band_moves[:4])}")
        return problems

    def lock_problems(self, f_target=F_LOCK, search_temp_c=None):
        """Lock held, no flag set, and the band the nearest at the temperature of the search."""
        problems = []
        values = self.values
        if not values.get("locked"):
            problems.append(f"not locked at {self.time_us:.1f} us (state {self.state})")
        elif abs(self.plant.f_vco - F_LOCK) > 1e-4 * F_LOCK:
            problems.append(f"model oscillator at {self.plant.f_vco / 1e9:.5f} GHz while locked")
        elif abs(self.plant.phase_error_s) > 100e-12:
            problems.append(f"model phase error {self.plant.phase_error_s * 1e12:.0f} ps while locked")
        for flag in ("lol", "no_band", "no_clock"):
            if values.get(flag):
                problems.append(f"{flag} set")
        if search_temp_c is None:
            search_temp_c = self.plant.temp_c
        frequencies = held_frequencies(self.fit, search_temp_c, values["trim"])
        problem = nearest_band_problem(frequencies, values["band"], f_target)
        if problem:
            problems.append(problem)
        return problems


def finish(loop, problems):
    problems = loop.common_problems() + problems
    loop.dut._log.info("band %s trim %s state %d at %.1f us", loop.values.get("band"),
                       loop.values.get("trim"), loop.state, loop.time_us)
    assert not problems, "; ".join(problems)


async def start_and_lock(loop):
    await loop.start()
    await loop.until(lambda: loop.values.get("locked") or loop.state in (S_NO_BAND, S_NO_CLOCK),
                     LOCK_LIMIT_US)
    return loop.lock_problems()


# ============================================================================
# Start-up across temperature and corner
# ============================================================================

async def start_case(dut, corner, temp_c):
    loop = Loop(dut, corner, temp_c)
    problems = await start_and_lock(loop)
    if not problems:
        await loop.wait_us(20)
        problems = loop.lock_problems()
    finish(loop, problems)


@cocotb.test(**CASE_LIMIT)
async def start_tt_cold(dut):
    await start_case(dut, "tt", -40.0)


@cocotb.test(**CASE_LIMIT)
async def start_tt_room(dut):
    await start_case(dut, "tt", 27.0)


@cocotb.test(**CASE_LIMIT)
async def start_tt_hot(dut):
    await start_case(dut, "tt", 125.0)


@cocotb.test(**CASE_LIMIT)
async def start_slow_cold(dut):
    await start_case(dut, "slow", -40.0)


@cocotb.test(**CASE_LIMIT)
async def start_slow_hot(dut):
    await start_case(dut, "slow", 125.0)


@cocotb.test(**CASE_LIMIT)
async def start_fast_cold(dut):
    await start_case(dut, "fast", -40.0)


@cocotb.test(**CASE_LIMIT)
async def start_fast_hot(dut):
    await start_case(dut, "fast", 125.0)


# ============================================================================
# Amplitude trim
# ============================================================================

def shift_between(fit, code):
    """Offset of the amplitude table that puts the target halfway between code and code + 1."""
    return fit.amp_target_v - (fit.amplitude(code) + fit.amplitude(code + 1)) / 2


async def trim_case(dut, offset, kept, miss):
    """The search from code 8 with the trim table shifted by offset: every step's sign and the kept code."""
    loop = Loop(dut, "tt", 27.0)
    loop.plant.amplitude_offset_v = offset
    problems = await start_and_lock(loop)
    fit, trims = loop.fit, loop.trims
    dut._log.info("offset %.4f V, trim codes %s", offset, trims)

    def above(code):
        return fit.amplitude(code) + offset > fit.amp_target_v

    if not trims or trims[0] != 8:
        problems.append(f"the search did not start at code 8 ({trims})")
    for before, after in zip(trims, trims[1:]):
        if (after > before) != above(before):
            problems.append(f"stepped from {before} to {after} with amp_set {int(above(before))}")
    if loop.values.get("trim") != kept:
        problems.append(f"kept code {loop.values.get('trim')}, not {kept}")
    flags = await loop.read(ADDR_FLAGS)
    if flags < 0 or bool(flags & 0x10) != miss:
        problems.append(f"trim_miss reads {flags >> 4 & 1}, expected {int(miss)}")
    finish(loop, problems)


@cocotb.test(**CASE_LIMIT)
async def trim_steps_up(dut):
    """Tank above target at code 8 (a fast process): the search rises to code 12."""
    fit = Fit.load(CASES / "model_tt.txt")
    await trim_case(dut, shift_between(fit, 12), 12, False)


@cocotb.test(**CASE_LIMIT)
async def trim_steps_down(dut):
    """Tank below target at code 8 (a slow process): the search falls to code 3."""
    fit = Fit.load(CASES / "model_tt.txt")
    await trim_case(dut, shift_between(fit, 3), 3, False)


@cocotb.test(**CASE_LIMIT)
async def trim_miss_below_code_0(dut):
    """Target above the amplitude of code 0: code 0 is kept with trim_miss, and the loop still locks."""
    fit = Fit.load(CASES / "model_tt.txt")
    await trim_case(dut, fit.amp_target_v - fit.amplitude(0) - 0.02, 0, True)


# ============================================================================
# Band search
# ============================================================================

async def unreachable_case(dut, target, parked_band):
    loop = Loop(dut, "tt", 27.0)
    await loop.start()
    await loop.set_target(target)
    problems = []
    if not await loop.until(lambda: loop.values.get("no_band"), 80):
        problems.append(f"no_band not set by {loop.time_us:.0f} us (state {loop.state})")
    await loop.wait_us(10)
    values = loop.values
    if values.get("band") != parked_band:
        problems.append(f"parked at band {values.get('band')}, not {parked_band}")
    if not values.get("cp_hold"):
        problems.append("pump released on an unreachable target")
    if values.get("locked"):
        problems.append("locked on an unreachable target")

    # a restart with a reachable target must still lock
    await loop.set_target(TARGET_RESET)
    await loop.restart()
    await loop.until(lambda: loop.values.get("locked"), LOCK_LIMIT_US)
    problems += loop.lock_problems()
    finish(loop, problems)


@cocotb.test(**CASE_LIMIT)
async def unreachable_below_band_0(dut):
    await unreachable_case(dut, 400, 0)


@cocotb.test(**CASE_LIMIT)
async def unreachable_above_band_31(dut):
    await unreachable_case(dut, 650, 31)


@cocotb.test(**CASE_LIMIT)
async def target_between_bands(dut):
    """Targets just above band k and just below band k+1: the nearer of the pair is kept."""
    loop = Loop(dut, "tt", 27.0)
    await loop.start()
    problems = []
    frequencies = held_frequencies(loop.fit, 27.0, 8)
    counts = [f / F_COUNT for f in frequencies]
    low = max(b for b in range(31) if counts[b] < TARGET_RESET)
    targets = (int(counts[low]) + 1, int(counts[low + 1]))
    dut._log.info("bands %d and %d count %.2f and %.2f, targets %s", low, low + 1,
                  counts[low], counts[low + 1], targets)
    for i, target in enumerate(targets):
        await loop.set_target(target)
        if i:
            await loop.restart()
        if not await loop.until(lambda: loop.state in (S_CLOSE, S_LOCKED, S_NO_BAND), 80):
            problems.append(f"search for {target} did not end")
            continue
        values = loop.values
        frequencies = held_frequencies(loop.fit, 27.0, values["trim"])
        problem = nearest_band_problem(frequencies, values["band"], target * F_COUNT)
        if problem:
            problems.append(f"target {target}: {problem}")
        if loop.state == S_NO_BAND:
            problems.append(f"target {target}: no_band")
    finish(loop, problems)


@cocotb.test(**CASE_LIMIT)
async def reset_during_search(dut):
    loop = Loop(dut, "tt", 27.0)
    await loop.start()
    problems = []
    if not await loop.until(lambda: loop.state == S_SEARCH, 30):
        problems.append("search never started")
    await loop.wait_us(8)
    dut.rst_n.value = 0
    await loop.wait_us(2)
    for name, value in RESET_VALUES.items():
        if loop.values.get(name) != value:
            problems.append(f"{name} = {loop.values.get(name)} in reset")
    loop.released_band = None
    dut.rst_n.value = 1
    await loop.until(lambda: loop.values.get("locked"), LOCK_LIMIT_US)
    problems += loop.lock_problems()
    finish(loop, problems)


# ============================================================================
# Late oscillator
# ============================================================================

@cocotb.test(**CASE_LIMIT)
async def oscillator_after_timeout(dut):
    """Oscillator 50 us after aac_en, fbclk stopped through reset: no_clock, no search."""
    loop = Loop(dut, "tt", 27.0)
    loop.plant.osc_start_delay_s = 50e-6
    await loop.start()
    problems = []
    if not await loop.until(lambda: loop.values.get("no_clock"), 70):
        problems.append(f"no_clock not set by {loop.time_us:.0f} us (state {loop.state})")
    values = loop.values
    if values.get("no_band") or values.get("locked") or values.get("band") != 16:
        problems.append(f"searched without a clock (band {values.get('band')}, "
                        f"no_band {values.get('no_band')}, locked {values.get('locked')})")
    if not values.get("cp_hold"):
        problems.append("pump released without a clock")

    # once the oscillator runs, a restart must lock
    loop.plant.osc_start_delay_s = 0.0
    await loop.restart()
    await loop.until(lambda: loop.values.get("locked"), LOCK_LIMIT_US)
    problems += loop.lock_problems()
    finish(loop, problems)


@cocotb.test(**CASE_LIMIT)
async def oscillator_late_in_window(dut):
    """Oscillator 30 us after aac_en: AMP waits for it and the start-up completes."""
    loop = Loop(dut, "tt", 27.0)
    loop.plant.osc_start_delay_s = 30e-6
    await loop.start()
    seen = []
    await loop.until(lambda: loop.values.get("locked") or loop.values.get("no_clock")
                     or loop.values.get("no_band"), LOCK_LIMIT_US + 30)
    if loop.values.get("no_clock"):
        seen.append("no_clock set")
    finish(loop, seen + loop.lock_problems())


# ============================================================================
# Lock detection
# ============================================================================

@cocotb.test(**CASE_LIMIT)
async def railed_loop_during_ramp(dut):
    """vctrl clamped near its locked value while the temperature rises: lol, not locked."""
    loop = Loop(dut, "tt", 27.0)
    problems = await start_and_lock(loop)
    v = loop.plant.vctrl
    loop.plant.vctrl_clamp = (v - 0.01, v + 0.01)
    await loop.ramp(125.0, 60)
    await loop.wait_us(20)
    if not loop.values.get("lol"):
        problems.append(f"lol not set with the loop railed (model f {loop.plant.f_vco / 1e9:.5f} GHz)")
    if loop.values.get("locked"):
        problems.append("reads as locked with the loop railed")
    finish(loop, problems)


@cocotb.test(**CASE_LIMIT)
async def stuck_hold(dut):
    """The pump stays held after CLOSE: lol, not locked."""
    loop = Loop(dut, "tt", 27.0)
    loop.plant.hold_stuck = True
    await loop.start()
    problems = []
    if not await loop.until(lambda: loop.state == S_LOCKED, LOCK_LIMIT_US):
        problems.append(f"never reached LOCKED (state {loop.state})")
    await loop.wait_us(100)
    if not loop.values.get("lol"):
        problems.append(f"lol not set with the hold stuck (model f {loop.plant.f_vco / 1e9:.5f} GHz)")
    if loop.values.get("locked"):
        problems.append("reads as locked with the hold stuck")
    finish(loop, problems)


@cocotb.test(**CASE_LIMIT)
async def frequency_jump(dut):
    """A 1 GHz step at the oscillator, beyond the control range: lol within 20 us."""
    loop = Loop(dut, "tt", 27.0)
    problems = await start_and_lock(loop)
    loop.plant.f_offset_hz = 1e9
    if not await loop.until(lambda: loop.values.get("lol"), 20):
        problems.append("lol not set after the jump")
    if loop.values.get("locked"):
        problems.append("still locked after the jump")
    finish(loop, problems)


@cocotb.test(**CASE_LIMIT)
async def trim_cold_run_hot(dut):
    """Trim and band chosen at -40 C hold lock through a ramp to 125 C."""
    loop = Loop(dut, "tt", -40.0)
    problems = await start_and_lock(loop)
    trim, band = loop.values.get("trim"), loop.values.get("band")
    lost = []

    def watch():
        if not loop.values.get("locked") and not lost:
            lost.append(f"lock lost at {loop.plant.temp_c:.0f} C (vctrl {loop.plant.vctrl:.3f} V)")

    await loop.ramp(125.0, 100, watch)
    await loop.wait_us(5)
    problems += lost
    if (loop.values.get("trim"), loop.values.get("band")) != (trim, band):
        problems.append("trim or band changed during the ramp")
    if loop.plant.amp_lo or loop.plant.amp_hi:
        problems.append(f"amplitude flags at 125 C with trim {trim}: "
                        f"amp_lo {int(loop.plant.amp_lo)} amp_hi {int(loop.plant.amp_hi)}")
    if not problems:
        problems = loop.lock_problems(search_temp_c=-40.0)
    finish(loop, problems)


# ============================================================================
# Registers
# ============================================================================

@cocotb.test(**CASE_LIMIT)
async def registers(dut):
    loop = Loop(dut, "tt", 27.0)
    await loop.start()
    problems = []

    def expect(what, got, want):
        if got != want:
            problems.append(f"{what} read {got:#x}, expected {want:#x}")

    # reset values and the unused map
    expect("target low", await loop.read(ADDR_TARGET_LO), TARGET_RESET & 0xFF)
    expect("target high", await loop.read(ADDR_TARGET_HI), TARGET_RESET >> 8)
    expect("control", await loop.read(ADDR_CONTROL), 0)
    for addr in range(8, 16):
        expect(f"address {addr:#x}", await loop.read(addr), 0)

    # write and read back, a write without sel is ignored
    await loop.set_target(0x1A5)
    expect("target low", await loop.read(ADDR_TARGET_LO), 0xA5)
    expect("target high", await loop.read(ADDR_TARGET_HI), 0x01)
    await FallingEdge(dut.clk)
    dut.we.value = 1
    dut.addr.value = ADDR_TARGET_LO
    dut.wdata.value = 0x33
    await FallingEdge(dut.clk)
    dut.we.value = 0
    expect("target low after a write without sel", await loop.read(ADDR_TARGET_LO), 0xA5)
    await loop.set_target(TARGET_RESET)

    # status and read-back once locked
    await loop.until(lambda: loop.values.get("locked"), LOCK_LIMIT_US)
    problems += loop.lock_problems()
    expect("status", await loop.read(ADDR_STATUS), S_LOCKED)
    expect("flags", await loop.read(ADDR_FLAGS), 0x01)
    expect("band", await loop.read(ADDR_BAND), loop.values.get("band", -1))
    expect("trim", await loop.read(ADDR_TRIM), loop.values.get("trim", -1))
    difference = await loop.read(ADDR_DIFF)
    if difference < 0:
        problems.append("difference unreadable")

    # restart runs the sequence again and locks
    await loop.restart()
    expect("status after restart", await loop.read(ADDR_STATUS), S_BIAS)
    if loop.values.get("locked"):
        problems.append("locked still set after restart")
    await loop.until(lambda: loop.values.get("locked"), LOCK_LIMIT_US)
    problems += loop.lock_problems()
    finish(loop, problems)


# ============================================================================
# Lost reference
# ============================================================================

FLAG_LOCKED    = 0x01
FLAG_LOL       = 0x02
FLAG_REF_LOST  = 0x20
LOST_LIMIT     = 10            # fbclk periods from the last clk edge to locked low


class StoppedReference(Plant):
    """The edge model with a reference that the testbench removes and restores."""

    def stop_reference(self):
        self._next_ref = math.inf

    def restore_reference(self):
        index = math.ceil((self.time - self.ref_delay_s) * self.f_ref_hz)
        self._next_ref = self.reference_edge(index)


async def resume_clock(loop):
    """clk starts again on its grid of whole periods from time 0."""
    now = get_sim_time("ps")
    await Timer(STEP_PS - now % STEP_PS, unit="ps")
    loop.clock.start()


async def record_edges(signal, edge, times):
    while True:
        await edge(signal)
        times.append(get_sim_time("ps"))


@cocotb.test(**CASE_LIMIT)
async def reference_lost_after_lock(dut):
    """Reference stopped after lock: locked low within 10 fbclk periods, ref_lost once it returns."""
    loop = Loop(dut, "tt", 27.0)
    loop.plant = StoppedReference(loop.fit, 27.0)
    problems = await start_and_lock(loop)
    if problems:
        finish(loop, problems)

    clk_rises, fbclk_rises, locked_edges = [], [], []
    cocotb.start_soon(record_edges(dut.clk, RisingEdge, clk_rises))
    cocotb.start_soon(record_edges(dut.fbclk, RisingEdge, fbclk_rises))
    cocotb.start_soon(record_edges(dut.locked, ValueChange, locked_edges))
    await loop.wait_us(1)

    # clk and the model's reference stop together, clk low
    await FallingEdge(dut.clk)
    loop.clock.stop()
    loop.plant.stop_reference()
    f_before = loop.plant.f_vco
    await loop.wait_us(2)
    last_clk = clk_rises[-1]
    if not locked_edges:
        problems.append("locked still set 2 us after the reference stopped")
    else:
        fall = locked_edges[0]
        periods = sum(1 for t in fbclk_rises if last_clk < t <= fall)
        dut._log.info("locked fell %.1f ns and %d fbclk periods after the last clk edge",
                      (fall - last_clk) / 1e3, periods)
        if periods > LOST_LIMIT:
            problems.append(f"locked fell {periods} fbclk periods after the last clk edge, "
                            f"limit {LOST_LIMIT}")
        if fall - last_clk <= STEP_PS:
            problems.append(f"locked fell {(fall - last_clk) / 1e3:.1f} ns after the last clk edge, "
                            "before one clk period was missing")
    dut._log.info("model oscillator %.4f GHz at the stop, %.4f GHz 2 us later",
                  f_before / 1e9, loop.plant.f_vco / 1e9)
    if loop.plant.f_vco > f_before - 100e6:
        problems.append(f"model oscillator at {loop.plant.f_vco / 1e9:.4f} GHz with the "
                        "reference stopped, the detector is not pumping down")

    # reference back, the loss is read and the lock is not taken again
    await resume_clock(loop)
    loop.plant.restore_reference()
    await loop.wait_us(10)
    flags = await loop.read(ADDR_FLAGS)
    if flags != FLAG_REF_LOST | FLAG_LOL:
        problems.append(f"flags read {flags:#x} after the reference returned, "
                        f"expected {FLAG_REF_LOST | FLAG_LOL:#x}")
    if len(locked_edges) != 1:
        problems.append(f"locked changed {len(locked_edges)} times after the stop")
    if loop.state != S_LOCKED:
        problems.append(f"state {loop.state} after the reference returned")

    # a restart clears the loss and locks again
    await loop.restart()
    flags = await loop.read(ADDR_FLAGS)
    if flags & FLAG_REF_LOST:
        problems.append(f"flags read {flags:#x} after a restart, ref_lost still set")
    await loop.until(lambda: loop.values.get("locked"), LOCK_LIMIT_US)
    problems += loop.lock_problems()
    flags = await loop.read(ADDR_FLAGS)
    if flags != FLAG_LOCKED:
        problems.append(f"flags read {flags:#x} once locked again, expected {FLAG_LOCKED:#x}")
    finish(loop, problems)
