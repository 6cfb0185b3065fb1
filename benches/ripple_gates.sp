ripple_gates: the ripple deck with the logic as the synthesised gates, whose outputs follow VDDD

* four inputs a quarter LSB apart near each of codes 341 and 682, clean and then under the ripple;
* the lead conversion repeats the first
.param lsb={1.6/1024}
.param l0={-170.875*lsb} l1={-170.625*lsb} l2={-170.375*lsb} l3={-170.125*lsb}
.param l4={170.125*lsb} l5={170.375*lsb} l6={170.625*lsb} l7={170.875*lsb}
.param dly1=0 dly0=1
* delay of the ripple after the sampling phase of the first rippled conversion starts, in ns
.param ripple_phase=0

.include $ROOT/benches/umasar_gates.spice
.include $ROOT/benches/bench_pins.spice
xdut vdda 0 vddd vssd vinp vinn vreft vcm vrefb clk pd dly1 dly0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done umasar_gates

* 50 mVpp at 10 MHz with 1 ns edges from 4.5 us; a series source slows every step several times
* over, so the ripple rides on the supply sources themselves
vdda vdda_src 0 pwl(0 {vdd} {4500n+ripple_phase*1n} {vdd} {4501n+ripple_phase*1n} {vdd+0.025}
+ {4550n+ripple_phase*1n} {vdd+0.025} {4551n+ripple_phase*1n} {vdd-0.025} {4600n+ripple_phase*1n} {vdd-0.025}
+ {4601n+ripple_phase*1n} {vdd+0.025} r={4501n+ripple_phase*1n})
vddd vddd_src 0 pwl(0 {vddd} {4500n+ripple_phase*1n} {vddd} {4501n+ripple_phase*1n} {vddd+0.025}
+ {4550n+ripple_phase*1n} {vddd+0.025} {4551n+ripple_phase*1n} {vddd-0.025} {4600n+ripple_phase*1n} {vddd-0.025}
+ {4601n+ripple_phase*1n} {vddd+0.025} r={4501n+ripple_phase*1n})
vpd pd_src 0 0

* each level is applied 20 ns after the previous sampling edge
vinp vinp_src 0 pwl(0 {0.9+l0/2} 770n {0.9+l0/2} 771n {0.9+l1/2} 1270n {0.9+l1/2} 1271n {0.9+l2/2}
+ 1770n {0.9+l2/2} 1771n {0.9+l3/2} 2270n {0.9+l3/2} 2271n {0.9+l4/2} 2770n {0.9+l4/2} 2771n {0.9+l5/2}
+ 3270n {0.9+l5/2} 3271n {0.9+l6/2} 3770n {0.9+l6/2} 3771n {0.9+l7/2} 4270n {0.9+l7/2} 4271n {0.9+l0/2}
+ 4770n {0.9+l0/2} 4771n {0.9+l1/2} 5270n {0.9+l1/2} 5271n {0.9+l2/2} 5770n {0.9+l2/2} 5771n {0.9+l3/2}
+ 6270n {0.9+l3/2} 6271n {0.9+l4/2} 6770n {0.9+l4/2} 6771n {0.9+l5/2} 7270n {0.9+l5/2} 7271n {0.9+l6/2}
+ 7770n {0.9+l6/2} 7771n {0.9+l7/2})
vinn vinn_src 0 pwl(0 {0.9-l0/2} 770n {0.9-l0/2} 771n {0.9-l1/2} 1270n {0.9-l1/2} 1271n {0.9-l2/2}
+ 1770n {0.9-l2/2} 1771n {0.9-l3/2} 2270n {0.9-l3/2} 2271n {0.9-l4/2} 2770n {0.9-l4/2} 2771n {0.9-l5/2}
+ 3270n {0.9-l5/2} 3271n {0.9-l6/2} 3770n {0.9-l6/2} 3771n {0.9-l7/2} 4270n {0.9-l7/2} 4271n {0.9-l0/2}
+ 4770n {0.9-l0/2} 4771n {0.9-l1/2} 5270n {0.9-l1/2} 5271n {0.9-l2/2} 5770n {0.9-l2/2} 5771n {0.9-l3/2}
+ 6270n {0.9-l3/2} 6271n {0.9-l4/2} 6770n {0.9-l4/2} 6771n {0.9-l5/2} 7270n {0.9-l5/2} 7271n {0.9-l6/2}
+ 7770n {0.9-l6/2} 7771n {0.9-l7/2})

.control
set num_threads=1
set xtrtol=7
save v(vinp_src) v(vinn_src) v(clk) v(xdut.clkc) v(xdut.xcore.topp) v(xdut.xcore.topn)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 0.1n 8605n 0 0.1n
rusage everything
set wr_singlescale
set wr_vecnames
wrdata ripple.dat v(vinp_src) v(vinn_src) v(clk) v(xdut.clkc) v(xdut.xcore.topp) v(xdut.xcore.topn)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
quit
.endc
.end
