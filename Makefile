PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

VENV := build/venv
PY := $(VENV)/bin/python
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS := input_chopper output_chopper ota bias clock_phases gain_resistors output_filter chopper_amp
DRAWN := input_chopper output_chopper ota bias clock_phases gain_resistors output_filter
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
# drawn cells whose resistor bodies are held to the design after extraction
RESISTORS := ota bias gain_resistors output_filter

.PHONY: all netlists layouts plan test pytest signoff resistance floorplan pending study clean

all: netlists layouts plan

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS) build/params.tcl build/bench.spice

$(NETLISTS) build/params.tcl build/bench.spice &: design/chopper_amp.toml signoff/chopper_amp.limits.toml \
		$(CELLS:%=cells/%.spice) $(wildcard titrello/*.py) | $(VENV)/ready
	$(PY) -m titrello netlist --design design/chopper_amp.toml --build build

plan: | $(VENV)/ready
	$(PY) -m titrello plan --design design/chopper_amp.toml --spec signoff/chopper_amp.limits.toml \
		--plot --plot-path build/plots/alpha.png

layouts: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl build/params.tcl $(wildcard layout/common.tcl)
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/$*.tcl > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	test -s $@

test: pending pytest resistance signoff

pytest: all
	$(PY) -m pytest -q

signoff: all
	signoff run signoff/chopper_amp.toml

# --out keeps the extraction from emptying build/signoff/chopper_amp, which signoff run fills
resistance: netlists layouts
	signoff extract signoff/chopper_amp.toml $(RESISTORS) --out build/resistance/signoff
	@status=0; for cell in $(RESISTORS); do \
		$(PY) -m titrello resistance --schematic build/netlist/$$cell.spice \
			--extracted build/extracted/$$cell.spice --work build/resistance/$$cell || status=1; \
	done; exit $$status

# device areas of every cell for the floorplan, not part of CI
floorplan: netlists
	mkdir -p build/area
	cd build/area && $(MAGIC) ../../layout/device_area.tcl > device_area.log 2>&1 || { tail -20 device_area.log; exit 1; }
	@grep '^device area' build/area/device_area.log

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

# not part of CI; WORKERS sets the ngspice runs at once, by default one a core
study: | $(VENV)/ready
	$(PY) -m titrello study $(if $(WORKERS),--workers $(WORKERS))

clean:
	rm -rf build
