ramp: twelve DC inputs half an LSB apart across mid-scale

* inputs in LSB of the nominal 1.6 V differential full scale; the lead conversion repeats the first
.param lsb={1.6/1024}
.param l0={-2.75*lsb} l1={-2.25*lsb} l2={-1.75*lsb} l3={-1.25*lsb} l4={-0.75*lsb} l5={-0.25*lsb}
.param l6={0.25*lsb} l7={0.75*lsb} l8={1.25*lsb} l9={1.75*lsb} l10={2.25*lsb} l11={2.75*lsb}
.param dly1=0 dly0=1

.include $ROOT/benches/bench_pins.spice
xdut vdda 0 vddd vssd vinp vinn vreft vcm vrefb clk pd dly1 dly0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done umasar

vdda vdda_src 0 {vdd}
vddd vddd_src 0 {vddd}
vpd pd_src 0 0

* each level is applied 20 ns after the previous sampling edge
vinp vinp_src 0 pwl(0 {0.9+l0/2} 770n {0.9+l0/2} 771n {0.9+l1/2} 1270n {0.9+l1/2} 1271n {0.9+l2/2}
+ 1770n {0.9+l2/2} 1771n {0.9+l3/2} 2270n {0.9+l3/2} 2271n {0.9+l4/2} 2770n {0.9+l4/2} 2771n {0.9+l5/2}
+ 3270n {0.9+l5/2} 3271n {0.9+l6/2} 3770n {0.9+l6/2} 3771n {0.9+l7/2} 4270n {0.9+l7/2} 4271n {0.9+l8/2}
+ 4770n {0.9+l8/2} 4771n {0.9+l9/2} 5270n {0.9+l9/2} 5271n {0.9+l10/2} 5770n {0.9+l10/2} 5771n {0.9+l11/2})
vinn vinn_src 0 pwl(0 {0.9-l0/2} 770n {0.9-l0/2} 771n {0.9-l1/2} 1270n {0.9-l1/2} 1271n {0.9-l2/2}
+ 1770n {0.9-l2/2} 1771n {0.9-l3/2} 2270n {0.9-l3/2} 2271n {0.9-l4/2} 2770n {0.9-l4/2} 2771n {0.9-l5/2}
+ 3270n {0.9-l5/2} 3271n {0.9-l6/2} 3770n {0.9-l6/2} 3771n {0.9-l7/2} 4270n {0.9-l7/2} 4271n {0.9-l8/2}
+ 4770n {0.9-l8/2} 4771n {0.9-l9/2} 5270n {0.9-l9/2} 5271n {0.9-l10/2} 5770n {0.9-l10/2} 5771n {0.9-l11/2})

.control
set num_threads=1
set xtrtol=7
save v(vinp_src) v(vinn_src) v(clk)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 0.1n 6605n 0 0.1n
rusage everything
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(vinp_src) v(vinn_src) v(clk)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
quit
.endc
.end
