PYTHON ?= python3
CONFIG := signoff/lahfwd.toml
CORNER ?= tt_027C_1v80
CORNERS := tt_027C_1v80 ss_125C_1v71 ff_n40C_1v89

.PHONY: all setup test loop loop-corners signoff pending clean

all: test

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)

loop-corners: setup
	for corner in $(CORNERS); do signoff sim $(CONFIG) loop --corner $$corner || exit 1; done

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
