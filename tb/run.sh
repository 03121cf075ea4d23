#!/bin/sh
set -u

out=${SIGNOFF_DIR:-build/tb}
mkdir -p "$out" || exit 1

# COMPILE AND RUN
for bench in ctrl_tb ctrl_reset_tb; do
    iverilog -g2012 -s "$bench" -o "$out/$bench.vvp" rtl/ctrl.sv "tb/$bench.sv" \
        > "$out/$bench.compile.log" 2>&1 \
        || { cat "$out/$bench.compile.log" >&2; echo "run.sh: $bench does not compile" >&2; exit 1; }
    vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1 \
        || { cat "$out/$bench.log" >&2; echo "run.sh: $bench stopped with an error" >&2; exit 1; }
done

# FIGURES
# Each figure must appear exactly once, so a bench that ends early gives no figure.
status=0
for pair in ctrl_tb:failures ctrl_reset_tb:unknowns; do
    bench=${pair%%:*}
    name=${pair#*:}
    log="$out/$bench.log"
    line=$(grep -E "^$name = [0-9]+\$" "$log")
    if [ "$(grep -c "^$name = " "$log")" != 1 ] || [ -z "$line" ]; then
        echo "run.sh: $bench printed no single '$name' line, see $log" >&2
        status=1
        continue
    fi
    grep -v -e "^$name = " -e 'finish called at' "$log" >&2
    echo "$line"
done
exit $status
