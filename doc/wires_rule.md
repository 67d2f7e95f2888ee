# Ladder rule

A net behind an arc's driver is a distributed RC line of total resistance Rw and capacitance Cw with a load Cl at its far end. We model it as the PRACTICS paper does (section 3, Access time models), by a ladder whose size follows Sakurai's two ratios:

    RT = R0 / Rw        CT = Cl / Cw

With an ideal step through R0 and time counted in units of Rw*Cw, the far-end response depends on RT and CT alone. The rule divides the (RT, CT) plane into cells and names for each cell the simplest model that stays within 1% of the exact line there. `wires/rule.csv` holds the table and `doc/wires_rule.png` draws it.

![Ladder rule](wires_rule.png)

## Ladder integration

`wire::ladder` charges a net from 0 to the rail 1 through a driver conductance g(t). With N pi sections the net has nodes 0 to N, Rw/N between neighbours, near + Cw/(2N) on node 0, Cw/N on each inner node and Cw/(2N) + Cl on node N. N = 0 puts all of near + Cw + Cl on node 0 with no resistance. Two drivers are provided:

| Driver | g(t) for t >= 0 | Constant after |
| --- | --- | --- |
| `Step` | 1/R0 | t = 0 |
| `Switched` | (1/R0) * min(1, (t/tau)^alpha), t counted from t_int, tau = tau(slew) of the stage | t = tau |

The integration is BDF2 with a backward Euler first step and one tridiagonal solve per step. Each step solves for the change of the node voltages rather than the voltages. On a 1,000-section line behind a large R0 the line's own conductance exceeds the driver's and the capacitances' terms by about nine decades. Solved for the whole voltage, such a line lost enough digits to put the lumped model's error at RT = 1e6 at 1.2e-4, where the change form gives 4e-7. The step plan follows the Elmore estimate T of the far end (turn-on time plus R0*(near + Cw + Cl) + Rw*(Cw/2 + Cl)):

- The first steps are 0.005 of the driver node's own time constant times the lowest share asked for (or of tau, when that is shorter).
- Steps then grow with the elapsed time, at 0.005 of it, and a step is kept until it falls 10% behind, so that most steps reuse the factors of the one before.
- Steps never exceed T/1000, never grow by more than 1.25 from one step to the next, and land on the driver's turn-on end.
- A crossing is interpolated linearly inside its step.
- The run stops after a fixed step count that covers 16 T past the ramp, and a share not reached by then is an error that names the net and the share.

Halving every step moves no crossing of the unit tests' nets by more than 1e-5 of its value. A 1,000-section line with a 1e-6 source and no load crosses 20%, 50% and 80% at its far end within 0.1% of the series solution of the distributed line. One solve of a 1,000-section line takes 40 to 80 ms.

## Criterion

The exact response is a 1,000-section line. The candidates, simplest first, are lumped C, then 1, 2, 3, 4, 6, 8, 12 and 16 pi sections. A model holds at a point when both its far-end delay (at the delay threshold) and its far-end transition (between the slew thresholds) lie within 1% of the exact ones, on a rising and on a falling far end. The two edges differ only when the thresholds are not symmetric about 50%. The thresholds are those of the library (`--thresholds 50,20,80` for the kit's) and are written into the table.

The grid is quarter-decade, with RT from 0.01 to 1e4 (25 values) and CT from 1e-4 to 1e3 (29 values), rounded to four significant digits so that the file holds the values that were computed. A cell between neighbouring grid values names the simplest candidate that holds at all four of its corners, and `none` when no candidate does. The generator then recomputes every cell's centre and fails if the named model misses 1% there. The worst centre error of a named model is 0.80%.

The grid reaches both limits of the plane. The four rows below RT = 0.1 name the same models, those of an ideal source, and the eight rows from RT = 100 are lumped. The seven columns below CT = 0.0056 are alike, those of an unloaded line, and in the seven columns from CT = 17.8 every cell below RT = 100 is a single pi section. The hardest corner is RT = 0.01 with CT = 1e-4, where the candidates miss by the errors below.

| Model | lumped | pi1 | pi2 | pi3 | pi4 | pi6 | pi8 | pi12 | pi16 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Error at RT 0.01, CT 1e-4 | 98% | 21% | 6.3% | 2.8% | 1.5% | 0.67% | 0.37% | 0.17% | 0.09% |

Six sections thus cover the kit's thresholds, and they also covered every cell for slew thresholds of 10/90 (run L2) and 2/98 (run L3), which were not committed. The ladders of 8 to 16 sections are named nowhere in these tables. They stay in the list because a survey point costs little more with them, and a harder set of thresholds could otherwise leave cells with no model.

No decision of the committed table lies within 7.5e-6 of the 1% limit (pi2 at RT 0.05623, CT 3.162 misses with 1.00074%). Halving the steps moves that figure by less than 1e-8.

## Table file

| Line | Contents |
| --- | --- |
| 1 | `# generated by busarc wires rule --thresholds D,L,U; N lines; ` and the criterion |
| 2 | `thresholds,D,L,U` in percent |
| 3 | `ct,` and the CT grid |
| 4 | `rt,` and the RT grid |
| 5 on | one row per RT band, named by its lower RT, with one model per CT band |

The file is written only by the generator. The reader takes the library's thresholds and refuses, with the line, a first line that differs from the generator's or gives another line count, thresholds other than the library's, a grid value that is not a number or does not increase, an unknown model name, a row with too few or too many cells, a row that stands twice or out of order, and a missing row.

Along CT the rows of the kit's thresholds read as follows:

| RT band | Models from CT 1e-4 to 1e3 |
| --- | --- |
| 0.01 to 0.1 | pi6 to CT 0.5623, pi4 to 1.778, pi3 to 5.623, pi2 to 17.78, pi1 above |
| 0.1 to 0.1778 | pi4 to CT 1, pi3 to 3.162, pi2 to 17.78, pi1 above |
| 0.1778 to 0.3162 | pi3 to CT 0.005623, pi4 to 0.5623, pi3 to 3.162, pi2 to 17.78, pi1 above |
| 1 to 1.778 | pi2 to CT 0.3162, pi1 to 0.5623, pi2 to 3.162, pi1 above |
| 10 to 100 | pi1 |
| 100 to 1e4 | lumped |

The number of sections does not fall steadily with CT in every row. Between RT 0.1778 and 0.3162 a load of CT 0.0056 to 0.56 needs four sections where a lighter one needs three, and between RT 1 and 1.778 a single section holds from CT 0.3162 to 0.5623 but not on either side. The centre check covers these cells too.

## Lookup

`Rule::choose(rt, ct)` returns the model of the cell that holds the point. A point on a grid line takes the stricter of the cells that meet there, and `none` is the strictest. The edges are handled as follows:

| Point | Result |
| --- | --- |
| RT below 0.01 | refused (`BelowTable`), since no model was checked there |
| CT below 1e-4 or above 1e3 | refused (`OutsideCt`) |
| RT above 1e4 | the top row |
| a cell named `none` | refused (`NoModel`) |
| RT or CT not finite and above zero | refused (`NotAPoint`) |

The top row stands for every larger RT because every model's error falls as RT grows there. The lumped model's error roughly halves from one quarter decade to the next, and every pi ladder is already within 1e-5 of the exact line, where the integration's own accuracy sets the figure:

| CT | lumped at RT 3162 | 5623 | 1e4 | 1e5 | 1e6 | pi ladders at RT 1e4 |
| --- | --- | --- | --- | --- | --- | --- |
| 1e-4 | 1.80e-4 | 1.01e-4 | 5.6e-5 | 4.8e-6 | 4.0e-7 | at most 8.4e-6 |
| 1 | 2.59e-4 | 1.45e-4 | 8.1e-5 | 7.3e-6 | 6.7e-7 | at most 2.0e-6 |
| 1e3 | 3.16e-4 | 1.78e-4 | 1.0e-4 | 1.0e-5 | 1.1e-6 | at most 1.7e-7 |

The generator checks this at every CT. It fails if any model's error grows from RT 5623 to RT 1e4 while above 1e-4, and a unit test repeats the check up to RT 1e6.

## Generation

```
target/release/busarc wires rule -j 2
```

The command computes the 725 corners and 672 centres on `-j` threads (2 unless told), prints its progress on stderr, and writes `wires/rule.csv` and `doc/wires_rule.png` (`--out`, `--png`). The picture needs DejaVu Sans from the Debian package `fonts-dejavu-core`, and a missing font stops the command before any point is computed. Run L1 generated the committed files in 31.7 s on two threads, and the figures of this note come from its survey code. A rerun writes both files byte for byte again.
