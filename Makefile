VENV := .venv
PYTHON := $(VENV)/bin/python

# signoff runs the converter benches' post scripts with python3, which must be the one
# that holds the package's requirements
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/vi_converter.toml
BUILD := build

.PHONY: all build netlists benches layouts characterisation signoff check-design rings wire-rc loop startup unit test pending views clean

all: build signoff

# the package with its test extra, in a virtual environment of the project, made by the
# first make and again when pyproject.toml changes
$(VENV)/installed: pyproject.toml
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

build: netlists benches layouts characterisation

netlists: $(VENV)/installed
	$(PYTHON) -m blocks.vi_converter.build netlists --out $(BUILD)

benches: $(VENV)/installed
	$(PYTHON) -m blocks.vi_converter.build benches --out $(BUILD)

layouts: $(VENV)/installed
	$(PYTHON) -m blocks.vi_converter.build layouts --out $(BUILD)

characterisation: $(VENV)/installed
	$(PYTHON) -m blocks.vi_converter.build characterisation --out $(BUILD)

signoff: $(VENV)/installed
	signoff run $(CONFIG)

# the conditions of equation (5) on the converter's netlist and the VBIAS headroom from the
# transfer runs of the last signoff run, with G and Ires beside equation (5)
check-design: $(VENV)/installed
	$(PYTHON) -m blocks.vi_converter.check --netlist $(BUILD)/views/vi_converter.spice --runs $(BUILD)/signoff/vi_converter/spec/transfer

# the kit's deck does not ask for guard rings, so every built cell is held to the project's rule
rings: $(VENV)/installed
	$(PYTHON) rules/guard_ring.py --cells rules/cells.toml $(BUILD)/gds

# signoff simulates the extracted wiring at nominal sheet resistance at every corner, so the
# mirror row is run again here with the wire resistance of the corner's extract style
wire-rc: $(VENV)/installed
	signoff extract $(CONFIG) output_mirror
	$(PYTHON) -m blocks.vi_converter.wire_rc

WORKERS ?= $(shell nproc)

# loop gain and closed-loop bandwidth on the converter's schematic at the seven corners and
# three span points, the design's span unless SPAN is given
loop: $(VENV)/installed
	$(PYTHON) -m blocks.vi_converter.loop $(if $(SPAN),--span $(SPAN)) --out $(BUILD)/loop --workers $(WORKERS)

# the converter's schematic from a 10 us supply ramp at ss -30 C and ff 130 C
startup: $(VENV)/installed
	$(PYTHON) -m blocks.vi_converter.startup --out $(BUILD)/startup --workers $(WORKERS)

# schematic studies, not part of make test
.PHONY: core study span
core: $(VENV)/installed
	$(PYTHON) -m blocks.vi_converter.core --out $(BUILD)/core

study: $(VENV)/installed
	$(PYTHON) -m blocks.vi_converter.study --out $(BUILD)/study --workers $(WORKERS)

# the span sweep, or the spans given as SPANS="1.01-1.41 1.03-1.33"
span: $(VENV)/installed
	$(PYTHON) -m blocks.vi_converter.span $(SPANS) --out $(BUILD)/span --workers $(WORKERS)

unit: $(VENV)/installed
	$(PYTHON) -m pytest -q

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: unit build rings signoff check-design wire-rc loop startup pending

# refresh the committed copies of generated views after a change to a record
views: netlists benches characterisation
	cp $(BUILD)/views/*.spice views/
	cp $(BUILD)/views/*.csv views/
	cp $(BUILD)/benches/*.sp benches/

clean:
	rm -rf $(BUILD)
