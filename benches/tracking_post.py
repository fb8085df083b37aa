# ----------------------------------------------------------------------------
# tracking_post.py       settled phase error and lock of the tracking run
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tenon import loop, tracking  # noqa: E402
from tenon.waves import read_wrdata  # noqa: E402

# Lock as the loop bench defines it. The settled error is the mean of the
# last SETTLED_CYCLES comparisons, and its drift from the cycles before them
# shows whether the run was long enough. The geometric limit of the last
# FIT_CYCLES comparisons estimates where an unsettled run was heading.
SETTLE_WINDOW = 10
SETTLE_TOLERANCE = 20e-12
LOCK_LIMIT = 60e-12
SETTLED_CYCLES = 5
FIT_CYCLES = 6

run = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ["SIGNOFF_VDD"])
corner = os.environ.get("SIGNOFF_CORNER", "?")
seed = os.environ.get("SIGNOFF_SEED", "")

deck = (run / "run.sp").read_text()
match = re.search(r"\.param\s+fref_mhz\s*=\s*([0-9.eE+-]+)", deck)
if not match:
    sys.exit("tracking_post: no fref_mhz in the deck")
tref = 1e-6 / float(match.group(1))

phases = [f"v(xtop.phi{tap})" for tap in range(10)]
flags = ["v(xtop.force_up)", "v(xtop.force_dn)", "v(xtop.rail_lo)", "v(xtop.rail_hi)"]
controls = ["v(xtop.vctl)", "v(xtop.xdcc.vctrlp)", "v(xtop.xdcc.vctrln)"]
presets = ["v(xtop.vctl_preset)", "v(xtop.dcc_preset)"]
waves = read_wrdata(run / "tracking.dat", phases + flags + controls + presets + ["v(lock)"])
t = waves["time"]

# ============================================================================
# Phase error by cycle and lock
# ============================================================================
paths, periods = loop.edge_paths(t, [waves[name] for name in phases], vdd)
errors = paths[:, -1] - paths[:, 0] - periods
launch = paths[:, 0]

t_window = launch[-SETTLE_WINDOW] if errors.size >= SETTLE_WINDOW else t[0]
is_quiet = loop.quiet(t, [waves[name] for name in flags], vdd, t_window)
raised = [name[7:-1] for name in flags
          if not loop.quiet(t, [waves[name]], vdd, t_window)]
holds = loop.locked(errors, SETTLE_WINDOW, SETTLE_TOLERANCE, LOCK_LIMIT, is_quiet)

settled = None
if np.all(np.isfinite(errors[-2 * SETTLED_CYCLES:])):
    settled = tracking.settled_error(errors, SETTLED_CYCLES)

try:
    limit, ratio = tracking.geometric_limit(errors, FIT_CYCLES)
except ValueError as error:
    limit, reason = None, str(error)

# ============================================================================
# Controls at each launch, and the presets' span
# ============================================================================
at_launch = {name: tracking.values_at(t, waves[name], launch) for name in controls}

spans = []
for name in presets:
    high = waves[name] > vdd / 2
    if high.any():
        spans.append(f"{name[7:-1]} high from cycle {t[high.argmax()] / tref:.2f} "
                     f"to {t[len(t) - 1 - high[::-1].argmax()] / tref:.2f}")
    else:
        spans.append(f"{name[7:-1]} never high")

# ============================================================================
# Report
# ============================================================================
def text(value, scale, digits):
    return "lost" if np.isnan(value) else f"{scale * value:.{digits}f}"


sample = f", mismatch seed {seed}" if seed else ""
print(f"tracking run at {corner}{sample}: whole loop on transistors (schematic netlists) "
      f"started near lock, {errors.size} edges followed from phi0 to phi9 over "
      f"{t[-1] / tref:.0f} reference cycles")
print("launch cycle: " + " ".join(f"{time / tref:.2f}" for time in launch))
print("phase error by cycle (ps): " + " ".join(text(e, 1e12, 1) for e in errors))
print("vctl by cycle (V): " + " ".join(f"{v:.4f}" for v in at_launch["v(xtop.vctl)"]))
print("; ".join(spans))
print(f"flags raised in the last {SETTLE_WINDOW} cycles: {', '.join(raised) or 'none'}")
lock_high = waves["v(lock)"] > vdd / 2
print("lock output of the logic: "
      + (f"asserted at cycle {t[lock_high.argmax()] / tref:.0f}" if lock_high.any()
         else "not asserted within the run"))
print(f"locked = {int(holds)}")
if settled is None:
    print(f"no static phase error: an edge was lost in the last "
          f"{2 * SETTLED_CYCLES} cycles")
else:
    mean, drift = settled
    print(f"settled over the last {SETTLED_CYCLES} comparisons: mean "
          f"{1e12 * mean:.2f} ps, {1e12 * drift:+.2f} ps from the {SETTLED_CYCLES} before")
    print(f"spe_ps = {abs(1e12 * mean):.2f}")
    print(f"spe_drift_ps = {abs(1e12 * drift):.2f}")
if limit is None:
    print(f"no geometric limit of the last {FIT_CYCLES} comparisons: {reason}")
else:
    print(f"geometric limit of the last {FIT_CYCLES} comparisons: {1e12 * limit:.2f} ps, "
          f"ratio {ratio:.2f} a cycle")
    print(f"spe_limit_ps = {abs(1e12 * limit):.2f}")
print(f"vctl_start_v = {at_launch['v(xtop.vctl)'][0]:.4f}")
for name in controls:
    print(f"{name[2:-1].split('.')[-1]}_end_v = {at_launch[name][-1]:.4f}")
