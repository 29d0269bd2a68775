# SHARQ build, fixed sample and sign-off

SHARQ := target/release/sharq
SAMPLE_CELLS := --cell sg13g2_nand2b_1 --cell sg13g2_xor2_1
STUCK_SAMPLE_CELLS := --cell sg13g2_nand2b_1
LIBERTY_SAMPLE_CELLS := --cell sg13g2_inv_8 --cell sg13g2_xor2_1
CORNERS := typ_1p20V_25C typ_1p00V_25C typ_0p80V_25C typ_0p60V_25C
DESIGNS := synth/half_adder.v synth/rca4.v
LIBRARIES := $(wildcard lib/sharq_sg13g2_*.lib)
export PDK := ihp-sg13g2

# Parallel ngspice runs. Without JOBS, take the cores that signoff grants a build
# (OMP_NUM_THREADS, 1 for a fault) or else leave sharq at one a core.
JOBS ?= $(OMP_NUM_THREADS)
SHARQ_JOBS := $(if $(JOBS),--jobs $(JOBS))
unexport JOBS

.PHONY: all build test sample publish histogram map paths signoff pending check fault-run fault-stuck-on fault-stuck-open fault-liberty clean

# Main job: the six cells at the four corners, the threshold voltages of the devices,
# the stuck-open faults, and the Liberty at the nominal supply with the charges just searched
all: build
	$(SHARQ) $(SHARQ_JOBS) nodes --check build/results/nodes_check.md
	$(SHARQ) $(SHARQ_JOBS) rows --out build/results/study_rows.csv
	$(SHARQ) $(SHARQ_JOBS) vth --out build/results/thresholds.csv
	$(SHARQ) $(SHARQ_JOBS) set --out build/results
	$(SHARQ) $(SHARQ_JOBS) stuck on --out build/results
	$(SHARQ) $(SHARQ_JOBS) stuck open --out build/results
	$(SHARQ) $(SHARQ_JOBS) liberty --results build/results --out build/lib

build:
	cargo build --release --locked

test: build
	cargo test --release --locked

# Fixed sample: two cells searched again, and sg13g2_nand2b_1 run again for stuck-on
# and stuck-open faults, into copies of the published results, so that the rebuilt
# files equal reports/ only where the sample reproduces. Stuck-on and stuck-open run
# every selected fault again, so they need no --fresh. The Liberty fragments of
# sg13g2_inv_8 and sg13g2_xor2_1 are characterised again into build/lib, with the
# published critical charges on their pins. The level check, the listing and the
# thresholds are written over copies too, because a file whose rows come
# out equal keeps its generator line, which names the commit that last changed a row.
sample: build
	mkdir -p build/results
	cp reports/nodes_check.md reports/study_rows.csv reports/thresholds.csv build/results/
	$(SHARQ) $(SHARQ_JOBS) nodes --check build/results/nodes_check.md
	$(SHARQ) $(SHARQ_JOBS) rows --out build/results/study_rows.csv
	rm -f build/results/set_*.csv build/results/stuck_on_*.csv
	for corner in $(CORNERS); do cp reports/set_$$corner.csv reports/stuck_on_$$corner.csv build/results/; done
	$(SHARQ) $(SHARQ_JOBS) set --fresh $(SAMPLE_CELLS) --out build/results
	$(SHARQ) $(SHARQ_JOBS) stuck on $(STUCK_SAMPLE_CELLS) --out build/results
	rm -f build/results/stuck_open_*.csv build/results/hold_sample_*.csv
	for corner in $(CORNERS); do cp reports/stuck_open_$$corner.csv reports/hold_sample_$$corner.csv build/results/; done
	$(SHARQ) $(SHARQ_JOBS) stuck open $(STUCK_SAMPLE_CELLS) --out build/results
	$(SHARQ) $(SHARQ_JOBS) vth --out build/results/thresholds.csv
	$(SHARQ) $(SHARQ_JOBS) liberty --fresh $(LIBERTY_SAMPLE_CELLS) --results reports --out build/lib

# Copy the results of make all into reports/, rank, plot and count coverage. The
# stuck-open pairs and hold files stay in build/results.
publish:
	cp build/results/nodes_check.md reports/nodes_check.md
	cp build/results/study_rows.csv reports/study_rows.csv
	cp build/results/thresholds.csv reports/thresholds.csv
	for corner in $(CORNERS); do cp build/results/set_$$corner.csv build/results/stuck_on_$$corner.csv reports/; done
	for corner in $(CORNERS); do cp build/results/stuck_open_$$corner.csv build/results/hold_sample_$$corner.csv reports/; done
	$(SHARQ) rank --results reports --out reports/ranking.md
	$(SHARQ) plot --results reports --out reports/qcrit_vs_supply.svg
	$(SHARQ) coverage --results reports --out reports/coverage.md
	$(SHARQ) summary --results reports --out reports/summary.md

# Draw and tabulate the Liberty's errors against the kit's tables from the reference file
# of the last signoff run (build/signoff/sharq/models/reference.typ_1p20V_25C.csv)
histogram: build
	$(SHARQ) histogram --out reports

# Map both designs onto every written library into build/map
map: build
	$(if $(LIBRARIES),,$(error no library lib/sharq_sg13g2_*.lib to map onto))
	set -e; for library in $(LIBRARIES); do for design in $(DESIGNS); do $(SHARQ) map --liberty $$library --design $$design --out build/map; done; done

# Timed paths of the 4-bit adder at typ_1p20V_25C, from its map onto the committed
# library, in OpenSTA and ngspice into reports/paths.md. sharq paths fails when a path
# lies more than 10% from ngspice.
PATHS_LIBRARY := lib/sharq_sg13g2_typ_1p20V_25C.lib
PATHS_NETLIST := build/map/rca4_typ_1p20V_25C.v
paths: map
	$(SHARQ) $(SHARQ_JOBS) paths --netlist $(PATHS_NETLIST) --library $(PATHS_LIBRARY) --out reports/paths.md

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Give signoff the job count. MAKEFLAGS is cleared so that a JOBS given to make
# does not reach the fault builds, which take their cores from signoff instead.
signoff: build
	MAKEFLAGS= signoff run signoff/sharq.toml $(if $(JOBS),-j $(JOBS))

check:
	@bash tools/timed "build" $(MAKE) --no-print-directory build
	@bash tools/timed "unit and run tests" $(MAKE) --no-print-directory test
	@bash tools/timed "fixed sample" $(MAKE) --no-print-directory sample
	@bash tools/timed "map and timed paths" $(MAKE) --no-print-directory map paths
	@bash tools/timed "signoff" $(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory pending

# Rerun one cell's stuck-on faults at one corner into reports/, for a planted fault's build
fault-stuck-on: build
	$(SHARQ) $(SHARQ_JOBS) stuck on --cell $(CELL) --corner $(CORNER) --out reports

# Rerun one cell's stuck-open faults at one corner into reports/, for a planted fault's build
fault-stuck-open: build
	$(SHARQ) $(SHARQ_JOBS) stuck open --cell $(CELL) --corner $(CORNER) --out reports

# Search one cell at one corner again and place its rows in reports/, for a planted
# fault's build. The search runs into a folder of its own, because a fault that changes
# the search settings would make sharq set refuse the published rows of the other cells.
fault-run: build
	rm -rf build/fault_set
	$(SHARQ) $(SHARQ_JOBS) set --fresh --cell $(CELL) --corner $(CORNER) --out build/fault_set
	tclsh tests/faults/place_rows.tcl $(CELL) build/fault_set/set_$(CORNER).csv reports/set_$(CORNER).csv

# Rebuild one cell's Liberty at one corner and place its cell group in the committed
# library, for a planted fault's build
fault-liberty: build
	$(SHARQ) $(SHARQ_JOBS) liberty --fresh --cell $(CELL) --corner $(CORNER) --results reports --out build/fault_lib
	tclsh tests/faults/place_cell.tcl build/fault_lib/cells/$(CORNER)/$(CELL).lib lib/sharq_sg13g2_$(CORNER).lib

clean:
	rm -rf build
