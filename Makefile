DESIGN ?= designs/reference.toml
BUILD ?= build
CELL := int1_caps

# a fault copy made by signoff inherits VENV, so it reuses this environment
VENV ?= $(CURDIR)/.venv
export VENV
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)

SOURCES := $(wildcard humsig/*.py humsig/layout/*.py) $(DESIGN)
ARRAY := $(BUILD)/gds/$(CELL).gds $(BUILD)/spice/$(CELL).spice

.PHONY: all gds switches ota gates integrator loop studies tables setup ringcheck test signoff check clean

all: gds switches ota gates integrator loop

setup: | $(PYTHON)

$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt

gds: $(ARRAY)

$(ARRAY) &: $(SOURCES) | $(PYTHON)
	$(PYTHON) -m humsig caps $(DESIGN) --out $(BUILD)

loop: | $(PYTHON)
	$(PYTHON) -m humsig loop $(DESIGN) --out $(BUILD)

# the tables in doc/studies are written here and committed
studies: | $(PYTHON)
	$(PYTHON) -m humsig study edge-gain $(DESIGN) --out doc/studies/edge_gain.rst
	$(PYTHON) -m humsig study c1f-drop $(DESIGN) --out doc/studies/c1f_drop.rst
	$(PYTHON) -m humsig switches $(DESIGN) --out $(BUILD) --record doc/studies/switch_sizes.rst
	$(PYTHON) -m humsig ota $(DESIGN) --out $(BUILD) --switches $(SWITCHES) --half-pair \
		--record doc/studies/half_input_pair_prediction.rst
	$(PYTHON) -m humsig ota $(DESIGN) --out $(BUILD) --switches $(SWITCHES) --corners all \
		--record doc/studies/ota_prediction.rst --sizes-table doc/studies/ota_sizes.rst

# gm/ID tables of the CI corners and the crossings at the OTA's finger width; the pair is sized at sf, -40 C
tables: | $(PYTHON)
	$(PYTHON) -m humsig gmid $(DESIGN) --corners all --out $(BUILD)

# switch sizes, netlists and layouts; the sizing sweeps every corner and crossing
SWITCHES := $(BUILD)/switches/int1_switches.toml

switches: $(SWITCHES)

$(SWITCHES): $(wildcard humsig/switches/*.py humsig/layout/*.py) humsig/netlist.py $(DESIGN) | $(PYTHON)
	$(PYTHON) -m humsig switches $(DESIGN) --out $(BUILD)

# the OTA draws the input chopper and the CMFB gates at the switch cells' sizes
OTA := $(BUILD)/ota/int1_ota.toml $(BUILD)/spice/int1_ota.spice

OTA_GDS := $(BUILD)/gds/int1_ota.gds

ota: $(OTA) $(OTA_GDS)

$(OTA) &: $(wildcard humsig/ota/*.py) humsig/gmid.py humsig/layout/resistor.py $(DESIGN) $(SWITCHES) | tables
	$(PYTHON) -m humsig ota $(DESIGN) --out $(BUILD) --switches $(SWITCHES)

$(OTA_GDS): $(wildcard humsig/layout/ota/*.py humsig/layout/*.py) $(BUILD)/ota/int1_ota.toml | $(PYTHON)
	$(PYTHON) -m humsig ota-layout $(BUILD)/ota/int1_ota.toml --out $(BUILD)

# logic gates that drive the reference switches and the output reset gates
GATES := $(foreach cell,int1_inv int1_nand2 int1_nor2,$(BUILD)/spice/$(cell).spice $(BUILD)/gds/$(cell).gds)

gates: $(GATES)

$(GATES) &: humsig/gates.py humsig/layout/gates.py humsig/layout/mos.py humsig/layout/switches.py $(DESIGN) | $(PYTHON)
	$(PYTHON) -m humsig gates $(DESIGN) --out $(BUILD)

# integrator1 from its own cells
INTEGRATOR := $(BUILD)/spice/integrator1.spice

INTEGRATOR_GDS := $(BUILD)/gds/integrator1.gds

integrator: $(INTEGRATOR) $(INTEGRATOR_GDS)

$(INTEGRATOR): $(wildcard humsig/integrator/*.py) | $(PYTHON)
	$(PYTHON) -m humsig integrator --out $(BUILD)

# the layout takes every cell's ports from its labels, so it follows the cells' GDS
$(INTEGRATOR_GDS): $(wildcard humsig/layout/integrator/*.py) $(INTEGRATOR) $(BUILD)/gds/$(CELL).gds $(OTA_GDS) \
		$(SWITCHES) $(GATES) | $(PYTHON)
	$(PYTHON) -m humsig integrator-layout --out $(BUILD)

ringcheck: $(BUILD)/gds/$(CELL).gds
	$(PYTHON) -m humsig.ringcheck $< --cell $(CELL)

# files go to the two processes in the order of their names: pytest-xdist would otherwise hand out
# the files with most tests first and leave the two-case gain convergence file, the longest, to the end
test: | $(PYTHON)
	$(PYTHON) -m pytest -q -rx --durations=20 -n 2 --dist loadfile --no-loadscope-reorder tests

signoff: gds switches ota gates integrator
	signoff run signoff/integrator1.toml

check:
	@for step in gds switches ota gates integrator ringcheck test signoff; do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$step || exit 1; \
		echo "step $$step: $$(( $$(date +%s) - start )) s wall"; \
	done

clean:
	rm -rf $(BUILD)
