# Stage method

## The stage

Each output arc edge is the basic stage of the PRACTICS paper (section 3, Access time models): an intrinsic delay, then a driver seen as an equivalent resistance R0 shunted by an intrinsic capacitance Cp, driving the load C. The driver does not switch at once. Its conductance rises from zero to 1/R0 over a turn-on time tau(s) that follows the input transition s:

    g(t)      = (1/R0) * min(1, ((t - t_int(s)) / tau(s))^alpha)
    t_int(s)  = a + b*s + c*sqrt(s)
    tau(s)    = tau0 + tau1*s + tau2*sqrt(s)

The output has swung by a share when the integral of g reaches L*(Cp + C), with L = ln 2 at 50%, ln 1.25 at 20% and ln 5 at 80%. With Q = L*R0*(Cp + C), the crossing comes tau*(Q*(alpha+1)/tau)^(1/(alpha+1)) after t_int while Q <= tau/(alpha+1), and Q + tau*alpha/(alpha+1) after it. Then

    delay(s, C)      = t_int(s) + x(ln 2)
    transition(s, C) = k_tr * sqrt((x(ln 5) - x(ln 1.25))^2 + (tau1*s)^2)

At large loads the delay grows by ln2 * R0 per farad, as in the paper. At small loads the output switches while the driver is still turning on, and that is where Cp is seen, because there it changes the shape of the crossing and cannot fold into t_int.

The transition term differs from the first form (k_tr times the 20 to 80% time alone). On the kit's tables, used as a stand-in for our runs in a first screen, the first form missed the fall transition of Q_N by 1.44 times the bound at slow clock edges, where the kit's transition grows like the root sum of squares of its small-load value and about 1% of the clock slew. The slew-driven part of the turn-on is therefore added in quadrature. It sets a floor under the output edge at slow inputs and fades once the load sets the edge. No parameter was added.

## Anchors and fit

Each deck family has eight fixed anchors on the cell's own kit grid, by (slew index, load index) on the 7 by 7 grid: the four corners, the middle point (3, 3), the middle slew at the smallest load (3, 0), and the second load at both slew ends (0, 1) and (6, 1). One anchor deck gives a delay and a transition for every arc edge of the family, so the eight decks are shared by all of the family's tables. The ten parameters of each arc edge come from a Levenberg-Marquardt fit of our own, every residual divided by its bound, from six fixed starting points with at most 1,000 iterations each. R0 and k_tr must come out positive, tau(s) positive over the slew range, and a fit that fails names its parameter. Anchors never change with the proof.

## Decks

A deck measures every output arc of the family at one (slew, load) point. It holds one instance of the cell per measured output, each with the table's load on its own output and the sibling output open, because the other output's load moves the measured delay. In run O1, a one-off ngspice run of this deck's flop stimulus at 18.6 ps and 1 fF whose deck was not kept, loading Q_N with 0.3 pF made CLK to Q rise 4.5% faster. The flop deck holds RESET_B low, releases it, clocks in a one, drops the clock and D, and clocks in a zero. Each stimulus waits until the previous output has settled to within 1% of its rail, and the deck reads the output rails just before each measured edge. A run whose output does not start within 1% of the expected rail fails. A deck whose stop time falls before its last expected crossing is refused before it runs.

The transient step is capped at 20 ps with `trtol=0.1` and `reltol=1e-4`. In run O2, one-off ngspice runs of the same stimulus at 18.6 ps and 1 fF whose decks were not kept, ngspice's defaults with a 20 ps cap read the Q rise transition as 29 ps against 19.2 ps with a 0.2 ps step, and these settings read 19.4 ps.

Input pin capacitance is charge over swing, the charge drawn from the pin's source during a 100 ps ramp and the settling after it, divided by the supply, in every side state of the cell table. Liberty gets the mean and the report shows the range. The output node capacitance is measured with the output forced through ramps of 20 ps and 40 ps while the cell holds it at one rail, in both states of the flop. The driver's own current adds charge in proportion to the ramp length and the capacitive charge does not, so C = (q(2T) - 2 q(T)) / swing on a rising ramp and its negative on a falling one. A test recovers a known 2 fF capacitor behind 3 kohm to better than 1% with the same schedule.

## Proof

The bound is the specification's: the worst error is at most 5% or 2 ps, whichever is larger. Every written point is checked. Anchors are compared with their own runs, and every other grid point, every index point added for interpolation, and the twelve fixed between points of the cell table are compared with direct runs. Between points are compared through bilinear interpolation of the written table, as a timing tool reads it. Points are added to an index where bilinear interpolation of the stage would differ from the stage by more than 1%. One point out of bound leaves the arc out of the library.

## Results at tt

These figures come from run T1, the `make test` run of `.ci/run` on a clean clone of commit 986e19b pinned to two cores, with an empty cache.

Run T1 asked for 189 decks for sg13g2_dfrbp_1: 8 anchor decks, 174 proof decks and 7 capacitance decks. It simulated 183 of them. The other 6 were between points of the first load interval that coincide with added points, so their decks were identical and came from the cache. The median CPU time per deck was 2.46 s and the total 482 s. A full sweep costs 49 decks per table pair, and here the eight anchors are shared by all eight tables of the CLK family (four arc edges, delay and transition each). The proof cost 174 decks because the 1% interpolation rule added 10 slew points and 3 load points to the kit's 7 by 7 grid, so 121 added points joined the 41 other grid points and the 12 between points.

| Arc edge | Worst / bound, delay | Worst / bound, transition | Worst point | Worst error |
| --- | --- | --- | --- | --- |
| CLK->Q rise | 0.67 | 0.72 | transition at 2.5074 ns, 6.6 fF | 1.44 ps (3.8%) |
| CLK->Q fall | 0.75 | 0.54 | delay at 57.6 ps, 1 fF | 6.63 ps (3.7%) |
| CLK->Q_N rise | 0.95 | 0.55 | delay at 57.6 ps, 1 fF | 6.61 ps (4.7%) |
| CLK->Q_N fall | 0.83 | 0.53 | delay at 57.6 ps, 1 fF | 6.35 ps (4.1%) |

Every arc edge passed, so both arcs are written. The stage form holds for the fall transition of Q_N, at 0.53 of the bound. The delay misses that come closest to the bound sit at small slews between the first and fourth kit slew, where t_int(s) is pinned only by the anchors at 18.6 ps and 329.4 ps. There every edge is predicted about 6.5 ps late, so t_int(s) is the first term to revisit when a corner runs short of margin.

The fitted R0 agrees with the one read from the delay slope of the direct runs between 0.18 and 0.3 pF at the smallest slew to 0.4% on every edge (3,975 against 3,970 ohm for Q rise). The fitted Cp is 2.17 to 2.73 fF, against 1.66 to 1.89 fF at the output nodes.

| Arc edge | Fitted Cp | Node capacitance | Ratio |
| --- | --- | --- | --- |
| CLK->Q rise | 2.17 fF | 1.89 fF | 1.15 |
| CLK->Q fall | 2.41 fF | 1.86 fF | 1.30 |
| CLK->Q_N rise | 2.25 fF | 1.66 fF | 1.35 |
| CLK->Q_N fall | 2.73 fF | 1.68 fF | 1.62 |

The fall edge of Q_N lies outside 40% and stands on the pending list. Note that the node measurement holds the output stage's gate still, while in a real edge the gate moves against the drain, so the gate-drain overlap counts more than once in the fitted Cp. That would make every fitted Cp read high, as all four do, but it has not been measured.

signoff's reference check in the same run put the median error against the kit's tables at 2.0%.

## Cp held at zero

The planted fault `tests/faults/drop_cp.patch` holds Cp at zero in the fit. These figures come from signoff's faults check on commit cbf8770, which planted the patch in its own copy and refit from the cached anchor and proof runs.

| Arc edge | Clean fit, worst / bound | Cp held at zero, worst / bound | Worst point with Cp at zero |
| --- | --- | --- | --- |
| CLK->Q rise | 0.72 | 3.68 | transition at 0.952 ns, 6.6 fF: 29.99 ps against 37.34 ps |
| CLK->Q fall | 0.75 | 2.79 | transition at 2.5074 ns, 5.2 fF: 31.77 ps against 26.19 ps |
| CLK->Q_N rise | 0.95 | 2.90 | transition at 2.5074 ns, 3.8 fF: 43.09 ps against 37.29 ps |
| CLK->Q_N fall | 0.83 | 2.67 | delay at 57.6 ps, 12.2 fF: 235.83 ps against 208.08 ps |

Every worst point lies at 12.2 fF or less, where Cp is a large share of the load. Three of the four Cp-free fits already miss their own anchors. The pending check then names both arcs of sg13g2_dfrbp_1, which is how the fault is caught.
