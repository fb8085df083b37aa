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

# The loop holds lock when its last SETTLE_WINDOW detector comparisons lie
# within SETTLE_TOLERANCE of their mean, with no override and vctl inside the
# monitor's window over those cycles. The logic's own lock output needs 64
# such cycles, longer than the run, so it is reported and not judged here.
SETTLE_WINDOW = 10
SETTLE_TOLERANCE = 20e-12
POWER_CYCLES = 10

run = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ["SIGNOFF_VDD"])
corner = os.environ.get("SIGNOFF_CORNER", "?")

deck = (run / "run.sp").read_text()
match = re.search(r"\.param\s+fref_mhz\s*=\s*([0-9.eE+-]+)", deck)
if not match:
    sys.exit("loop_post: no fref_mhz in the deck")
tref = 1e-6 / float(match.group(1))

flags = ["v(xtop.force_up)", "v(xtop.force_dn)", "v(xtop.rail_lo)", "v(xtop.rail_hi)"]
names = ["v(xtop.phi0)", "v(xtop.phi9)", "v(lock)", "v(xtop.vctl)", "v(clk_out)",
         "i(vsupply)", "v(xtop.pd_rst)"] + flags
waves = read_wrdata(run / "loop.dat", names)
t = waves["time"]

# ============================================================================
# Phase error and lock
# ============================================================================
errors = loop.phase_errors(t, waves["v(xtop.phi0)"], waves["v(xtop.phi9)"], vdd)
spe = loop.static_phase_error(errors, SETTLE_WINDOW)
is_settled = loop.settled(errors, SETTLE_WINDOW, SETTLE_TOLERANCE)

t_window = t[-1] - SETTLE_WINDOW * tref
recent = t >= t_window
raised = [name for name in flags if np.any(waves[name][recent] > vdd / 2)]
holds = is_settled and not raised

# ============================================================================
# Duty and power over the last cycles
# ============================================================================
t_from = t[-1] - POWER_CYCLES * tref
duty = loop.output_duty(t, waves["v(clk_out)"], vdd, t_from)
power = loop.power_mw(t, waves["i(vsupply)"], vdd, t_from, tref)

log = (run / "run.log").read_text(errors="replace")
cpu = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
if not cpu:
    sys.exit("loop_post: ngspice printed no analysis time")

# ============================================================================
# Report
# ============================================================================
print(f"loop run at {corner}: whole loop on transistors (schematic netlists), "
      f"{len(errors)} detector comparisons over {t[-1] / tref:.0f} reference cycles")
print("phase error by cycle (ps): " + " ".join(f"{1e12 * e:.1f}" for e in errors))
for name in flags[:2]:
    high = waves[name] > vdd / 2
    if high.any():
        print(f"{name[7:-1]} held from cycle {t[high.argmax()] / tref:.1f} "
              f"to cycle {t[len(t) - 1 - high[::-1].argmax()] / tref:.1f}")
print(f"flags raised in the last {SETTLE_WINDOW} cycles: {', '.join(raised) or 'none'}")
lock_high = waves["v(lock)"] > vdd / 2
print("lock output of the logic: "
      + (f"asserted at cycle {t[lock_high.argmax()] / tref:.0f}" if lock_high.any()
         else "not asserted within the run"))
print(f"locked = {int(holds)}")
print(f"spe_ps = {abs(1e12 * spe):.2f}")
print(f"output_duty_pct = {duty:.2f}")
print(f"power_mw = {power:.3f}")
print(f"vctl_end_v = {waves['v(xtop.vctl)'][-1]:.4f}")
print(f"loop_cpu_s = {float(cpu[-1]):.1f}")
