# BUSARC

BUSARC characterises the output arcs of IHP SG13G2 sequential cells from a few ngspice runs. Each arc edge is reduced to the basic stage of the PRACTICS paper (section 3, Access time models): an intrinsic delay, then a driver seen as an equivalent resistance R0 shunted by an intrinsic capacitance Cp. The stage is fitted to nine anchor runs per deck family (seventeen for a family whose output edge follows a slow input), predicts the full clock-to-Q delay and transition tables, and is proven against direct transistor-level runs at every written point before the arc reaches a Liberty file. The method and its measured errors are in `doc/method.md`.

## Quick start

```
cargo run --release --locked -- run
make test
```

The first command builds `busarc` and characterises sg13g2_dfrbp_1 at tt on all cores, and the second is what CI runs. Both need `PDK_ROOT` set to the folder that holds `ihp-sg13g2`, and `make test` also needs the tools listed under Kit and tools.

## Cells

| Cell | Group | Arcs | timing_type | Deck |
| --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | ff, clear on RESET_B | CLK to Q, CLK to Q_N | rising_edge | `decks/ff_clk.sp` |
| sg13g2_dfrbp_2 | ff, clear on RESET_B | CLK to Q, CLK to Q_N | rising_edge | `decks/ff_clk.sp` |
| sg13g2_sdfrbpq_1 | ff, next_state muxed by SCE | CLK to Q, at the slowest of SCE, SCD and D | rising_edge | `decks/ff_clk.sp` |
| sg13g2_dlhq_1 | latch on GATE | GATE to Q, D to Q | rising_edge, combinational | `decks/latch_gate.sp`, `decks/toggle.sp` |
| sg13g2_dllrq_1 | latch on !GATE_N, clear on RESET_B | GATE_N to Q, D to Q | falling_edge, combinational | `decks/latch_gate.sp`, `decks/toggle.sp` |
| sg13g2_slgcp_1 | clock gate, latch_posedge_precontrol | CLK to GCLK | combinational | `decks/toggle.sp` |
| sg13g2_lgcp_1 | clock gate, latch_posedge | CLK to GCLK | combinational | `decks/toggle.sp` |

Pins, functions, side states and deck families are data in `cells/sg13g2.toml`, where no cell, family, pin, output, arc, side state or between point may stand twice. The kit's subcircuit of a cell must have exactly the table's pins plus VDD and VSS as ports, in any order. Each cell is built at the three kit corners, tt (mos_tt, 1.20 V, 25 C), ss (mos_ss, 1.08 V, 125 C) and ff (mos_ff, 1.32 V, -40 C), and each corner's library takes its units, thresholds, index grids and `max_capacitance` from the kit's Liberty file of that corner. Its operating point is the corner's own (operating_conditions `tt_1p20V_25C`, `ss_1p08V_125C` and `ff_1p32V_m40C`). An arc that misses the proof at a corner is left out of that corner's library and listed in `signoff/pending`, and a cell with no arc left is left out whole. In release run R7 every arc of the seven cells passes at every corner (the stage method note, Results at the kit corners).

## Commands

The main job writes the Liberty file for the cells and corner asked for. With no arguments it characterises sg13g2_dfrbp_1 at tt.

```
cargo build --release
target/release/busarc run --cells sg13g2_dfrbp_1,sg13g2_dlhq_1 --corner tt -j 8
```

| Output | Contents |
| --- | --- |
| `build/netlists/CELL.sp` | the cell's subcircuit cut from the kit, with the kit file's SHA-256 |
| `build/fit/CORNER/CELL.json` | anchors, side states, fitted stage per arc edge, proof result, capacitances |
| `build/prove/CORNER/errors.csv` | every checked point: predicted, measured, bound and ratio |
| `build/lib/CORNER/busarc_CORNER.lib` | the library, with only the arcs that passed the proof |
| `build/report/CORNER.md` | runs per table against the kit grid's full sweep, side states, worst ratio and worst percent, table cells still above the refinement's 1%, Cp and R0 comparisons, input pin capacitances beside the kit's with the median and worst difference per pin class, each side state's window beside its settled figure, output node capacitances, misses |

`doc/samples/busarc_tt.lib`, `busarc_ss.lib` and `busarc_ff.lib` are copies of the libraries that `make test` writes, sg13g2_dfrbp_1 alone at each kit corner, and `doc/samples/gate/busarc_tt.lib` is the copy of sg13g2_slgcp_1 at tt. signoff's rebuilt check holds them to the libraries of each CI run, so a change that moves the tables must commit new copies.

`busarc netlists` and `busarc characterise` run the two halves of `run` apart, so a netlist in `build/netlists` can be changed before the fit (`make refit` does this for sg13g2_dfrbp_1 at tt). `busarc pending` compares the misses of a report with `signoff/pending`. It first checks every row against the cell table (`--cell-table`), and `busarc paths --pending` reads the rows the same way. A row fails with its file and line when its key stands twice (also as `busarc:` and `busarc-release:`), when its prefix is not one of those below, or when it names a cell, corner, arc or edge that the table does not hold.

| Key | Row |
| --- | --- |
| `CELL/CORNER/ARC` | an arc left out of a corner's library |
| `cp:CELL/CORNER/ARC/EDGE`, `r0:CELL/CORNER/ARC/EDGE` | a fitted Cp or R0 outside its tolerance |
| `refine:CELL/CORNER/ARC` | a written table of the arc that keeps a cell whose bilinear reading leaves the stage by more than 1% once the refinement has added its eight points |
| `busarc:CHECK[:ITEM]`, `busarc-ci:...`, `busarc-release:...` | a signoff check of kind models, such as `busarc:liberty:CELL/CORNER/present` |
| `part:NAME`, `fault:NAME`, `next:NAME` | a part, planted fault or next-release item not built yet |

`busarc drive` checks how the fitted R0 of one arc edge moves between two corners against a second simulation. It holds the cell in clear, forces the output to the opposite rail with a DC source (`decks/drive.sp`) and takes the stage's current I at each corner. The ratio of VDD/I between the corners must match the ratio of R0 within a factor of 1.1, and the command fails otherwise or when a report lacks the arc edge.

```
target/release/busarc drive --cell sg13g2_dfrbp_1 --arc 'CLK->Q' --edge fall --corners tt,ss --reports build/report
```

`busarc histograms --signoff build/signoff/busarc-ci` reads a sign-off folder and writes `build/report/histograms.md` and one plot per corner and quantity, `build/report/histogram_CORNER_QUANTITY.png`. They show the relative error of our delays and slews against the kit's tables for flop clock, latch enable, latch data and clock-gate arcs, and list our tables against signoff's own ngspice runs. Each corner named with `--corners` (tt, ss and ff unless told) must have its reference file in the folder, and a row whose `kit_ps` is at or below zero fails with its file and line. The step runs after `signoff run` and fails, naming the file, when `report.json` or a corner's reference file is missing or older than a library that it covers. Those are the `*.lib` files under `--libraries` (`build/lib` unless told), in the folder of that corner for a reference file and of every corner named for `report.json`. A corner with no library fails too. `make histograms` runs it on the folder of `signoff/busarc.toml`. The plots draw their text with DejaVu Sans from the Debian package `fonts-dejavu-core`, which `.ci/run` installs.

## Wires

`busarc wires check` predicts the far-end delay and transition of lines behind the clock arcs of sg13g2_dfrbp_1 and sg13g2_dfrbp_2 at tt and holds them against the real cell driving a 200-section ngspice line. It fits both drivers from their anchors, measures each output stage's current over the swing (`decks/stage_iv.sp`), and runs the nets of `wires/nets.toml`, the CI sample with `--scope ci` or every net with `--scope release`. The pi ladder that the ladder rule chooses, driven by the switched stage with that current law, must give every checked arc edge its far-end delay and transition within 5% or 2 ps. That is an accuracy gate, so a miss fails the command after the report is written, as does a failed run. Lumped C and Elmore are reported beside it. The method, the per-unit values and the results are in `doc/wires.md`.

```
target/release/busarc wires check --scope release -j 8
target/release/busarc wires units
target/release/busarc wires rule -j 2
```

| Output | Contents |
| --- | --- |
| `build/report/wires.md` | gate verdict, per-unit values, driver laws, every checked arc edge with RT, CT and the chosen ladder, every approximation's error per layer and length, the 400-section convergence and the ladder playback |
| `build/report/wires.json` | the same figures |
| `build/report/wires_rule.png` | the ladder rule's regions with every checked arc edge marked |

`busarc wires units` prints the per-unit R and C of Metal1, Metal2 and TopMetal1 from the kit's typical ITF, and `make wire-units` checks them with sympy. `busarc wires rule` regenerates the committed ladder rule, `wires/rule.csv`, and its picture `doc/wires_rule.png`. A net list that repeats a length, shares one between its rule and checked lists, gives a layer other than one playback length, has a far load that is not above zero, or names a line whose capacitance exceeds its driver's `max_capacitance` is refused before the build folder is taken, and so are a garbled ladder rule and a garbled ITF.

## Failures

A run refuses bad input before the first deck: an unknown cell or corner, a cell-table index or deck setting out of range, a repeat in the cell table, a subcircuit whose ports differ from the table's pins, a deck template that lacks a placeholder or a measure that its reader needs, a kit file that the corner's models need and that is missing, a kit Liberty unit that is not converted or does not match its numbers, a kit header whose operating point differs from the corner, and `-j` outside 1 to 256. Every error names the file, cell or measure concerned. `run`, `characterise`, `netlists` and `drive` check the kit, the corners, the cell table and the cell names before they take the build folder, so a refused command leaves nothing behind. Spaces around a name in a comma list are trimmed, and an empty name is refused.

| Event | What the run does | Exit |
| --- | --- | --- |
| An arc misses the proof | leaves the arc out of the library and lists it in the report | 0 |
| A model file, `.lib` section or OSDI file of the kit is missing | names it with the file and line that ask for it, before any deck, and keeps the earlier outputs | 1 |
| A kit Liberty unit is not converted, or an index point lies outside its range once converted | names the kit file, the unit's line and the unit, before any deck | 1 |
| The kit header's voltage or temperature differs from the corner | names the kit file, the line and both values, before any deck | 1 |
| A deck could not be measured (ngspice failed, or a measure was missing or garbled) | names the deck and its log, kept under `build/run/wN/failed/`, and writes the report but no library | 1 |
| A finished run gave values that were refused (an output did not start at its rail or had not settled at the stop time, a charge of the wrong sign) | names the run and its cache entry, and writes the report but no library | 1 |
| A cache entry lacks a measure, or fails its own SHA-256 over the deck and its values | reruns the deck | as the rerun |
| A cache entry cannot be written | keeps the simulated values and warns with the path | as the run |
| A deck log cannot be written | names the log as a write failure and fails the deck, whose measures are read from ngspice's output in memory | 1 |
| An output cannot be staged or swapped in (a full disk, a file where a folder goes) | keeps the earlier outputs of the corner as they were and names the path | 1 |
| SIGINT or SIGTERM | ends every ngspice child and prints how many | 130 or 143 |

Each run writes its library, fits, errors and report into `build/staging/CORNER/` and swaps the set in at its end. The earlier outputs of the corner are renamed aside, the new ones renamed into place, and the earlier ones removed, so `build/` never mixes two runs, and a run without a library takes the earlier library away too. A staged write that fails removes the staging folder and leaves the earlier outputs as they were. A swap step that fails puts every output back and names the path. The staging folder needs room for a second set of outputs beside the first (0.62 MB for sg13g2_dfrbp_1 at tt in run P3). A staging folder left by a killed run is settled by the next run before its first deck. Earlier outputs that it had moved aside go back, and a set that had begun to go into place is finished. A lock on `build/busarc.lock` refuses a second busarc on the same build folder, and each worker folder stays locked while an ngspice in it is alive. ngspice children also end with busarc when it is killed outright.

## CI and release

CI samples whole cells. It writes and proves sg13g2_dfrbp_1 at tt, ss and ff at every written point, and the release run does the same for all seven cells. In release run R7 a written table of sg13g2_dfrbp_1 holds 160 to 209 points, most of them added by the interpolation rule, and the worst point of an arc edge is usually an added one, so a fixed list of kit grid points would miss exactly the points that matter. Proving every point of all seven cells at three corners took 4,548 decks and 3,647 CPU seconds of ngspice in R7, which does not fit CI on two cores, so CI keeps sg13g2_dfrbp_1 whole at every corner. sg13g2_dfrbp_1 is the sample because the planted faults act on it and the shift register of the register design maps onto it alone. CI also proves sg13g2_slgcp_1 whole at tt, so that a landing takes the slew-dominated branch of the stage fit. Because signoff judges every cell of its configuration at every corner, the clock gate is built in its own folder (`build/gate`), where only the pending check and signoff's rebuilt check read it.

| Command | Cells | Corners | Proof | Sign-off |
| --- | --- | --- | --- | --- |
| `make test` (CI) | sg13g2_dfrbp_1 | tt, ss, ff | every written point | `signoff run signoff/busarc.toml`, variant `ci` |
| `make test` (CI) | sg13g2_slgcp_1 | tt | every written point | the rebuilt check of the same run |
| `make release` | all seven | tt, ss, ff | every written point | `signoff run signoff/busarc.toml -D variant=release` |
| `make test` (CI) | lines behind sg13g2_dfrbp_1 and sg13g2_dfrbp_2, the nine CI nets | tt | every arc edge of each net | the lumped-C fault |
| `make release` | lines behind sg13g2_dfrbp_1 and sg13g2_dfrbp_2, all 38 nets | tt | every arc edge of each net | the lumped-C fault |

Both run the unit tests, the pending check at each corner, the drive check, the sympy check of the per-unit wire values, the wire check, the register design through Yosys and OpenSTA (the shift register in CI, the shift register and the whole design in the release), the sign-off and the error histograms, and print the pending list. The variant picks the cell list from `signoff/busarc.ci.toml` or `signoff/busarc.release.toml`, and a pending row that only the release can fail is narrowed to `busarc-release:`. Each cell and corner thus has one proof depth, and its pending rows read the same in CI and in the release. The release run must pass on all cores before any change to the stage, the decks or the cell table lands.

```
make test
make release
```

CI runs `.ci/run`, which installs `make`, `fonts-dejavu-core` and `python3-sympy` from Debian, checks that the machine's tools and kit are there, and calls `make test` with Debian's python3 for the sympy check.

## Mapping and timing

`busarc paths` maps a small design of our own onto a written library with Yosys, times it with OpenSTA, and holds the clock-to-Q arrival of one register to the library's table. The design is `tests/cases/paths.v`. Its `shift_register` module is a four-bit shift register with an active-low asynchronous reset, so that a library holding only sg13g2_dfrbp_1 can map it alone. The top module `paths_sample` adds a transparent-high latch, an active-low latch with reset, an sg13g2_slgcp_1 and an sg13g2_sdfrbpq_1. Nothing in it needs an inverter, because the libraries hold no combinational cell.

```
target/release/busarc paths --lib build/lib/tt/busarc_tt.lib --design shift --out build/paths
```

Yosys runs `synth/map.tcl`, and the mapped cell counts must equal those in `tests/cases/paths.toml`. The dfflibmap pass of Yosys 0.69 maps both latches, but Yosys warns on every latch it infers, so the design instantiates its generic latch cells. ABC cannot load a library without a combinational cell and warns when asked to, so the script runs `abc -liberty` only on a library that holds one and otherwise asserts that no generic cell is left. A cell that the design needs and the library lacks stops the step before Yosys runs, and so does a library without the edge arc that the case compares (`observed_cell` from `clock_pin` to `observed_pin`). OpenSTA runs `sta/paths.tcl` with `sta/shift.sdc` or `sta/full.sdc`, which set one clock with a propagated 75 ps input transition. Any line from either tool that holds the word warning or error fails the step.

At the register that drives `q[0]`, the arrival of Q after CLK in OpenSTA's report must lie within 0.5 ps of a bilinear lookup in the library's cell_rise or cell_fall table. The lookup takes the clock transition from the SDC and the load from the library's pin capacitances on the net plus its set_load. Outside the table it extrapolates linearly from the edge intervals, as OpenSTA does.

| Make target | Design | Libraries |
| --- | --- | --- |
| `make paths` | shift | `build/lib/CORNER/busarc_CORNER.lib` at tt, ss and ff, and a corner without one fails |
| `make paths-full` | full | the same libraries; a cell that `signoff/pending` leaves out of a corner leaves the whole design unmapped there, as a listed miss |

On the libraries of release run R7 the whole design maps and times at every corner, with the clock gate and both latches. The comparison at the register that drives `q[0]` read:

| Corner | Q edge | Clock slew | Load | OpenSTA | Table | Apart |
| --- | --- | --- | --- | --- | --- | --- |
| tt | rise | 75 ps | 11.495 fF | 239.595 ps | 239.595 ps | -0.0002 ps |
| tt | fall | 75 ps | 11.540 fF | 214.426 ps | 214.426 ps | +0.0003 ps |
| ss | rise | 75 ps | 11.237 fF | 361.280 ps | 361.280 ps | +0.0000 ps |
| ss | fall | 75 ps | 11.306 fF | 328.320 ps | 328.320 ps | -0.0002 ps |
| ff | rise | 75 ps | 11.750 fF | 162.383 ps | 162.383 ps | +0.0002 ps |
| ff | fall | 75 ps | 11.776 fF | 149.404 ps | 149.404 ps | -0.0004 ps |

## Kit and tools

| Tool | Use |
| --- | --- |
| ihp-sg13g2 under `$PDK_ROOT` | cell netlists, `cornerMOSlv.lib` sections `mos_tt`, `mos_ss`, `mos_ff`, `.spiceinit`, shipped Liberty headers and grids, LEF sizes |
| ngspice 45 | every simulation, in batch mode with `PDK=ihp-sg13g2` and one thread per run |
| Rust stable (cargo) | the `busarc` crate |
| `signoff` | the project's sign-off, which the project needs; only a last line of SIGNOFF PASS is signed off |
| OpenSTA and Yosys | read by `signoff`, and run by `busarc paths` on a sample design |
| Python 3 with sympy | the check of the per-unit wire formulas (`tests/wire_units.py`) |

Nothing from the kit is committed. A missing kit, cell, corner section or Liberty header field stops the run with an error that names it. Before the first deck, `run`, `characterise` and `drive` also follow the corner's section of `cornerMOSlv.lib` through its `.include` and `.lib` lines, resolved on the sourcepath of the kit's `.spiceinit` as ngspice resolves them, and check the OSDI files that `.spiceinit` loads. A relative `PDK_ROOT` is made absolute at start, because ngspice runs in the worker folders.

The kit Liberty's units are read, not assumed. Time in ps or ns, load in ff or pf, voltage in mV or V and the resistance, current and power units are converted to SI, and the library is written back in the kit's units with a multiplier of 1, 10 or 100, the only ones OpenSTA reads without a warning (a kit's 1000ps is written as 1ns). Once converted, every slew of the kit's indexes must lie within 0.1 ps to 100 ns and every load within 0.01 fF to 100 pF, which catches a unit line edited without its numbers. Each library states the voltage, temperature and process corner of its own decks (operating_conditions `tt_1p20V_25C`), and at a kit corner the kit's header must agree within 0.1 mV and 0.01 C.

Liberty is read and written by a small reader and writer of our own in `src/liberty/` (syntax, kit reader, header units, writer). The `liberty-db` crate (0.17.5) parses the three SG13G2 corner files and reads our libraries, and a test holds its reading of `doc/samples/busarc_tt.lib` and of the writer's golden file (`tests/cases/liberty_writer.lib`) to ours. What it writes does not read in OpenSTA or Yosys: every file begins with a bare `** Generated by liberty-db` line, and `driver_type` values are rewritten in a form that OpenSTA rejects. Building our own cells through it also needs a hand-built BDD variable set for every function string, so it serves as the second reader only.

## Sign-off

`signoff run signoff/busarc.toml` judges the written libraries: OpenSTA and Yosys read them, signoff re-simulates delay and slew on and off the grid against the kit's netlist, compares capacitance roughly, and compares the tables with the kit's. `signoff/busarc.limits.toml` is a locked copy. Five faults are planted in signoff's copy of the project, in CI and in the release alike. `tests/faults/drop_cp.patch` holds Cp at zero in the fit, and the pending check names the arcs that the faulted fit leaves out. `tests/faults/long_inverter.sh` draws the Q output inverter of sg13g2_dfrbp_1 twice as long in `build/netlists` before a refit at tt. The refit passes its own proof, since fit and proof share the changed netlist, so signoff's arcs check, which simulates the kit's netlist, must find CLK to Q. `tests/faults/double_cp.patch` and `tests/faults/halve_cp.patch` give the Cp cross-check twice and half the fitted Cp, and the pending check names the `cp:` rows that they raise on sg13g2_dfrbp_1 at tt. `tests/faults/lumped_c.patch` sends every line with RT below 10 to lumped C in the ladder rule, and the CI wire check must miss on the 3,250 um Metal1 line of sg13g2_dfrbp_2. `signoff/pending` lists every figure not met yet and every cell, corner, part and fault of the specification not built yet. signoff reads only the rows keyed by its configuration's name, and none is keyed so today, so both variants must end in SIGNOFF PASS. The project's own rows (arcs left out, Cp, parts not built) are checked by `busarc pending`, and nothing is released while the list holds any row.

## CI time

`.ci/run` took 19 min 43 s on two cores in run T12, with the wire check of nine nets and the lumped-C fault added, within the 60 minutes that CI must keep and the 45 that its budget aims at. Run T11 of the first wire commit took 31 min 47 s, with a cold release on the other six cores for its whole length, and that difference was not split out. A clean `make release` of the seven cells took 14 min 54 s on all eight cores in run R7. Every run that our documents quote is listed with its commit and machine in `doc/runs.md`.
