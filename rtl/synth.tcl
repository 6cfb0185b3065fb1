yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(RTL_OUT)
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate* -dont_use *dlymetal*}

read_liberty -lib $liberty
read_slang -D SYNTHESIS $::env(RTL_SRC) --top umasar_sar
synth -top umasar_sar -flatten
eval dfflibmap -liberty $liberty $dont_use
opt -purge
eval abc -liberty $liberty $dont_use
splitnets

# internal names are hidden so that every driver keeps its port's name and
# no output is left as an alias that would need a buffer
yosys rename -hide w:* x:* %d w:strobe %d
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert

tee -o $out/umasar_sar.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/umasar_sar.v
write_json $out/umasar_sar.json
