# ----------------------------------------------------------------------------
# harness.py             dll_ctrl in Icarus closed around the loop model
# ----------------------------------------------------------------------------
import json
import logging
import math
import os
from dataclasses import dataclass

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotbext.apb import ApbBus, ApbHost

from tenon import model

STEP_WAIT    = 0
STEP_SEARCH  = 1
STEP_PRESET  = 2
STEP_ACQUIRE = 3
STEP_PARK    = 4
ALL_ONES     = 0x1FF

# register map
CONTROL      = 0x0
BAND         = 0x1
STATUS       = 0x2
WORD_LOW     = 0x3
WORD_HIGH    = 0x4
STATUS_BITS  = ("lock", "cal_fail", "ref_lost", "rail_lo", "rail_hi", "over", "under", "ovr")


def load_loop():
    """The fitted loop that the model bench wrote for this run."""
    path = os.environ.get("TENON_FIT")
    if not path:
        raise RuntimeError("TENON_FIT names no fitted model")
    with open(path) as handle:
        return model.loop_from_json(json.load(handle))


def sample_word(periods):
    """Sampler k reads phi_k at the fall of phi0: high while phi_k still
    carries the high half of the cycle that phi0 has just ended."""
    word = 0
    for k in range(1, 10):
        phase = k * periods / 9
        phase -= math.floor(phase)
        if 0 < phase < 0.5:
            word |= 1 << (k - 1)
    return word


def picoseconds(seconds):
    return max(1, round(seconds * 1e12))


def clock_halves(period_s):
    """Half periods in whole picoseconds whose running sum stays within half
    a picosecond of the exact clock, so that a ppm offset survives rounding."""
    if not (math.isfinite(period_s) and period_s >= 2e-12):
        raise ValueError(f"no clock of period {period_s!r} s at 1 ps resolution")
    half = period_s * 0.5e12
    elapsed = 0
    count = 0
    while True:
        count += 1
        edge = round(count * half)
        yield edge - elapsed
        elapsed = edge


@dataclass
class Record:
    cycle: int
    time_ps: int
    tref: float
    band: int
    vctl: float
    delay: float
    alive: bool
    force_up: bool
    force_dn: bool
    pd_rst: bool
    lock: bool
    cal_fail: bool
    over: bool
    under: bool

    @property
    def error(self):
        return self.delay - self.tref


class ClosedLoop:
    """The reference, the line, the samplers, the tail flop, the monitor
    and the pump around the real control logic, one update a fall of phi0."""

    def __init__(self, dut, loop, fref_hz):
        self.dut = dut
        self.loop = loop
        self.tref = 1 / fref_hz
        self.vctl = loop.bias.vmid
        self.paired = 1
        self.cycle = 0
        self.records = []
        self.gap = None
        self.running = True
        self.pd_rst_last = True
        self.tail = 0
        self.tasks = []

    # ========================================================================
    # Reference and register clock
    # ========================================================================

    async def reference(self):
        dut = self.dut
        while True:
            if self.gap:
                periods, held_high = self.gap
                self.gap = None
                level = 1 if held_high else 0
                dut.clk.value = level
                dut.ref_in.value = level
                # a held-high gap loses the falls, a held-low one the rises
                await Timer(picoseconds(periods * self.tref), "ps")
                if not self.pd_rst_last:
                    self.vctl += self.loop.pump.gap_step(self.tref, held_high)
                if held_high:
                    dut.clk.value = 0
                    dut.ref_in.value = 0
                    await Timer(picoseconds(self.tref / 2), "ps")
                continue
            dut.clk.value = 1
            dut.ref_in.value = 1
            await Timer(picoseconds(self.tref / 2), "ps")
            dut.clk.value = 0
            dut.ref_in.value = 0
            await Timer(picoseconds(self.tref / 2), "ps")

    async def pclk(self, period_s):
        while True:
            self.dut.pclk.value = 1
            await Timer(picoseconds(period_s / 2), "ps")
            self.dut.pclk.value = 0
            await Timer(picoseconds(period_s / 2), "ps")

    async def exact_pclk(self, period_s):
        halves = clock_halves(period_s)
        while True:
            self.dut.pclk.value = 1
            await Timer(next(halves), "ps")
            self.dut.pclk.value = 0
            await Timer(next(halves), "ps")

    # ========================================================================
    # Line, samplers, monitor and pump
    # ========================================================================

    async def toggle_tail(self, delay):
        await Timer(picoseconds(delay), "ps")
        self.tail ^= 1
        self.dut.tail.value = self.tail

    async def line(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk)
            if self.gap:
                continue
            self.cycle += 1
            band = int(dut.band.value)
            pd_rst = bool(dut.pd_rst.value)
            force_up = bool(dut.force_up.value)
            force_dn = bool(dut.force_dn.value)
            delay = self.loop.line.delay(band, self.vctl)
            alive = self.loop.line.alive(band, self.vctl, self.tref)

            # The detector pairs phi0 with the phi9 fall it meets first. A dead
            # line leaves every phi0 fall to start an up pulse, so a line that
            # comes back is paired one period behind the phi0 fall before it.
            if self.pd_rst_last and not pd_rst and alive:
                self.paired = max(1, round(delay / self.tref))
            if not alive:
                self.paired = 1
            self.pd_rst_last = pd_rst

            self.records.append(Record(
                cycle=self.cycle, time_ps=int(cocotb.utils.get_sim_time("ps")),
                tref=self.tref, band=band, vctl=self.vctl, delay=delay, alive=alive,
                force_up=force_up, force_dn=force_dn, pd_rst=pd_rst,
                lock=bool(dut.lock.value), cal_fail=bool(dut.cal_fail.value),
                over=bool(dut.loop.over.value), under=bool(dut.loop.under.value)))

            dut.smp.value = sample_word(delay / self.tref) if alive else ALL_ONES
            if alive:
                self.tasks = [task for task in self.tasks if not task.done()]
                self.tasks.append(cocotb.start_soon(self.toggle_tail(delay)))

            self.vctl = self.loop.next_vctl(
                self.vctl, band, self.tref, bool(dut.vctl_preset.value),
                force_up, force_dn, bool(dut.ovr.value), pd_rst, self.paired)
            dut.rail_lo.value = int(self.vctl < self.loop.bias.vref_lo)
            dut.rail_hi.value = int(self.vctl > self.loop.bias.vref_hi)

    # ========================================================================
    # Sequences
    # ========================================================================

    async def start(self, pclk_s=40e-9, pclk_ppm=None):
        """Reset and run from step 1. With pclk_ppm, pclk runs that many ppm
        fast with its period kept exact on average."""
        dut = self.dut
        for name in ("rst_n", "presetn", "psel", "penable", "pwrite", "tail",
                     "rail_lo", "rail_hi", "clk", "ref_in", "pclk"):
            getattr(dut, name).value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.smp.value = 0
        if pclk_ppm is None:
            register_clock = self.pclk(pclk_s)
        else:
            register_clock = self.exact_pclk(pclk_s / (1 + pclk_ppm * 1e-6))
        self.tasks = [cocotb.start_soon(self.reference()),
                      cocotb.start_soon(register_clock),
                      cocotb.start_soon(self.line())]
        await Timer(picoseconds(2 * self.tref), "ps")
        dut.rst_n.value = 1
        dut.presetn.value = 1

    async def start_acquiring(self, band, vctl, paired=1):
        """Core acquiring in band with the detector released, as the
        co-simulation wrapper's start state, and vctl placed."""
        await self.start()
        dut = self.dut
        await RisingEdge(dut.clk)
        await Timer(1, "ps")
        dut.reset_pipe.value = 3
        dut.loop.step.value = STEP_ACQUIRE
        dut.loop.mode.value = 0
        dut.loop.band.value = band
        dut.loop.count.value = 0
        dut.loop.force_up.value = 0
        dut.loop.force_dn.value = 0
        dut.loop.ovr.value = 0
        dut.loop.pd_rst.value = 0
        dut.loop.vctl_preset.value = 0
        self.vctl = vctl
        self.paired = paired
        self.pd_rst_last = False

    async def run(self, cycles):
        """Run a number of falls of phi0."""
        target = self.cycle + cycles
        while self.cycle < target:
            await FallingEdge(self.dut.clk)

    async def run_until_lock(self, limit, extra):
        """Run until the lock output asserts and extra cycles more, or limit."""
        target = self.cycle + limit
        while self.cycle < target:
            await FallingEdge(self.dut.clk)
            if self.records and self.records[-1].lock:
                await self.run(extra)
                return True
        return False

    def stop(self):
        for task in self.tasks:
            if not task.done():
                task.cancel()
        self.tasks = []

    def set_reference(self, fref_hz):
        self.tref = 1 / fref_hz

    def hold_reference(self, periods, held_high):
        self.gap = (periods, held_high)

    def follow(self, coroutine):
        """Run a watcher of this loop, ended with the loop by stop()."""
        task = cocotb.start_soon(coroutine)
        self.tasks.append(task)
        return task


# ============================================================================
# Register port
# ============================================================================

class Registers:
    """APB host on the register port. Accesses must never overlap, because
    the host's read drops a result that is not its own and the other reader
    then waits for ever."""

    def __init__(self, dut):
        self.host = ApbHost(ApbBus.from_entity(dut), dut.pclk, seednum=1)
        self.host.return_int = True
        self.host.log.setLevel(logging.WARNING)

    async def read(self, address):
        return int(await self.host.read(address))

    async def write(self, address, value):
        await self.host.write(address, value)

    async def status(self):
        return status_fields(await self.read(STATUS))

    async def band(self):
        return band_fields(await self.read(BAND))


def status_fields(value):
    if not 0 <= value <= 0xFF:
        raise ValueError(f"status {value!r} is no 8-bit value")
    return {name: bool(value >> bit & 1) for bit, name in enumerate(STATUS_BITS)}


def band_fields(value):
    """Band code and sequencer step of the BAND register."""
    if not 0 <= value <= 0xFF or value & 0x88:
        raise ValueError(f"band register {value!r} has bits outside its fields")
    return value & 0x7, value >> 4 & 0x7


def control_value(enable=True, manual=False, band=0, restart=False):
    if not 0 <= band < model.BANDS:
        raise ValueError(f"no band code {band!r}")
    return int(enable) | int(manual) << 1 | band << 2 | int(restart) << 7


# ============================================================================
# Sequencer steps
# ============================================================================

@dataclass
class Step:
    time_ps: int
    step: int
    research: bool
    band: int


async def watch_steps(dut, steps):
    """Append a Step each time the sequencer's step or band changes."""
    while True:
        await RisingEdge(dut.clk)
        now = Step(int(cocotb.utils.get_sim_time("ps")), int(dut.loop.step.value),
                   bool(dut.loop.research.value), int(dut.loop.band.value))
        if not steps or (steps[-1].step, steps[-1].band) != (now.step, now.band):
            steps.append(now)


def sequence_counts(steps):
    """Searches, override time-outs, rail steps and parks in a step history."""
    counts = {"searches": 0, "override_timeouts": 0, "rail_steps": 0, "parks": 0}
    for before, after in zip(steps, steps[1:]):
        if before.step != STEP_SEARCH and after.step == STEP_SEARCH:
            counts["searches"] += 1
        if before.step == STEP_ACQUIRE and after.step == STEP_PRESET:
            counts["override_timeouts" if after.research else "rail_steps"] += 1
        if before.step != STEP_PARK and after.step == STEP_PARK:
            counts["parks"] += 1
    return counts


# ============================================================================
# Expected outcomes from the fitted line
# ============================================================================

def reads_below_limit(line, band, vctl, tref):
    """The band search's decode: a live line whose word reads under 9/8 Tref.
    A dead line reads as over."""
    if not (math.isfinite(tref) and tref > 0):
        raise ValueError(f"no reference period {tref!r}")
    if not line.alive(band, vctl, tref):
        return False
    word = sample_word(line.delay(band, vctl) / tref)
    falls = word & ~(word >> 1) & 0xFF
    over = falls & (falls - 1) != 0
    under = word & 0x3F == 0x3F
    return not over and (under or not word >> 7 & 1)


def search_band(line, vctl, tref):
    """Band that the binary search, MSB first, keeps with vctl held."""
    band = 0
    for bit in (2, 1, 0):
        trial = band | 1 << bit
        if reads_below_limit(line, trial, vctl, tref):
            band = trial
    return band


def short_window_bands(line, bias, tref):
    """Bands that reach the period only above vref_hi, inside the pump's
    range, next to a faster band that locks inside the window."""
    locking = model.locking_bands(line, bias, tref)
    return [band for band in range(1, model.BANDS)
            if line.delay(band, bias.vdd) <= tref < line.delay(band, bias.vref_hi)
            and band - 1 in locking]


def unreachable_references(line, bias, factors):
    """References that many times above the fastest band's highest frequency
    and below the slowest band's lowest, vctl anywhere from 0 V to vdd."""
    fastest = line.delay(0, bias.vdd)
    slow_low = max(0.0, line.curves[model.BANDS - 1][0])
    slowest = line.delay(model.BANDS - 1, slow_low)
    if not (math.isfinite(fastest) and math.isfinite(slowest)) or fastest >= slowest:
        raise ValueError("the line's end bands give no frequency range")
    references = []
    for factor in factors:
        if not factor > 1:
            raise ValueError(f"a factor of {factor!r} is not beyond the band")
        references.append(("fast", factor, factor / fastest))
        references.append(("slow", factor, 1 / (factor * slowest)))
    return references


def loss_stop_periods(tref, pclk_s, loss_cycles, least=100):
    """A reference stop, in periods, of twice the loss time-out or least."""
    if not (tref > 0 and pclk_s > 0 and loss_cycles > 0):
        raise ValueError("reference period, pclk period and time-out must be positive")
    return max(least, math.ceil(2 * loss_cycles * pclk_s / tref))


# ============================================================================
# Figures of a run
# ============================================================================

def in_lock(record, bias):
    return (record.alive and abs(record.error) <= model.LOCK_ERROR_S
            and not (record.over or record.under or record.force_up or record.force_dn)
            and bias.vref_lo <= record.vctl <= bias.vref_hi)


def lock_cycles(records, start_cycle, bias):
    """Cycles from start_cycle to the first cycle after which every record
    is in lock, or None when the run does not end in lock."""
    after = [r for r in records if r.cycle >= start_cycle]
    if not after or not in_lock(after[-1], bias):
        return None
    first = len(after) - 1
    while first > 0 and in_lock(after[first - 1], bias):
        first -= 1
    return after[first].cycle - start_cycle


def lock_output_cycles(records, start_cycle):
    """Cycles from start_cycle to the first rise of the lock output, 0 when
    it stays asserted through the disturbance, None when it never asserts."""
    after = [r for r in records if r.cycle >= start_cycle]
    if after and all(r.lock for r in after):
        return 0
    for before, record in zip(after, after[1:]):
        if record.lock and not before.lock:
            return record.cycle - start_cycle
    return None


def under_releases(records):
    """Delay in periods at each cycle where an under override ends."""
    releases = []
    for before, after in zip(records, records[1:]):
        if before.force_dn and not after.force_dn and not after.pd_rst:
            releases.append(after.delay / after.tref)
    return releases
