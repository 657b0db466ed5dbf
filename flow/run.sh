#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh: the test counter through ORFS, timed and reported
# ----------------------------------------------------------------------------
# rtl/hurvo_test.sv through the kit's stock OpenROAD flow (ORFS at $FLOW_HOME, platform ihp-sg13g2,
# flow/config.mk, flow/hurvo_test.sdc): synthesis to detailed routing, fill and the final
# extraction, from a clean build/flow/ every run, on one thread. Then flow/sta.tcl times the
# routed counter at the slow and fast Liberty corners (one corner a session) and takes its power at
# the typical Liberty, and python/hurvo/flow_report.py prints the figures as "name = value" lines.
# Any step that fails, or a report that is missing or does not parse, stops the run non-zero.
# Run from anywhere: `make testmode`, or the sign-off's command bench `flow`.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD flow scripts at FLOW_HOME=$FLOW_HOME" >&2; exit 1; }
command -v openroad >/dev/null || { echo "flow: openroad is not on PATH" >&2; exit 1; }
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
work=$root/build/flow
results=$work/results/ihp-sg13g2/hurvo_test/base
logs=$work/logs/ihp-sg13g2/hurvo_test/base
reports=$work/reports/ihp-sg13g2/hurvo_test/base

rm -rf "$work"
mkdir -p "$work/sta"
start=$(date +%s)
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow: the OpenROAD flow failed (build/flow/flow.log)" >&2
  exit 1
fi
flow_s=$(( $(date +%s) - start ))

for corner in slow fast typ; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    typ)  liberty=$lib/sg13g2_stdcell_typ_1p20V_25C.lib ;;
  esac
  if ! HURVO_CORNER=$corner HURVO_LIB=$liberty HURVO_RESULTS=$results HURVO_SDC=$root/flow/hurvo_test.sdc \
       openroad -exit -no_splash -threads 1 "$root/flow/sta.tcl" > "$work/sta/$corner.rpt" 2>&1; then
    tail -n 20 "$work/sta/$corner.rpt"
    echo "flow: timing report at $corner failed (build/flow/sta/$corner.rpt)" >&2
    exit 1
  fi
done

echo "# test counter, OpenROAD flow (ORFS, ihp-sg13g2), routed and extracted: $(git log -1 --format=%h 2>/dev/null || echo unknown)"
PYTHONPATH=$root/python python3 -m hurvo.flow_report "$logs/5_2_route.log" "$reports/5_route_drc.rpt" \
  slow="$work/sta/slow.rpt" fast="$work/sta/fast.rpt" typ="$work/sta/typ.rpt"
echo "flow_runtime_s = $flow_s"
