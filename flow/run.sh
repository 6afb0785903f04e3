#!/bin/bash
# Usage: bash flow/run.sh [BUILD_DIR], from the project root.
set -u

work=${1:-build/flow}

case $work in
    build/*) ;;
    *) echo "flow: the build folder must be under build/, not $work" >&2; exit 2 ;;
esac

if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
    echo "flow: no OpenROAD flow under FLOW_HOME (${FLOW_HOME:-unset})" >&2
    exit 2
fi
if [ ! -d "${PDK_ROOT:-}/ihp-sg13g2" ]; then
    echo "flow: the kit ihp-sg13g2 is not under PDK_ROOT" >&2
    exit 2
fi

# FRESH BUILD
# Everything the flow writes, its working folder included, stays under the build folder.
rm -rf "$work"
mkdir -p "$work"
root=$(pwd)
cd "$work" || exit 2

start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$root/$work" FLOW_HOME="$FLOW_HOME" NUM_CORES=2 finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

for result in 6_final.odb 6_final.v 6_final.spef; do
    if [ ! -s "results/ihp-sg13g2/measeg_seq/base/$result" ]; then
        echo "flow: no $result in $work/results" >&2
        exit 1
    fi
done
