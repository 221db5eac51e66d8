# Link of the mapped clock-gated bank against our library and the kit's INVBUF library
read_liberty $env(BANK_LIBRARY)
read_liberty $env(BANK_INVBUF)
read_verilog $env(BANK_NETLIST)
link_design clock_gated_bank

# the one line apcorner.bank reads
puts "bank: linked [llength [get_cells *]] instances"
