# ----------------------------------------------------------------------------
# model.py               model and loop benches: fit, cases, comparison
# ----------------------------------------------------------------------------
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tenon import decks, model  # noqa: E402

RTL = ["rtl/dll_pkg.sv", "rtl/dll_sync.sv", "rtl/dll_loop.sv", "rtl/dll_refmon.sv",
       "rtl/dll_regs.sv", "rtl/dll_ctrl.sv"]
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIT_BENCHES = {"bias": (), "pump": (), "model_line": ("t0", "t9")}
# the pump deck's charge runs that the fit reads (-200, 0, 200 ps at vmid,
# -200 and 200 ps at 0.4 and 1.3 V)
FIT_PARAMS = {"pump": {"charge_points": 7, "gap_step": "80p"}}
# decks run first for their operating points alone (NAME_opK.txt), whose
# node voltages inside subcircuits start the analyses of the second run
FIT_STARTS = {"model_line": 9}
BANDWIDTH_FREF_MHZ = 80
NOMINAL_FREF_MHZ = 80
COMPARE_CYCLES = 20
DECAY_COMPARISONS = 4


# ============================================================================
# Fit at the corner
# ============================================================================

def fit(run):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    figures = {}
    folder = run / "fit"
    folder.mkdir(parents=True, exist_ok=True)
    for name, may_fail in FIT_BENCHES.items():
        deck = ROOT / "benches" / f"{name}.sp"
        lines = [f".param {key}={value}" for key, value in FIT_PARAMS.get(name, {}).items()]
        if name in FIT_STARTS:
            start_header = folder / f"{name}_start_header.spice"
            write_header(start_header, header, lines + [".param start_only=1"])
            written = [folder / f"{name}_op{k}.txt" for k in range(FIT_STARTS[name])]
            for path in written:
                path.unlink(missing_ok=True)
            decks.run(decks.compose(deck, start_header, netlist, ROOT), folder, f"{name}_start")
            lines += start_nodes(name, [model.read_figures(path.read_text()) for path in written])
        deck_header = header
        if lines:
            deck_header = folder / f"{name}_header.spice"
            write_header(deck_header, header, lines)
        text = decks.compose(deck, deck_header, netlist, ROOT)
        figures[name] = model.read_figures(decks.run(text, folder, name, may_fail))
    loop = model.Loop(model.fit_line(figures["model_line"]),
                      model.fit_pump(figures["pump"], figures["bias"]),
                      model.fit_bias(figures["bias"]))
    (run / "fit.json").write_text(json.dumps(model.loop_to_json(loop), indent=1))
    return loop


def start_nodes(name, points):
    """.nodeset lines for the nodes inside subcircuits, each selecting its
    voltage at the start point given by the deck's start_level.

    A node outside the supplies marks the false operating point of a level
    shifter (doc/failures/level_shift_false_operating_point.md). The node
    sets keep it, because the grid's cold start reaches the same one, and
    the run says so."""
    inner = []
    for k, voltages in enumerate(points):
        supply = max(value for node, value in voltages.items() if "." not in node)
        stray = [node for node, value in voltages.items()
                 if "." in node and not -0.1 < value < supply + 0.1]
        if stray:
            print(f"fit: {name} start point {k} has {len(stray)} nodes outside the supplies, "
                  f"{stray[0]} at {voltages[stray[0]]:.0f} V")
        inner.append({node: value for node, value in voltages.items() if "." in node})
    if not inner or not inner[0] or any(point.keys() != inner[0].keys() for point in inner):
        raise RuntimeError(f"the start points of {name} name no common nodes inside subcircuits")
    lines = [".param start_level=0"]
    for node in inner[0]:
        choice = f"{inner[-1][node]:.10g}"
        for k in range(len(inner) - 2, -1, -1):
            choice = f"start_level == {k} ? {inner[k][node]:.10g} : {choice}"
        lines.append(f".nodeset v({node})={{{choice}}}")
    return lines


def write_header(path, header, lines):
    path.write_text(Path(header).read_text().rstrip("\n") + "\n" + "".join(f"{line}\n" for line in lines))


def report_fit(loop):
    pump, bias, line = loop.pump, loop.bias, loop.line
    print(f"fit: icp {pump.current(bias.vmid) * 1e6:.1f} uA at vmid, cf {pump.cf * 1e12:.2f} pF, "
          f"offset {pump.offset_s * 1e12:.1f} ps, guard {pump.guard_s * 1e9:.2f} ns, "
          f"override +{pump.override_up_v * 1e3:.1f}/-{pump.override_dn_v * 1e3:.1f} mV")
    print(f"fit: window {bias.vref_lo:.3f} to {bias.vref_hi:.3f} V, vmid {bias.vmid:.3f} V, "
          f"preset time constant {bias.preset_tau_s * 1e9:.0f} ns, "
          f"line dead above {line.dead_periods:.2f} Tref")
    for band in range(model.BANDS):
        print(f"fit: band {band} delay {line.delay(band, bias.vref_hi) * 1e9:.2f} / "
              f"{line.delay(band, bias.vmid) * 1e9:.2f} / {line.delay(band, bias.vref_lo) * 1e9:.2f} ns "
              f"at vref_hi / vmid / vref_lo")
    tref = 1e-6 / NOMINAL_FREF_MHZ
    for band in range(model.BANDS):
        delay = line.delay(band, bias.vmid)
        print(f"fit: band {band} delay at vmid {delay * 1e12:.1f} ps, "
              f"{delay / tref:.4f} Tref at {NOMINAL_FREF_MHZ} MHz")


# ============================================================================
# Bandwidth at 80 MHz
# ============================================================================

def bandwidths(loop):
    """Closed-loop bandwidth of every band that locks at 80 MHz, with its
    lock point at either end of the window, where drift may move it."""
    tref = 1e-6 / BANDWIDTH_FREF_MHZ
    bias = loop.bias
    found = []
    for band in model.locking_bands(loop.line, bias, tref):
        for vctl in (bias.vref_lo, loop.line.vctl_for(band, tref), bias.vref_hi):
            g = loop.loop_gain_locked(band, vctl, tref)
            found.append((band, vctl, g, model.bandwidth(g, tref)))
            capped = " (no -3 dB point below fref / 2)" if found[-1][3] >= 0.5 / tref else ""
            print(f"bandwidth: band {band} vctl {vctl:.3f} V g {g:.3f} "
                  f"{found[-1][3] / 1e6:.2f} MHz{capped}")
    if not found:
        raise RuntimeError("no band locks at 80 MHz")
    return found


# ============================================================================
# Cases in Icarus
# ============================================================================

def run_cases(run, module):
    from cocotb_tools.runner import get_runner

    build = run / "sim_build"
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / path for path in RTL], hdl_toplevel="dll_ctrl",
                 build_dir=build, timescale=("1ps", "1ps"), log_file=run / "build.log")
    results = run / f"{module}.json"
    if results.exists():
        results.unlink()
    # the runner hands this process's sys.path to the simulator's Python
    if str(ROOT / "benches" / "cocotb") not in sys.path:
        sys.path.insert(0, str(ROOT / "benches" / "cocotb"))
    env = {"TENON_FIT": str(run / "fit.json"), "TENON_RESULTS": str(results)}
    xml = runner.test(test_module=module, hdl_toplevel="dll_ctrl", build_dir=build,
                      test_dir=run, extra_env=env, results_xml=str(run / f"{module}.xml"),
                      log_file=run / f"{module}.log", seed=1)
    text = Path(xml).read_text()
    if "<failure" in text or "<error" in text or not results.exists():
        raise RuntimeError(f"cocotb run of {module} failed; see {run / module}.log")
    return json.loads(results.read_text())


def worst(cases, kind):
    chosen = [case for case in cases if case["kind"] == kind]
    if not chosen:
        raise RuntimeError(f"no {kind} case ran")
    return max(case["lock_cycles"] for case in chosen)


def report_cases(cases):
    for case in cases:
        where = (f"{case['from_mhz']} to {case['to_mhz']} MHz" if case["kind"] == "step"
                 else f"{case['fref_mhz']} MHz band {case.get('band', '-')}")
        extra = f" held {'high' if case['held_high'] else 'low'}" if "held_high" in case else ""
        print(f"case {case['kind']} {where}{extra}: lock after {case['lock_cycles']} cycles, "
              f"lock output after {case.get('lock_output_cycles')}, cal_fail {case.get('cal_fail')}")
    print(f"lock_cycles_rail_low = {worst(cases, 'rail_low')}")
    print(f"lock_cycles_rail_high = {worst(cases, 'rail_high')}")
    print(f"lock_cycles_two_period = {worst(cases, 'two_period')}")
    print(f"lock_cycles_missing_pulses = {worst(cases, 'missing_pulses')}")
    steps = [case for case in cases if case["kind"] == "step"]
    print(f"relocked_after_step = {int(bool(steps) and all(case['relocked'] for case in steps))}")
    outputs = [case["lock_output_cycles"] for case in cases
               if case.get("lock_output_cycles") is not None]
    if outputs:
        print(f"lock_output_cycles_max = {max(outputs)}")
    releases = [r for case in cases for r in case.get("under_releases", [])]
    if releases:
        print(f"release_under_min_tref = {min(releases):.4f}")
        print(f"release_under_max_tref = {max(releases):.4f}")
    else:
        print("no under override ran in any case")
    for fref in sorted({case["fref_mhz"] for case in cases if "fref_mhz" in case}):
        at = [r for case in cases if case.get("fref_mhz") == fref
              for r in case.get("under_releases", [])]
        if at:
            print(f"under override releases at {fref} MHz: {len(at)}, "
                  f"{min(at):.4f} to {max(at):.4f} Tref")
        else:
            print(f"under override releases at {fref} MHz: none")


# ============================================================================
# Transistor loop and comparison
# ============================================================================

def transistor_loop(run):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = run / "loop"
    text = decks.compose(ROOT / "benches" / "loop.sp", header, netlist, ROOT, KIT_LIBRARY)
    log = decks.run(text, folder, "run")
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "loop_post.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)
    print(post.stdout, end="")
    if post.returncode != 0:
        raise RuntimeError("loop_post failed: " + post.stderr.strip())
    match = re.search(r"^phase error by cycle \(ps\): (.*)$", post.stdout, re.MULTILINE)
    if not match:
        raise RuntimeError("loop_post printed no phase errors")
    errors = [float(x) * 1e-12 if x != "lost" else math.nan for x in match.group(1).split()]
    band = int((folder / "start_band.txt").read_text().split()[0])
    tref = 1e-6 / float(re.search(r"\.param\s+fref_mhz\s*=\s*([0-9.]+)", text).group(1))
    return band, tref, errors


def compare(loop, band, tref, errors):
    """The model stepped from the transistors' second comparison. The first
    still carries the start at ff, where the edge out of the operating point
    reads about 0.85 ns short."""
    measured = errors[1:1 + COMPARE_CYCLES]
    lock_point = loop.line.vctl_for(band, tref)
    print(f"model: band {band} at {1e-6 / tref:.0f} MHz locks at vctl "
          + ("none" if lock_point is None else f"{lock_point:.4f} V"))
    predicted = loop.phase_step(band, tref, measured[0], len(measured))
    for k, (m, p) in enumerate(zip(measured, predicted)):
        print(f"step response cycle {k + 1}: transistors {m * 1e12:.1f} ps, model {p * 1e12:.1f} ps")
    return model.agreement_pct(predicted, measured), measured, predicted


def report_decay(measured, predicted):
    """Ratio a cycle of the phase error over the first comparisons, both responses."""
    means = {}
    for name, errors in (("transistors", measured), ("model", predicted)):
        ratios, means[name] = model.decay(errors, DECAY_COMPARISONS)
        print(f"decay over cycles 1 to {DECAY_COMPARISONS + 1}, {name}: "
              + " ".join(f"{r:.4f}" for r in ratios)
              + f", geometric mean {means[name]:.4f}")
    print(f"decay_transistors = {means['transistors']:.4f}")
    print(f"decay_model = {means['model']:.4f}")
    print(f"decay_ratio = {means['transistors'] / means['model']:.4f}")


def plot_step(path, corner, measured, predicted, agreement):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.5, 3), dpi=90)
    cycles = range(len(measured))
    axes.plot(cycles, [e * 1e12 for e in measured], "o-", ms=3, label="transistors (schematic)")
    axes.plot(cycles, [e * 1e12 for e in predicted], "s--", ms=3, label="model")
    axes.axhline(0, color="grey", lw=0.5)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("phase error (ps)")
    axes.set_title(f"Phase step at {corner}, loop bench: {agreement:.1f}% apart", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ============================================================================
# Logic bench
# ============================================================================

def logic_bench(run):
    """The Icarus testbenches, then the cocotb cases around the model."""
    icarus = subprocess.run(["bash", str(ROOT / "tests" / "rtl" / "run.sh")],
                            capture_output=True, text=True)
    print(icarus.stdout, end="")
    summary = re.search(r"^(\d+) passed, (\d+) failed$", icarus.stdout, re.MULTILINE)
    if not summary:
        raise RuntimeError("the Icarus testbenches printed no summary: "
                           + icarus.stderr.strip()[-400:])
    icarus_failures = int(summary.group(2))

    loop = fit(run)
    report_fit(loop)
    cases = run_cases(run, "logic_cases")
    failures = icarus_failures
    for case in cases:
        verdict = "PASS" if case["passed"] else "FAIL"
        failures += not case["passed"]
        print(f"{verdict} {case['name']}: {case['detail']}")
    unreachable = [case for case in cases if case.get("unreachable")]
    if not unreachable:
        raise RuntimeError("no case with a reference that no band reaches ran")
    print(f"failures = {failures}")
    print(f"unreachable_flagged = {int(all(case['passed'] for case in unreachable))}")


# ============================================================================
# Main
# ============================================================================

def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("model", "loop", "logic"):
        sys.exit("usage: model.py model|loop|logic")
    run = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    run.mkdir(parents=True, exist_ok=True)

    if mode == "logic":
        logic_bench(run)
        return

    # the override rows start the loop where a flag is expected, and judge
    # lock alone
    if mode == "loop" and "SIGNOFF_VCTL0" in os.environ:
        print("start from vctl0: lock only, no comparison with the model")
        transistor_loop(run)
        return

    loop = fit(run)
    report_fit(loop)
    if mode == "model":
        found = bandwidths(loop)
        print(f"bandwidth_min_mhz = {min(f[3] for f in found) / 1e6:.3f}")
        print(f"bandwidth_max_mhz = {max(f[3] for f in found) / 1e6:.3f}")
        print(f"loop_gain_min = {min(f[2] for f in found):.4f}")
        print(f"loop_gain_max = {max(f[2] for f in found):.4f}")
        report_cases(run_cases(run, "model_cases"))
    else:
        band, tref, errors = transistor_loop(run)
        agreement, measured, predicted = compare(loop, band, tref, errors)
        plot_step(run / "step_response.png", os.environ.get("SIGNOFF_CORNER", "?"),
                  measured, predicted, agreement)
        print(f"agreement_pct = {agreement:.2f}")
        report_decay(measured, predicted)


def cpu_seconds():
    """CPU time of this script and of every simulator and test run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    try:
        main()
    finally:
        print(f"cpu_s = {cpu_seconds():.1f}")
