# ----------------------------------------------------------------------------
# acquire_post.py        band search, lock and power of an acquisition
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tenon import loop  # noqa: E402
from tenon.waves import read_wrdata  # noqa: E402

# lock test of the loop bench
SETTLE_WINDOW = 10
SETTLE_TOLERANCE = 20e-12
LOCK_LIMIT = 60e-12

# sequencer of the logic
SEARCH_STEPS = 3
STEP_CYCLES = 12

POWER_CYCLES = 10
VCTL_CYCLES = 20

run = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ["SIGNOFF_VDD"])

deck = (run / "run.sp").read_text()
match = re.search(r"\.param\s+fref_mhz\s*=\s*([0-9.eE+-]+)", deck)
if not match:
    sys.exit("acquire_post: no fref_mhz in the deck")
tref = 1e-6 / float(match.group(1))

phases = [f"v(xtop.phi{tap})" for tap in range(10)]
forces = ["v(xtop.force_up)", "v(xtop.force_dn)"]
flags = forces + ["v(xtop.rail_lo)", "v(xtop.rail_hi)"]
bits = [f"v(xtop.band{bit})" for bit in range(3)]
states = ["v(xtop.vctl_preset)", "v(xtop.pd_rst)", "v(xtop.ovr)", "v(cal_fail)"]
controls = ["v(xtop.vctl)", "v(xtop.xdcc.vctrlp)", "v(xtop.xdcc.vctrln)"]
names = phases + flags + bits + states + controls + ["v(lock)", "i(vsupply)"]
waves = read_wrdata(run / "acquire.dat", names)
t = waves["time"]

# ============================================================================
# Phase error and state by cycle
# ============================================================================
paths, periods = loop.edge_paths(t, [waves[name] for name in phases], vdd)
errors = paths[:, -1] - paths[:, 0] - periods
launch = paths[:, 0]
decided = loop.comparison_ends(paths, periods)
cycle = np.floor(launch / tref).astype(int)

codes = loop.band_codes(t, [waves[name] for name in bits], launch, vdd)
preset = np.interp(launch, t, waves["v(xtop.vctl_preset)"]) > vdd / 2

# ============================================================================
# Band search
# ============================================================================
# A run with no whole search still reports the rest, and fails at the end.
try:
    steps = loop.search_steps(codes, preset, SEARCH_STEPS, STEP_CYCLES)
    search_error = None
except ValueError as error:
    steps = []
    search_error = str(error)

# The error of each step is that of its last comparison decided before the
# band or the preset changed. A comparison still in the line at the change
# runs partly in the next band.
step_rows = []
for first, last, code in steps:
    end = loop.first_change(t, [waves[name] for name in bits + ["v(xtop.vctl_preset)"]],
                            vdd, launch[last])
    inside = np.flatnonzero(decided[first:last + 1] <= (t[-1] if end is None else end))
    if inside.size == 0:
        sys.exit(f"acquire_post: no comparison of the step from cycle {cycle[first]} "
                 f"was decided before it ended")
    step_rows.append(first + int(inside[-1]))

# ============================================================================
# Lock
# ============================================================================
quiet_from = [loop.quiet(t, [waves[name] for name in flags], vdd, start) for start in launch]
hold = loop.lock_start(errors, SETTLE_WINDOW, SETTLE_TOLERANCE, LOCK_LIMIT, quiet_from)
lock_time = loop.first_assertion(t, waves["v(lock)"], vdd)

settled_errors = errors[-SETTLE_WINDOW:]
spe = None
if np.all(np.isfinite(settled_errors)):
    spe = loop.static_phase_error(settled_errors, SETTLE_WINDOW)

vctl = loop.mean_over_periods(t, waves["v(xtop.vctl)"], t[-1] - VCTL_CYCLES * tref, tref)
power = loop.power_mw(t, waves["i(vsupply)"], vdd, t[-1] - POWER_CYCLES * tref, tref)

log = (run / "run.log").read_text(errors="replace")
analysis = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
if not analysis:
    sys.exit("acquire_post: ngspice printed no analysis time")

# ============================================================================
# Report
# ============================================================================
def error_text(row):
    if np.isfinite(errors[row]):
        return f"{1e12 * errors[row]:.1f} ps ({errors[row] / periods[row] + 1:.4f} Tref)"
    reached = int(np.flatnonzero(np.isfinite(paths[row]))[-1])
    return f"edge lost after phi{reached}"


def level(name):
    return int(waves[name][-1] > vdd / 2)


print(f"{errors.size} comparisons launched from cycle {cycle[0]} to {cycle[-1]} "
      f"(cycle n runs from n to n + 1 Tref)")
print("launch cycle: " + " ".join(str(value) for value in cycle))
print("band by cycle: " + " ".join(str(code) for code in codes))
print("phase error by cycle (ps): "
      + " ".join("lost" if np.isnan(e) else f"{1e12 * e:.1f}" for e in errors))
print("vctl by cycle (V): "
      + " ".join(f"{v:.3f}" for v in np.interp(launch, t, waves["v(xtop.vctl)"])))

changes = np.flatnonzero(np.diff(codes)) + 1
print("band changes (first launch in the new band): "
      + (", ".join(f"{codes[row - 1]} to {codes[row]} at cycle {cycle[row]}" for row in changes)
         or "none"))
for number, ((first, last, code), row) in enumerate(zip(steps, step_rows), 1):
    print(f"search step {number}: band {code} ({code:03b}) from cycle {cycle[first]} to "
          f"{cycle[last]}, last comparison decided in the step launched at cycle {cycle[row]}: "
          f"{error_text(row)}")
if search_error:
    print(f"no band search found: {search_error}")
else:
    release = steps[-1][1] + 1
    print(f"preset released for the launch at cycle {cycle[release]} in band {codes[release]}")

if hold is None:
    print(f"one-period lock within {1e12 * LOCK_LIMIT:.0f} ps: not held at the end of the run")
else:
    print(f"one-period lock within {1e12 * LOCK_LIMIT:.0f} ps held from cycle {cycle[hold]} "
          f"(every {SETTLE_WINDOW}-cycle window from there passes the loop bench's test)")
print("lock output of the logic: "
      + (f"asserted in cycle {int(lock_time // tref)}" if lock_time is not None
         else "not asserted within the run"))
print("at the end: band {}, vctl_preset {}, pd_rst {}, ovr {}, force_up {}, force_dn {}, "
      "rail_lo {}, rail_hi {}, cal_fail {}, lock {}".format(
          codes[-1], *(level(name) for name in states[:3] + forces + flags[2:]),
          level("v(cal_fail)"), level("v(lock)")))
print(f"vctl over the last {VCTL_CYCLES} cycles: {vctl:.4f} V")
print("controls at the end: " + ", ".join(f"{name[2:-1]} {waves[name][-1]:.3f} V"
                                          for name in controls))

for number, ((first, last, code), row) in enumerate(zip(steps, step_rows), 1):
    print(f"search_band_{number} = {code}")
    if np.isfinite(errors[row]):
        print(f"search_error_{number}_ps = {1e12 * errors[row]:.1f}")
print(f"final_band = {codes[-1]}")
print(f"locked = {int(hold is not None)}")
if hold is not None:
    print(f"lock_hold_cycle = {cycle[hold]}")
if lock_time is not None:
    print(f"lock_output_cycle = {int(lock_time // tref)}")
print(f"vctl_lock_v = {vctl:.4f}")
if spe is None:
    print(f"no static phase error: an edge was lost in the last {SETTLE_WINDOW} cycles")
else:
    print(f"spe_signed_ps = {1e12 * spe:.2f}")
    print(f"spe_ps = {abs(1e12 * spe):.2f}")
print(f"power_mw = {power:.3f}")
print(f"acquire_analysis_s = {float(analysis[-1]):.1f}")
if search_error:
    sys.exit("acquire_post: no band search of the expected length before the preset release")
