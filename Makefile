# ----------------------------------------------------------------------
# Makefile  Build, test and sign-off targets of guess-race
# ----------------------------------------------------------------------
PYTHON  ?= python3
JOBS    ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout pex rtl plot figures results check-generated tables pytest signoff test main shift-split crossings inputs logic

DRAWN := gr_stage gr_launch gr_arbiter

all: netlists layout

# generated netlists and stimulus
netlists:
	$(PYTHON) design/gen_core.py
	$(PYTHON) -m guessrace.stimulus

# GDS of the core cells, and the LVS netlists without the wire estimates,
# which LVS would read as ideal capacitors
layout: $(DRAWN:%=build/lvs/%.spice)
	$(PYTHON) layout/draw_core.py

build/lvs/%.spice: cells/%.spice
	@mkdir -p build/lvs
	sed -e '/^cw_/d' $< > $@

# The PUF benches simulate the array's extraction with its parallel
# fingers joined (layout/merge_fingers.py), which runs a third faster.
pex: layout
	signoff extract signoff/gr_core.toml gr_core
	$(PYTHON) layout/merge_fingers.py build/extracted/gr_core.spice build/pex/gr_core.spice

# datasheet curves in doc/ from the last signoff run, outside CI
figures:
	$(PYTHON) doc/plots.py

# every row's figure by corner from the last signoff runs, for the docs
results:
	$(PYTHON) doc/results.py

# the challenge logic for ngspice's d_cosim (benches/sequence.sp)
rtl: build/rtl/gr_seq.vvp

build/rtl/gr_seq.vvp: rtl/gr_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the layout picture in doc/, rendered by KLayout's Python
plot: layout
	$$PYTHON_EXE layout/plot_layout.py

# the committed copies must be what the generators type out
check-generated: netlists
	git diff --exit-code -- cells/gr_core.spice benches/stimulus

# device and stage tables for sizing, about six minutes
tables:
	$(PYTHON) design/characterise.py
	$(PYTHON) design/stage_table.py

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn blocks' own configurations are short and mostly serial (DRC,
# LVS and extraction). With cores to spare they run on one core each
# beside the whole IP's run, and their logs follow its own. On two cores
# they run after it, so that no run has to share a core.
MAIN_CONFIG   := signoff/guess-race.toml
BLOCK_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
BESIDE        := $(shell [ $(JOBS) -gt 2 ] && echo yes)
signoff: layout pex rtl
	@mkdir -p build/logs; status=0; pids=""; \
	if [ -n "$(BESIDE)" ]; then \
	  for config in $(BLOCK_CONFIGS); do \
	    signoff run $$config -j 1 > build/logs/$$(basename $$config .toml).log 2>&1 & \
	    pids="$$pids $$!"; \
	  done; \
	fi; \
	echo "== signoff run $(MAIN_CONFIG)"; \
	signoff run $(MAIN_CONFIG) -j $(JOBS) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  if [ -n "$(BESIDE)" ]; then \
	    cat build/logs/$$(basename $$config .toml).log; \
	  else \
	    signoff run $$config -j $(JOBS) || status=1; \
	  fi; \
	done; \
	exit $$status

test: check-generated pytest signoff

# whole circuit at tt, 16 challenges, printing its responses
# The status of signoff sim is kept until the responses are printed,
# because it is non-zero when a row is missed.
FUNCTION_RUNS := build/signoff/guess-race.sim.function/spec/function
main: pex
	signoff sim signoff/guess-race.toml function --corner tt -j 2; \
	status=$$?; $(PYTHON) -m guessrace.show $(FUNCTION_RUNS)/tt_sample_* && exit $$status

# linear shift under the aggressor against its numerical error, a few
# races a corner at +A and -A, recorded outside CI
SPLIT_RACES ?= 4
shift-split: pex
	signoff sim design/shift_split.toml shift_split --corner tt,ss_cold,ff_hot -j $(JOBS) \
	  --at split_races=$(SPLIT_RACES) --out build/shift_split

# each block's shortest bench at the crossing corners, recorded outside
# CI; signoff takes no fewer than two mismatch samples
CROSSINGS := ss_high_cold,ff_low_hot,ss_cold_passive_low,ff_hot_passive_high
crossings:
	signoff sim design/crossings.toml ldo_loop ldo_startup arbiter path_skew path_mismatch \
	  --corner $(CROSSINGS) --samples 2 --out build/crossings

# regulator over its bias and reference inputs, and the race against a
# VREF step, recorded outside CI
INPUT_CORNERS := tt,ss_cold,ff_hot
inputs: pex
	signoff sim design/inputs.toml ldo_loop ldo_startup --corner $(INPUT_CORNERS) \
	  --at bias_ua=5,10,20 -j 2 --out build/inputs/bias
	signoff sim design/inputs.toml ldo_reference --corner $(INPUT_CORNERS) \
	  --at bias_ua=5,10,20 -j 2 --out build/inputs/reference
	signoff sim design/inputs.toml ldo_reference --corner $(INPUT_CORNERS) \
	  --at bias_gout_us=1 -j 2 --out build/inputs/source
	signoff sim design/inputs.toml race_reference --corner $(INPUT_CORNERS) \
	  --samples 2 -j 2 --out build/inputs/race

# logic testbenches and stock flow, in build/logic
logic:
	$(PYTHON) -m guessrace.logic tb
	$(PYTHON) -m guessrace.logic flow
