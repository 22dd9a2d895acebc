#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
work="${BEHAVE_DIR:-$root/build/behave}"
stop_us="${BEHAVE_STOP_US:-16}"
mkdir -p "$work"

# The DCO runs 1.7 % slow at mid codes, so every gear has work to do. The top
# comes first so that its timescale covers every module after it.
iverilog -g2012 -P kauri_behave_top.TRACE=1 -P kauri_behave_top.EDGE_NOISE=0.3e-12 \
  -P kauri_behave_top.F_TYPICAL="${BEHAVE_F_TYPICAL:-3.147e9}" \
  -o "$work/kauri_behave.vvp" -s kauri_behave_top \
  "$root/benches/behave/kauri_behave_top.sv" $(sed "s|^|$root/|" "$root/rtl/files.f") "$root/benches/behave/kauri_dco_model.sv" 2>&1 \
  | { grep -v "constant selects in always_\* processes" || true; }

python3 "$root/benches/behave/stimulus.py" "$work/stimulus.txt" --stop-us "$stop_us"
sed "s/^\.tran 1n 16u /.tran 1n ${stop_us}u /" "$root/benches/behave/behave.sp" > "$work/behave.sp"
rm -f "$work/kauri_trace.csv" "$work/dco_div_edges.csv"
if ! (cd "$work" && ngspice -b behave.sp > behave.log 2>&1); then
  tail -20 "$work/behave.log"
  exit 1
fi
grep -E "^(cold_lock_us|cal_fail_end) " "$work/behave.log" || true

# Every co-simulation output reaches the deck 100 ps late, the divider included.
python3 "$root/benches/behave/cycle_trace.py" --output-delay-ps 100 "$work/kauri_trace.csv" \
  "$work/dco_div_edges.csv" "$work/behavioural_lock.csv"
python3 "$root/plots/behavioural_lock.py" "$work/behavioural_lock.csv" "$root/plots/behavioural_lock.png"
