# purl-pair build

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := bitcell7t precharge colmux_leg write_driver sense_amp output_latch \
         input_latch predecoder wl_driver ctrl_driver timing
NETLISTS := $(CELLS:%=build/xschem/%.spice)
STIMULI := build/benches/pattern_stim.spice build/benches/read_stim.spice build/benches/power_stim.spice

.PHONY: all netlists stimuli test check demo plots clean

all: netlists stimuli

netlists: $(NETLISTS)

# netlist one leaf cell
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

stimuli: $(STIMULI)

build/benches/%_stim.spice: measure/stimulus.py measure/sequence.py
	@mkdir -p $(@D)
	$(PYTHON) -m measure.stimulus $* $@

test: all
	$(PYTHON) -m pytest -q tests

check: test
	signoff run signoff/purl_pair.toml

demo: all
	signoff sim signoff/purl_pair.toml pattern --corner tt

# draw the datasheet curves from the last signoff run
RUNS := build/signoff/purl_pair/spec
plots:
	$(PYTHON) -m measure.plots $(RUNS)/snm/tt_sample_1 $(RUNS)/read/tt doc/figures

clean:
	rm -rf build
