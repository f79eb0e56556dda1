#!/usr/bin/env bash
# GDS of the routed armos_seq from the flow's own merge of 6_final.def with the kit's cell GDS
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
results=$work/results/sky130hd/armos_seq/base
logs=$work/logs/sky130hd/armos_seq/base

[ -f "$results/6_final.def" ] || { echo "gds: no $results/6_final.def, run bash flow/run.sh first" >&2; exit 1; }

# do-gds runs the merge alone, so make never goes back to remake the routed block. The cells come from the kit's
# own GDS: the flow's copy of clkdlybuf4s15_1 has poly contacts that break Magic's licon.8a once placed.
make -C "${FLOW_HOME:?}" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
  GDS_FILES="${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds" do-gds \
  > "$work/gds.log" 2>&1 || { tail -n 30 "$work/gds.log" >&2; echo "gds: the merge failed, see $work/gds.log" >&2; exit 1; }

if grep -q '^\[ERROR\]' "$logs/6_1_merge.log"; then
  grep '^\[ERROR\]' "$logs/6_1_merge.log" >&2
  echo "gds: the merge reported errors" >&2
  exit 1
fi
[ -s "$results/6_final.gds" ] || { echo "gds: no $results/6_final.gds" >&2; exit 1; }
echo "wrote ${results#$root/}/6_final.gds"
