#!/bin/bash
# Usage: bash benches/logic_flow.sh [BUILD_DIR], from the project root.
set -u

work=${1:-build/logic_flow}

case $work in
    build/*) ;;
    *) echo "logic_flow: the build folder must be under build/, not $work" >&2; exit 2 ;;
esac

for file in flow/run.sh flow/config.mk flow/measeg_seq.sdc benches/logic_flow.tcl tcl/flow_figures.tcl; do
    if [ ! -f "$file" ]; then
        echo "logic_flow: missing $file" >&2
        exit 2
    fi
done
command -v openroad >/dev/null || { echo "logic_flow: openroad is not on PATH" >&2; exit 2; }

# FLOW
rm -rf "$work"
mkdir -p "$work"
bash flow/run.sh "$work/flow" || exit 1

# CHECKS
export LOGIC_FLOW_RESULTS=$work/flow/results/ihp-sg13g2/measeg_seq/base
export LOGIC_FLOW_WORK=$work
for step in layout slow fast; do
    if ! LOGIC_FLOW_STEP=$step timeout 600 openroad -exit -no_init -no_splash -threads 2 \
            benches/logic_flow.tcl > "$work/$step.log" 2>&1; then
        tail -n 20 "$work/$step.log" >&2
        echo "logic_flow: the $step check failed, see $work/$step.log" >&2
        exit 1
    fi
    grep '^logic_flow: ' "$work/$step.log" >&2
done

# FIGURES
tclsh tcl/flow_figures.tcl "$work" || exit 1

