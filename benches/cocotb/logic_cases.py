# ----------------------------------------------------------------------------
# logic_cases.py         control logic cases around the fitted loop model
# ----------------------------------------------------------------------------
import json
import os
import traceback

import cocotb
from cocotb.triggers import RisingEdge, Timer

from tenon import harness, model
from tenon.harness import BAND, CONTROL, STATUS, WORD_HIGH, WORD_LOW

NOMINAL_MHZ         = 80
SCAN_MHZ            = [40 + 0.25 * k for k in range(161)]
POWER_UP_MHZ        = (40, 80)
TWO_PERIOD_MHZ      = (40, 80)
GAP_MHZ             = (40, 80)
STEPS_MHZ           = ((80, 72), (80, 64), (60, 80), (40, 80), (80, 40))
UNREACHABLE_FACTORS = (1.05, 1.4)
LOSS_PCLK_MHZ       = (10, 25, 50, 100)
LOSS_REFERENCE_MHZ  = (80, 40)
PCLK_PPM            = 20

# limits and run lengths in reference cycles unless named otherwise
START_LIMIT         = 600
STEP_LIMIT          = 1500
FAIL_LIMIT          = 1500
SETTLED             = 20
GAP_PERIODS         = 4
RUN_BEFORE_STOP     = 2000
PARKED_RUN          = 200
RESTART_CYCLES      = 16
LOSS_FLOOR_S        = 1e-6
LOSS_SLACK_PCLK     = 6


# ============================================================================
# Case bookkeeping
# ============================================================================

class Case:
    def __init__(self, name, unreachable=False):
        self.name = name
        self.unreachable = unreachable
        self.misses = []
        self.notes = []

    def check(self, ok, what):
        if not ok:
            self.misses.append(what)
        return ok

    def note(self, text):
        self.notes.append(text)

    def result(self):
        detail = "; ".join(self.notes)
        if self.misses:
            detail += "; failed: " + ", ".join(self.misses)
        return {"name": self.name, "passed": not self.misses, "detail": detail,
                "unreachable": self.unreachable}


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.loop = harness.load_loop()
        self.registers = harness.Registers(dut)
        self.results = []
        self.closed = None

    async def run(self, case, body, *args):
        """Run one case; a crash is recorded as its failure."""
        try:
            await body(self, case, *args)
        except Exception as error:
            case.check(False, f"crashed with {type(error).__name__}: {error}")
            self.dut._log.error(traceback.format_exc())
        finally:
            if self.closed is not None:
                self.closed.stop()
                self.closed = None
        self.results.append(case.result())

    async def power_up(self, fref_mhz, vctl=None, pclk_s=40e-9, pclk_ppm=None):
        closed = harness.ClosedLoop(self.dut, self.loop, fref_mhz * 1e6)
        if vctl is not None:
            closed.vctl = vctl
        self.closed = closed
        await closed.start(pclk_s, pclk_ppm)
        closed.steps = []
        closed.follow(harness.watch_steps(self.dut, closed.steps))
        return closed

    async def acquiring(self, fref_mhz, band, vctl, paired=1):
        closed = harness.ClosedLoop(self.dut, self.loop, fref_mhz * 1e6)
        self.closed = closed
        await closed.start_acquiring(band, vctl, paired)
        closed.steps = []
        closed.follow(harness.watch_steps(self.dut, closed.steps))
        return closed


def counts_since(closed, time_ps):
    """Sequence counts from time_ps on, starting from the step in force then."""
    before = [step for step in closed.steps if step.time_ps < time_ps]
    after = [step for step in closed.steps if step.time_ps >= time_ps]
    return harness.sequence_counts(before[-1:] + after)


def now_ps():
    return int(cocotb.utils.get_sim_time("ps"))


def seen(closed, name):
    """Cycles of the whole case with a record's flag set."""
    return sum(1 for record in closed.records if getattr(record, name))


def locked_at_end(closed, bias):
    last = closed.records[-1]
    return bool(closed.dut.lock.value) and harness.in_lock(last, bias)


def describe(closed, start_ps=0):
    last = closed.records[-1]
    counts = counts_since(closed, start_ps)
    return (f"band {last.band}, delay {last.delay / last.tref:.3f} Tref, vctl {last.vctl:.3f} V, "
            f"{counts['searches']} searches, {counts['override_timeouts']} override time-outs, "
            f"{counts['rail_steps']} rail steps, lock {int(closed.dut.lock.value)}, "
            f"cal_fail {int(closed.dut.cal_fail.value)}")


async def wait_step(bench, closed, step, limit):
    """Read the BAND register until the sequencer shows step, or limit cycles."""
    target = closed.cycle + limit
    while closed.cycle < target:
        band, current = await bench.registers.band()
        if current == step:
            return band
    return None


# ============================================================================
# Kept band whose window ends short of the period
# ============================================================================

async def band_short_of_period(bench, case):
    line, bias = bench.loop.line, bench.loop.bias

    # a reference where the searched band reaches the period only above vref_hi
    automatic = None
    for fref in SCAN_MHZ:
        tref = 1e-6 / fref
        kept = harness.search_band(line, bias.vmid, tref)
        if kept in harness.short_window_bands(line, bias, tref):
            automatic = (fref, kept)
            break

    if automatic:
        fref, band = automatic
        case.note(f"{fref:.2f} MHz: the search keeps band {band}, "
                  f"{line.delay(band, bias.vref_hi) * fref * 1e6:.3f} Tref at vref_hi")
        closed = await bench.power_up(fref, pclk_s=10e-9)
        start_ps = 0
    else:
        # No such reference in the lock range at this corner, so the band is
        # set by hand and handed back to the automatic sequence once acquiring.
        fref = NOMINAL_MHZ
        tref = 1e-6 / fref
        bands = harness.short_window_bands(line, bias, tref)
        case.note(f"the search keeps no band short of the period from 40 to 80 MHz; manual band at {fref} MHz")
        if not case.check(bool(bands), f"a band short of the period at {fref} MHz"):
            return None
        band = bands[0]
        case.note(f"band {band} reaches {line.delay(band, bias.vref_hi) / tref:.3f} Tref at vref_hi")
        closed = await bench.power_up(fref, pclk_s=10e-9)
        await bench.registers.write(CONTROL, harness.control_value(manual=True, band=band, restart=True))
        start_ps = now_ps()
        acquired = await wait_step(bench, closed, harness.STEP_ACQUIRE, START_LIMIT)
        case.check(acquired == band, f"acquiring in the manual band {band} (read {acquired})")
        await bench.registers.write(CONTROL, harness.control_value())

    # rail_hi shows in status while the short band holds vctl above the window
    rail_hi_seen = False
    start = closed.cycle
    while closed.cycle < start + START_LIMIT:
        status = await bench.registers.status()
        in_band, _ = await bench.registers.band()
        rail_hi_seen |= status["rail_hi"] and in_band == band and not status["over"]
        if status["lock"]:
            break
    await closed.run(SETTLED)

    # After the fast-rail time-out the band is read at vmid: under 9/8 Tref
    # it steps one band faster, over it the search runs again.
    counts = counts_since(closed, start_ps)
    searches = 1 if automatic else 0
    if harness.reads_below_limit(line, band, bias.vmid, tref):
        expected, searches_after = band - 1, searches
        what = "one band faster, no search"
    else:
        expected, searches_after = harness.search_band(line, bias.vmid, tref), searches + 1
        what = "a search, as the band reads over 9/8 Tref at vmid"
    case.note(describe(closed, start_ps) + f"; expected after the time-out: {what}")
    case.check(rail_hi_seen, f"rail_hi read in band {band} with no flag")
    case.check(counts["rail_steps"] == 1, "exactly one rail time-out")
    case.check(counts["override_timeouts"] == 0 and counts["parks"] == 0, "no override time-out or park")
    case.check(counts["searches"] == searches_after, f"{searches_after} searches in all")
    case.check(closed.records[-1].band == expected, f"band {expected} in use at the end")
    case.check(locked_at_end(closed, bias), "lock at the end")
    case.check(seen(closed, "cal_fail") == 0, "cal_fail never set")
    return closed


# ============================================================================
# Power-up from each rail
# ============================================================================

async def power_up_from_rail(bench, case, fref_mhz, vctl):
    line, bias = bench.loop.line, bench.loop.bias
    expected = harness.search_band(line, bias.vmid, 1e-6 / fref_mhz)
    closed = await bench.power_up(fref_mhz, vctl=vctl)
    locked = await closed.run_until_lock(START_LIMIT, SETTLED)
    counts = counts_since(closed, 0)
    case.note(describe(closed) + f", lock output at cycle {harness.lock_output_cycles(closed.records, 1)}")
    case.check(locked and locked_at_end(closed, bias), f"lock within {START_LIMIT} cycles")
    case.check(counts["searches"] == 1, "one search")
    case.check(counts["override_timeouts"] == 0 and counts["rail_steps"] == 0, "no time-out")
    case.check(closed.records[-1].band == expected, f"band {expected} kept, as the fitted line reads at vmid")
    case.check(seen(closed, "cal_fail") == 0, "cal_fail never set")
    return closed


# ============================================================================
# Two-period lock
# ============================================================================

async def two_period(bench, case, fref_mhz, band):
    line, bias = bench.loop.line, bench.loop.bias
    tref = 1e-6 / fref_mhz
    vtwo = line.vctl_for(band, 2 * tref)
    closed = await bench.acquiring(fref_mhz, band, vtwo, paired=2)
    case.note(f"start at 2 Tref in band {band}, vctl {vtwo:.3f} V")
    locked = await closed.run_until_lock(START_LIMIT, SETTLED)
    output = harness.lock_output_cycles(closed.records, 1)
    case.note(describe(closed) + f", lock output at cycle {output}, "
              f"force_up {seen(closed, 'force_up')} cycles")
    case.check(locked and locked_at_end(closed, bias), f"one-period lock within {START_LIMIT} cycles")
    case.check(seen(closed, "force_up") > 0, "an over override ran")
    case.check(seen(closed, "force_dn") == 0, "no under override")
    case.check(seen(closed, "cal_fail") == 0, "cal_fail never set")
    return closed


# ============================================================================
# Missing reference pulses
# ============================================================================

async def missing_pulses(bench, case, fref_mhz, held_high):
    bias = bench.loop.bias
    closed = await bench.power_up(fref_mhz)
    locked_before = await closed.run_until_lock(START_LIMIT, SETTLED)
    case.check(locked_before, "lock before the gap")
    band = closed.records[-1].band

    gap_ps = now_ps()
    closed.hold_reference(GAP_PERIODS, held_high)
    await closed.run(1)
    start = closed.cycle
    await closed.run_until_lock(START_LIMIT, SETTLED)
    counts = counts_since(closed, gap_ps)
    unlocked = sum(1 for record in closed.records if record.cycle >= start and not record.lock)
    case.note(describe(closed, gap_ps) + f", lock output low for {unlocked} cycles after the gap")
    case.check(locked_at_end(closed, bias), "lock at the end")
    case.check(counts["searches"] == 0 and counts["override_timeouts"] == 0 and counts["rail_steps"] == 0,
               "no search or time-out after the gap")
    case.check(closed.records[-1].band == band, f"band {band} kept")
    case.check(seen(closed, "cal_fail") == 0, "cal_fail never set")
    return closed


# ============================================================================
# Reference steps
# ============================================================================

async def reference_step(bench, case, before_mhz, after_mhz):
    line, bias = bench.loop.line, bench.loop.bias
    closed = await bench.power_up(before_mhz)
    locked_before = await closed.run_until_lock(START_LIMIT, SETTLED)
    case.check(locked_before, f"lock at {before_mhz} MHz")
    band_before = closed.records[-1].band

    step_ps = now_ps()
    closed.set_reference(after_mhz * 1e6)
    await closed.run(2)
    start = closed.records[-1].cycle
    await closed.run_until_lock(STEP_LIMIT, SETTLED)
    last = closed.records[-1]
    locking = model.locking_bands(line, bias, 1e-6 / after_mhz)
    output = harness.lock_output_cycles(closed.records, start)
    case.note(f"band {band_before} before; " + describe(closed, step_ps)
              + f", lock output after {output} cycles")
    case.check(locked_at_end(closed, bias), f"lock within {STEP_LIMIT} cycles of the step")
    case.check(last.band in locking, f"a band that locks at {after_mhz} MHz in use ({locking})")
    case.check(seen(closed, "cal_fail") == 0, "cal_fail never set")
    return closed


# ============================================================================
# References that no band reaches
# ============================================================================

async def unreachable(bench, case, search_case, end, factor, fref_hz):
    """cal_fail and no lock, and apart from it the end band that the plan's
    search keeps when no band reads under 9/8 Tref at vmid (or every band does)."""
    closed = await bench.power_up(fref_hz / 1e6)
    limit = closed.cycle + FAIL_LIMIT
    while closed.cycle < limit and not closed.records[-1].cal_fail:
        await closed.run(1)
    failed_at = closed.cycle
    await closed.run(PARKED_RUN)

    last = closed.records[-1]
    status = await bench.registers.status()
    band, step = await bench.registers.band()
    parked = (last.cal_fail and last.pd_rst and not (last.force_up or last.force_dn)
              and bool(bench.dut.vctl_preset.value) and not bench.dut.ovr.value)
    case.note(f"{fref_hz / 1e6:.2f} MHz, cal_fail at cycle {failed_at}, " + describe(closed))
    case.check(last.cal_fail, f"cal_fail within {FAIL_LIMIT} cycles")
    case.check(parked, "loop parked with the detector in reset and vctl preset")
    case.check(seen(closed, "lock") == 0, "lock never asserted")
    case.check(step == harness.STEP_PARK and status["cal_fail"] and not status["lock"],
               "status reads cal_fail, no lock, and step 4")

    end_band = 0 if end == "fast" else model.BANDS - 1
    kept = [after.band for before, after in zip(closed.steps, closed.steps[1:])
            if before.step == harness.STEP_SEARCH and after.step == harness.STEP_ACQUIRE]
    starts = [after.time_ps for before, after in zip(closed.steps, closed.steps[1:])
              if before.step != harness.STEP_SEARCH and after.step == harness.STEP_SEARCH]
    vctl_at_search = [next(record.vctl for record in closed.records if record.time_ps >= time)
                      for time in starts]
    search_case.note(f"{fref_hz / 1e6:.2f} MHz, bands kept by the searches {kept}, vctl at each search "
                     f"start {', '.join(f'{v:.3f}' for v in vctl_at_search)} V "
                     f"(vmid {bench.loop.bias.vmid:.3f})")
    search_case.check(bool(kept) and all(code == end_band for code in kept),
                      f"every search keeps band {end_band}")
    search_case.check(band == end_band, f"band {end_band} in use when parked (read {band})")
    return closed


async def restart_clears_cal_fail(bench, case, fref_hz):
    bias = bench.loop.bias
    closed = await bench.power_up(fref_hz / 1e6)
    limit = closed.cycle + FAIL_LIMIT
    while closed.cycle < limit and not closed.records[-1].cal_fail:
        await closed.run(1)
    case.check(closed.records[-1].cal_fail, "cal_fail at the unreachable reference")

    # a reachable reference alone must not clear the failure
    closed.set_reference(NOMINAL_MHZ * 1e6)
    await closed.run(PARKED_RUN)
    held = await bench.registers.status()
    _, step = await bench.registers.band()
    case.check(held["cal_fail"] and not held["lock"] and step == harness.STEP_PARK,
               f"cal_fail held over {PARKED_RUN} cycles at {NOMINAL_MHZ} MHz")

    restart_ps = now_ps()
    await bench.registers.write(CONTROL, harness.control_value(restart=True))
    cleared_at = None
    for cycle in range(RESTART_CYCLES):
        await closed.run(1)
        if not closed.records[-1].cal_fail:
            cleared_at = cycle
            break
    locked = await closed.run_until_lock(START_LIMIT, SETTLED)
    await Timer(8 * 40, "ns")
    after = await bench.registers.status()
    control = await bench.registers.read(CONTROL)
    counts = counts_since(closed, restart_ps)
    case.note(describe(closed, restart_ps))
    case.check(cleared_at is not None, f"cal_fail cleared within {RESTART_CYCLES} cycles of the restart")
    case.check(locked and locked_at_end(closed, bias), "lock after the restart")
    case.check(counts["searches"] == 1, "one search after the restart")
    case.check(after["lock"] and not after["cal_fail"], "status reads lock without cal_fail")
    case.check(control == 0x01, f"restart bit reads 0 (control {control:#04x})")
    return closed


# ============================================================================
# Loss of reference
# ============================================================================

async def watch_level(dut, changes):
    """Times of each change of the reference divided by 32."""
    last = None
    while True:
        await dut.refmon.divider.value_change
        level = int(dut.refmon.divider.value) >> 4 & 1
        if level != last:
            changes.append(now_ps())
            last = level


async def watch_rises(signal, rises):
    while True:
        await RisingEdge(signal)
        rises.append(now_ps())


async def loss_of_reference(bench, case, pclk_mhz, fref_mhz, held_high):
    dut, bias = bench.dut, bench.loop.bias
    pclk_s = 1e-6 / pclk_mhz / (1 + PCLK_PPM * 1e-6)
    loss_cycles = int(dut.refmon.LOSS_CYCLES.value)
    closed = await bench.power_up(fref_mhz, pclk_s=1e-6 / pclk_mhz, pclk_ppm=PCLK_PPM)
    levels = []
    lost = []
    closed.follow(watch_level(dut, levels))
    closed.follow(watch_rises(dut.refmon.lost, lost))

    locked_before = await closed.run_until_lock(START_LIMIT, SETTLED)
    await closed.run(RUN_BEFORE_STOP)
    running = await bench.registers.status()
    case.check(locked_before and bool(dut.lock.value), "lock before the stop")
    case.check(not lost and not running["ref_lost"], f"no loss over {RUN_BEFORE_STOP} running cycles")

    # stop, long enough for the time-out at this pclk
    periods = harness.loss_stop_periods(closed.tref, pclk_s, loss_cycles)
    cycle = closed.cycle
    closed.hold_reference(periods, held_high)
    stop_ps = now_ps()
    while dut.lock.value and now_ps() - stop_ps < periods * closed.tref * 1e12:
        await RisingEdge(dut.pclk)
    dropped = not dut.lock.value
    drop_ps = now_ps()
    held_s = (drop_ps - max(t for t in levels if t <= drop_ps)) * 1e-12
    stopped = await bench.registers.status()

    # restart: the sequence runs again from step 1
    while closed.cycle == cycle:
        await RisingEdge(dut.pclk)
    restart_ps = now_ps()
    locked_after = await closed.run_until_lock(START_LIMIT, SETTLED)
    await Timer(round(8 * pclk_s * 1e12), "ps")
    after = await bench.registers.status()
    counts = counts_since(closed, restart_ps)
    bound_s = (loss_cycles + LOSS_SLACK_PCLK) * pclk_s
    case.note(f"pclk {pclk_mhz} MHz +{PCLK_PPM} ppm, stop of {periods} periods held "
              f"{'high' if held_high else 'low'}, lock dropped with the level held "
              f"{held_s * 1e9:.0f} ns (at least {LOSS_FLOOR_S * 1e9:.0f}, at most {bound_s * 1e9:.0f}); "
              + describe(closed, restart_ps))
    case.check(dropped, "lock dropped during the stop")
    case.check(LOSS_FLOOR_S <= held_s <= bound_s, "loss time inside its bounds")
    case.check(stopped["ref_lost"] and not stopped["lock"], "status reads ref_lost without lock")
    case.check(counts["searches"] == 1 and any(step.step == harness.STEP_WAIT for step in
                                               closed.steps if step.time_ps >= stop_ps),
               "the sequence restarted from step 1 with one search")
    case.check(locked_after and locked_at_end(closed, bias), "lock after the restart")
    case.check(after["lock"] and not after["ref_lost"], "status reads lock, ref_lost cleared")
    return closed


# ============================================================================
# Registers
# ============================================================================

async def registers(bench, case):
    dut, line, bias = bench.dut, bench.loop.line, bench.loop.bias
    regs = bench.registers
    kept = harness.search_band(line, bias.vmid, 1e-6 / NOMINAL_MHZ)
    closed = await bench.power_up(NOMINAL_MHZ)

    # values out of reset
    control = await regs.read(CONTROL)
    band, step = await regs.band()
    status = await regs.status()
    unmapped = [await regs.read(address) for address in (0x5, 0x9, 0xF)]
    case.check(control == 0x01, f"control resets to 0x01 (read {control:#04x})")
    case.check(band == 0, f"band resets to 0 (read {band})")
    case.check(not (status["lock"] or status["cal_fail"] or status["ref_lost"]),
               "no lock, cal_fail or ref_lost out of reset")
    case.check(unmapped == [0, 0, 0], f"unmapped addresses read 0 (read {unmapped})")

    # locked: band, step, status and the sampled word
    await closed.run_until_lock(START_LIMIT, SETTLED)
    band, step = await regs.band()
    status = await regs.read(STATUS)
    word = await regs.read(WORD_LOW) | await regs.read(WORD_HIGH) << 8
    last = closed.records[-1]
    expected_word = harness.sample_word(last.delay / last.tref)
    case.note(f"locked in band {band}, status {status:#04x}, word {word:09b}")
    case.check((band, step) == (kept, harness.STEP_ACQUIRE), f"band {kept} and step 3 when locked")
    case.check(status == 0x01, "status reads lock alone")
    case.check(word == expected_word, f"word reads the samplers' {expected_word:09b}")

    # read-only registers and unused control bits ignore writes
    for address in (BAND, STATUS, WORD_LOW, WORD_HIGH, 0xF):
        await regs.write(address, 0xFF)
    await regs.write(CONTROL, 0x61)
    control = await regs.read(CONTROL)
    band_after, step_after = await regs.band()
    await closed.run(8)
    case.check(control == 0x01, f"control bits 5 and 6 read 0 (read {control:#04x})")
    case.check((band_after, step_after) == (kept, harness.STEP_ACQUIRE) and bool(dut.lock.value),
               "writes to read-only registers change nothing")

    # manual band with restart: no search
    manual_band = 5 if kept != 5 else 4
    restart_ps = now_ps()
    await regs.write(CONTROL, harness.control_value(manual=True, band=manual_band, restart=True))
    control = await regs.read(CONTROL)
    await closed.run(120)
    band, step = await regs.band()
    counts = counts_since(closed, restart_ps)
    case.check(control == harness.control_value(manual=True, band=manual_band),
               f"control reads the manual band with restart cleared (read {control:#04x})")
    case.check(band == manual_band and counts["searches"] == 0 and step != harness.STEP_SEARCH,
               f"manual band {manual_band} used without a search")

    # enable low holds step 1
    await regs.write(CONTROL, harness.control_value(enable=False))
    await closed.run(120)
    _, step = await regs.band()
    held = (step == harness.STEP_WAIT and bool(dut.vctl_preset.value) and bool(dut.pd_rst.value)
            and not dut.ovr.value and not dut.lock.value)
    case.check(held, "enable low holds step 1 with vctl preset and the detector in reset")

    # enable high: the whole sequence again
    enable_ps = now_ps()
    await regs.write(CONTROL, harness.control_value())
    locked = await closed.run_until_lock(START_LIMIT, SETTLED)
    counts = counts_since(closed, enable_ps)
    case.check(locked and counts["searches"] == 1 and closed.records[-1].band == kept,
               f"enable high runs one search and locks in band {kept}")
    case.note(describe(closed, enable_ps))
    return closed


async def override_status(bench, case, fref_mhz):
    """An over override shows in status while it runs."""
    line = bench.loop.line
    tref = 1e-6 / fref_mhz
    band = max(band for band in range(model.BANDS) if line.vctl_for(band, 2 * tref) is not None)
    closed = await bench.acquiring(fref_mhz, band, line.vctl_for(band, 2 * tref), paired=2)
    start = closed.cycle
    while closed.cycle < start + START_LIMIT and not closed.records[-1].force_up:
        await closed.run(1)
    case.check(closed.records[-1].force_up, "force_up asserted")

    # the snapshot is a few pclk cycles old, so status is read while the override lasts
    read = {name: False for name in harness.STATUS_BITS}
    reads = 0
    while closed.records[-1].force_up:
        for name, value in (await bench.registers.status()).items():
            read[name] |= value
        reads += 1
    case.note(f"band {band} from 2 Tref, {seen(closed, 'force_up')} force_up cycles, "
              f"{reads} status reads, bits read: {', '.join(name for name in read if read[name])}")
    case.check(read["ovr"] and read["over"], "status read ovr and over")
    case.check(not (read["under"] or read["lock"] or read["cal_fail"]), "status read no under, lock or cal_fail")
    return closed


# ============================================================================
# Cases
# ============================================================================

@cocotb.test()
async def logic_cases(dut):
    bench = Bench(dut)
    line, bias = bench.loop.line, bench.loop.bias

    await bench.run(Case("kept_band_short_of_period"), band_short_of_period)

    for fref in POWER_UP_MHZ:
        for rail, vctl in (("rail_low", 0.0), ("rail_high", bias.vdd)):
            await bench.run(Case(f"power_up_{rail}_{fref}MHz"), power_up_from_rail, fref, vctl)

    for fref in TWO_PERIOD_MHZ:
        tref = 1e-6 / fref
        for band in range(model.BANDS):
            vtwo = line.vctl_for(band, 2 * tref)
            if vtwo is None or not bias.vref_lo <= vtwo <= bias.vref_hi:
                continue
            await bench.run(Case(f"two_period_{fref}MHz_band{band}"), two_period, fref, band)

    for fref in GAP_MHZ:
        for held_high in (True, False):
            level = "high" if held_high else "low"
            await bench.run(Case(f"missing_pulses_held_{level}_{fref}MHz"), missing_pulses,
                            fref, held_high)

    for before, after in STEPS_MHZ:
        await bench.run(Case(f"reference_step_{before}_to_{after}MHz"), reference_step, before, after)

    references = harness.unreachable_references(line, bias, UNREACHABLE_FACTORS)
    for end, factor, fref_hz in references:
        search_case = Case(f"search_{end}_end_x{factor:.2f}")
        await bench.run(Case(f"unreachable_{end}_end_x{factor:.2f}", unreachable=True),
                        unreachable, search_case, end, factor, fref_hz)
        bench.results.append(search_case.result())

    for fref in LOSS_REFERENCE_MHZ:
        for number, pclk in enumerate(LOSS_PCLK_MHZ):
            await bench.run(Case(f"loss_of_reference_{fref}MHz_pclk_{pclk}MHz"), loss_of_reference,
                            pclk, fref, number % 2 == 1)

    await bench.run(Case("registers"), registers)
    await bench.run(Case("registers_override_status"), override_status, NOMINAL_MHZ)
    fast = max(fref for end, _, fref in references if end == "fast")
    await bench.run(Case("restart_clears_cal_fail"), restart_clears_cal_fail, fast)

    with open(os.environ["TENON_RESULTS"], "w") as handle:
        json.dump(bench.results, handle, indent=1)
