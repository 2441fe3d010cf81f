# purl-pair build

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
comma := ,
CELLS := bitcell7t precharge colmux_leg write_driver sense_amp output_latch \
         input_latch predecoder wl_driver ctrl_driver timing
NETLISTS := $(CELLS:%=build/xschem/%.spice)
STIMULI := build/benches/pattern_stim.spice build/benches/read_stim.spice build/benches/power_stim.spice \
           build/benches/macro_stim.spice build/benches/drawn_loads.spice \
           build/benches/pattern_controller.vvp

.PHONY: all netlists stimuli slice layout tiles test check demo plots sweep-cell half-select crossings march latch-timing clean energy

all: netlists stimuli slice layout tiles

netlists: $(NETLISTS)

# netlist one leaf cell
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

stimuli: $(STIMULI)

# the slice's schematic in one file, and the leaves that its bench adds
SLICE_LEAVES := bitcell7t precharge colmux_leg write_driver sense_amp
SLICE_LEVELS := spice/pair.spice spice/column.spice spice/column_slice.spice
UNCOMMENT := sed -n -e 's/^\*\*\.subckt /.subckt /p' -e 's/^\*\*\.ends/.ends/p' -e '/^[xXmM+]/p' -e 's/^\*+ /+ /p'

# gather a schematic in one file: a title, the leaf netlists of the prerequisites uncommented,
# then the levels in spice/ passed through a filter
gather = @mkdir -p $(@D); \
	{ echo "* $(1) schematic, gathered by make from the leaf netlists and spice/$(3)"; \
	  for leaf in $(filter build/xschem/%,$^); do $(UNCOMMENT) $$leaf; done; \
	  cat $(filter spice/%,$^) | $(2); } > $@

slice: build/slice/column_slice.spice build/slice/bench_leaves.spice build/benches/slice_stim.spice

build/slice/column_slice.spice: $(SLICE_LEAVES:%=build/xschem/%.spice) $(SLICE_LEVELS)
	$(call gather,column_slice,cat)

build/slice/bench_leaves.spice: build/xschem/output_latch.spice
	@mkdir -p $(@D)
	@{ echo "* leaves of the slice bench, gathered by make"; $(UNCOMMENT) $<; } > $@

build/benches/slice_stim.spice: measure/slice_sequence.py
	@mkdir -p $(@D)
	$(PYTHON) -m measure.slice_sequence $@

# draw the slice and the macro's tiles
TILES := column_slice bit_tile row_periphery control output_latches
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(TILES:%=build/layout/%.gds) build/layout/purl_pair.gds

build/layout/column_slice.gds: layout/column_slice.tcl layout/cell.tcl layout/slice.tcl
build/layout/bit_tile.gds: layout/bit.tcl layout/cell.tcl layout/slice.tcl
build/layout/row_periphery.gds: layout/row_periphery.tcl
build/layout/control.gds: layout/control.tcl layout/output_latches.tcl
build/layout/output_latches.gds: layout/output_latches.tcl

# the top reads the tiles' GDS and writes the macro's abstract beside its own
build/layout/purl_pair.gds: layout/purl_pair.tcl layout/bit.tcl layout/cell.tcl layout/slice.tcl \
                            $(filter-out build/layout/column_slice.gds,$(TILES:%=build/layout/%.gds))

build/layout/%.gds:
	@mkdir -p $(@D)
	$(MAGIC) $< < /dev/null > $(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }
	@test -s $@ || { echo "$@: magic wrote no layout"; cat $(@D)/$*.log; exit 1; }

# each tile's schematic in one file, the leaves first
leaves = $(foreach leaf,$(1),build/xschem/$(leaf).spice)
TILE_INPUTS_bit_tile := $(call leaves,$(SLICE_LEAVES)) $(SLICE_LEVELS) spice/bit_tile.spice
TILE_INPUTS_row_periphery := $(call leaves,predecoder wl_driver ctrl_driver) spice/row_periphery.spice
TILE_INPUTS_control := $(call leaves,input_latch timing) spice/control.spice
TILE_INPUTS_output_latches := $(call leaves,output_latch) spice/output_latches.spice

# the whole macro's schematic for the drawn top
MACRO_LEAVES := $(call leaves,$(CELLS))
MACRO_LEVELS := spice/pair.spice spice/column.spice spice/column_slice.spice spice/bit.spice spice/bit_tile.spice \
                spice/control.spice spice/row_periphery.spice spice/output_latches.spice spice/purl_pair.spice

build/macro/purl_pair.spice: $(MACRO_LEAVES) $(MACRO_LEVELS)
	$(call gather,purl_pair,cat)

tiles: build/macro/purl_pair.spice build/macro/bit_tile.spice build/macro/row_periphery.spice build/macro/control.spice build/macro/output_latches.spice

.SECONDEXPANSION:
build/macro/%.spice: $$(TILE_INPUTS_$$*)
	$(call gather,$*,cat)

# picture the slice and the macro
layout-png: build/layout/column_slice.gds build/layout/purl_pair.gds
	$(PYTHON_EXE) layout/png.py build/layout/column_slice.gds doc/figures/column_slice.png
	$(PYTHON_EXE) layout/png.py build/layout/column_slice.gds doc/figures/column_slice_detail.png detail
	$(PYTHON_EXE) layout/png.py build/layout/purl_pair.gds doc/figures/purl_pair.png
	$(PYTHON_EXE) layout/png.py build/layout/purl_pair.gds doc/figures/purl_pair_corner.png corner

# the pattern's request player and sequencer, for d_cosim; ngspice runs in the run folder, so the
# request list that the pattern stimulus writes beside it is compiled in by its absolute path
build/benches/pattern_controller.vvp: benches/pattern_controller.sv rtl/sequencer.sv build/benches/pattern_stim.spice
	iverilog -g2012 -s pattern_controller -o $@ \
	  -Ppattern_controller.REQUESTS='"$(abspath build/benches/pattern_requests.memh)"' \
	  benches/pattern_controller.sv rtl/sequencer.sv

# the block benches take the drawn wiring of the macro's lines from its extraction, less one slice's
build/extracted/purl_pair.spice: build/layout/purl_pair.gds build/macro/purl_pair.spice
	signoff extract signoff/macro.toml purl_pair

build/extracted/column_slice.spice: build/layout/column_slice.gds build/slice/column_slice.spice
	signoff extract signoff/column_slice.toml column_slice

build/benches/drawn_loads.spice: measure/drawn_loads.py build/extracted/purl_pair.spice build/extracted/column_slice.spice
	@mkdir -p $(@D)
	$(PYTHON) -m measure.drawn_loads build/extracted/purl_pair.spice build/extracted/column_slice.spice $@

# every macro bench runs the whole extracted macro, so its cells take flattened names
build/benches/%_stim.spice: measure/stimulus.py measure/sequence.py
	@mkdir -p $(@D)
	$(PYTHON) -m measure.stimulus $* $@ --macro

test: all
	$(PYTHON) -m pytest -q tests

# sign off every configuration, failing at the end if any failed
check: test
	@echo "pending:"; sed 's/^/  /' signoff/pending
	@status=0; \
	for config in signoff/column_slice.toml signoff/purl_pair.toml signoff/macro.toml; do \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

demo: all
	signoff sim signoff/purl_pair.toml pattern --corner tt

# review runs outside CI: cell ratio and link width against read margin, and a half-selected
# linked pair during dependable writes
sweep-cell: netlists
	$(PYTHON) -m measure.cell_sweep

half-select: netlists
	for corner in ss_cold sf_hot ff_cold; do \
	  signoff sim signoff/purl_pair.toml half_select --corner $$corner || exit 1; \
	done

# each block's shortest bench once at the crossings, outside CI (make -j5 crossings runs the
# corners side by side); a failed run is kept in the record
CROSSINGS := fs_hot fs_cold ff_hot_low ff_hot sf_cold
CROSSING_BENCHES := snm write offset periphery control half_select read power
MISMATCH_BENCHES := snm write offset

# The pattern runs at the write-worst crossings as targets of their own, since each run takes
# 20 to 30 CPU minutes and about 2.3 GB.
PATTERN_CROSSINGS := fs_hot fs_cold

crossings: $(CROSSINGS:%=build/crossings/%.txt) $(PATTERN_CROSSINGS:%=build/crossings/pattern/%.txt)
	@cat $^

build/crossings/pattern/%.txt: all
	@mkdir -p $(@D)
	@echo "crossings: pattern at $*"
	@signoff sim signoff/purl_pair.toml pattern --corner $* --samples 0 --out $(@D)/$* > $(@D)/$*.log 2>&1 \
	  && head -1 $(@D)/$*.log > $@ \
	  || echo "pattern $*: failed, see $(@D)/$*.log" > $@

build/crossings/%.txt: all
	@mkdir -p $(@D)
	@: > $@
	@for run in $(CROSSING_BENCHES:%=purl_pair:%) column_slice:slice; do \
	  config=$${run%%:*}; bench=$${run#*:}; \
	  echo "crossings: $$bench at $*"; \
	  samples=0; case " $(MISMATCH_BENCHES) " in *" $$bench "*) samples=30;; esac; \
	  signoff sim signoff/$$config.toml $$bench --corner $* --samples $$samples --out $(@D)/$$bench.$* \
	    > $(@D)/$$bench.$*.log 2>&1 \
	    && head -1 $(@D)/$$bench.$*.log >> $@ \
	    || echo "$$bench $*: failed, see $(@D)/$$bench.$*.log" >> $@; \
	done

# check of addressing and modes on the model, March C- and unequal rows A and B, with each locked
# corner's parameters, outside CI (make -j5 march); a failed run is kept in the record
LOCKED_CORNERS := tt ss_cold ss_hot ff_cold sf_hot

march: $(LOCKED_CORNERS:%=build/march/%.txt)
	@cat $^

build/march/%.txt: all
	@mkdir -p $(@D)
	@echo "march: model at $*"
	@signoff sim signoff/purl_pair.toml march --corner $* --out $(@D)/$* > $(@D)/$*.log 2>&1 \
	  && head -1 $(@D)/$*.log > $@ \
	  || echo "march $*: failed, see $(@D)/$*.log" > $@

# input latch setup and hold at the locked corners, outside CI (make -j3 latch-timing runs
# three corners side by side); a failed run stops the target
latch-timing: $(LOCKED_CORNERS:%=build/latch_timing/%.txt)
	@for file in $^; do echo "$$file:"; grep -E '^(setup_ns|hold_ns) = ' $$file; done

build/latch_timing/%.txt: netlists
	@mkdir -p $(@D)
	@echo "latch-timing: $*"
	@signoff sim signoff/purl_pair.toml latch_timing --corner $* --out $(@D)/$* > $(@D)/$*.log 2>&1 \
	  || { echo "latch_timing $*: failed, see $(@D)/$*.log"; exit 1; }
	@grep -E '^[a-z0-9_]+_ns = [-+0-9.eE]+$$' $(@D)/$*/spec/latch_timing/$*/run.log > $@.part
	@grep -q '^setup_ns = ' $@.part && grep -q '^hold_ns = ' $@.part \
	  || { echo "latch_timing $*: no setup_ns or hold_ns in $(@D)/$*/spec/latch_timing/$*/run.log"; rm -f $@.part; exit 1; }
	@mv $@.part $@

# draw the datasheet curves from the last signoff run (RUNS=... for another), and the layout
RUNS := build/signoff/purl_pair/spec
plots: layout-png
	$(PYTHON) -m measure.plots $(RUNS) doc/figures

clean:
	rm -rf build

# random workload through the sequencer on the whole extracted macro, with the quiet-cell check,
# outside CI (make -j2 workload runs both corners side by side); a failed run is kept in the record
WORKLOAD_CORNERS := tt ss_cold

.PHONY: workload
stimuli: build/benches/workload_stim.spice build/benches/workload_controller.vvp
build/benches/workload_stim.spice: measure/workload.py

build/benches/workload_controller.vvp: benches/pattern_controller.sv rtl/sequencer.sv build/benches/workload_stim.spice
	iverilog -g2012 -s pattern_controller -o $@ \
	  -Ppattern_controller.REQUESTS='"$(abspath build/benches/workload_requests.memh)"' \
	  benches/pattern_controller.sv rtl/sequencer.sv

workload: $(WORKLOAD_CORNERS:%=build/workload/%.txt)
	@cat $^

build/workload/%.txt: all
	@mkdir -p $(@D)
	@echo "workload: whole extracted macro at $*"
	@signoff sim signoff/purl_pair.toml workload --corner $* --samples 0 --out $(@D)/$* > $(@D)/$*.log 2>&1 \
	  && { head -1 $(@D)/$*.log; grep -h '^quiet cell: ' $(@D)/$*/spec/workload/$*/post.log || true; } > $@ \
	  || echo "workload $*: failed, see $(@D)/$*.log" > $@

# power of each block of the extracted macro and the charge of its drawn wiring at tt, outside CI
energy: all
	@mkdir -p build/energy
	signoff sim signoff/purl_pair.toml energy --corner tt --out build/energy > build/energy/energy.log 2>&1 \
	  || { cat build/energy/energy.log; exit 1; }
	@head -1 build/energy/energy.log | tr ',' '\n'

# the read with the macro's wiring resistance extracted against the capacitance-only read, at the
# slow cold corner, outside CI (make -j2 read-rc runs both side by side); a failed read stops the target
.PHONY: read-rc
READ_RC_CORNER := ss_cold

read-rc: build/read_rc/c.txt build/read_rc/rc.txt
	@echo "read-rc: read at $(READ_RC_CORNER), capacitance only, then with resistance, then the change"
	@for file in $^; do echo "$$file:"; sed 's/^/  /' $$file; done
	@awk -F' = ' '{ value[FILENAME, $$1] = $$2 } END { \
	  printf "access_ns change = %+.4f\nsplit_mv change = %+.2f\n", \
	    value["$(word 2,$^)", "access_ns"] - value["$(word 1,$^)", "access_ns"], \
	    value["$(word 2,$^)", "split_mv"] - value["$(word 1,$^)", "split_mv"] }' $^

build/read_rc/c.txt: CONFIG := signoff/purl_pair.toml
build/read_rc/rc.txt: CONFIG := benches/purl_pair_rc.toml
build/read_rc/%.txt: all
	@mkdir -p $(@D)
	@echo "read-rc: $(CONFIG) read at $(READ_RC_CORNER)"
	@signoff sim $(CONFIG) read --corner $(READ_RC_CORNER) --out $(@D)/$* > $(@D)/$*.log 2>&1 \
	  || { echo "read-rc: the $(CONFIG) read failed, see $(@D)/$*.log"; exit 1; }
	@grep -E '^(access_ns|split_mv) = [-+0-9.eE]+$$' $(@D)/$*/spec/read/$(READ_RC_CORNER)/post.log > $@.part
	@grep -q '^access_ns = ' $@.part && grep -q '^split_mv = ' $@.part \
	  || { echo "read-rc: no access_ns or split_mv in $(@D)/$*/spec/read/$(READ_RC_CORNER)/post.log"; rm -f $@.part; exit 1; }
	@mv $@.part $@
