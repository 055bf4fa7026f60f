#!/bin/sh
# Icarus runs of the replay controller: tb/run.sh bench | tb/run.sh reset
set -u

case "${1:-}" in
    bench)
        top=controller_bench
        sources="tb/controller_bench.sv rtl/replay_ctrl.sv model/rf16x16_model.sv"
        figures="failures replays"
        ;;
    reset)
        top=controller_reset
        sources="tb/controller_reset.sv rtl/replay_ctrl.sv"
        figures="unknown_outputs"
        ;;
    *)
        echo "usage: tb/run.sh bench|reset" >&2
        exit 2
        ;;
esac

work=${SIGNOFF_DIR:-build/verify/$1}
mkdir -p "$work"
log="$work/$top.log"

if ! iverilog -g2012 -I model -s "$top" -o "$work/$top.vvp" $sources; then
    echo "$top: compilation failed" >&2
    exit 1
fi

vvp -n "$work/$top.vvp" > "$log" 2>&1
status=$?
cat "$log"
if [ "$status" -ne 0 ]; then
    echo "$top: simulation failed with status $status" >&2
    exit 1
fi

# each figure exactly once, as a whole number
for figure in $figures; do
    if [ "$(grep -cE "^$figure = [0-9]+\$" "$log")" -ne 1 ]; then
        echo "$top: no single figure $figure in the log" >&2
        exit 1
    fi
done
