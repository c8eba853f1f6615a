# AKIMS views and tests

PYTHON ?= python3
PIP = $(PYTHON) -m pip install --quiet --disable-pip-version-check
export PDK_ROOT ?= /opt/pdk

SOURCES := $(shell find akims -name '*.py')
CELLS := cap_array cap_array_hold
VIEWS := $(foreach cell,$(CELLS),build/spice/$(cell).spice build/gds/$(cell).gds)

.PHONY: all packages test-packages test signoff clean

all: packages $(VIEWS)

# Install only the packages that the project imports, and only when missing
packages:
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PIP) klayout

test-packages:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PIP) pytest

$(VIEWS) &: $(SOURCES)
	$(PYTHON) -m akims.build --out build

test: all test-packages
	$(PYTHON) -m pytest -v -s tests
	signoff run signoff/dac.toml
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

signoff: all
	signoff run signoff/dac.toml

clean:
	rm -rf build
