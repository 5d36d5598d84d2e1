set -eu

run=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}
log="$run/trim_tb.log"

# COMPILE
iverilog -g2012 -Wall -s trim_tb -o "$run/trim_tb.vvp" rtl/hopvernier_trim.sv benches/trim_tb.sv

# SIMULATE
# vvp's own messages go to the log too, so a crash is shown with what came before it.
if ! (cd "$run" && vvp -n trim_tb.vvp) >"$log" 2>&1; then
    cat "$log" >&2
    echo "trim_tb: vvp failed" >&2
    exit 1
fi

# FIGURES
for figure in failures cases unknown_outputs; do
    if ! grep -q "^$figure = [0-9][0-9]*\$" "$log"; then
        cat "$log" >&2
        echo "trim_tb: no $figure line in the simulation log" >&2
        exit 1
    fi
done

cat "$log"
