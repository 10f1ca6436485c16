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

.PHONY: all install cells extract edges characterise views test check check-central check-all judge-central judge-all klvs cases cases-build signoff-cases klvs-cases clean bench-characterise libcheck

all: views

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# a stage reuses what an earlier stage of the same run built or extracted
# from the same inputs, so that stages that run at the same time never
# rewrite a folder that another one reads. The fault copies rebuild, because
# a patch changes their digest
digest_of = sha256sum $(sort $(1)) | sha256sum | cut -d' ' -f1
CELL_INPUTS = Makefile pyproject.toml $(wildcard span/*.py) tech/sg13g2.rds tech/library.toml $(wildcard cells/*)
EXTRACT_INPUTS = build/cells.digest $(wildcard cdl/*.cdl) signoff/spx.toml signoff/spx.limits.toml $(wildcard signoff/tier/*.toml)

# $(1) digest file, $(2) inputs, $(3) files that must exist, $(4) command, $(5) stage
define reused
	@digest=$$($(call digest_of,$(2))); \
	if [ -f $(1) ] && [ "$$(cat $(1))" = "$$digest" ] && ls $(3) >/dev/null 2>&1; then \
	  echo "$(5): taken as built from the same inputs ($$(echo $$digest | cut -c1-12))"; \
	else \
	  rm -f $(1); start=$$(date +%s); \
	  $(4) || exit 1; \
	  echo $$digest > $(1); \
	  echo "stage $(5): $$(( $$(date +%s) - start )) s"; \
	fi
endef

cells: install
	$(call reused,build/cells.digest,$(CELL_INPUTS),$(foreach cell,$(CELLS),build/gds/$(cell).gds build/cdl/$(cell).cdl build/lef/$(cell).lef),$(SPAN) build --out build $(CELLS),cells)

# Liberty from ngspice runs on the netlists that signoff extracts; the
# Verilog models take their delays from the committed typical Liberty. The
# first tier judges build/lib/central/, the Liberty of its cells alone,
# written from the same runs
TYPICAL_LIB := lib/spx_typ_1p20V_25C.lib
comma := ,
empty :=
space := $(empty) $(empty)

extract: cells
	$(call reused,build/extracted.digest,$(EXTRACT_INPUTS),$(foreach cell,$(CELLS),build/extracted/$(cell).spice),signoff extract signoff/spx.toml $(CELLS),extract)

characterise: extract
	$(call timed,$(SPAN) edges --check lib/spx_edges.toml && $(SPAN) characterise -j $$(nproc) --subset central=$(subst $(space),$(comma),$(call tier_cells,central)) $(CELLS) && $(SPAN) verilog --lib $(TYPICAL_LIB) --out build/verilog $(CELLS),characterise)

# the library's rising and falling input edges, from the extracted
# spx_clkbuf_4 on its standard load; characterise stops while the committed
# shapes differ from this build's
edges: extract
	$(SPAN) edges --out lib/spx_edges.toml

# OpenSTA's interpolation of the committed Liberty between its table points
# against ngspice on the extracted netlists; two of its points are simulated
# again by a deck of their own, and spx_buf_2 behind spx_inv_1 is printed
# from both. The edges' source cell is measured again by a deck of its own
libcheck: extract
	$(call timed,signoff sim signoff/spx.toml libcheck_point && \
	  signoff sim signoff/spx.toml edge_shape --corner typ_1p20V_25C && \
	  signoff sim signoff/spx.toml edge_source --corner typ_1p20V_25C && \
	  $(SPAN) edges --second build/signoff/spx-all.sim.edge_source && \
	  $(VENV)/bin/python -m span.libcheck -j $$(nproc) --second build/signoff/spx-all.sim.libcheck_point \
	    --pair build/signoff/spx-all.sim.edge_shape $(CELLS),libcheck)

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

# both tiers; a failure of the first stops the run before the second
check: test characterise
	$(MAKE) --no-print-directory judge-central
	$(MAKE) --no-print-directory judge-all

check-central: test characterise
	$(MAKE) --no-print-directory judge-central

check-all: characterise
	$(MAKE) --no-print-directory judge-all

# first tier: the central cells and the counter whose chain holds them alone,
# with spx_clkbuf_4 as the only clock-tree buffer. The run leaves out the
# specification, whose rows name cells that the tier does not hold, and the
# planted faults, which the second tier's whole run plants. The cells are
# taken as built and characterised
CENTRAL_CHECKS := lock,drc,abutment,lvs,pex,lef,original,routed,logic,liberty,arcs,rebuilt

judge-central:
	$(MAKE) --no-print-directory route tree TIER=central
	$(call timed,signoff run signoff/spx.toml -D tier=central --only $(CENTRAL_CHECKS),signoff central)

# second tier: every built cell and the counter of them all, whose whole run
# is the one that a release needs
judge-all:
	$(MAKE) --no-print-directory route tree TIER=all
	$(call timed,signoff run signoff/spx.toml,signoff)

# the library folder is built first, unless its inputs are those it was
# built from; other folders are taken as built
klvs: $(if $(filter build,$(KLVS_BUILD)),cells,install)
	$(call timed,$(VENV)/bin/python -m span.klvs --gds $(KLVS_BUILD)/gds --cdl $(KLVS_BUILD)/cdl --runs $(KLVS_BUILD)/klvs --jobs $$(nproc) $(KLVS_CELLS),klayout lvs)

# the reference cases are built once for both of their stages. Old views
# are removed so that none of them is signed off again, and every cell is
# built even when another fails
CASE_INPUTS = $(CELL_INPUTS) $(CASE_SOURCES) tests/mirror.py tests/fixtures/nand2_1x.sym $(wildcard signoff/cases/*.toml)

cases: install
	$(call reused,build/cases.digest,$(CASE_INPUTS),build/cases/source,$(MAKE) --no-print-directory cases-build,cases)

cases-build: install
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

# the boundary-shift range of the built cells, in the few signoff runs of
# signoff/range/runN.toml that span.range writes from the template netlists.
# Each point is built into RANGE_BUILD, renamed for its shift; the planted
# fault builds its own variant into build/range-fault
RANGE_CELLS := spx_inv_1 spx_inv_4 spx_buf_2 spx_clkbuf_4 spx_inv_2 spx_inv_8 spx_inv_16
RANGE_VARIANTS := spx_buf_2=-0.10
RANGE_RUNS ?= $(patsubst signoff/range/%.toml,%,$(wildcard signoff/range/run*.toml))
RANGE_BUILD ?= build/range

.PHONY: range-points range-cells signoff-range range-faults block route twin tree tree-figures tree-path tree-sign tree-study sweep check-sweep

# the balance sweep: make sweep searches and brute-forces every built cell
# and rewrites cells/deltaw.toml, doc/sweep.rst and doc/sweep/*.csv; CI
# checks the digests, searches the central cells again and brute-forces a
# fixed pair of them. The digest holds the committed results of the other
# cells to the current sources. A clock buffer's point runs the slew bench,
# so its brute force is left to make sweep
SWEEP_CELLS := spx_inv_1 spx_inv_4 spx_buf_2 spx_clkbuf_4 spx_inv_2 spx_inv_8 spx_inv_16
SEARCH_CELLS := spx_inv_1 spx_inv_4 spx_buf_2 spx_clkbuf_4
BRUTE_CELLS := spx_inv_1 spx_buf_2

# the clock-buffer sizing study rewrites the widths of each cell's template
# netlist, doc/sizing.rst and doc/sizing/CELL.*; run make sweep after it
SIZE_CELLS := spx_clkbuf_4

.PHONY: size
size: install
	$(call timed,for cell in $(SIZE_CELLS); do $(SPAN) size -j $$(nproc) $$cell || exit 1; done,size)

# the search simulates every point itself, so that the committed report
# records two separate runs that agree
sweep: install
	$(call timed,$(SPAN) balance -j $$(nproc) $(SWEEP_CELLS),sweep search)
	$(call timed,$(SPAN) sweep -j $$(nproc) --against build/sweep/search.json $(SWEEP_CELLS),sweep brute force)
	$(SPAN) sweep-report

# the brute force runs first, and the search reads the points of its cells
# from it at the same digest and fails where its choice differs from the
# brute force's or the committed one. The other central cells are simulated
# by the search. A saved brute force of an earlier run is removed first, so
# that a failed one is never read
check-sweep: install
	$(SPAN) digest
	$(SPAN) size-digest $(SIZE_CELLS)
	rm -f build/sweep/brute.json build/sweep/search.json
	$(call timed,$(SPAN) sweep -j $$(nproc) $(BRUTE_CELLS),sweep brute force)
	$(call timed,$(SPAN) balance -j $$(nproc) --points build/sweep/brute.json --check cells/deltaw.toml $(SEARCH_CELLS),sweep search)

# the counter block of one tier, placed and routed by the OpenROAD flow
# scripts: its clock chain holds the cells of signoff/tier/TIER.toml, and
# the clock-tree step may use only the tier's clock buffers. The flow writes
# under build/block/TIER/flow, and the final database, GDS, netlist, SDC,
# parasitics and report are copied to build/block/TIER
TIER ?= all
# the names of the [[cell]] tables of a tier file, not those of its corners
tier_cells = $(shell awk '/^\[\[/ { cell = ($$0 == "[[cell]]") } cell && /^name = "/ { gsub(/"/, "", $$3); print $$3 }' signoff/tier/$(1).toml)
TIER_CELLS = $(call tier_cells,$(TIER))
BLOCK = build/block/$(TIER)
OR_SEED := 1
KIT_BUFFERS := sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8 sg13g2_buf_16

# everything of the project's that the flow reads, so that a tier whose
# inputs equal another's takes that tier's results instead of routing again
flow_inputs = { cat $(1)/src/clock_chain.v; echo "cells $(3); buffers $(4); seed $(OR_SEED)"; \
	sha256sum block/counter/* $(foreach cell,$(3),lef/$(cell).lef build/gds/$(cell).gds) $(if $(3),lib/*.lib); }

# $(1) folder, $(2) chain cells and options, $(3) spx cells, $(4) clock-tree
# buffers, $(5) a routed folder that may be reused
define route_counter
	rm -rf $(1)
	$(VENV)/bin/python -m span.clock_chain --out $(1)/src/clock_chain.v $(2)
	$(call flow_inputs,$(1),$(2),$(3),$(4)) > $(1)/inputs
	$(call timed,if [ -n "$(5)" ] && [ -f $(5)/6_final.odb ] && cmp -s $(1)/inputs $(5)/inputs; then \
	  echo "$(1): the inputs of the flow equal those of $(5): its results are taken"; \
	  cp -r $(5)/flow $(1)/flow; \
	else \
	  $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/counter/config.mk \
	  ROOT=$(CURDIR) BLOCK_SRC=$(CURDIR)/$(1)/src WORK_HOME=$(CURDIR)/$(1)/flow \
	  NUM_CORES=$$(nproc) OR_SEED=$(OR_SEED) SPX_CELLS="$(3)" CLOCK_BUFFERS="$(4)" \
	  finish > $(1)/flow.log 2>&1 || { tail -40 $(1)/flow.log; false; }; \
	fi,block flow $(notdir $(1)))
	cd $(1)/flow/results/ihp-sg13g2/counter/base && cp 6_final.odb 6_final.gds 6_final.v 6_final.sdc 6_final.spef $(CURDIR)/$(1)/
	cp $(1)/flow/reports/ihp-sg13g2/counter/base/6_finish.rpt $(1)/
endef

block: cells
	$(MAKE) --no-print-directory route TIER=$(TIER)

# the cells are taken as built
route: install
	$(call route_counter,$(BLOCK),$(TIER_CELLS),$(TIER_CELLS),$(filter spx_clkbuf_%,$(TIER_CELLS)),$(if $(filter all,$(TIER)),build/block/central))
	$(VENV)/bin/python -m span.clock_net $(BLOCK)/6_final.v --cells $(TIER_CELLS)
	$(call timed,$(VENV)/bin/python -m span.gate_sim $(BLOCK)/6_final.v --work $(BLOCK)/gate_sim,gate simulation)
	$(call timed,$(VENV)/bin/python -m span.gate_sim $(BLOCK)/6_final.v --work $(BLOCK)/gate_sim_wrap --cycles 200000,gate simulation past a wrap)

# the kit twin: the nearest kit cell of each cell of the second tier, and
# only kit buffers in the clock tree, with the flow's other settings unchanged
twin: install
	$(call route_counter,build/block/kit,--kit $(call tier_cells,all),,$(KIT_BUFFERS))

# the distortion that the tier's routed clock tree adds at each flip-flop, in
# ngspice with OpenSTA beside it, and a deck of the worst sink's path that
# tests/cases/tree_path.py assembles on its own, within 0.05 ps of it
DESIGN ?= spx-$(TIER)
TREE = build/tree/$(TIER)
# the kit Liberty that the flow read, as span tree gives it to OpenSTA
KIT_LIB := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_CORNER.lib

tree: tree-figures
	$(SPAN) tree-check --sta $(TREE)/figures.json
	$(MAKE) --no-print-directory tree-path TIER=$(TIER)

tree-figures: install
	$(call timed,$(SPAN) tree --block $(BLOCK) --design $(DESIGN) --runs $(TREE) -j $$(nproc),tree $(TIER))

tree-path: install
	$(call timed,$(VENV)/bin/python tests/cases/tree_path.py --block $(BLOCK) \
	  --sink "$$($(SPAN) tree-worst $(TREE)/figures.json)" --lib $(KIT_LIB) --lib lib/spx_CORNER.lib \
	  --out $(TREE)/path,tree path $(TIER))
	$(SPAN) tree-check --path $(TREE)/path/figures.json $(TREE)/figures.json

# every sink of the kit twin keeps OpenSTA's sign
tree-sign: install
	$(SPAN) tree-check --sign build/tree/kit/figures.json

# the kit twin beside the counter of every built cell: both routed and
# simulated the same way, and doc/clock_tree.rst written from the figures
tree-study: cells
	$(MAKE) --no-print-directory route TIER=all
	$(MAKE) --no-print-directory tree TIER=all
	$(MAKE) --no-print-directory twin
	$(MAKE) --no-print-directory tree-figures TIER=kit DESIGN=kit
	$(SPAN) tree-check --sta build/tree/kit/figures.json
	$(MAKE) --no-print-directory tree-sign
	$(MAKE) --no-print-directory tree-path TIER=kit
	$(SPAN) tree-report --out doc/clock_tree.rst build/tree/all build/tree/kit

range-points: install
	$(VENV)/bin/python -m span.range --out signoff/range $(addprefix --variant ,$(RANGE_VARIANTS)) $(RANGE_CELLS)

# the cells of the runs named in RANGE_RUNS; a cell that fails to build does
# not stop the others
range-cells: install
	@[ -n "$(RANGE_RUNS)" ] || { echo "signoff/range holds no run*.toml"; exit 1; }
	rm -rf $(RANGE_BUILD)
	$(VENV)/bin/python -m span.variants --out $(RANGE_BUILD) $(RANGE_RUNS:%=signoff/range/%.toml)

# every point is built and signed off even when another fails, and each
# refused point must be refused with the rule that signoff/range/refused names
signoff-range: range-points
	@status=0; start=$$(date +%s); \
	runs=$$(ls signoff/range/run*.toml 2>/dev/null | sed 's|^signoff/range/\(.*\)\.toml$$|range-\1|'); \
	[ -n "$$runs" ] || { echo "signoff/range holds no run*.toml"; exit 1; }; \
	$(MAKE) --no-print-directory range-cells RANGE_BUILD=build/range || status=1; \
	$(MAKE) --no-print-directory -k -j $$(nproc) --output-sync=target $$runs || status=1; \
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

# one run of signoff/range/runN.toml on the cells that range-cells built;
# make signoff-range runs as many at once as the machine has cores, each in
# its own signoff folder
range-run%: install
	@begin=$$(date +%s); status=0; \
	signoff run signoff/range.toml --only drc,lvs,abutment -D run=run$* -D build=build/range --out build/signoff/range-run$* || status=1; \
	echo "range run$*: $$(( $$(date +%s) - begin )) s"; \
	exit $$status

# the sign fault is judged on the spx_buf_2 variant at -0.10 um, built and
# signed off in folders of its own, so that it can run beside signoff-range
range-faults: install
	$(MAKE) --no-print-directory range-cells RANGE_RUNS=variants RANGE_BUILD=build/range-fault
	signoff run signoff/range.toml --only lvs,faults -D run=variants -D build=build/range-fault --out build/signoff/range-fault

# the whole balance, chain and slew decks of spx_inv_1 and spx_clkbuf_4 with
# their kit neighbours against the per-cell decks that signoff runs, at both
# corners, on the cells as extracted; the two kit cells are extracted into
# the comparison's own folder
.PHONY: check-split

check-split: extract
	rm -rf build/split
	mkdir -p build/split/netlists
	cp build/extracted/spx_inv_1.spice build/extracted/spx_clkbuf_4.spice build/split/netlists/
	signoff extract signoff/spx.toml --to build/split/netlists --out build/signoff/split-kit sg13g2_inv_1 sg13g2_buf_4
	$(call timed,$(VENV)/bin/python -m span.split --compare build/split/decks --netlists build/split/netlists,check split)

# the shipped cells and a variant of spx_inv_1 at -0.24 um, built through the
# same deltaW reader, against the sweep report in doc/sweep
.PHONY: check-drift

check-drift: cells
	rm -rf build/drift
	$(VENV)/bin/python -m span.drift --write-variant build/drift/deltaw.toml
	$(SPAN) build --deltaw build/drift/deltaw.toml --out build/drift spx_inv_1
	$(call timed,signoff sim signoff/spx.toml balance && signoff sim signoff/drift.toml balance,drift runs)
	$(VENV)/bin/python -m span.drift
