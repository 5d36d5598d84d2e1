set -eu

run=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}
log="$run/trim_tb.log"

# COMPILE
# The clock gates are kit cells, simulated from the kit's functional models.
cells="${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
[ -f "$cells/sky130_fd_sc_hd.v" ] || { echo "trim_tb: no cell models in $cells" >&2; exit 1; }
iverilog -g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY= -s trim_tb -o "$run/trim_tb.vvp" \
    rtl/hopvernier_trim.sv benches/trim_tb.sv "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"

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
