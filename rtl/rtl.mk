PDK_ROOT ?= /opt/pdk
SC_HD ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
RTL_BUILD ?= build/rtl
RTL_LIBERTY = $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# the kit's Liberty nearest each corner of the sign-off
LIBERTY_tt = $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LIBERTY_ss_cold = $(SC_HD)/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
LIBERTY_ff_hot = $(SC_HD)/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
COSIM_CORNERS = tt ss_cold ff_hot
COSIM_VIEWS = $(foreach corner,$(COSIM_CORNERS),build/$(corner)/umasar_sar.sp)

.PHONY: rtl logic cosim

rtl: $(RTL_BUILD)/umasar_sar.v $(RTL_BUILD)/umasar_sar.spice $(RTL_BUILD)/sc_cells.spice $(RTL_BUILD)/umasar_sar_gates.spice

cosim: $(COSIM_VIEWS)

# abc hangs on a long TMPDIR
$(RTL_BUILD)/umasar_sar.v $(RTL_BUILD)/umasar_sar.json &: rtl/umasar_sar.sv rtl/synth.tcl
	mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) RTL_SRC=rtl/umasar_sar.sv RTL_OUT=$(RTL_BUILD) \
		yosys -q -l $(RTL_BUILD)/yosys.log -c rtl/synth.tcl

$(RTL_BUILD)/umasar_sar.spice $(RTL_BUILD)/sc_cells.spice &: $(RTL_BUILD)/umasar_sar.json rtl/netlist_spice.py
	python3 rtl/netlist_spice.py $(RTL_BUILD)/umasar_sar.json $(SC_HD)/spice/sky130_fd_sc_hd.spice \
		$(RTL_LIBERTY) $(RTL_BUILD)/umasar_sar.spice $(RTL_BUILD)/sc_cells.spice

# the gates under a name of their own, for decks that hold both views
$(RTL_BUILD)/umasar_sar_gates.spice: $(RTL_BUILD)/umasar_sar.json rtl/netlist_spice.py
	python3 rtl/netlist_spice.py --name umasar_sar_gates $(RTL_BUILD)/umasar_sar.json \
		$(SC_HD)/spice/sky130_fd_sc_hd.spice $(RTL_LIBERTY) $@ /dev/null

$(RTL_BUILD)/umasar_sar.vvp: rtl/umasar_sar.sv rtl/cosim.cf
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -c rtl/cosim.cf -o $@

build/%/umasar_sar.sp: $(RTL_BUILD)/umasar_sar.v $(RTL_BUILD)/umasar_sar.vvp rtl/cosim_view.tcl
	mkdir -p build/$*
	LIBERTY=$(LIBERTY_$*) NETLIST=$(RTL_BUILD)/umasar_sar.v VVP=$(RTL_BUILD)/umasar_sar.vvp CORNER=$* OUT=$@ \
		sta -no_init -exit rtl/cosim_view.tcl > build/$*/cosim_view.log 2>&1 || { cat build/$*/cosim_view.log; rm -f $@; exit 1; }
	test -s $@

logic:
	python3 benches/logic.py
