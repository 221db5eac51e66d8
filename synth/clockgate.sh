#!/bin/sh
# Clock-gate mapping of the enabled eight-bit register onto the ICG of a Liberty library
set -eu

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: $0 LIB [JSON]" >&2
    exit 2
fi
library=$1
design=$(dirname "$0")/../tests/cases/clock_gated_bank.v

# the JSON of the mapped design is for the judge in apcorner.clockgate
write=""
if [ $# -eq 2 ]; then
    write="; write_json \"$2\""
fi

exec yosys -p "read_verilog \"$design\"; read_liberty -lib \"$library\"; proc; opt; clockgate -liberty \"$library\"$write"
