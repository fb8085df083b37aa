#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh                 compiles and runs the dll_ctrl testbenches
# ----------------------------------------------------------------------------
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/rtl"
mkdir -p "$out"
cd "$root"

rtl="rtl/dll_pkg.sv rtl/dll_sync.sv rtl/dll_loop.sv rtl/dll_refmon.sv rtl/dll_regs.sv rtl/dll_ctrl.sv"

# Cases that fail and cannot be fixed yet. Each prints as MISS and does not
# fail the run; every one is reported with its cause.
known_misses=()

passed=0
failed=0
missed=0

# ============================================================================
# Helpers
# ============================================================================

is_known_miss() {
    local name
    for name in "${known_misses[@]}"; do
        [ "$name" = "$1" ] && return 0
    done
    return 1
}

# count the PASS and FAIL lines of a log, known misses apart
tally() {
    local line name
    while IFS= read -r line; do
        case "$line" in
            PASS\ *)
                echo "$line"
                passed=$((passed + 1)) ;;
            FAIL\ *)
                name=${line#FAIL }
                name=${name%%:*}
                if is_known_miss "$name"; then
                    echo "MISS ${line#FAIL }"
                    missed=$((missed + 1))
                else
                    echo "$line"
                    failed=$((failed + 1))
                fi ;;
        esac
    done < "$1"
}

fail() {
    echo "FAIL $1"
    failed=$((failed + 1))
}

# compile a testbench, run it with the given plusargs, check its summary
run_bench() {
    local bench=$1 tag=$2
    shift 2
    local log="$out/$bench$tag.log"

    if ! iverilog -g2012 -I "$root/tests/rtl" -s "$bench" -o "$out/$bench.vvp" $(printf "$root/%s " $rtl) \
            "$root/rtl/dll_ctrl_cosim.sv" "$root/tests/rtl/$bench.sv" \
            >"$log" 2>&1; then
        cat "$log"
        fail "$bench: does not compile"
        return
    fi

    vvp -n "$out/$bench.vvp" "$@" >>"$log" 2>&1
    tally "$log"

    # a bench that stops before its summary counts as one more failure
    if ! grep -q "^$bench: [0-9]* passed, [0-9]* failed" "$log"; then
        fail "$bench$tag: ended without its summary"
    fi
}

# ============================================================================
# d_cosim wrapper
# ============================================================================

if iverilog -g2012 -s dll_ctrl_cosim -o "$out/cosim_check.vvp" \
        $rtl rtl/dll_ctrl_cosim.sv >"$out/dll_ctrl_cosim_check.log" 2>&1 \
        && ! grep -qi "warning\|sorry" "$out/dll_ctrl_cosim_check.log"; then
    echo "PASS cosim_wrapper_compiles"
    passed=$((passed + 1))
else
    cat "$out/dll_ctrl_cosim_check.log"
    fail "cosim_wrapper_compiles"
fi

# ============================================================================
# Testbenches
# ============================================================================

run_bench tb_dll_ctrl       ""
run_bench tb_dll_ctrl_reset ""
run_bench tb_dll_seq        ""
run_bench tb_dll_cosim      ""
run_bench tb_dll_cosim      _band0 +start_acquire +band=0
run_bench tb_dll_cosim      _band6 +start_acquire +band=6

# start band from start_band.txt in the run folder, as the loop deck gives it
echo 5 > "$out/start_band.txt"
cd "$out"
run_bench tb_dll_cosim      _file +start_acquire +band_from_file +expect_band=5
echo "3 1" > "$out/start_band.txt"
run_bench tb_dll_cosim      _file_early +start_acquire +band_from_file +expect_band=3 +expect_early

# a second code other than 0 or 1 stops the wrapper
echo "3 x" > "$out/start_band.txt"
vvp -n "$out/tb_dll_cosim.vvp" +start_acquire +band_from_file +expect_band=3 \
    >"$out/tb_dll_cosim_garbled.log" 2>&1
if grep -q "second code in start_band.txt is not 0 or 1" "$out/tb_dll_cosim_garbled.log" \
        && ! grep -q "^tb_dll_cosim: [0-9]* passed" "$out/tb_dll_cosim_garbled.log"; then
    echo "PASS cosim_start_band_file_garbled: the wrapper stops"
    passed=$((passed + 1))
else
    fail "cosim_start_band_file_garbled: the wrapper went on; see $out/tb_dll_cosim_garbled.log"
fi
cd "$root"

# figure of the reset test for the logic bench
if ! grep -h '^reset_unknown_outputs = [0-9]*$' "$out/tb_dll_ctrl_reset.log"; then
    fail "reset test printed no reset_unknown_outputs figure"
fi

# ============================================================================
# Bridge in ngspice
# ============================================================================

# The deck starts the core in band 5 through sim_args, writes 0x9d to the
# control register (pwdata7, the vector's MSB, is the restart bit) and reads
# it back. Each value is checked against the level it must have.
bridge_log="$out/cosim_check.log"
bridge_ok=1
sed -e "s|/opt/pdk|${PDK_ROOT:-/opt/pdk}|g" -e "s|build/rtl/dll_ctrl.vvp|$out/cosim_check.vvp|" \
    tests/rtl/cosim_check.sp >"$out/cosim_check.sp"
if ! command -v ngspice >/dev/null; then
    echo "ngspice not found" >"$bridge_log"
    bridge_ok=0
elif ! ngspice -b "$out/cosim_check.sp" >"$bridge_log" 2>&1; then
    bridge_ok=0
fi
grep -q "dll_ctrl_cosim: start in acquisition, band 5" "$bridge_log" || bridge_ok=0

for check in dcc_preset_reset:1 vctl_preset_reset:1 band0_start:1 band1_start:0 \
             band2_start:1 vctl_preset_start:0 pd_rst_start:0 dcc_preset_start:0 \
             pready_start:1 prdata0_read:1 prdata1_read:0 prdata2_read:1 prdata3_read:1 \
             prdata4_read:1 prdata7_read:0 vctl_preset_restart:1 band_restart_0:1; do
    name=${check%%:*}
    want=${check##*:}
    value=$(awk -v n="$name" '$1 == n && $2 == "=" { print $3 }' "$bridge_log")
    if [ -z "$value" ]; then
        echo "  $name: not measured"
        bridge_ok=0
    elif ! awk -v v="$value" -v w="$want" 'BEGIN { exit !((w == 1 && v > 1.6) || (w == 0 && v < 0.2)) }'; then
        echo "  $name: $value V, want $want"
        bridge_ok=0
    fi
done

if [ "$bridge_ok" -eq 1 ]; then
    echo "PASS cosim_bridge_ngspice: loads with ivlng, 32-bit input vector, +start_acquire +band=5"
    passed=$((passed + 1))
else
    # the deck's measures would read as figures, so they are shown as "name: value"
    tail -n 20 "$bridge_log" | sed -e 's/ = /: /' -e 's/^/  | /'
    fail "cosim_bridge_ngspice: see $bridge_log"
fi

# ============================================================================
# Summary
# ============================================================================

if [ "$missed" -gt 0 ]; then
    echo "$missed known misses (listed in run.sh)"
fi
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
