[[cell]]
name = "sg13g2_dfrbp_1"
group = "ff"
state = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"
expect = { intrinsic_ns = 0.6, drive_kohm = 5.0 }
output_cap = { deck = "decks/ff_out_cap.sp", ramp_ps = 20, side = { data = "D" } }
pin = [
  { name = "CLK", direction = "input", clock = true, states = ["D=0 RESET_B=1"] },
  { name = "D", direction = "input", states = ["CLK=0 RESET_B=1"] },
  { name = "RESET_B", direction = "input", states = ["CLK=0 D=0"] },
  { name = "D", direction = "input", states = ["CLK=0 RESET_B=1"] },
  { name = "Q", direction = "output", function = "IQ" },
  { name = "Q_N", direction = "output", function = "IQN" },
]

[[cell.family]]
name = "clk"
deck = "decks/ff_clk.sp"
timeline = "flop"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
outputs = ["Q", "Q_N"]
side = [{ data = "D" }]
between = [[0, 0], [1, 5]]
