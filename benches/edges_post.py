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
tap_names = [f"v({side}{k})" for k in range(10) for side in "pn"]
supplies = ["i(vline)", "i(vls)", "i(vcomb)", "i(vbuf)"]
waves = read_wrdata(run / "edges.dat", phases + ["v(clk_out)"] + supplies + tap_names)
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
# Pulse k starts on the rise of phi_k, so each output rise is labelled with
# the phase whose rise came last before it. Ten successive rises give the
# nine periods; period k runs from pulse k to the next pulse, and period 9
# wraps to pulse 1 of the next cycle and carries the residual.
out_rises = crossings(t, waves["v(clk_out)"], level, "rise")
phase_rises = [crossings(t, waves[f"v(phi{k})"], level, "rise") for k in range(1, 10)]
first = min(rises[0] for rises in phase_rises)
labels = []
edges = []
for edge in out_rises[out_rises > first]:
    source = [(edge - rises[rises < edge].max(), k + 1)
              for k, rises in enumerate(phase_rises) if np.any(rises < edge)]
    gap, k = min(source)
    if gap > tref / 9:
        sys.exit(f"edges_post: output rise at {edge * 1e9:.3f} ns follows no phase")
    labels.append(k)
    edges.append(edge)
if len(edges) < 10:
    sys.exit(f"edges_post: {len(edges)} output rises in the window, 10 needed")
labels = labels[:10]
edges = np.array(edges[:10])
if any(b != a % 9 + 1 for a, b in zip(labels, labels[1:])):
    sys.exit(f"edges_post: pulses out of order ({labels})")

period = np.empty(9)
for a, step in zip(labels[:9], np.diff(edges)):
    period[a - 1] = step
start = edges[0]

corrected = period.copy()
corrected[8] += residual
for k in range(9):
    print(f"period{k + 1}_ps = {period[k] * 1e12:.2f}")
print(f"residual_ps = {residual * 1e12:.2f}")
print(f"period_dj_pp_ps = {peak_to_peak(corrected) * 1e12:.2f}")

# ============================================================================
# Taps
# ============================================================================
# The same figure on the differential taps, where the level shifters and the
# combiner play no part, tells the delay line's share from theirs.
taps = [waves[f"v(p{k})"] - waves[f"v(n{k})"] for k in range(10)]
tap0 = crossings(t, taps[0], 0, "fall")[0]
falls = crossings(t, taps[9], 0, "fall")
tap_residual = falls[np.argmin(abs(falls - tap0))] - tap0
tap_rises = sorted((time, k) for k in range(1, 10)
                   for time in crossings(t, taps[k], 0, "rise"))[:10]
tap_labels = [k for _, k in tap_rises]
if len(tap_rises) < 10 or any(b != a % 9 + 1 for a, b in zip(tap_labels, tap_labels[1:])):
    sys.exit(f"edges_post: tap rises out of order ({tap_labels})")
tap_period = np.empty(9)
for (time, k), (later, _) in zip(tap_rises, tap_rises[1:]):
    tap_period[k - 1] = later - time
tap_period[8] += tap_residual
print(f"line_dj_pp_ps = {peak_to_peak(tap_period) * 1e12:.2f}")

# ============================================================================
# Duty and power
# ============================================================================
print(f"duty_pct = {duty(t, waves['v(clk_out)'], level, t_from=start):.2f}")
rise0 = crossings(t, waves["v(phi0)"], level, "rise")[0]
fall0 = crossings(t, waves["v(phi0)"], level, "fall")
fall0 = fall0[fall0 > rise0]
if fall0.size == 0:
    sys.exit("edges_post: phi0 has no whole high phase in the window")
print(f"phi0_duty_pct = {100 * (fall0[0] - rise0) / tref:.2f}")

window = (t >= start) & (t <= start + tref)
if t[window][-1] - t[window][0] < 0.99 * tref:
    sys.exit("edges_post: less than one period for power")
for name, label in zip(supplies, ["line", "ls", "comb", "buf"]):
    current = np.trapezoid(waves[name][window], t[window]) / (t[window][-1] - t[window][0])
    print(f"{label}_power_mw = {-current * vdd * 1e3:.3f}")
