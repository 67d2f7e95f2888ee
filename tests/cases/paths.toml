design = "tests/cases/paths.v"

# The register compared with the table (observed_cell, arc clock_pin to
# observed_pin) drives observed_net.

[designs.shift]
top = "shift_register"
sdc = "sta/shift.sdc"
observed_net = "q[0]"
observed_cell = "sg13g2_dfrbp_1"
observed_pin = "Q"
clock_pin = "CLK"

[designs.shift.cells]
sg13g2_dfrbp_1 = 4

[designs.full]
top = "paths_sample"
sdc = "sta/full.sdc"
observed_net = "q[0]"
observed_cell = "sg13g2_dfrbp_1"
observed_pin = "Q"
clock_pin = "CLK"

[designs.full.cells]
sg13g2_dfrbp_1 = 4
sg13g2_dlhq_1 = 1
sg13g2_dllrq_1 = 1
sg13g2_slgcp_1 = 1
sg13g2_sdfrbpq_1 = 1
