#!/usr/bin/env bash
# Logic testbenches
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
rtl="$(cd "$here/../../rtl" && pwd)"
build="$(mktemp -d "${TMPDIR:-/tmp}/molinj_rtl.XXXXXX")"
trap 'rm -rf "$build"' EXIT

model="$(cd "$here/../../model" && pwd)"
sources=("$rtl/ftl.sv" "$rtl/ftl_gear.sv" "$rtl/dsm.sv" "$rtl/align.sv" "$rtl/align_gear.sv" "$rtl/molinj_track.sv" "$rtl/code_divide.sv" "$rtl/code_multiply.sv" "$rtl/lock_detect.sv" "$rtl/sky130_fd_sc_hd__dlclkp_1.sv" "$rtl/standby_ctrl.sv")
# the model's wrapper holds the whole of molinj_logic
model_sources=("$rtl"/*.sv "$model/model_logic.sv")
total_passed=0
total_failed=0

for bench in tb_ftl tb_gears tb_dsm tb_align tb_track tb_code_divide tb_code_multiply tb_lock_detect tb_clock_gate tb_standby tb_model_logic; do
  # compile
  echo "compiling $bench"
  if [[ "$bench" == tb_model_logic ]]; then
    iverilog -g2012 -Wall -I "$here" -o "$build/$bench.vvp" -s "$bench" "${model_sources[@]}" "$here/$bench.sv"
  else
    iverilog -g2012 -Wall -I "$here" -o "$build/$bench.vvp" -s "$bench" "${sources[@]}" "$here/$bench.sv"
  fi

  # run, keeping the exit code of vvp
  echo "running $bench"
  status=0
  # in the build folder, where the wrapper writes its event log
  (cd "$build" && vvp -n "$bench.vvp") > "$build/$bench.log" 2>&1 || status=$?
  cat "$build/$bench.log"

  # read the bench's own count
  counts="$(grep -E "^$bench: [0-9]+ passed, [0-9]+ failed$" "$build/$bench.log" | tail -n 1 || true)"
  if [[ -z "$counts" ]]; then
    echo "$bench printed no count" >&2
    total_failed=$((total_failed + 1))
    continue
  fi
  passed="$(sed -E 's/.*: ([0-9]+) passed.*/\1/' <<< "$counts")"
  failed="$(sed -E 's/.* ([0-9]+) failed$/\1/' <<< "$counts")"
  if [[ "$status" -ne 0 && "$failed" -eq 0 ]]; then
    echo "$bench: vvp exited with $status" >&2
    failed=1
  fi
  total_passed=$((total_passed + passed))
  total_failed=$((total_failed + failed))
done

echo "rtl: $total_passed passed, $total_failed failed"
[[ "$total_failed" -eq 0 ]]
