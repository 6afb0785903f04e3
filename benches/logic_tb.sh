#!/bin/bash
# Usage: bash benches/logic_tb.sh [SEQUENCER_RTL [BUILD_DIR]], from the project root.
set -u

rtl=${1:-rtl/measeg_seq.sv}
work=${2:-build/logic_tb}
params=tests/cases/model_ideal.params

case $work in
    build/*) ;;
    *) echo "logic_tb: the build folder must be under build/, not $work" >&2; exit 2 ;;
esac

for file in "$rtl" rtl/measeg_model.sv benches/logic_tb.sv benches/seq_model.svh "$params"; do
    if [ ! -f "$file" ]; then
        echo "logic_tb: missing $file" >&2
        exit 2
    fi
done

mkdir -p "$work"
rm -f "$work/logic_tb.vvp" "$work/run.log"

if ! iverilog -g2012 -I benches -s logic_tb -o "$work/logic_tb.vvp" \
        "$rtl" rtl/measeg_model.sv benches/logic_tb.sv 2> "$work/build.log"; then
    cat "$work/build.log" >&2
    echo "logic_tb: the build failed" >&2
    exit 1
fi

if ! timeout 600 vvp -n "$work/logic_tb.vvp" +model_params="$params" > "$work/run.log" 2>&1; then
    cat "$work/run.log" >&2
    echo "logic_tb: the simulation failed" >&2
    exit 1
fi

# Exactly one figure, and the closing $finish, or the run is not trusted
figure=$(grep -E '^failures = [0-9]+$' "$work/run.log")
if [ "$(printf '%s\n' "$figure" | grep -c .)" != 1 ] || ! grep -q 'finish called' "$work/run.log"; then
    cat "$work/run.log" >&2
    echo "logic_tb: no single failures line in the log" >&2
    exit 1
fi

grep '^FAIL' "$work/run.log" >&2
echo "$figure"
