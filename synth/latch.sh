#!/bin/sh
# The four-latch bank mapped onto the latch of our library by dfflibmap
set -eu

if [ $# -ne 3 ]; then
    echo "usage: $0 LIB VERILOG JSON" >&2
    exit 2
fi
design=$(dirname "$0")/../tests/cases/latch_bank.v

exec yosys -p "read_verilog -sv \"$design\"; read_liberty -lib \"$1\";
proc; opt; techmap; opt; dfflibmap -liberty \"$1\"; opt_clean;
write_verilog -noattr \"$2\"; write_json \"$3\""
