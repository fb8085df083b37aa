# ----------------------------------------------------------------------------
# step_post.py           force_up and delay after a 40 to 80 MHz step
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tenon import loop  # noqa: E402
from tenon.waves import read_wrdata  # noqa: E402

# The logic takes a line as dead after two synchroniser flops and four
# unchanged tail comparisons, and acts on three identical decodes, so
# force_up must rise within FORCE_UP_BY cycles of the step (one of margin).
# The override must then shorten the line by at least the plan's smallest
# step of 0.015 Tref a cycle on average.
FORCE_UP_BY = 10
STEP_MIN = 0.015

run = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ["SIGNOFF_VDD"])
corner = os.environ.get("SIGNOFF_CORNER", "?")

deck = (run / "run.sp").read_text()


def parameter(name):
    match = re.search(rf"\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", deck, re.M)
    if not match:
        sys.exit(f"step_post: no {name} in the deck")
    return float(match.group(1))


tref = 1e-6 / parameter("fref_mhz")
tstart = 1e-6 / parameter("fstart_mhz")
before = parameter("before")
t_step = tstart / 4 + before * tstart

phases = [f"v(xtop.phi{tap})" for tap in range(10)]
names = phases + ["v(xtop.force_up)", "v(xtop.force_dn)", "v(xtop.vctl)"]
waves = read_wrdata(run / "step.dat", names)
t = waves["time"]
vctl = waves["v(xtop.vctl)"]

# ============================================================================
# Line delay from the deepest live tap
# ============================================================================
tap, launch, delays = loop.live_tap_delays(t, [waves[name] for name in phases], vdd)

# ============================================================================
# Override
# ============================================================================
up = waves["v(xtop.force_up)"] > vdd / 2
dn = waves["v(xtop.force_dn)"] > vdd / 2
if not up.any():
    t_up = None
    held = False
else:
    t_up = t[up.argmax()]
    held = bool(np.all(up[t >= t_up]))

during = launch >= t_up if t_up is not None else np.zeros(launch.size, dtype=bool)
change = None
step = None
if np.count_nonzero(during) >= 2:
    change = delays[during][-1] - delays[during][0]
    step = -change / tref / (np.count_nonzero(during) - 1)

passed = (t_up is not None and t_up > t_step
          and (t_up - t_step) / tref <= FORCE_UP_BY and held
          and step is not None and step >= STEP_MIN)

# ============================================================================
# Report
# ============================================================================
print(f"step run at {corner}: whole loop on transistors (schematic netlists), band 5 "
      f"at its 40 MHz lock point, {before:.0f} cycles at {1e-6 / tstart:.0f} MHz, then "
      f"{(t[-1] - t_step) / tref:.0f} at {1e-6 / tref:.0f} MHz; cycles count from the step")
print(f"line delay estimated from phi{tap}, the deepest tap that passed every edge")
print("launch cycle: " + " ".join(f"{(time - t_step) / tref:.1f}" for time in launch))
print("line delay by cycle (80 MHz periods): " + " ".join(f"{d / tref:.3f}" for d in delays))
for name, high in (("force_up", up), ("force_dn", dn)):
    if high.any():
        print(f"{name} held from cycle {(t[high.argmax()] - t_step) / tref:.1f} "
              f"to cycle {(t[len(t) - 1 - high[::-1].argmax()] - t_step) / tref:.1f}")
    else:
        print(f"{name} never asserted")
if t_up is not None:
    print(f"force_up_cycle = {(t_up - t_step) / tref:.1f}")
    print(f"vctl_rise_mv = {1e3 * (vctl[-1] - np.interp(t_up, t, vctl)):.1f}")
if step is not None:
    print(f"delay_change_tref = {change / tref:.4f}")
    print(f"step_tref = {step:.4f}")
print(f"force_up_ok = {int(passed)}")
analysis = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)",
                 (run / "run.log").read_text(errors="replace"))
if not analysis:
    sys.exit("step_post: ngspice printed no analysis time")
print(f"step_analysis_s = {float(analysis[-1]):.1f}")
