#!/usr/bin/env bash
set -uo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/ctrl_bench}"
mkdir -p "$work"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# BUILD
# The clock gates are the kit's sg13g2_lgcp_1; Icarus reads the kit's cell models and
# prints a 'sorry' for each edge-sensitive ifnone path in their specify blocks.
models="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
cells=("$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v")
for file in "${cells[@]}"; do
    [[ -f "$file" ]] || { echo "missing cell model: $file" >&2; exit 1; }
done
iverilog -g2012 -o "$work/ctrl_bench.vvp" "$root/benches/ctrl_bench.sv" "$root/rtl/wica_ctrl.sv" "${cells[@]}" \
    > "$work/build.log" 2>&1 || { cat "$work/build.log" >&2; exit 1; }
iverilog -g2012 -o "$work/ctrl_reset.vvp" "$root/benches/ctrl_reset.sv" "$root/rtl/wica_ctrl.sv" "${cells[@]}" \
    >> "$work/build.log" 2>&1 || { cat "$work/build.log" >&2; exit 1; }

# RUN
# Each figure is taken only from a run that reached its own end, so a crash or a time-out is never read as zero.
vvp -n "$work/ctrl_bench.vvp" > "$work/ctrl_bench.log" 2>&1
bench_status=$?
vvp -n "$work/ctrl_reset.vvp" > "$work/ctrl_reset.log" 2>&1
reset_status=$?

failures="$(grep -E '^failures = [0-9]+$' "$work/ctrl_bench.log" | tail -n 1 | cut -d' ' -f3)"
scan_errors="$(grep -E '^scan_hold_errors = [0-9]+$' "$work/ctrl_bench.log" | tail -n 1 | cut -d' ' -f3)"
unknowns="$(grep -E '^reset_unknowns = [0-9]+$' "$work/ctrl_reset.log" | tail -n 1 | cut -d' ' -f3)"
reset_errors="$(grep -E '^reset_parked_errors = [0-9]+$' "$work/ctrl_reset.log" | tail -n 1 | cut -d' ' -f3)"

grep -E '^FAIL' "$work/ctrl_bench.log" | head -n 20 >&2

if [[ $bench_status -ne 0 || -z "$failures" || -z "$scan_errors" ]] || ! grep -q '\$finish called' "$work/ctrl_bench.log"; then
    echo "ctrl_bench did not run to its end (see $work/ctrl_bench.log)" >&2
    exit 1
fi
if [[ $reset_status -ne 0 || -z "$unknowns" || -z "$reset_errors" ]] || ! grep -q '\$finish called' "$work/ctrl_reset.log"; then
    echo "reset test did not run to its end (see $work/ctrl_reset.log)" >&2
    exit 1
fi

# A reset case that leaves the channel unparked counts as a failure of the bench.
echo "failures = $((failures + reset_errors))"
echo "scan_hold_errors = $scan_errors"
echo "reset_unknowns = $unknowns"
