CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_1v80_27c

.PHONY: sim test check clean crossings

sim:
	signoff sim signoff/rumble_flip.toml convert --corner $(CORNER)

test:
	tclsh tests/all.tcl

check: test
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
