# Kentri clock generator

# Setup puts the Python packages in build/venv when the interpreter on PATH refuses pip, and every
# bench must then run on that environment.
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

PYTHON ?= python3
SIGNOFF ?= signoff
# One sign-off run a core, so a smaller machine is never loaded past each run's own time limit
SIGNOFF_CORES ?= $(shell nproc)
CONFIG := signoff/kentri.toml
COSIM_DIR ?= build/cosim
# divider word of the MASH in the loop runs: N = 14 with spread off, the spread centre in the power bench
COSIM_INTEGER ?= 14
COSIM_FRACTION ?= 0
IVERILOG ?= iverilog

.PHONY: all setup layout layout-plot floorplan lock test unit rtl-test reset-test synth-check cosim flow signoff crossing clean

all: test

# Tools the project needs, installed where missing
setup:
	@sh scripts/setup.sh

# Main job: the whole transistor loop locking at the typical corner
lock: setup
	$(SIGNOFF) sim $(CONFIG) lock --corner typical

# Build, own tests, then sign-off on every configuration
test: setup layout cosim unit rtl-test reset-test synth-check signoff

# The drawn front end: each Magic script writes its block into build/layout/CELL.mag. The kit's
# folder defaults to where signoff itself looks for it.
export PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := divide_by_2 cvs_preamp prescaler_45

layout: $(DRAWN:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl layout/rows.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null
	@test -s $@ || { cat build/layout/$*.log; echo "layout/$*.tcl wrote no $@"; exit 1; }

# Layout plot for the documents: Magic writes each block's GDS, KLayout renders them in a row
layout-plot: layout
	@for cell in $(DRAWN); do \
	  printf 'load %s\ngds write %s.gds\nquit -noprompt\n' $$cell $$cell > build/layout/gds_$$cell.tcl; \
	  (cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) gds_$$cell.tcl > gds_$$cell.log 2>&1 < /dev/null); \
	  test -s build/layout/$$cell.gds || { cat build/layout/gds_$$cell.log; exit 1; }; \
	done
	klayout -zz -r scripts/layout_plot.py

# Whole-IP area estimate, after sign-off has run on the drawn blocks' configurations
floorplan:
	$(PYTHON) scripts/floorplan.py

unit:
	$(PYTHON) -m pytest -q tests

RTL := rtl/mash2.sv rtl/triangle.sv rtl/lock_detector.sv rtl/bank_search.sv rtl/sequencer.sv \
       rtl/registers.sv rtl/kentri_logic.sv

rtl-test:
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -o build/rtl/mash2_tb.vvp tests/rtl/mash2_tb.sv rtl/mash2.sv
	vvp -n build/rtl/mash2_tb.vvp | tee build/rtl/mash2_tb.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' build/rtl/mash2_tb.log
	$(IVERILOG) -g2012 -s logic_tb -o build/rtl/logic_tb.vvp tests/rtl/logic_tb.sv $(RTL)
	vvp -n build/rtl/logic_tb.vvp | tee build/rtl/logic_tb.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' build/rtl/logic_tb.log

# Every output known through reset, and every register at its reset value
reset-test:
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -s reset_tb -o build/rtl/reset_tb.vvp tests/rtl/reset_tb.sv $(RTL)
	vvp -n build/rtl/reset_tb.vvp | tee build/rtl/reset_tb.log
	@grep -Eq '^reset_unknown = 0$$' build/rtl/reset_tb.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' build/rtl/reset_tb.log

# The logic must read and map in Yosys
synth-check:
	@mkdir -p build/rtl
	yosys -q -l build/rtl/kentri_logic_synth.log -p "read_slang $(RTL); synth -top kentri_logic; stat"

# The logic through the kit's stock OpenROAD flow, as the flow bench runs it
FLOW_THREADS ?= 2

flow:
	KENTRI_FLOW_THREADS=$(FLOW_THREADS) $(PYTHON) benches/flow.py --out build/flow

# MASH for d_cosim
cosim: $(COSIM_DIR)/mash2_loop.vvp

$(COSIM_DIR)/mash2_loop.vvp: benches/cosim/mash2_loop.sv rtl/mash2.sv
	@mkdir -p $(COSIM_DIR)
	$(IVERILOG) -g2012 -DKENTRI_INTEGER=$(COSIM_INTEGER) -DKENTRI_FRACTION=$(COSIM_FRACTION) -s mash2_loop -o $@ rtl/mash2.sv benches/cosim/mash2_loop.sv

# The loop's configuration runs with a job a core. Once its spec check has ended only its planted
# faults are left, which keep a few cores busy, so the drawn blocks' own configurations start then,
# side by side with a third of the cores each, and their logs follow the loop's. Should the loop's run
# end without printing its spec line, they start after it instead. Any configuration's failure fails.
DRAWN_CORES = $(shell echo $$(( ( $(SIGNOFF_CORES) + 2 ) / 3 )))
DRAWN_CONFIGS = $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
SPEC_ENDED = ^(PASS|FAIL|ERROR|OPEN|N/A) +spec( |$$$$)

signoff:
	@mkdir -p build
	@rm -f build/signoff_kentri.status
	@{ $(SIGNOFF) run -j $(SIGNOFF_CORES) $(CONFIG); echo $$? > build/signoff_kentri.status; } | { \
	  status=0; started=""; jobs=""; \
	  start_drawn() { \
	    started=yes; \
	    for config in $(DRAWN_CONFIGS); do \
	      name=$$(basename $$config .toml); \
	      echo "Started $$config at $$(date -u +%H:%M:%S), log in build/signoff_$$name.log"; \
	      $(SIGNOFF) run -j $(DRAWN_CORES) $$config > build/signoff_$$name.log 2>&1 < /dev/null & \
	      jobs="$$jobs $$!:$$name"; \
	    done; \
	  }; \
	  while IFS= read -r line; do \
	    printf '%s\n' "$$line"; \
	    if [ -z "$$started" ] && printf '%s\n' "$$line" | grep -Eq '$(SPEC_ENDED)'; then start_drawn; fi; \
	  done; \
	  [ -n "$$started" ] || start_drawn; \
	  [ "$$(cat build/signoff_kentri.status 2>/dev/null)" = 0 ] || status=1; \
	  for job in $$jobs; do \
	    wait $${job%%:*} || status=1; \
	    cat build/signoff_$${job#*:}.log; \
	  done; \
	  exit $$status; \
	}

# Benches at the crossings of the specification's ranges, outside CI. The passive crossings are
# corners of their own in signoff/crossing/kentri.toml. Each entry is a crossing's name, its
# settings, then "--" and its benches.
CROSSING_CONFIG := signoff/crossing/kentri.toml
CROSSING_BENCHES := vco drift divider frontend startup pfdcp model
CROSSING_LOOP_BENCHES := inlock settle
CROSSING_CORES ?= 2

crossing: setup
	@mkdir -p build/crossing
	@status=0; \
	for crossing in "slow_cold --corner slow --at temp=-40 -- $(CROSSING_BENCHES) $(CROSSING_LOOP_BENCHES)" \
	                "fast_hot_low --corner fast --at temp=125 --at vdd=1.14 -- $(CROSSING_BENCHES) $(CROSSING_LOOP_BENCHES)" \
	                "fast_hot_high --corner fast --at temp=125 --at vdd=1.26 -- model divider" \
	                "slow_bcs --corner slow_bcs -- $(CROSSING_BENCHES)" \
	                "fast_wcs --corner fast_wcs -- $(CROSSING_BENCHES)"; do \
	  set -- $$crossing; name=$$1; shift; settings=""; \
	  while [ "$$1" != "--" ]; do settings="$$settings $$1"; shift; done; shift; \
	  echo "== $$name:$$settings"; \
	  $(SIGNOFF) sim -j $(CROSSING_CORES) --out build/crossing/$$name $$settings \
	    $(CROSSING_CONFIG) "$$@" > build/crossing/$$name.log 2>&1 || status=1; \
	  cat build/crossing/$$name.log; \
	done; \
	exit $$status

clean:
	rm -rf build
