# ----------------------------------------------------------------------------
# model.py               sampled loop model fitted to the block benches
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

import control
import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from tenon.waves import read_figures  # noqa: F401, the fit reads bench logs through it

BANDS = 8
LEVELS = 9
LOCK_ERROR_S = 60e-12

def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError("bench output lacks " + ", ".join(missing))
    values = [figures[name] for name in names]
    bad = [name for name, value in zip(names, values) if not math.isfinite(value)]
    if bad:
        raise ValueError("bench output has no finite value for " + ", ".join(bad))
    return values


# ============================================================================
# Delay line
# ============================================================================

@dataclass
class Line:
    """phi0-to-phi9 delay D(band, vctl), and the delay in periods above
    which the line stops passing the clock."""
    levels: np.ndarray
    delays: np.ndarray
    dead_periods: float
    curves: list = field(init=False, repr=False)

    def __post_init__(self):
        self.curves = []
        for band in range(BANDS):
            ok = np.isfinite(self.delays[band]) & (self.delays[band] > 0)
            if np.count_nonzero(ok) < 3:
                raise ValueError(f"band {band} has fewer than three delay points")
            # the window's ends may cross 0.4 V or 1.3 V at some corners
            order = np.argsort(self.levels[band][ok], kind="stable")
            v = self.levels[band][ok][order]
            log_delay = np.log(self.delays[band][ok][order])
            if np.any(np.diff(v) <= 0):
                raise ValueError(f"band {band}: two delays at one control level")
            if np.any(np.diff(log_delay) > 0):
                raise ValueError(f"band {band}: delay does not fall as vctl rises")
            self.curves.append((v[0], v[-1], PchipInterpolator(v, log_delay)))

    def delay(self, band, vctl):
        """Delay in seconds; infinite below the lowest level with an edge."""
        low, high, curve = self.curves[band]
        if vctl < low:
            return math.inf
        return float(math.exp(curve(min(vctl, high))))

    def gain(self, band, vctl):
        """Kdl = dD/dvctl in s/V (negative)."""
        low, high, curve = self.curves[band]
        vctl = min(max(vctl, low), high)
        return float(math.exp(curve(vctl)) * curve(vctl, 1))

    def vctl_for(self, band, delay):
        """Control voltage for a delay, or None outside the band's range."""
        low, high, _ = self.curves[band]
        if not self.delay(band, high) <= delay <= self.delay(band, low):
            return None
        return brentq(lambda v: self.delay(band, v) - delay, low, high, xtol=1e-7)

    def alive(self, band, vctl, tref):
        return self.delay(band, vctl) < self.dead_periods * tref


def fit_line(figures):
    """Line from the model_line bench: nine levels a band, the dead limit
    from band 1 stepped up from 0 V at 80 MHz."""
    levels = np.zeros((BANDS, LEVELS))
    delays = np.zeros((BANDS, LEVELS))
    for band in range(BANDS):
        for k in range(LEVELS):
            v, d = need(figures, f"band{band}_level{k}_v", f"band{band}_level{k}_delay_ns")
            levels[band, k] = v
            delays[band, k] = d * 1e-9 if d > 0 else math.nan

    tref = 12.5e-9
    swings = need(figures, *[f"dead_step{k}_swing_v" for k in range(8)])
    # the line's taps swing well inside the rails, so a step counts as dead
    # when its swing is under half of the largest step's
    top = max(swings)
    if top < 0.1:
        raise ValueError(f"dead-limit run: no step swings, largest {top:.3f} V")
    steps = np.arange(8) * 0.1
    dead = [v for v, swing in zip(steps, swings) if swing < top / 2]
    line = Line(levels, delays, math.inf)
    if dead:
        # the last dead step's delay; alive steps above it must not be dead
        last = max(dead)
        limit = line.delay(1, last) / tref
        if not math.isfinite(limit):
            limit = line.delay(1, line.curves[1][0]) / tref
        line.dead_periods = limit
    return line


# ============================================================================
# Detector, pump and bias
# ============================================================================

@dataclass
class Pump:
    """Charge a comparison puts on the loop capacitor, as a vctl step."""
    levels: tuple
    icp: tuple
    offset_s: float
    cf: float
    guard_s: float
    override_up_v: float
    override_dn_v: float
    gap_v: dict

    def current(self, vctl):
        return float(np.interp(vctl, self.levels, self.icp))

    def step(self, vctl, error_s):
        """vctl step of one comparison; error_s > 0 when phi9 falls late.
        The guard ends a pulse that outlasts it."""
        error = min(max(error_s, -self.guard_s), self.guard_s)
        return self.current(vctl) * (error - self.offset_s) / self.cf

    def gap_step(self, tref, held_high):
        """Net vctl change through four missing reference pulses."""
        level = 1 if held_high else 0
        slow = self.gap_v[(40, level)]
        fast = self.gap_v[(80, level)]
        share = (tref - 12.5e-9) / 12.5e-9
        return fast + (slow - fast) * min(max(share, 0.0), 1.0)


def fit_pump(pump, bias):
    """Pump from the pump bench, scaled to the bias block's ib_cp, whose
    mirror the pump bench replaces with a PTAT stand-in."""
    icp_lo, icp_mid, icp_hi, ibp = need(pump, "icp_lo_ua", "icp_ua", "icp_hi_ua", "ibp_ua")
    offset, up_mv, dn_mv, up_fc = need(pump, "offset_ps", "override_up_mv",
                                       "override_dn_mv", "override_up_fc")
    ib_cp, vmid = need(bias, "ib_cp_ua", "vmid_v")
    guards = need(pump, *[f"guard_{f}_{h}_ns" for f in (80, 40) for h in (1, 0)])
    gaps = {(f, h): need(pump, f"gap_{f}_{h}_net_v")[0] for f in (80, 40) for h in (1, 0)}
    if ibp <= 0 or up_mv <= 0:
        raise ValueError("pump bench gives no stand-in current or override step")

    scale = ib_cp / ibp
    cf = up_fc / up_mv * 1e-12
    return Pump(levels=(0.4, vmid, 1.3),
                icp=tuple(i * 1e-6 * scale for i in (icp_lo, icp_mid, icp_hi)),
                offset_s=offset * 1e-12,
                cf=cf,
                guard_s=float(np.mean(guards)) * 1e-9,
                override_up_v=up_mv * 1e-3,
                override_dn_v=-dn_mv * 1e-3 if dn_mv < 0 else dn_mv * 1e-3,
                gap_v=gaps)


@dataclass
class Bias:
    vmid: float
    vref_lo: float
    vref_hi: float
    preset_tau_s: float
    vdd: float


def fit_bias(bias):
    """Window levels, and the preset to vmid as one time constant: the bias
    bench times the preset from 0 V to 5 mV short of vmid."""
    vmid, lo, hi, settle, vdd = need(bias, "vmid_v", "vref_lo_v", "vref_hi_v",
                                     "preset_settle_ns", "vdd_v")
    if not 0 < lo < vmid < hi < vdd or settle <= 0:
        raise ValueError("bias bench levels out of order")
    return Bias(vmid, lo, hi, settle * 1e-9 / math.log(vmid / 5e-3), vdd)


# ============================================================================
# Loop
# ============================================================================

@dataclass
class Loop:
    line: Line
    pump: Pump
    bias: Bias

    def loop_gain(self, band, vctl):
        """g = Icp Kdl / Cf, the share of a phase error removed a cycle."""
        return -self.line.gain(band, vctl) * self.pump.current(vctl) / self.pump.cf

    def loop_gain_locked(self, band, vctl, tref):
        """g of the band locked at vctl, where drift has moved its delay to
        the period: Kdl = Tref d(ln D)/dvctl."""
        return -tref * self.line.gain(band, vctl) / self.line.delay(band, vctl) \
            * self.pump.current(vctl) / self.pump.cf

    def next_vctl(self, vctl, band, tref, preset, force_up, force_dn, ovr, pd_rst, paired):
        """vctl one comparison later. A dead line leaves phi0's falls
        unpaired, so the detector gives guarded up pulses."""
        if preset:
            decay = math.exp(-tref / self.bias.preset_tau_s)
            vctl = self.bias.vmid + (vctl - self.bias.vmid) * decay
        elif ovr and force_up:
            vctl += self.pump.override_up_v
        elif ovr and force_dn:
            vctl -= self.pump.override_dn_v
        elif not pd_rst:
            if self.line.alive(band, vctl, tref):
                error = self.line.delay(band, vctl) - paired * tref
            else:
                error = self.pump.guard_s
            vctl += self.pump.step(vctl, error)
        return min(max(vctl, 0.0), self.bias.vdd)

    def phase_step(self, band, tref, error0, cycles):
        """Phase errors a cycle from error0, detector released, no override."""
        vctl = self.line.vctl_for(band, tref + error0)
        if vctl is None:
            raise ValueError(f"band {band} cannot reach an error of {error0 * 1e12:.0f} ps")
        errors = []
        for _ in range(cycles):
            errors.append(self.line.delay(band, vctl) - tref)
            vctl = self.next_vctl(vctl, band, tref, False, False, False, False, False, 1)
        return np.array(errors)


def bandwidth(g, tref):
    """-3 dB bandwidth in Hz of the sampled loop e[k+1] = (1 - g) e[k].

    |H| at the Nyquist frequency is g / (2 - g), so from g = 2 / (1 + sqrt 2),
    about 0.83, the response never falls 3 dB below its DC value before
    fref / 2. The bandwidth is then given as fref / 2, the most that a loop
    sampled once a period can show.
    """
    if not 0 < g < 2:
        raise ValueError(f"loop gain {g} outside the stable range")
    loop = control.tf([g], [1, g - 1], dt=tref)
    nyquist = 0.5 / tref
    drop = lambda w: abs(loop(np.exp(1j * w * tref))) - abs(loop(1.0)) / math.sqrt(2)
    if drop(2 * math.pi * nyquist) >= 0:
        return nyquist
    return brentq(drop, 1e3, 2 * math.pi * nyquist) / (2 * math.pi)


def locking_bands(line, bias, tref):
    """Bands whose delay inside the window spans the period."""
    return [band for band in range(BANDS)
            if line.delay(band, bias.vref_hi) <= tref <= line.delay(band, bias.vref_lo)]


def agreement_pct(model_errors, transistor_errors):
    """Largest difference of two phase-step responses, as a share of the step."""
    model_errors = np.asarray(model_errors, dtype=float)
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    if model_errors.size != transistor_errors.size or model_errors.size < 2:
        raise ValueError("responses differ in length or are too short")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(transistor_errors))):
        raise ValueError("a response holds a non-finite error")
    step = abs(transistor_errors[0])
    if step == 0:
        raise ValueError("the transistor response starts with no error")
    return 100 * float(np.max(np.abs(model_errors - transistor_errors))) / step


def decay(errors, comparisons):
    """Ratios e[k+1] / e[k] over the first comparisons + 1 errors, and the
    geometric mean of their magnitudes. A ratio keeps its sign, so an error
    that crosses zero shows as a negative ratio."""
    errors = np.asarray(errors, dtype=float)
    if comparisons < 1:
        raise ValueError(f"a decay needs at least one ratio, not {comparisons}")
    if errors.ndim != 1 or errors.size < comparisons + 1:
        raise ValueError(f"{comparisons} ratios need {comparisons + 1} errors, "
                         f"not {errors.size}")
    errors = errors[:comparisons + 1]
    if not np.all(np.isfinite(errors)):
        raise ValueError("the errors hold a non-finite value")
    if np.any(errors == 0):
        raise ValueError("an error of zero has no ratio")
    ratios = errors[1:] / errors[:-1]
    return ratios, float(np.prod(np.abs(ratios)) ** (1 / comparisons))


# ============================================================================
# Fitted loop as a file
# ============================================================================

def loop_to_json(loop):
    line, pump, bias = loop.line, loop.pump, loop.bias
    return {
        "line": {"levels": line.levels.tolist(),
                 "delays": [[d if math.isfinite(d) else None for d in row] for row in line.delays],
                 "dead_periods": line.dead_periods if math.isfinite(line.dead_periods) else None},
        "pump": {"levels": list(pump.levels), "icp": list(pump.icp), "offset_s": pump.offset_s,
                 "cf": pump.cf, "guard_s": pump.guard_s, "override_up_v": pump.override_up_v,
                 "override_dn_v": pump.override_dn_v,
                 "gap_v": [[f, h, v] for (f, h), v in pump.gap_v.items()]},
        "bias": vars(bias).copy(),
    }


def loop_from_json(data):
    line = data["line"]
    delays = np.array([[math.nan if d is None else d for d in row] for row in line["delays"]])
    dead = line["dead_periods"]
    pump = dict(data["pump"])
    pump["levels"] = tuple(pump["levels"])
    pump["icp"] = tuple(pump["icp"])
    pump["gap_v"] = {(f, h): v for f, h, v in pump["gap_v"]}
    return Loop(Line(np.array(line["levels"]), delays, math.inf if dead is None else dead),
                Pump(**pump), Bias(**data["bias"]))
