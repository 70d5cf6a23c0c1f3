# lampwake

SIGNOFF ?= signoff
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff v0 clean

# Wake the whole macro at the typical corner
sim:
	$(SIGNOFF) sim signoff/lampwake.toml wake --corner tt --samples 0

# Run the unit tests, then every configuration
test: unit signoff

unit:
	tclsh tests/all.tcl

signoff:
	@for configuration in $(CONFIGURATIONS); do \
		echo "signoff run $$configuration"; \
		$(SIGNOFF) run $$configuration || exit 1; \
	done

# Find the zero-TC cell voltage at the typical corner
v0:
	mkdir -p build/v0
	sh bench/kit_header.sh tt > build/v0/header.sp
	cp bench/spiceinit build/v0/.spiceinit
	cd build/v0 && ngspice -b ../../bench/v0_sweep.sp | tee v0.log | grep -E '^(v0|r2_zero_tc) '

clean:
	rm -rf build
