CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_1v80_27c

.PHONY: sim test layout picture check clean

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

sim:
	signoff sim signoff/rumble_flip.toml convert --corner $(CORNER)

test:
	tclsh tests/all.tcl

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

check: test layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "pending rows:"; cat signoff/pending

clean:
	rm -rf build
