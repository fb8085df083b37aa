# ----------------------------------------------------------------------------
# pole_post.py           loop gain and lag from the pump pulse runs
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tenon import loop, pole  # noqa: E402
from tenon.waves import read_wrdata  # noqa: E402

# The settled change is the mean of the last SETTLED cycles. Bias nodes are
# read half a period after each launch, when the pump pulse is over.
SETTLED = 3
BIAS = ["v(vctl)", "v(xline.vbn)", "v(xline.vbcas)", "v(xline.vbp)",
        "v(xline.xrep.pg)", "v(xcp.x)"]

run = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ["SIGNOFF_VDD"])
corner = os.environ.get("SIGNOFF_CORNER", "?")

deck = (run / "run.sp").read_text()
log = (run / "run.log").read_text(errors="replace")


def parameter(name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", deck, re.M)
    if not match:
        sys.exit(f"pole_post: no {name} in the deck")
    return float(match.group(1))


def printed(name):
    found = re.findall(rf"^{name}\s*=\s*([-0-9.eE+]+)\s*$", log, re.M)
    if not found:
        sys.exit(f"pole_post: the run printed no {name}")
    return float(found[-1])


if printed("measure_failures") != 0:
    sys.exit("pole_post: the deck reported a failed measure")

tref = 1e-6 / parameter("fref_mhz")
width = parameter("pulse_ps") * 1e-12
band = int(parameter("band"))
t_pulse = 1e-9 + printed("detector_shift_ns") * 1e-9 + parameter("before") * tref
kdl = printed("kdl_ns_per_v") * 1e-9

# ============================================================================
# Delay and bias nodes by cycle
# ============================================================================
# Delays are read on the differential taps, lifted to vdd/2, so a level
# shifter on a false operating point cannot void them.
taps = [(f"v(p{tap})", f"v(n{tap})") for tap in range(10)]
runs = {}
for kind in ("up", "dn", "base"):
    path = run / f"pole_{kind}.dat"
    if kind == "base" and not path.exists():
        continue
    waves = read_wrdata(path, [name for pair in taps for name in pair] + BIAS)
    lifted = [waves[p] - waves[n] + vdd / 2 for p, n in taps]
    paths, _ = loop.edge_paths(waves["time"], lifted, vdd)
    launch = paths[:, 0]
    runs[kind] = {"launch": launch, "delay": paths[:, -1] - paths[:, 0],
                  "waves": waves}

count = min(int(np.sum(r["launch"] > t_pulse - tref / 4)) for r in runs.values())
if count < SETTLED + 4:
    sys.exit(f"pole_post: only {count} cycles after the pulse")


def by_cycle(kind, values):
    return pole.cycle_values(runs[kind]["launch"], values, t_pulse, tref, count)


def node_by_cycle(kind, name):
    waves = runs[kind]["waves"]
    at = runs[kind]["launch"] + tref / 2
    return by_cycle(kind, np.interp(at, waves["time"], waves[name]))


delay = pole.odd_response(by_cycle("up", runs["up"]["delay"]),
                          by_cycle("dn", runs["dn"]["delay"]))
settled, share, relaxation, rms = pole.fit_lag(delay)
nodes = {name: pole.odd_response(node_by_cycle("up", name), node_by_cycle("dn", name))
         for name in BIAS}
vctl_step = float(np.mean(nodes["v(vctl)"][-SETTLED:]))

gain = -settled / width
gain_static = vctl_step / width * kdl
tau = -tref / np.log(relaxation) if 0 < relaxation < 1 else 0.0

# ============================================================================
# Report
# ============================================================================
print(f"pole run at {corner}: line, replica bias, detector and pump on transistors "
      f"(schematic netlists), band {band}, {1e-6 / tref:.0f} MHz, pulses of "
      f"+-{width * 1e12:.0f} ps at the lock point, {count} cycles from the pulse")
print("delay change by cycle, odd part (ps): "
      + " ".join(f"{1e12 * value:.2f}" for value in delay))
print("lag fit (ps): " + " ".join(
    f"{1e12 * value:.2f}" for value in pole.lag_model(settled, share, relaxation, count)))
for name in BIAS:
    change = nodes[name]
    final = np.mean(change[-SETTLED:])
    print(f"{name} change by cycle (mV): " + " ".join(f"{1e3 * value:.2f}" for value in change)
          + (f"  (share of its last: " + " ".join(f"{value / final:.3f}" for value in change[:4])
             + ")" if final != 0 else ""))
if "base" in runs:
    base = by_cycle("base", runs["base"]["delay"])
    even = (by_cycle("up", runs["up"]["delay"]) + by_cycle("dn", runs["dn"]["delay"])) / 2 - base
    print("delay change by cycle, even part (ps): "
          + " ".join(f"{1e12 * value:.2f}" for value in even))
    print(f"even_share = {np.max(np.abs(even)) / abs(settled):.4f}")
    print("base delay by cycle (Tref): " + " ".join(f"{value / tref:.5f}" for value in base))
print(f"settled_delay_ps = {1e12 * settled:.3f}")
print(f"gain = {gain:.4f}")
print(f"gain_static = {gain_static:.4f}")
print(f"share = {share:.4f}")
print(f"relaxation = {relaxation:.4f}")
print(f"lag_tau_ns = {1e9 * tau:.2f}")
print(f"fit_rms_share = {rms / abs(settled):.4f}")
print(f"pump_mv_per_ns = {1e3 * vctl_step / (width * 1e9):.3f}")
print(f"vctl_first_share = {nodes['v(vctl)'][0] / vctl_step:.4f}")
print(f"bandwidth_mhz = {1e-6 * pole.bandwidth(gain, share, relaxation, tref):.3f}")
print(f"bandwidth_first_order_mhz = {1e-6 * pole.bandwidth(gain, 1.0, 0.0, tref):.3f}")
