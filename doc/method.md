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

A clock gate needs the second floor. In sg13g2_slgcp_1 the clock reaches GCLK through a NAND2 and the output inverter. The NAND's output keeps its own edge until the clock ramp outlasts it and then follows the ramp, so GCLK's rising transition at 1 fF stays near 19 ps up to about 100 ps of clock slew and then grows close to the square root of the slew (18.7, 19.0, 21.3, 25.9, 34.6, 48.2 and 67.4 ps at the seven kit slews from 18.6 to 2,507.4 ps, tt, run R7). The linear floor rises too early below the bend and sags under the curve above it, and it missed the clock gate by 1.82 to 2.61 times the bound (run R2). The root floor is linear for short ramps and follows Horowitz's ramp-input result, where a long ramp enters under a square root, for long ones. It adds two parameters (twelve in all). Before it, refits of cached decks tried 21 other floors and transition forms on the clock gate (runs O4 to O6), and none came within the bound at all three corners. Flops and latches pass the clock through two inverters first, and their transition at the smallest load grows only 1.03 to 1.45 times from the fastest to the slowest anchor slew, against 3.6 to 5.1 times on the clock gate (run R7).

The square root of t_int(s) was first taken at zero slew. The anchors hold only three slews (18.6, 329.4 and 2,507.4 ps), so t_int(s) between them follows its basis, and sqrt(s) has an infinite slope at zero. Our runs show a delay that rises about linearly up to some 100 ps of slew and bends after that. The plain root therefore predicted the delays of sg13g2_dfrbp_1 and sg13g2_slgcp_1 3 to 8 ps late between 29 and 174 ps (runs T1 and O3). Horowitz's ramp-input delay bends where the input ramp reaches the stage's own time constant, so the root now starts at -tau0, the fitted turn-on time at zero slew. No parameter was added. With the same anchors and proof runs, this took the worst point of sg13g2_dfrbp_1 from 0.95 (run T1) to 0.72 of the bound (run T3), and the latch arcs from 0.38 to 0.86 (run O3) down to 0.31 to 0.43 (run T3). The worst of sg13g2_dfrbp_2 stayed at 0.99 in both O3 and T3.

## Anchors and fit

Every deck family has nine fixed anchors on the cell's own kit grid, by (slew index, load index) on the 7 by 7 grid: the four corners, the middle point (3, 3), the middle slew at the smallest load (3, 0), the second load at both slew ends (0, 1) and (6, 1), and (3, q). The load q lies a quarter into the first load interval (6.6 fF on the 1 to 23.4 fF grids, 12.45 fF on the 1 to 46.8 fF grids of the `_2` cells). The `_2` cells' first interval is twice as wide as the others, and their light-load transition bends inside it. Without (3, q), sg13g2_dfrbp_2 CLK to Q missed at ss by 1.04 times the bound (run R2).

A family is slew-dominated when, on any arc edge, its transition at the smallest load and the slowest anchor slew exceeds twice the one at the fastest. The rule reads only the nine anchors and is decided before any proof run, and the family follows its steepest arc edge. A slew-dominated family takes the root floor and eight more anchors, (1, 0), (2, 0), (4, 0), (5, 0), (2, q), (4, q), (5, q) and (6, q), because the floor bends between the first two anchor slews, where nine anchors cannot place it. Every other family keeps the linear floor. The report gives each family's ratio, its steepest arc edge and its verdict at every corner.

| Cell, family | Steepest arc edge at tt | tt | ss | ff | Form |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 clk | CLK->Q_N fall | 1.27 | 1.15 | 1.45 | linear floor, 9 anchors |
| sg13g2_dfrbp_2 clk | CLK->Q_N fall | 1.21 | 1.11 | 1.39 | linear floor, 9 anchors |
| sg13g2_sdfrbpq_1 clk | CLK->Q rise | 1.03 | 1.04 | 1.05 | linear floor, 9 anchors |
| sg13g2_dlhq_1 gate | GATE->Q rise | 1.09 | 1.05 | 1.16 | linear floor, 9 anchors |
| sg13g2_dlhq_1 data | D->Q fall | 1.03 | 1.02 | 1.06 | linear floor, 9 anchors |
| sg13g2_dllrq_1 gate | GATE_N->Q fall | 1.07 | 1.04 | 1.13 | linear floor, 9 anchors |
| sg13g2_dllrq_1 data | D->Q fall | 1.03 | 1.01 | 1.05 | linear floor, 9 anchors |
| sg13g2_slgcp_1 clk | CLK->GCLK fall | 4.31 | 3.61 | 5.07 | root floor, 17 anchors |
| sg13g2_lgcp_1 clk | CLK->GCLK fall | 4.31 | 3.61 | 5.06 | root floor, 17 anchors |

The table gives the ratios of run R7. The flops and latches read 1.01 to 1.45 and the clock gates 3.61 to 5.07, so no family lies near the threshold. sg13g2_lgcp_1 is the unseen test (see Unseen test).

One anchor deck gives a delay and a transition for every arc edge of the family, so the anchor decks are shared by all of the family's tables. The ten or twelve parameters of each arc edge come from a Levenberg-Marquardt fit of our own, every residual divided by its bound, from six fixed starting points (twelve for the root floor, from two bends at 1/30 and 1/3 of the largest slew) with at most 1,000 iterations each. R0, k_tr, k_f and s_k must come out positive, tau(s) positive over the slew range, and a fit that fails names its parameter. Anchors never change with the proof. An arc that misses is left out and listed, and the remedy is a better stage, not more anchors chosen from the proof.

The ninth anchor, the rule, its threshold of 2, the seventeen-anchor set and the root floor were chosen in the BUSARC architecture (Stage fit) after an offline refit of every measured point of the six cells at tt, ss and ff, which is not repeated here. The six cells were looked at in choosing them, so their proof figures below are in-sample. sg13g2_lgcp_1, the kit's other clock gate, was added to the cell table afterwards and ran with the method unchanged, and it is the unseen test of these choices (see Unseen test).

## Decks

A deck measures every output arc of the family at one (slew, load) point. It holds one instance of the cell per measured output, each with the table's load on its own output and the sibling output open, as a Liberty table assumes, because the other output's load moves the measured delay.

| Timeline | Families | Stimulus | Measured edges |
| --- | --- | --- | --- |
| flop | CLK of sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfrbpq_1 | clear held, released, a one clocked in, clock returned, data dropped, a zero clocked in | clock edges 1 and 3 |
| latch_gate | GATE of sg13g2_dlhq_1, GATE_N of sg13g2_dllrq_1 | transparent with data low, closed, data raised, opened, closed, data dropped, opened | enable edges 1 and 3 |
| combinational | D of both latches (enable held open), CLK of sg13g2_slgcp_1 and sg13g2_lgcp_1 | related pin up, then down | edges 1 and 2 |

Every input edge of the related pin is a straight ramp whose full swing lasts slew / ((upper - lower)/100), taken from the header's slew thresholds, so the table's slew is the time between those thresholds (slew / 0.6 at the kit's 20/80%).

Each stimulus waits until the previous output has settled to within 1% of its rail. The measure lines are written from the cell table (outputs, the inverted state, timing_sense and the enable's sense), and every run must print the output rail just before each measured edge and each output 1 ps before the stop time (ngspice can end a hair short of the stop that the deck asks for and refuses to read past its last point). A run whose output does not start within 1% of VDD of the expected rail fails, and so does a run that lacks a rail measure. At the stop time each output must lie within 1% of VDD of the rail that its last measured edge drives it to, and a run that stops before its outputs have settled fails with the stop measure and its value.

Where an arc allows several side states, each runs once at the middle anchor and the arc keeps the state whose rise and fall delays add up to the most, so both of its tables come from one state. States within 0.05 ps of the one kept so far count as a tie, which keeps the first in the cell table's order. The report lists the delay of every state and how far the kept state falls short of each edge's own slowest.

The transient step is capped at 20 ps with `trtol=0.1` and `reltol=1e-4`. In run O2 (the flop stimulus at 18.6 ps and 1 fF), ngspice's defaults with a 20 ps cap read the Q rise transition as 29 ps against 19.2 ps with a 0.2 ps step, and these settings read 19.4 ps.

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

These figures come from release run R7. It characterised the seven cells at tt (mos_tt, 1.20 V, 25 C), ss (mos_ss, 1.08 V, 125 C) and ff (mos_ff, 1.32 V, -40 C) with the nine anchors, the slew-dominated rule and the full proof, simulating 4,548 decks from an empty cache (six more repeated a deck already run and came from the cache). Each corner takes its units, thresholds, index grids and `max_capacitance` from the kit's Liberty file of that corner. The six cells that were looked at in choosing the anchors, the rule and the root floor are in-sample, and sg13g2_lgcp_1 has its own section below. The figures of run R2, before this method, are kept in the run table.

Worst error over every checked point, as a share of the bound:

| Arc edge | tt | ss | ff | Worst point of the three |
| --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 CLK->Q rise | 0.29 | 0.42 | 0.17 | ss, delay at 96.6 ps and 1.0 fF |
| sg13g2_dfrbp_1 CLK->Q fall | 0.33 | 0.51 | 0.34 | ss, delay at 96.6 ps and 1.0 fF |
| sg13g2_dfrbp_1 CLK->Q_N rise | 0.62 | 0.34 | 0.82 | ff, delay at 1,107.5 ps and 1.0 fF |
| sg13g2_dfrbp_1 CLK->Q_N fall | 0.78 | 0.51 | 0.89 | ff, transition at 1,885.2 ps and 3.8 fF |
| sg13g2_dfrbp_2 CLK->Q rise | 0.18 | 0.30 | 0.24 | ss, delay at 96.6 ps and 1.0 fF |
| sg13g2_dfrbp_2 CLK->Q fall | 0.34 | 0.43 | 0.41 | ss, transition at 18.6 ps and 6.7 fF |
| sg13g2_dfrbp_2 CLK->Q_N rise | 0.75 | 0.48 | 0.93 | ff, delay at 1,107.5 ps and 1.0 fF |
| sg13g2_dfrbp_2 CLK->Q_N fall | 0.92 | 0.70 | 0.93 | ff, delay at 1,107.5 ps and 1.0 fF |
| sg13g2_sdfrbpq_1 CLK->Q rise | 0.45 | 0.34 | 0.58 | ff, delay at 1,263.0 ps and 1.0 fF |
| sg13g2_sdfrbpq_1 CLK->Q fall | 0.51 | 0.39 | 0.62 | ff, delay at 1,263.0 ps and 1.0 fF |
| sg13g2_dlhq_1 GATE->Q rise | 0.27 | 0.37 | 0.17 | ss, delay at 96.6 ps and 1.0 fF |
| sg13g2_dlhq_1 GATE->Q fall | 0.28 | 0.36 | 0.47 | ff, delay at 1,263.0 ps and 1.0 fF |
| sg13g2_dlhq_1 D->Q rise | 0.20 | 0.34 | 0.29 | ss, delay at 57.6 ps and 1.0 fF |
| sg13g2_dlhq_1 D->Q fall | 0.36 | 0.34 | 0.41 | ff, delay at 1,263.0 ps and 1.0 fF |
| sg13g2_dllrq_1 GATE_N->Q rise | 0.39 | 0.35 | 0.51 | ff, delay at 1,263.0 ps and 1.0 fF |
| sg13g2_dllrq_1 GATE_N->Q fall | 0.38 | 0.52 | 0.31 | ss, delay at 96.6 ps and 1.0 fF |
| sg13g2_dllrq_1 D->Q rise | 0.36 | 0.23 | 0.39 | ff, delay at 951.9 ps and 1.0 fF |
| sg13g2_dllrq_1 D->Q fall | 0.42 | 0.27 | 0.44 | ff, delay at 1,263.0 ps and 1.0 fF |

Every arc edge passes at every corner, so every cell is written into all three libraries. The worst edge of the six cells lies at 0.93 of the bound (sg13g2_dfrbp_2 CLK to Q_N at ff). sg13g2_dfrbp_2 CLK to Q, which missed at ss by 1.04 times the bound without the ninth anchor (run R2), now comes to 0.43 there. The clock gate comes to 0.71 to 0.91, against 1.53 to 2.61 with the linear floor (run R2).

The clock-gate class holds both clock gates, so it mixes the in-sample sg13g2_slgcp_1 with the unseen sg13g2_lgcp_1.

| Corner | Arc class | Points per quantity | Worst / bound, delay | Worst / bound, transition | Median / bound, delay | Median / bound, transition |
| --- | --- | --- | --- | --- | --- | --- |
| tt | edge arcs (flops and latch enables) | 2,622 | 0.92 | 0.49 | 0.08 | 0.05 |
| tt | latch data arcs | 560 | 0.42 | 0.25 | 0.08 | 0.04 |
| tt | clock-gate arcs (both clock gates) | 620 | 0.91 | 0.93 | 0.09 | 0.21 |
| ss | edge arcs (flops and latch enables) | 2,348 | 0.70 | 0.48 | 0.08 | 0.05 |
| ss | latch data arcs | 508 | 0.34 | 0.19 | 0.05 | 0.04 |
| ss | clock-gate arcs (both clock gates) | 664 | 0.81 | 0.80 | 0.11 | 0.17 |
| ff | edge arcs (flops and latch enables) | 2,544 | 0.93 | 0.89 | 0.14 | 0.06 |
| ff | latch data arcs | 552 | 0.44 | 0.24 | 0.13 | 0.04 |
| ff | clock-gate arcs (both clock gates) | 752 | 0.71 | 0.79 | 0.12 | 0.16 |

### Against the kit's tables

signoff's reference check of run R7 put the median error against the kit's tables at 1.95% at tt, 1.92% at ss and 2.22% at ff, against its limit of 25% for plain netlists. `busarc histograms` reads the same comparison, table point by table point, and splits it by arc class.

| Corner | Arc class | Delay points | Delay median | Slew points | Slew median |
| --- | --- | --- | --- | --- | --- |
| tt | flop clock arcs | 1,948 | -1.95% | 1,948 | -1.79% |
| tt | latch enable arcs | 504 | -1.90% | 504 | -1.14% |
| tt | latch data arcs | 512 | -2.41% | 512 | -1.29% |
| tt | clock-gate arcs | 572 | +1.34% | 572 | -1.16% |
| ss | flop clock arcs | 1,720 | -2.59% | 1,720 | -1.34% |
| ss | latch enable arcs | 458 | -2.15% | 458 | -0.79% |
| ss | latch data arcs | 458 | -2.24% | 458 | -0.72% |
| ss | clock-gate arcs | 616 | +1.26% | 616 | -0.71% |
| ff | flop clock arcs | 1,844 | -1.97% | 1,844 | -2.40% |
| ff | latch enable arcs | 532 | -1.95% | 532 | -1.45% |
| ff | latch data arcs | 504 | -2.44% | 504 | -1.27% |
| ff | clock-gate arcs | 704 | +2.05% | 704 | -0.54% |

The flop, latch enable and latch data medians lie 0.7% to 2.6% below the kit's. The clock gates' delays lie 1.3% to 2.1% above it at every corner and their slews below it, and their class holds both clock gates.

### Runs per table

A full sweep costs 49 decks per table pair. The anchor decks of a family are shared by all of its tables: eight tables for the two outputs of a flop, four for a latch family or a clock gate. A family takes nine anchor decks, or seventeen when it is slew-dominated, per side state that its arcs keep. Proof decks include the twelve between points of each family, and the capacitance decks include the two output node decks (gate held and gate ramped).

| Cell | Corner | Anchor decks | Side-state decks | Proof decks | Capacitance decks | Written index per family |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | tt | 9 | 0 | 212 | 8 | 19 by 11 |
| sg13g2_dfrbp_1 | ss | 9 | 0 | 163 | 8 | 16 by 10 |
| sg13g2_dfrbp_1 | ff | 9 | 0 | 183 | 8 | 18 by 10 |
| sg13g2_dfrbp_2 | tt | 9 | 0 | 201 | 8 | 18 by 11 |
| sg13g2_dfrbp_2 | ss | 9 | 0 | 201 | 8 | 18 by 11 |
| sg13g2_dfrbp_2 | ff | 9 | 0 | 212 | 8 | 19 by 11 |
| sg13g2_sdfrbpq_1 | tt | 9 | 3 | 163 | 14 | 16 by 10 |
| sg13g2_sdfrbpq_1 | ss | 9 | 3 | 147 | 14 | 16 by 9 |
| sg13g2_sdfrbpq_1 | ff | 9 | 3 | 147 | 14 | 16 by 9 |
| sg13g2_dlhq_1 | tt | 18 | 0 | 276 | 6 | 13 by 10 and 14 by 10 |
| sg13g2_dlhq_1 | ss | 18 | 0 | 240 | 6 | 13 by 9 |
| sg13g2_dlhq_1 | ff | 18 | 0 | 258 | 6 | 14 by 9 |
| sg13g2_dllrq_1 | tt | 18 | 0 | 245 | 8 | 14 by 8 and 14 by 9 |
| sg13g2_dllrq_1 | ss | 18 | 0 | 232 | 8 | 14 by 8 |
| sg13g2_dllrq_1 | ff | 18 | 0 | 272 | 8 | 14 by 10 and 14 by 9 |
| sg13g2_slgcp_1 | tt | 17 | 2 | 138 | 8 | 13 by 11 |
| sg13g2_slgcp_1 | ss | 17 | 2 | 149 | 8 | 14 by 11 |
| sg13g2_slgcp_1 | ff | 17 | 2 | 171 | 8 | 16 by 11 |
| sg13g2_lgcp_1 | tt | 17 | 0 | 138 | 6 | 13 by 11 |
| sg13g2_lgcp_1 | ss | 17 | 0 | 149 | 6 | 14 by 11 |
| sg13g2_lgcp_1 | ff | 17 | 0 | 171 | 6 | 16 by 11 |

The proof costs far more than the fit, because the 1% interpolation rule adds slew and load points to the kit's 7 by 7 grid and every written point is simulated.

### Side states

sg13g2_sdfrbpq_1 allows four states for CLK to Q (SCE low with SCD at either level, SCE high with D at either level), and sg13g2_slgcp_1 three for CLK to GCLK (GATE, SCE or both high). At the middle anchor all states of each arc gave the same delay to within 0.02 ps at tt, since the scan mux and the enable latch sit off the clock path once the data is stored. The first state of each list was kept. sg13g2_lgcp_1 has one state (GATE high).

### R0 and Cp

| Arc edge | R0 tt | R0 ss | R0 ff | Cp tt | Cp ss | Cp ff |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 CLK->Q rise | 3,987 | 6,246 | 2,530 | 2.18 | 2.25 | 2.25 |
| sg13g2_dfrbp_1 CLK->Q fall | 3,179 | 5,316 | 2,121 | 2.56 | 2.55 | 2.48 |
| sg13g2_dfrbp_1 CLK->Q_N rise | 4,006 | 6,268 | 2,541 | 2.38 | 2.44 | 2.41 |
| sg13g2_dfrbp_1 CLK->Q_N fall | 3,152 | 5,283 | 2,115 | 2.53 | 2.78 | 2.55 |
| sg13g2_dfrbp_2 CLK->Q rise | 1,993 | 3,124 | 1,265 | 4.41 | 4.50 | 4.59 |
| sg13g2_dfrbp_2 CLK->Q fall | 1,595 | 2,665 | 1,063 | 5.72 | 5.49 | 5.50 |
| sg13g2_dfrbp_2 CLK->Q_N rise | 2,017 | 3,159 | 1,277 | 5.02 | 5.13 | 5.07 |
| sg13g2_dfrbp_2 CLK->Q_N fall | 1,584 | 2,647 | 1,063 | 5.66 | 5.78 | 5.75 |
| sg13g2_sdfrbpq_1 CLK->Q rise | 4,007 | 6,273 | 2,546 | 2.79 | 2.87 | 2.89 |
| sg13g2_sdfrbpq_1 CLK->Q fall | 3,205 | 5,350 | 2,134 | 3.61 | 3.49 | 3.30 |
| sg13g2_dlhq_1 GATE->Q rise | 3,991 | 6,248 | 2,531 | 2.06 | 2.09 | 2.05 |
| sg13g2_dlhq_1 GATE->Q fall | 3,178 | 5,315 | 2,120 | 2.39 | 2.41 | 2.30 |
| sg13g2_dlhq_1 D->Q rise | 3,990 | 6,250 | 2,532 | 2.06 | 2.14 | 2.12 |
| sg13g2_dlhq_1 D->Q fall | 3,182 | 5,320 | 2,121 | 2.37 | 2.35 | 2.25 |
| sg13g2_dllrq_1 GATE_N->Q rise | 3,998 | 6,261 | 2,538 | 2.41 | 2.45 | 2.46 |
| sg13g2_dllrq_1 GATE_N->Q fall | 3,181 | 5,318 | 2,121 | 2.48 | 2.48 | 2.36 |
| sg13g2_dllrq_1 D->Q rise | 3,999 | 6,264 | 2,538 | 2.38 | 2.47 | 2.44 |
| sg13g2_dllrq_1 D->Q fall | 3,184 | 5,324 | 2,123 | 2.47 | 2.47 | 2.34 |
| sg13g2_slgcp_1 CLK->GCLK rise | 3,970 | 6,203 | 2,543 | 1.50 | 1.62 | 1.95 |
| sg13g2_slgcp_1 CLK->GCLK fall | 3,168 | 5,272 | 2,142 | 1.56 | 1.60 | 2.27 |
| sg13g2_lgcp_1 CLK->GCLK rise | 3,969 | 6,206 | 2,542 | 1.49 | 1.64 | 1.93 |
| sg13g2_lgcp_1 CLK->GCLK fall | 3,168 | 5,272 | 2,142 | 1.56 | 1.60 | 2.24 |

R0 is in ohms and Cp in fF. The _1 cells share an output inverter and their R0 agrees to within 1% at each corner, and sg13g2_dfrbp_2 comes out at half of it. Going from tt to ss multiplies R0 by 1.56 to 1.68 and going to ff by 0.63 to 0.68. The fitted R0 agrees with the one read from the delay slope of the direct runs between the two largest loads at the smallest slew to within the report's 10% on every edge.

`busarc drive` holds sg13g2_dfrbp_1 in clear and forces Q to VDD with a DC source (`decks/drive.sp`), so the Q inverter's pull-down sinks its saturation current I. The ratio of the fitted R0 of the CLK to Q fall between ss and tt must match the ratio of VDD/I within a factor of 1.1, which catches a factor of two in either direction or the R0 of the wrong corner. On the reports of run R7 the R0 ratio is 1.6723 and the VDD/I ratio 1.6728, a factor of 0.9997.

The fitted Cp is compared with the output node's charge over swing, measured in one deck per cell and corner with the stage gate ramped against the output. The output stage is found in the cell's subcircuit (the devices that run from the output to VDD or VSS), and its gate is cut loose to a port of its own in a copy of the subcircuit used for this deck only. While the stage switches, its gate falls as the output rises, so the gate-drain overlap of both output devices sees twice the swing, and the fitted Cp holds it twice. With the gate held by the cell, as in the first form of this check, the overlap counts once. Each edge is driven with a ramp and with a ramp of twice the length, and the channel current is removed by subtracting the two charges, because it flows for twice as long in the second run while the charge on the capacitances is the same. On a stand-in inverter with a linear 1 fF overlap and a 2 fF load the held value reads 2.98 to 2.99 fF and the ramped one 3.97 to 3.99 fF (`tests/node_capacitance.rs`, as read in run O9). Run O9 gave the node values below (rising edge, fF, the falling edge within 3%).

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

The ramped node is the same to within 0.5% on every output of the _1 cells, which share one output inverter, and it is 1.48 to 1.96 times the held value. With the fits of R7 the fitted Cp reads 0.51 to 1.25 times the ramped value at the three corners (table below). The check must catch a doubled or halved Cp on every edge. A single band could do so only if the highest clean ratio were less than twice the lowest, and here the clock gates read 0.51 at tt against 1.25 for sg13g2_dfrbp_2 CLK to Q_N fall at ss. The band of 0.65 to 1.30 that served the first fit (0.67 to 1.25 in run O9) no longer holds the clock gates, whose fitted Cp fell from 2.1 to 2.7 fF with the linear floor to 1.5 to 1.6 fF with the root floor at tt. Each arc edge is therefore held to its own clean ratio at tt, within a factor of 1.4 either way. The clean ratios are written by `cells/cp_reference.py` from the tt report of run R7 into `cells/sg13g2_cp_tt.csv`, beside the cell table. An edge that the table lacks fails the check, and a garbled table stops the run before any deck.

Fitted Cp over the ramped node per arc edge (run R7), and its ratio to the clean tt value at the other corners:

| Arc edge | Cp / ramped tt | ss | ff | ss over tt | ff over tt |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 CLK->Q rise | 0.75 | 0.78 | 0.75 | 1.04 | 1.01 |
| sg13g2_dfrbp_1 CLK->Q fall | 0.88 | 0.88 | 0.83 | 1.01 | 0.95 |
| sg13g2_dfrbp_1 CLK->Q_N rise | 0.81 | 0.84 | 0.81 | 1.04 | 0.99 |
| sg13g2_dfrbp_1 CLK->Q_N fall | 0.87 | 0.97 | 0.86 | 1.12 | 0.99 |
| sg13g2_dfrbp_2 CLK->Q rise | 0.93 | 0.97 | 0.93 | 1.05 | 1.00 |
| sg13g2_dfrbp_2 CLK->Q fall | 1.20 | 1.19 | 1.12 | 0.99 | 0.93 |
| sg13g2_dfrbp_2 CLK->Q_N rise | 1.05 | 1.11 | 1.02 | 1.05 | 0.97 |
| sg13g2_dfrbp_2 CLK->Q_N fall | 1.19 | 1.25 | 1.17 | 1.05 | 0.98 |
| sg13g2_sdfrbpq_1 CLK->Q rise | 0.95 | 0.99 | 0.96 | 1.04 | 1.01 |
| sg13g2_sdfrbpq_1 CLK->Q fall | 1.24 | 1.21 | 1.11 | 0.98 | 0.90 |
| sg13g2_dlhq_1 GATE->Q rise | 0.70 | 0.73 | 0.69 | 1.03 | 0.98 |
| sg13g2_dlhq_1 GATE->Q fall | 0.82 | 0.84 | 0.77 | 1.02 | 0.94 |
| sg13g2_dlhq_1 D->Q rise | 0.70 | 0.74 | 0.71 | 1.06 | 1.01 |
| sg13g2_dlhq_1 D->Q fall | 0.81 | 0.82 | 0.76 | 1.01 | 0.93 |
| sg13g2_dllrq_1 GATE_N->Q rise | 0.82 | 0.85 | 0.82 | 1.03 | 1.00 |
| sg13g2_dllrq_1 GATE_N->Q fall | 0.85 | 0.86 | 0.79 | 1.01 | 0.93 |
| sg13g2_dllrq_1 D->Q rise | 0.81 | 0.86 | 0.81 | 1.05 | 1.00 |
| sg13g2_dllrq_1 D->Q fall | 0.85 | 0.86 | 0.79 | 1.01 | 0.93 |
| sg13g2_slgcp_1 CLK->GCLK rise | 0.51 | 0.56 | 0.65 | 1.10 | 1.28 |
| sg13g2_slgcp_1 CLK->GCLK fall | 0.53 | 0.55 | 0.76 | 1.04 | 1.43 |
| sg13g2_lgcp_1 CLK->GCLK rise | 0.51 | 0.57 | 0.64 | 1.11 | 1.26 |
| sg13g2_lgcp_1 CLK->GCLK fall | 0.53 | 0.55 | 0.75 | 1.04 | 1.41 |

In run R7 every edge at ss lies within 1.12 of its tt ratio, and at ff the flops and latches lie within 0.90 to 1.01 of theirs. The clock gates' fall edges at ff lie 1.43 (sg13g2_slgcp_1) and 1.41 (sg13g2_lgcp_1) times their tt ratio, just past the factor, and stand on the pending list as `cp:` rows. On the fall edge of sg13g2_slgcp_1 at ff a halved Cp would read 0.72 of the clean ratio and pass, so that one edge does not catch a halving. Every other edge catches both a doubled and a halved Cp at every corner (`tests/cp_band.rs`). The report prints the fitted Cp, the ramped and held values and both ratios for every arc edge.

## Unseen test

sg13g2_lgcp_1, the kit's clock gate without scan enable, was added to the cell table after the ninth anchor, the rule, its threshold, the seventeen-anchor set and the root floor had been chosen on the six cells, and it ran with the method unchanged. No fit had looked at it before. Its clock reaches GCLK through a NAND and the output inverter, as in sg13g2_slgcp_1, so it tests the rule and the root floor on a second netlist of the same kind of path, not on a new kind. Run R7 gave:

| Corner | Slew ratio (steepest edge) | Verdict | Rise, worst / bound | Fall, worst / bound |
| --- | --- | --- | --- | --- |
| tt | 4.31 (fall) | slew-dominated | 0.75 | 0.93 |
| ss | 3.61 (fall) | slew-dominated | 0.77 | 0.81 |
| ff | 5.06 (fall) | slew-dominated | 0.79 | 0.70 |

Both edges pass at every corner, and the cell is written into all three libraries. Its ratios lie within 0.01 and its worst errors within 0.05 of those of sg13g2_slgcp_1, whose output stage it shares. The reset arcs of the next release remain the unseen test of a different path.

## Planted faults

### Cp held at zero

`tests/faults/drop_cp.patch` holds Cp at zero in the fit. signoff's faults check plants it in its own copy and refits sg13g2_dfrbp_1 at tt. In run O10 the patch was planted in a scratch copy of the stage of this method and sg13g2_dfrbp_1 was characterised at tt.

| Arc edge | Clean fit, worst / bound | Cp held at zero, worst / bound | Worst point with Cp at zero |
| --- | --- | --- | --- |
| CLK->Q rise | 0.29 | 1.79 | transition at 2,507.4 ps, 3.8 fF: 31.76 ps against 28.19 ps |
| CLK->Q fall | 0.33 | 1.61 | transition at 2,507.4 ps, 3.8 fF: 25.62 ps against 22.40 ps |
| CLK->Q_N rise | 0.62 | 2.03 | transition at 2,507.4 ps, 3.8 fF: 41.35 ps against 37.29 ps |
| CLK->Q_N fall | 0.78 | 2.03 | delay at 18.6 ps, 12.2 fF: 210.46 ps against 191.11 ps |

Every worst point lies at 12.2 fF or less, where Cp is a large share of the load. The pending check then names both arcs of sg13g2_dfrbp_1, which is how the fault is caught, at 1.61 times the bound or more.

### Cp doubled and halved at the cross-check

`tests/faults/double_cp.patch` and `tests/faults/halve_cp.patch` give the Cp cross-check twice and half the fitted Cp. The fit, the proof and the tables stay as they are, so only the `cp:` rows can catch them. Every arc edge then lies a factor of two off its clean ratio at tt, against the factor of 1.4 that the check allows, so both patches are caught on all four edges of sg13g2_dfrbp_1. signoff's faults check looks for the rows of CLK->Q rise and CLK->Q_N fall.

### Longer output inverter

`tests/faults/long_inverter.sh` doubles l of XN16 and XP16, the Q inverter of sg13g2_dfrbp_1, in `build/netlists/sg13g2_dfrbp_1.sp`, and sg13g2_dfrbp_1 is refit at tt. Fit and proof both simulate the changed netlist. With the linear floor and eight anchors the refit missed its own proof on CLK to Q by 1.02 times the bound (runs T3 and R2), so the arc left the library before signoff could judge it. With nine anchors the refit passes its own proof (CLK to Q at 0.37 of the bound on the rise and 0.31 on the fall, run O11), so CLK to Q is written from the longer inverter. Against the clean cell, the rise transition of CLK to Q is 40% to 95% slower at every written point and the rise delay 6% to 86% slower. signoff's arcs check, which simulates the kit's own netlist, must therefore find the arc, and the fault is entered as `fails = "arcs"`. In run R7 signoff caught it on the CLK to Q fall delay at 951.9 ps and 1 fF, where the table gives 368 ps against 349.9 ps from ngspice on the kit's netlist (+5.2% against the 5% allowed). That catch lies only 1.04 times past the bound, because signoff judges one grid point and the fall edge moves least.

