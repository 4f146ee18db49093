PYTHON := .venv/bin/python
# test workers, one a core that this process may use
JOBS ?= $(shell nproc)
export PYTHONPATH := src

.PHONY: all setup gds netlists check-geometry sizing test signoff

all: setup gds check-geometry sizing signoff

setup: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# one run draws each cell's GDS and writes its subcircuit from the same parameters
gds: setup
	$(PYTHON) -m giet_lattice.build cells/primitives.yaml build

netlists: gds

check-geometry: gds
	$(PYTHON) -m giet_lattice.geometry build/gds/*.gds

# the sizing runs the op amps with the switches, R and the hold array that gds writes
sizing: gds
	rm -rf build/sizing
	$(PYTHON) -m giet_lattice.srlpf.sizing doc/sizing.md --work build/sizing

test: setup
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadgroup tests

signoff: gds check-geometry
	signoff run signoff/primitives.toml
	signoff run signoff/opamps.toml
