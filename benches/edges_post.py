# ----------------------------------------------------------------------------
# edges_post.py          output periods of the line near lock
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tenon import edges  # noqa: E402
from tenon.measure import crossings, duty  # noqa: E402
from tenon.waves import read_wrdata  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ["SIGNOFF_VDD"])

deck = (run / "run.sp").read_text()
match = re.findall(r"^\.param\s+fref_mhz\s*=\s*([0-9.eE+-]+)", deck, re.MULTILINE)
if not match:
    sys.exit("edges_post: no fref_mhz in the deck")
tref = 1e-6 / float(match[-1])

phases = [f"v(phi{tap})" for tap in range(10)]
waves = read_wrdata(run / "edges.dat",
                    phases + ["v(clk_out)", "v(xdcc.vctrlp)", "v(xdcc.vctrln)"])
t = waves["time"]

# ============================================================================
# Output periods of every whole cycle
# ============================================================================
starts, corrected, raw, offsets = edges.cycle_periods(
    t, waves["v(clk_out)"], [waves[name] for name in phases], vdd)
jitter = edges.cycle_jitter(corrected)
by_cycle = ", ".join(f"{int(start // tref) + 1}: {1e12 * value:.2f} ps"
                     for start, value in zip(starts, jitter))
print(f"edges_post: period_dj_pp by reference cycle, {by_cycle}")

# ============================================================================
# Settling and duty drift
# ============================================================================
# The figure is read on the last whole cycle once the run has settled.
# phi0's duty may move by no more than SETTLED between the last two whole
# cycles, and each period and period_dj_pp by no more than SETTLE_BOUND over
# the last three (edges.unsettled), or the run fails. The periods can still
# move after the duty has settled, as the band capacitors' floating plates
# leak back for several cycles. The duty is read on the last three periods
# only, so cycles earlier in the record are not judged. The line's duty drifts
# from tap to tap, which moves the rises that start the pulses against the
# falls that the detector locks, so the drift from phi0 to phi9 is printed
# beside the periods.
SETTLED = 0.03

recent = t >= t[-1] - 3 * tref
phi0_duty = edges.cycle_duties(t[recent], waves["v(phi0)"][recent], vdd, tref)
phi9_duty = edges.cycle_duties(t[recent], waves["v(phi9)"][recent], vdd, tref)
if phi0_duty.size < 2:
    sys.exit("edges_post: fewer than two whole cycles of phi0 in the record")
change = phi0_duty[-1] - phi0_duty[-2]

problems = []
if abs(change) > SETTLED:
    problems.append(f"phi0's duty moved {change:+.3f}% in the last cycle, "
                    f"so the corrector has not settled")
try:
    problems += edges.unsettled(corrected)
except ValueError as error:
    problems.append(str(error))
if problems:
    sys.exit("\n".join(f"edges_post: {problem}" for problem in problems))

jitter_spread, period_spread = edges.spreads(corrected)
last_rise = crossings(t, waves["v(phi0)"], vdd / 2, "rise")[-1]
controls = {name: float(np.interp(last_rise, t, waves[f"v(xdcc.{name})"]))
            for name in ("vctrlp", "vctrln")}

# ============================================================================
# Report
# ============================================================================
for pulse, period in enumerate(corrected[-1], start=1):
    print(f"period{pulse}_ps = {1e12 * period:.2f}")
print(f"wrap_raw_ps = {1e12 * raw[-1, -1]:.2f}")
print(f"offset_ps = {1e12 * offsets[-1]:.2f}")
print(f"phi0_duty_pct = {phi0_duty[-1]:.3f}")
print(f"phi0_duty_change_pct = {change:.4f}")
print(f"duty_drift_pct = {phi9_duty[-1] - phi0_duty[-1]:.3f}")
print(f"output_duty_pct = {duty(t, waves['v(clk_out)'], vdd / 2, t_from=t[-1] - tref):.2f}")
for name, value in controls.items():
    print(f"{name}_v = {value:.4f}")
print(f"period_dj_pp_spread_ps = {1e12 * jitter_spread:.2f}")
print(f"period_spread_ps = {1e12 * period_spread.max():.2f}")
print(f"period_dj_pp_ps = {1e12 * jitter[-1]:.2f}")
