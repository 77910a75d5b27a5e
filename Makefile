# Ugari: everything is driven from here.
#   make deps       pip: scipy, matplotlib, pytest
#   make netlists   xschem leaf cells -> build/NAME.spice (subcircuits)
#   make test       measurement-code tests (pytest) and the whole sign-off run
#   make tuning     tuning bench at typical, through signoff
#   make loop       loop bench at typical, through signoff, and the lock-transient plot
#   make injection  injection-lock-range bench at every corner, through signoff sim (no row of
#                   `signoff run` names it: the model bench's search gives the 800 MHz rows)
#   make plots      PNG plots from the latest runs
#   make layout     the drawn cells of the rings so far, the delay stage and the injection switch
#                   (layout/ugari_rings.tcl): draw, Magic and KLayout DRC, extraction, netgen LVS and
#                   tap capacitances into build/layout/, then the cells' PNGs
#   make loopdesign loop filter from measured tuning (TUNING) and pump gain (ICP_TABLE)
#   make clean      remove build/

SHELL     := /bin/bash
PYTHON    ?= python3
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     := ugari_delay ugari_sink ugari_injsw ugari_pulse ugari_pfd ugari_cp ugari_lf \
             ugari_bias ugari_div8 ugari_buf ugari_bufdum
NETLISTS  := $(patsubst %,build/%.spice,$(CELLS))
TT        := tt_025C_1v80

.PHONY: deps netlists test pytest signoff tuning loop injection plots clean model loopdesign layout

# Python packages the scripts import (numpy comes with the machine).
deps:
	$(PYTHON) -m pip install -q scipy matplotlib pytest

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem; runs started together
# need the in-memory undo buffer.
build/%.spice: cells/%.sch
	@mkdir -p build "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $<" >&2; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "error: $@ holds no .subckt $*" >&2; exit 1; }

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/ugari.toml

test: netlists pytest signoff

tuning: netlists
	signoff sim signoff/ugari.toml tuning --corner $(TT)

loop: netlists
	signoff sim signoff/ugari.toml loop --corner $(TT)
	$(PYTHON) scripts/plot_lock.py build/signoff/ugari.sim.loop/spec/loop/$(TT) docs/img/lock_transient.png

layout: netlists
	sh layout/check.sh
	$${PYTHON_EXE:-python3} layout/render.py

injection: netlists
	signoff sim signoff/ugari.toml injection --corner tt_025C_1v80,ss_105C_1v71,ff_n40C_1v89

model:
	$(PYTHON) model/loop_design.py

# From `make tuning` and `make loop` (signoff sim); after a whole `signoff run`, give
# TUNING_RUNS=build/signoff/ugari/spec/tuning LOOP_RUN=build/signoff/ugari/spec/loop/$(TT)
TUNING_RUNS ?= build/signoff/ugari.sim.tuning/spec/tuning
LOOP_RUN    ?= build/signoff/ugari.sim.loop/spec/loop/$(TT)
plots:
	$(PYTHON) scripts/plot_tuning.py $(TUNING_RUNS) docs/img/tuning.png
	$(PYTHON) scripts/plot_lock.py $(LOOP_RUN) docs/img/lock_transient.png

# Loop filter for every corner at 640 and 800 MHz: TUNING is a folder of CORNER/tuning.dat
# (benches/tuning.sp runs), ICP_TABLE the pump's measured charge gain, rows
# "corner band vctrl_v icp_ua" (python3 -m ugari_meas.pump ... --table). Add --drawn through
# LOOPDESIGN_FLAGS to evaluate the drawn filter instead of designing one.
TUNING    ?= $(TUNING_RUNS)
ICP_TABLE ?= model/pump_icp.dat
loopdesign:
	$(PYTHON) model/loop_design.py --tuning $(TUNING) --icp-table $(ICP_TABLE) $(LOOPDESIGN_FLAGS)

clean:
	rm -rf build

# The logic (rtl/, ugari_ctrl): lint alone (Verilator -Wall; Yosys read_slang, check -assert,
# synth), and the logic bench (benches/logic.py: lint, self-checking bench, reset test) at
# typical through signoff.
.PHONY: lint logic
RTL := $(sort $(wildcard rtl/*.sv))
lint:
	TMPDIR=/tmp verilator --lint-only -Wall --top-module ugari_ctrl $(RTL)
	TMPDIR=/tmp yosys -q -p "read_slang $(RTL) --top ugari_ctrl; hierarchy -check -top ugari_ctrl; proc; check -assert; synth -top ugari_ctrl; check -assert"

logic:
	signoff sim signoff/ugari.toml logic --corner $(TT)

# The logic bench's loop-model parameters (rtl/tb/ugari_loop_params.svh) from a run of the
# model bench at typical: `signoff sim signoff/ugari.toml model --corner $(TT)` first, or give
# MODEL_RUN=build/signoff/ugari/spec/model/$(TT) after a whole `signoff run`.
.PHONY: tbparams
MODEL_RUN ?= build/signoff/ugari.sim.model/spec/model/$(TT)
tbparams:
	$(PYTHON) scripts/tb_params.py $(MODEL_RUN)
