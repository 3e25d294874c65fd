#!/usr/bin/env bash
# seqbench: sequencer bench, reset and power-up tests in Icarus, on the RTL and on $SIGNOFF_NETLIST
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
rtl=${SEQ_RTL:-$root/rtl/pp_seq.sv}
model=${SEQ_MODEL:-$root/model/pp_model.sv}
slots=${SEQ_SLOTS:-10000}
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

die() {
    echo "seqbench: $*" >&2
    exit 1
}

[[ $slots =~ ^[1-9][0-9]*$ ]] || die "SEQ_SLOTS must be a positive count, not '$slots'"
command -v iverilog >/dev/null && command -v vvp >/dev/null || die "iverilog and vvp must be on PATH"
for file in "$rtl" "$model" "$kit/sg13g2_stdcell.v" "$kit/sg13g2_udp.v"; do
    [[ -f $file ]] || die "missing $file"
done
[[ -f ${SIGNOFF_NETLIST:-} ]] || die "SIGNOFF_NETLIST names no netlist"
rtl=$(realpath "$rtl")
model=$(realpath "$model")
netlist=$(realpath "$SIGNOFF_NETLIST")
cd "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

# Cell netlist as Verilog
python3 "$root/tools/seq_verilog.py" "$netlist" -o netlist.v || die "cannot read pp_seq from $netlist"

# Flops of the cell netlist, for the power-up test
# A counter flop is found by its output net, or else by its input net, since synthesis
# names a bit after an output that it drives alone (fire = count[1] in a slip). A flop
# that cannot be found counts as one failure, so the rest of the bench still reports.
flop() {
    grep -E "^ *sg13g2_dfr[a-z0-9_]* [^ ]+ .*\.$1\($2\)" netlist.v | awk '{print $2}' || true
}

flops=()
unnamed=""
for bit in count_0 count_1 count_2 awake; do
    instances=$(flop Q "$bit")
    if [[ -z $instances || $(wc -l <<< "$instances") -ne 1 ]]; then
        instances=$(flop D "next_${bit#count_}")
    fi
    if [[ -n $instances && $(wc -l <<< "$instances") -eq 1 ]]; then
        flops+=("-DFLOP_${bit^^}=$instances")
    else
        unnamed+=" $bit"
    fi
done

# Compile
# The kit's cell file draws a few hundred 'sorry' and timing-check notes from Icarus,
# so they stay in the log and only the rest is shown on an error.
compile() {
    local name=$1
    shift
    if ! iverilog -g2012 -o "$name.vvp" "$@" "$kit/sg13g2_stdcell.v" "$kit/sg13g2_udp.v" \
        > "$name.compile.log" 2>&1; then
        grep -v 'sorry: ifnone\|Timing checks are not supported' "$name.compile.log" >&2 || true
        die "$name does not compile"
    fi
}

compile directed -gspecify -s seq_tb "$root/benches/seq_tb.sv" "$model" "$rtl"
compile prf -gspecify -s seq_tb -Pseq_tb.STEP_PS=10.0 \
    "$root/benches/seq_tb.sv" "$model" "$rtl"
compile reset -s seq_reset_tb "$root/benches/seq_reset_tb.sv" "$rtl"
compile powerup -s seq_powerup_tb "$root/benches/seq_powerup_tb.sv" "$rtl"
compile netlist_directed -gspecify -s seq_tb "$root/benches/seq_tb.sv" "$model" netlist.v
compile netlist_reset -s seq_reset_tb "$root/benches/seq_reset_tb.sv" netlist.v
[[ -n $unnamed ]] || compile netlist_powerup "${flops[@]}" -s seq_powerup_tb "$root/benches/seq_powerup_tb.sv" netlist.v

# Run
TIMEFORMAT=%U
run() {
    local name=$1
    shift
    if ! { time vvp -n "$name.vvp" "$@" > "$name.log" 2>&1; } 2> "$name.cpu"; then
        cat "$name.log"
        die "$name ended with an error"
    fi
    grep -Ev '^(failures|slots|bursts|wake_flags|unknown_outputs) = |\$finish called' "$name.log" | sed "s/^/$name: /" || true
}

# A figure that a run did not print exactly once fails the bench.
figure() {
    local lines
    lines=$(grep -E "^$2 = [0-9]+$" "$1.log" || true)
    [[ -n $lines && $(wc -l <<< "$lines") -eq 1 ]] || die "$1 printed no single '$2' figure"
    echo "${lines##* = }"
}

sdf=+sdf=$root/benches/seq_tb.sdf
run directed "$sdf"
run prf "$sdf" "+slots=$slots"
run reset
run powerup
run netlist_directed "$sdf"
run netlist_reset
if [[ -n $unnamed ]]; then
    echo "netlist_powerup: no single flop found for$unnamed in the cell netlist, so the test cannot set the counter"
else
    run netlist_powerup
fi

failures=0
names=(directed prf powerup netlist_directed)
if [[ -n $unnamed ]]; then
    failures=1
else
    names+=(netlist_powerup)
fi
for name in "${names[@]}"; do
    value=$(figure $name failures)
    failures=$((failures + value))
done
unknown=0
for name in reset netlist_reset; do
    value=$(figure $name unknown_outputs)
    unknown=$((unknown + value))
done
prf_slots=$(figure prf slots)
prf_bursts=$(figure prf bursts)
wake_flags=$(figure directed wake_flags)
[[ $prf_slots -eq $slots ]] || die "the PRF run finished $prf_slots of $slots slots"

echo "PRF run: $prf_slots slots of 1 us, $prf_bursts bursts, $(cat prf.cpu) s CPU"
echo "failures = $failures"
echo "unknown_outputs = $unknown"
echo "prf_slots = $prf_slots"
echo "prf_bursts = $prf_bursts"
echo "wake_flags = $wake_flags"
