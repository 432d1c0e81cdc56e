# switchslice build

PYTHON_SYSTEM ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
CARGO ?= cargo
SWITCHSLICE := target/release/switchslice
JOBS ?= $(shell nproc)
APT_PACKAGES := python3-venv rsync

.PHONY: all setup apt venv crate cells slices views test cargo-test shim-test bench-solver check-lef mag-test signoff signoff-slices clean

all: setup cells

# set-up: Debian packages, the solver venv and the crate
setup: apt venv crate

apt:
	@missing=""; for p in $(APT_PACKAGES); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then \
	  echo "make: installing$$missing"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi

venv: $(VENV)/.done

$(VENV)/.done: solver/requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r solver/requirements.txt
	touch $@

crate:
	$(CARGO) build --release --locked

# cells: every view of every cell into build/
cells: setup
	SWITCHSLICE_PYTHON=$(PY) $(SWITCHSLICE) cells --out build --jobs $(JOBS)

# slices: the two-unit test circuit with a tap slice, apart from the library's views
slices: setup
	SWITCHSLICE_PYTHON=$(PY) $(SWITCHSLICE) cell tapslice --out build/slices
	SWITCHSLICE_PYTHON=$(PY) $(SWITCHSLICE) case tests/cases/slices/twounit_inv.json --out build/slices

# views: refresh the committed LEF and Verilog from build/
views: cells
	mkdir -p lef verilog
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

# the library's own signoff runs last, because CI reads its verdict from the last line
test: cargo-test shim-test check-lef mag-test signoff-slices signoff

cargo-test: setup
	$(CARGO) test --release --locked

shim-test: venv
	$(PY) -m pytest -q -p no:cacheprovider solver/tests

# solver bench: the bench cases against the committed conflict figure
bench-solver: setup
	$(PY) solver/bench.py --crate $(SWITCHSLICE)

# the crate's own LEF size and rail check, in place of signoff's size item
check-lef: cells
	$(SWITCHSLICE) check-lef --out build

# every .mag read by Magic gives back the crate's GDS
mag-test: cells
	$${PYTHON_EXE:-python3} tests/test_mag_roundtrip.py
	$${PYTHON_EXE:-python3} tests/mag_roundtrip.py $$($(SWITCHSLICE) list)

# drc, lvs and abutment of the two-unit test circuit; a failed check fails the run
signoff-slices: slices
	signoff run signoff/slicetest.toml --only drc,lvs,abutment

signoff: cells
	signoff run signoff/switchslice.toml

clean:
	rm -rf build
