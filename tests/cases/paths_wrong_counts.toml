design = "tests/cases/paths.v"

# The shift register maps to four flops; three are asked for.

[designs.shift]
top = "shift_register"
sdc = "sta/shift.sdc"
observed_net = "q[0]"
observed_cell = "sg13g2_dfrbp_1"
observed_pin = "Q"
clock_pin = "CLK"

[designs.shift.cells]
sg13g2_dfrbp_1 = 3
