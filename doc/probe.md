# Bad-input probe after issue 7

We tried `busarc` with bad input and faults, as a new user would, on commit 772cf3c (main with the repairs for issue 7). This probe is run P1. The issue quotes a probe of 54 cases on 7bc760b. Only the rows it quotes are known, so we reran those and added the faults a library engineer is likely to meet. Each case ran in a scratch copy of `decks/`, `cells/`, `tests/`, `sta/`, `synth/` and `signoff/` with the release binary. The warm cache came from one run of sg13g2_dfrbp_1 at tt with `-j 3` (219 decks, 78 s). In the table, `$B` stands for `busarc run --cells sg13g2_dfrbp_1 --corner tt -j 3` on that cache, and its library has SHA-256 e966ebb3.

We ran as root, which ignores file modes, so every read-only case ran as user nobody (`setpriv --reuid=65534`) on a scratch copy owned by nobody. Faults of ngspice itself came from a stand-in `ngspice` first on PATH. It answers `--version` from the real ngspice and then runs the deck and damages its output, or fails outright. Only decks whose cache entry had been deleted reached it: one anchor (0.0186 ns, 1 fF), one proof point (0.2517 ns, 0.3 pF) or one pin capacitance (D with CLK=0 RESET_B=1).

A case passes when its error is clear and names the path, cell or measure, nothing is lost or stale, and the exit code is right. Exit 1 is right when a check could not run, and exit 0 when the result is a listed miss. "Earlier outputs" below are the library, fit, errors and report of the warm run.

## Results

Issue rows are given as "row N". The issue does not say which of rows 35 to 40 is which fault, so those are our own split.

| Case | Command | Expected | Seen | Result |
| --- | --- | --- | --- | --- |
| Row 14, pin capacitance entry without charge_rise | `$B` | entry refused and rerun, same library, exit 0 | "cache entry rerun" names the entry file, one deck rerun, e966ebb3, exit 0 | Pass |
| Row 15, output capacitance entry without one ramp measure | `$B` | as row 14 | as row 14 | Pass |
| Row 17, anchor delay in an entry raised by 1% | `$B` | refused by the entry's digest | sha256 mismatch named with the file, rerun, e966ebb3, exit 0 | Pass |
| Entry truncated, empty, binary, without sha256, or copied from another deck | `$B` | refused and rerun | each named with its file and reason, rerun, e966ebb3, exit 0 | Pass |
| Entry path is a folder | `$B` | rerun, value kept, warning | "kept but not cached" names the path, exit 0 | Pass |
| Rows 50 and 51, cache folder read-only | `$B` as nobody | values kept with a warning | warning names `.json.partial`, e966ebb3, exit 0 | Pass |
| Row 19, ngspice exits 1 (anchor, proof point) | `$B` | exit 1, deck and log named, no library | "could not measure" with kept deck and log, library gone, report lists the run, exit 1 | Pass |
| Row 41, ngspice exits 1 on a pin capacitance | `$B` | exit 1, no earlier output left | kept deck and log named, library, fit, errors and report all gone, exit 1 | Pass |
| Row 20, ngspice prints an error line | `$B` | as row 19 | "ngspice reported: Error: ..." with kept deck and log, exit 1 | Pass |
| Row 35, a measure printed as nan | `$B` | as row 19, no null in the report | "measure low_q_1 is not finite", report holds no null, exit 1 | Pass |
| Rows 36 to 38, a measure garbled, unprinted or failed | `$B` | as row 19 | measure named in each, exit 1 | Pass |
| Row 39, ngspice ended by SIGSEGV | `$B` | as row 19 | "ngspice ended with signal: 11", exit 1 | Pass |
| `busarc pending` after any of rows 19 to 39 | `busarc pending --report build/report/tt.json` | exit 1, the run named | "run could not be measured" with the run, exit 1 | Pass, but see F6 |
| Row 21, `{measures}` replaced by written-out measure lines without low_q_1 | `$B` | refused before any run | "has no {measures} placeholder" with the template path, nothing lost, exit 1 | Pass |
| Row 22, `meas tran charge_rise` deleted from `decks/pin_cap.sp` | `$B` | refused before any run | "does not ask for measure charge_rise" with the path, exit 1 | Pass |
| Every `meas` line deleted from `decks/pin_cap.sp` | `$B` | refused | "asks for no measure", exit 1 | Pass |
| Unknown placeholder in `decks/ff_clk.sp` | `$B` | template and placeholder named | both named with the family, exit 1 | Pass |
| `decks/ff_clk.sp` missing | `$B` | path named | named, exit 1 | Pass |
| `between = [[6, 2]]` on a 7 by 7 grid | `$B` | cell and file named | cell, family and `cells/sg13g2.toml` named, exit 1 | Pass |
| `ramp_ps = 0` | `$B` | refused by the cell table | cell and ramp_ps named, exit 1 | Pass |
| `busarc --version`, `busarc netlists --help` | as given | version, own options only | "busarc 0.1.0", help lists `--cells`, `--build`, `--kit` | Pass |
| Rows 44, 46 and 47 | `busarc run -j 0`, `-j 1000`, `-j 18446744073709551615` | refused, nothing made | "-j must lie between 1 and 256", no folder, exit 2 | Pass |
| `-j -1`, `-j two` | `busarc run -j ...` | refused | clap error, exit 2 | Pass |
| `-j 256` on the warm cache | `busarc run -j 256` | no more folders than decks to run | 204 worker folders for 0 ngspice runs, exit 0 | Miss, F1 |
| Row 42, SIGTERM during a cold run | `kill -TERM` | children end, exit 143 | 3 ngspice ended, none left, exit 143, rerun gives e966ebb3 | Pass |
| SIGINT to busarc, and to its process group | `kill -INT`, `kill -INT -- -PGID` | children end, exit 130 | children ended, exit 130, rerun gives e966ebb3 | Pass |
| SIGKILL during a cold run, then a rerun | `kill -KILL`, `$B` | no child left, rerun whole | no child left, exit 137, rerun e966ebb3 | Pass |
| A hung ngspice, then SIGINT | `$B`, `kill -INT` | exit 130, child ended | exit 130, child ended, then one spurious "FAILED: waiting for PID: No child processes" line after the interrupt message | Pass, see F7 |
| Second run, netlists, characterise or drive on a busy build | `$B` while `$B` runs | refused, lock named | "in use by another busarc (PID ...)" with `build/busarc.lock`, exit 1 | Pass |
| Unknown cell | `busarc run --cells nocell` | cell named | "no subcircuit nocell" in the kit netlist file, nothing lost, exit 1 | Pass |
| Kit cell not in the cell table | `busarc run --cells sg13g2_inv_1` | cell named | "not in the cell table", exit 1, its netlist was written first | Pass |
| A cell named twice | `busarc run --cells sg13g2_dfrbp_1,sg13g2_dfrbp_1` | refused before any output goes | simulated, then "cell sg13g2_dfrbp_1 appears twice" from the Liberty writer, library and report gone, fit and errors written, exit 1 | Miss, F2 |
| Unknown corner (xx, TT) | `busarc run --corner xx` | corner named | "the kit corners are tt, ss and ff", exit 1 | Pass |
| Wrong kit, PDK_ROOT wrong or unset | `--kit nokit`, `PDK_ROOT=/nonexistent`, unset | named | each named, nothing lost, exit 1 | Pass |
| Cell table with a TOML syntax error, a text where a number stands, empty, missing | `$B` | file and cell named | file named, the cell too for the bad field, exit 1 | Pass |
| Netlist missing, without its digest line, truncated | `busarc characterise -j 3` | path named | named, "run `busarc netlists` first" for the missing one, exit 1 | Pass |
| ngspice missing from PATH | `PATH=/usr/bin:/bin $B` | named, nothing lost | "ngspice is not on PATH", exit 1 | Pass |
| Kit Liberty truncated, cell removed, header number garbled, index garbled, table row short, file missing | `PDK_ROOT=/tmp/probe-kit $B` | file and line named, nothing lost | each named with file and line, exit 1 | Pass |
| Kit Liberty with a garbled template that we never read | as above | same library | e966ebb3, exit 0 | Pass |
| Kit Liberty `max_capacitance : -1` | as above | file named before any output goes | "pin Q: max_capacitance -0.000000000001 is not a capacitance" after the run, kit file not named, library and report gone, fit and errors written, exit 1 | Miss, F3 |
| Row 48, whole build read-only | `$B` as nobody | path named, nothing lost | "opening lock file build/busarc.lock: Permission denied", exit 1 | Pass |
| `build/netlists` read-only | `$B` as nobody | path named | named, nothing lost, exit 1 | Pass |
| Row 52, `build/lib/tt` read-only | `$B` as nobody | path named, nothing lost | named, all earlier outputs kept, exit 1 | Pass |
| `build/fit`, `build/prove/tt` or `build/report` read-only | `$B` as nobody | path named, nothing lost | path named, exit 1, but the outputs listed before it are removed, so the earlier report stays beside a library that is gone | Miss, F4 |
| `build/report` is a file | `$B` | as above | library, fit and errors removed, then refused | Miss, F4 |
| `build`, `build/run`, `build/cache`, `build/netlists` or `build/lib` is a file | `$B` | path named, nothing lost | named, nothing lost, exit 1 | Pass |
| `build/run` read-only with `-j 4`, worker folder read-only, `build/run/w0` a file, `w0/lock` a folder | `$B` | path named | path named, exit 1, but every cached run is refused too and the earlier outputs are gone | Miss, F1 |
| `busarc.lock` a folder, `busarc_tt.lib` a folder | `$B` | named, or replaced | lock named, exit 1; the folder in place of the library is replaced, exit 0 | Pass |
| `deck.sp` or `deck.log` a folder in each worker | `$B` | path named | "creating build/run/w0/deck.log: Is a directory", exit 1 | Pass |
| `.partial` files from a killed write, then a run that fails | `$B` with ngspice exiting 1 | stale files gone | `busarc_tt.lib.partial` left in `build/lib/tt` | Miss, F5 |
| Report truncated, a number as text, report missing | `busarc pending` | path named, exit 1 | named, exit 1 | Pass |
| Report with `"worst_ratio": null` | `busarc pending` | refused | read as no value, "pending list matches", exit 0 | Miss, F6 |
| Report with `"cells": []` | `busarc pending` | fails, nothing was checked | "pending list matches", exit 0 | Miss, F6 |
| Report with one arc edited to `passed: false` | `busarc pending` | fails | unlisted miss named, exit 1 | Pass |
| Pending list missing, a row without reason, not UTF-8 | `busarc pending` | file and line named | named, exit 1 | Pass |
| drive without the ss report, without tt, one corner, tt twice, arc `CLK-Q`, edge `up`, unknown cell | `busarc drive ...` | named | each named, exit 1 | Pass |
| paths with a missing or truncated library, unknown design, no Yosys, no OpenSTA, `--corner` without `--pending`, missing `synth/map.tcl` | `busarc paths ...` | named | each named, exit 1; the valid case maps and agrees within 0.0001 ps | Pass |
| histograms with a missing or empty sign-off folder, a missing corner, a missing font, `--corners ''` | `busarc histograms ...` | named | each named, exit 1; the empty corner list reads "corner : .../reference..csv is missing" | Pass |

## Finds

- F1. The pool makes its worker folders for the jobs it is given, cached or not, before it looks at the cache. On a warm cache `-j 256` made 204 folders for no ngspice run, and a folder that cannot be made or locked fails every run of the step, cached ones too, after the earlier outputs have gone. Seen with `busarc run -j 256` on a warm cache, and with `chmod a-w build/run; busarc run -j 4` as nobody.
- F2. `--cells` is not checked for repeats. The run clears the earlier outputs, simulates, writes fit and errors, and only then fails in the Liberty writer, so `build/` holds fit and errors with no library and no report. Seen with `busarc run --cells sg13g2_dfrbp_1,sg13g2_dfrbp_1`.
- F3. The kit reader takes any number for `max_capacitance`. A non-positive value is caught by the Liberty writer at the end of the run, without the kit file, after the earlier outputs have gone. Seen with a kit copy whose `max_capacitance` values were set to -1.
- F4. `clear_outputs` removes the library, fit, errors and report in turn and stops at the first that cannot go. The earlier run is then half removed: with `build/fit` read-only the report of the earlier run stays and names a library that is gone. Seen with `chmod a-w build/fit` as nobody, or `build/report` as a file.
- F5. A `.partial` file left by a killed write is not among the outputs that a run removes, so it stays beside later runs. Seen after `echo half > build/lib/tt/busarc_tt.lib.partial` and a failing run.
- F6. `busarc pending` passes two reports that check nothing: one with a null where the writer puts a number (`report::read` takes it as no value), and one with no cell at all. Also, after a run that could not fit an edge, it calls that edge's listed `cp:` row "within tolerance" and asks for it to come off the list, though no Cp comparison ran. The command still fails in that case, so only the message is wrong. Seen with `busarc pending` after the anchor faults of rows 19 to 39.
- F7. After an interrupt the signal watcher reaps the children while a worker still waits for its own, and that worker prints "FAILED: ngspice in build/run/w0: waiting for PID ...: No child processes" after "busarc interrupted by SIGINT". The exit code is right. Seen with a hung ngspice and `kill -INT`.

### Repairs

Each find was repaired after the probe, and its test is no longer marked as a listed miss. F1, F2, F4 and F5 were also rerun as commands on the repaired tree in run P2 (commands as in the table, with a cache from a run of sg13g2_dfrbp_1 at tt): `-j 200` on a warm cache made no worker folder and gave library e966ebb3, a cell named twice was refused with the earlier outputs in place, a stale `busarc_tt.lib.partial` went with the next run, and with `build/fit` read-only (as nobody) the run stopped with the earlier library, fit, errors and report all in place.

| Find | Repair | Tests |
| --- | --- | --- |
| F1 | The pool looks up every job in the cache before it starts a worker, and makes folders only for the decks that ngspice must run. A folder that cannot be made fails only those runs. | `pool::cached_jobs_need_no_worker_folder`, `warm_cache_past_the_worker_count_makes_no_folder`, `blocked_run_folder_fails_only_the_uncached_jobs` |
| F2 | The cell list is checked for repeats before the session opens. | `flow::cell_named_twice_is_refused_before_outputs_go`, `cell_list_without_repeats` |
| F3 | The kit reader refuses a `max_capacitance` that is not a positive number, with the file and line. | `liberty::kit::non_positive_max_capacitance_is_refused` |
| F4 | The earlier outputs are renamed aside first and put back if any cannot be, so they go all or none. Since the third probe they stay until the new set is whole (below). | `flow::nothing_goes_unless_every_output_can`, `files::swap_that_cannot_move_an_output_aside_puts_back`, `files::swap_that_fails_midway_puts_back` |
| F5 | The partial copy of each output goes with it. | `flow::partial_files_go_with_their_outputs` |
| F6 | `report::read` refuses a null, the pending check fails a report with no cell, and a listed `cp:` or `r0:` row of an edge without a fit is called unchecked. | `report::null_in_a_report_is_refused`, `report_without_cells_fails_the_pending_check`, `cp_row_of_an_unfitted_edge_is_not_called_within_tolerance` |
| F7 | A worker whose wait fails takes the child list first, which the signal watcher holds until exit, and the watcher keeps stderr locked from its interrupt line on. | `tests/interrupt.rs::sigint_ends_a_hung_ngspice` checks that the interrupt line is the last line. It failed 3 of 20 runs before the repair and passed 20 of 20 after it. |

A hung ngspice holds its run until it is interrupted. We did not count this as a miss, because the project limits runs by count and not by seconds.

## Tests

Each passing case that no test held before now has one: cache entries that are empty or binary, a lock path that is a folder, an ngspice exit status with every measure printed, a cell table that does not parse or is missing, a garbled kit index and a short kit table, a report number of the wrong type, a pending list that is not UTF-8, a missing deck template, netlists that are missing, without a digest or without `.ends`, and in `tests/bad_runs.rs` ngspice missing from PATH, PDK_ROOT unset, and an ngspice that exits 1, dies by SIGSEGV or prints an error line. `tests/interrupt.rs` adds SIGINT on a hung ngspice. The stand-in ngspice of these tests fails at once, so no deck is simulated.

Finds F1 to F6 first stood in the tree as tests marked `#[ignore = "listed miss: ..."]`, each failing on 772cf3c, and they pass since the repairs: `pool::cached_jobs_need_no_worker_folder`, `flow::cell_named_twice_is_refused_before_outputs_go`, `liberty::kit::non_positive_max_capacitance_is_refused`, `flow::nothing_goes_unless_every_output_can`, `flow::partial_files_go_with_their_outputs`, `report::null_in_a_report_is_refused`, `report::report_without_cells_fails_the_pending_check` and `report::cp_row_of_an_unfitted_edge_is_not_called_within_tolerance`. F7 is a race, which the last-line check of `tests/interrupt.rs` now holds.

## Not tried

- A network file system, and locks across hosts. A full disk was tried by the third probe (below).
- Faults at ss and ff, and faults on cells other than sg13g2_dfrbp_1.
- SIGHUP and SIGQUIT, and a signal while the library is being written.
- A kit with changed model files (the cache key follows them) and a garbled LEF.
- `make test`, `make release` and the sign-off, which this probe does not touch.

# Third probe, issue 15

A probe of `busarc` on commit aa80d65 ran about 50 cases that the note above does not hold. Its 20 weak cases and five faults found by reading the measurement code are the items of issue 15. We wrote each case afresh in `tests/cases/` or in a test, repaired it, and ran it again on the work tree of the branch that repaired it. These reruns are run P3, and the figures below come from it. The merged tree (commit a53d268) passed every test. `$B` is `busarc run --cells sg13g2_dfrbp_1 --corner tt -j 3` on a warm cache. A temporary kit is a folder of symlinks into `$PDK_ROOT/ihp-sg13g2` with the edited file as a real copy, passed as `PDK_ROOT`. A stand-in ngspice is a script first on PATH that answers `--version` as ngspice 45 does.

## Kit and cell table (items 1 to 4, 6)

| Item | Case | Command | Now does |
| --- | --- | --- | --- |
| 1 | `time_unit : "1ps"` with the numbers kept | `$B` on a temporary kit | "line 28: time_unit "1ps" does not match the numbers": the template's index_1 at line 200 reads 0.0186 ps, outside 0.1 to 100,000 ps. No deck runs, earlier outputs kept, exit 1 |
| 1 | `capacitive_load_unit (1,ff)` with the numbers kept | `$B` on a temporary kit | the same refusal on line 24, the load index reading 0.001 fF |
| 1 | `"1parsec"`, `(1,xf)`, `"1kV"`, `"1furlong"` | `$B`, unit tests | "is not a unit of time that busarc converts (ps, ns)" or its like, with file and line, exit 1 |
| 1 | Every unit line in equal units (`1000ps`, `(1000,ff)`, `1000mV`, `1000ohm`) | `kit_in_equal_units_renders_the_same_decks` | the same SI header, grids and `max_capacitance`, byte-identical decks for sg13g2_dfrbp_1, and a library written as `1ns` and `(1, pf)` |
| 1 | A small kit of our own in ns and pF and in ps and fF (`tests/cases/kit_units_*.lib`) | unit tests | equal SI readings, and every time and load of the ps library is 1000 times the ns one |
| 2 | tt header saying 1.08 V and 125 C | `$B` on a temporary kit | "line 48: nom_voltage is 1.08 V, but the decks of corner tt run at 1.2 V", no deck, exit 1, so `pending` and `paths` never see such a library |
| 2 | The real kit | `$B` at tt, ss and ff | operating conditions `tt_1p20V_25C`, `ss_1p08V_125C` and `ff_1p32V_m40C`, OpenSTA reads each with no warning, the shift register agrees within 0.0004 ps |
| 3 | Port `SCAN` added to the kit's sg13g2_dfrbp_1 | `run` or `netlists` on a temporary kit | refused before the build folder is taken, naming the cell, SCAN, the kit netlist file and `cells/sg13g2.toml` |
| 3 | `RESET_B` dropped, or `D` twice | as above | "port RESET_B is missing", "port D is given twice" |
| 3 | Ports in another order | `netlists` on a temporary kit | passes |
| 3 | `RESET_B` dropped from `build/netlists/sg13g2_dfrbp_1.sp` | `characterise`, `drive` | refused before any deck, naming both files and the port, earlier outputs kept |
| 4 | A family, cell, pin or output given twice (`tests/cases/cells/repeated_*.toml`) | `run --cell-table ...`, `CellTable::load` | "family clk is given twice", "cell sg13g2_dfrbp_1 is given twice", "pin D is given twice", "family clk: measures Q twice", with the table path and the cell, and no deck template named |
| 4 | A side state or between point twice, or one arc from two families | unit tests | refused with the table path and the cell |
| 6 | `sg13g2_moslv_mod.lib` removed | `$B`, `drive` on a temporary kit | "cornerMOSlv.lib line 114: model file sg13g2_moslv_mod.lib is missing", before any deck, earlier outputs kept, exit 1 |
| 6 | `osdi/psp103.osdi` removed | `$B` on a temporary kit | ".spiceinit line 27: OSDI file ... is missing", exit 1 |
| 6 | Relative `PDK_ROOT` | `$B`, `drive` | the whole run and the drive check pass, with the same library and factor 0.9995 |

## Commands and lists (items 7 to 9)

| Item | Case | Command | Now does |
| --- | --- | --- | --- |
| 7 | Wrong kit, unknown cell, unknown corner | `run --kit nokit --build DIR`, `run --cells nocell --build DIR`, `drive --corners tt,nokit --build DIR` | named, and DIR is never made |
| 7 | Trailing comma, spaces | `run --cells=sg13g2_dfrbp_1, --build DIR`, `netlists --cells " sg13g2_dfrbp_1 , sg13g2_dlhq_1"` | "empty name in the list", exit 2, no DIR; spaces trimmed, both netlists written |
| 8 | A key twice, `busarc:X` beside `busarc-release:X`, prefix `cq:`, arc `CLK->QN` (`tests/cases/pending/`) | `pending --pending ...` | refused with the file and line, and the earlier line for a repeat; every key form in `tests/cases/pending/every_form` and the committed list pass |
| 8 | A bad list or corner given to `paths` | `paths ... --pending tests/cases/pending/arc --corner tt`, `--corner nokit` | refused before Yosys |
| 9 | `kit_ps` of -0.001, 0 or -0.0 | `histograms` on a reference csv | "kit_ps -0.001 is not above zero" with file and line; 0.001 reads |
| 9 | Library whose Q arc was moved to D | `paths --design shift` | "library ... lacks the edge arc CLK to Q of sg13g2_dfrbp_1, which design shift compares", before Yosys |

## Full disk (item 5)

These ran on a 2 MB tmpfs that held a copy of the warm build and a filler file. `$C` is `busarc characterise` with the options of `$B`.

| Case | Command | Now does |
| --- | --- | --- |
| Disk full, warm cache | `$C` | "cannot stage the new outputs, so the earlier ones are kept", naming the staged file. Earlier outputs byte for byte, no staging folder or partial file, exit 1 |
| Disk full, one deck to run | `$C` | that deck fails with "cannot write the deck log build/run/w0/deck.log: No space left on device", then the staging error, exit 1 |
| 488 kB free and no filler | `$C` | staging fails, because two sets of outputs do not fit, earlier outputs kept, exit 1. The same tmpfs grown to 4 MB passes with library e966ebb3 |
| Log cut short by a file-size limit | `deck_log_cut_short_is_a_write_failure` | "cannot write the deck log ...: File too large", where aa80d65 said "measures not printed" |
| A write cut short | `write_cut_short_leaves_no_partial_file` | path and "File too large" named, no partial file, where aa80d65 left one |
| Staging left by a killed run (staged, half aside, half in) | unit tests and `$C` | settled before the input is checked: the earlier outputs go back, or a whole staged set goes in, and the run says which |

## Faults found by reading (items 10 to 14)

| Item | Case | Command | Now does |
| --- | --- | --- | --- |
| 10 | A deck of sg13g2_dfrbp_1 at tt (75 ps, 5 fF) stopped one transition after its last 50% point | `tests/stop_time.rs`, one real ngspice run each | "low_q_stop = 0.0636 V: output had not settled within 1% of VDD of its low rail at the stop time"; the same deck with its own stop passes |
| 10 | Stop levels just inside and past 1% of VDD, and Q and Q_N swapped | unit tests | inside passes, past, NaN and missing fail with the measure named |
| 11 | A tt header with 30/70 or 10/90 slew thresholds | `tests/header_thresholds.rs` | ramps of slew/0.4 or slew/0.8, slew measures at 30% and 70% (10% and 90%) of VDD, crossing constants ln(1/0.7) and ln(1/0.3) (ln(1/0.9) and ln 10) |
| 11 | The kit's 20/80 headers | `$B` at tt, ss and ff, unit tests | constants equal to the former ln 1.25, ln 2 and ln 5 to the bit, and libraries byte-identical to those of aa80d65 |
| 12 | One proof deck of sg13g2_dfrbp_1 refused on its Q rail, read by four arc edges | `tests/refused_runs.rs`, a stand-in ngspice that answers from an RC formula | listed once, "1 runs at tt could not be measured", the report counts one refused run; aa80d65 listed it four times and counted none |
| 13 | 1,049 against 1,000 ps beside 20.8 against 19.0 ps, in both orders | `prove::tests::worst_percent_has_its_own_point_in_both_orders` | worst ratio 0.98 from the delay and worst percent 9.5% from the transition |
| 14 | A model still bent after one added point | `table::tests::coarse_cells_after_the_cap`, `report::tests::a_coarse_table_is_a_refine_row` | the report counts the cells above 1% with the largest miss, and the arc stands as `refine:CELL/CORNER/ARC` |
| 14 | sg13g2_dfrbp_1 at tt, ss and ff | `$B` at each corner | no written table cell above 1% (171, 144 and 153 cells per table) |

## Left open

- A swap needs room for two sets of outputs at once (0.62 MB for sg13g2_dfrbp_1 at tt), so a disk that would have held the old way's run can now refuse it. The earlier outputs are kept in that case.
- When staging fails, the "could not measure" summary of a run whose decks also failed is not printed. Only the failed decks' own lines show.
- A deck log that cannot be written is listed among the runs that "could not be measured", although its message names the write failure and the path.
- The undo of a swap whose own undo step fails is not tested.
- A kit unit without a form of multiplier 1, 10 or 100 (such as `1000ns`) is refused, because OpenSTA warns on any other multiplier. Kits in fs, us, kV or Mohm are refused, not converted.
- `max_capacitance` is not held to the load range, so a wrong load unit is caught through the index alone.
- Model files that a deck template names directly are not followed, and an OSDI path that is not absolute is refused.
- A pending key with `*`, which signoff allows, is refused. The signoff variants and check names that the pending check knows are constants in `src/report.rs`.
- `histograms` does not refuse an `own_ps` at or below zero, and does not trim spaces in `--corners`.
- A 30/70 or 10/90 header was followed through the threshold reading, the decks and the stage's levels, but no whole characterisation ran on such a kit.
