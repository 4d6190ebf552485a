#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seqtest}
cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
sources=("$root/rtl/gusq_seq.sv" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v")
mkdir -p "$work"
status=0

# prints the figure from a log, or fails if the bench did not reach it
figure() {
  local name=$1 log=$2 line
  line=$(grep -E "^$name = [0-9]+\$" "$log" | tail -n 1) || true
  if [ -z "$line" ]; then
    echo "seqtest: no $name in $log" >&2
    return 1
  fi
  echo "$line"
}

fail() {
  echo "seqtest: $1, see $2" >&2
  tail -n 20 "$2" >&2 || true
  status=1
}

# self-checking bench against the model
# The kit's UDPs are read as they are. The specify blocks are skipped, and
# their delays are zero anyway.
bench=$work/verilator
rm -rf "$bench"
mkdir -p "$bench"
if ! verilator --binary --timing --no-sched-zero-delay -Wno-SPECIFYIGN \
     --build-jobs 2 -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
     --top-module gusq_seq_tb -Mdir "$bench/obj" \
     "$root/tb/gusq_seq_tb.sv" "${sources[@]}" > "$bench/build.log" 2>&1; then
  fail "verilator could not build the bench" "$bench/build.log"
elif ! "$bench/obj/Vgusq_seq_tb" > "$bench/run.log" 2>&1; then
  fail "the bench did not finish" "$bench/run.log"
elif ! figure failures "$bench/run.log"; then
  status=1
fi

# reset test
# iverilog -gspecify refuses the kit's ifnone edge paths, so specify blocks
# are left out here too.
reset=$work/icarus
rm -rf "$reset"
mkdir -p "$reset"
if ! iverilog -g2012 -s gusq_seq_reset_tb -o "$reset/reset.vvp" \
     "$root/tb/gusq_seq_reset_tb.sv" "${sources[@]}" > "$reset/build.log" 2>&1; then
  fail "iverilog could not build the reset test" "$reset/build.log"
elif ! vvp -n "$reset/reset.vvp" > "$reset/run.log" 2>&1; then
  fail "the reset test did not finish" "$reset/run.log"
elif ! figure reset_x "$reset/run.log"; then
  status=1
fi

exit $status
