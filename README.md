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

`make all` writes `build/results/study_rows.csv`, `build/results/set_CORNER.csv`, `build/results/stuck_on_CORNER.csv`, `build/results/nodes_check.md`, `build/results/thresholds.csv`, the stuck-open files of each corner, and the Liberty of the six cells at typ_1p20V_25C under `build/lib/`. `make map` maps the half adder and the 4-bit ripple-carry adder of `synth/` onto every committed library, and `make paths` times the adder's worst paths in OpenSTA and ngspice into `reports/paths.md` and fails past 10%. `make check` builds, runs `cargo test`, reruns the fixed sample (the critical charges of sg13g2_nand2b_1 and sg13g2_xor2_1 and the stuck-on and stuck-open faults of sg13g2_nand2b_1, at the four corners) into copies of the published results in `build/results`, characterises the Liberty fragments of sg13g2_inv_8 and sg13g2_xor2_1 again into `build/lib`, runs `make map` and `make paths`, runs `signoff run signoff/sharq.toml` and prints the pending list. `make publish` copies the results of `make all` into `reports/` (with `reports/study_rows.csv`, `reports/thresholds.csv`, `reports/stuck_open_CORNER.csv` and `reports/hold_sample_CORNER.csv`), writes `reports/ranking.md`, `reports/coverage.md` and `reports/summary.md`, and draws `reports/qcrit_vs_supply.svg`. `reports/summary.md` is the place to start: for each supply it says which cells survive a strike of LET 1 and 3 MeV·cm²/mg, with their coverage, holding times and weak spots.

The program itself:

| Command | What it does |
|---|---|
| `sharq cells` | Lists the six cells of the study, the only ones that `--cell` takes |
| `sharq corners` | Lists the four corners with their process, supply and temperature. The 1.2 V of typ_1p20V_25C is the `nom_voltage` of the kit's Liberty header |
| `sharq nodes --cell CELL [--corner C]` | Prints every strike-sensitive node at every vector, with its polarity and the junctions that collect the charge |
| `sharq nodes --check FILE` | Compares the switch levels of the six cells with an ngspice operating point at every vector and corner |
| `sharq set [--cell CELL] [--corner C] [--out DIR] [--depth 4] [--period NS] [--collection-um 2] [--batch 4] [--fresh]` | Searches the critical charge of every sensitive node into `DIR/set_CORNER.csv` (default `build/results`), writing each row as it finishes. `--collection-um` sets the collection depth of the LET, and `--batch` the charges that one ngspice process runs. A rerun keeps the rows made with the same settings, and `--fresh` searches them again |
| `sharq rows [--cell CELL] [--out FILE]` | Writes the rows that complete results files hold at each corner (the strikes that `sharq nodes` lists, and every device at every vector for the stuck faults), from an operating point of each cell, into `build/results/study_rows.csv` |
| `sharq rank [--results DIR] [--out FILE] [--corner C]` | Ranks the cells at each supply from `DIR/set_CORNER.csv` (default `build/results`) into `ranking.md` beside them, and names `DIR` in its header. Takes every corner of `DIR/study_rows.csv` that has a file and names the others, or only the corners given, each of which must have one. A file that lacks a listed row, holds one twice or holds one that is not listed is refused |
| `sharq plot [--results DIR] [--out FILE] [--corner C]` | Draws the least critical charge of each cell against supply, with the critical LET on the right axis, into `qcrit_vs_supply.svg` beside the results (default `build/results`). It takes the corners and refuses files as `sharq rank` does, and reads no kit file |
| `sharq replay --cell CELL --corner C [--results FILE]` | Replays the cell's published critical charges (default `reports/set_CORNER.csv`) in fresh decks, each row just below and above its charge (by 3%, at least 0.5 fC). Prints `misses`, `replayed` and `unreplayed`, the published rows of the cell that no strike ran. Signoff runs it as a bench, with the corner from `SIGNOFF_CORNER` |
| `sharq replay --stuck-on --cell CELL --corner C [--results FILE]` | Reruns every stuck-on row of the cell in `FILE` (default `reports/stuck_on_CORNER.csv`), one ngspice process for each device stuck on and one for the fault-free cell, each at all its vectors, and checks the flags and current limit of every row. Prints `checked` (the rows rerun), `level_error_pct` (the worst row, percent of the supply), `current_error_pct` (the worst row, percent of the published current), `misses` (rows whose flags or limit disagree with the numbers, or that lie past 5% of the supply or 10% of the current) and `unreplayed` (rows of the cell not rerun) |
| `sharq stuck open [--cell CELL] [--corner C] [--out DIR] [--hold-step S]` | Cuts the source of every device of each cell in turn and runs every ordered pair of distinct input vectors. A pair runs to the 10 ms horizon when the fault leaves a net floating at its second vector, and otherwise to twice its detection time (115.5 ps plus the clock period). Writes which pairs detect each fault and the holding times of the nets it leaves floating (default `build/results`), with a summary a corner and the sample of hold rows for the independent rerun. A pair whose first vector already leaves a net floating runs from both held levels. The sample belongs to the whole library: when the summary of a corner lacks some of the six cells and the sample's rule is not met, the run says so, writes no sample for that corner and exits 0, and when all six cells are there it fails |
| `sharq stuck converge [--results DIR] [--corner C]` | Reruns the hold sample of `DIR/hold_sample_CORNER.csv` (default `build/results`) at a ladder of halved hold steps and prints how far each holding time moves; fails when halving the default step moves one by more than 0.5% |
| `sharq replay --hold --cell CELL --corner C [--results FILE]` | Reruns the cell's rows of the stuck-open holding-time sample (default `reports/hold_sample_CORNER.csv`) with its own thresholds and time step, and checks that the sample holds a finite discharge, a finite charge and an internal net. Prints `replayed`, `misses`, `sample_complete`, `unreplayed` and `worst_time_error_pct`. Other cells' rows are read against the kit's netlist where the given netlist lacks them |
| `sharq vth [--corner C] [--out FILE]` | Measures \|Vtn\| and \|Vtp\| of sg13_lv_nmos and sg13_lv_pmos by constant current (100 nA × W/L) once for each process and temperature of the corners, checks each by an operating point at the reported threshold (within 10%), and writes `thresholds.csv` (default `build/results/thresholds.csv`) |
| `sharq stuck on [--cell CELL] [--corner C] [--out DIR]` | Ties the gate of each device to its on rail in turn and measures the output level and the supply current at every vector into `DIR/stuck_on_CORNER.csv` (default `build/results`). Rows of other cells already in the file are kept |
| `sharq liberty [--cell CELL] [--corner C] [--out DIR] [--results DIR] [--rounds N] [--axis-points N] [--fresh]` | Characterises NLDM Liberty at typ_1p20V_25C (the only corner whose grid is built): every arc and side state, delay and transition tables refined until interpolation meets the direct run, pin capacitance, leakage, and the worst critical charge of `DIR/set_CORNER.csv` (default `build/results`) on each output. Writes one whole one-cell library a cell to `cells/CORNER/CELL.lib` under `--out` (default `build/lib`) as soon as the cell is done, keeps a fragment unless `--fresh` when this binary's commit made it with the same settings and its body still matches the hash on its settings line, and merges the fragments into `sharq_sg13g2_CORNER.lib` only when every cell of the study has one. A cell whose refinement needs more than `--rounds` (6) rounds or `--axis-points` (20) points an axis is named with its reason and gets no fragment, the other cells are written, and the run exits non-zero |
| `sharq liberty merge [--out DIR] [--corner C]` | Joins the fragments of a corner into its library again, and refuses with their names any missing fragment or any made by another commit, edited after it was written, or with another header |
| `sharq liberty converge [--cell CELL]` | Runs the start grid and its midpoints at the decks' settings and at half the step with tighter tolerances, and fails when an entry moves by more than 0.5% |
| `sharq histogram [--reference FILE] [--corner C] [--run TEXT] [--out DIR]` | Reads the reference file of signoff's last run (default `build/signoff/sharq/models/reference.typ_1p20V_25C.csv`), which pairs every delay and slew entry of the Liberty with the kit's, and draws the histogram of their errors into `DIR/reference_CORNER.svg` (default `build/results`) with the median and worst of each cell and table kind in `DIR/reference.md`. `--run` names the signoff run in the report. `make histogram` writes them into `reports/` |
| `sharq paths --netlist FILE [--library LIB] [--out FILE] [--runs DIR]` | Times the longest path to each output bit of a mapped netlist, rising and falling, with OpenSTA (`sta/paths.tcl`) on the library (default `lib/sharq_sg13g2_typ_1p20V_25C.lib`), finds the side vectors that carry each path's edge, and runs each path in ngspice at the vector that STA finds slowest. Writes the comparison to `FILE` (default `build/results/paths.md`, `reports/paths.md` from `make paths`) and exits non-zero when a path lies more than 10% from ngspice |
| `sharq coverage [--results DIR] [--out FILE] [--corner C]` | Counts, for each cell and corner, the stuck-on faults that some vector detects by logic and by current and the stuck-open faults that some pair of vectors detects, from `DIR/stuck_on_CORNER.csv` and `DIR/stuck_open_CORNER.csv` (default `build/results`) into `coverage.md` beside them. It takes the corners and refuses files as `sharq rank` does, and reads no kit file |
| `sharq summary [--results DIR] [--out FILE] [--let L ...] [--corner C ...]` | Tells for each supply, from the highest down, which cells survive a strike of each LET (default 1 and 3 MeV·cm²/mg), with each cell's least critical charge and critical LET, stuck-on and stuck-open coverage, shortest holding times and weak spot, from `DIR/set_CORNER.csv`, `DIR/stuck_on_CORNER.csv` and `DIR/stuck_open_CORNER.csv` (default `build/results`) into `summary.md` beside them. A corner without any of the three files is named and left out, and a corner with only some of them, a garbled file or one that lacks a row is refused |
| `sharq map --liberty LIB --design FILE [--top NAME] [--out DIR]` | Maps a Verilog design onto a Liberty library with Yosys and ABC (`synth/map.ys`) into `DIR/DESIGN_CORNER.v`, with Yosys's log beside it (default `build/map`). A library without a NAND2-equivalent cell is refused before Yosys runs, and the map fails when Yosys reports an error, when the netlist holds a cell that is not the library's or a generic gate, or when Yosys's `sat` does not prove it equal to the design. `make map` maps `synth/half_adder.v` and `synth/rca4.v` onto every `lib/sharq_sg13g2_*.lib` |

A cell outside the six is refused before any run with the list of the six, and where the kit's Liberty marks it sequential (a clock or bus-hold pin, or a ff, latch or statetable group) or three-state (an output with a `three_state` condition), the message gives that reason too. A cell or corner given twice is taken once, in the order first given.

Each sharq process that runs ngspice works in its own run folder, `build/runs/PID/` (PID is its process id, printed on stderr as "decks and logs in build/runs/PID"). Every ngspice job there has a folder of its own (such as `op/CORNER/CELL/` or `stuck_on/CORNER/CELL/DEVICE/`) with its deck, a copy of the kit's `.spiceinit` and `run.log`, and an error names the log it comes from. `build/runs/PID.lock` names the command and stays locked while the process runs. The folder is kept when the process ends, so that you can read its decks and logs, and the next sharq process that runs ngspice removes the folders of every process that has ended, so `build/runs/` holds at most the running processes and those that ended since the last one started. Two sharq commands can therefore run at once in one checkout. `sharq rows` measures the operating point of each cell at each corner to list the nodes that every results file must hold, because a floating net's strike polarity follows its measured voltage; `rank`, `plot`, `coverage` and `summary` read that list and run nothing.

Run on its own, each `sharq replay` exits with status 1 when it finds a miss, replays nothing, finds the hold sample incomplete, leaves a published row of the cell not rerun, or (with `--stuck-on`) finds the level more than 5% of the supply or the current more than 10% from the published figure. The first reason is named on stderr with the cell, corner, file line and the published and replayed figures. Inside signoff (`SIGNOFF_HEADER` set) it prints the same figures and exits 0, because signoff counts a failed command as a crash and its `[[spec]]` rows judge the figures.

Every command reads and writes `build/results/` unless `--results` or `--out` names another place, so a file under `reports/` or `lib/` is written only where a Makefile target names it. `sharq replay` alone reads `reports/` by default, because signoff runs it as a bench on the published figures.

`--jobs N` sets the number of ngspice runs in parallel (one a core by default). `make all`, `make sample` and `make fault-run` pass `JOBS` on as `--jobs` (`make all JOBS=3`) and `make signoff` as `-j`, and without it they take `OMP_NUM_THREADS`, which signoff sets to the cores it grants a build (one for a planted fault).

Counts (`--jobs`, `--batch`, `--depth`, `--halvings`) must be at least 1, `--period`, `--collection-um` and `--coarsest` must be positive and finite, and `--hold-step` must lie between 0.2 µs and 100 µs. A wrong value is refused before the kit is read or any ngspice runs. `--jobs` may be at most four times the cores that the process may use, because each job is one single-threaded ngspice process. `--depth` may be at most 32, because the chain-delay deck holds each input level for 10 ns and 32 stages of sg13g2_inv_1 take about 9.2 ns at 0.6 V (286 ps a stage, from the chain delay of 1144.6 ps over 4 stages that `sharq set` printed at typ_0p60V_25C in the run of a561364). Below a hold step of 0.2 µs ngspice stops some decks with "Timestep too small": with the decks of commit 9eb5f41, `sharq --jobs 2 stuck open --cell sg13g2_inv_8 --corner typ_1p20V_25C --hold-step 1e-7` stops so at 0.28 ns, while 0.15 µs and 0.2 µs run through there, and 0.2 µs runs through for sg13g2_inv_8 at typ_0p60V_25C, sg13g2_nand2b_1 at typ_1p20V_25C and typ_0p60V_25C, and sg13g2_xor2_1 at typ_1p20V_25C. sg13g2_a221oi_1, sg13g2_mux2_1 and sg13g2_nor3_2 were not run at 0.2 µs. `sharq stuck converge` refuses a ladder whose finest step, `--coarsest` halved `--halvings` times, lies below 0.2 µs. A run that merges with files already in its folder (`set`, `stuck on`, `stuck open`) reads them before any simulation and refuses a garbled file, and `set` and `stuck open` also refuse a file whose rows of other cells were made with other settings (`set` compares the window once the chain delay has set it). If `PDK` names another kit, sharq says so on stderr and uses ihp-sg13g2.

### Exit status

| Status | When |
|---|---|
| 0 | The command did what it was asked, and a check that it makes found nothing wrong. A replay run by signoff (`SIGNOFF_HEADER` set) exits 0 with its figures, which signoff's `[[spec]]` rows judge |
| 1 | Anything else, named in one line on stderr that starts with `sharq:`: an input refused (a garbled or incomplete results file, a cell outside the study, a folder whose rows were made with other settings), an ngspice run that failed (its log is named), or a check that found a miss (a replay run on its own, `stuck converge` past 0.5%, a Liberty cell that does not converge, a timed path past 10%, a map that fails its checks) |
| 2 | An option value refused before anything is read or run, with clap's usage message |
