SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
export TMPDIR := /tmp

LEAF_SCH := $(wildcard cells/*.sch)
LEAF_SPICE := $(patsubst cells/%.sch,build/cells/%.spice,$(LEAF_SCH)) build/cells/umasar_cdac.spice

.PHONY: all cells convert test setup pytest signoff clean ripple-sweep decide-dly11 crossings dly00-corners ripple-gates
all: cells rtl cosim

cells: $(LEAF_SPICE)

# xschem needs its own folder under HOME, which CI leaves empty
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/cells -N $*.spice $<
	@grep -q '^.subckt $*' $@ || { echo "netlist of $* has no subckt"; rm -f $@; exit 1; }

build/cells/umasar_cdac.spice: cells/gen_cdac.py
	@mkdir -p build/cells
	python3 cells/gen_cdac.py > $@
	cmp $@ cells/umasar_cdac.spice

include rtl/rtl.mk

# the converter's main job: the convert bench at tt, with its codes
# the rows at DLY = 00 and at low supply are held at the default setting and supply here,
# so that one run is made
convert: all
	signoff sim signoff/umasar.toml convert --corner tt --samples 0 --at dly0=1 --at vdd=1.8 --at vddd=1.8
	cat build/signoff/umasar.sim.convert/spec/convert/tt_*/convert_points.txt

# what a fresh machine lacks: patch for the planted faults, pytest for the tests
setup:
	@command -v patch > /dev/null || { apt-get update -qq && apt-get install -y -qq patch > /dev/null; }
	@python3 -c 'import pytest' 2> /dev/null || python3 -m pip install -q pytest

pytest: setup
	python3 -m pytest -q tests

# signoff's own exit status is the gate: 0 for PASS and OPEN, 1 for FAIL, 2 for ERROR
signoff: all
	@set -e -o pipefail; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config -j 8 | tee build/signoff-$$(basename $$config .toml).log; \
	done

test: pytest signoff

clean:
	rm -rf build

# sweeps outside CI; each appends its printed figures and signoff's exit status to a record
# under doc/records, with the commit it ran on (status 1 when a row is missed)
RIPPLE_PHASES := 0 12.5 25 37.5 50 62.5 75 87.5
space := $(subst ,, )
comma := ,
COMMIT = $(shell git rev-parse --short HEAD)
RECORD = 2>&1 | grep -E ' $(1)|^row |SIGNOFF|rror' | tee -a $(2); \
	echo "signoff sim exit status $${PIPESTATUS[0]}" | tee -a $(2)

ripple-sweep: all
	@mkdir -p doc/records
	@echo "commit $(COMMIT), ripple at tt, phases $(RIPPLE_PHASES) ns" | tee -a doc/records/ripple_phase_tt.txt
	@signoff sim signoff/umasar.toml ripple --corner tt --samples 0 -j 4 \
	  --at ripple_phase=$(subst $(space),$(comma),$(RIPPLE_PHASES)) --out build/sweep/ripple_phase \
	  $(call RECORD,tt,doc/records/ripple_phase_tt.txt)

decide-dly11: all
	@mkdir -p doc/records
	@echo "commit $(COMMIT), decide at ss_cold, DLY = 11" | tee -a doc/records/decide_dly11_ss_cold.txt
	@signoff sim signoff/umasar.toml decide --corner ss_cold --samples 0 --at dly1=1 --at dly0=1 \
	  --out build/sweep/decide_dly11 $(call RECORD,ss_cold,doc/records/decide_dly11_ss_cold.txt)

# the crossings of the supply, temperature and passive ranges (sweeps/crossings.toml): each
# block's shortest bench, then convert at DLY = 01 and 00, two runs at a time; make -j3
# crossings runs three corners side by side, each into its own record
CROSSING_BENCHES := bias_start vcm_loop delay_check comp_check comp_noise boot
crossings: $(addprefix crossing-,$(CROSSING_CORNERS))

crossing-%: all build/%/umasar_sar.sp
	@mkdir -p doc/records
	@echo "commit $(COMMIT), crossing $*" | tee -a doc/records/crossing_$*.txt
	@signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $* --samples 0 -j 2 \
	  --out build/sweep/crossing_$* $(call RECORD,$*,doc/records/crossing_$*.txt)
	@signoff sim sweeps/crossings.toml convert --corner $* --samples 0 -j 2 --at dly0=1,0 \
	  --out build/sweep/crossing_$*_convert $(call RECORD,$*,doc/records/crossing_$*.txt)

# convert at DLY = 00 at each corner of the sign-off, at its own supply
SUPPLY_tt := 1.8
SUPPLY_ss_cold := 1.62
SUPPLY_ff_hot := 1.98
dly00-corners: $(addprefix dly00-,$(COSIM_CORNERS))

dly00-%: all
	@mkdir -p doc/records
	@echo "commit $(COMMIT), convert at DLY = 00, $*" | tee -a doc/records/dly00_$*.txt
	@signoff sim signoff/umasar.toml convert --corner $* --samples 0 -j 1 --at dly0=0 \
	  --at vdd=$(SUPPLY_$*) --at vddd=$(SUPPLY_$*) --out build/sweep/dly00_$* \
	  $(call RECORD,$*,doc/records/dly00_$*.txt)

# the ripple at phase 0 with the logic as gates, from its own configuration outside signoff/
ripple-gates: all
	@mkdir -p doc/records
	@echo "commit $(COMMIT), ripple on the gates at tt, phase 0 ns" | tee -a doc/records/ripple_gates_tt.txt
	@signoff sim sweeps/gates.toml ripple_gates --corner tt --samples 0 --at ripple_phase=0 \
	  --out build/sweep/ripple_gates $(call RECORD,tt,doc/records/ripple_gates_tt.txt)
