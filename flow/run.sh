#!/usr/bin/env bash
# Stock OpenROAD-flow-scripts on pp_seq (flow/config.mk) in a work folder outside the repository,
# density fill and the flow's KLayout DRC on the final GDS, then the three figures of the flow
# bench: violations, setup_slack_ns, hold_slack_ns.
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

# Density fill on a copy of the final GDS
# The kit's filler needs a seal ring, so flow/fill_gds.py runs it with a temporary frame and
# fills the layers that its fixed patterns leave below their density minimum.
results=$work/results/ihp-sg13g2/pp_seq/base
export KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
rm -f "$results/6_final_fill.gds"
if ! klayout -zz -n sg13g2 -r "$root/flow/fill_gds.py" -rd out_gds="$results/6_final_fill.gds" \
        "$results/6_final.gds" > "$work/fill.log" 2>&1 || [ ! -s "$results/6_final_fill.gds" ]; then
    tail -n 20 "$work/fill.log" >&2
    echo "density fill failed, log in $work/fill.log" >&2
    exit 1
fi

# The flow's own KLayout DRC deck on the filled GDS, with its default switches, on one thread
if ! klayout -zz -rd in_gds="$results/6_final_fill.gds" -rd report_file="$reports/6_drc.lyrdb" \
        -rd threads=1 -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > "$work/drc.log" 2>&1; then
    tail -n 20 "$work/drc.log" >&2
    echo "KLayout DRC failed, log in $work/drc.log" >&2
    exit 1
fi

# The figures, once the flow is known to implement the netlist that the benches simulate
# ($SIGNOFF_NETLIST in the bench, else the one that make seq writes)
netlist=${SIGNOFF_NETLIST:-$root/build/seq/pp_seq.sp}
python3 "$root/tools/flow_report.py" "$work" --netlist "$netlist"
