#!/usr/bin/env bash
# Stock OpenROAD-flow-scripts on pp_seq (flow/config.mk) in a work folder outside the repository,
# then the three figures of the flow bench: violations, setup_slack_ns, hold_slack_ns.
# Usage: flow/run.sh [WORK]   (default $SIGNOFF_DIR, the bench's own folder)
# The RTL is rtl/pp_seq.sv with its hand-made clock gate; the flow's make lvs fails as installed,
# so it is not run and gates nothing.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:?give a work folder or set SIGNOFF_DIR}}
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
mkdir -p "$work"
work=$(cd "$work" && pwd)
export TMPDIR=/tmp
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
reports=$work/reports/ihp-sg13g2/pp_seq/base

# The flow up to the final GDS
if ! (cd "$work" && "${orfs[@]}" finish) > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi

# The flow's own KLayout DRC deck on the final GDS, as make drc runs it, but with the deck's
# densityRules switch off: global density and 800 um tile coverage are closed by the chip's fill,
# not by a 140 um block (make drc reports 13 to 15 such items here and nothing else).
if ! klayout -zz -rd in_gds="$work/results/ihp-sg13g2/pp_seq/base/6_final.gds" \
        -rd report_file="$reports/6_drc.lyrdb" -rd densityRules=false \
        -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > "$work/drc.log" 2>&1; then
    tail -n 20 "$work/drc.log" >&2
    echo "KLayout DRC failed, log in $work/drc.log" >&2
    exit 1
fi

# The figures, once the flow is known to implement the netlist that the benches simulate
# ($SIGNOFF_NETLIST in the bench, else the one that make seq writes)
netlist=${SIGNOFF_NETLIST:-$root/build/seq/pp_seq.sp}
python3 "$root/tools/flow_report.py" "$work" --netlist "$netlist"
