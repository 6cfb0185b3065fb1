sleep: VDDA current with PD high and CLK running

.include $ROOT/benches/bench_pins.spice
xdut vdda 0 vddd vssd vinp vinn vreft vcm vrefb clk pd dly1 dly0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done umasar

vinp vinp_src 0 0.9
vinn vinn_src 0 0.9
.param dly1=0 dly0=1
vdda vdda_src 0 {vdd}
vddd vddd_src 0 {vddd}
vpd pd_src 0 {vddd}

.control
set num_threads=1
set xtrtol=7
save i(vdda)
* nothing converts, so a 1 ns step is enough for the average current
tran 0.1n 2105n 0 1n
rusage everything
let magnitude = abs(i(vdda))
meas tran i_pd_a avg magnitude from=1000n to=2000n
let i_pd_ua = i_pd_a * 1e6
echo "i_pd_ua = $&i_pd_ua"
quit
.endc
.end
