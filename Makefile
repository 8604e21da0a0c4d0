# ============================================================================
# Makefile            nukta-column build, tests and sign-off
# ============================================================================

PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
STDCELLS   := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
PYTHON     ?= python3
export TMPDIR := /tmp

CELLS      := pixel sink preamp latch cds_sh
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
DRIVERS    := inv_1 inv_2 buf_1 buf_2 buf_4
RTL        := $(wildcard rtl/*.sv)

.PHONY: all setup netlists drivers rtl test signoff check column clean

all: netlists drivers rtl

# ----------------------------------------------------------------------------
# Set-up: Python packages, and the tools the flow calls
# ----------------------------------------------------------------------------
TOOLS := ngspice xschem iverilog signoff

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
rtl: build/rtl/column_cosim.vvp

build/rtl/column_cosim.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s column_cosim $(RTL)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q measure/tests

signoff: all
	signoff run signoff/column.toml

check: setup all test signoff

COLUMN_RUN := build/signoff/column.sim.column/spec/column/tt

column: setup all
	signoff sim signoff/column.toml column --corner tt
	$(PYTHON) measure/column_table.py $(COLUMN_RUN)/post.log

clean:
	rm -rf build
