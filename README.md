# BUSARC

BUSARC characterises the output arcs of IHP SG13G2 sequential cells from a few ngspice runs. Each arc edge is reduced to the basic stage of the PRACTICS paper (section 3, Access time models): an intrinsic delay, then a driver seen as an equivalent resistance R0 shunted by an intrinsic capacitance Cp. The stage is fitted to eight anchor runs per deck family, predicts the full clock-to-Q delay and transition tables, and is proven against direct transistor-level runs at every written point before the arc reaches a Liberty file. The method and its measured errors are in `doc/method.md`.

## Cells

| Cell | Group | Arcs | timing_type | Deck |
| --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | ff, clear on RESET_B | CLK to Q, CLK to Q_N | rising_edge | `decks/ff_clk.sp` |
| sg13g2_dfrbp_2 | ff, clear on RESET_B | CLK to Q, CLK to Q_N | rising_edge | `decks/ff_clk.sp` |
| sg13g2_sdfrbpq_1 | ff, next_state muxed by SCE | CLK to Q, at the slowest of SCE, SCD and D | rising_edge | `decks/ff_clk.sp` |
| sg13g2_dlhq_1 | latch on GATE | GATE to Q, D to Q | rising_edge, combinational | `decks/latch_gate.sp`, `decks/toggle.sp` |
| sg13g2_dllrq_1 | latch on !GATE_N, clear on RESET_B | GATE_N to Q, D to Q | falling_edge, combinational | `decks/latch_gate.sp`, `decks/toggle.sp` |
| sg13g2_slgcp_1 | clock gate, latch_posedge_precontrol | CLK to GCLK | combinational | `decks/toggle.sp` |

Pins, functions, side states and deck families are data in `cells/sg13g2.toml`. An arc that misses the proof is left out of the library and listed in `signoff/pending`, and a cell with no arc left is left out whole. At tt, sg13g2_slgcp_1 is left out today.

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
| `build/report/CORNER.md` | runs per table, side states, worst errors, Cp and R0 comparisons, capacitances, misses |

`doc/samples/busarc_tt.lib` is a copy of the library that `make test` writes at tt, kept as a sample. signoff's rebuilt check holds it to the library of each run, so a change that moves the tables must commit a new copy.

`busarc netlists` and `busarc characterise` run the two halves of `run` apart, so a netlist in `build/netlists` can be changed before the fit (`make refit` does this for the six cells). `busarc pending` compares the misses of a report with `signoff/pending`.

`busarc drive` checks how the fitted R0 of one arc edge moves between two corners against a second simulation. It holds the cell in clear, forces the output to the opposite rail with a DC source (`decks/drive.sp`) and takes the stage's current I at each corner. The ratio of VDD/I between the corners must match the ratio of R0 within a factor of 1.1, and the command fails otherwise or when a report lacks the arc edge.

```
target/release/busarc drive --cell sg13g2_dfrbp_1 --arc 'CLK->Q' --edge fall --corners tt,ss --reports build/report
```

`busarc histograms --signoff build/signoff/busarc-ci` reads a sign-off folder and writes `build/report/histograms.md` and one plot per corner and quantity, `build/report/histogram_CORNER_QUANTITY.png`. They show the relative error of our delays and slews against the kit's tables for flop clock, latch enable, latch data and clock-gate arcs, and list our tables against signoff's own ngspice runs. Each corner named with `--corners` (tt, ss and ff unless told) must have its reference file in the folder. `make histograms` runs it on the folder of `signoff/busarc.toml`. The plots draw their text with DejaVu Sans from the Debian package `fonts-dejavu-core`, which `.ci/run` installs.

The test command runs the unit tests, the main job on the six cells at tt, the pending check and the sign-off, and prints the pending list:

```
make test
```

CI runs `.ci/run`, which installs `make` from Debian, checks that the machine's tools and kit are there, and calls `make test`.

## Mapping and timing

`busarc paths` maps a small design of our own onto a written library with Yosys, times it with OpenSTA, and holds the clock-to-Q arrival of one register to the library's table. The design is `tests/cases/paths.v`. Its `shift_register` module is a four-bit shift register with an active-low asynchronous reset, so that a library holding only sg13g2_dfrbp_1 can map it alone. The top module `paths_sample` adds a transparent-high latch, an active-low latch with reset, an sg13g2_slgcp_1 and an sg13g2_sdfrbpq_1. Nothing in it needs an inverter, because the libraries hold no combinational cell.

```
target/release/busarc paths --lib build/lib/tt/busarc_tt.lib --design shift --out build/paths
```

Yosys runs `synth/map.tcl`, and the mapped cell counts must equal those in `tests/cases/paths.toml`. The dfflibmap pass of Yosys 0.69 maps both latches, but Yosys warns on every latch it infers, so the design instantiates its generic latch cells. ABC cannot load a library without a combinational cell and warns when asked to, so the script runs `abc -liberty` only on a library that holds one and otherwise asserts that no generic cell is left. A cell that the design needs and the library lacks stops the step before Yosys runs. OpenSTA runs `sta/paths.tcl` with `sta/shift.sdc` or `sta/full.sdc`, which set one clock with a propagated 75 ps input transition. Any line from either tool that holds the word warning or error fails the step.

At the register that drives `q[0]`, the arrival of Q after CLK in OpenSTA's report must lie within 0.5 ps of a bilinear lookup in the library's cell_rise or cell_fall table. The lookup takes the clock transition from the SDC and the load from the library's pin capacitances on the net plus its set_load. Outside the table it extrapolates linearly from the edge intervals, as OpenSTA does.

| Make target | Design | Libraries |
| --- | --- | --- |
| `make paths` | shift | every `build/lib/{tt,ss,ff}/*.lib`, and a corner without one fails |
| `make paths-full` | full | `FULL_LIB`, by default `build/lib/tt/busarc_tt.lib` |

On the sample library the comparison reads as follows. The full design does not map at tt today, because sg13g2_slgcp_1 is left out of the library, and the step stops with that cell named.

| Library | Q edge | Clock slew | Load | OpenSTA | Table | Apart |
| --- | --- | --- | --- | --- | --- | --- |
| `doc/samples/busarc_tt.lib` | rise | 75 ps | 11.720 fF | 241.042 ps | 241.042 ps | -0.0001 ps |
| `doc/samples/busarc_tt.lib` | fall | 75 ps | 11.721 fF | 215.332 ps | 215.332 ps | 0.0000 ps |

## Kit and tools

| Tool | Use |
| --- | --- |
| ihp-sg13g2 under `$PDK_ROOT` | cell netlists, `cornerMOSlv.lib` sections `mos_tt`, `mos_ss`, `mos_ff`, `.spiceinit`, shipped Liberty headers and grids, LEF sizes |
| ngspice 45 | every simulation, in batch mode with `PDK=ihp-sg13g2` and one thread per run |
| Rust stable (cargo) | the `busarc` crate |
| `signoff` | the project's sign-off, which the project needs; only a last line of SIGNOFF PASS is signed off |
| OpenSTA and Yosys | read by `signoff`, and run by `busarc paths` on a sample design |

Nothing from the kit is committed. A missing kit, cell, corner section or Liberty header field stops the run with an error that names it.

Liberty is read and written by a small reader and writer of our own (`src/liberty.rs`). The `liberty-db` crate (0.17.5) parses the three SG13G2 corner files, but what it writes does not read in OpenSTA or Yosys: every file begins with a bare `** Generated by liberty-db` line, and `driver_type` values are rewritten in a form that OpenSTA rejects. Building our own cells through it also needs a hand-built BDD variable set for every function string.

## Sign-off

`signoff run signoff/busarc.toml` judges the written libraries: OpenSTA and Yosys read them, signoff re-simulates delay and slew on and off the grid against the kit's netlist, compares capacitance roughly, and compares the tables with the kit's. `signoff/busarc.limits.toml` is a locked copy. Two faults are planted in signoff's copy of the project. `tests/faults/drop_cp.patch` holds Cp at zero in the fit, and `tests/faults/long_inverter.sh` draws the Q output inverter of sg13g2_dfrbp_1 twice as long in `build/netlists` before a refit. Both are caught by the pending check, which names the arcs that the faulted fit leaves out. `signoff/pending` lists every figure not met yet and every cell, corner, part and fault of the specification not built yet, and the run ends in SIGNOFF OPEN while it holds a row.

## CI time

`.ci/run` was timed on clean clones with an empty HOME and an empty cache, so every deck was simulated and every crate compiled afresh.

| Run | Commit | Cells at tt | Cores | Wall time | CPU time (user) |
| --- | --- | --- | --- | --- | --- |
| C8 | 5a840a1 | sg13g2_dfrbp_1 | all 8 of this machine | 4 min 38 s | 16 min 45 s |
| C2 | 5a840a1 | sg13g2_dfrbp_1 | 2 (`taskset -c 0,1`) | 9 min 26 s | 17 min 15 s |
| T3 | c4c9b9c | all six | 2 (`taskset -c 0,1`) | 29 min 17 s | 54 min 19 s |

In run T3 the six cells cost 1,239 simulated decks at a median of 1.26 CPU seconds, 2,211 s in all, and signoff's faults check, which refits in its own copy (90 fresh decks for the Cp fault and 183 for the longer inverter), took 431 s. CI must end within 60 minutes on two cores.
