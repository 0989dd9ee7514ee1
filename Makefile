# tupcml
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
DESIGN ?= cml_driver
RECORD := designs/$(DESIGN).json
export PYTHONPATH := $(CURDIR)

.PHONY: all venv char resize bench-loop bench-size netlist layout check-layout check-wire-r views test unit signoff signoff-slicer clean

all: char views

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# npn13G2 fT and lv MOS tables, remade when their generator changes
CHAR := build/char/.done

char: $(CHAR)

$(CHAR): $(VENV)/.installed tupcml/characterise.py tupcml/simulate.py templates/char_ft.sp.j2 templates/char_mos.sp.j2
	$(PY) -m tupcml.characterise --out build/char
	touch $@

# Sizes, closes the loop in ngspice and writes the committed design record; make and make test never run it
resize: $(CHAR)
	$(PY) -m tupcml resize configs/$(DESIGN).toml --record $(RECORD)

# The loop against differential evolution over the same variables; a benchmark, never part of make test
bench-loop: $(CHAR)
	$(PY) -m tupcml.bench_loop configs/$(DESIGN).toml

# Sizing of both committed configurations, this tree against an earlier commit on one core; a benchmark, never
# part of make test
bench-size: $(CHAR)
	$(PY) -m tupcml.bench_size

netlist: venv
	$(PY) -m tupcml.netlist $(RECORD)

LAYOUT_CELLS := driver_output driver_predriver driver_bias cml_driver

layout: venv
	$(foreach cell,$(LAYOUT_CELLS),$(PY) -m tupcml.layout.$(cell) $(RECORD) &&) true

# Centroids, end dummies, guard rings and routed pairs of every drawn cell, read from the GDS alone; writes
# build/check/CELL.json. The top level is left out, because it stands the bias cell on its side and the check
# reads rows along x only; its three cells are checked as drawn alone.
CHECK_CELLS := driver_output driver_predriver driver_bias

check-layout: layout
	$(PY) -m tupcml.checks.layout $(CHECK_CELLS)

# The npn13G2 terminals' wire resistance, which the extraction leaves out, added to a copy of the extracted
# netlist, and the driver's dc, ac and prbs benches run on both; writes build/wire_r/report.md. The 24 runs on the
# extracted top level took 63 minutes, two at a time, so make test never runs it. WIRE_R_CELLS may name lower
# cells, which are then split under the schematic top level.
WIRE_R_CELLS ?= cml_driver
WIRE_R_EXTRACT := $(if $(filter cml_driver,$(WIRE_R_CELLS)),cml_driver,driver_predriver driver_bias driver_output)

check-wire-r: netlist layout
	$(foreach cell,$(WIRE_R_EXTRACT),signoff extract signoff/cml_driver.toml $(cell) &&) true
	$(PY) -m tupcml.checks.wire_r $(WIRE_R_CELLS)

# LEF, symbol and Verilog-A views are not built yet
views: netlist layout

unit: char netlist layout
	$(PY) -m pytest -q tests

signoff: netlist layout
	signoff run signoff/cml_driver.toml

# Each stage of make test prints its time, which CI's log keeps; a failed stage stops the test there
define stage
	@started=$$(date +%s); status=0; $(MAKE) --no-print-directory $(2) || status=$$?; \
	echo "== stage $(1): $$(( $$(date +%s) - started )) s"; exit $$status
endef

test: venv
	$(call stage,characterisation netlists layouts,char netlist layout)
	$(call stage,unit tests,unit)
	$(call stage,layout check,check-layout)
	$(call stage,signoff,signoff)

clean:
	rm -rf build
