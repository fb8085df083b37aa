# ----------------------------------------------------------------------------
# loop_post.py           lock, phase error, duty and power of the loop
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tenon import loop  # noqa: E402
from tenon.waves import read_wrdata  # noqa: E402

# The loop holds lock when its last SETTLE_WINDOW line delays all lie within
# LOCK_LIMIT of one measured reference period and within SETTLE_TOLERANCE of
# their mean, with no override and vctl inside the monitor's window over
# those cycles. The logic's own lock output needs 64 such cycles, longer than
# the run, so it is reported and not judged here.
SETTLE_WINDOW = 10
SETTLE_TOLERANCE = 20e-12
LOCK_LIMIT = 60e-12
POWER_CYCLES = 10

run = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ["SIGNOFF_VDD"])
corner = os.environ.get("SIGNOFF_CORNER", "?")

deck = (run / "run.sp").read_text()
match = re.search(r"\.param\s+fref_mhz\s*=\s*([0-9.eE+-]+)", deck)
if not match:
    sys.exit("loop_post: no fref_mhz in the deck")
tref = 1e-6 / float(match.group(1))

phases = [f"v(xtop.phi{tap})" for tap in range(10)]
forces = ["v(xtop.force_up)", "v(xtop.force_dn)"]
flags = forces + ["v(xtop.rail_lo)", "v(xtop.rail_hi)"]
names = phases + flags + ["v(lock)", "v(xtop.vctl)", "v(clk_out)", "i(vsupply)"]
waves = read_wrdata(run / "loop.dat", names)
t = waves["time"]

# ============================================================================
# Line delay, phase error and lock
# ============================================================================
paths, periods = loop.edge_paths(t, [waves[name] for name in phases], vdd)
errors = paths[:, -1] - paths[:, 0] - periods
delays = errors / periods + 1
launch = paths[:, 0]

t_window = launch[-SETTLE_WINDOW] if errors.size >= SETTLE_WINDOW else t[0]
is_quiet = loop.quiet(t, [waves[name] for name in flags], vdd, t_window)
raised = [name[7:-1] for name in flags
          if not loop.quiet(t, [waves[name]], vdd, t_window)]
holds = loop.locked(errors, SETTLE_WINDOW, SETTLE_TOLERANCE, LOCK_LIMIT, is_quiet)

settled_errors = errors[-SETTLE_WINDOW:]
spe = None
if np.all(np.isfinite(settled_errors)):
    spe = loop.static_phase_error(settled_errors, SETTLE_WINDOW)

# ============================================================================
# Duty and power over the last cycles
# ============================================================================
t_from = t[-1] - POWER_CYCLES * tref
duty = loop.output_duty(t, waves["v(clk_out)"], vdd, t_from)
power = loop.power_mw(t, waves["i(vsupply)"], vdd, t_from, tref)

log = (run / "run.log").read_text(errors="replace")
analysis = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
if not analysis:
    sys.exit("loop_post: ngspice printed no analysis time")

# ============================================================================
# Report
# ============================================================================
def text(value, scale, digits):
    return "lost" if np.isnan(value) else f"{scale * value:.{digits}f}"


print(f"loop run at {corner}: whole loop on transistors (schematic netlists), "
      f"{errors.size} edges followed from phi0 to phi9 over {t[-1] / tref:.0f} "
      f"reference cycles")
print("launch cycle: " + " ".join(f"{time / tref:.0f}" for time in launch))
print("line delay by cycle (Tref): " + " ".join(text(d, 1, 3) for d in delays))
print("phase error by cycle (ps): " + " ".join(text(e, 1e12, 1) for e in errors))
for name in forces:
    high = waves[name] > vdd / 2
    if high.any():
        print(f"{name[7:-1]} held from cycle {t[high.argmax()] / tref:.1f} "
              f"to cycle {t[len(t) - 1 - high[::-1].argmax()] / tref:.1f}")
    else:
        print(f"{name[7:-1]} never asserted")
print(f"flags raised in the last {SETTLE_WINDOW} cycles: {', '.join(raised) or 'none'}")
lock_time = loop.first_assertion(t, waves["v(lock)"], vdd)
print("lock output of the logic: "
      + (f"asserted at cycle {lock_time / tref:.0f}" if lock_time is not None
         else "not asserted within the run"))
print(f"locked = {int(holds)}")
for name in forces:
    high = (waves[name] > vdd / 2).astype(float)
    print(f"{name[7:-1]}_cycles = {np.trapezoid(high, t) / tref:.1f}")
if spe is None:
    print(f"no static phase error: an edge was lost in the last {SETTLE_WINDOW} cycles")
else:
    print(f"spe_ps = {abs(1e12 * spe):.2f}")
print(f"output_duty_pct = {duty:.2f}")
print(f"power_mw = {power:.3f}")
print(f"vctl_end_v = {waves['v(xtop.vctl)'][-1]:.4f}")
print(f"loop_analysis_s = {float(analysis[-1]):.1f}")
