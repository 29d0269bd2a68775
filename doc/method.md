# SHARQ user guide and method

SHARQ measures how much collected charge it takes to upset each sensitive node of an sg13g2_stdcell combinational cell, at the nominal supply and at three lower ones, and ranks the cells by their weakest node. It also ties each transistor on in turn and reports which of these stuck-on faults the output level or the supply current reveals, and it cuts each transistor open in turn, finds the input sequences that expose the fault, and measures how long a floating net holds a wrong level. It also characterises an NLDM Liberty library of the six cells at the nominal supply, with each output's worst critical charge in it. It follows *Permanent and single event transient faults reliability evaluation EDA tool* (Section 2.2 for transient faults, Sections 2.1 and 3 for permanent faults), on the IHP sg13g2 kit with ngspice 45.

## The testbench

The cell under test is held at one input vector by DC sources. Its output drives a chain of sg13g2_inv_1 stages (four by default, `--depth`), and the last stage drives one more sg13g2_inv_1 as its load. Every device is emitted flat from the kit's CDL (topology, W, L, ng) and SPICE netlist (ad, as, pd, ps), so every internal net can be struck and measured. The transient starts from the operating point, and the strike starts at 100 ps.

The strike is the double-exponential current of the reference paper (equation 1):

| Quantity | Value |
|---|---|
| τa, τb | 164 ps, 50 ps |
| Collected charge | Qcoll = I0 (τa − τb), so I0 = 1 mA collects 114 fC |
| Charge from LET (equation 2) | Qcoll = 10.8 × L × LET fC, L in µm, LET in MeV·cm²/mg |
| Collection depth L | 2 µm (`--collection-um`), so LET 1 deposits 21.6 fC |

An n-strike draws current out of a node at 1 towards VSS, and a p-strike drives current into a node at 0 from VDD.

## Sensitive nodes

At each vector, a net that is neither a rail nor an input is sensitive when it holds a reverse-biased junction: a net at 1 with any NMOS diffusion takes an n-strike, and a net at 0 with any PMOS diffusion takes a p-strike, whether the device is on or off. The level of each net comes from switch-level logic, and a floating net takes the level that an ngspice operating point measures at that vector. `sharq nodes --cell CELL` prints the list, with the devices whose junctions collect the charge and whether each is on.

The switch levels are compared with an operating point at every vector of the six cells and four corners by `sharq nodes --check`. `sharq --jobs 2 nodes --check FILE` on commit 720af47 compared 1096 net levels and found no disagreement, and its report was byte-equal to the committed `reports/nodes_check.md`, which `make all` and `make sample` write the same way. It lists 180 floating net levels, none further than 96 mV from a rail (sg13g2_nor3_2 net2 at A=1 B=0 C=1, 1.104 V at 1.2 V).

## Critical charge

A strike propagates when the chain output passes VDD/2 inside the clock window [100 ps, 100 ps + T]. A clock period belongs to the corner, so every cell at a corner is judged in the same window. T = 1 ns × dc/dn, where dc is the fault-free delay of the chain driven by a fixed sg13g2_inv_1 at the corner and dn the same at 1.2 V. `--period` sets T at every corner instead. A corner whose chain delay exceeds half its window is refused, because the window rather than the cell would then mask nodes one stage behind the output.

| Corner | Chain delay behind sg13g2_inv_1 | Window |
|---|---|---|
| typ_1p20V_25C | 104.3 ps | 1 ns |
| typ_1p00V_25C | 158.8 ps | 1.5232 ns |
| typ_0p80V_25C | 315.1 ps | 3.0225 ns |
| typ_0p60V_25C | 1144.6 ps | 10.9794 ns |

The delays are those of the `make all` run that made the committed results (below), at depth 4.

The search is limited by counts, never by time:

| Step | Rule |
|---|---|
| Start | C·VDD, where C is the struck net's capacitance estimated from the netlist (junctions, gate overlap and the gates it drives, with the first chain stage for an output) |
| Bracket | Double from the start, at most 10 times, then the top charge of 5836.8 fC (I0 = 51.2 mA) |
| Narrow | Evenly spaced charges inside the bracket, four to an ngspice process, until hi − lo is under 0.5% of hi or under 0.05 fC, at most 30 runs |
| Masked | The chain output does not pass VDD/2 at the top charge, inside the window or in two more windows after it |
| Late | It passes only after the window |
| Result | hi, the least charge seen to propagate, with lo beside it |

A run stops as soon as the chain output passes VDD/2, because nothing after that can undo the flip. Up to that point it takes the same time steps as a whole run, so stopping moves no result. Each run of a batch prints its own sentinel and end time, a run that ends early without a flip fails the job, and a run whose sentinel is missing, or whose log says "Timestep too small" or "aborted", fails the whole job. Propagation is read from the MIN or MAX of the chain output over the window, a measure that always succeeds. The strike interval runs with a maximum step of 5 ps (τb/10).

## Running it

| Command | What it does |
|---|---|
| `make all` | Searches every sensitive node of the six cells at the four corners into `build/results/`, after the level check, the listing of the rows that complete results files hold (`study_rows.csv`) and the threshold voltages, then runs the stuck-on and the stuck-open faults and characterises the Liberty at typ_1p20V_25C into `build/lib/` with the charges just searched |
| `make check` | What CI runs: build, tests, the fixed sample, `make map`, `make paths` and `signoff run signoff/sharq.toml`, then prints `signoff/pending` |
| `make sample` | The fixed sample: sg13g2_nand2b_1 and sg13g2_xor2_1 searched again at the four corners into copies of `reports/set_CORNER.csv`, so that signoff's `[[rebuilt]]` check finds the copies equal to `reports/` only where the sample reproduces. The stuck-on and stuck-open faults of sg13g2_nand2b_1 are run again into copies of `reports/stuck_on_CORNER.csv`, `reports/stuck_open_CORNER.csv` and `reports/hold_sample_CORNER.csv` in the same way, the threshold voltages are measured again, and the Liberty fragments of sg13g2_inv_8 and sg13g2_xor2_1 are characterised again into `build/lib/`. The level check, `study_rows.csv` and the thresholds are written over copies of the published files too |
| `make publish` | Copies the results of `make all` into `reports/`, writes `reports/ranking.md`, `reports/coverage.md` and `reports/summary.md`, and draws `reports/qcrit_vs_supply.svg` |
| `sharq stuck open --cell CELL --corner C` | Stuck-open faults of one cell at one corner; rows of other cells already in the files are kept |
| `sharq stuck converge` | The convergence study of the hold step on the published hold sample (`--results`, `--corner`, `--coarsest` and `--halvings` choose others) |
| `sharq vth` | Measures the threshold voltages into `build/results/thresholds.csv` (`--corner` and `--out` choose others) |
| `sharq set --cell CELL --corner C` | One cell at one corner; rows of other cells already in the results file are kept |
| `sharq cells`, `sharq corners` | What `--cell` and `--corner` can choose |
| `sharq replay --cell CELL --corner C` | The independent replay of a published file, outside signoff |
| `sharq replay --stuck-on --cell CELL --corner C` | The second simulation of every row of the cell in `reports/stuck_on_CORNER.csv`, outside signoff |
| `sharq replay --hold --cell CELL --corner C` | The independent rerun of the cell's rows in `reports/hold_sample_CORNER.csv`, outside signoff |
| `sharq rows` | Lists the rows that complete results files hold at each corner into `build/results/study_rows.csv`, from an operating point of every cell |
| `sharq rank` | Ranks the cells of `build/results/set_CORNER.csv` into `ranking.md` beside them (`--results`, `--out` and `--corner` choose others) |
| `sharq plot` | Draws the least critical charges of `build/results/set_CORNER.csv` into `qcrit_vs_supply.svg` beside them |
| `sharq summary` | Which cells survive LET 1 and 3 at each supply, with coverage and holding times, into `summary.md` beside the results (see Which cells to trust) |
| `sharq stuck on --cell CELL --corner C` | The stuck-on faults of one cell at one corner into `build/results/stuck_on_C.csv`; rows of other cells already in the file are kept |
| `sharq coverage` | Counts the stuck-on and stuck-open faults detected in `build/results/stuck_on_CORNER.csv` and `build/results/stuck_open_CORNER.csv` into `coverage.md` beside them |
| `sharq liberty` | Characterises the six cells at typ_1p20V_25C into `build/lib/` (`--cell`, `--out`, `--results` and `--fresh` choose others) |
| `sharq liberty merge` | Joins the fragments of `build/lib/cells/typ_1p20V_25C/` into the library again |
| `sharq liberty converge` | The convergence study of the arc decks' settings |
| `make map` | Maps `synth/half_adder.v` and `synth/rca4.v` onto every `lib/sharq_sg13g2_*.lib` into `build/map/` |
| `sharq map --liberty LIB --design FILE` | Maps one design onto one library (see Mapping a design) |
| `make paths` | Maps the 4-bit adder onto the committed library and compares its timed paths in OpenSTA and ngspice into `reports/paths.md` (see Timed paths) |
| `sharq paths --netlist FILE` | The same comparison for any mapped netlist of the library's cells (`--library`, `--out` and `--runs` choose other paths) |

Every command reads and writes `build/results/` unless `--results` or `--out` names another place. `sharq replay` alone reads `reports/` by default, because it checks the published figures. The Makefile targets name `reports/` and `lib/` where they publish.

`--jobs N` limits the number of ngspice processes, to at most four for each core that the process may use. Each sharq process that runs ngspice works in a folder of its own, `build/runs/PID/`, which it names on stderr, and every run writes its deck, a copy of the kit's `.spiceinit` and `run.log` into its own folder below it. The folder stays after the process ends, and the next sharq process that runs ngspice removes the folders of the processes that have ended, so two commands can run at once in one checkout.

`sharq set` writes each row as soon as its search finishes, through a temporary file that is then renamed, so a run that is stopped keeps every finished row and never leaves half a file. Run the same command again to go on: a row is kept when its depth, window, collection depth and `search` settings equal those of the new run, and searched again otherwise, and the command says how many searches it skipped. `--fresh` searches every node again. A results file that does not parse, or whose rows of other cells were made with another depth, collection depth, search or window, is refused before the searches start. On a terminal a progress bar is drawn. Under make, CI or a scheduler a line is printed when a cell is finished at a corner and after every 20 searches, with the count done and an estimate of the time left.

`reports/set_CORNER.csv` has one row for every sensitive (vector, node, polarity):

| Column | Meaning |
|---|---|
| `cell`, `vector`, `node`, `polarity` | The strike: `n` pulls a node at 1 down, `p` pulls a node at 0 up |
| `status` | `ok`, `masked` or `late`, as defined above |
| `qcrit_fc` | Critical charge in fC; empty for masked and late rows |
| `qlo_fc` | The largest charge seen not to propagate below `qcrit_fc`, or the top charge tried for a masked or late row |
| `let_crit` | Critical LET in MeV·cm²/mg at the collection depth of the row |
| `depth`, `window_ns`, `collection_um` | The testbench settings of the row |
| `search` | The limits of the search that made the row (see the table above) |
| `devices` | The devices whose junctions the node holds, each marked on or off |

## Results

The committed `reports/set_CORNER.csv` come from one `make all` run of 2026-12-22 with the search code of commit 51f5f7b, on 8 cores with nothing else running: 440 searches in 3 min 17 s, 1534 CPU-seconds in all (Cost of the critical-charge search compares it with the search before). They publish 110 rows at each corner: 48 for sg13g2_a221oi_1, 28 for sg13g2_mux2_1, 12 for sg13g2_nor3_2, 11 for sg13g2_xor2_1, 9 for sg13g2_nand2b_1 and 2 for sg13g2_inv_8. The least critical charge of each cell, in fC:

| Cell | 1.2 V | 1.0 V | 0.8 V | 0.6 V | Weak spot at 1.2 V |
|---|---|---|---|---|---|
| sg13g2_inv_8 | 490.86 | 300.83 | 146.18 | 44.89 | Y, n-strike at A=0, against MP0 (at 0.6 V the p-strike at A=1, against MN0) |
| sg13g2_nand2b_1 | 49.78 | 30.17 | 15.18 | 6.17 | Y, p-strike at A_N=0 B=1, against MN1 and MN2 in series |
| sg13g2_nor3_2 | 48.75 | 31.77 | 17.96 | 8.42 | Y, n-strike at A=0 B=0 C=0, against MP0, MP1 and MP2 |
| sg13g2_mux2_1 | 34.08 | 22.74 | 13.42 | 6.69 | net3, n-strike at A0=0 A1=1 S=0, against MN3, MP1 and MP2 |
| sg13g2_xor2_1 | 33.16 | 21.58 | 12.21 | 5.80 | net1, n-strike at A=0 B=0, against MP0 and MP1 |
| sg13g2_a221oi_1 | 27.43 | 18.49 | 11.00 | 5.67 | Y, n-strike at A1=0 A2=1 B1=0 B2=1 C1=0, against MP0, MP1 and MP2 |

sg13g2_a221oi_1 is the weakest cell at every supply, and its weak spot stays at Y, held high through three series PMOS. From 1.2 V to 0.6 V the least charge falls by a factor of 4.8 (sg13g2_a221oi_1) to 11 (sg13g2_inv_8), so the ranking of the five small cells closes up to between 5.67 and 8.42 fC at 0.6 V. There sg13g2_nand2b_1 falls below sg13g2_mux2_1, and the weak spot of sg13g2_mux2_1 moves to net6 (A0=0 A1=0 S=0). `reports/ranking.md` names each corner's weak spot in a sentence.

Each sentence names the transistors on every conducting path from the weak node to the rail that holds it, of either channel and in name order, and leaves out branches that end without reaching the rail. At sg13g2_mux2_1 net3 with A0=0 A1=1 S=0, for example, these are MN3, MP1 and MP2, because MN3 ties net3 to net6, which MP1 and MP2 hold high.

Masked rows are those where no strike up to the top charge flips the chain: 6 of sg13g2_mux2_1, 2 of sg13g2_nand2b_1 (net2, the inverted A_N, at the two vectors with B=0, where Y stays high whatever net2 does) and 1 of sg13g2_xor2_1, at every corner. No row is late.

`reports/qcrit_vs_supply.svg` draws the same charges against supply on a log scale, one line a cell, each with a colour and a hollow marker of its own (the five small cells lie between 5.67 and 8.42 fC at 0.6 V). The line under the title gives the chain depth and the clock window of each supply. Its right axis gives the critical LET at the collection depth of the rows, so a run whose rows differ in `collection_um` is refused, and so are rows of two depths or of two windows at one corner. A cell that lacks a critical charge at one of the corners is refused too, rather than drawn with a gap.

Every results file starts with a generator line that names the command, the sharq version and commit, the corner with its supply, process and temperature, and what the rows hold (`thresholds.csv` names its process and temperature and the corners it serves). A run whose rows come out byte-equal to those already in a file leaves the file as it is, generator line included, so the line names the commit of the run that last changed a row. This is what lets `make sample` rebuild the published files exactly at a later commit. `nodes_check.md` follows the same rule, compared without its generator line, and the readers also take the generator lines of files written before the version and commit were named.

Every published results file of `reports/` was written again by one run of commit a561364 on 2026-12-23: each step of `make all` but the Liberty, with `--jobs 7` on 8 cores that other runs shared, into an empty `build/results`, then `make publish`. The critical-charge search took 280 s, the stuck-on faults 4 s and the stuck-open faults 54 min 23 s (58,828 runs). Every row came out byte-equal to the files that the earlier runs named in this guide had published, so only the generator lines changed, and they now name that run. `reports/ranking.md`, `reports/coverage.md`, `reports/summary.md` and `reports/qcrit_vs_supply.svg` come from the same `make publish`.

## Complete results files

`rank`, `plot`, `coverage` and `summary` judge a results file against `study_rows.csv` in the same folder, which `sharq rows` writes from an operating point of every cell at every corner. It lists every (vector, node, polarity) that `sharq nodes` finds sensitive, and every device at every vector for the stuck faults. A file that lacks a listed row, holds one twice or holds one that is not listed is refused, and the message names the file, the cell and the first such row. A corner without a file is named on stderr and in the report and left out, and `--corner` chooses corners, each of which must then have its file. `plot` and `coverage` read CSV files only and need no kit. `summary` refuses a corner that has some of its three files but not all.

## Threshold voltages

The stuck-open holding times end at VDD − |Vtp| or |Vtn|, so SHARQ measures both thresholds with its own DC runs. The testbench holds one device of each type, sg13_lv_nmos and sg13_lv_pmos with W = 1 µm, L = 0.13 µm and ng = 1, with source and bulk at 0. The NMOS drain is held at +50 mV while its gate is swept from 0 to 1.2 V, and the PMOS drain is held at −50 mV while its gate is swept from 0 to −1.2 V, in 1 mV steps. The threshold is the gate voltage at which the drain current first reaches the constant-current criterion of 100 nA × W/L, which is 769.23 nA for this device. A `meas dc ... when` line finds it by linear interpolation between sweep points, and `sharq vth` reports its magnitude rounded to 0.1 mV. A sweep that starts above the criterion or never reaches it is refused, and the message gives the currents that the sweep did reach.

The thresholds depend on the process and the temperature only, so one measurement is made for each distinct pair among the selected corners and serves every corner that shares it. The four corners of the study are all tt at 25 °C and share one measurement.

Every measurement is checked by a second ngspice run with a deck and folder of its own. It is an operating point of the same devices at |Vds| = 50 mV with |Vgs| at the reported threshold, and its drain current must lie within 10% of the criterion. Otherwise `sharq vth` fails, names the device and the process, and writes no file. A factor of 2 on the current fails this check, and so does a threshold 50 mV off, which at tt and 25 °C moves the check current by −69% and +160% (NMOS) and by −62% and +112% (PMOS), as `a_threshold_50_mv_off_fails_the_check` prints (run on commit 8c8635e). The check cannot catch an exchange of the two devices at tt, because |Vtn| and |Vtp| lie only 2.5 mV apart there. The maximum-gm extrapolation is not used as a second method, because on this testbench it lands 94 mV (NMOS) and 20 mV (PMOS) above the constant-current thresholds (design review T3).

The sweep runs in `build/runs/PID/vth/PROCESS_TEMPC/sweep/` and the check in `build/runs/PID/vth/PROCESS_TEMPC/check/` (`tt_25C` for the study). `thresholds.csv` starts with its generator line and holds a row for each process, temperature and device:

| Column | Meaning |
|---|---|
| `process`, `temp_c` | The kit's process section and the temperature in °C |
| `device` | `sg13_lv_nmos` or `sg13_lv_pmos` |
| `w_um`, `l_um`, `vds_v` | The testbench: W and L in µm, \|Vds\| in V |
| `criterion_na` | 100 nA × W/L |
| `vth_v` | The threshold magnitude in V |
| `check_id_na` | The magnitude of the drain current of the operating-point check, in nA |
| `check_error_pct` | Its deviation from `criterion_na`, in percent |
| `corners` | The corners that the row serves, separated by spaces |

A reader of this file (`stuck::vth::read_thresholds`) refuses a file without its generator line or header, a row that does not parse, a testbench or criterion other than the one above, a check past 10%, and a process and temperature that lack one of the two devices. Each message names the file and the line. Comment lines may stand above the generator line (a test input says what it holds there), but the header must follow the generator line directly.

The committed `reports/thresholds.csv` comes from a run of `sharq vth` on 2026-12-22 with the code of commit 903e86f:

| Device | \|Vth\| | Check current | Check error |
|---|---|---|---|
| sg13_lv_nmos | 0.4532 V | 769.62 nA | +0.050% |
| sg13_lv_pmos | 0.4507 V | 769.37 nA | +0.018% |

## Stuck-on faults

A stuck-on fault ties the gate of one transistor to the rail that turns it on, so an NMOS gate goes to VDD and a PMOS gate to VSS. Every other device stays as the kit draws it. `sharq stuck on` places the fault on each device of a cell in turn, one device at a time, and takes the operating point of the cell at every input vector.

In the testbench the inputs are held by DC sources and the cell's VDD pin has a voltage source of its own (`vdd_cell`), so the current through that source is the supply current of the cell alone. The output is not loaded. All vectors of one fault run in one ngspice process, as an `alter` of the input sources followed by an operating point for each vector, and the fault-free cell runs in the same way. Each run has its own folder under `build/runs/PID/stuck_on/CORNER/CELL/`, named after the device (`fault_free` for the cell without a fault).

A vector detects a fault by one of two rules:

| Detection | Rule |
|---|---|
| By logic | The output lies on the other side of VDD/2 from the fault-free output at the same vector. A level of exactly VDD/2 counts as high |
| By current | The supply current exceeds the limit, ten times the largest fault-free supply current of the cell at that corner over all its vectors |

Every value is rounded to the seven significant digits of the results file before the rules are applied, so a reader of the file reaches the same decisions. A contention level is published as measured and never rounded to a logic value.

Note that where the gate of an NMOS is on already, tying it to VDD moves its gate current from the input source onto the cell's supply. Such a row keeps its level but draws a little more than the fault-free cell (20 pA more for MN2 of sg13g2_nand2b_1 at A_N=0 B=1 and 1.2 V). A PMOS whose gate is on already draws the same current with its gate tied to VSS.

`stuck_on_CORNER.csv` has one row for every (cell, device, vector), sorted by cell, device name and vector, with the vectors in index order and the first input as the most significant bit:

| Column | Meaning |
|---|---|
| `cell`, `device` | The cell and the CDL name of the device whose gate is tied to its on rail |
| `vector` | The input vector (`A_N=0 B=1`) |
| `level_v`, `fault_free_v` | Output voltage at the operating point, with and without the fault |
| `supply_ua`, `fault_free_ua` | Current drawn through the cell's VDD pin (µA), with and without the fault |
| `limit_ua` | Ten times the largest `fault_free_ua` of the cell at the corner |
| `logic`, `current` | `yes` where the vector detects the fault by that rule, `no` otherwise |

`sharq coverage` reads the files of the corners present and counts, for each cell and corner, the faults that at least one vector detects by logic and by current. It names every fault that a rule leaves undetected. A corner without a file is named and left out. A file is refused when it lacks a device or vector that `study_rows.csv` lists (the message names the first missing row), holds a row twice or a row that the listing does not have, or holds a limit or a flag that disagrees with the rules. The stuck-open faults are counted in a section of their own, by the pairs of vectors that detect them (see Stuck-open faults, Detection).

The level of one contention row is compared with a hand calculation in `a_contention_level_matches_the_divider_of_its_two_paths`, where MP0 and the MN1 and MN2 stack of sg13g2_nand2b_1 (MN2 stuck on at A_N=0 B=0 and 1.2 V) are each run alone with their drain held at a probe voltage, the probe moves to the level of the divider of their two on-resistances until it settles, and the settled level (0.8527 V, from a first estimate of 0.697 V at VDD/2) must lie within 1% of the supply of `level_v` (0.8528 V), with the MP0 current there (147.47 µA) within 1% of `supply_ua` (147.43 µA).

### Measured coverage

The committed `reports/stuck_on_CORNER.csv` come from one run of `sharq stuck on` with the code of commit bb8a6ef on 2026-12-22, restricted to 6 of the 8 cores (`taskset -c 2-7`). Its 208 ngspice processes (184 faults and 24 fault-free cells) wrote 532 rows at each corner in 4.7 s, 27.6 CPU-seconds in all. A rerun of sg13g2_nand2b_1 with `--jobs 1` gave the same files byte for byte. The faults that at least one vector detects by logic:

| Cell | Faults | 1.2 V to 0.8 V | 0.6 V |
|---|---|---|---|
| sg13g2_a221oi_1 | 10 | 5 (MN0 to MN4) | 5 (MN0 to MN4) |
| sg13g2_inv_8 | 2 | 1 (MN0) | 1 (MP0) |
| sg13g2_mux2_1 | 12 | 6 (MN0 to MN5) | 6 (MN1 to MN4, MP0, MP5) |
| sg13g2_nand2b_1 | 6 | 3 (MN0, MP0, MP2) | 3 (MP0, MP1, MP2) |
| sg13g2_nor3_2 | 6 | 3 (MN0 to MN2) | 3 (MN0 to MN2) |
| sg13g2_xor2_1 | 10 | 5 (MN0 to MN4) | 5 (MN0 to MN2, MP2, MP4) |

Every fault of every cell is detected by current at every corner, with a wide margin. The fault with the smallest current at its best vector still draws 5.4 × 10⁴ times its limit at 1.2 V (sg13g2_mux2_1 MN2) and 6.2 × 10³ times at 0.6 V (sg13g2_mux2_1 MN4), while no row below its limit comes above 0.15 of it.

By logic, exactly half of the faults are detected at every corner, but which half depends on the supply. A stuck-on device fights the network that should drive its net, and the stronger side sets the level. From 1.2 V to 0.8 V the NMOS side wins these fights except where it has more devices in series than the PMOS side, as in sg13g2_nand2b_1, whose MN1 and MN2 stack loses to the single MP0 or MP2. At 0.6 V the PMOS gains on the NMOS. The contention level of sg13g2_inv_8 with both devices on rises from 0.361 V at 1.2 V (30% of the supply) to 0.372 V at 0.6 V (62%), so at 0.6 V its MP0 fault is seen and its MN0 fault is not. The same swap happens in the two inverters of sg13g2_mux2_1 (MN0 and MP0, MN5 and MP5) and in the input inverter of sg13g2_nand2b_1 (MN0 and MP1), and sg13g2_xor2_1 shows MP2 and MP4 in place of MN3 and MN4. sg13g2_a221oi_1 and sg13g2_nor3_2, whose PMOS sit in stacks of three, keep their NMOS faults. At 0.6 V the contention level nearest VDD/2 lies 72 mV from it (sg13g2_mux2_1 MN5), so detection by logic there rests on a small margin.

## Stuck-open faults

A stuck-open transistor cannot conduct at all (Section 3 of the reference paper). `sharq stuck open` injects this fault into one device of a cell at a time, on every device of the six cells, and runs every ordered pair (v1, v2) of distinct input vectors at each corner. That is n(n − 1) pairs with n = 2^inputs, so 992 pairs for each device of sg13g2_a221oi_1 and 11,124 pairs a corner over the six cells. A pair exposes the fault when the cell output, one clock period after the inputs switch from v1 to v2, lies on the other side of VDD/2 from the fault-free output. Where the fault leaves a net floating with a wrong level, the run also gives the time for which that net holds it.

### The fault

The device's source terminal (the third node of its netlist line) is moved onto a private node of its own, `open_MN0` for MN0. Its gate and drain stay where they were, so the device still loads its nets with its gate and drain junction, but its channel connects the drain to nothing. `Cell::with_source_cut` makes the faulty copy and refuses a device that the cell does not have. Tying the gate to the off rail instead is not used, because the channel's subthreshold current then stays, and on sg13g2_nand2b_1 with MP0 (A_N=0 B=1 → A_N=0 B=0 at 1.2 V) it shortens the time of Y to VDD/2 by a factor of 2.38, from 180.4 µs to 75.7 µs (`tests/cases/stuck_open/figures/nand2b_1_MP0_cut_against_tie.sp` of commit f7ac1f7, run with ngspice-45).

### The testbench

The faulty cell is emitted flat, as for the critical charge, and its output drives one sg13g2_inv_1.

| Item | Setting |
|---|---|
| Inputs | PWL sources that hold v1, then ramp to v2 from 100 ps to 131 ps (an 18.6 ps 20–80% slew, the kit's smallest index), so they cross 50% at 115.5 ps. Only the inputs that differ between v1 and v2 move |
| Start | The operating point at v1 |
| Horizon | 10 ms, with the run ending 10 ns later so that every measure at 10 ms has a time point. A pair that leaves no net floating at v2 stops at twice the detection time instead, because the intact part of the cell then drives every net and nothing later can change the detection |
| Time step | A breakpoint every picosecond across the input ramp, with one at the 50% crossing, because the coupling of the edge sets the level a floating net starts its hold from. After the ramp the step is at most the hold step, 5 µs (`--hold-step`, fixed below), and over the first 100 µs after the input's 50% crossing it is also held to a share hold step / 100 µs (5%) of the time since that crossing, by the breakpoints of a PWL source that drives nothing |
| Integration | Gear's method with `reltol=1e-5`, `vntol=1e-8` and `abstol=1e-14` |
| Processes | All pairs of one fault that start from the operating point run in one ngspice process, a `.control` block with `alterparam` of the input levels, `reset` and `tran` for each pair |

The trapezoidal rule rings about a slow leakage ramp, and the last crossing of a level, which a holding time takes, can then fall on a ring: sg13g2_xor2_1 with MP4 cut (A=0 B=0 → A=1 B=0, X to |Vtn| at 1.2 V) gave 1.98, 1.91, 1.87 and 1.90 µs at hold steps of 10, 5, 2.5 and 1.25 µs with `xmu=0.45`. The tolerances are tight because charge sharing can leave a net a few millivolts short of a level, from where leakage moves it on by about 2 mV a microsecond. With the default `reltol=1e-3` the level carried an error of about 0.1 mV, and the time of the same row came out 2.7% apart between two decks of the same circuit. `abstol` stays at 1e-14, because at 1e-15 a short run of sg13g2_a221oi_1 with MP2 cut (A1=0 A2=1 B1=1 B2=1 C1=1 → A1=1 A2=0 B1=1 B2=0 C1=1, 1.2 V), where three inputs switch at once, stopped with "Timestep too small". The ramp grid is needed for the same reason: with ngspice's own step control across the edge, net3 of sg13g2_xor2_1 (MP2 cut, A=0 B=0 → A=0 B=1) started its hold at 0.127 V instead of the 0.182 V that a 0.1 ps step gives, and every time of the row moved by about 6%. `--hold-step` takes 0.2 µs to 100 µs. At 0.1 µs ngspice stops the held_01 deck of sg13g2_inv_8 with MN0 cut at typ_1p20V_25C with "Timestep too small" (`sharq --jobs 2 stuck open --cell sg13g2_inv_8 --corner typ_1p20V_25C --hold-step 1e-7` on commit 9eb5f41), and the error names that phrase before the failed measures that follow from it. The figures of this paragraph come from probes made while these settings were chosen, on code between commits de01eff and 83ff90c that was not committed.

The graded step is needed for short holding times. With a uniform step alone, the time of sg13g2_mux2_1 (MP4 cut, net5) to |Vtn| at 1.0 V, about 12 µs, moved by 0.77% when the step was halved from 2.5 µs, because only a few steps fall before the crossing (see The hold step).

Every run of a process prints its own sentinel (the supply at the last time point) and its end time. A run whose sentinel is missing, that ends before the horizon, or whose log says "Timestep too small" or "aborted", fails the whole job. A crossing measure that finds no crossing must be named as failed in the log, otherwise the job fails too. The decks are written to `build/runs/PID/stuck_open/CORNER/CELL/DEVICE/`, with one folder a process (`op` and `held_NN`).

### Pairs that start from a held level

Where the fault already leaves a net floating at v1, the level of that net at v2 depends on the vectors that came before the pair, and the operating point at v1 gives only the level that leakage reaches after unlimited time. Such a pair runs twice, once with the floating nets set to VDD and once with them set to 0 (`.ic`, released when the transient starts). It detects the fault only when both runs detect it. A net counts when it floats at v1 in the faulty cell, whatever level its floating gate nets hold, and the fault-free cell drives it at v1. Nets that also float in the fault-free cell, such as a stack node between two off devices, start from the operating point. Because `.ic` cannot change inside a loop, the pairs of one fault whose v1 floats the same nets run in a process of their own, with both levels.

For example, sg13g2_a221oi_1 with MP0 (the PMOS gated by A1) cut floats Y, net1 and net3 at 01000 (A1 A2 B1 B2 C1). For 01000 → 01100 at 1.2 V, the run held high keeps Y at 1.31 V one clock period after the edge, on the side of the fault-free 1, and misses the fault. The run held low keeps Y at 0.18 V and detects it. The pair counts as not detecting (test `a221oi_a1_pmos_cut_misses_01000_to_01100_from_both_held_levels`).

### Detection

A run detects the fault when the cell output at 115.5 ps + T lies on the other side of VDD/2 from the fault-free output at v2, which is the operating point of the fault-free cell at v2. T is the corner's clock period, the window of the critical-charge search (see the table under Critical charge). It is measured once a run from the chain delay behind sg13g2_inv_1 at depth 4, at the corner and at 1.2 V. A fault is detected when at least one pair detects it.

### Holding times

The nets watched at v2 are those that the fault leaves floating there: they float in the faulty cell whatever level its floating gate nets hold, and the fault-free cell drives them. The output and internal nets count alike, such as net2 of sg13g2_nand2b_1 with MN0 cut. A hold row is written for a watched net whose level at the input's 50% crossing (`held_v`) lies on the other side of VDD/2 from its fault-free level at v2. A net held high where the fault-free level is low discharges, and one held low where it is high charges.

Each hold row carries two holding times, counted from the input's 50% crossing:

| Level | Discharge | Charge |
|---|---|---|
| VDD/2 | `half_s` | `half_s` |
| Threshold (`threshold_v`) | VDD − \|Vtp\| | \|Vtn\| |

The thresholds are measured by `stuck::vth` in the same run, once for tt at 25 °C (see Threshold voltages), so the discharge thresholds are 0.7493 V, 0.5493 V, 0.3493 V and 0.1493 V at 1.2, 1.0, 0.8 and 0.6 V, and the charge threshold is 0.4532 V. At 1.2 V and 1.0 V a net passes its threshold before VDD/2, and at 0.8 V and 0.6 V after it, so no level is taken to come first.

A holding time ends where the net passes the level for good. The time is that of the last crossing before 10 ms (`WHEN ... CROSS=LAST`), and it counts only when the net lies past the level at 10 ms. A coupling dip that crosses the level and recovers is therefore no crossing. sg13g2_nand2b_1 with MN0 cut shows one at 1.2 V (A_N=1 B=0 → A_N=1 B=1, held high): net2 dips below 0.7493 V as B rises and Y falls, then holds 1.10 V for the rest of the horizon. Taking the first crossing would give it a holding time of 140.6 ps (`tests/cases/stuck_open/figures/nand2b_1_MN0_net2_dip.sp` of commit f7ac1f7, run with ngspice-45, which also measures the 1.10 V at 10 ms). A net that already lies past the level at the 50% crossing and stays there holds it for no time (0 s). Each time has a status:

| Status | Rule | Time |
|---|---|---|
| `crossed` | The net lies past the level at 10 ms | Seconds from 115.5 ps |
| `settles_short` | The net lies on its held side at 10 ms and moves by less than 1% of VDD between 9 ms and 10 ms | Empty, and `end_v` gives the settled level |
| `beyond_horizon` | The net lies on its held side at 10 ms and still moves by 1% of VDD or more between 9 ms and 10 ms | Empty |

A net that ends past the level without a measured crossing from its held side is refused, and the job fails.

Some internal nets lose their level within picoseconds. These are stack nodes that float at v1 without the fault, so they start at the leakage level of the operating point, and at v2 a device that turns on connects them to the floating output. Charge sharing then pulls them to the output's level as the inputs switch. An example is net1 of sg13g2_nand2b_1 with MP0 cut, A_N=1 B=0 → A_N=0 B=0 at 1.2 V, which crosses VDD/2 59.7 ps after the input. These times are reported as measured, and they are often the shortest of a fault.

Note that ngspice 45 mishandles `FROM` in a WHEN measure: with it, `CROSS=LAST` misses a crossing, and `CROSS=1` interpolates a crossing from the wrong interval (125.4 ps where the time points give 127.3 ps, on sg13g2_nand2b_1 with MN2 cut in `tests/cases/stuck_open/figures/nand2b_1_MN2_net1_from.sp` of commit f7ac1f7, run with ngspice-45). The crossing measures therefore use `TO` alone.

### The hold step

The hold step was fixed by `sharq stuck converge`, which reruns every row of the four published hold samples at a ladder of hold steps and compares each holding time with the one at half the step. A time that crosses at one step and not at the other counts as a failure. Halving the chosen step must move no holding time of the sample by more than 0.5%.

| Hold step | Halved to | Times compared | Largest change | Where |
|---|---|---|---|---|
| 40 µs | 20 µs | 80 | 6.903% | sg13g2_xor2_1 MP4, A=0 B=0 → A=1 B=0, X to the threshold at 1.2 V |
| 20 µs | 10 µs | 80 | 0.780% | the same time |
| 10 µs | 5 µs | 80 | 0.534% | the same time |
| 5 µs | 2.5 µs | 80 | 0.362% | the same time (1.963 µs, then 1.956 µs) |
| 2.5 µs | 1.25 µs | 80 | 0.171% | the same time |

The table comes from `sharq stuck converge --results build/results_open` on the samples of the full run below, with the code of commit 83ff90c (73 rows, 80 finite times, 62 s on 8 cores). Halving 10 µs moves this time by 0.534%, so the default hold step is 5 µs. The time is that of X of sg13g2_xor2_1 creeping the last 2.5 mV to |Vtn| after charge sharing, at about 2 mV a microsecond, which makes it the time of the sample most sensitive to the step. Before the grading was added, a full run at a uniform 2.5 µs step moved a time by 0.77% when the step was halved to 1.25 µs (sg13g2_mux2_1 MP4 net5 at 1.0 V). That run took 64 min 48 s on 8 cores, and its code was not committed. On sg13g2_nor3_2 with MN0 cut, 000 → 100 at 1.2 V, the time of Y to VDD − |Vtp| is 185.2 µs at 5 µs, where the plan's uniform 50 µs step gives 181.6 µs (`tests/cases/stuck_open/figures/nor3_2_MN0_Y_hold_5us.sp` and `tests/cases/stuck_open/figures/nor3_2_MN0_Y_hold_50us.sp` of commit f7ac1f7, run with ngspice-45).

### Files

`sharq stuck open` writes four files for each corner into `--out` (default `build/results`). Each file starts with a generator line that names the hold step, the grading and the horizon. A run of some cells keeps the rows of the other cells already in a file, and refuses a file whose rows of other cells were made with other settings. Only the settings in the parentheses of the generator line are compared, never the version, commit or corner, and every file that a run will merge with is read and compared before the first simulation. Every file is written through a temporary file and a rename. A file that does not parse, or whose times contradict their statuses, is refused with its file and line before any simulation starts. As in `thresholds.csv`, comment lines may stand above the generator line but not between it and the header.

| File | Rows |
|---|---|
| `stuck_open_pairs_CORNER.csv` | One for each run of a pair: `cell,device,v1,v2,start,output_v,fault_free_v,detects`. `start` is `op`, or `high` and `low` for the two runs from held levels |
| `stuck_open_hold_CORNER.csv` | One for each hold row: `cell,device,v1,v2,start,held_nets,net,direction,held_v,fault_free_v,threshold_v,half_s,threshold_s,end_v,half_status,threshold_status`. `held_nets` names the nets that a run from a held level starts at VDD or 0, separated by spaces, and is empty for a run from the operating point |
| `stuck_open_CORNER.csv` | One for each fault: `cell,device,pairs,detecting_pairs,detected,first_detecting_pair,shortest_half_s,shortest_half_pair,shortest_threshold_s,shortest_threshold_pair` |
| `hold_sample_CORNER.csv` | The hold rows that the independent rerun replays, with the columns of the hold file |

Vectors are written as `A_N=0 B=1`, and a pair as `v1 -> v2`, with ` (high)` or ` (low)` for a run from a held level. Levels are in volts to the microvolt, times in seconds to six significant digits, and an empty field means none. `make publish` copies the summaries and samples into `reports/`. The pairs and hold files stay in `build/results`.

The sample is chosen for each cell at each corner by a fixed rule, so that the rerun gets leakage-governed times wherever the library has them:

1. The discharge with the shortest time longer than the corner's clock period. A row is ranked by the earlier of its two times, and ties go to the first row in the file.
2. The charge chosen the same way.
3. The internal net with the shortest such time among the remaining rows.
4. The first remaining row with a level that it does not cross.
5. For sg13g2_nor3_2, the row of MN0 cut, A=0 B=0 C=0 → A=1 B=0 C=0, on Y, at every corner.

Times within one clock period are passed over, because such a net has lost its wrong level before the next edge. Across the library, each corner's sample must hold a finite discharge, a finite charge and an internal net. When the corner's summary holds all six cells and the rule is not met, `sharq stuck open` fails and writes no sample for that corner. When it holds only some of the cells, the run says why no sample was formed, writes none, removes an earlier sample file of that corner (its rows of the cells just run are out of date) and exits 0. A cell alone cannot always meet this rule (sg13g2_inv_8 crosses no level at any corner, and sg13g2_nand2b_1 has no finite discharge at 0.8 V and 0.6 V).

### Results

The committed `reports/stuck_open_CORNER.csv` and `reports/hold_sample_CORNER.csv` come from one run of `sharq stuck open --out build/results_open` with the code of commit 83ff90c, on 8 cores: 58,828 runs in 31 min 55 s, 14,291 CPU-seconds in all (0.24 s a run). Other runs shared the machine during it. 3583 of the 11,124 pairs of a corner run from both held levels, which adds 14,332 runs over the four corners:

| Cell | Pairs a corner | From held levels |
|---|---|---|
| sg13g2_a221oi_1 | 9920 | 3069 |
| sg13g2_mux2_1 | 672 | 336 |
| sg13g2_nor3_2 | 336 | 98 |
| sg13g2_xor2_1 | 120 | 48 |
| sg13g2_nand2b_1 | 72 | 30 |
| sg13g2_inv_8 | 4 | 2 |

Every stuck-open fault of the six cells is detected at every corner. The detecting pairs hardly change with the supply:

| Cell | Faults detected | Detecting pairs, 1.2 V | 1.0 V | 0.8 V | 0.6 V |
|---|---|---|---|---|---|
| sg13g2_a221oi_1 | 10 of 10 | 678 of 9920 | 678 | 681 | 683 |
| sg13g2_mux2_1 | 12 of 12 | 108 of 672 | 108 | 108 | 108 |
| sg13g2_xor2_1 | 10 of 10 | 22 of 120 | 22 | 22 | 22 |
| sg13g2_nor3_2 | 6 of 6 | 24 of 336 | 24 | 24 | 24 |
| sg13g2_nand2b_1 | 6 of 6 | 12 of 72 | 12 | 12 | 12 |
| sg13g2_inv_8 | 2 of 2 | 2 of 4 | 2 | 2 | 2 |

The shortest holding time of each cell, to VDD/2 and to the threshold, is that of the summaries, over all faults and hold rows (– where no row crosses):

| Cell | 1.2 V | 1.0 V | 0.8 V | 0.6 V |
|---|---|---|---|---|
| sg13g2_a221oi_1 | 15.7 ps / 0 ps | 19.9 ps / 5.4 ps | 30.8 ps / 39.2 ps | 85.9 ps / 4.8 µs |
| sg13g2_mux2_1 | 13.5 µs / 9.3 µs | 13.3 µs / 11.7 µs | 12.6 µs / 14.8 µs | 11.3 µs / 18.9 µs |
| sg13g2_xor2_1 | 36.8 ps / 17.7 ps | 90.6 ps / 49.3 ps | 532 ps / 2.73 ns | 6.48 ns / – |
| sg13g2_nor3_2 | – / 0.7 ps | – / – | – / – | – / – |
| sg13g2_nand2b_1 | 59.7 ps / 41.9 ps | 109 ps / 80.3 ps | 444 ps / 1.94 ns | 4.75 ns / 973 ns |
| sg13g2_inv_8 | – / – | – / – | – / – | – / – |

Most of these are the charge-sharing times described above, which grow from picoseconds at 1.2 V to nanoseconds at 0.6 V as the devices that share the charge weaken. The times that leakage sets are those longer than one clock period:

| Cell | 1.2 V | 1.0 V | 0.8 V | 0.6 V |
|---|---|---|---|---|
| sg13g2_a221oi_1 | 6.7 µs / 1.25 ns | 4.1 µs / 1.91 ns | 2.0 µs / 11.8 µs | 11.8 ns / 4.8 µs |
| sg13g2_mux2_1 | 13.5 µs / 9.3 µs | 13.3 µs / 11.7 µs | 12.6 µs / 14.8 µs | 11.3 µs / 18.9 µs |
| sg13g2_xor2_1 | 231.0 µs / 2.0 µs | 181.3 µs / 68.1 µs | 138.9 µs / 359.5 µs | 96.5 µs / – |
| sg13g2_nor3_2 | – / 185.2 µs | – / – | – / – | – / – |
| sg13g2_nand2b_1 | 153.9 µs / 76.1 µs | 147.8 µs / 108.2 µs | 135.6 µs / 203.2 µs | 114.1 µs / 973 ns |
| sg13g2_inv_8 | – / – | – / – | – / – | – / – |

A few rows of this table are still nanosecond charge-sharing events just longer than the period (sg13g2_a221oi_1 at 1.2, 1.0 and 0.6 V). The 2.0 µs of sg13g2_xor2_1 at 1.2 V is the creep of X over its last 2.5 mV to |Vtn| described under The hold step. The leakage-governed times to VDD/2 fall as the supply drops, by 1.2 to 2.4 times from 1.2 V to 0.6 V (sg13g2_mux2_1 13.5 to 11.3 µs, sg13g2_nand2b_1 153.9 to 114.1 µs, sg13g2_xor2_1 231.0 to 96.5 µs). The times to the threshold grow instead, because the threshold moves away from the held level as VDD − |Vtp| and |Vtn| approach and pass VDD/2 (sg13g2_mux2_1 9.3 to 18.9 µs, sg13g2_nand2b_1 76.1 µs at 1.2 V to 203.2 µs at 0.8 V). Below 0.8 V, several nets settle short of the threshold and give no time. sg13g2_nor3_2 with MN0 cut settles at 0.660, 0.586, 0.512 and 0.435 V, so it crosses VDD − |Vtp| at 1.2 V only. sg13g2_inv_8 crosses nothing: with MN0 cut, Y still holds 1.194 V after 10 ms at 1.2 V. Its two faults are detected by the output alone.

The hold files hold 4493, 4514, 4520 and 4523 rows at 1.2, 1.0, 0.8 and 0.6 V, of which 633, 775, 633 and 506 cross both levels. The samples hold 20, 19, 17 and 17 rows.

## Which cells to trust

`sharq summary` brings the three kinds of result together, one section a supply from the highest down, into `summary.md` beside the results (`reports/summary.md` after `make publish`). Each section opens with the cells that survive every LET asked for and those that do not, and then gives one row a cell, in the order of the ranking at that supply:

| Column | Source |
|---|---|
| Least critical charge, critical LET | `qcrit_fc` and `let_crit` of the cell's weak spot in `set_CORNER.csv` |
| Survives LET L | Whether a strike of LET L deposits less than the least critical charge, one column for each `--let` (1 and 3 MeV·cm²/mg by default, the two values of the reference paper) |
| Nodes, Masked, Late | The cell's rows in `set_CORNER.csv` and how many of them are masked or late (see Critical charge) |
| Stuck-open detected | Devices of the cell that some pair detects, from `stuck_open_CORNER.csv` |
| Stuck-on by logic, by current | Devices of the cell that some vector detects, from `stuck_on_CORNER.csv` |
| Shortest hold to VDD/2, to threshold | The least `shortest_half_s` and `shortest_threshold_s` over the cell's faults in `stuck_open_CORNER.csv` |

Below the table stands the weak-spot sentence of each cell, written by the same code as in `ranking.md`. The deposited charge is 10.8 fC/µm per MeV·cm²/mg times the collection depth of the rows, so at 2 µm LET 1 deposits 21.6 fC and LET 3 deposits 64.8 fC. A deposit equal to the least critical charge counts as a flip, because `qcrit_fc` is a charge that was seen to propagate. Every row of the results must give the same collection depth.

The three files of a corner are read and checked as `rank` and `coverage` check them. A corner that has none of them is named in the report and left out, while one that has only some of them, a file that does not parse, or a file that lacks a row or holds one too many is refused. A corner that `--corner` names must have its files.

On the committed results (`make publish` with the code of commit a561364), sg13g2_inv_8 is the only cell that survives LET 3 at 1.2, 1.0 and 0.8 V, and at 0.6 V it survives LET 1 only (44.89 fC against 21.6 fC). No other cell survives LET 3 at any supply. The five small cells survive LET 1 at 1.2 V. At 1.0 V sg13g2_xor2_1 (21.58 fC) and sg13g2_a221oi_1 (18.49 fC) fall below the 21.6 fC of LET 1, and at 0.8 V and 0.6 V all five do. Every stuck-open fault is detected at every supply, exactly half of each cell's stuck-on faults are detected by logic, and all of them by current.

## Liberty

`sharq liberty` characterises an NLDM Liberty library of the six cells at typ_1p20V_25C, the only corner whose grid is defined so far. Every cell is emitted flat from the kit's CDL and SPICE netlists, as in the other testbenches, with the models of `cornerMOSlv.lib` at the corner. Each cell is written as a whole one-cell library (a fragment, `build/lib/cells/typ_1p20V_25C/CELL.lib`), because OpenSTA crashed on a bare cell group and Yosys read none of it (design review U2). `sharq liberty merge` joins the cell groups under the common header into `build/lib/sharq_sg13g2_typ_1p20V_25C.lib`, and `sharq liberty` does so at its end. The library of a run of commit 5efb3a79d119 is committed under `lib/` and judged by signoff in every CI run (see What signoff found on this library). The lower supplies have none, and it has no energy tables (see `signoff/pending`).

### Arcs

The arcs come from each output's truth table, not from a list. For every input pin, each level of the other inputs at which the pin's two levels give different outputs is a side state. At that state `timing_sense` is positive when the output follows the pin and negative when it inverts it.

| Cell | Side states | Binate pins |
|---|---|---|
| sg13g2_a221oi_1 | A1, A2, B1, B2: 3 each; C1: 9 | none |
| sg13g2_mux2_1 | A0, A1, S: 2 each | S |
| sg13g2_xor2_1 | A, B: 2 each | A, B |
| sg13g2_nor3_2 | A, B, C: 1 each | none |
| sg13g2_nand2b_1 | A_N, B: 1 each | none |
| sg13g2_inv_8 | A: 1, with no side input | none |

Each state with a side input gets a `timing()` group with `when` (such as `A2&!B1&!B2&!C1`) and `sdf_cond` (`(A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0 && C1 == 1'b0)`). Every pin also gets one default group without `when`, whose sense is `non_unate` where its states disagree. Each delay entry of the default group is the largest delay of the states at that point, and each transition entry the largest transition. Taking the transition of the state with the largest delay instead makes the table jump where two states' delays cross. In a run of uncommitted code before commit 205641b, sg13g2_mux2_1 A0 rising at 2.42 ns and 29 fF gave X transitions of 171.5 ps and 155.8 ps at delays 0.02 ps apart, and the refinement of that group could not converge. The 37 side states of the six cells make 74 arc edges, one for each state and input edge.

### Tables

`cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` are tables over input slew (`index_1`) and output load (`index_2`). The start grid has 7 points on each axis in equal ratios between the ends of the kit's index: input slew from 18.6 ps to 2.5074 ns, and load from 1 fF to 0.3 pF times the drive strength in the cell's name (0.6 pF for sg13g2_nor3_2, 2.4 pF for sg13g2_inv_8). Every index value is rounded to six significant digits before it is run, so each written index is exactly the point that was simulated.

The testbench holds the side inputs at their levels, drives the pin with a straight ramp from 20 ps whose 20% to 80% time is the index slew (the full ramp lasts slew/0.6), and loads the output with a capacitor. The transient starts from the operating point and stops once the output has passed its far slew level by half the remaining swing. Delay is taken from the input's 50% crossing to the output's, and transition between the output's 20% and 80% crossings, the levels of the kit's header. All points of one arc edge run in one ngspice process, with the ramp and the load altered in place, because a reset of the circuit costs as much as a run.

The grid of one arc and output edge is shared by all of its side states, so that the default group is taken entry by entry. Each round runs every grid point and every midpoint that has not been run yet: the midpoint of each slew interval at every load, of each load interval at every slew, and the centre of each cell of the grid. A midpoint misses when bilinear interpolation of the table lies more than 2% or 1 ps from its direct run, for any state or for the default entries. A slew interval's missed midpoint adds its slew to the axis, a load interval's adds its load, and a missed centre whose coordinates neither adds both. The rounds go on until no midpoint misses, for at most 6 rounds and 20 points an axis. A group that does not converge within these counts fails its cell, which then gets no fragment. The design review's probe of sg13g2_a221oi_1 on the kit's own index missed 5 of 72 centres by up to 6.8% (R8), and the start grid here misses in most intervals, so every group of the run below needed more points.

| Cell | Grids after refinement (slews × loads) | Rounds | Points run | Worst midpoint |
|---|---|---|---|---|
| sg13g2_a221oi_1 | 11×8 to 13×12 | 2 to 3 | 21,006 | −1.99% (A2 to Y rise, delay at 1.457 ns and 31.1 fF) |
| sg13g2_mux2_1 | 8×8 to 11×10 | 2 | 3,848 | −1.97% (S to X rise, delay at 352 ps and 4.6 fF) |
| sg13g2_xor2_1 | 10×11 to 15×12 | 2 to 4 | 4,432 | +2.60%, 0.99 of its bound (B to X rise, transition at 68.7 ps and 1.8 fF) |
| sg13g2_nor3_2 | 11×11 to 16×15 | 2 to 3 | 3,806 | −1.93% (B to Y fall, delay at 644 ps and 36.2 fF) |
| sg13g2_nand2b_1 | 9×7 to 13×13 | 2 to 3 | 1,732 | −1.99% (B to Y rise, delay at 1.457 ns and 62.6 fF) |
| sg13g2_inv_8 | 13×16 and 13×14 | 3 | 1,450 | −1.94% (A to Y fall, delay at 284 ps and 22.3 fF) |

These figures are from the run of `sharq liberty` on commit d2c5f38 on 8 cores, which took 5 min 50 s (40.5 CPU-minutes) for 36,274 points, not counting the points of a second pass. `sharq liberty` prints the side states, grid, added points, rounds, runs and worst midpoint of every group.

### Simulator settings

The arc decks use Gear integration with `reltol=1e-4`, `abstol=1e-12` and `vntol=1e-6`. The largest time step of a point is its output transition over 50. The transition comes from a coarse run of the same point (a step of a quarter of the ramp, `reltol=1e-3`), which only sizes the step. At a slow input and a small load the coarse run can take steps longer than the output's whole edge. On sg13g2_mux2_1 S at 2.5074 ns and 1.8 fF it gave 377 ps for an edge of 27 ps, in the convergence study of uncommitted code between commits 205641b and d2c5f38. A point whose step exceeds 1.5 times its measured transition over 50 therefore runs again with a step from that transition, for at most three passes.

These settings are fixed by a convergence study, `sharq liberty converge`. It runs the start grid and all of its midpoints (169 points) of every arc edge at the settings above and at half the step with tolerances a tenth as wide (transition over 100, `reltol=1e-5`, `abstol=1e-13`, `vntol=1e-7`), and fails when an entry moves by more than 0.5%. On commit d2c5f38 it compared 25,012 entries of the 74 arc edges in 5 min 18 s on 8 cores:

| Cell | Entries | Largest change | Where |
|---|---|---|---|
| sg13g2_a221oi_1 | 14,196 | 0.374% | C1 rise at A1=0 A2=0 B1=0 B2=0, delay at 30.4 ps and 300 fF |
| sg13g2_mux2_1 | 4,056 | 0.226% | A0 rise at A1=0 S=0, delay at 30.4 ps and 208 fF |
| sg13g2_xor2_1 | 2,704 | 0.431% | A rise at B=0, delay at 95.4 ps and 208 fF |
| sg13g2_nor3_2 | 2,028 | 0.314% | A rise at B=0 C=0, delay at 42.1 ps and 600 fF |
| sg13g2_nand2b_1 | 1,352 | 0.291% | A_N rise at B=1, delay at 68.7 ps and 208 fF |
| sg13g2_inv_8 | 676 | 0.221% | A rise, delay at 18.6 ps and 656 fF |

Before the rerun of coarse steps was added, the same study moved the transition of sg13g2_mux2_1 S at 2.5074 ns and 1.8 fF by 5.4% (uncommitted code between commits 205641b and d2c5f38).

### Starting state

Every point of a table starts from the operating point of its first vector, as NLDM characterisation of the kit's cells conventionally does. In a circuit the preceding edge of the same pin leaves the nets between series devices elsewhere, so an edge that follows it closely can be faster or slower than the table says. The spread was measured at ten points with decks of their own, which place the kit's subcircuits from `sg13g2_stdcell.spice` with the models, tolerances, ramps and thresholds of the arc decks. Each deck runs the point twice: from the operating point, with the ramp at 20 ps as in the arc decks, and after the opposite edge, with the measured ramp starting 1 ns after the opposite ramp ends. At 2.5074 ns and the largest load the gap is 4 ns, because the output of the opposite edge needs up to 3.0 ns there to come within 1% of its rail.

| Point | Delay from the operating point | Delay after the opposite edge | Difference | Transition from the operating point | Transition after the opposite edge | Difference |
|---|---|---|---|---|---|---|
| sg13g2_a221oi_1 A1 fall at A2=1 B1=0 B2=0 C1=0, 18.6 ps, 1 fF | 83.43 ps | 74.48 ps | −10.73% | 47.63 ps | 47.66 ps | +0.07% |
| the same, 2.5074 ns, 300 fF | 2935.39 ps | 2924.65 ps | −0.37% | 3061.50 ps | 3062.82 ps | +0.04% |
| sg13g2_xor2_1 A fall at B=1, 560 ps, 2.3 fF | 171.51 ps | 166.11 ps | −3.15% | 110.89 ps | 115.40 ps | +4.07% |
| the same, 2.5074 ns, 300 fF | 2569.96 ps | 2567.29 ps | −0.10% | 2491.04 ps | 2491.63 ps | +0.02% |
| sg13g2_nand2b_1 B rise at A_N=0, 18.6 ps, 1 fF | 37.73 ps | 36.32 ps | −3.75% | 22.37 ps | 22.30 ps | −0.34% |
| the same, 2.5074 ns, 300 fF | 2171.45 ps | 2170.52 ps | −0.04% | 1737.24 ps | 1737.58 ps | +0.02% |
| sg13g2_nor3_2 A fall at B=0 C=0, 18.6 ps, 1 fF | 63.21 ps | 58.17 ps | −7.97% | 38.86 ps | 38.86 ps | +0.01% |
| the same, 2.5074 ns, 600 fF | 3275.65 ps | 3270.72 ps | −0.15% | 3652.32 ps | 3652.68 ps | +0.01% |
| sg13g2_mux2_1 S rise at A0=0 A1=1, 18.6 ps, 1 fF | 78.82 ps | 77.68 ps | −1.45% | 19.19 ps | 19.19 ps | −0.00% |
| the same, 2.5074 ns, 300 fF | 1263.66 ps | 1263.62 ps | −0.00% | 1212.00 ps | 1212.04 ps | +0.00% |

A fast edge into a stack moves most. After A1 rose, the nets between the series pull-up devices of sg13g2_a221oi_1 (net1 and net3) are still at 0.48 V and 0.47 V instead of the 0.22 V and 0.21 V of the operating point, so the output rises 10.7% sooner. The stack of sg13g2_nor3_2 behaves alike (0.44 V and 0.46 V against 0.19 V and 0.21 V). Transitions move by less than 0.4%, except the rise transition of sg13g2_xor2_1 at 560 ps and 2.3 fF, which is 4.1% longer. At the largest slew and load every figure moves by less than 0.4%. You should therefore allow up to about 11% on the delay of a fast edge that follows an edge of the same pin within 1 ns. The spread has no bound, and the library keeps the convention.

These figures come from `cargo test --release --locked --test starting_state -- --nocapture` on commit 1f3cb92, which runs the decks of `tests/cases/liberty/starting_state/` and prints the table with the levels of the internal nets. The test fails when a deck does not run, a measure misses, or the output after the opposite edge starts more than 1% of the supply away from its operating point. Halving the step with tolerances a tenth as wide moved no figure by more than 0.02%, and the column from the operating point lies within 0.02% of the library's entries at 18.6 ps and 1 fF (run of `sharq liberty` on commit 81841d6).

### Pin capacitance and leakage

`rise_capacitance` and `fall_capacitance` are the charge that the driver gives the pin, divided by the swing: the charge delivered on a rise and the charge returned on a fall. The pin is driven by a ramp of 18.6 ps (20% to 80%) with the output loaded by 1 fF. The charge is counted from the start of the ramp to 500 ps after its end, and every output must lie within 1% of the supply of its new level by then, so the charge of the output's swing through the gate-drain overlap is in it. Charge that floating internal nets draw later, through devices in weak inversion, is left out, because it does not load the driver's edge. On sg13g2_a221oi_1 B1 falling at A1=1 A2=1 B2=1 C1=0 the charge over the swing is 2.263 fF at the end of the window, and it still falls by 1.2% from there to 1 ns after the ramp and by 1.1% from 1 ns to 2 ns (`tests/cases/liberty/capacitance_settling/a221oi_1_B1_fall.sp` of commit 0b243ed, run with ngspice-45). Each value is the mean over every level of the other inputs, and `capacitance` is the mean of the two. A capacitance check of its own runs a known element in place of the pin, a B source that takes 3 fF on a rise and 5 fF on a fall, through the same measurement: it reads back 3.0000 fF and 5.0000 fF (`a_known_capacitance_reads_back_its_rise_and_fall_values`, run on commit d2c5f38), so a factor of 2 and an exchange of rise and fall are both caught. That test runs one deck an edge, because ngspice's `ddt` in a B source reads zero in the second transient of a deck.

`leakage_power` is the power that every source gives the cell at an operating point, for every input state, with a `when` that names every input. The inputs held high count too, because they feed the gate current of their devices, and so does the kit's leakage. On sg13g2_a221oi_1 with all inputs high, the supply alone gives 14 pW and the sources together 137 pW (signoff's `arcs` check on a library of uncommitted code before commit 205641b, which counted the supply alone). `cell_leakage_power` is the mean over the states. A second reading takes the mean power of every source over a 1 µs transient at the least and the largest state of sg13g2_a221oi_1: 109.694 pW and 184.279 pW both ways, and the check wants 2% (`leakage_of_two_states_agrees_with_the_transient_average_of_the_power_of_every_source`, run on commit d2c5f38). The two states differ by a factor of 1.68, so an exchange of their conditions fails it, as does a factor of 2.

### Header and cell attributes

The header repeats the kit's typ_1p20V_25C header as `kit` reads it: `delay_model`, `capacitive_load_unit`, the current, leakage, resistance, time and voltage units, every input, output and slew threshold, `slew_derate_from_library`, `nom_process`, `nom_temperature`, `nom_voltage` and the `operating_conditions` group that `default_operating_conditions` names. A test writes the header and reads it back equal to the kit's (`the_written_header_reads_back_as_the_kits`). The library is `sharq_sg13g2_typ_1p20V_25C`. Each table size gets its own `lu_table_template`, named by its size (`delay_template_13x10`) and indexed 1 to N on each axis, as the kit's library does. A single template without an index made `yosys-abc read_lib` crash and Yosys's `abc -liberty` stop (design review W1). Every committed fragment and the merged library are read by `yosys-abc read_lib`, Yosys and OpenSTA, and the half adder of the reference paper (`synth/half_adder.v`) is mapped onto the merged library with `abc -liberty LIB -script +strash;map;topo`, with no generic gate left (`every_committed_library_reads_in_abc_yosys_and_opensta_and_maps_the_half_adder`). Yosys's `stat` after that map on commit 0b243ed counts two sg13g2_inv_8, one sg13g2_nand2b_1 and one sg13g2_xor2_1. ABC refuses a library of fewer than three cell classes, so it does not map onto sg13g2_nand2b_1 and sg13g2_inv_8 alone ("Library with only 2 cell classes cannot be used").

Cell and pin names and directions are the kit's. Each output's `function` is the shorter of the least sum of products of its truth table and the complement of its complement's, in the kit's operators (`!((A1*A2)+(B1*B2)+C1)` for sg13g2_a221oi_1). A test holds every function to the same truth table as the kit's Liberty function (`functions_pins_directions_and_areas_are_the_kits`). `area` is the SIZE of the cell's MACRO in the kit's LEF. `cell_footprint` is the kit's footprint of the cell (such as `inv` for sg13g2_inv_8), because the repair steps of the OpenROAD flow of this kit swap cells only within a footprint. `max_transition` of each input is the largest slew of the grid (2.5074 ns), and `max_capacitance` of each output its largest load, so OpenSTA flags a use outside what was simulated. A fragment's first lines name `sharq liberty`, its version and the commit it was built from (with `-dirty` for uncommitted changes), the cell and corner, and a settings line that names the commit, every choice above and the critical-charge file with a hash of its bytes.

### Critical charge

Each output pin carries the cell's worst critical charge at the corner as four user attributes, defined at the top of the library:

| Attribute | Type | Value |
|---|---|---|
| `sharq_qcrit_fc` | float | The least critical charge of the cell (fC) |
| `sharq_let_crit` | float | Its critical LET (MeV·cm²/mg) |
| `sharq_weak_node` | string | The node that holds it |
| `sharq_weak_vector` | string | The input vector, such as `A1=0 A2=1 B1=0 B2=1 C1=0` |

They come from `reports/set_typ_1p20V_25C.csv` (`--results` names another folder). The file is checked first as `sharq rank` checks it: a cell that lacks a row that `sharq nodes` lists, holds one it does not list or holds one twice is refused before any arc runs. The weak spot is chosen by the ranking's own rule, the least charge with ties to the first in name order, and a unit test feeds unequal charges in both orders (`the_weak_spot_is_the_least_charge_in_either_order`). OpenSTA and Yosys read the attributes without a warning but keep none of them.

### Files

Each fragment is written through a temporary file as soon as its cell is done, so a stopped run keeps every finished cell. Its settings line names the commit of the binary, the start grid, the refinement limits, the simulator settings and the hash of the critical-charge file, and ends with a hash of the fragment's body. A rerun keeps a fragment only when its settings line equals the new run's and the body still matches its hash, and characterises the other cells; `--fresh` characterises every cell again. A fragment edited after it was written, made by another commit or written under another header is named and made again. A test stops a run after its first cell, reruns it, and finds the kept fragment byte-equal and both fragments read by Yosys (one cell each) and by OpenSTA with no warning, and the corner's library left unmerged (`fragments_read_in_yosys_and_opensta_and_a_stopped_run_keeps_its_finished_cell`).

A cell whose refinement still misses after `--rounds` rounds (6), or would need more than `--axis-points` points on an axis (20), fails alone. It is named with its worst midpoint at the end of the run, any older fragment of it is removed, the other cells are written, and the run exits non-zero. With `--axis-points 13`, sg13g2_nand2b_1 is written (at most 13 by 13 points) and sg13g2_inv_8 fails at A to Y rise, whose worst midpoint at 1.457 ns and 298 fF still lies 3.26% from its run (`a_cell_past_its_axis_limit_fails_alone_and_the_other_is_written`, run on commit 0b243ed). `sharq liberty merge`, and a run at its end, write the corner's library only when every cell of the study has a sound fragment. Otherwise the library is left unmerged and the missing or refused fragments are named. Run folders lie under `build/runs/PID/liberty/CORNER/CELL/`, one for each arc edge, round and pass, with `capacitance_PIN` and `leakage` beside them.

### Default arcs in static timing

The default group of a pin takes, entry by entry, the slowest of its side states (see Arcs), which signoff's `arcs` check asks for. At a binate pin the states differ in output edge, so for each output edge the default group holds the slower of two different input edges, and a path through the pin can be far slower in the default group than in the state it sensitises. OpenSTA times the default group beside the conditional ones, and takes the larger, unless default arcs are disabled. Where conditional arcs exist, set this before you time with the library:

```
set sta_cond_default_arcs_enabled 0
```

OpenSTA then times every state of the pin from its own conditional group, and a state that the side inputs cannot take drops out with its condition. A side input held constant by `set_case_analysis` already disables the default group whatever the variable says, because OpenSTA drops an unconditional arc when a conditional arc between the same pins is true. The variable matters where the side input is timed as well, as in an adder. A tool that reads only the default groups gets the slowest state of every binate pin, which is pessimistic but never optimistic.

The test `opensta_without_default_arcs_agrees_with_ngspice_on_the_xor2_paths` times one sg13g2_xor2_1 driven at A with a 100 ps ramp (20% to 80%) and loaded with 5 fF, once with B free and once with B held by case analysis, each with default arcs on and off. It compares every path with its own ngspice deck of the same ramp, side level and load, run from the operating point, and fails when a delay without default arcs lies more than 5% from ngspice or a delay with them lies below the delay without.

| Path | ngspice | Default arcs off | Default arcs on, B free |
|---|---|---|---|
| A rise to X rise (B=0) | 128.78 ps | 128.40 ps (−0.30%) | 128.40 ps (−0.30%) |
| A rise to X fall (B=1) | 91.56 ps | 91.43 ps (−0.14%) | 129.67 ps (+41.63%) |
| A fall to X fall (B=0) | 129.80 ps | 129.67 ps (−0.10%) | 129.67 ps (−0.10%) |
| A fall to X rise (B=1) | 111.07 ps | 110.80 ps (−0.24%) | 128.40 ps (+15.60%) |

At this point B=0 is the slower state for both output edges, so there the default group gives the same delay. At B=1 the default group gives the delay of B=0, and OpenSTA puts A rising to X falling 41.6% above ngspice. With default arcs off, and with either setting when B is held, every path lies within 0.3% of ngspice. The figures come from `cargo test --release --locked --test default_arcs -- --nocapture` on commit 1f3cb92 with OpenSTA 3.1.0, on the fragment of sg13g2_xor2_1 written by `sharq liberty` on commit 81841d6.

### Mapping a design

`sharq map` maps a Verilog design onto a Liberty library with Yosys and ABC, in the steps of `synth/map.ys`. The design is read and flattened, mapped with `abc -liberty LIB -script +strash;map;topo`, cleared of the scope markers that flattening leaves, counted with `stat -liberty LIB` and written with `write_verilog -noattr -noexpr`. ABC's default script crashes on a library that has no buffer and no two-input AND, NAND, OR or NOR, which is the case here (design review R5), so the script is named. ABC's warnings that it cannot detect the buffer and the AND2, NAND2, OR2 and NOR2 gates are expected for this library.

```
sharq map --liberty lib/sharq_sg13g2_typ_1p20V_25C.lib --design synth/rca4.v
```

The top module is the design's file name unless `--top` names another. The netlist is written to `build/map/DESIGN_CORNER.v`, with Yosys's log in `DESIGN_CORNER.log` and the filled script in `DESIGN_CORNER.ys`, where CORNER is the library's file name without `sharq_sg13g2_` (`--out` chooses another folder). `make map` maps `synth/half_adder.v` and `synth/rca4.v` onto every `lib/sharq_sg13g2_*.lib`, and fails when there is none.

The library is refused before Yosys runs when it does not read, or when none of its cells is a NAND2 equivalent: a two-input cell whose truth table has one or three ones, which makes it a NAND, AND, OR or NOR up to inverted inputs. In the six-cell library sg13g2_nand2b_1 is the only one, and without it ABC stops with "Could not match both phases of AIG node" (design review U5). A copy of the library without sg13g2_nand2b_1 is refused with this message:

```
sharq: LIB: no cell is a NAND2 equivalent, a two-input cell whose truth table has one or three ones (NAND, AND, OR or NOR up to inverted inputs), and its two-input cells are sg13g2_xor2_1 (2 ones). ABC cannot map onto such a library ("Could not match both phases of AIG node"), so Yosys was not run
```

The map fails, and no `.v` is written, when Yosys exits non-zero or prints an error, when an instance is not a cell of the library, when a generic gate (such as `$_AND_` or `$and`) is left, or when Yosys's `sat` does not prove the written netlist equal to the design. For the proof the netlist is read back with the cells' functions from the library. The proof is needed because ABC does not always fail when it cannot map. Onto a copy without sg13g2_inv_8, which leaves no inverter, ABC warns that its mapper may not work correctly and exits 0, but the half adder's carry comes out as a + !b (one sg13g2_nand2b_1 with A_N on a), and the netlist of rca4 differs from its design too. `sharq map` refuses both and names the missing inverter. A netlist that fails a check is left as `DESIGN_CORNER.unchecked.v`.

The committed library gives these maps, both proved equal to their designs:

| Design | sg13g2_inv_8 | sg13g2_nand2b_1 | sg13g2_xor2_1 | Cells | Area |
|---|---|---|---|---|---|
| half_adder | 2 | 1 | 1 | 4 | 59.875 µm² |
| rca4 | 12 | 12 | 8 | 32 | 442.714 µm² |

sg13g2_inv_8 is the library's only inverter, so every inverter of a map is this large cell, and in rca4 the twelve of them take 49% of the area. The figures come from `make map` on commit 66cec06 with Yosys 0.69.

### What signoff found on this library

signoff judges the committed library in every CI run with its `liberty`, `logic`, `arcs` and `reference` checks. In the run of `make check` on a clean clone of commit 57736ab (signoff 1.6c, 8 cores), OpenSTA read the library with no complaint and Yosys read it. Pins, conditions and senses agreed for the six cells, and `logic` passed 6 of 6 cells. `arcs` passed 453 of 453 items in 54 s, among them 416 delay and slew entries on and between grid points. The worst errors below take a default group against the slowest of its states:

| Cell | Delay and slew entries | Worst error against ngspice |
|---|---|---|
| sg13g2_a221oi_1 | 208 | +2.03% (C1 to Y default, fall transition between points) |
| sg13g2_mux2_1 | 72 | −1.97% (A0 to X at A1=0 S=0, rise transition between points) |
| sg13g2_xor2_1 | 48 | −0.98% (B to X default, rise transition between points) |
| sg13g2_nor3_2 | 48 | −0.98% (A to Y at B=0 C=0, fall transition between points) |
| sg13g2_nand2b_1 | 32 | −0.80% (A_N to Y at B=1, rise transition between points) |
| sg13g2_inv_8 | 8 | −1.11% (A to Y, fall delay between points) |

Pin capacitances lay within the range of signoff's own charge over swing or at most 3.6% outside it (sg13g2_mux2_1 S: 5.595 fF against 5.392 to 5.4 fF), and the leakage states it sampled agreed with its sum over all sources to the digits printed. `reference` gave a median error of 3.81% against the kit's tables over 27,668 entries (3.79% for delays, 3.82% for slews), with sg13g2_inv_8 furthest at 7.81%, within the specification's 25%.

`sharq histogram` (`make histogram`) reads the file in which `reference` pairs every entry with the kit's (`build/signoff/sharq/models/reference.typ_1p20V_25C.csv`), draws the error (own − kit)/kit of the delay and slew entries in 1% bins into `reports/reference_typ_1p20V_25C.svg` with the median of each marked, and writes the median, median magnitude and worst of each cell and table kind into `reports/reference.md`. `--run` names the signoff run in the report. The committed picture and report come from that file of the run above. They give a median of −0.80% for delays and −1.79% for slews (−1.33% over all), so the library's entries lie slightly below the kit's. The median magnitudes are 3.79%, 3.82% and 3.81%, as `reference` printed them. The worst entries are both C1 to Y of sg13g2_a221oi_1 at `A1&!A2&B1&!B2` and index 0 0, +36.53% on the rise delay and +45.91% on the rise transition, where the kit's table is the faster.

## Timed paths

`sharq paths` checks the library where it is used: it times the longest paths of a mapped design with OpenSTA and runs the same paths in ngspice with the kit's transistor netlists. `make paths` maps the 4-bit ripple-carry adder (`synth/rca4.v`) onto the committed library with Yosys, as `read_verilog`, `synth -flatten -top rca4`, `abc -liberty LIB -script +strash;map;topo`, removal of `$scopeinfo` cells, `opt_clean` and `write_verilog -noattr -noexpr`, which gives 12 sg13g2_inv_8, 12 sg13g2_nand2b_1 and 8 sg13g2_xor2_1. It then runs `sharq paths` on the netlist into `reports/paths.md`.

Every input is driven with a slew of 100 ps (20% to 80%) and every output is loaded with 10 fF, both inside the library's grid. OpenSTA and the decks use the same two values.

### Method

| Step | What is done |
|---|---|
| Worst paths | `sta/paths.tcl` reads the library and the netlist, sets `sta_cond_default_arcs_enabled 0` (see Default arcs in static timing), the input slew and the output load, and reports the longest unconstrained path to each output bit, rising and falling at the end, with the slew, load and delay of every arc |
| Side vectors | The mapped netlist is simulated by logic with the library's cell functions at every vector of the other inputs (2^8 for the adder), once with the start at each level. A vector is kept when every pin of the path switches with the edge that OpenSTA reports and every other input pin of each cell on the path holds its level |
| Case analysis | Each kept vector is timed again in OpenSTA with `set_case_analysis` on the side inputs, through the same pins. The vector with the largest delay is kept, the first one on a tie, so that OpenSTA and ngspice time the same sensitised path |
| Deck | Every instance becomes an X line of its kit subcircuit from `sg13g2_stdcell.spice`, its nets placed by pin name in the order of the subcircuit's ports, with VDD and VSS added. The side inputs are held by DC sources, the start is a straight ramp from 20 ps whose 20% to 80% time is the input slew, and every output is loaded with the same load. The transient starts from the operating point |
| Measures | `meas` lines give the level at time 0, the 50% arrival after the start's 50% crossing and the 20% to 80% transition of every net of the path. The delay of the path is the arrival at its end |
| Settings | Those of the arc decks: Gear integration with `reltol=1e-4`, `abstol=1e-12`, `vntol=1e-6`, one thread. The largest step is the fastest slew that OpenSTA reports along the path over 50. When it exceeds 1.5 times the fastest measured transition over 50, the deck runs again with a step from that transition, for at most three passes |
| Error | (STA − ngspice)/ngspice, with the STA delay under case analysis. The unconstrained delay stands beside it |

The run stops once every net of the path has passed its far slew level by half the remaining swing, and at the latest four STA delays and 1 ns after the ramp. A deck fails, and with it the command, when ngspice reports an error (an unknown subcircuit among them), when a net of the path starts more than 10% of the supply from its rail, when a measure is missing, when the start's ramp measures more than 0.1% from the set slew, or when the run reaches its stop time. The message names the net where the edge stops, such as `the edge does not reach net _1_ (_3_/Y, sg13g2_nand2b_1): it never makes its fall crossing`. A path that no vector sensitises fails as well. The report is written in every case, and `sharq paths` then exits non-zero when any path failed or when the error of any path lies more than 10% from ngspice in either direction.

`reports/paths.md` lists every path with its start, end, edges, cells (instance and input pin), vector, the two STA delays, the ngspice delay and the error, and the worst error and the median of the errors' magnitudes. Its last column names the arc whose own delay, from its input's 50% crossing to its output's, lies furthest from ngspice, which is shown but not limited.

### Results

The committed `reports/paths.md` comes from `make paths JOBS=2` on commit c0eb5f9 (22 s for `sharq paths`, 8 cores shared with other runs). Every path passes:

| End | Start | STA (ps) | ngspice (ps) | Error | Worst arc |
|---|---|---|---|---|---|
| s[0] rise | a[0] rise | 304.78 | 306.42 | −0.53% | _56_/B (sg13g2_xor2_1), −3.53% |
| s[0] fall | a[0] fall | 264.37 | 252.84 | +4.56% | _56_/B (sg13g2_xor2_1), +6.60% |
| s[1] rise | a[0] rise | 435.13 | 426.44 | +2.04% | _40_/A_N (sg13g2_nand2b_1), +18.36% |
| s[1] fall | b[1] fall | 431.11 | 424.26 | +1.61% | _54_/A (sg13g2_inv_8), −19.81% |
| s[2] rise | b[1] fall | 581.90 | 602.83 | −3.47% | _46_/A_N (sg13g2_nand2b_1), −26.48% |
| s[2] fall | b[1] fall | 584.38 | 603.03 | −3.09% | _46_/A_N (sg13g2_nand2b_1), −26.48% |
| s[3] rise | b[1] fall | 707.29 | 730.21 | −3.14% | _46_/A_N (sg13g2_nand2b_1), −26.48% |
| s[3] fall | b[1] fall | 709.76 | 730.40 | −2.82% | _46_/A_N (sg13g2_nand2b_1), −26.48% |
| co rise | a[0] rise | 642.15 | 636.38 | +0.91% | _40_/A_N (sg13g2_nand2b_1), +18.36% |
| co fall | b[1] fall | 720.32 | 743.71 | −3.14% | _46_/A_N (sg13g2_nand2b_1), −26.48% |

The worst error is +4.56% (s[0] fall) and the median magnitude 2.96% over the 10 paths. Between 8 and 64 of the 256 side vectors sensitise each path, and under case analysis every path keeps its unconstrained delay.

The paths agree better than their arcs. Where a cell drives the input of sg13g2_inv_8, a linear capacitor of the library's pin capacitance (24.52 fF) does not behave like the gate. sg13g2_nand2b_1 A_N falling at B=1, 19.6 ps into that capacitor, takes 160.1 ps in ngspice as in the table, but 134.2 ps into the gate of sg13g2_inv_8, whose input then falls more slowly (175 ps against 150 ps) and delays the inverter behind it. The errors of such neighbouring arcs have opposite signs and largely cancel along a path. The figures come from the half adder's c rise deck and from a probe that replaced its second sg13g2_inv_8 by the capacitor, written by uncommitted code before commit 716d469. The half adder shows the effect at its limit: `sharq --jobs 2 paths --netlist tests/cases/paths/half_adder_typ_1p20V_25C.v` on commit c0eb5f9 gives +10.12% for c rise (a rise through sg13g2_inv_8, sg13g2_nand2b_1 and sg13g2_inv_8 at b=1, 232.79 ps against 211.39 ps) and exits non-zero. Its other paths lie at −0.23% (s rise), −0.20% (s fall) and +6.54% (c fall).

### Tests

`cargo test --release --locked --test paths` runs both designs and took 35.2 s on 2 cores (`taskset -c 0,1`, commit f680d9a):

| Test | What it shows |
|---|---|
| `both_designs_run_every_deck_without_a_subcircuit_error_or_a_missing_measure` | Every deck of the half adder and of the adder runs with all its measures, and `sharq paths` passes its gate on the adder |
| `the_delay_of_a_path_under_case_analysis_is_the_sum_of_its_arcs_in_the_library` | Each of the adder's 10 paths equals, within 0.5%, the sum of its arcs read by bilinear interpolation from the `cell_rise` or `cell_fall` table of the group whose `when` holds under the vector, at the slew and load of the report |
| `a_side_input_that_blocks_the_edge_fails_its_deck_with_the_net_where_it_stops` | With b=0 the half adder's c rise deck fails and names net _1_ |
| `halving_the_step_moves_the_longest_path_by_less_than_half_a_percent` | The adder's co fall path moves by at most 0.0023% at half the step with tolerances a tenth as wide |
| `the_committed_netlists_are_what_yosys_writes` | The netlists under `tests/cases/paths/` equal a fresh map |

Unit tests cover the port order of the X lines, garbled OpenSTA output, the 10% gate on both sides, and the worst error, worst arc and slowest vector with unequal values in both orders.

## Checks

`signoff run signoff/sharq.toml` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. It runs `sharq replay` as one bench a cell at every corner, with signoff's own header and netlist.

The replay has checking code of its own (`replay`). From the rest of sharq it takes only the ngspice runner of `run`: `run_job` with its `Job` and `Outcome`, which writes the run folder with the deck and a copy of the kit's `.spiceinit`, runs `ngspice -b` on one thread with `PDK=ihp-sg13g2`, fails the run on a non-zero exit, "Timestep too small", "aborted" or an error line that the deck does not expect, and reads the `name = number` lines of the log, and the kit name `PDK_NAME`. A fault in `run` would therefore reach the product and the replay alike. Outside signoff, the set-up of the command (`replay::command`) also takes the kit's paths, model lines and corners and its run folder under `build/runs/` from `kit` and `study`. The replay cuts the subcircuit text out of the netlist verbatim, writes the pulse as a B source with the formula spelled out, runs with a 2 ps maximum step instead of 5 ps, and decides each node's polarity from its own operating point. For every published row it checks:

| Check | Bound |
|---|---|
| A charge max(3%, 0.5 fC) below `qcrit_fc` | must not propagate |
| A charge the same margin above | must propagate |
| A masked or late row at its top charge | must not propagate inside the window |
| Polarity and completeness | every (node, polarity) that the operating point calls for is published, and no other |
| Output | every vector has a critical charge on the output |
| LET | `let_crit` stands for `qcrit_fc` within 0.5% |

The `[[spec]]` rows of each cell want no miss, at least as many replayed rows as the cell publishes at any corner, and `unreplayed = 0`, the published rows of the cell at that corner that no strike ran, each named on stderr.

The stuck-on results get a second simulation of their own, `sharq replay --stuck-on`, one signoff bench a cell at every corner. It reruns every row of the cell in `reports/stuck_on_CORNER.csv` in decks that the replay's own code writes, not the stuck-on code, and it shares only the ngspice runner of `run` with the product. The cell's subcircuit is cut from signoff's netlist, and for each device that the rows name, a renamed copy has the gate of that device moved to its on rail by an edit of the device line. Each faulty copy runs in one ngspice process that sets the inputs with `alter` and takes an operating point at every vector of its rows, and the fault-free cell gets one more such process, so the 320 rows of sg13g2_a221oi_1 take 11 processes. At every row, the faulty and the fault-free output levels must lie within 5% of the supply of the published ones, and the faulty and the fault-free supply currents within 10% of the published currents, which catches a factor of 2 on the current or a gate tied to the wrong rail. Because the current bound is relative to the published figure, a leakage of about 10 pA (the least published current is 11.7 pA at 1.2 V and 9.6 pA at 0.6 V) is held as tightly as a contention current of 100 µA. A row outside either bound is a miss, and `level_error_pct` and `current_error_pct` give the worst row, which is named on stderr. The bench also checks every row against the published numbers: the limit must be ten times the largest fault-free current, and both flags must follow from the levels and currents. `checked` counts the rows rerun and `unreplayed` the published rows of the cell at the corner that were not rerun, which must be 0. Run outside signoff on the committed results, `sharq --jobs 2 replay --stuck-on --cell CELL --corner C` on commit 17fa207 reruns every row of the six cells at typ_1p20V_25C and typ_0p60V_25C with no miss and exits 0, in 0.2 to 1.2 s a cell. It prints `level_error_pct = 0.0000` for every cell and a `current_error_pct` of at most 0.0001 (sg13g2_mux2_1 at both supplies, and sg13g2_a221oi_1, sg13g2_xor2_1 and sg13g2_nand2b_1 at 0.6 V). With `stuck_on_gate_off_rail.patch` applied to a clone of commit 7a4ee38 (the stuck-on code of 17fa207) and `make fault-stuck-on CELL=sg13g2_nand2b_1 CORNER=typ_1p20V_25C` run there, the unpatched rerun of sg13g2_nand2b_1 at 1.2 V against that copy's `reports/stuck_on_typ_1p20V_25C.csv` finds all 24 rows past a bound and prints `current_error_pct = 288655806.2868`, because the patched file gives MN0 stuck on at A_N=0 B=0 a supply current of 5.584871e-5 µA, the fault-free one, where the rerun draws 161.2 µA.

`sharq rank` checks every file against `study_rows.csv` before it ranks (see Complete results files). A row that does not parse fails with the file and line. A corner without a results file is named on stderr and in the ranking ("typ_0p60V_25C: no results file") and left out, and the command fails only when no corner has a file.

Run on its own, each replay exits with status 1 when it finds a miss, replays nothing, finds the hold sample incomplete, leaves a published row of the cell not rerun, or (with `--stuck-on`) finds the level more than 5% of the supply or the current more than 10% from the published figure, and names the first reason on stderr. Inside signoff it prints the same figures and exits 0, because signoff counts a failed command as a crash and the `[[spec]]` rows judge the figures.

### Independent holding-time rerun

`sharq replay --hold --cell CELL` reruns the rows of one cell from the stuck-open holding-time sample, `reports/hold_sample_CORNER.csv`, in decks that the replay's own code writes, not the stuck-open code. It shares only the ngspice runner of `run` with the product (see Checks). Every row gets a deck of its own. The cell's subcircuit is cut verbatim from the netlist (`$SIGNOFF_NETLIST` inside signoff, the kit's SPICE netlist outside), and a renamed copy has the source token of the named device replaced by the private node `hold_open_source`, which no other line of the cell holds. This faulty copy and an untouched copy are driven by the same inputs, and each output is loaded by one sg13g2_inv_1 cut from the kit's netlist. The inputs hold v1 and ramp to v2 from 100 ps over 31 ps (an 18.6 ps 20–80% slew), so the 50% crossing of the input lies at 115.5 ps, which the ramp also sets as a breakpoint. The transient starts from the operating point at v1 and runs to the 10 ms horizon. For a row that starts `high` or `low`, the nets that the row's `held_nets` names are set to VDD or 0 with `.ic`.

The rerun measures its own thresholds. A DC sweep of one sg13_lv_nmos and one sg13_lv_pmos (W = 1 µm, L = 0.13 µm, |Vds| = 50 mV) in 0.5 mV steps gives |Vth| where |Id| reaches 100 nA × W/L. The hold phase runs with Gear integration, `reltol=1e-5`, `vntol=1e-8` and `abstol=1e-14`, a maximum step of 0.833 µs (the horizon over 12000), and a grid of its own: a breakpoint every 0.5 ps across the input ramp, then points that lie 4% further from the input's 50% crossing each until 100 µs after it. These settings differ from those of `sharq stuck open` on purpose. On sg13g2_xor2_1 with MP4 cut (A=0 B=0 → A=1 B=0, X to |Vtn| at 1.2 V), where charge sharing leaves X 2.5 mV short of the level, the rerun's time moved by less than 0.001% when its maximum step was cut to 20 ns and 5 ns, in a probe on uncommitted code between commits de01eff and 83ff90c.

The direction of a row follows the level of the rerun at 115.5 ps: a net at or above VDD/2 discharges, and one below it charges. Times are taken from 115.5 ps to VDD/2 and to the rerun's own threshold in that direction, VDD − |Vtp| for a discharge and |Vtn| for a charge. As in the stuck-open results, a level counts as reached only when the net lies past it at 10 ms, and its time is that of the last crossing before 10 ms, or zero when the net was past it already at 115.5 ps. A level that is not crossed by 10 ms is `settles_short` when the net moves by less than 1% of VDD over the last millisecond, and `beyond_horizon` when it moves more. Each row is then judged:

| Check | Bound |
|---|---|
| `direction` | equal to the rerun's, and the fault-free copy must lie on the other side of VDD/2 |
| `held_v`, `fault_free_v` | within 5% of the supply of the faulty net at 115.5 ps and of the fault-free net at 10 ms |
| `threshold_v` | within 1% of the rerun's threshold for the published direction, so exchanged charge and discharge thresholds are caught |
| `half_s`, `threshold_s` | every published time within 5% or 2 ps of the rerun, whichever is larger |
| A level published as not reached | not reached in the rerun either, with the same status, and `end_v` within 5% of the supply of the rerun's level at 10 ms |

A row that cannot be rerun (an ngspice error, a missing measure, or a supply other than the corner's) fails the command, so it never counts as a pass. A sample that does not parse fails with the file and line.

Some cells publish no finite time at some corners. With MN0 cut, sg13g2_inv_8 still holds 1.194 V at 10 ms and sg13g2_nor3_2 settles short of VDD/2 (design review T2). For this reason the sample is chosen per corner across the library, and every run reads all rows of the file, each against its own cell's subcircuit. Signoff's netlist holds only the bench's cell, so the subcircuits of the other cells, whose rows count only for the sample rule, come from the kit's netlist. The sample is complete only when it holds a row with a finite discharge time, a row with a finite charge time and a row on an internal net. A cell without rows in the file prints `replayed = 0` and runs no simulation.

| Figure | Meaning |
|---|---|
| `replayed` | Rows of the cell that were rerun |
| `misses` | Disagreements over those rows, each printed on stderr with its line in the file |
| `sample_complete` | 1 when the whole sample holds a finite discharge, a finite charge and an internal net, else 0 |
| `unreplayed` | Published rows of the cell at the corner that were not rerun, each named on stderr |
| `worst_time_error_pct` | The largest difference of a published finite time, in percent of the rerun's time (taken as 2 ps at least). It is left out, with a note on stderr, when the cell publishes no finite time |

In signoff the rerun runs as one bench a cell at every corner, whose rows want no miss, no unreplayed row, at least as many replayed rows as the fewest the cell publishes in the sample at any corner, and `sample_complete` equal to 1.

## Planted faults

Each planted fault is a patch in `tests/faults/`, applied by signoff to a copy of the project, and must turn a passing item into a failing one. A fault of the critical-charge search is built by `make fault-run`, which searches the one cell again into `build/fault_set/` and places its rows in `reports/set_CORNER.csv` with `tests/faults/place_rows.tcl`, because `sharq set` refuses to merge with rows of other cells made with other settings, and `tau_exchanged.patch` changes the `search` text of every row. The Liberty faults rebuild one cell with the patched binary and place its cell group in the committed library with `tests/faults/place_cell.tcl`, because `sharq liberty merge` refuses the other cells' fragments of another commit:

| Patch | Caught by |
|---|---|
| `tau_exchanged.patch` | The replay of sg13g2_inv_8 at 1.2 V, and the unit test of 114 fC at 1 mA |
| `qcoll_in_pc.patch` | The replay's LET check, and the unit test of 21.6 fC at LET 1 |
| `polarity_inverted.patch` | The replay of sg13g2_nand2b_1 at 1.2 V |
| `restoring_length_doubled.patch` | The replay of sg13g2_inv_8 at 1.2 V |
| `worst_is_maximum.patch` | The unit test of the ranking that feeds unequal charges in both orders, and the one of the Liberty's weak spot (`the_weak_spot_is_the_least_charge_in_either_order`), two entries |
| `stuck_on_gate_off_rail.patch` | The stuck-on rerun of sg13g2_nand2b_1 at 1.2 V (its supply current) |
| `stuck_on_limit_from_least.patch` | The unit test of the current limit with unequal fault-free currents in both orders |
| `stuck_open_gate_tied_off.patch` | The holding-time rerun of sg13g2_nand2b_1 at 1.2 V, after `make fault-stuck-open` rebuilds its rows of the sample with the gate of the device tied to its off rail |
| `stuck_open_thresholds_exchanged.patch` | The holding-time rerun of sg13g2_nand2b_1 at 1.2 V, whose `threshold_v` check finds a discharge timed to \|Vtn\| and a charge to VDD − \|Vtp\| |
| `liberty_rise_fall_exchanged.patch` | signoff's `arcs` check on the rise delay of sg13g2_inv_8, after `make fault-liberty` characterises the cell again and places its group in the library (82.03 ps against 87.3 ps from ngspice) |
| `liberty_capacitance_in_ff.patch` | signoff's `arcs` check on the pin capacitance of sg13g2_inv_8 A (2.452e+04 fF against 24.54 fF) |
| `liberty_default_first_state.patch` | The unit test `the_default_tables_take_the_slowest_state_at_each_entry`. signoff's `arcs` check passed a default group of sg13g2_xor2_1 written from its first state, because it takes a default anywhere within the range of its states (`signoff:arcs_default_group` in `signoff/pending`) |
| `hold_row_skipped.patch` | The holding-time rerun of sg13g2_xor2_1 at 1.2 V, whose `unreplayed` figure counts the MP4 row that the patched rerun passes over; its `replayed` of 3 would still meet the fewest rows that the cell publishes at any corner |
| `path_ports_swapped.patch` | `make paths`, in which 7 of the adder's 10 paths have no figure because the edge stops at an sg13g2_nand2b_1, and the unit test of the X line's port order, two entries |

The doubled length of MP0 in sg13g2_inv_8 was chosen from a run of `sharq set --cell sg13g2_inv_8 --corner typ_1p20V_25C` with the patch applied, on a copy of commit 7e96a9e: the n-strike on Y at A=0, which MP0 restores, fell from 490.87 fC to 256.24 fC, 48% against a replay margin of 3%. The p-strike at A=1, which MP0 does not restore, stayed at 621.62 fC.

In the signoff run of commit 3cc27b3, the gate tied off gave 7 misses and the exchanged thresholds 5, both in the rerun of sg13g2_nand2b_1 at 1.2 V.

Besides the signoff entries above, each stuck-on patch breaks tests of its own, as each patch applied to a copy of commit 8fc4ecb shows. With `stuck_on_gate_off_rail.patch`, `cargo test --release --locked --lib stuck` fails `cell::tests::stuck_on_ties_the_gate_to_its_on_rail`, and `cargo test --release --locked --test stuck_on` fails three of its four run tests, among them the divider check. With `stuck_on_limit_from_least.patch`, `cargo test --release --locked --lib stuck` fails five unit tests of `stuck::on` and `stuck::coverage`, among them `the_limit_is_ten_times_the_largest_fault_free_current_in_either_order`.

## Run times

`make check` on a clean clone with an empty HOME (commit a34a2d7, 2026-12-23):

| Step | 8 cores | 2 cores (`taskset -c 0,1`) |
|---|---|---|
| Build | 28 s | 67 s |
| Unit and run tests | 169 s | 259 s |
| Fixed sample | 64 s | 197 s |
| `signoff run` | 209 s | 734 s |
| Whole run | 7 min 50 s | 20 min 57 s |

The unit and run tests include those of the Liberty step, which characterise sg13g2_inv_8 and sg13g2_nand2b_1 once and stop and resume the run. In the second run, `signoff run` spent 349 s on its 54 `[[spec]]` items and 384 s on the 12 planted faults.

The Liberty run of the six cells (`sharq liberty`, not part of `make check`) took 5 min 50 s on 8 cores on commit d2c5f38, and its convergence study 5 min 18 s.
