#!/usr/bin/env bash
# The correction logic through the kit's stock ORFS flow (ihp-sg13g2), everything written under build/flow, then its
# final timing at the slow and at the fast Liberty corner (one corner in each OpenROAD session: the project's SDC on
# 6_final.odb with the flow's 6_final.spef) and its detailed-route violations (5_2_route.json). Prints five figures.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
fail() { echo "flow: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not name the ORFS flow folder"
design=$root/flow/kremono_correct
work=$root/build/flow
tail=ihp-sg13g2/kremono_correct/base
results=$work/results/$tail
reports=$work/reports/$tail
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

# a fresh run each time: the flow's make does not see changes to config.mk
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the ORFS flow failed; its log is $work/flow.log"
fi
for file in "$results/6_final.odb" "$results/6_final.spef" "$work/logs/$tail/5_2_route.json"; do
    [ -s "$file" ] || fail "the flow left no $file"
done

for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    report=$reports/final_timing_$corner.rpt
    if ! KREMONO_CORNER=$corner KREMONO_LIB=$liberty KREMONO_ODB=$results/6_final.odb \
        KREMONO_SDC=$design/constraint.sdc KREMONO_SPEF=$results/6_final.spef \
        openroad -no_init -exit "$design/corner_timing.tcl" > "$report" 2>&1; then
        tail -n 20 "$report" >&2
        fail "the $corner-corner timing session failed; its report is $report"
    fi
done

python3 "$root/scripts/flow_figures.py" "$reports/final_timing_slow.rpt" "$reports/final_timing_fast.rpt" \
    "$work/logs/$tail/5_2_route.json"
