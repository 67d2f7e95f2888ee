# Runs

Measured figures in the README, the stage method note and the probe note name the run that made them, and this table says where and how each run was made. The letter of a run's name gives its kind:

- C runs timed `.ci/run` on commit 5a840a1, and the digit is the number of cores.
- T runs are `.ci/run`, which calls `make test`, on a clean clone with an empty HOME and an empty cache, numbered in order.
- G2 is one more two-core `.ci/run` of the same kind, written down together with R3.
- R runs are release characterisations of the six cells at tt, ss and ff (seven from R7 on), by `make full` in R1 and by `make release` from R2 on.
- O runs are one-off ngspice runs and offline refits whose decks or builds were not kept.
- W runs repeat the release set and the CI sample on a copy of R5's cache, to show that a change of structure moves no deck and no number.
- P runs are the bad-input probes of the probe note and the reruns of their cases after the repairs.
- L runs generate the ladder rule with `busarc wires rule`.

Only the runs that a document quotes are listed, so some numbers are missing. The machine has 8 cores. A commit or machine that was never written down reads "not recorded". Wall and CPU times are those of the whole command, and CPU time is user time.

| Run | Commit | Machine | What it made |
| --- | --- | --- | --- |
| C8 | 5a840a1 | 8 cores, clean clone, empty HOME and cache | sg13g2_dfrbp_1 at tt in 4 min 38 s wall and 16 min 45 s CPU |
| C2 | 5a840a1 | 2 cores (`taskset -c 0,1`), clean clone, empty HOME and cache | sg13g2_dfrbp_1 at tt in 9 min 26 s wall and 17 min 15 s CPU |
| T1 | 986e19b | 2 cores (pinning not recorded), clean clone, empty cache | sg13g2_dfrbp_1 at tt with the plain root in t_int, 183 of 189 decks simulated (median 2.46 CPU s, 482 s in all), worst 0.95 of the bound, a written table of 170 points with 121 added |
| T3 | c4c9b9c | 2 cores (`taskset -c 0,1`), clean clone, empty HOME and cache | six cells at tt, 1,239 decks simulated (median 1.26 CPU s, 2,211 s in all) and 49 from the cache, 47 of them between decks that repeated grid decks, 29 min 17 s wall and 54 min 19 s CPU, faults check 431 s, sg13g2_dfrbp_1 at 0.72 of the bound, both planted faults caught |
| T4 | eff622d | 2 cores (`taskset -c 0,1`), clean clone, empty HOME and cache | sg13g2_dfrbp_1 at tt, ss and ff, 607 decks (219, 189 and 199), 28 min 54 s wall and 54 min 28 s CPU, about 8 min of compiling, faults check 422 s |
| T5 | eff622d | 8 cores, clean clone, empty HOME and cache | the sample of T4 in 10 min 26 s wall and 48 min 32 s CPU |
| T7 | c789f28 | 2 cores (`taskset -c 0,1`), clean clone, empty HOME and cache | the 607 decks of T4 in 12 min 29 s wall and 23 min 25 s CPU, about 3 min of compiling, faults check 184 s |
| G2 | f774832 | 2 cores (`taskset -c 0,1`), clean clone, empty HOME and cache | the 607 decks of T4 in 13 min 16 s wall and 25 min 5 s CPU, about 3 min of compiling, faults check 184 s |
| T8 | 923177a | 2 cores (`taskset -c 0,1`), clean clone, empty HOME and cache | 607 decks after issue 15 changed the decks, 15 min 5 s wall and 28 min 16 s CPU, faults check 220 s |
| T9 | 8d73973 | 2 cores (`taskset -c 0,1`), clean clone, empty HOME and cache | the 607 decks of T4 after issue 16 split the flow and moved pin capacitance to the pin's own ramp, 13 min 35 s wall and 25 min 26 s CPU, faults check 198 s, SIGNOFF PASS |
| T10 | ecd4aa8 | 2 cores (`taskset -c 0,1`), clean clone, empty HOME and cache | the sample of issue 18, 609 decks of sg13g2_dfrbp_1 at tt, ss and ff and 165 of sg13g2_slgcp_1 at tt (one more from the cache), 17 min 49 s wall and 33 min 18 s CPU, faults check 296 s for four faults, SIGNOFF PASS |
| T11 | 32a66c3 | 2 cores (`taskset -c 0,1`) beside R8, clean clone, empty HOME and cache | `.ci/run` with the wire check of seven nets, 31 min 47 s wall and 45 min 48 s CPU, faults check 441 s for five faults, SIGNOFF PASS |
| T12 | 9d2eba0 | 2 cores (`taskset -c 0,1`) beside R9 for its first 8 minutes, clean clone, empty HOME and cache | `.ci/run` after the review of the wire method, 609 cell decks of sg13g2_dfrbp_1 and 165 of sg13g2_slgcp_1, the wire check of nine nets (36 arc edges, worst 0.40 of the bound), 19 min 43 s wall and 36 min 21 s CPU, faults check 363 s for five faults, SIGNOFF PASS |
| G12 | cc50f9b | 8 cores, clean clone, empty HOME and cache | `.ci/run` on the final main of issue 9, 9 min 32 s wall and 43 min 32 s CPU, faults check 252 s for five faults, wire gate 36 arc edges within 0.40 of the bound, SIGNOFF PASS |
| R1 | 37ffe21 | 8 cores, work tree with earlier runs in the cache | `make full`, 1,928 decks simulated and 1,878 from the cache, libraries byte-identical to those of R2 with the same worst errors, the anchors and points that O6 refit |
| R2 | f71aba3 | 8 cores, clean clone, empty HOME and cache | `make release`, 3,800 decks, 23 min 52 s wall and 118 min 0 s CPU, SIGNOFF OPEN on the clock gate's three rows, the results of the stage method note, kit medians 1.80%, 1.67% and 2.09%, the paths comparison |
| R3 | c789f28 | 6 cores (`taskset -c 2-7`), clean clone, empty HOME and cache | the 3,800 decks of R2 in 11 min 55 s wall and 54 min 50 s CPU, the pending list matched at every corner, the kit medians of R2 and drive factor 0.9995 |
| R4 | a53d268 | 6 cores (`taskset -c 2-7`), clean clone, empty HOME and cache | 3,800 decks after issue 15 changed every timing deck, stopped at the pending check on the latches' `refine:` rows after 12 min 16 s wall and 60 min 39 s CPU, the worst errors and kit medians of R2 to two decimals |
| R5 | 923177a | 6 cores (`taskset -c 2-7`), the clone of R4 with its cache | `make release` with the `refine:` rows listed, 3 min 11 s wall and 10 min 31 s CPU, SIGNOFF OPEN on the clock gate's three rows, the kit medians and drive factor of R2 |
| R6 | 9167e3d | 8 cores, clean clone, empty HOME, R5's cache copied in | `make release` after issue 16 moved input pin capacitance to the pin's own ramp, 120 pin capacitance decks simulated (40 per corner) and every other deck from the cache, 4 min 5 s wall and 15 min 36 s CPU, SIGNOFF OPEN on the clock gate's three rows, arcs 256 of 256, faults 2 of 2, kit medians 1.80%, 1.67% and 2.09%, drive factor 0.9995, the pin capacitance tables of the report |
| R7 | 8b30fd6 | 8 cores, clean clone, empty HOME and cache | `make release` of the seven cells with the nine anchors, the slew-dominated rule and the switching-node Cp check, 4,548 decks simulated (median 0.54 CPU s, 3,647 s of ngspice in all), 14 min 54 s wall and 81 min 48 s CPU, SIGNOFF PASS on the release variant (arcs 327 of 327, capacitance 63 of 63, faults 4 of 4, lock 2 of 2), every arc edge within its proof at every corner, kit medians 1.95%, 1.92% and 2.22%, drive factor 0.9997, the whole register design mapped and timed at tt, ss and ff |
| R8 | 6883dd6 | 6 cores (`taskset -c 2-7`) beside T11, clean clone, empty HOME and cache | `make release` with the wire check of 28 nets, 4,548 cell decks and 40 wire decks simulated, 33 min 9 s wall and 105 min 28 s CPU, SIGNOFF PASS on the release variant (arcs 327 of 327, faults 5 of 5), kit medians 1.95%, 1.92% and 2.22%, drive factor 0.9997, every checked wire arc edge within 0.40 of the bound |
| R9 | 9d2eba0 | 6 cores (`taskset -c 2-7`) beside T12, clean clone, empty HOME, R8's cache copied in | `make release` after the review of the wire method, no cell deck simulated (4,554 from the cache), 18 wire decks simulated and 50 from the cache for 38 nets, 8 min 9 s wall and 25 min 33 s CPU, SIGNOFF PASS on the release variant (faults 5 of 5 in 290 s), kit medians 1.95%, 1.92% and 2.22%, all 116 checked wire arc edges within the bound, the worst at 0.40 |
| O2 | not recorded | not recorded, decks not kept | ngspice runs of the flop stimulus at 18.6 ps and 1 fF, the Q rise transition read as 29 ps, 19.2 ps and 19.4 ps under three step settings |
| O3 | not recorded | work tree, build not kept | the decks of T3 with the plain root, delays of sg13g2_slgcp_1 3 to 8 ps late, latch arcs at 0.38 to 0.86 and sg13g2_dfrbp_2 at 0.99 of the bound |
| O4 | not recorded | refits of the cached decks of O3, builds not kept | two other transition floors, the clock gate no nearer than 2.2 times the bound, sg13g2_dfrbp_2 CLK to Q_N at 1.02 under the first |
| O5 | not recorded | scratch build at tt, binaries not kept | four more floors on the clock gate alone, none within the bound |
| O6 | not recorded | offline, no simulation | 15 stage forms refit from the anchors of R1 and compared with every measured point of R1, none within the bound on the clock gate at all three corners |
| O7 | e200c70 | 2 cores, decks not kept | one-off ngspice runs of the pin capacitance decks of sg13g2_dfrbp_1 at tt, ss and ff, at tt CLK 3.242 fF (rise 3.314, fall 3.171), D 1.427 fF (1.407, 1.448), RESET_B 3.932 fF, and D with the clock high 8.84 fF small-signal at mid-rail |
| O8 | fad3561 | 2 cores, work tree, decks not kept | the small-signal runs of the pin capacitance test at D of sg13g2_dfrbp_1 at tt, 25 levels over the swing, 1.20 fF at 0 V, 1.26 fF at VDD, mean 1.71 fF against a window of 1.50 fF (rise) and 1.54 fF (fall) and settled figures of 1.72 fF |
| O9 | 6277a85 | 2 jobs on 8 cores, work tree, the cache of R6 copied in, scratch copy for the faults | the six cells at tt, ss and ff after the ramped output node deck was added, 18 decks simulated (one per cell and corner) and every other deck from the cache, 1 min 15 s wall and 1 min 12 s CPU, the held and ramped output nodes and Cp ratios of the stage method note, then `double_cp` and `halve_cp` planted in turn and sg13g2_dfrbp_1 characterised at tt with no deck simulated, each caught by the pending check on all four arc edges |
| O10 | 015f4be | 2 jobs on 8 cores, scratch copy with the `tests/faults/drop_cp.patch` of 549b19d applied, the cache of the work tree copied in | sg13g2_dfrbp_1 at tt with Cp held at zero under the nine-anchor stage, both arcs left out, CLK to Q at 1.79 and CLK to Q_N at 2.03 times the bound |
| O11 | 670e9f3 | 2 jobs on 8 cores, scratch copy after `tests/faults/long_inverter.sh`, the cache of the work tree copied in | the refit of sg13g2_dfrbp_1 at tt with the longer Q inverter under the nine-anchor stage, every arc edge within its own proof (CLK to Q at 0.37 and 0.31 of the bound), the rise transition of CLK to Q 40% to 95% slower than the clean cell at every written point |
| P1 | 772cf3c | scratch copies, `-j 3`, cores not recorded, cache warmed by its own first run | the first bad-input probe, a warm run of 219 decks in 78 s with library e966ebb3, finds F1 to F7 |
| P2 | not recorded | repaired tree, warm cache from a run of sg13g2_dfrbp_1 at tt | F1, F2, F4 and F5 rerun as commands, library e966ebb3 |
| P3 | not recorded, the work trees of the issue 15 branches | warm cache, temporary kits, a 2 MB tmpfs for the full disk | the third probe's cases, drive factor 0.9995 on a relative `PDK_ROOT`, the shift register within 0.0004 ps, staging that needs 0.62 MB |
| W0 | 9ec5fb9 | 6 cores (`taskset -c 2-7`), clean clone, R5's cache copied in | the six cells at tt, ss and ff, then sg13g2_dfrbp_1 alone at each corner, 0 decks simulated, the libraries, reports, fits and errors that W1 and W2 are compared with |
| W1 | 4979ad6 | as W0 | the runs of W0 after the flow split, the result model and the Liberty model split, 0 decks simulated, libraries, reports, fits and errors byte-identical to W0 |
| W2 | ab6ff23 | 4 cores (`taskset -c 2-5`), as W0 otherwise | the runs of W0 after the comment pass and the drive and kit splits, 0 decks simulated, byte-identical to W0 |
| O12 | 82d51cf and work tree, not committed | 8 jobs on 8 cores, work tree with the cache of a tt run of sg13g2_dfrbp_1 and sg13g2_dfrbp_2 | the wire screen: ten line decks behind sg13g2_dfrbp_1 and sg13g2_dfrbp_2 at tt (200 sections, one at 400), the eight stage current sweeps, and offline predictions in scripts that were not kept. The stage as fitted came out 12.1 to 16.6% late on 3,000 um of Metal1 behind sg13g2_dfrbp_2, the effective-capacitance trials missed by 10 to 57%, and the measured driver law stayed within 0.52 of the bound on every line |
| O13 | 72b3b8e | 6 jobs on 8 cores, scratch work tree with `tests/faults/lumped_c.patch` applied, the cache of the work tree copied in | the CI wire check with long lines sent to lumped C, missed on 12 of 28 checked arc edges at 2.50 to 5.95 times the bound, all on the three long sg13g2_dfrbp_2 lines |
| L1 | b149765 | `-j 2` on 8 cores shared with ngspice runs, release build of the work tree | `wires/rule.csv` and `doc/wires_rule.png` for thresholds 50,20,80, 725 corners and 672 centres in 31.7 s wall and 63 s CPU, worst centre error of a named model 0.80% |
| L2 | b149765 | as L1 | `--thresholds 50,10,90` into a scratch folder, not committed, 80 s CPU, pi6 the largest model named |
| L3 | b149765 | as L1 | `--thresholds 50,2,98` into a scratch folder, not committed, 59.6 s wall, pi6 the largest model named, worst centre error 0.82% |
| L4 | work tree after 43e57f2 | `-j 6` on 8 cores, release build | `wires/rule.csv` regenerated after its first line's wording changed, 1,397 points in 12.2 s wall and 71 s CPU, the table and `doc/wires_rule.png` unchanged but for that line |

## CI time

We budget CI against T4, the slowest of the two-core runs of the three-corner sample. Its signoff faults check refits sg13g2_dfrbp_1 at tt in its own copy for each fault.

T7 and G2 simulated the same 607 decks as T4 in less than half the CPU time, with about 3 minutes of compiling against 8. The commit of T7 adds tests and changes no deck, so the change does not explain the gap.

T8 took 1 min 49 s longer than G2. Its faults check took 220 s against 184 s, and the rest of the difference was not split out.

T9, after issue 16, simulated the same 607 decks in 13 min 35 s, within the range of T7, G2 and T8.

T10, after issue 18, took 4 min 14 s longer than T9. It adds the clock gate at tt (165 decks), the ninth anchor and the ramped output node deck of each corner, and two more planted faults, and its faults check took 296 s against 198 s.

## Release time

R3 simulated the same 3,800 decks as R2 in less than half of its CPU time. R4 stopped at the pending check because the latches' `refine:` rows were new, and R5 passed from its cache once they were listed. R6 changed only the pin capacitance decks and took the rest from R5's cache, so its time is no figure for a release from an empty cache. Up to R6 the release variant ended SIGNOFF OPEN on the clock gate's rows.

R7 simulated 4,548 decks from an empty cache on all eight cores in 14 min 54 s wall and 81 min 48 s CPU, against 23 min 52 s and 118 min 0 s for the 3,800 decks of R2. R3 had already simulated R2's decks in less than half of R2's CPU time, so the gap says more about the machine than about the method. R7 is the first release variant to end in SIGNOFF PASS.
