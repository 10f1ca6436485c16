PYTHON ?= python3
VENV := .venv
SPAN := $(VENV)/bin/span
CELLS := $(basename $(notdir $(wildcard cells/*.sym)))

# each stage prints its own time, for the CI log
define timed
	@start=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all install cells views test signoff check clean

all: views

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

cells: install
	$(call timed,$(SPAN) build --out build $(CELLS),cells)

views: cells
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/

test: install
	$(call timed,$(VENV)/bin/python -m pytest -q,unit tests)

signoff: cells
	$(call timed,signoff run signoff/spx.toml,signoff)

check: test signoff

clean:
	rm -rf build
