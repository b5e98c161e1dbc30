#!/usr/bin/env bash
# Builds and runs the logic testbenches with Verilator and prints the tally.
set -u
here=$(cd "$(dirname "$0")" && pwd)
rtl=$(dirname "$here")
build=${BUILD:-$rtl/../build}/rtl_tb
jobs=${JOBS:-3}
mkdir -p "$build"

sources=("$rtl/pll_pkg.sv" "$rtl/mash111.sv" "$rtl/dad_codes.sv" "$rtl/pll_div.sv")

# name, top module, extra Verilator options, extra sources
benches=(
    "mash|tb_mash||"
    "div_l1|tb_pll_div|-GRTL_L=1 -GDIV_L=1|"
    "div_l2|tb_pll_div|-GRTL_L=2 -GDIV_L=2|"
    "div_l1_on_l2|tb_pll_div|-GRTL_L=1 -GDIV_L=2|"
    "div_l2_on_l1|tb_pll_div|-GRTL_L=2 -GDIV_L=1|"
    "cosim|tb_cosim_div||$rtl/cosim_div.v $rtl/pll_div_channels.sv"
)

run_bench() {
    local name=$1 top=$2 options=$3 extra=$4
    local dir=$build/$name
    rm -rf "$dir"
    mkdir -p "$dir"
    if ! verilator --binary --timing --timescale 1ns/1ps -Wno-fatal -Wno-lint --top-module "$top" \
            $options -Mdir "$dir/obj" -o "$top" $extra "${sources[@]}" "$here/$top.sv" \
            > "$dir/build.log" 2>&1; then
        echo "FAIL ${name}_build see $dir/build.log" > "$dir/result.log"
        return
    fi
    "$dir/obj/$top" > "$dir/run.log" 2>&1
    local status=$?
    grep -E '^(PASS|FAIL) ' "$dir/run.log" | sed "s/^\(PASS\|FAIL\) /\1 ${name}: /" > "$dir/result.log"
    if [ $status -ne 0 ] || ! grep -q '^DONE ' "$dir/run.log"; then
        echo "FAIL ${name}_finished exit status $status, see $dir/run.log" >> "$dir/result.log"
    fi
}

# lint of the synthesisable sources
lint_log=$build/lint.log
if verilator --lint-only -Wall --top-module pll_div "${sources[@]}" > "$lint_log" 2>&1 \
        && verilator --lint-only -Wall --top-module cosim_div "$rtl/cosim_div.v" "$rtl/pll_div_channels.sv" "${sources[@]}" >> "$lint_log" 2>&1 \
        && verilator --lint-only -Wall --top-module pll_ctrl $(sed "s|^|$rtl/../|" "$rtl/pll_ctrl.f") >> "$lint_log" 2>&1 \
        && verilator --lint-only -Wall --top-module cosim_settle "$rtl/cosim_settle.v" "$rtl/divider_model.sv" "$rtl/pll_div_channels.sv" "${sources[@]}" >> "$lint_log" 2>&1; then
    echo "PASS lint: verilator -Wall clean" > "$build/lint.result"
else
    echo "FAIL lint: see $lint_log" > "$build/lint.result"
fi

for entry in "${benches[@]}"; do
    IFS='|' read -r name top options extra <<< "$entry"
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n; done
    run_bench "$name" "$top" "$options" "$extra" &
done
wait

cat "$build/lint.result"
for entry in "${benches[@]}"; do
    IFS='|' read -r name _ <<< "$entry"
    if [ -f "$build/$name/result.log" ] && [ -s "$build/$name/result.log" ]; then
        cat "$build/$name/result.log"
    else
        echo "FAIL ${name}: no result"
    fi
done > "$build/results.log"
cat "$build/lint.result" >> "$build/results.log"

grep -v '^PASS' "$build/results.log" | grep -v '^FAIL' && { echo "unparsed result lines"; exit 1; }
grep -E '^(PASS|FAIL)' "$build/results.log" | grep -v '^PASS lint' | grep -v '^FAIL lint' || true
passed=$(grep -c '^PASS' "$build/results.log")
failed=$(grep -c '^FAIL' "$build/results.log")
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
