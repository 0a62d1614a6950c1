#!/bin/sh
# ==============================================================================
# seq_tb.sh   Compile and run the sequencer bench in Icarus
# ==============================================================================

set -u

out=${SIGNOFF_DIR:-build/seq_tb}
mkdir -p "$out"
log="$out/seq_tb.log"

# ---- Compile -------------------------------------------------------------------
if ! iverilog -g2012 -Wall -o "$out/seq_tb.vvp" -s seq_tb rtl/lna_seq.sv tb/seq_tb.sv \
        > "$out/compile.log" 2>&1; then
    cat "$out/compile.log" >&2
    echo "seq_tb: compilation failed" >&2
    exit 1
fi

# ---- Run -----------------------------------------------------------------------
vvp -n "$out/seq_tb.vvp" > "$log" 2>&1
status=$?

# A run that crashed or stopped short of its closing line gives no figure, so
# its log is shown without the figure lines
if [ "$status" -ne 0 ] || ! grep -qx "seq_tb: end of run" "$log"; then
    grep -Ev '^[A-Za-z_][A-Za-z0-9_]* = ' "$log" >&2
    echo "seq_tb: simulation failed with exit status $status or ended without its closing line" >&2
    exit 1
fi
cat "$log"
