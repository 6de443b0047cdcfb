#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/seq_sim}
# SEQ_RTL and SEQ_EVENTS serve the script's own tests
rtl=${SEQ_RTL:-rtl/wake_seq.sv}
[[ -f $rtl ]] || { echo "seq_sim: no $rtl" >&2; exit 1; }
# the first +events wins
events=${SEQ_EVENTS:+"+events=$SEQ_EVENTS"}
mkdir -p "$out"

# RUNS: name, HOLD (0 = the RTL's), plusargs; the RTL's HOLD with each first clear, then the
# counter's range
runs=(
  "rtl_pd   0  +first_clear=pd   +seed=1"
  "rtl_rdy  0  +first_clear=rdy  +seed=2"
  "rtl_both 0  +first_clear=both +seed=3"
  "hold1    1  +first_clear=pd   +seed=4 +events=1000"
  "hold2    2  +first_clear=rdy  +seed=5 +events=1000"
  "hold16  16  +first_clear=both +seed=6 +events=1000"
  "hold17  17  +first_clear=pd   +seed=7 +events=1000"
)

# a build or run that fails or leaves no summary stops the bench
failures=0
unknown=0
for run in "${runs[@]}"; do
  read -r name hold args <<< "$run"
  vvp_file="$out/wake_seq_tb_$name.vvp"
  log="$out/wake_seq_tb_$name.log"
  if ! iverilog -g2012 -Wall -P"wake_seq_tb.HOLD_SET=$hold" -o "$vvp_file" \
       tb/wake_seq_tb.sv "$rtl" > "$log.build" 2>&1; then
    cat "$log.build"
    echo "seq_sim: build of run $name failed" >&2
    exit 1
  fi
  # shellcheck disable=SC2086
  if ! vvp -n "$vvp_file" $events $args > "$log" 2>&1; then
    tail -20 "$log"
    echo "seq_sim: run $name failed" >&2
    exit 1
  fi
  f=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
  u=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$log")
  if [[ -z "$f" || -z "$u" ]]; then
    tail -20 "$log"
    echo "seq_sim: run $name left no summary" >&2
    exit 1
  fi
  grep '^FAIL' "$log" | head -5 || true
  echo "$name: $(sed -n 's/^summary: //p' "$log"); $f failed checks, $u unknown outputs"
  failures=$((failures + f))
  unknown=$((unknown + u))
done

echo "failures = $failures"
echo "unknown_outputs = $unknown"
