# ----------------------------------------------------------------------------
# model_cases.py         lock and relock cases of the loop model
# ----------------------------------------------------------------------------
import json
import os

import cocotb

from tenon import harness, model

FREQUENCIES_MHZ = (40, 60, 80)
STEPS_MHZ = ((80, 72), (80, 64), (60, 80), (40, 80), (80, 40))
START_LIMIT = 600
STEP_LIMIT = 2000
STEP_RUN = 1200
SETTLED = 8


async def acquire_from(dut, loop, fref_mhz, band, vctl, paired=1):
    closed = harness.ClosedLoop(dut, loop, fref_mhz * 1e6)
    await closed.start_acquiring(band, vctl, paired)
    start = closed.cycle + 1
    await closed.run_until_lock(START_LIMIT, SETTLED)
    return closed, start


def summary(closed, start, bias, limit):
    cycles = harness.lock_cycles(closed.records, start, bias)
    output = harness.lock_output_cycles(closed.records, start)
    return {"lock_cycles": limit + 1 if cycles is None else cycles,
            "locked": cycles is not None,
            "lock_output_cycles": output,
            "cal_fail": closed.records[-1].cal_fail,
            "under_releases": harness.under_releases(closed.records[start - 1:])}


@cocotb.test()
async def lock_cases(dut):
    loop = harness.load_loop()
    bias = loop.bias
    cases = []

    for fref in FREQUENCIES_MHZ:
        tref = 1e-6 / fref
        bands = model.locking_bands(loop.line, bias, tref)
        if not bands:
            cases.append({"kind": "no_band", "fref_mhz": fref, "locked": False,
                          "lock_cycles": START_LIMIT + 1})
        for band in bands:
            for kind, vctl in (("rail_low", 0.0), ("rail_high", bias.vdd)):
                closed, start = await acquire_from(dut, loop, fref, band, vctl)
                cases.append({"kind": kind, "fref_mhz": fref, "band": band,
                              **summary(closed, start, bias, START_LIMIT)})
                closed.stop()

            # four missing pulses held high and held low, from lock
            vlock = loop.line.vctl_for(band, tref)
            for held_high in (True, False):
                closed, start = await acquire_from(dut, loop, fref, band, vlock)
                if closed.records[-1].lock:
                    closed.hold_reference(4, held_high)
                    await closed.run(1)
                    start = closed.cycle
                    await closed.run_until_lock(START_LIMIT, SETTLED)
                    result = summary(closed, start, bias, START_LIMIT)
                else:
                    result = {"lock_cycles": START_LIMIT + 1, "locked": False}
                cases.append({"kind": "missing_pulses", "fref_mhz": fref, "band": band,
                              "held_high": held_high, **result})
                closed.stop()

        # a line locked to two periods, in every band that can hold one
        for band in range(model.BANDS):
            vtwo = loop.line.vctl_for(band, 2 * tref)
            if vtwo is None:
                continue
            closed, start = await acquire_from(dut, loop, fref, band, vtwo, paired=2)
            cases.append({"kind": "two_period", "fref_mhz": fref, "band": band,
                          **summary(closed, start, bias, START_LIMIT)})
            closed.stop()

    # reference steps from lock reached through the whole start-up sequence
    for before, after in STEPS_MHZ:
        closed = harness.ClosedLoop(dut, loop, before * 1e6)
        await closed.start()
        locked_before = await closed.run_until_lock(STEP_LIMIT, SETTLED)
        closed.set_reference(after * 1e6)
        start = closed.cycle + 1
        await closed.run(STEP_RUN)
        result = summary(closed, start, bias, STEP_RUN)
        result["relocked"] = bool(locked_before and result["locked"]
                                  and closed.records[-1].lock)
        cases.append({"kind": "step", "from_mhz": before, "to_mhz": after, **result})
        closed.stop()

    with open(os.environ["TENON_RESULTS"], "w") as handle:
        json.dump(cases, handle, indent=1)
