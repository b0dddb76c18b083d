PYTHON ?= python3
CONFIG := signoff/lahfwd.toml
CORNER ?= tt_027C_1v80
CORNERS := tt_027C_1v80 ss_125C_1v71 ff_n40C_1v89
CROSSINGS := ss_n40C_1v71 ff_125C_1v71 ss_125C_1v71_rc_low ff_n40C_1v89_rc_high
BLOCK_BENCHES := ring pump divider gate vreg

.PHONY: all setup test loop loop-corners loop-full bypass benches ring pump divider gate vreg model logic reset \
	crossings flow signoff pending trim-table plants layout clean

all: test

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

# BENCHES AT ONE CORNER
# Every bench that holds the ring simulates its extraction, so the layout is built first.
loop bypass ring pump divider gate vreg model: setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

logic reset: setup
	signoff sim $(CONFIG) $@

benches: setup layout
	signoff sim $(CONFIG) $(BLOCK_BENCHES) --corner $(CORNER)

loop-corners: setup layout
	for corner in $(CORNERS); do signoff sim $(CONFIG) loop --corner $$corner || exit 1; done

# The whole transistor loop from a 2 ns step, about half an hour on one thread, never in CI
loop-full: setup layout
	LAHFWD_LOOP=full signoff sim $(CONFIG) loop --corner tt_027C_1v80 --out build/loop-full

# Each block's benches and the model bench at the crossings of the specification's ranges, every divider
# figure at both wire scales; logs in build/crossings
crossings: setup layout
	mkdir -p build/crossings
	status=0; for corner in $(CROSSINGS); do \
		LAHFWD_DIVIDER=all signoff sim benches/crossings/corners.toml $(BLOCK_BENCHES) model --corner $$corner --samples 0 \
			--out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 || status=1; \
		grep -E '^(row|[a-z_]+ [A-Za-z0-9_]+:)' build/crossings/$$corner.log; \
	done; exit $$status

# LOGIC FLOW
# The sign-off's flow bench, run outside signoff
flow: setup
	rm -rf build/flow
	SIGNOFF_DIR=$(CURDIR)/build/flow $(PYTHON) benches/flow/flow.py

signoff: setup layout
	signoff run $(CONFIG)
	signoff run signoff/vco.toml

pending:
	@cat signoff/pending

# RING LAYOUT
# Magic exits without an error code when its script fails, so the log is searched and the GDS must exist.
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		$(CURDIR)/layout/vco.tcl < /dev/null > magic.log 2>&1
	@if grep -q "Error" build/layout/magic.log || [ ! -s build/layout/vco.gds ]; then \
		cat build/layout/magic.log; echo "make layout: build/layout/vco.gds was not written cleanly" >&2; exit 1; fi

# GENERATED SOURCES
trim-table:
	$(PYTHON) rtl/trim_table.py

plants:
	$(PYTHON) benches/logic/plants.py

clean:
	rm -rf build
