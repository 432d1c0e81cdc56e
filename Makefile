# switchslice build

PYTHON_SYSTEM ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
CARGO ?= cargo
SWITCHSLICE := target/release/switchslice
JOBS ?= $(shell nproc)
CELLS := cells
APT_PACKAGES := python3-venv rsync

.PHONY: all setup apt venv crate cells lib slices views test cargo-test shim-test bench-test bench-solver check-lef tile-check mag-test corners signoff signoff-slices clean

all: setup cells lib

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

# cells: every view of every cell into build/, then the arrays tiled from them
cells: setup
	SWITCHSLICE_PYTHON=$(PY) $(SWITCHSLICE) cells --out build --jobs $(JOBS)
	$(SWITCHSLICE) tile array4 --out build

# lib: Liberty at every corner of the limits and Verilog with specify delays, from signoff's extraction
lib: $(CELLS)
	signoff extract signoff/switchslice.toml
	$(SWITCHSLICE) char --out build --jobs $(JOBS)

# slices: the two-unit test circuit with a tap slice, apart from the library's views
slices: setup
	SWITCHSLICE_PYTHON=$(PY) $(SWITCHSLICE) cell tapslice --out build/slices
	SWITCHSLICE_PYTHON=$(PY) $(SWITCHSLICE) case tests/cases/slices/twounit_inv.json --out build/slices

# views: refresh the committed LEF, Verilog and Liberty from build/
views: cells lib
	mkdir -p lef verilog lib
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	cp build/lib/*.lib lib/

# the library's own signoff runs last, because CI reads its verdict from the last line;
# the crate's tests and the library build run side by side, and the second pass reuses that build
test: setup
	$(MAKE) --no-print-directory -j2 cargo-test cells
	$(MAKE) --no-print-directory CELLS= lib shim-test bench-test check-lef tile-check mag-test corners signoff-slices signoff

cargo-test: setup
	$(CARGO) test --release --locked

shim-test: venv
	$(PY) -m pytest -q -p no:cacheprovider solver/tests

# the swing, keeper, corner and characterisation benches' own code, and the hand checks of the Liberty
bench-test: venv
	$(PY) -m pytest -q -p no:cacheprovider benches/tests
	bash benches/vth_hand_run.sh build/vth_hand
	$(PY) benches/char_check.py

# swing and keeper benches at the skewed and fast corners, on signoff's extracted netlists
corners: $(CELLS)
	signoff extract signoff/switchslice.toml mux2p_1 booth_sel_1
	$(PY) benches/corners.py

# solver bench: the bench cases against the committed conflict figure
bench-solver: setup
	$(PY) solver/bench.py --crate $(SWITCHSLICE)

# the crate's own LEF size and rail check, in place of signoff's size item
check-lef: $(CELLS)
	$(SWITCHSLICE) check-lef --out build

# the tiling check on every cell and array, and the library's optima against the committed ones
tile-check: $(CELLS)
	$(SWITCHSLICE) check --out build
	$(PY) -m pytest -q -p no:cacheprovider tests/test_optimum_check.py
	$(PY) tests/optimum_check.py

# every .mag read by Magic gives back the crate's GDS
mag-test: $(CELLS)
	$${PYTHON_EXE:-python3} tests/test_mag_roundtrip.py
	$${PYTHON_EXE:-python3} tests/mag_roundtrip.py $$($(SWITCHSLICE) list)

# drc, lvs and abutment of the two-unit test circuit; a failed check fails the run
signoff-slices: slices
	signoff run signoff/slicetest.toml --only drc,lvs,abutment

signoff: $(CELLS)
	signoff run signoff/switchslice.toml

clean:
	rm -rf build
