#!/usr/bin/env bash
# Logic benches of the model and of the control top in Icarus and Verilator, and the reset test
# usage: scripts/logic_bench.sh [PARAMS [EXPECTED]]
set -euo pipefail

fail() {
  echo "logic_bench: $*" >&2
  exit 1
}

params=${1:-model/params_typ.txt}
expected=${2:-model/expected_typ.txt}
work=${SIGNOFF_DIR:-build/logic_bench}
[[ -f $params ]] || fail "no parameter file $params"
[[ -f $expected ]] || fail "no expected gains $expected"
params=$(realpath "$params")
expected=$(realpath "$expected")
mkdir -p "$work"
work=$(realpath "$work")
cd "$(dirname "$0")/.."

for tool in iverilog vvp verilator; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
[[ -f $kit/sg13g2_stdcell.v ]] || fail "no kit cell models in $kit"

control=(rtl/control.sv rtl/sequencer.sv rtl/gain_ctrl.sv)
sources=(model/gisvane_model.sv "${control[@]}")
cells_icarus=(-l "$kit/sg13g2_stdcell.v" -l "$kit/sg13g2_udp.v")
cells_verilator=(-Wno-SPECIFYIGN -v "$kit/sg13g2_stdcell.v" -v "$kit/sg13g2_udp.v")
plusargs=("+model_params=$params" "+expected=$expected")

# The count line must be there exactly once, because a bench that stops early
# has counted nothing.
count() {
  local log=$1 pattern=$2 lines
  lines=$(grep -E -c "^$pattern [0-9]+\$" "$log" || true)
  [[ $lines == 1 ]] || fail "no count in $log"
  grep -E "^$pattern [0-9]+\$" "$log" | awk '{print $NF}'
}

run() {
  local log=$1
  shift
  if ! timeout 300 "$@" > "$log" 2>&1; then
    cat "$log" >&2
    fail "$1 failed, see $log"
  fi
}

# Icarus
run "$work/icarus_build.log" iverilog -g2012 -I model -o "$work/logic_icarus" tests/cases/logic_tb.sv "${sources[@]}" \
  "${cells_icarus[@]}"
run "$work/icarus.log" vvp -n "$work/logic_icarus" "${plusargs[@]}"
failures_icarus=$(count "$work/icarus.log" "checks [0-9]+ failed")

# Verilator
run "$work/verilator_build.log" verilator --binary --timing --no-sched-zero-delay -j 2 \
  --timescale 1ns/1ps -Imodel -Mdir "$work/verilator" --top-module logic_tb -o logic_tb \
  tests/cases/logic_tb.sv "${sources[@]}" "${cells_verilator[@]}"
grep -q -e " -c -o " "$work/verilator_build.log" || fail "no compiler lines in the Verilator build log"
if grep -q -e "-march=native" "$work/verilator_build.log"; then
  fail "the Verilator build compiles with -march=native"
fi
run "$work/verilator.log" "$work/verilator/logic_tb" "${plusargs[@]}"
failures_verilator=$(count "$work/verilator.log" "checks [0-9]+ failed")

# control top, with the kit's models of the clock gate and flip-flops
run "$work/sequencer_icarus_build.log" iverilog -g2012 -o "$work/sequencer_icarus" \
  tests/cases/sequencer_tb.sv "${control[@]}" "${cells_icarus[@]}"
run "$work/sequencer_icarus.log" vvp -n "$work/sequencer_icarus"
sequencer_icarus=$(count "$work/sequencer_icarus.log" "checks [0-9]+ failed")

run "$work/sequencer_verilator_build.log" verilator --binary --timing --no-sched-zero-delay -j 2 \
  --timescale 1ns/1ps -Mdir "$work/sequencer_verilator" --top-module sequencer_tb \
  -o sequencer_tb tests/cases/sequencer_tb.sv "${control[@]}" "${cells_verilator[@]}"
if grep -q -e "-march=native" "$work/sequencer_verilator_build.log"; then
  fail "the Verilator build compiles with -march=native"
fi
run "$work/sequencer_verilator.log" "$work/sequencer_verilator/sequencer_tb"
sequencer_verilator=$(count "$work/sequencer_verilator.log" "checks [0-9]+ failed")

# reset test, Icarus
run "$work/reset_build.log" iverilog -g2012 -I model -o "$work/reset_icarus" tests/cases/reset_tb.sv \
  "${sources[@]}" "${cells_icarus[@]}"
run "$work/reset.log" vvp -n "$work/reset_icarus" "+model_params=$params"
reset_unknowns=$(count "$work/reset.log" "unknowns")

grep -h -e "^FAIL" -e "^UNKNOWN" "$work/icarus.log" "$work/verilator.log" "$work/sequencer_icarus.log" \
  "$work/sequencer_verilator.log" "$work/reset.log" >&2 || true
echo "failures_icarus = $failures_icarus"
echo "failures_verilator = $failures_verilator"
echo "failures_sequencer_icarus = $sequencer_icarus"
echo "failures_sequencer_verilator = $sequencer_verilator"
echo "failures = $((failures_icarus + failures_verilator + sequencer_icarus + sequencer_verilator))"
echo "reset_unknowns = $reset_unknowns"
