# ARMET: build, main job and tests.
#   make top    the main job: the whole converter on transistors at typical (top_tt), prints SNDR and
#               writes build/top_tt_spectrum.png; the simulated time is printed once a minute
#   make test   what CI runs: build, pytest, `signoff run` on every configuration in signoff/, pending list
SHELL := /bin/bash
PY ?= python3
PDK_ROOT := $(or $(PDK_ROOT),/opt/pdk)
export PDK_ROOT
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# every target but clean and pending reads the kit; a missing kit fails here rather than deep in a tool
# (iverilog crashes on a missing library file)
ifneq ($(filter-out clean pending,$(or $(MAKECMDGOALS),all)),)
ifeq ($(wildcard $(HD)/primitives.v),)
$(error PDK_ROOT is $(PDK_ROOT), which holds no SKY130 kit ($(HD)/primitives.v is missing): set PDK_ROOT to the folder that holds sky130A)
endif
endif

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))

.PHONY: all build gmid budget rtl model layout layout-png top test pytest signoff pending clean \
	dec-bench dec-reset dec-flow

all: build

build: gmid budget rtl model layout

gmid: build/gmid/summary.txt
build/gmid/summary.txt: armet/gmid.py armet/kit.py
	$(PY) -m armet.gmid --out build/gmid > /dev/null
	@echo "gm/ID tables in build/gmid"

budget: build/budget.txt
build/budget.txt: armet/budget.py armet/budget.toml
	@mkdir -p build
	$(PY) -m armet.budget armet/budget.toml | tee $@

rtl: build/rtl/replay.vvp
build/rtl/replay.vvp: rtl/armet_dec.sv rtl/tb/armet_dec_replay.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY=#0 -o $@ $(HD)/primitives.v $(HD)/sky130_fd_sc_hd.v \
	  rtl/armet_dec.sv rtl/tb/armet_dec_replay.sv 2> build/rtl/iverilog.log || { cat build/rtl/iverilog.log; exit 1; }

# the real-number model with armet_dec and the kit's clock-gate cell, verilated (about 20 s on 2 jobs)
MODEL_SRC := rtl/armet_dec.sv model/armet_model.sv model/armet_model_top.sv
model: build/model/armet_model
build/model/armet_model: $(MODEL_SRC)
	@mkdir -p build/model
	verilator --binary --timing -j 2 -DFUNCTIONAL -DUNIT_DELAY=#0 --top-module armet_model_top \
	  -Mdir build/model/obj -o ../armet_model $(HD)/primitives.v $(HD)/sky130_fd_sc_hd.v $(MODEL_SRC) \
	  > build/model/verilator.log 2>&1 || { cat build/model/verilator.log; exit 1; }

# the logic's bench around the model (one run for each parameter file), its reset test on the RTL and on
# the flow's synthesised netlist, and its flow; each prints its figure, and a run that can't finish fails
MODEL ?= $(or $(ARMET_MODEL),model/armet_model.sv)
DEC_DIR = $(or $(SIGNOFF_DIR),build/dec)
DEC_PARAMS := $(sort $(wildcard tests/cases/dec_*.params))
KIT_SIM = iverilog -g2012 -DFUNCTIONAL $(HD)/primitives.v $(HD)/sky130_fd_sc_hd.v

dec-bench:
	@mkdir -p $(DEC_DIR)
	@test -f $(MODEL) || { echo "dec-bench: no model at $(MODEL)" >&2; exit 1; }
	@test -n "$(DEC_PARAMS)" || { echo "dec-bench: no tests/cases/dec_*.params" >&2; exit 1; }
	@$(KIT_SIM) -DUNIT_DELAY=#0 -s armet_dec_tb -o $(DEC_DIR)/dec_bench.vvp rtl/armet_dec.sv $(MODEL) \
	  rtl/tb/armet_dec_tb.sv 2> $(DEC_DIR)/dec_bench_iverilog.log || { cat $(DEC_DIR)/dec_bench_iverilog.log; exit 1; }
	@total=0; for p in $(DEC_PARAMS); do \
	  log=$(DEC_DIR)/dec_bench_$$(basename $$p .params).log; \
	  vvp -n $(DEC_DIR)/dec_bench.vvp +params=$$p +seed=1 > $$log 2>&1 || { cat $$log; echo "dec-bench: $$p did not finish" >&2; exit 1; }; \
	  n=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $$log); \
	  test $$(grep -c '^failures = ' $$log) -eq 1 && test -n "$$n" || { cat $$log; echo "dec-bench: no failure count in $$log" >&2; exit 1; }; \
	  grep -E '^(FAIL|dec_bench:)' $$log | sed "s|^|$$(basename $$p .params): |"; \
	  total=$$((total + n)); done; \
	echo "failures = $$total"

dec-reset:
	$(PY) flow/reset_test.py --out $(DEC_DIR)

dec-flow:
	$(PY) flow/run.py

# the drawn cells (GDS under build/layout, never committed)
layout: build/layout/.done
build/layout/.done: $(wildcard layout/*.py)
	$(PY) -m layout.mdac1
	@touch $@

# doc/mdac1_layout.png is generated from the drawn core by layout/plot.py
layout-png: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/mdac1.gds -rd out=doc/mdac1_layout.png -rd width=900

# signoff prints nothing until the run ends, so the simulated time is read from ngspice's log once a minute
TOP_RUN := build/signoff/armet.sim.top_tt/spec/top_tt/tt
top: build
	$(PY) -m armet.progress $(TOP_RUN)/top_tt.log -- signoff sim signoff/armet.toml top_tt --corner tt
	$(PY) -m armet.plot_spectrum $(TOP_RUN)/codes.txt build/top_tt_spectrum.png

pytest:
	$(PY) -m pytest -q tests

# armet.toml holds the whole-converter runs, the longest work; the drawn cells' configurations follow in
# ORDER, longest first (doc/design-notes.md, CI time), and one not listed goes last. From six cores up the
# others run one after another beside armet.toml on two cores of their own. Below that they would leave
# their cores idle once done, so every configuration takes all the cores in turn, armet.toml first.
NPROC := $(shell nproc)
ORDER := signoff/macro.toml signoff/mdac1.toml signoff/ota1.toml
SIDE := $(filter-out signoff/armet.toml,$(foreach c,$(ORDER),$(filter $(c),$(CONFIGS))) $(filter-out $(ORDER),$(CONFIGS)))
signoff: build
	@mkdir -p build/ci
	@if [ $(NPROC) -lt 6 ]; then \
	  rc=0; for c in $(filter signoff/armet.toml,$(CONFIGS)) $(SIDE); do \
	    echo "== signoff run -j $(NPROC) $$c"; signoff run -j $(NPROC) $$c || rc=1; done; exit $$rc; \
	fi; \
	side=2; main=$$(( $(NPROC) - side )); \
	( rc=0; for c in $(SIDE); do echo "== signoff run -j $$side $$c"; signoff run -j $$side $$c || rc=1; done; \
	  exit $$rc ) > build/ci/side.log 2>&1 & side_pid=$$!; \
	echo "== signoff run -j $$main signoff/armet.toml"; signoff run -j $$main signoff/armet.toml; main_rc=$$?; \
	wait $$side_pid; side_rc=$$?; cat build/ci/side.log; \
	test $$main_rc -eq 0 && test $$side_rc -eq 0

pending:
	@echo "== signoff/pending (what is not met or not built yet)"; cat signoff/pending

test: build pytest signoff pending

clean:
	rm -rf build
