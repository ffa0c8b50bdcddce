#!/usr/bin/env bash
# Lane logic through the stock OpenROAD flow
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
work="${1:?give a work folder}"
stage="${2:-all}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: cannot run: FLOW_HOME holds no flow"; exit 2; }
command -v openroad >/dev/null || { echo "flow: cannot run: openroad is not on PATH"; exit 2; }
# take up to four cores
# Sign-off holds each run to one thread through OMP_NUM_THREADS, which nproc
# obeys, and detailed routing on one thread takes about an hour. On eight
# threads beside the other benches the flow cost 4,951 CPU s, on four 2,262.
cores="$(getconf _NPROCESSORS_ONLN)"
[ "$cores" -gt 4 ] && cores=4
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-$cores}")

# run synthesis and the floorplan alone when asked
if [ "$stage" = floorplan ]; then
  echo "flow: running synthesis and the floorplan in $work"
  "${flow[@]}" floorplan > "$work/floorplan.log" 2>&1 || { tail -n 30 "$work/floorplan.log"; echo "flow: the floorplan failed"; exit 1; }
  echo "flow: floorplan done"
  exit 0
fi
[ "$stage" = all ] || { echo "flow: unknown stage $stage"; exit 2; }

# run synthesis to the final layout
echo "flow: running the stock flow in $work"
"${flow[@]}" > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log"; echo "flow: the stock flow failed"; exit 1; }
results="$work/results/asap7/rx_logic/base"
for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || { echo "flow: the stock flow left no $file"; exit 1; }
done

# time the routed layout with one corner loaded at a time
for corner in slow fast; do
  key="$(echo "$corner" | tr a-z A-Z)_LIB_FILES"
  libs="$("${flow[@]}" -s "print-$key" | sed -n "s/^$key: //p")"
  [ -n "$libs" ] || { echo "flow: no Liberty files for the $corner corner"; exit 1; }
  echo "flow: timing at the $corner corner"
  TIMING_LIBS="$libs" TIMING_RESULTS="$results" TIMING_CORNER="$corner" \
    openroad -exit -no_splash -threads 1 "$here/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
    || { tail -n 20 "$work/timing_$corner.log"; echo "flow: timing at $corner failed"; exit 1; }
done
echo "flow: done"
