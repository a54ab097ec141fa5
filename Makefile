# ---------------------------------------------------------------------------
# Makefile   build, loop run, tests and sign-off of Arovern
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL     := $(sort $(wildcard rtl/*.sv))
BEHAV   := $(sort $(wildcard behav/*.sv))
FCLK    ?= 400
PDK_ROOT ?= /opt/pdk
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# ---------------------------------------------------------------- drawn segment
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

PYTHON_EXE ?= python3

.PHONY: loop build layout layout-plot check test signoff review-r1 review-r2 review-r4 review-r5 review-s1 clkpath clean

# ---------------------------------------------------------------- closed loop at tt
loop: build
	signoff sim signoff/arovern.toml loop --corner tt --at fclk_mhz=$(FCLK)

# ---------------------------------------------------------------- build from source
build: build/logic/dll_ctrl.vvp build/logic/synth.log build/layout/dl_segment.gds

# The segment is drawn by layout/dl_segment.tcl in Magic, with the filter resistor from the kit's
# KLayout PCell. Nothing under build/layout is committed.
layout: build/layout/dl_segment.gds

build/layout/dl_segment.gds: layout/dl_segment.tcl layout/kit_rppd.py analog/dl_segment.spice analog/dl_entry.spice
	mkdir -p build/layout
	rm -f $@ build/layout/*.mag
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/kit_rppd.py \
	  -rd root=$(CURDIR) -rd out=$(CURDIR)/build/layout/kit_rppd.gds
	cd build/layout && SEGMENT_ROOT=$(CURDIR) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/dl_segment.tcl > magic.log 2>&1 < /dev/null; \
	  status=$$?; grep -i "error" magic.log && status=1; test -s dl_segment.gds || status=1; \
	  [ $$status = 0 ] || { tail -20 magic.log; rm -f dl_segment.gds; exit 1; }

# The committed picture of the drawn segment
layout-plot: build/layout/dl_segment.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/dl_segment_layout.png

build/logic/dll_ctrl.vvp: $(RTL) $(BEHAV) benches/cosim/loop_logic.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ benches/cosim/loop_logic.sv $(RTL)

build/logic/synth.log: $(RTL)
	mkdir -p build/logic
	yosys -q -p "read_liberty -lib $(LIBERTY); read_verilog -sv $(RTL); synth -top dll_ctrl; check -assert; tee -o $@ stat" > /dev/null

# ---------------------------------------------------------------- tests and sign-off
test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run -j $$(nproc) $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

check: build test signoff

# ---------------------------------------------------------------- review runs outside CI
# Half-count sweep over a full period and the slow-lap count's 7-to-8 ripple,
# about 470 conversions and 60 CPU-hours at tt; its log is kept in build/review-r1.
R1_CORNER ?= tt

review-r1:
	mkdir -p build/review-r1
	@TDC_RUN_DIR=build/review-r1 $(PYTHON) benches/tdc.py --corner $(R1_CORNER) --sweep full \
	  > build/review-r1/$(R1_CORNER).txt 2>&1; status=$$?; cat build/review-r1/$(R1_CORNER).txt; exit $$status

# CLK pin to CLK90 with every segment at the minimum code, and its margin to a quarter period,
# logged in build/clkpath.
review-r2:
	mkdir -p build/clkpath
	@$(PYTHON) benches/clkpath.py --corner ss_hot --mhz 533 --code 0/0 --only timing \
	  > build/clkpath/review-r2.txt 2>&1; status=$$?; cat build/clkpath/review-r2.txt; exit $$status

# Clock path with the core's own blocks, the converter's stop legs from their real drivers and the
# replicas against the slave's fixed path, one corner at a time, logged in build/clkpath.
CLKPATH_CORNERS ?= tt ss_hot ff_cold
CLKPATH_EDGE    ?= 100

clkpath:
	mkdir -p build/clkpath
	@status=0; for corner in $(CLKPATH_CORNERS); do \
	  echo "== clkpath $$corner $(CLKPATH_EDGE) ps"; \
	  $(PYTHON) benches/clkpath.py --corner $$corner --edge $(CLKPATH_EDGE) \
	    > build/clkpath/$${corner}_$(CLKPATH_EDGE).txt 2>&1 || status=1; \
	  cat build/clkpath/$${corner}_$(CLKPATH_EDGE).txt; \
	done; exit $$status

review-r4:
	$(PYTHON) benches/segment_capture.py --corner tt

# One glitch run a point, one at a time, each point's output kept in build/review-r5.
R5_CORNERS ?= tt ss_hot
R5_MHZ     ?= $(shell seq 400 10 530) 533

review-r5:
	mkdir -p build/review-r5
	@status=0; for corner in $(R5_CORNERS); do for mhz in $(R5_MHZ); do \
	  echo "== glitch $$corner $$mhz MHz"; \
	  signoff sim signoff/arovern.toml glitch --corner $$corner --at fclk_mhz=$$mhz -j 1 \
	    > build/review-r5/$${corner}_$${mhz}.txt 2>&1 || status=1; \
	  cat build/review-r5/$${corner}_$${mhz}.txt; \
	done; done; exit $$status

# Converter supply steps at every corner, then the model's locked loop under 20 mV of 20 MHz
# ripple. Three short ngspice runs a corner and two N_ref decks on the transistor converter at
# tt, about 20 CPU-minutes in all, one at a time, logged in build/review-s1. The target fails
# while any run sets LOL.
review-s1:
	mkdir -p build/review-s1
	@$(PYTHON) benches/ripple_lock.py --folder build/review-s1 > build/review-s1/report.txt 2>&1; \
	  status=$$?; cat build/review-s1/report.txt; exit $$status

clean:
	rm -rf build
