#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh                 compiles and runs the dll_ctrl testbenches
# ----------------------------------------------------------------------------
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/rtl"
mkdir -p "$out"
cd "$root"

passed=0
failed=0

# d_cosim wrapper
if iverilog -g2012 -s dll_ctrl_cosim -o "$out/dll_ctrl_cosim_check.vvp" \
        rtl/dll_ctrl_cosim.sv rtl/dll_ctrl.sv >"$out/dll_ctrl_cosim_check.log" 2>&1; then
    echo "PASS cosim_wrapper_compiles"
    passed=$((passed + 1))
else
    cat "$out/dll_ctrl_cosim_check.log"
    echo "FAIL cosim_wrapper_compiles"
    failed=$((failed + 1))
fi

for bench in tb_dll_ctrl tb_dll_ctrl_reset; do
    log="$out/$bench.log"

    if ! iverilog -g2012 -o "$out/$bench.vvp" "tests/rtl/$bench.sv" rtl/dll_ctrl.sv >"$log" 2>&1; then
        cat "$log"
        echo "FAIL $bench: does not compile"
        failed=$((failed + 1))
        continue
    fi

    vvp -n "$out/$bench.vvp" >>"$log" 2>&1
    grep -E '^(PASS|FAIL) ' "$log"
    passed=$((passed + $(grep -c '^PASS ' "$log")))
    failed=$((failed + $(grep -c '^FAIL ' "$log")))

    # a bench that stops before its summary counts as one more failure
    if ! grep -q "^$bench: [0-9]* passed, [0-9]* failed" "$log"; then
        echo "FAIL $bench: ended without its summary"
        failed=$((failed + 1))
    fi
done

# figure of the reset test for the logic bench
if ! grep -h '^reset_unknown_outputs = [0-9]*$' "$out/tb_dll_ctrl_reset.log"; then
    echo "FAIL reset test printed no reset_unknown_outputs figure"
    failed=$((failed + 1))
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
