#!/usr/bin/env bash
# The bench logic: the test-mode sequencer's self-checking bench around the real-number model
# (benches/logic/chola_logic_tb.sv: failures, checks) and its reset test (benches/logic/chola_reset_tb.sv:
# reset_unknowns, reset_checks), each compiled with iverilog -g2012 and run with vvp. The model reads the ideal
# parameters, tests/cases/model_ideal.params, which must be what tools/chola/model.py writes. Works in
# $SIGNOFF_DIR under signoff, else in build/logic. Exits non-zero when the parameters are stale, a compile or
# a run fails ($fatal included), or a run does not print its figures. About 30 s on one core.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
params=tests/cases/model_ideal.params

# the committed parameters are the generator's (a generated file is committed with its generator)
PYTHONPATH=$root/tools python3 -m chola.model "$work/model_ideal.params"
cmp -s "$work/model_ideal.params" "$params" || {
  echo "logic: $params differs from tools/chola/model.py's output (python3 -m chola.model $params)" >&2; exit 1; }

# run NAME SOURCES.. -- PLUSARGS..: compile and run one bench; its printout goes to stdout and $work/NAME.log
run() {
  local name=$1; shift
  local sources=() args=()
  while [[ $1 != -- ]]; do sources+=("$1"); shift; done
  shift
  args=("$@")
  if ! iverilog -g2012 -Wall -o "$work/$name.vvp" "${sources[@]}" > "$work/$name.compile.log" 2>&1; then
    cat "$work/$name.compile.log" >&2
    echo "logic: $name does not compile" >&2
    exit 1
  fi
  if ! vvp -n "$work/$name.vvp" "${args[@]}" > "$work/$name.log" 2>&1; then
    cat "$work/$name.log"
    echo "logic: $name failed to run (exit status non-zero)" >&2
    exit 1
  fi
  cat "$work/$name.log"
  if grep -q '^FATAL' "$work/$name.log"; then echo "logic: $name stopped (\$fatal)" >&2; exit 1; fi
}

run chola_logic_tb rtl/chola_seq.sv model/chola.sv benches/logic/chola_logic_tb.sv -- +chola_params=$params
run chola_reset_tb rtl/chola_seq.sv benches/logic/chola_reset_tb.sv --

for figure in failures checks; do
  grep -Eq "^$figure = [0-9]+$" "$work/chola_logic_tb.log" || { echo "logic: chola_logic_tb printed no $figure" >&2; exit 1; }
done
for figure in reset_unknowns reset_checks; do
  grep -Eq "^$figure = [0-9]+$" "$work/chola_reset_tb.log" || { echo "logic: chola_reset_tb printed no $figure" >&2; exit 1; }
done
