convert: eleven DC inputs across and beyond the full scale, codes, settling and decisions

* nine inputs in equal steps over 0.95 of the nominal 0.8 V full scale, one 5 % beyond each end
.param l0=-0.84 l1=-0.76 l2=-0.57 l3=-0.38 l4=-0.19 l5=0 l6=0.19 l7=0.38 l8=0.57 l9=0.76 l10=0.84

.include $ROOT/benches/bench_pins.spice
xdut vdda 0 vddd vssd vinp vinn vreft vcm vrefb clk pd dly1 dly0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done umasar

* each level is applied 20 ns after the previous sampling edge
vinp vinp_src 0 pwl(0 {0.9+l0/2} 270n {0.9+l0/2} 271n {0.9+l1/2} 770n {0.9+l1/2} 771n {0.9+l2/2}
+ 1270n {0.9+l2/2} 1271n {0.9+l3/2} 1770n {0.9+l3/2} 1771n {0.9+l4/2} 2270n {0.9+l4/2} 2271n {0.9+l5/2}
+ 2770n {0.9+l5/2} 2771n {0.9+l6/2} 3270n {0.9+l6/2} 3271n {0.9+l7/2} 3770n {0.9+l7/2} 3771n {0.9+l8/2}
+ 4270n {0.9+l8/2} 4271n {0.9+l9/2} 4770n {0.9+l9/2} 4771n {0.9+l10/2})
vinn vinn_src 0 pwl(0 {0.9-l0/2} 270n {0.9-l0/2} 271n {0.9-l1/2} 770n {0.9-l1/2} 771n {0.9-l2/2}
+ 1270n {0.9-l2/2} 1271n {0.9-l3/2} 1770n {0.9-l3/2} 1771n {0.9-l4/2} 2270n {0.9-l4/2} 2271n {0.9-l5/2}
+ 2770n {0.9-l5/2} 2771n {0.9-l6/2} 3270n {0.9-l6/2} 3271n {0.9-l7/2} 3770n {0.9-l7/2} 3771n {0.9-l8/2}
+ 4270n {0.9-l8/2} 4271n {0.9-l9/2} 4770n {0.9-l9/2} 4771n {0.9-l10/2})
.param dly1=0 dly0=1
vpd pd_src 0 0
vdda vdda_src 0 {vdd}
vddd vddd_src 0 {vddd}

.control
set num_threads=1
set xtrtol=7
save v(vinp_src) v(vinn_src) v(xdut.xcore.vcmb) v(vcm) v(clk) v(done) v(xdut.clkc) v(xdut.rdy) v(xdut.xcore.topp) v(xdut.xcore.topn) v(xdut.xcore.bp8) v(xdut.xcore.bn8)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 0.1n 5605n 0 0.1n
rusage everything
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(vinp_src) v(vinn_src) v(xdut.xcore.vcmb) v(vcm) v(clk) v(done) v(xdut.clkc) v(xdut.rdy) v(xdut.xcore.topp) v(xdut.xcore.topn) v(xdut.xcore.bp8) v(xdut.xcore.bn8)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
quit
.endc
.end
