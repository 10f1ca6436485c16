PYTHON ?= python3
VENV := .venv
# run from the tree, so that a patched copy of it builds with its own sources
SPAN := $(VENV)/bin/python -m span.cli
CELLS := $(basename $(notdir $(wildcard cells/*.sym)))

# kit's KLayout LVS on one build folder
KLVS_BUILD ?= build
KLVS_CELLS ?=

# each signoff/cases/dwSHIFT.toml names the reference cases built at that shift
CASE_SHIFTS := $(patsubst signoff/cases/dw%.toml,%,$(wildcard signoff/cases/dw*.toml))
case_cells = $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' signoff/cases/dw$(1).toml)
CASE_CELLS := $(sort $(foreach shift,$(CASE_SHIFTS),$(call case_cells,$(shift))))
CASE_SOURCES := $(foreach cell,$(CASE_CELLS),$(wildcard tests/fixtures/$(cell).sym tests/cases/$(cell).sym tests/cases/$(cell).sp))

# each stage prints its own time, for the CI log
define timed
	@start=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all install cells extract characterise views test signoff check klvs cases signoff-cases klvs-cases clean bench-characterise libcheck

all: views

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

cells: install
	$(call timed,$(SPAN) build --out build $(CELLS),cells)

# Liberty from ngspice runs on the netlists that signoff extracts; the
# Verilog models take their delays from the committed typical Liberty
TYPICAL_LIB := lib/spx_typ_1p20V_25C.lib

extract: cells
	$(call timed,signoff extract signoff/spx.toml $(CELLS),extract)

characterise: extract
	$(call timed,$(SPAN) characterise -j $$(nproc) $(CELLS) && $(SPAN) verilog --lib $(TYPICAL_LIB) --out build/verilog $(CELLS),characterise)

# OpenSTA's interpolation of the committed Liberty between its table points
# against ngspice on the extracted netlists; two of its points are simulated
# again by a deck of their own
libcheck: extract
	$(call timed,signoff sim signoff/spx.toml libcheck_point && \
	  $(VENV)/bin/python -m span.libcheck -j $$(nproc) --second build/signoff/spx.sim.libcheck_point $(CELLS),libcheck)

# signoff extract matches the layout against the committed CDL, so the CDL
# and LEF are copied before the cells are characterised
views: cells
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/
	$(MAKE) --no-print-directory characterise
	cp build/lib/*.lib lib/
	$(SPAN) verilog --lib $(TYPICAL_LIB) --out verilog $(CELLS)

# seconds and peak memory of each job, one ngspice run at a time
bench-characterise: extract
	$(SPAN) characterise -j 1 --runs build/bench-char --out build/bench-char/lib $(CELLS)

test: install
	$(call timed,$(VENV)/bin/python -m pytest -q,unit tests)

signoff: characterise block
	$(call timed,signoff run signoff/spx.toml,signoff)

check: test signoff

# only the library folder is rebuilt first, other folders are taken as built
klvs: $(if $(filter build,$(KLVS_BUILD)),cells,install)
	$(call timed,$(VENV)/bin/python -m span.klvs --gds $(KLVS_BUILD)/gds --cdl $(KLVS_BUILD)/cdl --runs $(KLVS_BUILD)/klvs --jobs $$(nproc) $(KLVS_CELLS),klayout lvs)

# old views are removed so that none of them is signed off again, and every
# cell is built even when another fails
cases: install
	rm -rf build/cases
	mkdir -p build/cases/source
	cp $(CASE_SOURCES) build/cases/source/
	$(VENV)/bin/python tests/mirror.py tests/fixtures/nand2_1x.sym nand2_mirror 2.0 > build/cases/source/nand2_mirror.sym
	@status=0; \
	$(foreach shift,$(CASE_SHIFTS),for cell in $(call case_cells,$(shift)); do \
	  $(SPAN) build --source build/cases/source --shift=$(shift) --out build/cases/dw$(shift) $$cell || status=1; \
	done; ) \
	exit $$status

signoff-cases: install
	@status=0; \
	$(MAKE) --no-print-directory cases || status=1; \
	for shift in $(CASE_SHIFTS); do \
	  signoff run signoff/cases.toml --only drc,lvs -D shift=dw$$shift || status=1; \
	done; \
	exit $$status

klvs-cases: cases
	@status=0; \
	for shift in $(CASE_SHIFTS); do \
	  $(VENV)/bin/python -m span.klvs --gds build/cases/dw$$shift/gds --cdl build/cases/dw$$shift/cdl \
	    --runs build/cases/dw$$shift/klvs --jobs $$(nproc) || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build

# the boundary-shift range of the central cells, one signoff/range/dwSHIFT.toml
# per shift, written by span.range from the cells' template netlists
RANGE_CELLS := spx_inv_1 spx_inv_4 spx_buf_2 spx_clkbuf_4
RANGE_VARIANTS := spx_buf_2=-0.10

.PHONY: range-points range-cells signoff-range range-faults block sweep check-sweep

# the balance sweep: make sweep searches and brute-forces every central cell
# and rewrites cells/deltaw.toml, doc/sweep.rst and doc/sweep/*.csv; CI
# checks the digests, searches again and brute-forces a fixed pair of cells.
# A clock buffer's point runs the slew bench, so its brute force is left to
# make sweep
SWEEP_CELLS := spx_inv_1 spx_inv_4 spx_buf_2 spx_clkbuf_4
BRUTE_CELLS := spx_inv_1 spx_buf_2

# the clock-buffer sizing study rewrites the widths of each cell's template
# netlist, doc/sizing.rst and doc/sizing/CELL.*; run make sweep after it
SIZE_CELLS := spx_clkbuf_4

.PHONY: size
size: install
	$(call timed,for cell in $(SIZE_CELLS); do $(SPAN) size -j $$(nproc) $$cell || exit 1; done,size)

sweep: install
	$(call timed,$(SPAN) balance -j $$(nproc) $(SWEEP_CELLS),sweep search)
	$(call timed,$(SPAN) sweep -j $$(nproc) --against build/sweep/search.json $(SWEEP_CELLS),sweep brute force)
	$(SPAN) sweep-report

check-sweep: install
	$(SPAN) digest
	$(SPAN) size-digest $(SIZE_CELLS)
	$(call timed,$(SPAN) balance -j $$(nproc) --check cells/deltaw.toml $(SWEEP_CELLS),sweep search)
	$(call timed,$(SPAN) sweep -j $$(nproc) --against build/sweep/search.json $(BRUTE_CELLS),sweep brute force)

# the counter block, placed and routed by the OpenROAD flow scripts with the
# spx cells on its clock net; the flow writes under build/block/flow and the
# final database and GDS are copied to build/block for signoff's routed check
BLOCK := build/block
OR_SEED := 1
BLOCK_FLOW = $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/counter/config.mk \
	ROOT=$(CURDIR) BLOCK_SRC=$(CURDIR)/$(BLOCK)/src WORK_HOME=$(CURDIR)/$(BLOCK)/flow \
	NUM_CORES=$$(nproc) OR_SEED=$(OR_SEED)
BLOCK_RESULTS = $(BLOCK)/flow/results/ihp-sg13g2/counter/base

block: cells
	rm -rf $(BLOCK)
	$(VENV)/bin/python -m span.clock_chain --out $(BLOCK)/src/clock_chain.v
	$(call timed,$(BLOCK_FLOW) finish > $(BLOCK)/flow.log 2>&1 || { tail -40 $(BLOCK)/flow.log; false; },block flow)
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v $(BLOCK)/
	$(VENV)/bin/python -m span.clock_net $(BLOCK)/6_final.v --cells cells
	$(call timed,$(VENV)/bin/python -m span.gate_sim $(BLOCK)/6_final.v --work $(BLOCK)/gate_sim,gate simulation)
	$(call timed,$(VENV)/bin/python -m span.gate_sim $(BLOCK)/6_final.v --work $(BLOCK)/gate_sim_wrap --cycles 200000,gate simulation past a wrap)

range-points: install
	$(VENV)/bin/python -m span.range --out signoff/range $(addprefix --variant ,$(RANGE_VARIANTS)) $(RANGE_CELLS)

# the cells of one point, for a planted fault judged there
range-cells: install
	rm -rf build/range/dw$(RANGE_SHIFT)
	for cell in $$(sed -n 's/^name = "\(.*\)"$$/\1/p' signoff/range/dw$(RANGE_SHIFT).toml); do \
	  $(SPAN) build --shift=$(RANGE_SHIFT) --out build/range/dw$(RANGE_SHIFT) $$cell || exit 1; \
	done

# every point is built and signed off even when another fails, and each
# refused point must be refused with the rule that signoff/range/refused names
signoff-range: range-points
	@status=0; start=$$(date +%s); \
	for file in signoff/range/dw*.toml; do \
	  shift=$$(basename $$file .toml | sed 's/^dw//'); \
	  rm -rf build/range/dw$$shift; \
	  for cell in $$(sed -n 's/^name = "\(.*\)"$$/\1/p' $$file); do \
	    $(SPAN) build --shift=$$shift --out build/range/dw$$shift $$cell || status=1; \
	  done; \
	  begin=$$(date +%s); \
	  signoff run signoff/range.toml --only drc,lvs,abutment -D shift=dw$$shift || status=1; \
	  echo "range dw$$shift: $$(( $$(date +%s) - begin )) s"; \
	done; \
	mkdir -p build/range/refused; \
	while read -r cell shift rule; do \
	  if $(SPAN) build --shift=$$shift --out build/range/refused $$cell 2> build/range/refused/$$cell.log; then \
	    echo "$$cell at $$shift um was built, but $$rule must refuse it"; status=1; \
	  elif grep -q "($$rule)" build/range/refused/$$cell.log; then \
	    echo "$$cell at $$shift um refused: $$(cat build/range/refused/$$cell.log)"; \
	  else \
	    echo "$$cell at $$shift um failed without naming $$rule:"; cat build/range/refused/$$cell.log; status=1; \
	  fi; \
	done < signoff/range/refused || status=1; \
	echo "stage signoff range: $$(( $$(date +%s) - start )) s"; \
	exit $$status

# the sign fault is judged on the spx_buf_2 variant at -0.10 um
range-faults: install
	$(MAKE) --no-print-directory range-cells RANGE_SHIFT=-0.10
	signoff run signoff/range.toml --only lvs,faults -D shift=dw-0.10

# the shipped cells and a variant of spx_inv_1 at -0.24 um, built through the
# same deltaW reader, against the sweep report in doc/sweep
.PHONY: check-drift

check-drift: cells
	rm -rf build/drift
	$(VENV)/bin/python -m span.drift --write-variant build/drift/deltaw.toml
	$(SPAN) build --deltaw build/drift/deltaw.toml --out build/drift $(RANGE_CELLS)
	$(call timed,signoff sim signoff/spx.toml balance && signoff sim signoff/drift.toml balance,drift runs)
	$(VENV)/bin/python -m span.drift
