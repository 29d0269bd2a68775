# Developing SHARQ

## Layout

| Path | Contents |
|---|---|
| `src/` | One module a responsibility: `kit`, `netlist`, `cell`, `logic`, `operating_point` (the measured level of every net of a cell at every vector), `nodes`, `strike`, `deck`, `run`, `set`, `listing` (the rows that complete results files hold, `study_rows.csv`, and the rule by which `rank`, `plot`, `coverage` and `summary` take or refuse a file), `rank`, `plot`, `summary` (the verdict per supply), `results` (reading and writing results files, with their generator lines), `histogram` (the Liberty's errors against the kit's tables, from signoff's reference file), `replay` (the checking code, which shares only the ngspice runner of `run` with the product, with the command's set-up in `replay::command`, which takes the kit and its corners from `kit` and `study` but not the study's cell model), `study` (the kit, netlists and corners that the commands share, with the run folders and the operating points of every cell and corner in parallel), and the folder `stuck` (`vth` for threshold voltages, `on` for stuck-on faults, `open` for stuck-open faults and holding times, `open_run` for the stuck-open run and the hold-step study, `coverage`), and the folder `liberty` (`arcs` for arcs and side states from the function, `function` for Liberty expressions, `grid` for tables, interpolation and refinement, `bench` for the arc, capacitance and leakage decks, `writer` for the Liberty text), and the folder `map` (the command, with `library` for the cells and functions of a Liberty file and `netlist` for the checks of Yosys's log, netlist and statistics), and the folder `paths` (`verilog` for mapped netlists, `library` for the cells and tables of a Liberty file, `sta` for OpenSTA runs and their reports, `sensitise` for logic simulation and side vectors, `deck` for the path decks). Each module owns the body of its command, which takes a plain options struct. `main.rs` holds the clap definitions and the dispatch |
| `synth/` | The designs that `sharq map` maps, and `map.ys`, the Yosys script with `{name}` fields that `sharq map` fills, embedded in the binary |
| `sta/` | OpenSTA scripts, embedded in the binary (`paths.tcl`, the timed paths of a mapped design) |
| `templates/` | SPICE deck templates with `{name}` fields (`{{` and `}}` are SPICE braces), embedded in the binary |
| `reports/` | Committed results of the fixed sample, each with its generator in a header line or named in the Makefile |
| `signoff/` | `sharq.toml`, the locked `sharq.limits.toml` (a copy of the shared lock, never edited here) and `pending` |
| `tests/cases/` | Inputs written for the tests; `tests/fixtures/` holds files from elsewhere |
| `tests/faults/` | Planted bugs, one patch each, applied by signoff to a copy of the project |
| `doc/` | The user guide and method, and the design review table |

Everything a run writes goes to `build/`. Each ngspice job has a folder under the process's own run folder `build/runs/PID/`, which `study::runs_folder` claims on first use under the lock `build/runs/PID.lock`, with the deck, a copy of the kit's `.spiceinit` and `run.log`. A claim removes the run folders whose lock is free, because their process has ended.

## Rules for simulations

- Every number comes from the project's own ngspice runs. No table of a shipped library is read, and a failed run never gets a default.
- Each ngspice process runs on one thread (`set num_threads=1`), with `PDK=ihp-sg13g2`.
- A run fails when ngspice exits non-zero, when the log says "Timestep too small" or "aborted", when an error line appears that the deck does not expect, or when an iteration of a batch lacks its sentinel.
- Limits are counts, not seconds. Seeds are fixed.

## Checks are product code

The sign-off command `signoff` makes its own checks. They are not written, wrapped or tested here. Every check that SHARQ adds (the replay, the level comparison, the search's limits) has short tests:

- a case just past each limit, on both sides;
- unequal values in both orders wherever a worst, least or greatest is picked;
- a missing or garbled input, which must fail with a message that names the file and line;
- a check that cannot run (a missing tool or file, a crash, an unparsed line) fails; it is never a pass, a zero or a silent skip.

Each kind of figure that signoff does not re-simulate is compared at one point with a hand calculation or a second simulation, tightly enough to catch a factor of 2 or a swapped edge or sense.

## Planted faults

A planted fault is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug. It is listed as a `[[fault]]` in `signoff/sharq.toml` with the build step that reruns only the cell and corner that its catch needs. No switch in the product turns a fault on.

## The pending list

`signoff/pending` holds, a row each, every figure that is not met and every part of the specification that is not built. CI prints it. Accuracy checks (the replays, the kit median, arcs, holding times and the timed paths of the 4-bit adder) fail CI when missed and never stand there. A figure that no gate holds, such as the half adder's timed path, stands there as a listed miss. A failing test case stays in and is listed as a miss; it is never swapped for one that passes.
