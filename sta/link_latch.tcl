# Link of the mapped latch bank against our library
read_liberty $env(LATCH_LIBRARY)
read_verilog $env(LATCH_NETLIST)
link_design latch_bank

# the one line apcorner.latchmap reads
puts "latches: linked [llength [get_cells *]] instances"
