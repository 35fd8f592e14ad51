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

.PHONY: all gds ota loop studies tables setup ringcheck test signoff check clean

all: gds ota loop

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
	$(PYTHON) -m humsig ota $(DESIGN) --out $(BUILD) --half-pair --record doc/studies/half_input_pair.rst
	$(PYTHON) -m humsig ota $(DESIGN) --out $(BUILD) --corners all --record doc/studies/ota_prediction.rst \
		--sizes-table doc/studies/ota_sizes.rst

# gm/ID tables of the CI corners and the crossings; the pair is sized at sf, -40 C
tables: | $(PYTHON)
	$(PYTHON) -m humsig gmid --corners all --out $(BUILD)

OTA := $(BUILD)/ota/int1_ota.toml $(BUILD)/spice/int1_ota.spice

ota: $(OTA)

$(OTA) &: $(wildcard humsig/ota/*.py) humsig/gmid.py $(DESIGN) | tables
	$(PYTHON) -m humsig ota $(DESIGN) --out $(BUILD)

ringcheck: $(BUILD)/gds/$(CELL).gds
	$(PYTHON) -m humsig.ringcheck $< --cell $(CELL)

test: | $(PYTHON)
	$(PYTHON) -m pytest -q -rx tests

signoff: gds ota
	signoff run signoff/integrator1.toml

check:
	@for step in gds ota ringcheck test signoff; do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$step || exit 1; \
		echo "step $$step: $$(( $$(date +%s) - start )) s wall"; \
	done

clean:
	rm -rf $(BUILD)
