#!/bin/sh
# The clock-gated eight-bit register mapped onto our cells and the kit's INVBUF cells
set -eu

if [ $# -ne 5 ]; then
    echo "usage: $0 LIB SIMPLE INVBUF VERILOG JSON" >&2
    exit 2
fi
library=$1
simple=$2
invbuf=$3
design=$(dirname "$0")/../tests/cases/clock_gated_bank.v

# ABC refuses INVBUF alone ("Library with only 2 cell classes cannot be used."), so it also
# gets SIMPLE of the same flavour and process, and apcorner.bank admits no SIMPLE cell.
# Yosys caches the merged ABC library under TMPDIR, so give every run its own short TMPDIR.
exec yosys -p "read_verilog \"$design\"; read_liberty -lib \"$library\"; read_liberty -lib \"$invbuf\";
proc; opt; clockgate -liberty \"$library\"; techmap; opt; dfflibmap -liberty \"$library\";
abc -liberty \"$simple\" -liberty \"$invbuf\"; opt_clean;
write_verilog -noattr \"$4\"; write_json \"$5\""
