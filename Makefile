# ============================================================================
# Makefile            nukta-column build, tests and sign-off
# ============================================================================

PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
STDCELLS   := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
PYTHON     ?= python3
export TMPDIR := /tmp

CELLS      := pixel sink preamp latch cds_sh idle_bias
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
DRIVERS    := inv_1 inv_2 inv_4 buf_1 buf_2
RTL        := $(wildcard rtl/*.sv)

.PHONY: all setup netlists drivers rtl test signoff check column clean

all: netlists drivers rtl layout

# ----------------------------------------------------------------------------
# Set-up: Python packages, and the tools the flow calls
# ----------------------------------------------------------------------------
TOOLS := ngspice xschem iverilog magic signoff openroad yosys sta klayout

setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -f /usr/local/lib/ngspice/ivlng.so || { echo "missing ngspice d_cosim Icarus bridge ivlng.so"; exit 1; }

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Kit driver cells at transistor level
# ----------------------------------------------------------------------------
drivers: build/spice/drivers.spice

build/spice/drivers.spice: $(STDCELLS) Makefile
	@mkdir -p $(@D)
	@echo "* sky130_fd_sc_hd cells used as drivers, copied by make from the kit" > $@
	@for c in $(DRIVERS); do \
	  awk -v n="sky130_fd_sc_hd__$$c" '$$1==".subckt" && $$2==n {p=1} p {print} p && $$1==".ends" {exit}' $(STDCELLS) >> $@; \
	  grep -q "^.subckt sky130_fd_sc_hd__$$c " $@ || { echo "missing kit cell $$c"; rm -f $@; exit 1; }; \
	done

# ----------------------------------------------------------------------------
# Sequencing logic for d_cosim
# ----------------------------------------------------------------------------
rtl: build/rtl/column_cosim.vvp build/rtl/column_window4.vvp build/model/model_run.vvp

build/rtl/column_cosim.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s column_cosim $(RTL)

# The real-number model runs the same logic
MODEL_SV := model/column_model.sv model/model_run.sv
LOGIC_SV := rtl/column_ctrl.sv rtl/timebase.sv rtl/exp_regs.sv rtl/dual_edge_register.sv

build/model/model_run.vvp: $(MODEL_SV) $(LOGIC_SV)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s model_run $(MODEL_SV) $(LOGIC_SV)

# Window-4 bench only: the frame's release stands for checkpoint 3's
# (2240 cycles, 560 us, skipped) and every pixel starts with exponent 3
build/rtl/column_window4.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -P column_cosim.SKIP_CYCLES=2240 -P column_cosim.START_EXPONENT=3 \
	  -o $@ -s column_cosim $(RTL)

# ----------------------------------------------------------------------------
# Core layout from Magic, and the core's schematic for LVS
# ----------------------------------------------------------------------------
MAGICRC     := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CORE_LEAVES := preamp latch sink cds_sh
PYTHON_EXE  ?= python3

.PHONY: layout layout-plot

layout: build/layout/core.gds build/layout/core.spice

build/layout/core.gds: layout/core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >core.log 2>&1
	@! grep -i 'error' $(@D)/core.log || { echo "magic failed, see $(@D)/core.log"; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# The estimated wire loads (Cw...) are left out: the extraction replaces them
build/layout/core.spice: $(CORE_LEAVES:%=build/xschem/%.spice) spice/comparator.sp spice/core.sp
	@mkdir -p $(@D)
	grep -hv '^Cw' $^ > $@

layout-plot: doc/plots/core_layout.png

doc/plots/core_layout.png: build/layout/core.gds layout/plot_core.py
	$(PYTHON_EXE) layout/plot_core.py $< $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q measure/tests

# The core's configuration runs beside the column's, whose long transients
# hold the cores longest; its log is printed after the column's verdict
signoff: all
	@mkdir -p build
	@signoff run signoff/core.toml > build/core_signoff.log 2>&1 & core=$$!; \
	  signoff run signoff/column.toml; column=$$?; \
	  wait $$core; status=$$?; cat build/core_signoff.log; \
	  test $$column -eq 0 && test $$status -eq 0

check: setup all test signoff

COLUMN_RUN  := build/signoff/column.sim.column/spec/column/tt
COLUMN_STOP := 1397

# signoff sim exits non-zero while a row is missed; the table and each row's
# state are printed all the same, and a run that wrote no figures still fails.
# The logic prints the simulated time to the run's log every 20 us.
column: setup all
	@mkdir -p build
	@rm -f $(COLUMN_RUN)/run.log
	@echo "column transient at typical, two frames: about twelve to fifteen minutes on one core"
	@signoff sim signoff/column.toml column --corner tt > build/column_tt.log 2>&1 & \
	  run=$$!; last=""; \
	  while kill -0 $$run 2>/dev/null; do \
	    sleep 15; \
	    now=$$(grep -ao 'column: [0-9]* us' $(COLUMN_RUN)/run.log 2>/dev/null | tail -1 | tr -dc '0-9'); \
	    if [ -n "$$now" ] && [ "$$now" != "$$last" ]; then \
	      echo "  simulated $$now of $(COLUMN_STOP) us"; last=$$now; \
	    fi; \
	  done; wait $$run || true
	@cat build/column_tt.log
	$(PYTHON) measure/column_table.py $(COLUMN_RUN)/post.log
	@grep '^row ' build/column_tt.log

# ----------------------------------------------------------------------------
# The model's transfer curve, 63 photocurrents at three corners, outside CI
# ----------------------------------------------------------------------------
.PHONY: transfer

transfer: setup all
	$(PYTHON) measure/transfer_curve.py

# ----------------------------------------------------------------------------
# Simulator tolerances against tenfold tighter ones, outside CI
# ----------------------------------------------------------------------------
# Each bench at typical and at the corner of its worst figure. The model
# bench is left out while it stops in its threshold search at tt.
TOLERANCE_CASES := \
  column:tt:reltol column:tt:gmin column:ff_hot:reltol column:ff_hot:gmin \
  swing:tt:reltol swing:tt:gmin swing:sf_cold:reltol swing:sf_cold:gmin \
  settle:tt:reltol settle:tt:gmin settle:fs_hot:reltol settle:fs_hot:gmin \
  inl:tt:reltol inl:tt:gmin inl:sf_cold:reltol inl:sf_cold:gmin \
  offset:tt:reltol offset:tt:gmin \
  history:tt:reltol history:tt:gmin history:ss_cold:reltol history:ss_cold:gmin \
  latch_decide:tt:reltol latch_decide:tt:gmin latch_decide:ss_cold:reltol latch_decide:ss_cold:gmin \
  pixel_leak:tt:reltol pixel_leak:tt:abstol pixel_leak:tt:vntol pixel_leak:tt:gmin \
  pixel_leak:ff_hot:reltol pixel_leak:ff_hot:abstol pixel_leak:ff_hot:vntol pixel_leak:ff_hot:gmin \
  window4:tt:reltol window4:tt:gmin window4:ss_cold:reltol window4:ss_cold:gmin \
  idle:tt:reltol idle:tt:gmin idle:ss_cold:reltol idle:ss_cold:gmin

.PHONY: tolerances

tolerances: setup all
	$(PYTHON) measure/tolerance.py --jobs 4 $(TOLERANCE_CASES)

# ----------------------------------------------------------------------------
# Block benches at the crossings of the ranges, outside CI
# ----------------------------------------------------------------------------
CROSSINGS_CONFIG  := benches/crossings.toml
CROSSINGS_RUNS    := build/crossings
CROSSINGS_BENCHES := pixel_dc pixel_leak settle swing latch_decide history
CROSSINGS_CORNERS := slow_cold fast_hot_low slow_passives_low fast_passives_high
CROSSINGS_JOBS    ?= 2

.PHONY: crossings

# CROSSINGS_JOBS runs at a time. A run that misses a row or fails still leaves its log,
# and the table then marks the row, so each run's own exit is not used.
crossings: setup all
	@rm -rf $(CROSSINGS_RUNS) && mkdir -p $(CROSSINGS_RUNS)
	@for bench in $(CROSSINGS_BENCHES); do for corner in $(CROSSINGS_CORNERS); do \
	  echo $$bench $$corner; done; done | xargs -P $(CROSSINGS_JOBS) -L 1 sh -c \
	  'signoff sim $(CROSSINGS_CONFIG) $$0 --corner $$1 --out $(CROSSINGS_RUNS)/$$0.$$1 \
	   > $(CROSSINGS_RUNS)/$$0.$$1.log 2>&1; echo "$$0 at $$1 done"'
	$(PYTHON) measure/crossings.py $(CROSSINGS_CONFIG) $(CROSSINGS_RUNS) doc/crossings.md \
	  --benches $(CROSSINGS_BENCHES)

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# The logic's self-checking bench around the model, and its reset test
# ----------------------------------------------------------------------------
.PHONY: logic

logic:
	sh tests/logic/run.sh

# ----------------------------------------------------------------------------
# The logic through the stock OpenROAD flow, and its final figures
# ----------------------------------------------------------------------------
.PHONY: flow

flow:
	sh flow/run.sh

# ----------------------------------------------------------------------------
# Column runs with other photocurrents, outside CI
# ----------------------------------------------------------------------------
# Each case's deck at a corner is benches/column.sp with the photocurrents of
# tests/cases/CASE.currents in place of its own, run by tests/cases/CASE.toml.
# past-step: a pixel just past a step has the smallest mantissa of its
# exponent, so an offset weighs most on it. range: the ends of the
# datasheet's photocurrent range, 0.5 and 200 pA.
PAST_STEP_CORNERS := tt ff_hot
RANGE_CORNERS     := tt

.PHONY: past-step range

past-step: setup all
	@$(MAKE) --no-print-directory column-case CASE=past_step CASE_CORNERS="$(PAST_STEP_CORNERS)"

range: setup all
	@$(MAKE) --no-print-directory column-case CASE=range CASE_CORNERS="$(RANGE_CORNERS)"

.PHONY: column-case

column-case:
	@mkdir -p build/cases
	@for corner in $(CASE_CORNERS); do \
	  deck=build/cases/$(CASE)_$$corner.sp; cp benches/column.sp $$deck; \
	  grep "^$$corner " tests/cases/$(CASE).currents | while read name pixel current; do \
	    sed -i "s/^xpd$$pixel PD$$pixel 0 photodiode iph=.*/xpd$$pixel PD$$pixel 0 photodiode iph=$$current/" $$deck; \
	    grep -q "^xpd$$pixel PD$$pixel 0 photodiode iph=$$current\$$" $$deck || { echo "pixel $$pixel not set in $$deck"; exit 1; }; \
	  done || exit 1; \
	done
	@for corner in $(CASE_CORNERS); do \
	  signoff sim tests/cases/$(CASE).toml $(CASE)_$$corner --corner $$corner \
	    > build/cases/$(CASE)_$$corner.log 2>&1 & \
	done; wait
	@for corner in $(CASE_CORNERS); do \
	  echo "$$corner:"; \
	  $(PYTHON) measure/column_table.py build/signoff/$(CASE).sim.$(CASE)_$$corner/spec/$(CASE)_$$corner/$$corner/post.log || exit 1; \
	done
