# Lines behind the flops' clock arcs at tt. A net is one driver cell, one layer at
# minimum width and one length (um), with the same line on every output of the
# cell's clock family, so one deck checks every arc edge of the driver.
#
# TopMetal1 lines stay in the lumped region of the ladder rule, RT above 100.
#
# `rule` holds every length that was looked at while the wire method was chosen:
# the screen of the stage as fitted, the effective-capacitance trials and the
# driver law. The gate judges only `checked` lengths, which are disjoint from
# them. CI runs the `ci` lengths and the release every length.
corner = "tt"
slew_ps = 96.6
far_ff = 5.0
sections = 200
converged = 400

[[line]]
cell = "sg13g2_dfrbp_1"
layer = "Metal1"
rule = [2, 600, 1500]
checked = [250, 600, 900, 1600]
ci = [900]

[[line]]
cell = "sg13g2_dfrbp_1"
layer = "Metal2"
rule = []
checked = [300, 1100, 1450]
ci = [1100]

[[line]]
cell = "sg13g2_dfrbp_1"
layer = "TopMetal1"
rule = []
checked = [200, 800, 1250]
ci = [800]
playback = 800

[[line]]
cell = "sg13g2_dfrbp_2"
layer = "Metal1"
rule = [300, 1000, 3000, 3100]
checked = [450, 1800, 2500, 3250]
ci = [1800, 3250]
playback = 3250

[[line]]
cell = "sg13g2_dfrbp_2"
layer = "Metal2"
rule = [1, 2900]
checked = [500, 2000, 2950]
ci = [2950]
playback = 2950

[[line]]
cell = "sg13g2_dfrbp_2"
layer = "TopMetal1"
rule = []
checked = [400, 900, 1250]
ci = [1250]
