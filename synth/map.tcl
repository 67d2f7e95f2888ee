set liberty $::env(BUSARC_LIBERTY)

yosys read_liberty -lib $liberty
yosys read_verilog -icells $::env(BUSARC_DESIGN)
yosys hierarchy -check -top $::env(BUSARC_TOP)

# GENERIC CELLS
yosys proc
yosys flatten -noscopeinfo
yosys opt
yosys techmap
yosys opt

# LIBRARY CELLS
yosys dfflibmap -liberty $liberty

# ABC cannot load a library without a combinational cell and warns that its
# cell cache failed, so it runs only when the library holds one.
if {$::env(BUSARC_COMBINATIONAL)} {
    yosys abc -liberty $liberty
}
yosys opt_clean
yosys select -assert-none t:\$*
yosys check -assert

# OUTPUTS
yosys tee -q -o $::env(BUSARC_STAT) stat -json
yosys write_verilog -noattr $::env(BUSARC_NETLIST)
