wake: a +0.8 FS input converted before power-down and after its release

.include $ROOT/benches/bench_pins.spice
xdut vdda 0 vddd vssd vinp vinn vreft vcm vrefb clk pd dly1 dly0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done umasar

* +0.8 of the full scale, 0.64 V differential, for the whole run
vinp vinp_src 0 1.22
vinn vinn_src 0 0.58
.param dly1=0 dly0=1
vdda vdda_src 0 {vdd}
vddd vddd_src 0 {vddd}

* one lead and two settled conversions, PD high from 100 ns into the next sampling phase
* for two clock periods, released at a CLK rise, then twelve conversions
vpd pd_src 0 pwl(0 0 1600n 0 1601n {vddd} 2500n {vddd} 2501n 0)

.control
set num_threads=1
set xtrtol=7
save v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xdut.xcore.vcmb) v(vcm) v(xdut.xcore.topp)
tran 0.1n 8605n 0 0.1n
rusage everything
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xdut.xcore.vcmb) v(vcm) v(xdut.xcore.topp)
quit
.endc
.end
