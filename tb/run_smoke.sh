#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SMOKE_DIR:-$(mktemp -d)}"
mkdir -p "$work"

iverilog -g2012 -o "$work/smoke.vvp" -s smoke_tb \
  $(sed "s|^|$root/|" "$root/rtl/files.f") "$root/tb/kauri_phase_model.sv" "$root/tb/smoke_tb.sv" 2>&1 \
  | grep -v "constant selects in always_\* processes" || true
(cd "$work" && vvp -n smoke.vvp) | tee "$work/smoke.log"

result=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/smoke.log" | tail -1 || true)
if [[ -z "$result" ]]; then
  echo "0 passed, 1 failed"
  exit 1
fi
passed=${result%% passed*}
failed=$(echo "$result" | sed -E 's/.* ([0-9]+) failed/\1/')
assertions=$(grep -c -E '^(ERROR|Error)|: error:|\$error' "$work/smoke.log" || true)
if [[ "$assertions" -eq 0 ]]; then
  passed=$((passed + 1))
else
  echo "FAIL assertions ($assertions messages)"
  failed=$((failed + 1))
fi
echo "$passed passed, $failed failed"
[[ "$failed" -eq 0 ]]
