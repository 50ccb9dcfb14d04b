#!/usr/bin/env bash
# dewprobe_sequencer through the stock ORFS flow on sky130hd, printing the flow figures
set -euo pipefail
cd "$(dirname "$0")/.."

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TMPDIR=/tmp TERM=dumb
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
cores=${FLOW_CORES:-2}

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Tools and work folder
for tool in openroad yosys klayout tclsh; do
    command -v "$tool" >/dev/null || fail "missing tool $tool"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile in $FLOW_HOME"
/usr/bin/python3 -c 'import yaml' 2>/dev/null || fail "ORFS reads its defaults with /usr/bin/python3 and yaml"
case "$work/" in
    "$(realpath -m "$FLOW_HOME")"/*) fail "work folder $work is inside $FLOW_HOME" ;;
esac
[ "$cores" -ge 1 ] && [ "$cores" -le 2 ] || fail "FLOW_CORES must be 1 or 2"
rm -rf "$work"/{logs,objects,reports,results,gates}
mkdir -p "$work"

# Yosys and KLayout keep their settings under HOME, which is / when HOME is empty
if [ -z "${HOME:-}" ]; then
    export HOME=$work/home
    mkdir -p "$HOME"
fi

# Gate netlist
start=$(date +%s)
LIBERTY=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
OUTPUT=$work/dewprobe_sequencer.v \
    yosys -q -l "$work/yosys.log" -c synth/dewprobe_sequencer.tcl > /dev/null \
    || fail "synthesis failed, see $work/yosys.log"

# Floorplan to final report; the flow's make lvs fails as installed and is not run
make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 \
    || { tail -40 "$work/flow.log" >&2; fail "ORFS failed, see $work/flow.log"; }
echo "flow: $(( $(date +%s) - start )) s on $cores threads" >&2

# Final netlist in the logic testbench and reset test
make -s --no-print-directory flow-gates FLOW_WORK="$work" >&2 \
    || fail "the final netlist fails the logic testbench or the reset test"

tclsh scripts/flow_report.tcl "$work"
