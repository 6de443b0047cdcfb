#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$(realpath -m "${SIGNOFF_DIR:-build/seq_flow}")
orfs=$work/orfs
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
export TMPDIR=/tmp
rm -rf "$orfs"
mkdir -p "$orfs"
start=$(date +%s)

fail() {
  echo "seq_flow: $*" >&2
  exit 1
}

# the stock DRC deck on one thread
deck=$work/sky130hd_drc_1thread.lydrc
sed 's/^threads([0-9]*)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$deck"
[[ $(grep -c '^threads(1)$' "$deck") == 1 ]] || fail "DRC deck: no threads line to set"

# FLOW: synthesis to GDS, then DRC
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
     DRC_DECK="$deck" NUM_CORES=1 finish drc > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log"
  fail "the flow failed (log $work/flow.log)"
fi
results=$orfs/results/sky130hd/wake_seq/base

# DRC: the flow's KLayout deck, then Magic's full deck on the same GDS
GDS=$results/6_final.gds magic -dnull -noconsole \
  -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" flow/magic_drc.tcl \
  > "$work/magic_drc.log" 2>&1 || fail "Magic DRC failed (log $work/magic_drc.log)"
grep '^magic drc rule:' "$work/magic_drc.log" || true

# TIMING: each of the kit's slow and fast views at the corners' temperatures, one a session
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
: > "$work/sta.log"
for view in $(python3 flow/seq_figures.py --views); do
  VIEW=$view LIB=$lib/sky130_fd_sc_hd__$view.lib ODB=$results/6_final.odb \
    SPEF=$results/6_final.spef SDC=flow/wake_seq.sdc \
    openroad -no_init -exit flow/seq_sta.tcl >> "$work/sta.log" 2>&1 \
    || { tail -20 "$work/sta.log"; fail "timing at $view failed (log $work/sta.log)"; }
done
# FIGURES: violations and worst slacks; a missing or garbled report stops the bench
python3 flow/seq_figures.py "$work" || fail "unreadable reports in $work"
echo "flow_seconds = $(( $(date +%s) - start ))"
