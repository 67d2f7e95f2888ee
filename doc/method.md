# Stage method

## The stage

Each output arc edge is the basic stage of the PRACTICS paper (section 3, Access time models): an intrinsic delay, then a driver seen as an equivalent resistance R0 shunted by an intrinsic capacitance Cp, driving the load C. The driver does not switch at once. Its conductance rises from zero to 1/R0 over a turn-on time tau(s) that follows the input transition s:

    g(t)      = (1/R0) * min(1, ((t - t_int(s)) / tau(s))^alpha)
    t_int(s)  = a + b*s + c*sqrt(s + tau0)
    tau(s)    = tau0 + tau1*s + tau2*sqrt(s)

The output has swung by a share when the integral of g reaches L*(Cp + C), with L = ln 2 at 50%, ln 1.25 at 20% and ln 5 at 80%. With Q = L*R0*(Cp + C), the crossing comes tau*(Q*(alpha+1)/tau)^(1/(alpha+1)) after t_int while Q <= tau/(alpha+1), and Q + tau*alpha/(alpha+1) after it. Then

    delay(s, C)      = t_int(s) + x(ln 2)
    transition(s, C) = k_tr * sqrt((x(ln 5) - x(ln 1.25))^2 + (tau1*s)^2)

At large loads the delay grows by ln2 * R0 per farad, as in the paper. At small loads the output switches while the driver is still turning on, and that is where Cp is seen, because there it changes the shape of the crossing and cannot fold into t_int.

The transition term differs from the first form (k_tr times the 20 to 80% time alone). On the kit's tables, used as a stand-in for our runs in a first screen, the first form missed the fall transition of Q_N by 1.44 times the bound at slow clock edges, where the kit's transition grows like the root sum of squares of its small-load value and about 1% of the clock slew. The slew-driven part of the turn-on is therefore added in quadrature. It sets a floor under the output edge at slow inputs and fades once the load sets the edge.

The square root of t_int(s) was first taken at zero slew. The anchors hold only three slews (18.6, 329.4 and 2,507.4 ps), so t_int(s) between them follows its basis, and sqrt(s) has an infinite slope at zero. Our runs show a delay that rises about linearly up to some 100 ps of slew and bends after that. The plain root therefore predicted the delays of sg13g2_dfrbp_1 and sg13g2_slgcp_1 3 to 8 ps late between 29 and 174 ps. Horowitz's ramp-input delay bends where the input ramp reaches the stage's own time constant, so the root now starts at -tau0, the fitted turn-on time at zero slew. No parameter was added. With the same anchors and proof runs, this took the worst point of sg13g2_dfrbp_1 from 0.95 (run T1) to 0.72 of the bound (run T3), and the latch arcs from 0.38 to 0.86 down to 0.31 to 0.43. The worst of sg13g2_dfrbp_2 stayed at 0.99. The figures for the plain root of the five later cells come from run O3, a work-tree run of the same decks before the change, whose build was not kept.

## Anchors and fit

Each deck family has eight fixed anchors on the cell's own kit grid, by (slew index, load index) on the 7 by 7 grid: the four corners, the middle point (3, 3), the middle slew at the smallest load (3, 0), and the second load at both slew ends (0, 1) and (6, 1). One anchor deck gives a delay and a transition for every arc edge of the family, so the eight decks are shared by all of the family's tables. The ten parameters of each arc edge come from a Levenberg-Marquardt fit of our own, every residual divided by its bound, from six fixed starting points with at most 1,000 iterations each. R0 and k_tr must come out positive, tau(s) positive over the slew range, and a fit that fails names its parameter. Anchors never change with the proof.

## Decks

A deck measures every output arc of the family at one (slew, load) point. It holds one instance of the cell per measured output, each with the table's load on its own output and the sibling output open, because the other output's load moves the measured delay. In run O1, a one-off ngspice run of the flop stimulus at 18.6 ps and 1 fF whose deck was not kept, loading Q_N with 0.3 pF made CLK to Q rise 4.5% faster.

| Timeline | Families | Stimulus | Measured edges |
| --- | --- | --- | --- |
| flop | CLK of sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfrbpq_1 | clear held, released, a one clocked in, clock returned, data dropped, a zero clocked in | clock edges 1 and 3 |
| latch_gate | GATE of sg13g2_dlhq_1, GATE_N of sg13g2_dllrq_1 | transparent with data low, closed, data raised, opened, closed, data dropped, opened | enable edges 1 and 3 |
| combinational | D of both latches (enable held open), CLK of sg13g2_slgcp_1 | related pin up, then down | edges 1 and 2 |

Each stimulus waits until the previous output has settled to within 1% of its rail. The measure lines are written from the cell table (outputs, the inverted state, timing_sense and the enable's sense), and every run must print the output rail just before each measured edge. A run whose output does not start within 1% of the expected rail fails, and so does a run that lacks a rail measure. A deck whose stop time falls before its last expected crossing is refused before it runs.

Where an arc allows several side states, each runs once at the middle anchor and the arc keeps the state whose rise and fall delays add up to the most, so both of its tables come from one state. States within 0.05 ps of the one kept so far count as a tie, which keeps the first in the cell table's order. The report lists the delay of every state and how far the kept state falls short of each edge's own slowest.

The transient step is capped at 20 ps with `trtol=0.1` and `reltol=1e-4`. In run O2, one-off ngspice runs of the flop stimulus at 18.6 ps and 1 fF whose decks were not kept, ngspice's defaults with a 20 ps cap read the Q rise transition as 29 ps against 19.2 ps with a 0.2 ps step, and these settings read 19.4 ps.

Input pin capacitance is charge over swing, the charge drawn from the pin's source during a 100 ps ramp and the settling after it, divided by the supply, in every side state of the cell table. Liberty gets the mean and the report shows the range. The output node capacitance is measured with the output forced through ramps of 20 ps and 40 ps while the cell holds it at one rail, in both stored states (for the clock gate, with the clock low and high). The driver's own current adds charge in proportion to the ramp length and the capacitive charge does not, so C = (q(2T) - 2 q(T)) / swing on a rising ramp and its negative on a falling one. A test recovers a known 2 fF capacitor behind 3 kohm to better than 1% with the same schedule.

## Proof

The bound is the specification's: the worst error is at most 5% or 2 ps, whichever is larger. Every written point is checked. Anchors are compared with their own runs, and every other grid point, every index point added for interpolation, and the twelve fixed between points of the cell table are compared with direct runs. Between points are compared through bilinear interpolation of the written table, as a timing tool reads it. Points are added to an index where bilinear interpolation of the stage would differ from the stage by more than 1%. Each family keeps its own written index. One point out of bound leaves the arc out of the library.

## Results at tt

These figures come from run T3, the `make test` run of `.ci/run` on a clean clone of commit c4c9b9c pinned to two cores, with an empty cache.

| Arc edge | Worst / bound, delay | Worst / bound, transition | Worst point | Worst error |
| --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 CLK->Q rise | 0.30 | 0.72 | transition at 2,507.4 ps, 6.6 fF | 1.44 ps (3.8%) |
| sg13g2_dfrbp_1 CLK->Q fall | 0.24 | 0.54 | transition at 135.3 ps, 3.8 fF | 1.08 ps (4.8%) |
| sg13g2_dfrbp_1 CLK->Q_N rise | 0.59 | 0.56 | delay at 1,107.5 ps, 1 fF | 9.67 ps (2.9%) |
| sg13g2_dfrbp_1 CLK->Q_N fall | 0.65 | 0.56 | delay at 1,263 ps, 1 fF | 12.18 ps (3.3%) |
| sg13g2_dfrbp_2 CLK->Q rise | 0.21 | 0.61 | transition at 2,196.3 ps, 12.4 fF | 1.22 ps (3.2%) |
| sg13g2_dfrbp_2 CLK->Q fall | 0.25 | 0.78 | transition at 251.7 ps, 12.4 fF | 1.55 ps (4.8%) |
| sg13g2_dfrbp_2 CLK->Q_N rise | 0.66 | 0.99 | transition at 251.7 ps, 12.4 fF | 2.39 ps (4.9%) |
| sg13g2_dfrbp_2 CLK->Q_N fall | 0.83 | 0.35 | delay at 1,107.5 ps, 1 fF | 15.09 ps (4.2%) |
| sg13g2_sdfrbpq_1 CLK->Q rise | 0.37 | 0.78 | transition at 18.6 ps, 3.8 fF | 1.55 ps (4.2%) |
| sg13g2_sdfrbpq_1 CLK->Q fall | 0.47 | 0.92 | transition at 135.3 ps, 6.6 fF | 1.83 ps (4.6%) |
| sg13g2_dlhq_1 GATE->Q rise | 0.16 | 0.40 | transition at 2,507.4 ps, 12.2 fF | 1.16 ps (2.0%) |
| sg13g2_dlhq_1 GATE->Q fall | 0.30 | 0.31 | transition at 485.1 ps, 12.2 fF | 0.70 ps (1.5%) |
| sg13g2_dlhq_1 D->Q rise | 0.26 | 0.33 | transition at 951.9 ps, 12.2 fF | 0.94 ps (1.6%) |
| sg13g2_dlhq_1 D->Q fall | 0.38 | 0.34 | delay at 1,263 ps, 1 fF | 6.01 ps (1.9%) |
| sg13g2_dllrq_1 GATE_N->Q rise | 0.42 | 0.35 | delay at 1,263 ps, 1 fF | 8.35 ps (2.1%) |
| sg13g2_dllrq_1 GATE_N->Q fall | 0.29 | 0.31 | transition at 2,507.4 ps, 12.2 fF | 0.73 ps (1.5%) |
| sg13g2_dllrq_1 D->Q rise | 0.38 | 0.35 | delay at 1,263 ps, 1 fF | 7.15 ps (1.9%) |
| sg13g2_dllrq_1 D->Q fall | 0.43 | 0.34 | delay at 1,263 ps, 1 fF | 6.95 ps (2.1%) |
| sg13g2_slgcp_1 CLK->GCLK rise | 0.90 | 2.51 | transition at 951.9 ps, 1 fF | 5.27 ps (12.6%) |
| sg13g2_slgcp_1 CLK->GCLK fall | 1.41 | 2.37 | transition at 951.9 ps, 1 fF | 4.82 ps (11.9%) |

Every arc of five cells passed and is written. CLK to GCLK of sg13g2_slgcp_1 missed, so the clock gate is left out and stands on the pending list. Its output edge follows slow clock edges at small loads. At 1 fF the measured transition stays at 18.7 ps up to about 100 ps of slew and then grows to 67.4 ps at 2,507.4 ps, roughly as s^0.63 above the knee. The quadrature floor tau1*s grows linearly, and through the three anchor slews it cannot follow that bend. The delay of the fall edge also misses, by 1.41 times the bound at small slews. In run O4, refits of the cached decks of run O3 whose builds were not kept, two other forms were tried: tau(s) - tau0 in place of tau1*s as the floor, and the shifted root in tau(s) as well as in t_int(s). Neither brought the clock gate within 2.2 times the bound, and the first put sg13g2_dfrbp_2 CLK to Q_N at 1.02, so neither was kept.

| Arc class | Points per quantity | Worst / bound, delay | Worst / bound, transition | Median / bound, delay | Median / bound, transition |
| --- | --- | --- | --- | --- | --- |
| edge arcs (flops and latch enables) | 2,508 | 0.83 | 0.99 | 0.08 | 0.04 |
| latch data arcs | 496 | 0.43 | 0.35 | 0.07 | 0.02 |
| clock-gate arcs (left out) | 310 | 1.41 | 2.51 | 0.16 | 0.16 |

### Runs per table

A full sweep costs 49 decks per table pair. The eight anchor decks of a family are shared by all of its tables: eight tables for the two outputs of a flop, four for a latch family or the clock gate.

| Cell | Families | Anchor decks | Side-state decks | Proof decks | Capacitance decks | Written index per family |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | 1 | 8 | 0 | 204 | 7 | 20 by 10 |
| sg13g2_dfrbp_2 | 1 | 8 | 0 | 202 | 7 | 18 by 11 |
| sg13g2_sdfrbpq_1 | 1 | 8 | 3 | 154 | 13 | 15 by 10 |
| sg13g2_dlhq_1 | 2 | 16 | 0 | 232 | 5 | 14 by 8 each |
| sg13g2_dllrq_1 | 2 | 16 | 0 | 232 | 7 | 14 by 8 each |
| sg13g2_slgcp_1 | 1 | 8 | 2 | 147 | 7 | 13 by 11 |

The proof costs far more than the fit, because the 1% interpolation rule adds slew and load points to the kit's 7 by 7 grid and every written point is simulated. Run T3 simulated 1,239 decks at a median of 1.26 CPU seconds, 2,211 s in all. It took 49 more from the cache: 47 between decks that repeat written-point decks (see the between-points row of the pending list) and the middle-anchor decks of the two kept side states.

### Side states

sg13g2_sdfrbpq_1 allows four states for CLK to Q (SCE low with SCD at either level, SCE high with D at either level), and sg13g2_slgcp_1 three for CLK to GCLK (GATE, SCE or both high). At the middle anchor all states of each arc gave the same delay to within 0.02 ps, since the scan mux and the enable latch sit off the clock path once the data is stored. The first state of each list was kept.

### R0 and Cp

The fitted R0 agrees with the one read from the delay slope of the direct runs between the two largest loads at the smallest slew to within 1.6% on every edge. The _1 cells share an output inverter, and their R0 comes out at 3,975 to 3,995 ohm on the rise and 3,164 to 3,212 ohm on the fall. sg13g2_dfrbp_2 gives 1,987 to 1,995 ohm and 1,585 to 1,586 ohm, half as much.

The fitted Cp is 2.0 to 3.3 fF on the _1 cells and 4.3 to 5.8 fF on sg13g2_dfrbp_2, against 1.7 to 1.9 fF and 2.5 to 3.0 fF at the output nodes. Every ratio lies above one (1.09 to 2.27), and eight edges lie outside 40% and stand on the pending list: CLK to Q_N fall of sg13g2_dfrbp_1, all four edges of sg13g2_dfrbp_2, both edges of sg13g2_sdfrbpq_1 and CLK to GCLK fall. Note that the node measurement holds the output stage's gate still, while in a real edge the gate moves against the drain, so the gate-drain overlap counts about twice in the fitted Cp. That would make every fitted Cp read high, and most on sg13g2_dfrbp_2, whose output devices are twice as wide, as seen. It has not been measured apart.

signoff's reference check in the same run put the median error against the kit's tables at 1.8%.

## Planted faults

### Cp held at zero

`tests/faults/drop_cp.patch` holds Cp at zero in the fit. signoff's faults check in run T3 planted it in its own copy and refit sg13g2_dfrbp_1.

| Arc edge | Clean fit, worst / bound | Cp held at zero, worst / bound | Worst point with Cp at zero |
| --- | --- | --- | --- |
| CLK->Q rise | 0.72 | 3.68 | transition at 951.9 ps, 6.6 fF: 29.99 ps against 37.34 ps |
| CLK->Q fall | 0.54 | 2.79 | transition at 2,507.4 ps, 5.2 fF: 31.77 ps against 26.19 ps |
| CLK->Q_N rise | 0.59 | 2.90 | transition at 2,507.4 ps, 3.8 fF: 43.09 ps against 37.29 ps |
| CLK->Q_N fall | 0.65 | 2.39 | transition at 951.9 ps, 3.8 fF: 51.14 ps against 45.68 ps |

Every worst point lies at 6.6 fF or less, where Cp is a large share of the load. The pending check then names both arcs of sg13g2_dfrbp_1, which is how the fault is caught.

### Longer output inverter

`tests/faults/long_inverter.sh` doubles l of XN16 and XP16, the Q inverter of sg13g2_dfrbp_1, in `build/netlists/sg13g2_dfrbp_1.sp` and the six cells are refit. Fit and proof both simulate the changed netlist. In run T3 the refit still missed its own proof on CLK to Q, by 1.02 times the bound (rise transition at 57.6 ps and 3.8 fF, 50.28 ps against 47.83 ps), so the arc left the library and the pending check named it. signoff's arcs check, which simulates the kit's own netlist, therefore never saw the changed arc. Had the refit passed its proof, the written CLK to Q would have been judged against the kit's netlist there.
