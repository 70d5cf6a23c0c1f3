# lampwake

SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
# Give each KLayout run its own temporary folder, because the kit's PCell library writes and deletes fixed file names there and parallel runs delete each other's
KLAYOUT = mkdir -p build/tmp/$@ && TMPDIR=$(abspath build/tmp/$@) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff layout extracted cosim logic flow sweeps plots picture v0 clean

# Wake the whole macro at the typical corner
sim:
	$(SIGNOFF) sim signoff/lampwake.toml wake --corner tt --samples 0

# Draw and extract the core, compile the co-simulated sequencer, then run the unit tests and every configuration
# Run the unit tests and the smaller configurations beside the main one, whose rows keep every core
# busy for most of the run, and print each side job's log once it has ended, so no output interleaves.
MAIN_CONFIGURATION := signoff/lampwake.toml
SIDE_CONFIGURATIONS := $(filter-out $(MAIN_CONFIGURATION),$(CONFIGURATIONS))
SIDE_JOBS := unit $(basename $(notdir $(SIDE_CONFIGURATIONS)))
test: extracted cosim
	@mkdir -p build/logs && rm -f build/logs/*.status; \
	echo "running the unit tests beside the sign-off, log in build/logs/unit.log"; \
	(tclsh tests/all.tcl > build/logs/unit.log 2>&1; echo $$? > build/logs/unit.status) & \
	for configuration in $(SIDE_CONFIGURATIONS); do \
		name=$$(basename $$configuration .toml); \
		echo "signoff run $$configuration beside the main configuration, log in build/logs/$$name.log"; \
		($(SIGNOFF) run $$configuration > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status) & \
	done; \
	echo "signoff run $(MAIN_CONFIGURATION)"; \
	$(SIGNOFF) run $(MAIN_CONFIGURATION); main=$$?; \
	wait; \
	failed=0; \
	for job in $(SIDE_JOBS); do \
		echo "log of $$job"; \
		cat build/logs/$$job.log; \
		if [ "$$(cat build/logs/$$job.status 2>/dev/null)" != 0 ]; then echo "$$job failed"; failed=1; fi; \
	done; \
	if [ $$main != 0 ]; then echo "signoff run $(MAIN_CONFIGURATION) failed"; failed=1; fi; \
	exit $$failed

unit:
	tclsh tests/all.tcl

signoff:
	@for configuration in $(CONFIGURATIONS); do \
		echo "signoff run $$configuration"; \
		$(SIGNOFF) run $$configuration || exit 1; \
	done

# Draw the core from the kit's PCells
layout:
	mkdir -p build/gds
	$(KLAYOUT) -rd output=build/gds/lw_core.gds -r layout/lw_core.py

# Extract the core and write its simulation netlist
extracted: layout
	$(SIGNOFF) extract -D core_netlist= --to build/extracted/magic signoff/lampwake_core.toml lw_core
	tclsh layout/extracted.tcl build/extracted/magic/lw_core.spice build/extracted/lw_core_sim.spice lw_core

# Compile the sequencer for the READY co-simulation
cosim: build/cosim/ready_seq

build/cosim/ready_seq: bench/ready_seq.sv rtl/lampwake_seq.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ bench/ready_seq.sv rtl/lampwake_seq.sv

# Run the sequencer's logic bench and reset test
logic:
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic tclsh bench/logic.tcl

# Take the sequencer through the OpenROAD flow
flow:
	mkdir -p build/flow
	SIGNOFF_DIR=build/flow tclsh flow/flow.tcl

# Sweep the wake-up load and the trim code at the typical corner, and the load current and the supply and load steps at every corner, outside CI
sweeps:
	$(SIGNOFF) sim bench/sweeps.toml sweep_wake sweep_code --corner tt --samples 0 -j 2 --out build/sweeps
	$(SIGNOFF) sim bench/sweeps.toml sweep_load sweep_step --corner tt,ss_cold,ff_hot --samples 0 -j 6 --out build/sweeps_corners

# Draw the datasheet plots from a full run and the sweeps
RUN ?= build/signoff/lampwake
SWEEPS ?= build/sweeps
CORNER_SWEEPS ?= build/sweeps_corners
PLOTS ?= doc/plots
plots:
	tclsh doc/plots.tcl --run $(RUN) --sweeps $(SWEEPS) --corner-sweeps $(CORNER_SWEEPS) --out $(PLOTS)

# Picture the drawn core for the documents
picture: layout
	$(KLAYOUT) -rd gds=build/gds/lw_core.gds -rd png=doc/lw_core.png -r layout/picture.py

# Find the zero-TC cell voltage at the typical corner
v0:
	mkdir -p build/v0
	sh bench/kit_header.sh tt > build/v0/header.sp
	cp bench/spiceinit build/v0/.spiceinit
	cd build/v0 && ngspice -b ../../bench/v0_sweep.sp | tee v0.log | grep -E '^(v0|r2_zero_tc) '

clean:
	rm -rf build

# Run every block's benches at the corner crossings, outside CI
CROSSINGS := ss_wcs_cold_high ff_bcs_hot_low ss_bcs_mid ss_bcs_cold_low ff_wcs_mid ff_wcs_hot_high
CROSSING_BENCHES := wake line stab ctl psrr

crossings:
	mkdir -p build/crossings
	@status=0; \
	for corner in $(CROSSINGS); do \
		for bench in $(CROSSING_BENCHES); do \
			echo "signoff sim bench/crossings.toml $$bench --corner $$corner"; \
			$(SIGNOFF) sim bench/crossings.toml $$bench --corner $$corner --samples 0 -j 1 \
				--out build/crossings/$$corner/$$bench > build/crossings/$$corner.$$bench.log 2>&1 || status=1; \
			grep -E '^(row|no figure)' build/crossings/$$corner.$$bench.log; \
		done; \
	done; \
	exit $$status
