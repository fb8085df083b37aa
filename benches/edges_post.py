# ----------------------------------------------------------------------------
# edges_post.py          output periods, duty and block power at lock
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tenon.measure import crossings, duty, peak_to_peak  # noqa: E402
from tenon.waves import read_wrdata  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ["SIGNOFF_VDD"])

fref = os.environ.get("SIGNOFF_FREF_MHZ")
if fref is None:
    match = re.search(r"\.param\s+fref_mhz\s*=\s*([0-9.eE+-]+)", (run / "run.sp").read_text())
    if not match:
        sys.exit("edges_post: no fref_mhz")
    fref = match.group(1)
tref = 1e-6 / float(fref)

phases = [f"v(phi{k})" for k in range(10)]
supplies = ["i(vline)", "i(vls)", "i(vcomb)", "i(vbuf)"]
waves = read_wrdata(run / "edges.dat", phases + ["v(clk_out)"] + supplies)
t = waves["time"]
level = vdd / 2

# ============================================================================
# Residual of the lock
# ============================================================================
# The detector compares falling edges of phi0 and phi9, so the line's residual
# D - Tref is read there. In the steady state the phi9 edge of one reference
# edge falls next to the phi0 edge of the following one, one period later, so
# their difference is the residual.
t0 = crossings(t, waves["v(phi0)"], level, "fall")[0]
falls9 = crossings(t, waves["v(phi9)"], level, "fall")
t9 = falls9[np.argmin(abs(falls9 - t0))]
residual = t9 - t0
if abs(residual) > 0.1 * tref:
    sys.exit(f"edges_post: phi9 falls {residual * 1e12:.0f} ps from lock")

# ============================================================================
# Output periods
# ============================================================================
# Pulse k starts on the rise of phi_k, so each output rise is paired with
# the last phase rise before it. Period k runs from pulse k to pulse k+1;
# period 9 wraps to pulse 1 of the next cycle and carries the residual.
out_rises = crossings(t, waves["v(clk_out)"], level, "rise")
start = crossings(t, waves["v(phi1)"], level, "rise")[0]
edges = []
for k in list(range(1, 10)) + [1]:
    rise = crossings(t, waves[f"v(phi{k})"], level, "rise")
    rise = rise[rise >= start + (tref / 2 if edges and k == 1 else 0)][0]
    following = out_rises[out_rises > rise]
    if following.size == 0 or following[0] - rise > tref / 9:
        sys.exit(f"edges_post: no output rise follows phi{k}")
    edges.append(following[0])
period = np.diff(edges)
if period.size != 9 or np.any(period <= 0):
    sys.exit("edges_post: output edges out of order")

corrected = period.copy()
corrected[8] += residual
for k in range(9):
    print(f"period{k + 1}_ps = {period[k] * 1e12:.2f}")
print(f"residual_ps = {residual * 1e12:.2f}")
print(f"period_dj_pp_ps = {peak_to_peak(corrected) * 1e12:.2f}")

# ============================================================================
# Duty and power
# ============================================================================
print(f"duty_pct = {duty(t, waves['v(clk_out)'], level, t_from=start):.2f}")
print(f"phi0_duty_pct = {duty(t, waves['v(phi0)'], level):.2f}")

window = (t >= start) & (t <= start + tref)
if t[window][-1] - t[window][0] < 0.99 * tref:
    sys.exit("edges_post: less than one period for power")
for name, label in zip(supplies, ["line", "ls", "comb", "buf"]):
    current = np.trapezoid(waves[name][window], t[window]) / (t[window][-1] - t[window][0])
    print(f"{label}_power_mw = {-current * vdd * 1e3:.3f}")
