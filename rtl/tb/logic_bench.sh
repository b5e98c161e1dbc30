#!/usr/bin/env bash
# Logic bench: the cases of tb_logic around the loop model, then the reset test in Icarus.
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
build=${LOGIC_BUILD:-${SIGNOFF_DIR:-$root/build/logic_bench}}
mkdir -p "$build" && build=$(cd "$build" && pwd)
params=${LOGIC_PARAMS:-$root/tests/cases/model_params_tt.txt}
loop=${LOGIC_LOOP:-model}
jobs=${JOBS:-4}

rtl=()
while read -r file; do rtl+=("$root/$file"); done < "$root/rtl/pll_ctrl.f"

# The stand-in needs no parameters, while the model reads its file and takes the listed sources.
if [ "$loop" = standin ]; then
    loop_sources=("$root/rtl/tb/loop_standin.sv")
    loop_define=+define+LOOP_MODEL=loop_standin
    model_args=()
else
    [ -f "$params" ] || { echo "missing parameter file $params"; exit 1; }
    [ -f "$root/model/model.f" ] || { echo "missing model/model.f"; exit 1; }
    loop_sources=()
    while read -r file; do loop_sources+=("$root/$file"); done < "$root/model/model.f"
    loop_define=+define+LOOP_MODEL=pll_model
    model_args=("+params=$params" "+stop_us=400")
fi

# build
if ! verilator --binary --timing -j "$jobs" -Wno-fatal -Wno-lint -Wno-style --timescale 1ps/1fs \
        --top-module tb_logic "$loop_define" -Mdir "$build/obj" -o tb_logic \
        "${rtl[@]}" "${loop_sources[@]}" "$root/rtl/tb/tb_logic.sv" > "$build/build.log" 2>&1 \
        || [ ! -x "$build/obj/tb_logic" ]; then
    tail -20 "$build/build.log"
    echo "logic bench build failed, see $build/build.log"
    exit 1
fi

# Band tops, comparator and pump balance (the code where up and down currents cross at vmid)
# come from the parameter file, or for the stand-in from its own constants, in which band b
# runs from 450 MHz times 1.126^b at vmid up to 1.14 times that.
if [ "$loop" = standin ]; then
    band_top=$(awk 'BEGIN { printf "%.6e", 450e6 * 1.126^3 * 1.14 }')
    cmp_offset=0.002
    cmp_step=0.0005
    balance=21.2
    vmid=0.9
else
    vmid=$(awk '$1 == "vmid" { print $2 }' "$params")
    band_top=$(awk '$1 == "osc" && $2 == 3 && $3 + 0 > top_v { top_v = $3 + 0; top = $4 } END { print top }' "$params")
    cmp_offset=$(awk '$1 == "cmp_offset" { print $2 }' "$params")
    cmp_step=$(awk '$1 == "cmp_step" { print $2 }' "$params")
    balance=$(awk '$1 == "vmid" { vmid = $2 }
        $1 == "pump" { line[++n] = $0 }
        END {
            if (vmid == "") exit
            for (i = 1; i <= n; i++) {
                split(line[i], f, " ")
                d = f[3] - vmid; if (d < 0) d = -d
                if (!(f[2] in best) || d < best[f[2]]) { best[f[2]] = d; diff[f[2]] = f[4] - f[5] }
            }
            for (c = 0; c < 31; c++)
                if ((c in diff) && ((c + 1) in diff) && diff[c] <= 0 && diff[c + 1] > 0) {
                    printf "%.3f\n", c + diff[c] / (diff[c] - diff[c + 1]); exit
                }
        }' "$params")
fi
[ -n "$band_top" ] && [ -n "$cmp_offset" ] && [ -n "$cmp_step" ] && [ -n "$balance" ] && [ -n "$vmid" ] \
    || { echo "parameter file lacks band 3, cmp_offset, cmp_step, vmid or a pump balance at vmid"; exit 1; }

# Gain code that cancels a DAD scaled by $1, from the file's dad_gain table where it has one
# and otherwise from the nominal (48 + code) / 64 that the model and the stand-in share.
gain_ideal() {
    awk -v s="$1" '$1 == "dad_gain" { g[$2] = $3 }
        END {
            for (c = 0; c < 32; c++) if (!(c in g)) g[c] = (48 + c) / 64
            for (c = 0; c < 31; c++)
                if ((s * g[c] - 1) * (s * g[c + 1] - 1) <= 0 && g[c + 1] != g[c]) {
                    printf "%.3f\n", c + (1 / s - g[c]) / (g[c + 1] - g[c]); exit
                }
        }' "${params_file:-/dev/null}"
}
params_file=
[ "$loop" = standin ] || params_file=$params
strong_ideal=$(gain_ideal 1.05)
weak_ideal=$(gain_ideal 0.95)
[ -n "$strong_ideal" ] && [ -n "$weak_ideal" ] || { echo "no gain code cancels a DAD 5% strong or weak"; exit 1; }

# A channel 1% below the top of band 3 for the slow oscillator, and the comparator offset
# that needs code 30.5, near the end of the trim.
read -r slow_nint slow_frac < <(awk -v f="$band_top" 'BEGIN { n = 0.99 * f / 50e6; i = int(n); printf "%d %d\n", i, int((n - i) * 1048576 + 0.5) }')
read -r extra_mv total_mv step_mv < <(awk -v o="$cmp_offset" -v s="$cmp_step" \
    'BEGIN { t = -14.5 * s; printf "%.4f %.4f %.4f\n", (t - o) * 1e3, t * 1e3, s * 1e3 }')

cases=(
    "lock_530p0|+nint=10 +frac=629146"
    "lock_617p28|+nint=12 +frac=362388 +updn_ideal=$balance"
    "lock_799p9|+nint=15 +frac=1046479"
    "lock_500p1|+nint=10 +frac=2097 +ref_duty=0.45"
    "between_bands|+nint=12 +frac=362388 +osc_scale=0.957"
    "integer_10p0|+nint=10 +frac=0"
    "integer_plus_lsb|+nint=10 +frac=1"
    "gain_low|+nint=12 +frac=362388 +dad_gain_scale=0.9"
    "gain_strong|+nint=12 +frac=362388 +dad_gain_scale=1.05 +gain_ideal=$strong_ideal"
    "gain_weak|+nint=12 +frac=362388 +dad_gain_scale=0.95 +gain_ideal=$weak_ideal"
    "trim_fail|+nint=12 +frac=362388 +dad_gain_scale=0.6"
    "band_fail|+nint=10 +frac=2097 +osc_scale=1.7"
    "reference_stop|+nint=12 +frac=362388 +ref_stop_us=40"
    "oscillator_slow|+nint=$slow_nint +frac=$slow_frac +forced_band=3 +osc_scale=0.98 +osc_scale_us=30"
    "channel_change|+nint=12 +frac=362388 +next_nint=16 +next_frac=0"
    "range_error|+nint=12 +frac=362388"
    "offset_largest|+nint=12 +frac=362388 +cmp_offset_mv=$extra_mv +cmp_total_mv=$total_mv +cmp_step_mv=$step_mv +vmid=$vmid"
)

run_case() {
    local name=$1 arguments=$2
    # shellcheck disable=SC2086
    (cd "$build" && "$build/obj/tb_logic" +case="$name" $arguments "${model_args[@]}" > "$build/$name.log" 2>&1)
}

for entry in "${cases[@]}"; do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n; done
    run_case "${entry%%|*}" "${entry#*|}" &
done
wait

# one PASS line and DONE from every case, anything else is a failure
failures=0
for entry in "${cases[@]}"; do
    name=${entry%%|*}
    log=$build/$name.log
    line=$(grep -E "^(PASS|FAIL) $name " "$log" 2>/dev/null | head -1)
    if [ -z "$line" ] || ! grep -q '^DONE$' "$log"; then
        line="FAIL $name no result, see $log"
    fi
    echo "$line"
    case $line in PASS*) ;; *) failures=$((failures + 1)) ;; esac
done
echo "cases = ${#cases[@]}"
echo "failures = $failures"

# reset test in Icarus on the whole logic
if ! iverilog -g2012 -o "$build/tb_reset.vvp" "${rtl[@]}" "$root/rtl/tb/tb_reset.sv" > "$build/reset_build.log" 2>&1; then
    cat "$build/reset_build.log"
    echo "reset test build failed"
    exit 1
fi
vvp -n "$build/tb_reset.vvp" > "$build/reset.log" 2>&1
unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$build/reset.log")
if [ -z "$unknowns" ]; then
    cat "$build/reset.log"
    echo "reset test gave no result"
    exit 1
fi
echo "reset_unknowns = $unknowns"
