# Stage method

## The stage

Each output arc edge is the basic stage of the PRACTICS paper (section 3, Access time models): an intrinsic delay, then a driver seen as an equivalent resistance R0 shunted by an intrinsic capacitance Cp, driving the load C. The driver does not switch at once. Its conductance rises from zero to 1/R0 over a turn-on time tau(s) that follows the input transition s:

    g(t)      = (1/R0) * min(1, ((t - t_int(s)) / tau(s))^alpha)
    t_int(s)  = a + b*s + c*sqrt(s + tau0)
    tau(s)    = tau0 + tau1*s + tau2*sqrt(s)

The output has swung by a share p of its swing when the integral of g reaches L*(Cp + C), with L = ln(1/(1 - p)). With Q = L*R0*(Cp + C), the crossing comes tau*(Q*(alpha+1)/tau)^(1/(alpha+1)) after t_int while Q <= tau/(alpha+1), and Q + tau*alpha/(alpha+1) after it. Then

    delay(s, C)      = t_int(s) + x(L_delay)
    transition(s, C) = k_tr * sqrt((x(L_end) - x(L_start))^2 + floor(s)^2)
    floor(s)         = tau1*s                       (flops and latches)
    floor(s)         = k_f*s / sqrt(1 + s/s_k)      (slew-dominated families)

The three levels come from the thresholds in the corner's Liberty header. L_delay lies at the output threshold, and L_start and L_end at the two slew thresholds in the order that the edge passes them. A rising output passes the lower threshold after a share lower/100 of its swing, while a falling output passes the upper threshold first, after a share 1 - upper/100, so the levels of the two edges differ when the thresholds are not symmetric about 50%. The kit's 50% and 20/80% give ln 2, ln 1.25 and ln 5 on both edges. Every fitted stage carries its levels (`levels` with `delay`, `start` and `end`) in the fit and report JSON.

At large loads the delay grows by L_delay * R0 per farad, as in the paper. At small loads the output switches while the driver is still turning on, and that is where Cp is seen, because there it changes the shape of the crossing and cannot fold into t_int.

The transition term differs from the first form (k_tr times the 20 to 80% time alone). On the kit's tables, used as a stand-in for our runs in a first screen, the first form missed the fall transition of Q_N by 1.44 times the bound at slow clock edges, where the kit's transition grows like the root sum of squares of its small-load value and about 1% of the clock slew. The slew-driven part of the turn-on is therefore added in quadrature. It sets a floor under the output edge at slow inputs and fades once the load sets the edge.

A clock gate needs the second floor. In sg13g2_slgcp_1 the clock reaches GCLK through a NAND2 and the output inverter. The NAND's output keeps its own edge (37 ps at tt) until the clock ramp outlasts it and then follows the ramp, so GCLK's transition at 1 fF stays flat up to about 100 ps of clock slew and then grows close to the square root of the slew (18.6 ps at 18.6 ps of slew, 67.1 ps at 2,507 ps). The linear floor rises too early below the bend and sags under the curve above it, and it missed the clock gate by 1.82 to 2.61 times the bound (run R2). The root floor is linear for short ramps and follows Horowitz's ramp-input result, where a long ramp enters under a square root, for long ones. It adds two parameters (twelve in all). Flops and latches pass the clock through two inverters first, and their transition at the smallest load grows only 1.03 to 1.45 times from the fastest to the slowest anchor slew, against 3.6 to 5.1 times on the clock gate (run R7).

The square root of t_int(s) was first taken at zero slew. The anchors hold only three slews (18.6, 329.4 and 2,507.4 ps), so t_int(s) between them follows its basis, and sqrt(s) has an infinite slope at zero. Our runs show a delay that rises about linearly up to some 100 ps of slew and bends after that. The plain root therefore predicted the delays of sg13g2_dfrbp_1 and sg13g2_slgcp_1 3 to 8 ps late between 29 and 174 ps (runs T1 and O3). Horowitz's ramp-input delay bends where the input ramp reaches the stage's own time constant, so the root now starts at -tau0, the fitted turn-on time at zero slew. No parameter was added. With the same anchors and proof runs, this took the worst point of sg13g2_dfrbp_1 from 0.95 (run T1) to 0.72 of the bound (run T3), and the latch arcs from 0.38 to 0.86 (run O3) down to 0.31 to 0.43 (run T3). The worst of sg13g2_dfrbp_2 stayed at 0.99 in both O3 and T3.

## Anchors and fit

Every deck family has nine fixed anchors on the cell's own kit grid, by (slew index, load index) on the 7 by 7 grid: the four corners, the middle point (3, 3), the middle slew at the smallest load (3, 0), the second load at both slew ends (0, 1) and (6, 1), and (3, q). The load q lies a quarter into the first load interval (6.6 fF on the 1 to 23.4 fF grids, 12.45 fF on the 1 to 46.8 fF grids of the `_2` cells). The `_2` cells' first interval is twice as wide as the others, and their light-load transition bends inside it. Without (3, q), sg13g2_dfrbp_2 CLK to Q missed at ss by 1.04 times the bound (run R2).

A family is slew-dominated when, on any arc edge, its transition at the smallest load and the slowest anchor slew exceeds twice the one at the fastest. The rule reads only the nine anchors and is decided before any proof run, and the family follows its steepest arc edge. A slew-dominated family takes the root floor and eight more anchors, (1, 0), (2, 0), (4, 0), (5, 0), (2, q), (4, q), (5, q) and (6, q), because the floor bends between the first two anchor slews, where nine anchors cannot place it. Every other family keeps the linear floor. The report gives each family's ratio, its steepest arc edge and its verdict at every corner.

| Cell | tt | ss | ff | Form |
| --- | --- | --- | --- | --- |
RULE_TABLE

One anchor deck gives a delay and a transition for every arc edge of the family, so the anchor decks are shared by all of the family's tables. The ten or twelve parameters of each arc edge come from a Levenberg-Marquardt fit of our own, every residual divided by its bound, from six fixed starting points (twelve for the root floor, from two bends at 1/30 and 1/3 of the largest slew) with at most 1,000 iterations each. R0, k_tr, k_f and s_k must come out positive, tau(s) positive over the slew range, and a fit that fails names its parameter. Anchors never change with the proof. An arc that misses is left out and listed, and the remedy is a better stage, not more anchors chosen from the proof.

The ninth anchor, the rule, its threshold of 2, the seventeen-anchor set and the root floor were chosen after refitting every measured point of the six cells at tt, ss and ff offline. Their proof figures below are therefore in-sample. sg13g2_lgcp_1, the kit's other clock gate, was added to the cell table afterwards with the method unchanged, and it is the unseen test of these choices (see Unseen test).

## Decks

A deck measures every output arc of the family at one (slew, load) point. It holds one instance of the cell per measured output, each with the table's load on its own output and the sibling output open, because the other output's load moves the measured delay. In run O1 (the flop stimulus at 18.6 ps and 1 fF), loading Q_N with 0.3 pF made CLK to Q rise 4.5% faster.

| Timeline | Families | Stimulus | Measured edges |
| --- | --- | --- | --- |
| flop | CLK of sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfrbpq_1 | clear held, released, a one clocked in, clock returned, data dropped, a zero clocked in | clock edges 1 and 3 |
| latch_gate | GATE of sg13g2_dlhq_1, GATE_N of sg13g2_dllrq_1 | transparent with data low, closed, data raised, opened, closed, data dropped, opened | enable edges 1 and 3 |
| combinational | D of both latches (enable held open), CLK of sg13g2_slgcp_1 and sg13g2_lgcp_1 | related pin up, then down | edges 1 and 2 |

Every input edge of the related pin is a straight ramp whose full swing lasts slew / ((upper - lower)/100), taken from the header's slew thresholds, so the table's slew is the time between those thresholds (slew / 0.6 at the kit's 20/80%).

Each stimulus waits until the previous output has settled to within 1% of its rail. The measure lines are written from the cell table (outputs, the inverted state, timing_sense and the enable's sense), and every run must print the output rail just before each measured edge and each output 1 ps before the stop time (ngspice can end a hair short of the stop that the deck asks for and refuses to read past its last point). A run whose output does not start within 1% of VDD of the expected rail fails, and so does a run that lacks a rail measure. At the stop time each output must lie within 1% of VDD of the rail that its last measured edge drives it to, and a run that stops before its outputs have settled fails with the stop measure and its value.

Where an arc allows several side states, each runs once at the middle anchor and the arc keeps the state whose rise and fall delays add up to the most, so both of its tables come from one state. States within 0.05 ps of the one kept so far count as a tie, which keeps the first in the cell table's order. The report lists the delay of every state and how far the kept state falls short of each edge's own slowest.

The transient step is capped at 20 ps with `trtol=0.1` and `reltol=1e-4`. In run O2 (the same stimulus and point), ngspice's defaults with a 20 ps cap read the Q rise transition as 29 ps against 19.2 ps with a 0.2 ps step, and these settings read 19.4 ps.

Input pin capacitance is the charge drawn from the pin's source during the pin's own ramp (0 to 100% in 100 ps), divided by the supply. The rising and the falling ramp are integrated separately in every side state of the cell table. The window ends with the ramp because the settling after it holds the charge that internal nodes pull through their gate-drain overlap as they switch after the clock edge, and the net that drives the pin never sees that charge during its own transition. We write the figures as follows:

- `rise_capacitance` and `fall_capacitance` are the means over the side states of their own edge.
- `capacitance` is the mean of the two.
- `rise_capacitance_range` and `fall_capacitance_range` run from the least to the greatest side state, in the kit's order of attributes.

The deck also integrates each edge over its ramp and the 2 ns that follow. The report lists this settled figure beside the window for every pin and side state, because a sign-off tool's own charge over swing may include the settling.

The report puts every input pin beside the kit's figures, with the median and worst relative difference per pin class (clock or enable, data, reset, scan). These differences are reported, not gated. Run O7 gave for sg13g2_dfrbp_1 at tt:

| Pin | Ours (rise, fall) | Kit (rise, fall) |
| --- | --- | --- |
| CLK | 3.242 fF (3.314, 3.171) | 2.796 fF (2.970, 2.536) |
| D | 1.427 fF (1.407, 1.448) | 1.550 fF (1.417, 1.682) |
| RESET_B | 3.932 fF | 5.133 fF |

A second simulation checks the window at D of sg13g2_dfrbp_1 with CLK and RESET_B high at tt against small-signal runs of the same held state (`.ac` at 1 MHz, C = Im(Y)/omega). At mid-rail the input stage has its full gain, and its Miller charge reads 8.84 fF against 1.50 fF (rise) and 1.54 fF (fall) in the window in run O7, so the mid-rail comparison stays a listed miss. The check that applies brackets the window from physics. At a rail the input stage has no gain and so adds no Miller charge, which makes the smaller of the small-signal capacitances at 0 V and VDD a lower bound. The mean over the swing is the whole quasi-static charge and an upper bound. In run O8 the bracket runs from 1.20 fF (0 V, against 1.26 fF at VDD) to 1.71 fF, the window lies inside it, and a doubled or halved window does not. The settled figures come within 1% of the mean over the swing, as they should once every internal node is at rest.

Release run R6 wrote these windows for all six cells at the three kit corners. Against the kit at tt, the median difference per pin class was +16.0% for clock and enable pins (worst +32.8%, GATE_N of sg13g2_dllrq_1), -7.9% for data pins (worst +25.8%), -23.1% for reset pins (worst -24.1%) and +0.8% for scan pins (worst -19.4%). Our clock and enable pins read high on the fall edge, where the kit writes the least value of its range rather than a mean. signoff compares each pin with its own charge over swing within a factor of 1.35. In R6 all 48 pin and corner items passed, and the widest factor was 1.30 (D of sg13g2_sdfrbpq_1 at ff, 2.71 fF against 1.98 to 2.08 fF), so no `tool:` row was needed.

The output node capacitance is measured with the output forced through ramps of 20 ps and 40 ps while the cell holds it at one rail, in both stored states (for the clock gate, with the clock low and high). The driver's own current adds charge in proportion to the ramp length and the capacitive charge does not, so C = (q(2T) - 2 q(T)) / swing on a rising ramp and its negative on a falling one. A test recovers a known 2 fF capacitor behind 3 kohm to better than 1% with the same schedule.

A second deck takes the same value with the output stage's gate ramped against the output. In a copy of the cell's subcircuit, written for this deck only, the devices that run from an output to VDD or VSS form its stage, and their gate net becomes a new port in those devices alone. The rest of the cell is kept as it is, and a stage that is missing or has two gate nets stops the run with the cell and the output. The port starts at the rail opposite the output and ramps the other way through every forced ramp, starting and ending with it, in the 20 ps and the 40 ps ramp alike. Both channel currents then follow the same course in either ramp length, so their charge still grows with the ramp length and the same subtraction removes it. The held deck is kept, and each cell and corner runs one deck of each kind.

The fitted Cp is compared with the ramped value. While the stage switches, its gate swings against the drain, so the gate-drain overlap of both output devices takes charge for twice the swing, and the fitted Cp sees it that way. With the gate held, the overlap counts once. A test on an inverter of level 1 devices whose only capacitance is a linear gate-drain overlap of 1 fF in all, beside 2 fF of load, reads 3 fF with the gate held and 4 fF with it ramped, both to within 1%.

## Proof

The bound is the specification's: the worst error is at most 5% or 2 ps, whichever is larger. Every written point is checked. Anchors are compared with their own runs, and every other grid point and every index point added for interpolation are compared with direct runs. Points are added to an index where bilinear interpolation of the stage would differ from the stage by more than 1%, and each family keeps its own written index. The refinement adds at most eight points per arc edge and quantity. The report counts, for every written table, the cells whose bilinear reading still misses the stage by more than 1% at the middle of an edge or at the centre, with the largest miss, and an arc with such a cell stands on the pending list as `refine:CELL/CORNER/ARC`. One point out of bound leaves the arc out of that corner's library.

Each family also has twelve between points, compared through bilinear interpolation of the written table as a timing tool reads it. The cell table names each by a kit interval in each axis. The point is chosen once the written index is known: the midpoint of the written interval that holds the kit interval's midpoint, or of the interval just below it where that midpoint became a written point itself. A between point therefore never lies on a written index in either axis. Before this rule the refinement had made most kit midpoints written points, and 47 between decks of run T3 repeated grid decks.

## Results at the kit corners

These figures come from release run R2. It characterised the six cells at tt (mos_tt, 1.20 V, 25 C), ss (mos_ss, 1.08 V, 125 C) and ff (mos_ff, 1.32 V, -40 C) with the full proof, simulating 3,800 decks. Each corner takes its units, thresholds, index grids and `max_capacitance` from the kit's Liberty file of that corner, whose operating point matches the corner's. Run R1 wrote byte-identical libraries and the same worst errors. Release run R4 simulated the same 3,800 decks after issue 15 had added a read of every output at the stop time and taken the ramp and the crossing levels from the header. Every worst error in the table below came out the same to two decimals, and so did the kit medians. R4 stopped at the pending check on the latches' `refine:` rows, and run R5 passed from its cache with those rows listed. The commit and machine of every run are in the run table.

Worst error over every checked point, as a share of the bound:

| Arc edge | tt | ss | ff | Worst point of the three |
| --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 CLK->Q rise | 0.72 | 0.84 | 0.49 | ss, transition at 96.6 ps and 3.8 fF |
| sg13g2_dfrbp_1 CLK->Q fall | 0.54 | 0.83 | 0.39 | ss, transition at 96.6 ps and 3.8 fF |
| sg13g2_dfrbp_1 CLK->Q_N rise | 0.59 | 0.43 | 0.76 | ff, delay at 1,107.5 ps and 1.0 fF |
| sg13g2_dfrbp_1 CLK->Q_N fall | 0.65 | 0.50 | 0.93 | ff, transition at 1,885.2 ps and 3.8 fF |
| sg13g2_dfrbp_2 CLK->Q rise | 0.61 | 0.84 | 0.37 | ss, transition at 1,885.2 ps and 6.7 fF |
| sg13g2_dfrbp_2 CLK->Q fall | 0.78 | 1.04 | 0.54 | ss, transition at 57.6 ps and 6.7 fF |
| sg13g2_dfrbp_2 CLK->Q_N rise | 0.99 | 0.93 | 0.83 | tt, transition at 251.7 ps and 12.4 fF |
| sg13g2_dfrbp_2 CLK->Q_N fall | 0.83 | 0.58 | 0.86 | ff, delay at 96.6 ps and 6.7 fF |
| sg13g2_sdfrbpq_1 CLK->Q rise | 0.78 | 0.82 | 0.71 | ss, transition at 2,507.4 ps and 3.8 fF |
| sg13g2_sdfrbpq_1 CLK->Q fall | 0.92 | 0.85 | 0.62 | tt, transition at 135.3 ps and 6.6 fF |
| sg13g2_dlhq_1 GATE->Q rise | 0.68 | 0.73 | 0.41 | ss, transition at 1,574.1 ps and 6.6 fF |
| sg13g2_dlhq_1 GATE->Q fall | 0.31 | 0.41 | 0.47 | ff, delay at 1,263.0 ps and 1.0 fF |
| sg13g2_dlhq_1 D->Q rise | 0.67 | 0.71 | 0.48 | ss, transition at 1,574.1 ps and 6.6 fF |
| sg13g2_dlhq_1 D->Q fall | 0.38 | 0.34 | 0.51 | ff, delay at 116.0 ps and 6.6 fF |
| sg13g2_dllrq_1 GATE_N->Q rise | 0.46 | 0.38 | 0.54 | ff, transition at 57.6 ps and 6.6 fF |
| sg13g2_dllrq_1 GATE_N->Q fall | 0.31 | 0.43 | 0.41 | ss, delay at 96.6 ps and 1.0 fF |
| sg13g2_dllrq_1 D->Q rise | 0.43 | 0.46 | 0.61 | ff, transition at 485.1 ps and 6.6 fF |
| sg13g2_dllrq_1 D->Q fall | 0.43 | 0.29 | 0.46 | ff, transition at 485.1 ps and 6.6 fF |
| sg13g2_slgcp_1 CLK->GCLK rise | 2.51 | 2.39 | 1.82 | tt, transition at 951.9 ps and 1.0 fF |
| sg13g2_slgcp_1 CLK->GCLK fall | 2.37 | 2.61 | 1.53 | ss, transition at 951.9 ps and 1.0 fF |

17 of 20 arc edges pass at every corner. sg13g2_dfrbp_2 CLK to Q misses at ss by 1.04 times the bound on the fall transition at 57.6 ps and 6.7 fF (41.37 ps against 39.28 ps), so that arc is left out of the ss library, while its CLK to Q_N stays. CLK to GCLK of sg13g2_slgcp_1 misses at every corner, so the clock gate is left out of all three libraries. Both stand on the pending list.

The clock gate's output edge follows slow clock edges at small loads. In run T3 at tt and 1 fF the measured transition stays at 18.7 ps up to about 100 ps of slew and then grows to 67.4 ps at 2,507.4 ps, roughly as s^0.63 above the knee. The quadrature floor tau1*s grows linearly, and through the three anchor slews it cannot follow that bend. In run O4, refits of the decks of run O3, two other forms were tried: tau(s) - tau0 in place of tau1*s as the floor, and the shifted root in tau(s) as well as in t_int(s). Neither brought the clock gate within 2.2 times the bound, and the first put sg13g2_dfrbp_2 CLK to Q_N at 1.02. In run O5, refits of the clock gate alone at tt, four more floors were tried. tau2*sqrt(s) in quadrature came to 1.45 and 1.59 times the bound on the two transitions but moved the fall delay to 1.06. A floor with its own coefficient on sqrt(s) came to 1.41 on the rise and 1.84 on the fall delay. A fourth-power sum in place of the quadrature gave 3.06 with the root and 3.92 with tau1*s. None passes, so the form is unchanged and no other cell was refit with them.

Run O6 screened 15 more forms offline. It refit every arc edge of run R1 from its eight anchors and compared the stage directly with every measured point of that edge, with no new simulation and no interpolated table. No form brought the clock gate within the bound at all three corners. The best, a floor that grows like s below a knee at four times tau0 and like the square root of s above it, came to 0.88 to 1.38 times the bound on the clock gate, but its knee factor was picked on the same data and it still left five edges out of bound. Fitted to every measured point instead of the anchors, the present form still misses the clock gate by 1.13 to 1.80 times the bound, so the miss lies in the form. A floor with a fitted knee came to 0.60 to 1.20 fitted to every point, but from the eight anchors the fit drove its knee to the edge of its range. The miss of sg13g2_dfrbp_2 CLK to Q at ss stayed at 1.04 to 1.05 under every floor, since it lies at a fast edge and a light load.

| Corner | Arc class | Points per quantity | Worst / bound, delay | Worst / bound, transition | Median / bound, delay | Median / bound, transition |
| --- | --- | --- | --- | --- | --- | --- |
| tt | edge arcs (flops and latch enables) | 2,508 | 0.83 | 0.99 | 0.08 | 0.04 |
| tt | latch data arcs | 496 | 0.43 | 0.67 | 0.08 | 0.02 |
| tt | clock-gate arcs (left out) | 310 | 1.41 | 2.51 | 0.16 | 0.16 |
| ss | edge arcs | 2,280 | 0.58 | 1.04 | 0.06 | 0.04 |
| ss | latch data arcs | 480 | 0.27 | 0.71 | 0.04 | 0.02 |
| ss | clock-gate arcs (left out) | 310 | 1.41 | 2.61 | 0.20 | 0.15 |
| ff | edge arcs | 2,420 | 0.86 | 0.93 | 0.15 | 0.06 |
| ff | latch data arcs | 524 | 0.51 | 0.61 | 0.14 | 0.03 |
| ff | clock-gate arcs (left out) | 332 | 0.85 | 1.82 | 0.17 | 0.20 |

### Against the kit's tables

signoff's reference check of run R2 put the median error against the kit's tables at 1.80% at tt, 1.67% at ss and 2.09% at ff, against its limit of 25% for plain netlists. `busarc histograms` reads the same comparison, table point by table point, and splits it by arc class. The medians of every corner and class lie 0.75% to 2.33% below the kit's.

| Corner | Arc class | Delay points | Delay median | Slew points | Slew median |
| --- | --- | --- | --- | --- | --- |
| tt | flop clock arcs | 1,892 | -1.80% | 1,892 | -1.65% |
| tt | latch enable arcs | 448 | -1.82% | 448 | -0.99% |
| tt | latch data arcs | 448 | -2.28% | 448 | -0.99% |
| ss | flop clock arcs | 1,312 | -2.32% | 1,312 | -1.03% |
| ss | latch enable arcs | 448 | -1.98% | 448 | -0.75% |
| ss | latch data arcs | 432 | -2.03% | 432 | -0.75% |
| ff | flop clock arcs | 1,748 | -1.83% | 1,748 | -2.15% |
| ff | latch enable arcs | 504 | -1.92% | 504 | -1.29% |
| ff | latch data arcs | 476 | -2.33% | 476 | -1.23% |

The clock gate has no points, since it is left out at every corner. The flop count at ss is smaller because CLK to Q of sg13g2_dfrbp_2 is left out there.

### Runs per table

A full sweep costs 49 decks per table pair. The eight anchor decks of a family are shared by all of its tables: eight tables for the two outputs of a flop, four for a latch family or the clock gate. Proof decks include the twelve between points of each family.

| Cell | Corner | Anchor decks | Side-state decks | Proof decks | Capacitance decks | Written index per family |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | tt | 8 | 0 | 204 | 7 | 20 by 10 |
| sg13g2_dfrbp_1 | ss | 8 | 0 | 174 | 7 | 17 by 10 |
| sg13g2_dfrbp_1 | ff | 8 | 0 | 184 | 7 | 18 by 10 |
| sg13g2_dfrbp_2 | tt | 8 | 0 | 202 | 7 | 18 by 11 |
| sg13g2_dfrbp_2 | ss | 8 | 0 | 180 | 7 | 16 by 11 |
| sg13g2_dfrbp_2 | ff | 8 | 0 | 191 | 7 | 17 by 11 |
| sg13g2_sdfrbpq_1 | tt | 8 | 3 | 154 | 13 | 15 by 10 |
| sg13g2_sdfrbpq_1 | ss | 8 | 3 | 144 | 13 | 14 by 10 |
| sg13g2_sdfrbpq_1 | ff | 8 | 3 | 144 | 13 | 14 by 10 |
| sg13g2_dlhq_1 | tt | 16 | 0 | 232 | 5 | 14 by 8 |
| sg13g2_dlhq_1 | ss | 16 | 0 | 224 | 5 | 13 by 8 and 14 by 8 |
| sg13g2_dlhq_1 | ff | 16 | 0 | 246 | 5 | 14 by 8 and 14 by 9 |
| sg13g2_dllrq_1 | tt | 16 | 0 | 232 | 7 | 14 by 8 |
| sg13g2_dllrq_1 | ss | 16 | 0 | 232 | 7 | 14 by 8 |
| sg13g2_dllrq_1 | ff | 16 | 0 | 260 | 7 | 14 by 9 |
| sg13g2_slgcp_1 | tt | 8 | 2 | 147 | 7 | 13 by 11 |
| sg13g2_slgcp_1 | ss | 8 | 2 | 147 | 7 | 13 by 11 |
| sg13g2_slgcp_1 | ff | 8 | 2 | 158 | 7 | 14 by 11 |

The proof costs far more than the fit, because the 1% interpolation rule adds slew and load points to the kit's 7 by 7 grid and every written point is simulated.

### Side states

sg13g2_sdfrbpq_1 allows four states for CLK to Q (SCE low with SCD at either level, SCE high with D at either level), and sg13g2_slgcp_1 three for CLK to GCLK (GATE, SCE or both high). At the middle anchor all states of each arc gave the same delay to within 0.02 ps at tt, since the scan mux and the enable latch sit off the clock path once the data is stored. The first state of each list was kept.

### R0 and Cp

| Arc edge | R0 tt | R0 ss | R0 ff | Cp tt | Cp ss | Cp ff |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 CLK->Q rise | 3,975 | 6,227 | 2,523 | 2.17 | 2.25 | 2.20 |
| sg13g2_dfrbp_1 CLK->Q fall | 3,166 | 5,293 | 2,113 | 2.41 | 2.42 | 2.34 |
| sg13g2_dfrbp_1 CLK->Q_N rise | 3,984 | 6,241 | 2,529 | 2.25 | 2.34 | 2.30 |
| sg13g2_dfrbp_1 CLK->Q_N fall | 3,164 | 5,298 | 2,119 | 2.72 | 2.84 | 2.61 |
| sg13g2_dfrbp_2 CLK->Q rise | 1,987 | 3,113 | 1,261 | 4.30 | 4.41 | 4.45 |
| sg13g2_dfrbp_2 CLK->Q fall | 1,585 | 2,650 | 1,058 | 5.24 | 5.10 | 5.10 |
| sg13g2_dfrbp_2 CLK->Q_N rise | 1,995 | 3,124 | 1,267 | 4.49 | 4.61 | 4.67 |
| sg13g2_dfrbp_2 CLK->Q_N fall | 1,586 | 2,647 | 1,061 | 5.78 | 5.80 | 5.70 |
| sg13g2_sdfrbpq_1 CLK->Q rise | 3,985 | 6,243 | 2,531 | 2.65 | 2.75 | 2.74 |
| sg13g2_sdfrbpq_1 CLK->Q fall | 3,179 | 5,311 | 2,121 | 3.27 | 3.23 | 3.06 |
| sg13g2_dlhq_1 GATE->Q rise | 3,975 | 6,228 | 2,523 | 2.03 | 2.07 | 2.01 |
| sg13g2_dlhq_1 GATE->Q fall | 3,166 | 5,293 | 2,112 | 2.28 | 2.30 | 2.19 |
| sg13g2_dlhq_1 D->Q rise | 3,975 | 6,227 | 2,522 | 2.02 | 2.10 | 2.05 |
| sg13g2_dlhq_1 D->Q fall | 3,169 | 5,300 | 2,114 | 2.26 | 2.26 | 2.16 |
| sg13g2_dllrq_1 GATE_N->Q rise | 3,979 | 6,233 | 2,526 | 2.26 | 2.31 | 2.30 |
| sg13g2_dllrq_1 GATE_N->Q fall | 3,168 | 5,296 | 2,114 | 2.35 | 2.35 | 2.25 |
| sg13g2_dllrq_1 D->Q rise | 3,979 | 6,233 | 2,527 | 2.25 | 2.34 | 2.31 |
| sg13g2_dllrq_1 D->Q fall | 3,171 | 5,302 | 2,115 | 2.34 | 2.34 | 2.24 |
| sg13g2_slgcp_1 CLK->GCLK rise | 3,995 | 6,240 | 2,549 | 2.06 | 2.02 | 2.41 |
| sg13g2_slgcp_1 CLK->GCLK fall | 3,212 | 5,354 | 2,143 | 2.72 | 2.36 | 2.88 |

R0 is in ohms and Cp in fF. The _1 cells share an output inverter and their R0 agrees to within 1% at each corner, and sg13g2_dfrbp_2 comes out at half of it. Going from tt to ss multiplies R0 by 1.56 to 1.68 and going to ff by 0.63 to 0.67. The fitted R0 agrees with the one read from the delay slope of the direct runs between the two largest loads at the smallest slew to within the report's 10% on every edge.

`busarc drive` holds sg13g2_dfrbp_1 in clear and forces Q to VDD with a DC source (`decks/drive.sp`), so the Q inverter's pull-down sinks its saturation current I. On the reports of run R2 the R0 of the CLK to Q fall grows from 3,166 ohm at tt to 5,293 ohm at ss, a ratio of 1.672, and VDD/I grows from 4,138 ohm (290.0 uA) to 6,923 ohm (156.0 uA), a ratio of 1.673. The two agree to 0.05%, and the check fails outside a factor of 1.1, which catches a factor of two in either direction or the R0 of the wrong corner.

The fitted Cp is 2.0 to 3.3 fF on the _1 cells and 4.3 to 5.8 fF on sg13g2_dfrbp_2, and it moves little between corners. Run O9 measured the output nodes beside the fits of R2, with the stage gate held and ramped. The table gives the rising edge in fF, and the falling edge lies within 3% of it.

| Cell | Output | Held tt | Ramped tt | Held ss | Ramped ss | Held ff | Ramped ff |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | Q | 1.89 | 2.93 | 1.81 | 2.89 | 1.94 | 2.99 |
| sg13g2_dfrbp_1 | Q_N | 1.66 | 2.93 | 1.65 | 2.89 | 1.71 | 2.99 |
| sg13g2_dfrbp_2 | Q | 3.04 | 4.77 | 2.66 | 4.63 | 3.36 | 4.96 |
| sg13g2_dfrbp_2 | Q_N | 2.50 | 4.77 | 2.36 | 4.63 | 2.70 | 4.96 |
| sg13g2_sdfrbpq_1 | Q | 1.78 | 2.93 | 1.70 | 2.89 | 1.87 | 3.00 |
| sg13g2_dlhq_1 | Q | 1.85 | 2.93 | 1.77 | 2.88 | 1.91 | 2.99 |
| sg13g2_dllrq_1 | Q | 1.78 | 2.93 | 1.72 | 2.88 | 1.86 | 2.99 |
| sg13g2_slgcp_1 | GCLK | 1.82 | 2.93 | 1.73 | 2.88 | 1.92 | 3.00 |

The ramped node is the same to within 0.5% on every output of the _1 cells, which share one output inverter. It is 1.48 to 1.96 times the held value. The fitted Cp reads 0.67 to 1.25 times the ramped value (0.69 to 1.22 at tt), against 1.06 to 2.41 times the held one. Every ratio of each arc edge and corner is kept in `tests/cases/cp_ratios.csv`.

The fitted Cp must lie within 0.65 to 1.30 times the ramped value. The band is set once from the clean ratios at tt, ss and ff. It must hold every one of them, while a doubled Cp on the edge with the lowest ratio and a halved Cp on the edge with the highest fall outside it, so that a factor of two is caught on every edge. In O9 a doubled 0.67 reads 1.35 and a halved 1.25 reads 0.63. A band of 40% around one would have passed a doubled 0.69 (1.38) and a halved 1.22 (0.61) at tt. Every arc edge of R2's fits lies inside the band at every corner.

## Planted faults

### Cp held at zero

`tests/faults/drop_cp.patch` holds Cp at zero in the fit. signoff's faults check plants it in its own copy and refits sg13g2_dfrbp_1 at tt. Run T3 and the release variant of run R2 gave the same figures.

| Arc edge | Clean fit, worst / bound | Cp held at zero, worst / bound | Worst point with Cp at zero |
| --- | --- | --- | --- |
| CLK->Q rise | 0.72 | 3.68 | transition at 951.9 ps, 6.6 fF: 29.99 ps against 37.34 ps |
| CLK->Q fall | 0.54 | 2.79 | transition at 2,507.4 ps, 5.2 fF: 31.77 ps against 26.19 ps |
| CLK->Q_N rise | 0.59 | 2.90 | transition at 2,507.4 ps, 3.8 fF: 43.09 ps against 37.29 ps |
| CLK->Q_N fall | 0.65 | 2.39 | transition at 951.9 ps, 3.8 fF: 51.14 ps against 45.68 ps |

Every worst point lies at 6.6 fF or less, where Cp is a large share of the load. The pending check then names both arcs of sg13g2_dfrbp_1, which is how the fault is caught.

### Cp doubled and halved at the cross-check

`tests/faults/double_cp.patch` and `tests/faults/halve_cp.patch` give the Cp cross-check twice and half the fitted Cp. The fit, the proof and the tables stay as they are, so only the `cp:` rows can catch them. In run O9 each was planted in a copy of the work tree and sg13g2_dfrbp_1 was characterised at tt from the warm cache. The pending check named every arc edge under both patches.

| Arc edge | Clean ratio | Cp doubled | Cp halved |
| --- | --- | --- | --- |
| CLK->Q rise | 0.74 | 1.48 | 0.37 |
| CLK->Q fall | 0.83 | 1.65 | 0.41 |
| CLK->Q_N rise | 0.77 | 1.54 | 0.38 |
| CLK->Q_N fall | 0.93 | 1.87 | 0.47 |

The nearest catches are CLK->Q rise doubled, at 1.14 times the top of the band (1.48 against 1.30), and CLK->Q_N fall halved, at 0.72 times its bottom (0.47 against 0.65). signoff's faults check looks for the rows of these two edges.

### Longer output inverter

`tests/faults/long_inverter.sh` doubles l of XN16 and XP16, the Q inverter of sg13g2_dfrbp_1, in `build/netlists/sg13g2_dfrbp_1.sp`, and sg13g2_dfrbp_1 is refit at tt (run T3 refit the six cells). Fit and proof both simulate the changed netlist. In runs T3 and R2 the refit still missed its own proof on CLK to Q, by 1.02 times the bound (rise transition at 57.6 ps and 3.8 fF, 50.28 ps against 47.83 ps), so the arc left the library and the pending check named it. signoff's arcs check, which simulates the kit's own netlist, therefore never saw the changed arc. Had the refit passed its proof, the written CLK to Q would have been judged against the kit's netlist there.
