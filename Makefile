CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_1v80_27c
comma := ,

.PHONY: sim test logic layout picture flow check clean crossings plots noise sweep sweep-mismatch offgrid trim-corners alpha ci-times

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The conversion simulates the drawn core from its extraction, so the layout comes first.
sim: layout
	signoff sim signoff/rumble_flip.toml convert --corner $(CORNER)

test:
	tclsh tests/all.tcl

logic:
	tclsh scripts/logic.tcl

# Magic waits for the console after a script error, so its input is closed and the
# GDS is checked for.
layout:
	@mkdir -p build/layout
	@rm -f build/layout/readout_core.gds
	$(MAGIC) layout/readout_core.tcl </dev/null >build/layout/magic.log 2>&1
	@grep "readout_core magic drc" build/layout/magic.log
	@test -f build/layout/readout_core.gds || { tail -20 build/layout/magic.log; exit 1; }

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/readout_core.gds doc/readout_core_layout.png

# The controller through the stock OpenROAD flow, into build/flow
flow:
	tclsh flow/flow.tcl

check: test layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "pending rows:"; cat signoff/pending

clean:
	rm -rf build

# CROSSING RUNS
# Each block's shortest bench once at each crossing corner of signoff/crossings, two
# runs at a time. CI does not run these.
CROSSINGS := signoff/crossings/crossings.toml
CROSSING_CORNERS := ss_1v62_m40c_rctyp ff_1v62_125c ss_1v62_m40c_rclow ff_1v98_125c_rchigh
CROSSING_BENCHES := convert phase_sequence bias_start opamp_ac switch_drop comparator_delay source_flat
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))

crossings:
	rm -rf build/crossings
	mkdir -p build/crossings
	$(MAKE) -j 2 $(CROSSING_LOGS)
	tclsh scripts/crossings.tcl build/crossings "$(CROSSING_BENCHES)" "$(CROSSING_CORNERS)"

# A run that fails is logged with its exit code and does not stop the others.
build/crossings/%.log:
	signoff sim -j 1 --samples 0 --out build/crossings/$(subst .,/,$*) $(CROSSINGS) \
		$(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) > $@ 2>&1; \
		echo "exit $$?" >> $@

# DATASHEET RUNS
# Plots, the noise estimate and the longer model sweeps are not run by CI. SWEEP_RUN
# is a signoff run folder whose model bench left a parameter table for each corner.
SWEEP_RUN ?= build/signoff/rumble_flip/spec
SWEEP_CORNERS := tt_1v80_27c ss_1v62_m40c ff_1v98_125c

plots:
	tclsh scripts/plots.tcl $(SWEEP_RUN)

noise:
	signoff sim signoff/noise/noise.toml noise --corner tt_1v80_27c --out build/noise

sweep:
	rm -rf build/sweep
	mkdir -p build/sweep
	-$(MAKE) -j 3 $(foreach corner,$(SWEEP_CORNERS),build/sweep/$(corner).txt)
	cat $(foreach corner,$(SWEEP_CORNERS),build/sweep/$(corner).txt)

build/sweep/%.txt:
	tclsh scripts/sweep.tcl $(SWEEP_RUN) $* > $@ 2>&1; echo "exit $$?" >> $@

# Model bench with readout mismatch, three samples at tt_1v80_27c.
sweep-mismatch:
	signoff sim signoff/rumble_flip.toml model --corner tt_1v80_27c --samples 3 -j 3 \
		--out build/sweep_mismatch

# The model bench with the whole circuit and x_model at 63.5 C, between the table's
# points 27 and 100 C, at the three corners (x_error_pct against 0.5 %).
offgrid: layout
	signoff sim signoff/rumble_flip.toml model --corner $(subst $(eval) ,$(comma),$(SWEEP_CORNERS)) \
		--at agreement_c=63.5 -j 3 --out build/offgrid
	tclsh scripts/offgrid.tcl build/offgrid

# Both trim rows at the three corners with 30 samples each, and each corner's worst,
# mean and count of samples over 2.0 C.
trim-corners: layout
	signoff sim signoff/rumble_flip.toml dem_x_spread --corner $(subst $(eval) ,$(comma),$(SWEEP_CORNERS)) \
		--samples 30 -j 8 --out build/trim_corners
	tclsh scripts/trim_corners.tcl build/trim_corners

# alpha fitted from the block-run tables of SWEEP_RUN's model bench, and the shares of
# the nominal residual after trim.
alpha:
	tclsh scripts/alpha.tcl $(SWEEP_RUN)

# CI TIME
# .ci/run in a fresh clone of HEAD with an empty HOME, timed by /usr/bin/time, and the
# CPU and wall time of each bench from scripts/bench_times.tcl (not run by CI).
ci-times:
	rm -rf build/ci-times
	mkdir -p build/ci-times/home
	git clone -q . build/ci-times/clean
	cd build/ci-times/clean && { HOME=$(CURDIR)/build/ci-times/home CI=true /usr/bin/time -v \
		bash .ci/run > ../ci.log 2> ../time.log & tclsh $(CURDIR)/scripts/bench_times.tcl . $$! \
		> ../benches.md; wait $$!; }
	grep -E "Elapsed|User time|System time|Exit status" build/ci-times/time.log
	cat build/ci-times/benches.md
