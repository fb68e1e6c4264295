# prstk library build and tests

CELLS   := prstk_aoi21_1 prstk_aoi21t_1 prstk_maj3b_1 prstk_ha_1 prstk_pri2_1

# each cell's kit side, which the vector sweep, the standby bench and the datasheet set beside it, in the
# standby bench's argument form: one bare kit cell, or kit cells each with its pin map, KIT:PIN=NET,...
KIT_prstk_aoi21_1  := sky130_fd_sc_hd__a21oi_1
KIT_prstk_aoi21t_1 := sky130_fd_sc_hd__a21oi_1
KIT_prstk_maj3b_1  := sky130_fd_sc_hd__maj3_1
KIT_prstk_ha_1     := sky130_fd_sc_hd__ha_1
KIT_prstk_pri2_1   := sky130_fd_sc_hd__and2b_1:A_N=BLKI,B=REQ,X=GNT sky130_fd_sc_hd__or2_1:A=REQ,B=BLKI,X=BLKO

# the kit cells of a cell's kit side, less their maps
KIT_NAMES = $(foreach k,$(KIT_$(1)),$(firstword $(subst :, ,$(k))))

# Their netlists come from signoff extract, for the standby bench's hand checks and the
# datasheets. signoff's own runs extract them again, since each bench names its kit cell.
KIT_NETLIST := $(sort $(foreach c,$(CELLS),$(foreach k,$(call KIT_NAMES,$(c)),build/extracted/$(k).spice)))

PYTHON  ?= python3
# a Python with the klayout module
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PLACE   := build/tools/prstk-place
CHAR    := build/tools/prstk-char
GEOMCHECK := build/tools/prstk-geomcheck
JOBS    ?= $(shell nproc)

.PHONY: all tools test ctest signoff clean study-junction study-vectors study-sizing study-sizing-maj3b study-drivers bench-place pinaccess char standby datasheet block block-prove

define newline


endef

.DELETE_ON_ERROR:
.SECONDEXPANSION:
.SECONDARY:

all: $(foreach c,$(CELLS),build/cdl/$(c).cdl build/gds/$(c).gds build/lef/$(c).lef build/studies/placement/$(c).txt build/studies/geometry/$(c).txt)

.venv/stamp: requirements.txt
	$(PYTHON) -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

build/tools/CMakeCache.txt: tools/CMakeLists.txt .venv/stamp
	cmake -S tools -B build/tools -DCMAKE_BUILD_TYPE=Release

# cmake knows the C++ dependencies; make asks it every time
tools: build/tools/CMakeCache.txt
	cmake --build build/tools -j $(JOBS)

TOOL_SRC := tools/CMakeLists.txt $(wildcard tools/common/*.?pp tools/netlist/*.?pp tools/place/*.?pp)
$(PLACE): build/tools/CMakeCache.txt $(TOOL_SRC)
	cmake --build build/tools -j $(JOBS) --target prstk-place

$(GEOMCHECK): build/tools/CMakeCache.txt $(wildcard tools/geom/*.?pp tools/char/extracted.?pp)
	cmake --build build/tools -j $(JOBS) --target prstk-geomcheck

CHAR_SRC := tools/CMakeLists.txt $(wildcard tools/common/*.?pp tools/netlist/*.?pp tools/char/*.?pp)
$(CHAR): build/tools/CMakeCache.txt $(CHAR_SRC)
	cmake --build build/tools -j $(JOBS) --target prstk-char

# prstk-stack: the core and the recipe -> the cell's LVS schematic, build/cdl/CELL.cdl
# cells/CELL/CELL.cdl is the committed copy; signoff's rebuilt check holds it equal to build/cdl.
STACK     := build/tools/prstk-stack
STACK_SRC := tools/CMakeLists.txt $(wildcard tools/common/*.?pp tools/netlist/*.?pp tools/stack/*.?pp)
$(STACK): build/tools/CMakeCache.txt $(STACK_SRC)
	cmake --build build/tools -j $(JOBS) --target prstk-stack

build/cdl/%.cdl: cells/$$*/core.cdl cells/$$*/recipe.toml $(STACK)
	$(STACK) --core cells/$*/core.cdl --recipe cells/$*/recipe.toml --cell $* --out $@

# layout: the CDL schematic and the rules -> z3 placement and routing -> .mag
build/mag/%.mag build/studies/placement/%.txt build/place/%.spice: build/cdl/%.cdl cells/$$*/recipe.toml tech/sky130.toml $(PLACE)
	$(PLACE) --cdl build/cdl/$*.cdl --cell $* --recipe cells/$*/recipe.toml --tech tech/sky130.toml \
	  --mag build/mag/$*.mag --report build/studies/placement/$*.txt --spice build/place/$*.spice

build/gds/%.gds: build/mag/%.mag tech/mag2gds.tcl tech/magic_load.tcl
	PRSTK_CELL=$* $(MAGIC) tech/mag2gds.tcl </dev/null

build/lef/%.lef: build/mag/%.mag tech/lef.tcl tech/magic_load.tcl
	PRSTK_CELL=$* $(MAGIC) tech/lef.tcl </dev/null

# characterisation: prstk-char measure at both corners, then prstk-char liberty.
# lib/ and verilog/ hold the committed copies.
CORNERS   := tt_025C_1v80 ss_100C_1v60
CHAR_JSON := $(foreach k,$(CORNERS),$(foreach c,$(CELLS),build/char/$(k)/$(c).json))
LIBS      := $(foreach k,$(CORNERS),build/lib/prstk_$(k).lib)
VERILOG   := $(foreach c,$(CELLS),build/verilog/$(c).v)

# one run a cell measures every corner, so that one pool of JOBS workers takes all its decks.
# The JSON depends on the sources that measure runs, not on the whole program, so that a change
# to the Liberty or datasheet writer does not measure the cells again.
MEASURE_SRC := tools/CMakeLists.txt $(wildcard tools/common/*.?pp tools/netlist/*.?pp) \
  $(wildcard $(foreach f,measure spice logic switches extracted junction bsim4,tools/char/$(f).?pp))
$(foreach k,$(CORNERS),build/char/$(k)/%.json): build/extracted/%.spice build/cdl/%.cdl build/lef/%.lef cells/$$*/recipe.toml \
  $(MEASURE_SRC) | $(CHAR)
	$(CHAR) measure --cell $* $(addprefix --corner ,$(CORNERS)) --jobs $(JOBS)

$(LIBS) $(VERILOG) &: $(CHAR_JSON) $(CHAR)
	$(CHAR) liberty $(addprefix --cell ,$(CELLS)) $(addprefix --corner ,$(CORNERS))

char: $(LIBS) $(VERILOG)

# the datasheets: one page a cell and the rail-end against output-end comparison, formatted by
# prstk-char datasheet from the characterisation, the standby bench's runs of `signoff sim` and
# the sizing study's points; it simulates only each cell's kit cell at one point. `make standby` runs the
# bench. doc/datasheets/ and studies/rail_output/ hold the committed copies.
STANDBY_BENCH = standby_$(patsubst prstk_%,%,$(1))
STANDBY_LOGS := $(foreach c,$(CELLS),$(foreach k,$(CORNERS),build/signoff/prstk.sim.$(call STANDBY_BENCH,$(c))/spec/$(call STANDBY_BENCH,$(c))/$(k)/command.log))
SIZING_POINTS ?= studies/sizing/points.csv
DATASHEETS := $(foreach c,$(CELLS),build/datasheets/$(c).md build/datasheets/$(c).svg) build/studies/rail_output/README.md

# signoff sim exits 1 when a row misses, and a miss stands in signoff/pending; it still writes
# the figures, and make datasheet fails on a run folder that lacks them
standby: all
	$(foreach c,$(CELLS),signoff sim signoff/prstk.toml $(call STANDBY_BENCH,$(c)) || \
	  echo "standby: signoff sim exited with status $$?; signoff run judges the rows"$(newline))

# A kit side of several mapped kit cells passes one --kit CELL=KIT:PIN=NET,... for each.
$(DATASHEETS) &: $(CHAR_JSON) $(foreach c,$(CELLS),build/lef/$(c).lef build/cdl/$(c).cdl cells/$(c)/recipe.toml cells/$(c)/core.cdl) \
  lef/prstk_site.lef $(KIT_NETLIST) signoff/prstk.limits.toml $(wildcard $(STANDBY_LOGS) $(SIZING_POINTS)) $(CHAR) \
  $(foreach c,$(CELLS),studies/vectors/$(c).csv)
	$(CHAR) datasheet $(addprefix --cell ,$(CELLS)) $(foreach c,$(CELLS),$(foreach k,$(KIT_$(c)),--kit $(c)=$(k))) \
	  $(addprefix --corner ,$(CORNERS)) --sizing $(SIZING_POINTS) --jobs $(JOBS)

# a bench run older than the cell's GDS is of another layout; the GDS is made first, so that
# a layout changed since the bench ran is caught here
datasheet: all
	@for c in $(CELLS); do \
	  bench=standby_$${c#prstk_}; \
	  for k in $(CORNERS); do \
	    log=build/signoff/prstk.sim.$$bench/spec/$$bench/$$k/command.log; \
	    if [ ! -f $$log ]; then \
	      echo "datasheet: $$log is missing: signoff's standby run folder of $$c is not there; run make standby"; exit 1; \
	    fi; \
	    if [ build/gds/$$c.gds -nt $$log ]; then \
	      echo "datasheet: $$log is older than build/gds/$$c.gds; run make standby"; exit 1; \
	    fi; \
	  done; \
	done
	@$(MAKE) --no-print-directory $(DATASHEETS)

# the placer's geometry netlist against the extracted cell, net by net (architecture, section 5)
build/extracted/%.spice: build/gds/%.gds
	signoff extract signoff/prstk.toml $*

build/studies/geometry/%.txt: build/place/%.spice build/extracted/%.spice $(GEOMCHECK)
	mkdir -p $(@D)
	$(GEOMCHECK) --placed build/place/$*.spice --extracted build/extracted/$*.spice --cell $* > $@.part
	mv $@.part $@

# the kit cells' netlists
all: $(KIT_NETLIST)
$(KIT_NETLIST):
	signoff extract signoff/prstk.toml $(basename $(notdir $@))

# the junction study (architecture, section 1): prstk_aoi21_1 and the kit's a21oi_1, extracted,
# every vector at both corners -> build/studies/junction/
study-junction: all $(CHAR)
	signoff extract signoff/prstk.toml prstk_aoi21_1 sky130_fd_sc_hd__a21oi_1
	$(CHAR) junction --extracted build/extracted --out build/studies/junction --jobs $(JOBS)

# the vector sweep: prstk-stack's schematic of every vector, the leading
# variant placed, and the built cell extracted, every vector at both corners -> build/studies/vectors/.
# SWEEP_CELLS, SWEEP_STACK and SWEEP_PLACE name other cells or programs in their place, and
# SWEEP_CORE another core for a single cell. KIT_CELL gives each cell the kit cell swept beside it.
# A cell whose kit side is mapped kit cells (prstk_pri2_1) is swept without one, and the standby
# bench sums its kit cells.
SWEEP_CELLS ?= $(CELLS)
SWEEP_STACK ?= build/tools/prstk-stack
SWEEP_PLACE ?= $(PLACE)
SWEEP_FLAGS ?= --check-recipe
define sweep_cell
	signoff extract signoff/prstk.toml $(1) $(call KIT_NAMES,$(1))
	$(CHAR) sweep --cell $(1) --recipe cells/$(1)/recipe.toml --core $(or $(SWEEP_CORE),cells/$(1)/core.cdl) \
	  --stack $(SWEEP_STACK) --place $(SWEEP_PLACE) \
	  $(if $(and $(filter 1,$(words $(KIT_$(1)))),$(if $(findstring :,$(KIT_$(1))),,bare)),--kit $(KIT_$(1))) \
	  --out build/studies/vectors --jobs $(JOBS) $(SWEEP_FLAGS)

endef
study-vectors: all tools
	$(foreach c,$(SWEEP_CELLS),$(call sweep_cell,$(c)))

# the sizing study: the sleep nfet's W against gate size at the rail end and the output end, split
# and single, each variant placed by prstk-place and simulated at three corners ->
# build/studies/sizing/. It takes about an hour on 4 cores, so make test does not run it;
# studies/sizing/ holds the committed copy, which make datasheet reads.
SIZING_WIDTHS := 0.42,0.55,0.65,0.84,1.0,1.26,1.68,1.95
SIZING_GATES  := 1 2 3
SIZING_NOTE_4X := Gate 4x is left out: prstk-place could not place its variant with the sleep nfets at the rail end, \
  split, W 0.42 um (no placement in fixed rows, undecided with rows free) from 27 to 31 sites with --min-sites 27 at its \
  default rlimit (7.5e6 a width with rows free), nor from 20 to 22 sites with --min-sites 20 and four times that rlimit \
  (3e7 a width). Gate 3x stands in its place.
SIZING_NOTE_W  := The widest sleep W is 1.95 um, three fingers of 650 nm, in place of 2.0 um: prstk-place folds 2.0 um into \
  four fingers of 500 nm, and could not place gate 2x with those at the output end, split, at any width from 12 to 40 \
  sites within its default rlimit (no placement in fixed rows, undecided with rows free).
SIZING_NOTE_3X := Gate 3x: prstk-place starts at 17 sites with four times its default rlimit, since at the default it \
  could not place the single sleep nfet at the rail end, W 0.42 um, at any width from 9 to 40 sites.
SIZING_PLACE  := --min-sites 3=17 --rlimit 3=2400000000 --width-rlimit 3=240000000
study-sizing: $(CHAR) $(STACK) $(PLACE)
	$(CHAR) size $(foreach g,$(SIZING_GATES),--gate $(g)=$(SIZING_WIDTHS)) $(SIZING_PLACE) \
	  --note "$(SIZING_NOTE_4X)" --note "$(SIZING_NOTE_3X)" --note "$(SIZING_NOTE_W)" --jobs $(JOBS)

# the sizing study of prstk_maj3b_1: its core swept as above at gate 1x, its kit cell's tables giving the
# point -> build/studies/sizing/prstk_maj3b_1/. It takes about a quarter of an hour on 2 cores;
# studies/sizing/prstk_maj3b_1/ holds the committed copy.
SIZING_MAJ3B_WIDTHS := 0.42,0.55,0.65,0.84,1.0
SIZING_MAJ3B_NOTE_SPLIT := Split is left out: the C nfet lies on two paths from Y to VGND, so prstk-stack cannot give \
  each branch its own sleep nfet.
SIZING_MAJ3B_NOTE_2X := Gate 2x is left out: prstk-place could not place its variants with the sleep nfet at the rail \
  end, single, W 0.42 and 0.55 um (no placement in fixed rows, undecided with rows free within its default rlimit of \
  7.5e6 a width) at any width from 10 to 37 sites, where the run was stopped.
SIZING_MAJ3B_NOTE_W := The sleep widths 1.26, 1.68 and 1.95 um of the AOI21 study are not swept, to keep the run to about \
  a quarter of an hour on 2 cores.
study-sizing-maj3b: $(CHAR) $(STACK) $(PLACE)
	$(CHAR) size --cell prstk_maj3b_1 $(addprefix --kit ,$(call KIT_NAMES,prstk_maj3b_1)) --splits single \
	  --gate 1=$(SIZING_MAJ3B_WIDTHS) --note "$(SIZING_MAJ3B_NOTE_SPLIT)" --note "$(SIZING_MAJ3B_NOTE_2X)" \
	  --note "$(SIZING_MAJ3B_NOTE_W)" --out build/studies/sizing/prstk_maj3b_1 --jobs $(JOBS)

# the SLEEP_B driver study: each driver form at four pfet widths on prstk_aoi21_1's sleep nfets,
# placed from the narrowest width as the sizing study places, and again from the recipe's 8 sites
# -> build/studies/sizing/drivers.md and build/studies/sizing/min_sites_8/drivers.md. Each run
# takes about 6 minutes on 2 cores; studies/sizing/ holds the committed copies.
study-drivers: $(CHAR) $(STACK) $(PLACE)
	$(CHAR) size --drivers --jobs $(JOBS)
	$(CHAR) size --drivers --min-sites 1=8 --out build/studies/sizing/min_sites_8 --jobs $(JOBS)

# the placement benchmark: the cases of tests/cases/place/bench_*.cdl, one after another on one
# core each -> build/studies/placement/benchmark.md
BENCH := $(sort $(wildcard tests/cases/place/bench_*.cdl))
bench-place: $(PLACE)
	mkdir -p build/studies/placement/bench
	for cdl in $(BENCH); do \
	  cell=$$(basename $$cdl .cdl); \
	  taskset -c 0 $(PLACE) --cdl $$cdl --cell $$cell --tech tech/sky130.toml \
	    --mag build/studies/placement/bench/$$cell.mag --report build/studies/placement/bench/$$cell.txt || exit 1; \
	done
	scripts/bench_table $(patsubst tests/cases/place/%.cdl,build/studies/placement/bench/%.txt,$(BENCH)) \
	  > build/studies/placement/benchmark.md

# the pin-access run (architecture, section 7): one run folder a cell and orientation, at most
# JOBS at a time; -k lets every run finish and report before make fails
ORIENTATIONS := R0 MX
PINACCESS := $(foreach c,$(CELLS),$(foreach o,$(ORIENTATIONS),build/block/pinaccess/$(c)/$(o)/passed))
PINACCESS_SRC := block/pinaccess/flow.tcl block/pinaccess/run.sh block/pinaccess/check.py lef/prstk_site.lef

build/block/pinaccess/%/passed: build/lef/$$(firstword $$(subst /, ,$$*)).lef $(PINACCESS_SRC)
	block/pinaccess/run.sh $(firstword $(subst /, ,$*)) $(notdir $*) $< $(@D)
	touch $@

pinaccess:
	@status=0; $(MAKE) --no-print-directory -k -j $(JOBS) $(PINACCESS) || status=$$?; \
	echo "=== pin-access runs"; \
	for run in $(PINACCESS:/passed=); do \
	  tail -n 1 $$run/verdict.txt 2>/dev/null || echo "$$run: no verdict"; \
	done; \
	exit $$status

# block/central (architecture, section 7): the netlist by Yosys, its proof against block/ref,
# prstk-ivc's standby vector, the OpenROAD flow, the merged GDS, the odd row pair trial, the
# asleep run in Icarus and the kit-only block's standby leakage -> build/block/central/
BLOCK       := build/block/central
IVC         := build/tools/prstk-ivc
KIT_REF     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_LIB_TT  := $(KIT_REF)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
BLOCK_CELLS := prstk_ha_1 prstk_pri2_1 prstk_aoi21_1 prstk_aoi21t_1 prstk_maj3b_1
BLOCK_KIT   := $(addprefix sky130_fd_sc_hd__,conb_1 inv_1 buf_1 buf_2 buf_4 nand2b_1 ha_1 and2b_1 or2_1 a21oi_1 maj3_1)
BLOCK_LEFS  := $(foreach c,$(BLOCK_CELLS),build/lef/$(c).lef)
BLOCK_GDS   := $(foreach c,$(BLOCK_CELLS),build/gds/$(c).gds)
BLOCK_TABLES := $(foreach k,$(CORNERS),$(foreach c,$(BLOCK_CELLS),build/char/$(k)/$(c).json) \
  $(foreach c,$(BLOCK_KIT),build/char/kit/$(k)/$(c).json))
IVC_FLAGS    = --recipes cells --tables build/char --tables build/char/kit --liberty $(KIT_LIB_TT) \
  $(addprefix --corner ,$(CORNERS))

$(IVC): build/tools/CMakeCache.txt $(CHAR_SRC) $(wildcard tools/ivc/*.?pp)
	cmake --build build/tools -j $(JOBS) --target prstk-ivc

$(filter-out $(KIT_NETLIST),$(foreach c,$(BLOCK_KIT),build/extracted/$(c).spice)):
	signoff extract signoff/prstk.toml $(basename $(notdir $@))

# each kit cell's leakage at every input state, by ngspice on its extracted netlist
$(foreach k,$(CORNERS),build/char/kit/$(k)/%.json): build/extracted/%.spice $(IVC)
	$(IVC) leakage --cell $* --netlist $< --liberty $(KIT_LIB_TT) $(addprefix --corner ,$(CORNERS)) --jobs $(JOBS)

# the netlists: the prstk block and the kit-only one
$(BLOCK)/central.v $(BLOCK)/central.json &: block/central/central.v block/central/netlist.tcl lib/prstk_tt_025C_1v80.lib
	mkdir -p $(BLOCK)
	NETLIST_LIBERTY="$(KIT_LIB_TT) lib/prstk_tt_025C_1v80.lib" NETLIST_SOURCE=$< NETLIST_OUT=$(BLOCK)/central \
	  yosys -q -l $(BLOCK)/netlist.log -c block/central/netlist.tcl
$(BLOCK)/kit/central.v $(BLOCK)/kit/central.json &: block/central/central_kit.v block/central/netlist.tcl
	mkdir -p $(BLOCK)/kit
	NETLIST_LIBERTY="$(KIT_LIB_TT)" NETLIST_SOURCE=$< NETLIST_OUT=$(BLOCK)/kit/central \
	  yosys -q -l $(BLOCK)/kit/netlist.log -c block/central/netlist.tcl

# both against block/ref, each prstk cell and each kit counterpart needed
block-prove:
	block/central/prove.sh block/central/central.v block/ref/central.v $(BLOCK)/prove
	block/central/prove.sh block/central/central_kit.v block/ref/central.v $(BLOCK)/prove_kit \
	  $(filter-out %conb_1 %inv_1 %buf_1 %buf_2 %buf_4 %nand2b_1,$(BLOCK_KIT))

# the standby vector, and the kit-only block at the same vector and at its own least
$(BLOCK)/vector.json: $(BLOCK)/central.json $(BLOCK_TABLES) $(IVC) $(foreach c,$(BLOCK_CELLS),cells/$(c)/recipe.toml)
	$(IVC) vector --netlist $< $(IVC_FLAGS) --report $@ | tee $(BLOCK)/vector.txt
$(BLOCK)/kit_vector.json: $(BLOCK)/kit/central.json $(BLOCK)/vector.json $(BLOCK_TABLES) $(IVC)
	$(IVC) vector --netlist $< $(IVC_FLAGS) --at $$($(PYTHON) -c 'import json,sys; print(json.load(open(sys.argv[1]))["vector"])' \
	  $(BLOCK)/vector.json) --report $@ | tee $(BLOCK)/kit_vector.txt
$(BLOCK)/kit_least.json: $(BLOCK)/kit/central.json $(foreach k,$(CORNERS),$(foreach c,$(BLOCK_KIT),build/char/kit/$(k)/$(c).json)) $(IVC)
	$(IVC) vector --netlist $< $(IVC_FLAGS) --report $@ | tee $(BLOCK)/kit_least.txt

# place and route, one run folder; the odd row pair in a run of its own
FLOW = FLOW_NETLIST=$(BLOCK)/central.v FLOW_LEFS="$(abspath $(BLOCK_LEFS))" FLOW_THREADS=$(JOBS) \
  openroad -no_init -no_splash -exit block/central/flow.tcl </dev/null
$(BLOCK)/6_final.odb $(BLOCK)/6_final.def $(BLOCK)/6_final.v &: $(BLOCK)/central.v $(BLOCK_LEFS) block/central/flow.tcl lef/prstk_site.lef
	FLOW_RUN=$(BLOCK) $(FLOW) > $(BLOCK)/flow.log 2>&1 || { tail -n 20 $(BLOCK)/flow.log; exit 1; }
	grep "^flow:" $(BLOCK)/flow.log
$(BLOCK)/odd_pair/result.txt: $(BLOCK)/central.v $(BLOCK_LEFS) block/central/flow.tcl lef/prstk_site.lef
	mkdir -p $(@D)
	FLOW_RUN=$(@D) FLOW_ODD_PAIR=arb.any_nor $(FLOW) > $(@D)/flow.log 2>&1 || { tail -n 20 $(@D)/flow.log; exit 1; }
	grep -A1 "DPL-0004" $(@D)/flow.log | grep -qx " arb.any_nor" || { echo "odd pair: no DPL-0004 for arb.any_nor"; exit 1; }
	grep -E "^flow: arb.any_nor|DPL-0004|^ arb.any_nor|^flow: check_placement" $(@D)/flow.log > $@.part
	mv $@.part $@

$(BLOCK)/6_final.gds: $(BLOCK)/6_final.def $(BLOCK_GDS) block/central/merge.py
	$(PYTHON_KLAYOUT) block/central/merge.py --def $< --lef $(KIT_REF)/techlef/sky130_fd_sc_hd__nom.tlef \
	  --lef $(KIT_REF)/lef/sky130_fd_sc_hd.lef --lef lef/prstk_site.lef $(addprefix --lef ,$(BLOCK_LEFS)) \
	  $(addprefix --gds ,$(BLOCK_GDS)) --gds $(KIT_REF)/gds/sky130_fd_sc_hd.gds \
	  --map $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.map --top central --out $@

# asleep at the vector, then awake against the reference
$(BLOCK)/asleep/passed: $(BLOCK)/6_final.v $(BLOCK)/vector.json block/central/asleep_tb.v block/central/asleep.py \
  block/ref/central.v $(foreach c,$(BLOCK_CELLS),build/verilog/$(c).v)
	$(PYTHON_KLAYOUT) block/central/asleep.py --netlist $< --report $(BLOCK)/vector.json --testbench block/central/asleep_tb.v \
	  --model block/ref/central.v $(addprefix --model ,$(foreach c,$(BLOCK_CELLS),build/verilog/$(c).v)) \
	  --model $(KIT_REF)/verilog/primitives.v --model $(KIT_REF)/verilog/sky130_fd_sc_hd.v --run $(@D)
	touch $@

# the hand check of the standby sum is a ctest that needs the characterisation, so it runs here
block: block-prove $(BLOCK)/6_final.odb $(BLOCK)/6_final.gds $(BLOCK)/odd_pair/result.txt $(BLOCK)/vector.json \
  $(BLOCK)/kit_vector.json $(BLOCK)/kit_least.json $(BLOCK)/asleep/passed
	cd build/tools && ctest --output-on-failure -L characterised

# the tests tagged [miss] fail today; they run after the others and are printed, not counted
# (signoff/pending lists each). Those labelled characterised run in make block.
ctest: tools
	cd build/tools && ctest --output-on-failure -j $(JOBS) -LE "miss|characterised"
	@echo "=== listed misses (not counted)"
	@cd build/tools && ctest -L miss -j $(JOBS) 2>&1 | grep -E "Test +#|tests passed" || true

signoff: all
	signoff run signoff/prstk.toml

# each stage's wall time goes to build/stages.tsv (scripts/stage), for .ci/run's budget table
test:
	scripts/stage "tools and ctest" $(MAKE) ctest
	scripts/stage "layout, Magic and extract" $(MAKE) all
	scripts/stage "characterisation" $(MAKE) study-vectors char standby datasheet
	scripts/stage "blocks" $(MAKE) pinaccess block
	scripts/stage "signoff stage 1" signoff run signoff/prstk.toml

clean:
	rm -rf build
