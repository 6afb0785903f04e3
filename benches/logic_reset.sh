#!/bin/bash
# Usage: bash benches/logic_reset.sh [SEQUENCER_RTL [BUILD_DIR]], from the project root.
set -u

rtl=${1:-rtl/measeg_seq.sv}
work=${2:-build/logic_reset}

case $work in
    build/*) ;;
    *) echo "logic_reset: the build folder must be under build/, not $work" >&2; exit 2 ;;
esac

for file in "$rtl" rtl/measeg_seq_cosim.sv benches/logic_reset.sv; do
    if [ ! -f "$file" ]; then
        echo "logic_reset: missing $file" >&2
        exit 2
    fi
done

mkdir -p "$work"
rm -f "$work/logic_reset.vvp" "$work/run.log"

if ! iverilog -g2012 -s logic_reset -o "$work/logic_reset.vvp" \
        "$rtl" rtl/measeg_seq_cosim.sv benches/logic_reset.sv 2> "$work/build.log"; then
    cat "$work/build.log" >&2
    echo "logic_reset: the build failed" >&2
    exit 1
fi

if ! timeout 300 vvp -n "$work/logic_reset.vvp" > "$work/run.log" 2>&1; then
    cat "$work/run.log" >&2
    echo "logic_reset: the simulation failed" >&2
    exit 1
fi

# Exactly one figure, and the closing $finish, or the run is not trusted
figure=$(grep -E '^unknown_outputs = [0-9]+$' "$work/run.log")
if [ "$(printf '%s\n' "$figure" | grep -c .)" != 1 ] || ! grep -q 'finish called' "$work/run.log"; then
    cat "$work/run.log" >&2
    echo "logic_reset: no single unknown_outputs line in the log" >&2
    exit 1
fi

echo "$figure"
