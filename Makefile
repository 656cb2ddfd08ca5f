# ----------------------------------------------------------------------------
# Makefile   KAPSI build, demo and tests
# ----------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQ_VVP := build/kapsi_seq.vvp build/kapsi_seq_bench.vvp build/kapsi_seq_short.vvp
MODEL   := build/model/kapsi_channel.osdi
DEMO    := build/signoff/kapsi.sim.pulse/spec/pulse/tt
LAYOUT  := build/layout/kapsi_stage.gds
# The kit's PCell library writes its preprocessed modules under TMPDIR by fixed names, so two
# layouts built at once (the planted faults' copies) removed each other's files: each build
# gets its own.
KLAYOUT := TMPDIR=$(CURDIR)/build/layout/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
           klayout -zz

.PHONY: all layout layout-png demo test pytest signoff pending seq-bench crossings balance-long curves \
        datasheet residual clean

all: $(SEQ_VVP) $(MODEL) $(LAYOUT)

# output stage layout (GDS in build/, never committed) and its strap drops
layout: $(LAYOUT)
$(LAYOUT): layout/kapsi_stage.py $(wildcard cells/*.spice)
	mkdir -p build/layout/tmp
	$(KLAYOUT) -r layout/kapsi_stage.py > build/layout/kapsi_stage.log; st=$$?; \
	  cat build/layout/kapsi_stage.log; exit $$st

# the layout's picture in doc/
layout-png: $(LAYOUT)
	mkdir -p build/layout/tmp
	GDS=$(LAYOUT) PNG=doc/kapsi_stage_layout.png $(KLAYOUT) -r tools/plot_layout.py

# sequencer for the d_cosim runs
build/kapsi_seq.vvp: rtl/kapsi_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# The same sequencer for the channel's transistor benches (pulse, sequence), whose double layer
# starts discharged by .ic: the discharge out of reset is 30 cycles (RESET_DIS) in place of the
# 30000 that the sequencer's own bench checks, so that no bench simulates 30 ms in which nothing
# moves. The discharge after an abort or a fault keeps its 30000 cycles (ABORT_DIS). Every
# setting that a pulse latches comes from the bench's pins; DEFAULT_DIS, the discharge count
# held before the first trig, is no longer read before a trig replaces it.
build/kapsi_seq_bench.vvp: rtl/kapsi_seq.sv
	mkdir -p build
	iverilog -g2012 -P kapsi_seq.DEFAULT_DIS=10 -P kapsi_seq.RESET_DIS=30 -o $@ $<

# The bench build with a discharge of 20 cycles after an abort or a fault (ABORT_DIS), for the
# benches of interrupted pulses (sequence, cut): each stops the clock during that discharge and
# restarts it 30 ms after the abort, so that the gate is on for the product's 30 ms while no
# clock cycle is simulated; the count of 30000 is the sequencer bench's check.
build/kapsi_seq_short.vvp: rtl/kapsi_seq.sv
	mkdir -p build
	iverilog -g2012 -P kapsi_seq.DEFAULT_DIS=10 -P kapsi_seq.RESET_DIS=30 \
	  -P kapsi_seq.ABORT_DIS=20 -o $@ $<

# channel model for the d_cosim bench around it
$(MODEL): model/kapsi_channel.va
	mkdir -p build/model
	openvaf $< -o $@

# sequencer's self-checking bench and reset test in Icarus
# Compiled on every call, so that a patched copy never runs a stale build.
seq-bench:
	mkdir -p build
	iverilog -g2012 -o build/kapsi_seq_tb.vvp rtl/kapsi_seq.sv benches/seq/kapsi_seq_tb.sv
	vvp -n build/kapsi_seq_tb.vvp

# pulse at typical with its plot
demo: $(SEQ_VVP) $(MODEL) $(LAYOUT)
	signoff sim signoff/kapsi.toml pulse --corner tt
	$(PYTHON) tools/plot_pulse.py $(DEMO)/pulse.txt doc/pulse_tt.png

# crossings of the corners, once outside CI; the log and doc/crossings.md keep every figure
JOBS    ?= $(shell nproc)
CROSSINGS := x_ss_cold_bcs,x_ff_hot_3v0,x_ff_cold_3v0,x_ss_hot_3v6,x_ff_hot_wcs
CROSS_AC_DC   := stab dnl
CROSS_CHANNEL := fs comp tg bal step safety trip powerup cut pulse sequence
# the vcore detector alone, 30 mismatch draws at its own crossing (slow, cold, 3.6 V)
CROSS_DETECTOR := x_ss_cold_3v6
crossings: $(SEQ_VVP) $(MODEL) $(LAYOUT)
	mkdir -p build
	-signoff sim crossings/kapsi_crossings.toml $(CROSS_AC_DC) --corner $(CROSSINGS) \
	  --samples 0 -j $(JOBS) --out build/crossings_ac_dc > build/crossings_ac_dc.log 2>&1
	-signoff sim crossings/kapsi_crossings.toml $(CROSS_CHANNEL) --corner $(CROSSINGS) \
	  --samples 0 -j $(JOBS) --out build/crossings_channel > build/crossings_channel.log 2>&1
	-signoff sim crossings/kapsi_crossings.toml detector --corner $(CROSS_DETECTOR) \
	  --samples 30 -j $(JOBS) --out build/crossings_detector > build/crossings_detector.log 2>&1
	$(PYTHON) tools/crossings_doc.py doc/crossings.md build/crossings_ac_dc.log \
	  build/crossings_channel.log --mismatch build/crossings_detector.log

# balance over 200 fixed-seed mismatch samples at typical, once outside CI
balance-long: $(SEQ_VVP) $(MODEL) $(LAYOUT)
	mkdir -p build
	-signoff sim signoff/kapsi.toml bal --corner tt --samples 200 -j $(JOBS) --out build/balance_long \
	  > build/balance_long.log 2>&1
	grep "^row balance" build/balance_long.log
	$(PYTHON) tools/balance_stats.py build/balance_long

# the model fitted at tt over 1000 pulses at 50 Hz, the balance term from the long balance run
# (make balance-long first); the table goes to build/residual/residual.txt
BALANCE ?= build/balance_long
residual: $(SEQ_VVP) $(LAYOUT)
	mkdir -p build
	signoff sim signoff/kapsi.toml model --corner tt --out build/model_tt > build/model_tt.log 2>&1 \
	  || { cat build/model_tt.log; exit 1; }
	$(PYTHON) tools/model_residual.py build/model_tt $(BALANCE) build/residual doc/residual_1000.png \
	  "make residual on $$(git rev-parse --short HEAD), balance from $(BALANCE)" doc/datasheet.md

# code 63 current against the drop across the output, once outside CI, and its plot
curves: $(SEQ_VVP) $(LAYOUT)
	mkdir -p build
	signoff sim curves/kapsi_curves.toml drop --corner ss_cold,ss_hot,tt,ff_hot -j 3 \
	  --out build/curves > build/curves.log 2>&1; st=$$?; cat build/curves.log; exit $$st
	$(PYTHON) tools/plot_drop.py build/curves doc/drop_curves.png

# datasheet tables (doc/datasheet.md and README.md) and plots from a sign-off run, the stage's
# run beside it and a long balance run; RUN_NAME names the run and its commit
RUN       ?= build/signoff/kapsi
STAGE_RUN ?= $(dir $(RUN))kapsi_stage
RUN_NAME  ?=
datasheet:
	@test -n "$(RUN_NAME)" || \
	  { echo 'datasheet: give RUN_NAME, e.g. RUN_NAME="clean-clone .ci/run of 3fe97a6"'; exit 1; }
	@for input in $(RUN)/spec/values.csv $(RUN)/spec/table.md $(STAGE_RUN)/spec/values.csv \
	  $(STAGE_RUN)/spec/table.md $(RUN)/spec/pulse/tt/pulse.txt; do \
	  test -f $$input || { echo "datasheet: $$input is missing"; exit 1; }; done
	@for input in $(RUN)/spec/dnl $(BALANCE)/spec/bal; do \
	  test -d $$input || { echo "datasheet: $$input is missing"; exit 1; }; done
	$(PYTHON) tools/datasheet_tables.py $(RUN) --stage $(STAGE_RUN) --run-name "$(RUN_NAME)" \
	  doc/datasheet.md README.md
	$(PYTHON) tools/plot_dnl.py $(RUN) doc/dnl.png
	$(PYTHON) tools/plot_balance.py $(BALANCE) doc/balance_hist.png
	$(PYTHON) tools/plot_pulse.py $(RUN)/spec/pulse/tt/pulse.txt doc/pulse_tt.png

# what CI runs
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# each configuration's wall and CPU time (user + sys of signoff and every simulation it ran)
signoff: $(SEQ_VVP) $(MODEL) $(LAYOUT)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  TIMEFORMAT="== $$config took %0R s wall, %0U s user + %0S s sys"; \
	  time { signoff run $$config || exit 1; }; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
