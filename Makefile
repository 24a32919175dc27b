CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_1v80_27c

.PHONY: sim test check clean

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
