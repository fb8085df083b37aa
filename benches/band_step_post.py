# ----------------------------------------------------------------------------
# band_step_post.py      band steps, corrector disturbance and band history
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tenon import band_step, loop  # noqa: E402
from tenon.measure import crossings  # noqa: E402
from tenon.waves import read_wrdata  # noqa: E402

# A band change must follow a phi0 rise by under a quarter period. The
# corrector's controls are strobed at every phi0 rise, and their return is
# counted to within RETURN_MV of their final value. A settled delay moves by
# under SETTLED_PCT over its last three cycles.
RETURN_MV = 2.0
SETTLED_PCT = 0.1

run = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ["SIGNOFF_VDD"])
corner = os.environ.get("SIGNOFF_CORNER", "?")

deck = (run / "run.sp").read_text()
log = (run / "run.log").read_text(errors="replace")


def parameter(name):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", deck, re.M)
    if not found:
        sys.exit(f"band_step_post: no {name} in the deck")
    return float(found[-1])


def printed(name):
    found = re.findall(rf"^{name}\s*=\s*([-0-9.eE+]+)\s*$", log, re.M)
    if not found:
        sys.exit(f"band_step_post: the run printed no {name}")
    return float(found[-1])


SETTLE = int(parameter("settle"))
AFTER = int(parameter("after"))
HOLD = int(parameter("hold"))
SETTLED = int(parameter("settled"))
SETTLED80 = int(parameter("settled80"))
PER_CYCLE = parameter("per_cycle")

PHASES = [f"v(phi{tap})" for tap in range(10)]
BANDS = [f"v(band{bit})" for bit in range(3)]
NAMES = PHASES + BANDS + ["v(p0)", "v(n0)", "v(p9)", "v(n9)",
                          "v(xdcc.vctrlp)", "v(xdcc.vctrln)"]


class Run:
    """One run's waves, band changes, holds and edge paths, checked against its plan."""

    def __init__(self, name, fref_mhz, codes, later):
        self.name = name
        self.tref = 1e-6 / fref_mhz
        waves = read_wrdata(run / f"band_step_{name}.dat", NAMES)
        self.waves = waves
        self.t = waves["time"]
        self.rises = crossings(self.t, waves["v(phi0)"], vdd / 2, "rise")

        start, self.changes, after = band_step.band_changes(
            self.t, [waves[name] for name in BANDS], vdd)
        seen = [start] + after.tolist()
        if seen != list(codes):
            raise ValueError(f"{name}: band codes {seen}, planned {list(codes)}")
        self.lags = band_step.change_lags(self.changes, self.rises, self.tref / 4)

        # A hold may gain or lose one cycle where phi0 misses a rise, never more.
        self.spacing = np.round(np.diff(self.changes) / self.tref).astype(int)
        if np.any(np.abs(self.spacing - later) > 1):
            raise ValueError(f"{name}: changes {self.spacing.tolist()} cycles apart, "
                             f"planned {later}")

        # The last hold of a chain ends where its next change would come, or
        # at the end of the run, a lone hold at the last phi0 rise.
        end = self.rises[-1]
        if self.changes.size:
            end = min(self.changes[-1] + later * self.tref, self.t[-1])
        self.paths, _ = loop.edge_paths(self.t, [waves[name] for name in PHASES], vdd)
        self.bounds = np.concatenate(([self.t[0]], self.changes, [end]))


def fail(message):
    sys.exit(f"band_step_post: {message}")


# ============================================================================
# Part A: steps with the corrector in front
# ============================================================================
STEPS = [(0, 4), (3, 4), (0, 7)]
step_rows = []
for origin, target in STEPS:
    name = f"step_{origin}to{target}"
    try:
        step = Run(name, 80, [origin, target], AFTER)
    except ValueError as error:
        fail(f"{name}: {error}")
    waves, t, tref = step.waves, step.t, step.tref

    # The step starts at the phi0 rise that clocks the change: the bits'
    # edges already reach the taps before the last of them crosses vdd/2.
    t_change = step.changes[0]
    t_step = step.rises[step.rises < t_change][-1]
    row = {"name": name, "lag_ns": 1e9 * step.lags[0]}
    try:
        for tap in (0, 9):
            falls = crossings(t, waves[f"v(phi{tap})"], vdd / 2, "fall")
            row[f"phi{tap}_gap"], missing = band_step.fall_gaps(falls, t_step, t[-1], tref)
            row[f"phi{tap}_missing"] = missing
        # A step to a slower band also widens phi9's gaps with no edge lost,
        # so its missing falls are the edges lost in the line.
        row["phi9_missing"] = band_step.lost_edges(step.paths, t_step, tref)

        before = step.rises[step.rises <= t_step][-4:]
        after = step.rises[step.rises > t_step]
        strobes = []
        for control in ("vctrlp", "vctrln"):
            wave = waves[f"v(xdcc.{control})"]
            level = np.interp(before, t, wave)
            values = np.interp(after, t, wave)
            row[f"{control}_mv"] = 1e3 * band_step.excursion(values, level[-1])
            row[f"{control}_drift_mv"] = 1e3 * (level[-1] - level[0])
            strobes.append(1e3 * values)
        # Controls that never come to rest (phi0 losing edges) read as one
        # cycle past the run.
        try:
            row["return_cycles"] = band_step.return_cycles(strobes, RETURN_MV)
            row["at_rest"] = 1
        except ValueError:
            row["return_cycles"] = AFTER + 1
            row["at_rest"] = 0

        last = (t > t_step - tref) & (t <= t_step)
        later = t > t_step
        for tap in (0, 9):
            common = (waves[f"v(p{tap})"] + waves[f"v(n{tap})"]) / 2
            row[f"cm{tap}_before"] = float(common[last].min())
            row[f"cm{tap}_after"] = float(common[later].min())
    except ValueError as error:
        fail(f"{name}: {error}")
    step_rows.append(row)

# ============================================================================
# Part B: line delay by band history
# ============================================================================
# 40 MHz chains from band 0 and band 7, every band settled from the
# operating point, then band 0 at 80 MHz from 4 and from 1
chains = {0: [0 if k % 2 == 0 else b for b in range(1, 8) for k in range(2)],
          7: [7 if k % 2 == 0 else b for b in range(7) for k in range(2)]}
history = {}
first_edges = {}
settled = {}
drifts = {}
try:
    for origin, codes in chains.items():
        chain = Run(f"hist40_from{origin}", 40, codes, HOLD)
        targets = range(1, len(codes), 2)
        delays, _ = band_step.hold_delays(chain.paths, chain.bounds, targets)
        firsts, _ = band_step.hold_delays(chain.paths, chain.bounds, targets, last=False)
        for index, delay, first in zip(targets, delays, firsts):
            history[(40, codes[index], origin)] = delay / chain.tref
            first_edges[(40, codes[index], origin)] = first / chain.tref

    for band in range(8):
        alone = Run(f"settled40_b{band}", 40, [band], SETTLED)
        delays = band_step.hold_delays(alone.paths, alone.bounds)[0]
        rows = alone.paths[alone.paths[:, -1] < alone.bounds[-1]]
        drifts[(40, band)] = band_step.drift(rows[:, -1] - rows[:, 0])
        settled[(40, band)] = delays[-1] / alone.tref

    # band 4 may not pass the clock at 80 MHz, so its holds are not read
    chain = Run("hist80", 80, [4, 0, 1, 0], HOLD)
    delays, _ = band_step.hold_delays(chain.paths, chain.bounds, [1, 3])
    firsts, _ = band_step.hold_delays(chain.paths, chain.bounds, [1, 3], last=False)
    for origin, delay, first in zip((4, 1), delays, firsts):
        history[(80, 0, origin)] = delay / chain.tref
        first_edges[(80, 0, origin)] = first / chain.tref

    alone = Run("settled80_b0", 80, [0], SETTLED80)
    delays = band_step.hold_delays(alone.paths, alone.bounds)[0]
    rows = alone.paths[alone.paths[:, -1] < alone.bounds[-1]]
    drifts[(80, 0)] = band_step.drift(rows[:, -1] - rows[:, 0])
    settled[(80, 0)] = delays[-1] / alone.tref
except ValueError as error:
    fail(str(error))

unsettled = {key: value for key, value in drifts.items() if abs(value) >= SETTLED_PCT}
if unsettled:
    fail("delay still moves by " + ", ".join(
        f"{value:+.3f}% in band {band} at {fref} MHz" for (fref, band), value in unsettled.items())
        + f" over the last three cycles, against {SETTLED_PCT}%")

differences = {key: band_step.difference_pct(value, settled[key[:2]])
               for key, value in history.items()}
first_differences = {key: band_step.difference_pct(value, settled[key[:2]])
                     for key, value in first_edges.items()}

# ============================================================================
# Report
# ============================================================================
print(f"band_step run at {corner}: line, replica bias, level shifters, corrector and kit "
      f"band registers on transistors (schematic netlists), vctl held at vmid "
      f"({printed('vmid_v'):.4f} V) through 1 kohm onto the loop capacitor, step limit "
      f"tref/{PER_CYCLE:.0f}")
print(f"steps at 80 MHz through the corrector: {SETTLE} cycles in the first band, "
      f"{AFTER} after the step; controls strobed at each phi0 rise")
print("step       lag   phi0 gap  miss  phi9 gap  miss  vctrlp  vctrln  return  "
      "cm0 before/after  cm9 before/after")
for row in step_rows:
    print(f"{row['name']:<10} {row['lag_ns']:4.2f}  {row['phi0_gap']:8.3f}  {row['phi0_missing']:4d}"
          f"  {row['phi9_gap']:8.3f}  {row['phi9_missing']:4d}  {row['vctrlp_mv']:+6.1f}"
          f"  {row['vctrln_mv']:+6.1f}  {row['return_cycles']:6d}  {row['cm0_before']:.4f}/"
          f"{row['cm0_after']:.4f}  {row['cm9_before']:.4f}/{row['cm9_after']:.4f}")
for row in step_rows:
    name = row["name"]
    print(f"{name}_change_lag_ns = {row['lag_ns']:.3f}")
    for tap in (0, 9):
        print(f"{name}_phi{tap}_gap_cycles = {row[f'phi{tap}_gap']:.3f}")
        print(f"{name}_phi{tap}_missing = {row[f'phi{tap}_missing']}")
    for control in ("vctrlp", "vctrln"):
        print(f"{name}_{control}_excursion_mv = {row[f'{control}_mv']:.2f}")
        print(f"{name}_{control}_drift_before_mv = {row[f'{control}_drift_mv']:.2f}")
    print(f"{name}_dcc_at_rest = {row['at_rest']}")
    print(f"{name}_dcc_return_cycles = {row['return_cycles']}")
    for tap in (0, 9):
        print(f"{name}_cm{tap}_before_v = {row[f'cm{tap}_before']:.4f}")
        print(f"{name}_cm{tap}_min_v = {row[f'cm{tap}_after']:.4f}")
print(f"dead_cycles_max = {max(max(r['phi0_gap'], r['phi9_gap']) for r in step_rows):.3f}")
print(f"missing_falls_max = {max(max(r['phi0_missing'], r['phi9_missing']) for r in step_rows)}")
print(f"dcc_excursion_max_mv = "
      f"{max(max(abs(r['vctrlp_mv']), abs(r['vctrln_mv'])) for r in step_rows):.2f}")
print(f"dcc_return_cycles_max = {max(r['return_cycles'] for r in step_rows)}")
print(f"cm_min_v = {min(min(r['cm0_after'], r['cm9_after']) for r in step_rows):.4f}")

print(f"history: delay phi0 fall to phi9 fall in reference periods at the end of a "
      f"{HOLD}-cycle hold after {HOLD} cycles in the origin, and in % of the band held "
      f"{SETTLED} cycles (40 MHz) or {SETTLED80} cycles (80 MHz) from the operating point; "
      f"first: the first edge wholly inside the hold, in %")
print("MHz  band  settled   origin  end      (%)      first (%)   settled drift (%)")
for (fref, band, origin), value in sorted(history.items()):
    print(f"{fref:3d}   {band}    {settled[(fref, band)]:.5f}   {origin}    {value:.5f}  "
          f"{differences[(fref, band, origin)]:+.3f}   {first_differences[(fref, band, origin)]:+.3f}"
          f"      {drifts[(fref, band)]:+.4f}")
for band in range(8):
    print(f"settled_delay_tref_b{band} = {settled[(40, band)]:.5f}")
print(f"settled_delay80_tref_b0 = {settled[(80, 0)]:.5f}")
for (fref, band, origin), value in differences.items():
    print(f"history{fref}_b{band}_from{origin}_pct = {value:.4f}")
worst40 = max((abs(v) for k, v in differences.items() if k[0] == 40))
worst80 = max((abs(v) for k, v in differences.items() if k[0] == 80))
print(f"history40_pct_max = {worst40:.4f}")
print(f"history80_pct_max = {worst80:.4f}")
print(f"history_pct_max = {max(worst40, worst80):.4f}")
print(f"history_first_pct_max = {max(abs(v) for v in first_differences.values()):.4f}")
print(f"settled_drift_pct_max = {max(abs(v) for v in drifts.values()):.4f}")

# CPU time of each part
marks = [printed("cpu_step_s"), printed("cpu_b40_s"), printed("cpu_s")]
print(f"cpu_part_a_s = {marks[0]:.1f}")
print(f"cpu_part_b40_s = {marks[1] - marks[0]:.1f}")
print(f"cpu_part_b80_s = {marks[2] - marks[1]:.1f}")
