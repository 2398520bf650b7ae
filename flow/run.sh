#!/bin/sh
# ------------------------------------------------------------
# run.sh : seq through the stock OpenROAD flow, figures for signoff
# ------------------------------------------------------------

set -u
root=$(pwd)
work=${SIGNOFF_DIR:-build}/flow
case $work in /*) ;; *) work=$root/$work ;; esac
threads=2

fail() {
    echo "flow: $*" >&2
    exit 2
}

# tools and kit
[ -f rtl/seq.sv ] || fail "run from the project root (rtl/seq.sv not found)"
for tool in make openroad yosys; do
    command -v "$tool" > /dev/null 2>&1 || fail "missing tool: $tool"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"
python=.venv/bin/python
[ -x "$python" ] || python=python3

# Every run starts from the RTL, as the flow's make would otherwise keep
# results older than seq.sv.
rm -rf "$work"
mkdir -p "$work"
flow() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=$threads "$@"
}

# RTL to routed and filled layout
flow > "$work/make.log" 2>&1 || { tail -30 "$work/make.log" >&2; fail "flow failed"; }

# slack at each corner on the routed design
flow run RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM=slack \
    > "$work/slack_make.log" 2>&1 || { tail -30 "$work/slack_make.log" >&2; fail "slack script failed"; }

# figures
logs=$work/logs/sky130hd/seq/base
"$python" -m meas.flow_report "$logs/slack.log" "$logs/5_2_route.json" || fail "reports unreadable"
