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

# ff_hot also runs at the low end of the supply, where its logic takes the delays of the
# kit's Liberty at 1.65 V
LIBERTY_LOW_ff_hot = $(SC_HD)/lib/sky130_fd_sc_hd__ff_100C_1v65.lib
LOW_BELOW = 1.8
LOW_SUPPLY_CORNERS = ff_hot

# the crossings run outside CI (make crossings)
LIBERTY_ss_hot = $(SC_HD)/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
LIBERTY_ff_cold = $(SC_HD)/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
LIBERTY_ff_hot_low = $(SC_HD)/lib/sky130_fd_sc_hd__ff_100C_1v65.lib
LIBERTY_ss_passives_low = $(LIBERTY_ss_cold)
LIBERTY_ff_passives_high = $(LIBERTY_ff_hot)
CROSSING_CORNERS = ss_hot ff_cold ff_hot_low ss_passives_low ff_passives_high
CROSSING_VIEWS = $(foreach corner,$(CROSSING_CORNERS),build/$(corner)/umasar_sar.sp)
.SECONDARY: $(CROSSING_VIEWS)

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

build/%/low_supply.tab: $(RTL_BUILD)/umasar_sar.v $(RTL_BUILD)/umasar_sar.vvp rtl/cosim_view.tcl
	mkdir -p build/$*
	LIBERTY=$(LIBERTY_LOW_$*) NETLIST=$(RTL_BUILD)/umasar_sar.v VVP=$(RTL_BUILD)/umasar_sar.vvp CORNER=$* TABLE=$@ \
		sta -no_init -exit rtl/cosim_view.tcl > build/$*/low_supply.log 2>&1 || { cat build/$*/low_supply.log; rm -f $@; exit 1; }
	test -s $@

$(foreach corner,$(LOW_SUPPLY_CORNERS),$(eval build/$(corner)/umasar_sar.sp: build/$(corner)/low_supply.tab))

build/%/umasar_sar.sp: $(RTL_BUILD)/umasar_sar.v $(RTL_BUILD)/umasar_sar.vvp rtl/cosim_view.tcl
	mkdir -p build/$*
	LIBERTY=$(LIBERTY_$*) NETLIST=$(RTL_BUILD)/umasar_sar.v VVP=$(RTL_BUILD)/umasar_sar.vvp CORNER=$* OUT=$@ \
		LOW_TABLE=$(if $(LIBERTY_LOW_$*),build/$*/low_supply.tab) LOW_BELOW=$(LOW_BELOW) \
		sta -no_init -exit rtl/cosim_view.tcl > build/$*/cosim_view.log 2>&1 || { cat build/$*/cosim_view.log; rm -f $@; exit 1; }
	test -s $@

logic:
	python3 benches/logic.py
