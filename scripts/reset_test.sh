#!/usr/bin/env bash
# The controller's reset test (tb/pucram_cal_reset_tb.sv) in Icarus, with the kit's Verilog models;
# compiles and runs in one folder ($SIGNOFF_DIR under signoff, else build/reset). Prints the bench's
# lines, reset_unknowns among them. Exits non-zero only if the test could not run (a missing tool or
# file, a compile error, or no reset_unknowns line); the figure itself is judged by its row.
set -euo pipefail

run=${SIGNOFF_DIR:-build/reset}
hd=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$run"
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "reset test: $tool not found" >&2; exit 1; }
done

iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s pucram_cal_reset_tb -o "$run/reset.vvp" \
  "$hd/primitives.v" "$hd/sky130_fd_sc_hd.v" rtl/pucram_cal.sv tb/pucram_cal_reset_tb.sv
vvp -n "$run/reset.vvp" > "$run/reset.log"
cat "$run/reset.log"
grep -Eq '^reset_unknowns = [0-9]+$' "$run/reset.log" || { echo "reset test: no reset_unknowns line" >&2; exit 1; }
