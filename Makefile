# AKIMS views and tests

PYTHON ?= python3
PIP = $(PYTHON) -m pip install --quiet --disable-pip-version-check
export PDK_ROOT ?= /opt/pdk

SOURCES := $(shell find akims -name '*.py')
CELLS := cap_array cap_array_hold tgate switch inv nand2 nor2 mirror diff_pair ota_fc ota_hold dac_stage dac_hold dac_clock dac_bias \
	sw_top sw_in sw_refp sw_refn sw_refm sw_fb sw_reset \
	inv_code nor2_code nand2_code inv_select inv_clock inv_feedback \
	clk_inv clk_nor clk_delay clk_stage clk_driver
VIEWS := $(foreach cell,$(CELLS),build/spice/$(cell).spice build/gds/$(cell).gds)
DESIGNS := $(wildcard akims/blocks/designs/*.toml)

.PHONY: all packages test-packages test check-rings check-implants signoff tables sizing switches clean

all: packages $(VIEWS)

# Install only the packages that the project imports, and only when missing
packages:
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PIP) klayout

test-packages:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PIP) pytest

$(VIEWS) &: $(SOURCES) $(DESIGNS)
	$(PYTHON) -m akims.build --out build

test: all test-packages
	$(PYTHON) -m pytest -v -s tests
	$(MAKE) check-rings
	$(MAKE) check-implants
	signoff run signoff/dac.toml
	@echo "OTA bench figures on the schematic and on the extracted netlists:"
	signoff sim signoff/dac.toml ota --schematic
	signoff sim signoff/dac.toml ota
	signoff sim signoff/dac.toml ota_hold --schematic
	signoff sim signoff/dac.toml ota_hold
	@echo "Clock and bias figures on the extracted netlists (no row uses these benches, so signoff run leaves them out):"
	signoff sim signoff/dac.toml clock
	signoff sim signoff/dac.toml bias
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

# Check the guard ring of every ota and cap_array region
check-rings: all
	$(PYTHON) -m akims.checks.guard_ring --build build $(CELLS)

# Check the psdm and nsdm enclosure of every diffusion and tap, which signoff's decks leave out
check-implants: all
	$(PYTHON) -m akims.checks.implants --build build $(CELLS)

signoff: all
	signoff run signoff/dac.toml

# Write the gm/Id tables of the 1.8 V transistors at every corner
tables:
	$(PYTHON) -m akims.sizing.gmid --out akims/sizing/tables

# Size both OTAs from the tables, write their designs and check them at every corner
sizing:
	$(PYTHON) -m akims.sizing.ota

# Write the switch on-resistance tables at every corner and crossing, and size the stage's switches
switches:
	$(PYTHON) -m akims.sizing.switch

clean:
	rm -rf build
