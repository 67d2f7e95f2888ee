Design review
=============

The first plan, the BUSARC architecture, was reviewed before any design work
by reviewers who had no part in it and who saw only the BUSARC request and the
plan. They worked concrete cases through the plan by reading the kit's shipped
tables, which stood in for our own simulations, and recomputed its budgets.
ngspice was not run in that review, so the numbers in the failing cases come
from the kit's tables. The numbers in the last column come from our own ngspice
runs. Findings that were made twice are merged, as in the design review of the
first plan.

We rate a case high when it would write a wrong number into a library or a
report, leave a check unable to catch its fault, or leave most arcs out of the
library. Today seven cells are built at tt, ss and ff. Figures in the last
column come from release run R2 unless a row names another run, and the
review of the stage's reach names its own runs. A row whose part is not built yet names the part that will cover it, and
that part stands on ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The stage was a straight line in load, but Q_N and GCLK delays bend at
       small loads. For sg13g2_dfrbp_1 CLK to Q_N fall at tt and slew 18.6 ps
       the slopes are 4.10, 2.60, 2.35, 2.25 and 2.22 ns/pF, and the best
       straight line misses by 1.74 times the bound. sg13g2_slgcp_1 GCLK rise
       at 2.5 ns misses by 1.19 times. Both cells would drop out of the
       library, and the Yosys design would lose its flip-flop.
     - high
     - A switched stage whose conductance reaches 1/R0 over a turn-on time
       tau(s) with exponent alpha (the BUSARC architecture, Stage fit). Fitted
       to all 49 kit points at tt, 19 of 20 arc edges stayed within 0.1 to 0.9
       of the bound. An arc that misses now leaves out only that arc, not its
       cell.
     - The stage in ``src/stage.rs``, whose unit tests compare the closed-form
       crossings with numerical integration and refit a known stage.
       ``busarc run`` at tt proves 18 arc edges of five cells within 0.31 to
       0.99 of the bound. The CLK to Q_N fall transition of sg13g2_dfrbp_1,
       which the screen on the kit's tables put at 1.1 to 1.4 times the bound,
       comes out at 0.56 in run T3. sg13g2_slgcp_1 CLK to GCLK still misses, now on its
       transition at small loads and mid to slow clock edges (2.51 times the
       bound at 951.9 ps and 1 fF), so the clock gate is left out and listed.
       At ss and ff the same holds (1.53 to 2.61 times the bound), and
       sg13g2_dfrbp_2 CLK to Q misses at ss by 1.04.
   * - 2
     - Dropping Cp could not be seen, because ``ln2*R0*Cp`` is a constant that
       folds into t_int. For sg13g2_dfrbp_1 CLK to Q the delay did not change,
       and the add-anchor rule repaired the transition miss.
     - high
     - In the switched stage Cp acts at small loads, where the turn-on
       dominates, and cannot fold into t_int. On the kit's tables a refit
       without Cp misses by 1.2 to 1.8 times the bound on sg13g2_dfrbp_1 arcs,
       against 0.1 to 0.7 for the full fit. The fitted Cp is also compared with
       the output node's charge-over-swing capacitance, within 40%.
     - ``busarc run`` prints the fitted Cp, the node capacitance and their
       ratio for every arc edge (report column "Cp ratio"). In run T3 at tt
       the ratios are 1.09 to 2.27, and eight edges lie outside 40% and are reported as
       misses. The planted patch ``tests/faults/drop_cp.patch`` holds Cp at
       zero. In signoff's faults check of run T3 the refit misses on all four
       arc edges of sg13g2_dfrbp_1, at 2.39 to 3.68 times the bound, and the
       pending check names both arcs.
   * - 3
     - Six anchors could not set the transition terms. For sg13g2_dfrbp_1 CLK
       to Q fall at tt the fit gives 11.0 ps at (0.3294 ns, 1 fF) against
       15.9 ps, 2.5 times the 2 ps bound. 11 of 12 arc edges and corners fail
       in the same way.
     - high
     - Eight fixed anchors per deck family, three of them at the smallest load
       (smallest, middle and largest slew). The cost report counts eight.
     - ``anchor_points`` in ``src/cell.rs``, with the test
       ``anchors_on_seven_by_seven``. In ``busarc run`` at tt the point
       (0.3294 ns, 1 fF) is an anchor, and in run T1 the fit gave 15.02 ps
       there against 15.01 ps from its own run.
   * - 4
     - Adding anchors when the proof fails moves misses out of the proof, and
       anchor residuals were never checked. For sg13g2_slgcp_1 GCLK rise four
       added anchors pass the 39 points left, but the written value at the
       anchor (2.5 ns, 1 fF) is 11% off. At ss an eight-point list can miss a
       3.7-times error at (0.174 ns, 1 fF).
     - high
     - Anchors are fixed before the proof and never change with its result.
       Every written point is checked, the anchors against their own runs and
       all other grid, added and between points against direct runs. CI at ss
       and ff proves a fixed list of 16 points per family that includes the
       smallest-load column, and a release proves every point.
     - ``src/flow.rs`` in ``busarc run``. At tt each arc edge of
       sg13g2_dfrbp_1 is checked at its 8 anchors, all 41 other grid points,
       151 added points and 12 between points, 212 points per quantity (run
       T3). The fixed 16-point list of the first plan was dropped for
       finding C1: CI proves every written point of sg13g2_dfrbp_1 at tt, ss
       and ff, and the release run every written point of all six cells. At
       ss the worst points of sg13g2_dfrbp_1 lie at added points (96.6 ps
       and 3.8 fF for both CLK to Q edges, 0.84 of the bound), and
       sg13g2_dfrbp_2 CLK to Q misses at (57.6 ps, 6.7 fF), an added point,
       by 1.04 times the bound, so it is left out of the ss library.
   * - 5
     - A ``.tran`` window sized from the expected delay ends before the input
       ramps do. At slew 2.5074 ns one ramp lasts 4.18 ns, a flop deck needs
       three clock ramps (12.5 ns) before its second Q edge, and
       sg13g2_dfrbp_2 at ss with 0.6 pF needs about 25 ns.
     - medium
     - The deck timeline is built from the ramp length s/0.6, the expected
       delay and the expected transition, and each stimulus waits until the
       previous output has settled. A deck whose stop time comes before its
       last expected crossing is refused before it runs.
     - Tests ``flop_timeline_at_largest_slew_and_load`` (2.5074 ns and
       0.6 pF, stop time past 25 ns), ``latch_timeline_at_largest_slew_and_load``,
       ``toggle_timeline_at_largest_slew_and_load``,
       ``latch_data_deck_at_largest_slew_and_load``,
       ``clock_gate_deck_at_largest_slew_and_load`` and
       ``short_stop_is_refused`` in ``src/deck.rs``.
   * - 6
     - The flop decks set no power-up state. With CLK low and RESET_B high,
       sg13g2_dfrbp_1 holds net5 in a loop with two stable states. If the
       operating point lands at Q = 1, the first edge gives no Q rise, or a
       crossing before the clock edge is measured.
     - high
     - Each flop deck pulses RESET_B before the measured edges, each
       ``.measure`` has a TD after its own edge, and the deck checks that the
       output sits at its expected rail before each edge. A latch deck starts
       transparent with its data low, and the clock-gate deck holds its side
       state from the start.
     - ``decks/ff_clk.sp``, ``decks/latch_gate.sp`` and ``decks/toggle.sp``,
       and ``edge_values`` in ``src/flow.rs``, which fails any run in
       ``busarc run`` whose output starts more than 1% of the supply away from
       its rail or that lacks a rail measure named by the cell table (test
       ``missing_rail_measure_fails``).
   * - 7
     - The sweep's worst case took the maximum over the points that survived.
       If the sg13g2_dfrbp_2 fit fails at ss 125 C, the worst is taken over
       eight points and names ss 25 C, which understates it.
     - high
     - The worst case needs a proven arc at every sweep point. Otherwise it
       fails and names the missing points.
     - Not built yet. The sweep part will carry a test that removes one sweep
       point and expects the failure, next to the worst-case test on unequal
       inputs in both orders.
   * - 8
     - The signoff configuration named six sweep corners that CI never builds,
       so signoff would fail on every landing. Building them all adds about
       3,500 CPU seconds, 68 minutes on two cores.
     - medium
     - CI builds every corner that the signoff configuration names, the three
       kit corners and one sweep corner (tt at 125 C). The other sweep corners
       go in a separate configuration that runs at release.
     - Partly built. ``signoff/busarc.toml`` names tt, ss and ff, and CI
       builds all three for sg13g2_dfrbp_1. The release variant
       (``-D variant=release``) builds the same corners for all six cells.
       The sweep corner tt at 125 C and ``signoff/sweep.toml`` come with the
       sweep part, which stands on ``signoff/pending``.
   * - 9
     - An R0 fitted on lumped loads overshoots the far-end delay of resistive
       lines. With a square-law stand-in driver, sg13g2_dfrbp_2 on 3,130 um of
       Metal1 comes out 11.7 to 16.4% late before any ladder error. TopMetal1
       lumped C stays within 0.8% up to max_capacitance, and lumped C on
       sg13g2_dfrbp_1 Metal2 at 1,512 um misses by only 3.7%, so the planted
       lumped-C fault would pass there.
     - high
     - The ladder is driven by the switched stage in time, and an
       effective-capacitance step is added if a first screen against ngspice
       shows the shift. The wire bound is budgeted as stage error plus ladder
       error. The checked long lines come from sg13g2_dfrbp_2 on Metal1 and
       Metal2, where lumped C misses by at least twice the bound. TopMetal1
       checks the lumped region only.
     - ``busarc wires check`` against 200-section ngspice lines (``make
       wires`` in CI, ``make wires-release``). The screen of run O12 put the
       stage as fitted 12.1 to 16.6% late on 3,000 um of Metal1 behind
       sg13g2_dfrbp_2, close to the square-law estimate. An
       effective-capacitance step missed in both directions (run O12), so
       the stage drives the ladder with its output stage's measured DC
       current law in place of the resistor R0, normalised to keep the
       lumped 50% crossing. In run R9 every checked arc edge passes, the
       worst at 0.40 of the bound. The checked long lines of
       sg13g2_dfrbp_2 on Metal1 and Metal2 have lumped C 11 to 30% off,
       and TopMetal1 lines stay in the rule's lumped region.
       ``tests/faults/lumped_c.patch`` sends lines with RT below 10 to
       lumped C and missed at 2.50 to 5.95 times the bound in run O13.
   * - 10
     - The OpenROAD setRC cross-check can neither pass nor catch a factor of
       two. Metal1 R differs by 12.4 times and Metal2 R by 5.8 times, Metal1 C
       is a placeholder of 1e-10, and TopMetal1 has no entry.
     - high
     - The per-unit values are compared at one point per formula with a
       calculation from the ITF, to 0.1%. setRC is quoted only for Metal2 C
       (0.169 against 0.198 fF/um), and the reason for the others is written
       down.
     - ``tests/wire_units.py`` (``make wire-units``) checks the formulas
       with sympy, their units, the values of ``busarc wires units`` at
       three layers and one other point, and Metal2 against a calculation
       from the ITF numbers to 0.1%. The wire note quotes setRC for Metal2
       C only (0.169 against our 0.1985 fF/um) and gives the reason for the
       others.
   * - 11
     - The add-anchor loop had no unused grid points left at tt, because 49
       points minus six anchors leaves 43, all in the proof. The CPU table also
       left out the between points and the ladder playback, and with them CI
       comes to about 6,040 CPU seconds, 50 minutes on two cores before
       installs.
     - medium
     - There are no adaptive anchors (finding 4). The between points are a
       committed fixed list, and the CPU table counts between points,
       playback, the extra sweep corner and the faults.
     - ``src/flow.rs`` has no adaptive anchor. The between points are the
       fixed list of the cell table in ``cells/sg13g2.toml``. The CPU budget
       is measured in the run table.
   * - 12
     - The proof cannot see the doubled output inverter, because fit and proof
       both use the changed netlist. With l of XN16 and XP16 doubled in
       sg13g2_dfrbp_1, the refit matches its own runs.
     - high
     - The fault is caught by signoff's arcs check on CLK to Q of
       sg13g2_dfrbp_1, which simulates the kit's own netlist.
     - Built, and caught by another check than planned.
       ``tests/faults/long_inverter.sh`` doubles l of XN16 and XP16 in the
       copy's netlist before a refit. In run T3 the refit missed its own proof
       on CLK to Q by 1.02 times the bound (rise transition at 57.6 ps and
       3.8 fF), so the arc left the library and the pending check named it.
       signoff's arcs check never saw the changed arc. The ``[[fault]]`` entry
       names the pending check.

Second reading
--------------

A second reading of the plan, again with nothing simulated, found two further
cases. Both held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Status
   * - A
     - Sweep libraries would ship with 25 of 49 grid points per table never
       simulated, because a sweep point was to be proven only on a fixed list
       of 16 points.
     - high
     - Before any sweep Liberty is written, every written grid point is proven
       at that sweep point. That covers all 41 grid points other than the
       anchors and every added point. The 16-point list serves CI only.
     - Not built yet. The rule stands in the sweep row of
       ``signoff/pending``. The kit corners already follow it: every written
       point is proven at tt, ss and ff before a library is written, in CI
       and in the release run. No 16-point list is left.
   * - B
     - The Elmore row and the planned SPICE playback leave out the stage's
       turn-on time. Past turn-on the stage's delay is
       ``t_int + Q + tau*alpha/(alpha+1)``, and the Elmore row uses
       ``t_int + ln2*R0*(...)``, so with alpha = 1, tau = 100 ps and Rw near
       zero Elmore comes out 50 ps early. A playback of a delayed source with
       fixed R0 and Cp cannot reproduce the stage, which takes 45 ps after
       t_int at Q = 10 ps and 250 ps at Q = 200 ps.
     - high
     - Elmore becomes ``delay(s, Cw+Cl) + ln2*Rw*(Cw/2+Cl)``, and the playback
       subcircuit carries the fitted time-varying conductance g(t).
     - Partly built. The Elmore row of the wire check is
       ``delay(s, Cw+Cl) + ln2*Rw*(Cw/2+Cl)`` (``predict::elmore``, with a
       test on a hand calculation), and the pi ladder drives the stage's
       g(t) in time. The SPICE playback of the stage stands in the playback
       row of ``signoff/pending``.

Review of the CI sample and sweep depths
----------------------------------------

After the first cell landed, the plan's Proof, Corner sweep, Sign-off and
budget sections changed. That change was reviewed in one round by a reviewer
who saw the request, the changed plan and the landed project, as the design
review of the first plan records. Its failing cases come from run T1 of the
first cell and from its measured CI runs.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - A fixed list of kit grid points cannot check the points where the
       misses are. At tt the refined table of sg13g2_dfrbp_1 held 170
       points, 121 of them added, and the worst point of every arc edge was
       an added point. An arc at 0.89 on a list and 1.04 in truth would pass
       CI and be written.
     - high
     - CI samples whole cells, not points, and proves every written point of
       each cell and corner that it writes. The release run proves the other
       cells in full.
     - ``make test`` proves every written point of sg13g2_dfrbp_1 at tt, ss
       and ff, and ``make release`` every written point of the six cells at
       the same corners. In run T3 the worst point of 15 of the 20 arc edges
       at tt is an added point, and in run R2 the one miss of a written cell,
       sg13g2_dfrbp_2 CLK to Q at ss, lies on an added point.
   * - C2
     - The twelve between points lie on the written grid, because refinement
       bisects the kit intervals, so the kit slew midpoints and the first
       load midpoint became written points and their between decks repeat
       grid decks.
     - medium
     - Between points are chosen after refinement, at the midpoint of the
       written interval that holds the kit midpoint, or of the interval below
       it where that midpoint was written.
     - ``between`` in ``src/flow.rs``, with the test
       ``between_points_lie_between_written_points`` on an unrefined index,
       on a refined one where the kit midpoint was written, and on one where
       it lies inside an added interval. In run R2 no between deck repeats a
       grid deck, and the worst of sg13g2_dlhq_1 GATE to Q rise at tt moved
       from 0.40 of the bound in run T3 to 0.68 once the between points
       tested interpolation.
   * - C3
     - One pending list and one sample library cannot serve two proof depths
       of the same cell.
     - medium
     - With whole cells sampled, each cell and corner has one proof depth.
       Cells that only the release builds are judged by a release variant of
       the signoff configuration.
     - ``signoff/busarc.toml`` with ``signoff/busarc.ci.toml`` and
       ``signoff/busarc.release.toml``. A row that only the release can fail
       is narrowed to ``busarc-release:``, and ``busarc pending`` reads such
       rows as its own (test ``a_variant_row_stands_for_its_miss``). The
       committed samples in ``doc/samples/`` hold what CI writes. Run R2
       ended SIGNOFF OPEN on the release variant with only the three clock
       gate rows open.
   * - C4
     - A rule that shrinks CI lists by run time can delete a failing case,
       such as the first review's 3.7-times case at (0.174 ns, 1 fF) at ss.
     - high
     - No list ever loses a point. If the budget runs short, a whole cell or
       corner moves from CI to the release run, keeping its rows.
     - No list is shrunk. CI moved from the six cells at tt to
       sg13g2_dfrbp_1 at three corners, a whole-cell move, and the other
       five cells keep their rows in the release run. The README gives the
       CI time on two cores.
   * - C5
     - The budget divided CPU seconds by two cores, while the measured runs
       used 1.83 cores of two and had about 180 s that ran alone.
     - medium
     - The budget converts at measured rates and counts the faults' fresh
       decks.
     - The run table records the wall time of ``.ci/run`` on two cores and
       on all cores for each issue that adds to CI, and the time of
       ``make release``.

Review of the stage's reach and the structure change
----------------------------------------------------

After five cells had landed at three corners, the plan's Stage fit, Decks and
runs, Layout, CI and Order of work changed. Every family gets a ninth anchor,
a rule marks a family slew-dominated from its anchors, and such a family takes
seventeen anchors and a root floor. The Cp cross-check moves to the switching
node, thresholds come from the header, pin capacitance is taken over the
input's own transition, and each step has its own module. The change came from
an offline refit of every measured point of the six cells at tt, ss and ff and
a trial run of the changed method. One reviewer who saw only the request and
the changed plan worked cases through it. Each row names the run of its
figures.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The Cp cross-check against the switching node could not catch a factor
       of two. At tt the fitted Cp reads 0.69 to 1.22 times the node
       capacitance with the gate ramped. Within 40% of one, a doubled Cp on
       the 0.69 edge reads 1.38 and passes, and a halved Cp on the 1.22 edge
       reads 0.61 and passes.
     - high
     - The band is set once from the clean ratios at tt, ss and ff. It holds
       all of them, while a doubled Cp on the edge with the lowest ratio and a
       halved Cp on the edge with the highest fall outside (0.65 to 1.30 on
       the tt ratios). Where no single band serves, each edge is judged
       against its own clean ratio at tt within a factor of 1.4 either way.
       The held-gate value and its ratio stay in the report.
     - The Cp comparison of ``busarc run``, which prints the held and the
       ramped node capacitance and both ratios for every arc edge. With the
       fits of release run R7 no single band serves: the clock gates read
       0.51 at tt and sg13g2_dfrbp_2 1.25 at ss. Each edge is therefore held
       to its own clean ratio at tt (``cells/sg13g2_cp_tt.csv``) within a
       factor of 1.4. ``tests/cp_band.rs`` shows that the band 0.65 to 1.30
       no longer serves, that every clean ratio of R7 holds except the two
       clock gates' fall edges at ff (1.43 and 1.41, listed as ``cp:``
       rows), and that a doubled and a halved Cp fall outside on every edge
       and corner except a halved Cp on sg13g2_slgcp_1 fall at ff. The
       faults ``double_cp`` and ``halve_cp`` plant each in signoff's copy.
   * - D2
     - The new anchors and the rule were chosen from the proofs of these six
       cells, so every pass quoted for the change is in-sample. (3, q) was
       added after sg13g2_dfrbp_2 CLK to Q missed at ss, and the threshold of
       2 lies between the flops' 1.45 and the clock gate's 3.0.
       sg13g2_lgcp_1 was named as the unseen test, but no cell table or run
       held it.
     - medium
     - The six-cell figures are labelled in-sample. sg13g2_lgcp_1, the kit's
       other clock gate, joins the cell table and the release at tt, ss and
       ff with the method unchanged. Its rule ratio and worst error per arc
       edge are recorded before the method changes again, and a miss stays a
       listed miss with its figure.
     - sg13g2_lgcp_1 in ``cells/sg13g2.toml`` and in release run R7. It is
       slew-dominated at every corner (ratio 4.31, 3.61 and 5.06 at tt, ss
       and ff), and its worst errors are 0.75 and 0.93 (rise, fall) at tt,
       0.77 and 0.81 at ss and 0.79 and 0.70 at ff, so both edges pass. Its
       path shares the NAND and output inverter of sg13g2_slgcp_1, so it
       tests the rule on a second netlist of the same kind. The stage method
       note says that the six cells were looked at in choosing the rule, its
       threshold, the anchor sets and the floor.
   * - D3
     - CI never takes the slew-dominated branch. It samples only
       sg13g2_dfrbp_1, whose ratio is at most 1.45. A change that counted the
       clock gate's extra anchors as unseen points, or broke the
       twelve-parameter fit, would land green, because the release runs only
       for changes to the stage, the decks or the cell table.
     - high
     - sg13g2_slgcp_1 at tt joins the CI sample, whole (about 450 CPU
       seconds). Unit tests on committed anchor measurements of the clock
       gate cover the rule just under, at and just over its threshold, and
       the twelve-parameter fit. The CI budget rises to some 45 minutes on
       two cores.
     - ``make sample`` builds sg13g2_slgcp_1 at tt in ``build/gate`` and
       proves every written point, ``make pending-gate`` holds its report to
       ``signoff/pending``, and the ``[[rebuilt]]`` entry in
       ``signoff/busarc.ci.toml`` holds its library to
       ``doc/samples/gate/busarc_tt.lib``. The rule's unit tests read our own
       anchor runs of the clock gate in ``tests/cases/slgcp_tt_anchors.csv``
       (``tests/stage_form.rs``: ``rule_under_at_and_over_its_threshold``,
       ``root_floor_fits_the_clock_gate_anchors``). The README gives the CI
       time on two cores (run T10).
   * - D4
     - Pin capacitance over the ramp alone can fall outside signoff's own
       capacitance check, which holds each pin within a factor of 1.35 of a
       charge over swing whose window may hold the settling. CLK of
       sg13g2_dfrbp_1 reads 3.75 fF with the settling against 2.80 fF in the
       kit, a ratio of 1.34, and at ss more of the internal charge falls
       after a fast ramp.
     - medium
     - The report prints the written value beside the settling-window value
       for every pin, corner and side state. Where signoff's check fails
       because the windows differ, the written value stays the ramp
       window's, and the item is a pending row whose reason starts with
       ``tool:`` and gives both values. The kit comparison and the
       small-signal check stand in.
     - The table "Window and settling" of each corner's report, with the test
       ``pin_capacitance_rows_and_class_line`` in ``src/report.rs`` and the
       window tests ``settled_window_against_small_signal_over_the_swing``
       and ``window_between_the_rail_and_the_swing_mean`` in
       ``tests/pin_capacitance.rs``. In release run R6 all 48 pin and corner
       items of signoff's capacitance check passed, with a widest factor of
       1.30 (D of sg13g2_sdfrbpq_1 at ff), and in release run R7, with both
       clock gates written, all 63 passed, so no ``tool:`` row was needed.
   * - D5
     - The plan's flow had the report read signoff's ``report.json`` before
       signoff ran. CI runs ``signoff run`` after every corner is built, and
       signoff empties its folder first. In a fresh tree the file is missing,
       and in a reused one it holds the previous landing's verdict.
     - high
     - The per-corner report reads only the run's own result model. The
       histograms are their own step after ``signoff run`` and fail when
       ``report.json`` or a reference csv is missing or older than a library
       that it covers.
     - ``make test`` and ``make release`` run the histograms after the
       sign-off, and no other step reads ``report.json``. ``busarc
       histograms`` compares modification times with the ``*.lib`` files
       under ``--libraries`` (``build/lib`` unless told), a reference csv
       with its own corner's and ``report.json`` with those of every corner
       named. The tests ``missing_report_fails``, ``missing_csv_fails``,
       ``report_older_than_any_library_fails``,
       ``csv_older_than_its_own_library_fails``,
       ``csv_is_held_to_its_own_corner_only``,
       ``corner_without_a_library_fails`` and
       ``files_just_newer_than_every_library_pass`` in
       ``src/histogram.rs`` put the files 1 ms either side of a library.

Review of the wire method
-------------------------

The wire part replaced the plan's effective-capacitance step with the output
stage's measured current law. One reviewer who saw only the BUSARC request,
the wire note, the net list, the ladder rule, a release-scope report and the
code worked cases through it, with about a hundred ngspice decks of its own
run one at a time, and found seven faults. Each row gives the failing case
from that work and what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - Measured ends were keyed by net, output and edge only, so when two
       families drive one output the later deck overwrote the earlier. With
       sg13g2_dllrq_1 on 1,500 um of Metal1 the report held GATE_N to Q
       against the D to Q deck's 1,045.0 ps rise delay in place of its own
       1,064.2 ps, and printed 0.50 of the bound where the true figure was
       0.13. Arc edges of one output fitted with different side states would
       overwrite each other the same way.
     - high
     - Ends are keyed by family, output and edge, and each deck records only
       the arc edges fitted with its side state.
     - Tests ``each_family_reads_its_own_ends`` in ``src/wire/check.rs`` and
       ``ends_hold_only_the_planned_edges_under_their_family`` in
       ``src/wire/runs.rs``. The committed drivers have one family and one
       side state, so their figures did not move.
   * - W2
     - The stage current deck named its held inputs ``v<pin>``, so a pin
       named GATE clashed with the deck's own ``vgate`` source and ngspice
       stopped on sg13g2_dlhq_1, sg13g2_slgcp_1 and sg13g2_lgcp_1. Two
       families on one output also swept the same stage twice.
     - medium
     - Held inputs are ``vin_<pin>`` and the gate source is ``vstage``. One
       sweep runs per cell, output and edge.
     - Test ``stage_current_decks_of_every_cell_name_each_element_once`` in
       ``tests/kit_checks.rs`` renders the deck for every output of every
       cell in the table, both edges. It fails on the old names.
   * - W3
     - The driver law was scaled to cross 50% where the resistor does, while
       the prediction reads the library's delay threshold. At a 40%
       threshold the lumped crossing of the committed laws sits 6.1% (rise)
       and 7.0% (fall) from the stage's. Every kit header is 50/20/80, so no
       figure moved.
     - low
     - The law is scaled at each edge's own delay share before use.
     - Tests ``normalised_at_another_delay_share`` in ``src/wire/law.rs`` and
       ``a_line_of_no_resistance_gives_the_stage_at_other_thresholds`` in
       ``src/wire/predict.rs``, which fails without the scaling.
   * - W4
     - The lumped-C fault's ``says`` text also matched the line printed for a
       failed reference run, so a broken run could pass for a catch.
     - low
     - ``says`` now ends in ``CLK->Q rise: delay at``, which only a value
       outside the bound prints.
     - The ``lumped_c`` entry of ``signoff/busarc.toml``.
   * - W5
     - The checked lengths were unseen only by name. 2,950 um lies 1.7% from
       the rule length 2,900 um, 3,250 um 4.8% from 3,100 um, and every
       checked line had the same slew and a CT between 0.008 and 0.12, the
       band of the rule set.
     - low
     - The driver law has no fitted parameter, so nothing was tuned to the
       rule lengths, and the lengths stay. Checked lines at a far load of
       250 fF (CT 0.73 to 13.9) and at the slowest kit slew, 2,507.4 ps,
       were added, two of them in CI.
     - ``wires/nets.toml`` and the wire note's results. The near pairs are
       named in the note.
   * - W6
     - The wire note put the series permittivity under Metal1 at 0.04% of
       Cw_unit. It acts on the plate term only, 6% of Metal1's Cw_unit, so
       the figure is 0.002%.
     - low
     - Corrected.
     - The wire note, Per-unit values.
   * - W7
     - A far load of zero was accepted by the net reader and then refused by
       the ladder rule on every arc edge, whose CT starts at 1e-4.
     - low
     - The reader refuses a far load that is not above zero and says why.
     - Test ``settings_just_past_their_limits`` in ``src/wire/nets.rs``.
