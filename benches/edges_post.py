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
# Output periods
# ============================================================================
corrected, raw, offset = edges.output_periods(
    t, waves["v(clk_out)"], [waves[name] for name in phases], vdd)

# ============================================================================
# Settling and duty drift
# ============================================================================
# The corrector must have settled before the measured cycle: phi0's duty may
# move by no more than SETTLED between the last two whole cycles, or the
# periods belong to the corrector's transient and the run fails. The line's
# duty drifts from tap to tap, which moves the rises that start the pulses
# against the falls that the detector locks, so the drift from phi0 to phi9
# is printed beside the periods.
SETTLED = 0.03


phi0_duty = edges.cycle_duties(t, waves["v(phi0)"], vdd, tref)
phi9_duty = edges.cycle_duties(t, waves["v(phi9)"], vdd, tref)
if phi0_duty.size < 2:
    sys.exit("edges_post: fewer than two whole cycles of phi0 in the record")
change = phi0_duty[-1] - phi0_duty[-2]
if abs(change) > SETTLED:
    sys.exit(f"edges_post: phi0's duty moved {change:+.3f}% in the last cycle, "
             f"so the corrector has not settled")

last_rise = crossings(t, waves["v(phi0)"], vdd / 2, "rise")[-1]
controls = {name: float(np.interp(last_rise, t, waves[f"v(xdcc.{name})"]))
            for name in ("vctrlp", "vctrln")}

# ============================================================================
# Report
# ============================================================================
for pulse, period in enumerate(corrected, start=1):
    print(f"period{pulse}_ps = {1e12 * period:.2f}")
print(f"wrap_raw_ps = {1e12 * raw[-1]:.2f}")
print(f"offset_ps = {1e12 * offset:.2f}")
print(f"phi0_duty_pct = {phi0_duty[-1]:.3f}")
print(f"phi0_duty_change_pct = {change:.4f}")
print(f"duty_drift_pct = {phi9_duty[-1] - phi0_duty[-1]:.3f}")
print(f"output_duty_pct = {duty(t, waves['v(clk_out)'], vdd / 2, t_from=t[-1] - tref):.2f}")
for name, value in controls.items():
    print(f"{name}_v = {value:.4f}")
print(f"period_dj_pp_ps = {1e12 * edges.period_jitter(corrected):.2f}")
