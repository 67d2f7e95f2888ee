# Wires

A net behind a flop's clock arc is the basic stage of the PRACTICS paper (section 3, Access time models): the cell's output stage, seen as R0 shunted by Cp, drives a distributed RC line of total resistance Rw and capacitance Cw into a load Cl. We predict the far-end delay and transition of such a net from the arc edge's fitted stage in three ways and hold every prediction against the real cell driving a finely segmented line in ngspice.

| Approximation | Far-end delay | Far-end transition |
| --- | --- | --- |
| Lumped C | delay(s, Cw + Cl), the line's resistance ignored | transition(s, Cw + Cl) |
| Elmore | delay(s, Cw + Cl) + ln2 * Rw * (Cw/2 + Cl) | transition(s, Cw + Cl) and ln4 * Rw * (Cw/2 + Cl) in quadrature |
| Pi ladder | the switched stage, with its driver law, drives Cp and N pi sections in time, far-end 50% point | far-end 20 to 80% time, scaled as below |

Elmore keeps the stage's own delay at the whole load, so the turn-on time stays in it (finding B of the design review). The pi ladder is the gated model. Its number of sections N comes from the ladder rule, read at the paper's two ratios, RT = R0/Rw and CT = Cl/Cw. Lumped C and Elmore are reported, not gated.

## Per-unit values

Rw and Cw follow the paper's per-unit formulas (section 5, Cache design spaces in PRACTICS) at minimum width and spacing:

    Rw_unit = rho / (H * W)                    rho = RPSQ * H
    Cw_unit = 2 * K * eps0 * W * (1/T + A/S)   A = H / W

The scan of the paper garbles the capacitance formula, and we read it as 2 * K * eps0 * (W/T + H/S): a plate term to the layer below and a side term to a neighbour, each counted for both faces. Every input comes from the kit's typical ITF (`libs.tech/parasitics/itf/sg13g2_typ.itf`). W, S, H and RPSQ are the layer's own WMIN, SMIN, THICKNESS and RPSQ. K is the ER of the dielectric listed directly above the conductor, which is the one it is embedded in. T is the gap down to the next routing conductor, the dielectrics in between less that conductor's thickness, because a conductor sits in the dielectric listed above it. GatPoly and Activ carry a LAYER_TYPE and are not plates under routing, so the plate of Metal1 is the field surface at the top of Trench.

| Layer | W (um) | H (um) | S (um) | RPSQ (ohm/sq) | K | T (um), from | Rw_unit (ohm/um) | Cw_unit (fF/um) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Metal1 | 0.16 | 0.42 | 0.18 | 0.110 | 4.1 (ox1) | 1.08, dummyOx 0.64 + nitride 0.04 + fox 0.40 | 0.6875 | 0.1802 |
| Metal2 | 0.20 | 0.49 | 0.21 | 0.088 | 4.1 (ox2) | 0.50, ox1 0.92 − Metal1 0.42 | 0.4400 | 0.1985 |
| TopMetal1 | 1.5 | 2.0 | 1.5 | 0.018 | 4.1 (oxTopMetal1) | 0.85, ox5 1.34 − Metal5 0.49 | 0.0120 | 0.2249 |

The gap under Metal1 holds three dielectrics (ER 4.1, 6.5 and 3.95), whose series permittivity is 4.098 against the 4.1 used. Taken for the plate term alone, which is 6% of Metal1's Cw_unit, it would lower Cw_unit by 0.002%. `busarc wires units` prints these values in SI with the entries of T. The reader refuses a line that it cannot read, with its file and line, and a layer that the file lacks by name.

`tests/wire_units.py` (`make wire-units`) checks the formulas as implemented with sympy. It proves the two forms of Cw_unit equal and Rw_unit equal to RPSQ/W, checks the units ohm per metre and farad per metre, compares the command's values for the three layers and one other point with sympy's to 1e-9, and holds Metal2 to a calculation from the ITF numbers written out in the test (0.088/0.2 = 0.44 ohm/um, and 0.1985 fF/um) to 0.1%.

OpenROAD's `setRC.tcl` for this kit can be set beside ours for Metal2 capacitance only. It gives 0.169 fF/um against our 0.1985 fF/um, 1.17 times lower, and ours is the dense case with neighbours at minimum spacing on both sides. Its resistances are a correlation fit to routed designs, 12.4 times ours on Metal1 (8.546 against 0.6875 ohm/um) and 5.8 times on Metal2, its Metal1 capacitance is a placeholder of 1e-10, and it has no TopMetal1 entry, so none of these serves as a reference.

## Driver law

A stage fitted on lumped loads and driven in time into the line lands late on long lines. In the screen (run O12) sg13g2_dfrbp_2 on 3,000 um of Metal1 came out 12.1 to 16.6% late at the far end and 17 to 21% late at the near end, more than three times the bound. The real output stage is close to a current source for most of its swing, so on a resistive line, whose near end rises early, it keeps delivering current where the resistor R0 would not.

We tried the effective-capacitance step first, on the same lines (run O12). A Ceff matched by charge at the stage's 50% point with the stage's own waveform put the near end 10 to 16% early, and the transitions 47 to 49% short with the far end driven by that waveform. A ramp matched the same way behind a Thevenin resistor of R0 cannot give the stage's edge, because the fitted k_tr of 0.67 to 0.72 makes the lumped edge straighter than any ramp behind R0 * C, and its far-end transitions came out 43 to 57% long. A constant current up to a knee set from k_tr brought the delays within 2.8% but left the fall transitions 7.5 to 11.9% long, and a square-law triode in its place still missed by 1.37 times the bound.

The step that we kept measures the law instead of fitting it. `decks/stage_iv.sp` cuts the output stage's gate loose (`kit::output_stage`), holds it fully on for the edge and sweeps the output with a DC source, once per cell, output and edge. Its current at 24 points of the swing, over the current at the start, is the driver law f(v). The switched stage then pulls its output with g(t) * f(v) in place of g(t) * (1 − v), scaled so that the integral of dv/f up to the edge's delay share p equals ln(1/(1 − p)), ln 2 at the kit's 50%. The lumped crossing at the delay threshold is then exactly that of the fitted stage at any load and slew, so the law adds no parameter and moves no lumped table. The far-end edge from the integration is scaled by the stage's lumped edge over the law's lumped edge at Cw + Cl before the stage's own k_tr and floor apply, so that a line of no resistance gives the stage's transition. At the largest loads that scale lies within 1.5% of one (run O12), so the measured law alone accounts for the k_tr that the lumped fit found.

| Share of the swing done | 25% | 50% | 75% | 90% |
| --- | --- | --- | --- | --- |
| Pull-up current (rising output) | 0.931 | 0.818 | 0.567 | 0.270 |
| Pull-down current (falling output) | 0.950 | 0.873 | 0.687 | 0.369 |

Both cells and both outputs give the same shape at tt, with different R0 (run R9).

## Ladder rule

`busarc wires rule` divides the (RT, CT) plane into cells and names for each the simplest of lumped C and 1, 2, 3, 4, 6, 8, 12 or 16 pi sections whose far-end delay (at 50%) and transition (20 to 80%) stay within 1% of a 1,000-section line behind an ideal R0 step. With time in units of Rw * Cw that response depends on RT and CT alone. The grid is quarter-decade, RT from 0.01 to 1e4 and CT from 1e-4 to 1e3, and a cell names the simplest model that holds at its four corners. The generator also checks every cell's centre, where the worst error of a named model is 0.80% (run L1). Six sections suffice everywhere for the kit's thresholds, and lines with RT above 100 are lumped.

![Ladder rule](wires_rule.png)

The table is `wires/rule.csv`, generated and committed with its generator named on its first line, with the thresholds on its second. The reader refuses a garbled file with its line, and thresholds other than the library's. A point on a grid line takes the stricter cell. RT above 1e4 takes the top row, since every model's error falls with RT there (the lumped error halves every quarter decade and every pi ladder is below 1e-5 at RT 1e4). RT below 0.01 and CT outside the grid are refused. Tests take a point just inside and just past every boundary of the committed table.

The integration is BDF2 with a backward Euler first step, one tridiagonal solve per step for the change of the node voltages, and steps that follow the net's Elmore estimate. Bounded by a step count, it holds a 1,000-section line within 0.1% of the distributed line's series solution, and halving the steps moves a crossing by less than 1e-5.

## Reference and playback

The reference is the real cell in its clock deck (`decks/ff_clk.sp`) with a 200-section pi ladder of the same Rw and Cw on each output into Cl. The deck measures the delay from CLK and the transition at the far node, and both at the driving end. Each run of a check also runs its longest checked line with 400 sections. In run R9 the far end moved by at most 0.015 ps in delay and 0.025 ps in transition, under 0.001 of the bound.

As a second simulation, the ladder that the rule chooses runs in ngspice behind the real cell at one length per layer. Set against the 200-section line it shows the ladder's own error, and set against the prediction it shows the stage's.

## Nets

`wires/nets.toml` lists the lines. Each net is one driver, one layer at minimum width and one length, with the same line on Q and Q_N, so one deck checks every arc edge of sg13g2_dfrbp_1 or sg13g2_dfrbp_2 at tt. The clock slew is 96.6 ps, a kit index value that no anchor uses, and Cl is 5 fF, unless an entry gives its own, which the net's name then carries (`/250fF`, `/2507.4ps`). Lines reach each cell's `max_capacitance` (0.3 pF and 0.6 pF), and a longer one is refused. TopMetal1 lines keep RT above 100, the lumped region.

The `rule` lengths are every length that was looked at while the method above was chosen, in the screen and in the trials of the driver step. The gate judges only the `checked` lengths, and the reader refuses a length that stands in both lists of an entry. The driver law has no fitted parameter, so nothing was tuned to the rule lengths, but some checked lengths lie close to them (2,950 um beside 2,900 um on Metal2, 3,250 um beside 3,100 um on Metal1) and test little that the rule set did not. The entries at 250 fF, where CT reaches 13.9, and at the slowest kit slew were added after the method was fixed. The 250 fF lengths are those that the review of the wire method ran, and no figure of the method moved after that review. Among the checked lines are the long sg13g2_dfrbp_2 lines on Metal1 and Metal2 where lumped C misses by several times the bound.

| Driver | Layer | Slew, far load | Rule lengths (um) | Checked lengths (um) | In CI |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | Metal1 | 96.6 ps, 5 fF | 2, 600, 1500 | 250, 900, 1600 | 900 |
| sg13g2_dfrbp_1 | Metal2 | 96.6 ps, 5 fF | | 300, 1100, 1450 | 1100 |
| sg13g2_dfrbp_1 | TopMetal1 | 96.6 ps, 5 fF | | 200, 800, 1250 | 800, with playback |
| sg13g2_dfrbp_2 | Metal1 | 96.6 ps, 5 fF | 300, 1000, 3000, 3100 | 450, 1800, 2500, 3250 | 1800, 3250 with playback |
| sg13g2_dfrbp_2 | Metal2 | 96.6 ps, 5 fF | 1, 2900 | 500, 2000, 2950 | 2950, with playback |
| sg13g2_dfrbp_2 | TopMetal1 | 96.6 ps, 5 fF | | 400, 900, 1250 | 1250 |
| sg13g2_dfrbp_1 | Metal1 | 96.6 ps, 250 fF | | 100, 250 | |
| sg13g2_dfrbp_2 | Metal1 | 96.6 ps, 250 fF | | 500, 1000, 1900 | 1900 |
| sg13g2_dfrbp_1 | Metal2 | 2,507.4 ps, 5 fF | | 600, 1400 | |
| sg13g2_dfrbp_2 | Metal1 | 2,507.4 ps, 5 fF | | 700, 2200, 3200 | 3200 |

CI (`make wires`) fits both drivers from their nine anchors at tt and runs the nine CI nets, and the release (`make wires-release`) runs all 38.

## Results

Run R9 ran every net at tt. All 116 checked arc edges pass the gate, the worst at 0.40 of the bound (sg13g2_dfrbp_2, 3,250 um of Metal1, CLK to Q fall delay, 1,220.6 ps against 1,196.9 ps). The table gives the largest error over the four arc edges of each line, delay then transition, as `build/report/wires.md` prints it.

| Set | Net | Ladder | Lumped C | Elmore | Stage as fitted | Driver law (gated) |
| --- | --- | --- | --- | --- | --- | --- |
| checked | sg13g2_dfrbp_1/Metal1/250um | pi1 | -1.7% / -1.5% | -0.7% / -1.4% | +0.7% / +0.5% | -0.8% / -0.8% |
| checked | sg13g2_dfrbp_1/Metal1/900um | pi2 | -4.3% / -3.5% | +2.6% / -2.9% | +3.7% / +2.8% | +0.6% / -0.2% |
| checked | sg13g2_dfrbp_1/Metal1/1600um | pi2 | -8.1% / -6.4% | +5.0% / -4.6% | +7.0% / +4.7% | +1.0% / -0.3% |
| checked | sg13g2_dfrbp_1/Metal2/300um | pi1 | -1.4% / -1.4% | -0.5% / -1.3% | +0.7% / +0.4% | -0.7% / -0.8% |
| checked | sg13g2_dfrbp_1/Metal2/1100um | pi2 | -3.7% / -2.7% | +2.4% / -2.3% | +3.3% / +2.4% | +0.6% / +0.1% |
| checked | sg13g2_dfrbp_1/Metal2/1450um | pi2 | -5.0% / -3.6% | +3.2% / -3.0% | +4.4% / +3.1% | +0.7% / +0.2% |
| checked | sg13g2_dfrbp_1/TopMetal1/200um | lumped | -1.0% / -0.8% | -1.0% / -0.8% | -1.0% / -0.8% | -1.0% / -0.8% |
| checked | sg13g2_dfrbp_1/TopMetal1/800um | lumped | -0.6% / +0.1% | -0.5% / +0.1% | -0.6% / +0.1% | -0.6% / +0.1% |
| checked | sg13g2_dfrbp_1/TopMetal1/1250um | lumped | -0.6% / +0.2% | +0.5% / +0.2% | -0.6% / +0.2% | -0.6% / +0.2% |
| rule | sg13g2_dfrbp_2/Metal1/3000um | pi2 | -24.5% / -27.3% | +11.7% / -6.9% | +17.2% / +6.1% | +1.9% / +1.4% |
| checked | sg13g2_dfrbp_2/Metal1/450um | pi2 | -3.7% / -4.2% | +0.8% / -3.5% | +1.0% / +2.0% | -1.4% / -1.9% |
| checked | sg13g2_dfrbp_2/Metal1/1800um | pi2 | -14.0% / -15.5% | +7.3% / -6.9% | +10.6% / +6.6% | +1.1% / -0.4% |
| checked | sg13g2_dfrbp_2/Metal1/2500um | pi2 | -20.3% / -22.4% | +10.2% / -7.2% | +14.8% / +6.8% | +1.6% / +0.9% |
| checked | sg13g2_dfrbp_2/Metal1/3250um | pi2 | -26.6% / -29.7% | +12.3% / -6.7% | +18.1% / +5.6% | +2.0% / +1.7% |
| rule | sg13g2_dfrbp_2/Metal2/2900um | pi2 | -16.5% / -15.9% | +9.1% / -7.1% | +13.0% / +7.2% | +1.5% / +0.6% |
| checked | sg13g2_dfrbp_2/Metal2/500um | pi2 | -3.1% / -3.4% | +0.8% / -3.0% | +0.8% / +1.4% | -1.3% / -1.6% |
| checked | sg13g2_dfrbp_2/Metal2/2000um | pi2 | -10.9% / -10.4% | +6.1% / -6.1% | +8.8% / +6.0% | +1.0% / -0.4% |
| checked | sg13g2_dfrbp_2/Metal2/2950um | pi2 | -16.8% / -16.3% | +9.2% / -7.1% | +13.2% / +7.2% | +1.5% / +0.6% |
| checked | sg13g2_dfrbp_2/TopMetal1/400um | lumped | -1.5% / -1.7% | -1.5% / -1.7% | -1.5% / -1.7% | -1.5% / -1.7% |
| checked | sg13g2_dfrbp_2/TopMetal1/900um | lumped | -0.8% / -0.9% | -0.6% / -0.9% | -0.8% / -0.9% | -0.8% / -0.9% |
| checked | sg13g2_dfrbp_2/TopMetal1/1250um | lumped | -0.7% / -0.7% | -0.4% / -0.7% | -0.7% / -0.7% | -0.7% / -0.7% |
| checked | sg13g2_dfrbp_1/Metal1/100um/250fF | pi1 | -0.8% / -1.0% | +1.6% / -1.0% | +1.6% / +1.3% | -0.5% / +0.3% |
| checked | sg13g2_dfrbp_1/Metal1/250um/250fF | pi1 | -1.6% / -2.4% | +3.1% / -2.2% | +3.2% / +2.5% | -0.5% / +0.4% |
| checked | sg13g2_dfrbp_2/Metal1/500um/250fF | pi1 | -4.8% / -8.8% | +6.9% / -6.8% | +7.4% / +6.2% | -0.6% / +0.3% |
| checked | sg13g2_dfrbp_2/Metal1/1000um/250fF | pi1 | -10.4% / -15.7% | +11.0% / -9.3% | +12.6% / +8.1% | +0.6% / +0.9% |
| checked | sg13g2_dfrbp_2/Metal1/1900um/250fF | pi2 | -20.3% / -26.8% | +14.7% / -9.8% | +18.2% / +7.3% | +0.7% / +1.3% |
| checked | sg13g2_dfrbp_1/Metal2/600um/2507.4ps | pi1 | -1.2% / -1.7% | +0.5% / -1.5% | +0.8% / +0.9% | +0.2% / -0.5% |
| checked | sg13g2_dfrbp_1/Metal2/1400um/2507.4ps | pi2 | -3.5% / -3.5% | +2.2% / -2.9% | +3.1% / +3.0% | +0.4% / +0.2% |
| checked | sg13g2_dfrbp_2/Metal1/700um/2507.4ps | pi2 | -3.0% / -5.7% | +1.2% / -4.4% | +1.3% / +3.6% | -0.4% / -0.8% |
| checked | sg13g2_dfrbp_2/Metal1/2200um/2507.4ps | pi2 | -13.0% / -19.3% | +6.6% / -7.2% | +9.7% / +6.9% | +0.9% / +0.6% |
| checked | sg13g2_dfrbp_2/Metal1/3200um/2507.4ps | pi2 | -21.0% / -29.3% | +9.8% / -6.7% | +14.5% / +5.7% | +1.5% / +1.6% |

Lumped C misses on the long sg13g2_dfrbp_2 lines by 11 to 30%, two to six times the bound, and Elmore, which keeps the stage's turn-on, comes out 6 to 15% late there. The stage as fitted, R0 as a resistor on the same ladder, lands up to 18.2% late, as the screen found. The driver law stays within 2.0% everywhere, at 250 fF and at 2,507.4 ps of clock slew as well. On TopMetal1 every model is lumped and within 1.7%. Of the `rule` set only the screen's two lines are shown, and they are not gated.

In the ladder playback of run R9 the two-section ladder behind the real cell lies 0.18 to 0.34 of the bound from the 200-section line on the long sg13g2_dfrbp_2 lines (up to 1.7% on delay, more than the 1% that the rule allows behind an ideal step), while the prediction lies within 0.17 of the bound of the playback. On those lines most of the remaining error is thus the ladder's, not the stage's. On TopMetal1 both stay within 0.10.

## Planted fault

`tests/faults/lumped_c.patch` makes the rule return lumped C for every line with RT below 10. signoff plants it in its own copy and runs the CI wire check, which must fail on sg13g2_dfrbp_2's 3,250 um Metal1 line. In run O13 the faulted check missed on the three long sg13g2_dfrbp_2 lines of CI at 2.50 to 5.95 times the bound, and the dfrbp_1 lines that the fault also sends to lumped C stayed within it.

## Limits

- The check runs at tt only (pending row `part:wire-corners`).
- Only the clock arcs of the two flops drive lines. The stage current deck renders for every output of every cell in the table, but no latch or clock gate stands in the net list.
- Two clock slews and two far loads are checked, with CT from 0.008 to 13.9. The rule's pi1, pi2 and lumped cells are reached, but its three- to six-section cells lie below RT 0.56, which these drivers cannot reach within their `max_capacitance`, so only the rule's own survey checks them.
- The driver law is the stage's DC current with its gate fully on, taken at the same time as the turn-on g(t). Where the gate still moves while the output crosses most of its swing that product is an approximation. At 2,507.4 ps of clock slew it held on lines from 600 um up, and shorter lines at slow edges are not checked.
