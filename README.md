# SHARQ

SHARQ (Single-event Hit And Robustness Qualifier) tells a low-voltage design team which sg13g2_stdcell combinational cells it can trust as the supply is lowered, and why. It injects single-event transients, modelled as a double-exponential current, into the kit's transistor netlists, runs ngspice in batch mode, reads every result from `.measure` lines, and ranks the cells by the least charge that flips an inverter chain behind them. It also ties each transistor on in turn (stuck-on faults) and reports which of these faults the output level or the supply current reveals, and cuts each transistor open in turn, runs every ordered pair of input vectors, and reports which pairs expose the fault and how long a floating net holds a wrong level. It characterises an NLDM Liberty library of the six cells at the nominal supply, with each output's worst critical charge as user attributes, into `build/lib/`. `sharq map` maps a design onto such a library with Yosys and checks the netlist. The library of a run of commit 5efb3a79d119 is committed under `lib/` and judged by signoff, its paths are timed in OpenSTA against ngspice, and the lower supplies have none yet (see `signoff/pending`).

The method is that of *Permanent and single event transient faults reliability evaluation EDA tool* (Sections 2 and 3), repeated on the IHP sg13g2 kit. The user guide and the method are in `doc/method.md`.

## Requirements

| Tool | Use |
|---|---|
| Rust (cargo) | Builds `sharq` |
| ngspice 45 | Every simulation; `PDK=ihp-sg13g2` is set for each run |
| IHP sg13g2 kit under `$PDK_ROOT` | Cell netlists, Liberty header, LEF cell sizes, device models |
| Yosys, OpenSTA (`sta`), yosys-abc | `sharq map` runs Yosys, whose `abc` pass calls yosys-abc. The tests read every committed Liberty file under `lib/` with all three, and the fragments that they write with Yosys and OpenSTA |
| `signoff` | The project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` |
| make, patch | The build steps, and the planted faults of the sign-off |

## Commands

Run the main job on the embedded defaults (the six cells sg13g2_a221oi_1, sg13g2_mux2_1, sg13g2_xor2_1, sg13g2_nor3_2, sg13g2_nand2b_1 and sg13g2_inv_8, at the four corners):

```
make all
```

Run the tests, the fixed sample and the sign-off, as CI does:

```
make check
```

`make all` writes `build/results/set_CORNER.csv`, `build/results/stuck_on_CORNER.csv`, `build/results/nodes_check.md`, `build/results/thresholds.csv`, the stuck-open files of each corner, and the Liberty of the six cells at typ_1p20V_25C under `build/lib/`. `make map` maps the half adder and the 4-bit ripple-carry adder of `synth/` onto every committed library, and `make paths` times the adder's worst paths in OpenSTA and ngspice into `reports/paths.md` and fails past 10%. `make check` builds, runs `cargo test`, reruns the fixed sample (the critical charges of sg13g2_nand2b_1 and sg13g2_xor2_1 and the stuck-on and stuck-open faults of sg13g2_nand2b_1, at the four corners) into copies of the published results in `build/results`, characterises the Liberty fragments of sg13g2_inv_8 and sg13g2_xor2_1 again into `build/lib`, runs `make map` and `make paths`, runs `signoff run signoff/sharq.toml` and prints the pending list. `make publish` copies the results of `make all` into `reports/` (with `reports/thresholds.csv`, `reports/stuck_open_CORNER.csv` and `reports/hold_sample_CORNER.csv`), writes `reports/ranking.md` and `reports/coverage.md`, and draws `reports/qcrit_vs_supply.svg`.

The program itself:

| Command | What it does |
|---|---|
| `sharq cells` | Lists the six cells of the study |
| `sharq corners` | Lists the four corners with their process, supply and temperature. The 1.2 V of typ_1p20V_25C is the `nom_voltage` of the kit's Liberty header |
| `sharq nodes --cell CELL [--corner C]` | Prints every strike-sensitive node at every vector, with its polarity and the junctions that collect the charge |
| `sharq nodes --check FILE` | Compares the switch levels of the six cells with an ngspice operating point at every vector and corner |
| `sharq set [--cell CELL] [--corner C] [--out DIR] [--depth 4] [--period NS] [--collection-um 2] [--batch 4] [--fresh]` | Searches the critical charge of every sensitive node into `DIR/set_CORNER.csv` (default `build/results`), writing each row as it finishes. `--collection-um` sets the collection depth of the LET, and `--batch` the charges that one ngspice process runs. A rerun keeps the rows made with the same settings, and `--fresh` searches them again |
| `sharq rank [--results DIR] [--out FILE]` | Ranks the cells at each supply from `DIR/set_CORNER.csv` (default `reports`) into `ranking.md` beside them. A corner without a file is named and left out |
| `sharq plot [--results DIR] [--out FILE]` | Draws the least critical charge of each cell against supply, with the critical LET on the right axis, into `reports/qcrit_vs_supply.svg` |
| `sharq replay --cell CELL --corner C` | Replays published critical charges in fresh decks. Signoff runs it as a bench, where `SIGNOFF_CORNER` names the corner and `--corner` is not needed |
| `sharq replay --stuck-on --cell CELL --corner C` | Reruns the cell's stuck-on row with the largest supply current (`reports/stuck_on_CORNER.csv`) as an operating point of the faulty and the fault-free cell, and checks every row's limit and flags |
| `sharq stuck open [--cell CELL] [--corner C] [--out DIR] [--hold-step S]` | Cuts the source of every device of each cell in turn and runs every ordered pair of distinct input vectors. A pair runs to the 10 ms horizon when the fault leaves a net floating at its second vector, and otherwise to twice its detection time (115.5 ps plus the clock period). Writes which pairs detect each fault and the holding times of the nets it leaves floating (default `build/results`), with a summary a corner and the sample of hold rows for the independent rerun. A pair whose first vector already leaves a net floating runs from both held levels |
| `sharq stuck converge [--results DIR] [--corner C]` | Reruns the published hold sample at a ladder of halved hold steps and prints how far each holding time moves; fails when halving the default step moves one by more than 0.5% |
| `sharq replay --hold --cell CELL --corner C` | Reruns the cell's rows of the stuck-open holding-time sample (`reports/hold_sample_CORNER.csv`) with its own thresholds and time step, and checks that the sample holds a finite discharge, a finite charge and an internal net. Other cells' rows are read against the kit's netlist where the given netlist lacks them |
| `sharq vth [--corner C] [--out FILE]` | Measures \|Vtn\| and \|Vtp\| of sg13_lv_nmos and sg13_lv_pmos by constant current (100 nA × W/L) once for each process and temperature of the corners, checks each by an operating point at the reported threshold (within 10%), and writes `thresholds.csv` (default `build/results/thresholds.csv`) |
| `sharq stuck on [--cell CELL] [--corner C] [--out DIR]` | Ties the gate of each device to its on rail in turn and measures the output level and the supply current at every vector into `DIR/stuck_on_CORNER.csv` (default `build/results`). Rows of other cells already in the file are kept |
| `sharq liberty [--cell CELL] [--corner C] [--out DIR] [--results DIR] [--rounds N] [--axis-points N] [--fresh]` | Characterises NLDM Liberty at typ_1p20V_25C (the only corner whose grid is built): every arc and side state, delay and transition tables refined until interpolation meets the direct run, pin capacitance, leakage, and the worst critical charge of `DIR/set_CORNER.csv` (default `reports`) on each output. Writes one whole one-cell library a cell to `cells/CORNER/CELL.lib` under `--out` (default `build/lib`) as soon as the cell is done, keeps a fragment unless `--fresh` when this binary's commit made it with the same settings and its body still matches the hash on its settings line, and merges the fragments into `sharq_sg13g2_CORNER.lib` only when every cell of the study has one. A cell whose refinement needs more than `--rounds` (6) rounds or `--axis-points` (20) points an axis is named with its reason and gets no fragment, the other cells are written, and the run exits non-zero |
| `sharq liberty merge [--out DIR] [--corner C]` | Joins the fragments of a corner into its library again, and refuses with their names any missing fragment or any made by another commit, edited after it was written, or with another header |
| `sharq liberty converge [--cell CELL]` | Runs the start grid and its midpoints at the decks' settings and at half the step with tighter tolerances, and fails when an entry moves by more than 0.5% |
| `sharq histogram [--reference FILE] [--corner C] [--run TEXT] [--out DIR]` | Reads the reference file of signoff's last run (default `build/signoff/sharq/models/reference.typ_1p20V_25C.csv`), which pairs every delay and slew entry of the Liberty with the kit's, and draws the histogram of their errors into `DIR/reference_CORNER.svg` (default `reports`) with the median and worst of each cell and table kind in `DIR/reference.md`. `--run` names the signoff run in the report. `make histogram` runs it on the defaults |
| `sharq paths --netlist FILE [--library LIB] [--out FILE] [--runs DIR]` | Times the longest path to each output bit of a mapped netlist, rising and falling, with OpenSTA (`sta/paths.tcl`) on the library (default `lib/sharq_sg13g2_typ_1p20V_25C.lib`), finds the side vectors that carry each path's edge, and runs each path in ngspice at the vector that STA finds slowest. Writes the comparison to `reports/paths.md` and exits non-zero when a path lies more than 10% from ngspice |
| `sharq coverage [--results DIR] [--out FILE]` | Counts, for each cell and corner, the stuck-on faults that some vector detects by logic and by current and the stuck-open faults that some pair of vectors detects, from `DIR/stuck_on_CORNER.csv` and `DIR/stuck_open_CORNER.csv` (default `reports`) into `coverage.md` beside them |
| `sharq map --liberty LIB --design FILE [--top NAME] [--out DIR]` | Maps a Verilog design onto a Liberty library with Yosys and ABC (`synth/map.ys`) into `DIR/DESIGN_CORNER.v`, with Yosys's log beside it (default `build/map`). A library without a NAND2-equivalent cell is refused before Yosys runs, and the map fails when Yosys reports an error, when the netlist holds a cell that is not the library's or a generic gate, or when Yosys's `sat` does not prove it equal to the design. `make map` maps `synth/half_adder.v` and `synth/rca4.v` onto every `lib/sharq_sg13g2_*.lib` |

`--jobs N` sets the number of ngspice runs in parallel (one a core by default). `make all`, `make sample` and `make fault-run` pass `JOBS` on as `--jobs` (`make all JOBS=3`) and `make signoff` as `-j`, and without it they take `OMP_NUM_THREADS`, which signoff sets to the cores it grants a build (one for a planted fault).

Counts (`--jobs`, `--batch`, `--depth`, `--halvings`) must be at least 1, `--period`, `--collection-um` and `--coarsest` must be positive and finite, and `--hold-step` must be positive and at most 100 µs. A wrong value is refused before the kit is read or any ngspice runs. If `PDK` names another kit, sharq says so on stderr and uses ihp-sg13g2.
