decide: a slow MSB decision and small last residues, converted by the gates and the co-simulated logic side by side

* inputs in LSB of the nominal 1.6 V differential full scale, a quarter LSB above codes 512, 341 and 682
.param lsb={1.6/1024}
.param l0={0.25*lsb} l1={(341-512+0.25)*lsb} l2={(682-512+0.25)*lsb}
.param dly1=0 dly0=1

.include $ROOT/umasar.spice
.include $ROOT/benches/umasar_gates.spice

* ideal sources shared by both converters
vdda vdda_src 0 {vdd}
vddd vddd_src 0 {vddd}
vreft vreft_src 0 1.3
vrefb vrefb_src 0 0.5
vcm vcm_src 0 0.9
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n 249n 500n)
vdly1 dly1_src 0 {dly1*vddd}
vdly0 dly0_src 0 {dly0*vddd}
* PD stays low from the operating point and the first conversion counts; the release of PD is left to wake
vpd pd_src 0 0

* each level is applied 20 ns after the previous sampling edge
vinp vinp_src 0 pwl(0 {0.9+l0/2} 270n {0.9+l0/2} 271n {0.9+l1/2} 770n {0.9+l1/2} 771n {0.9+l2/2})
vinn vinn_src 0 pwl(0 {0.9-l0/2} 270n {0.9-l0/2} 271n {0.9-l1/2} 770n {0.9-l1/2} 771n {0.9-l2/2})

* gates converter behind its own copy of the bench impedances
rdda_g vdda_src vdda_g 1
rddd_g vddd_src vddd_g 1
rssd_g vssd_g 0 1
rreft_g vreft_src vreft_g 20
creft_g vreft_g 0 1p
rrefb_g vrefb_src vrefb_g 20
crefb_g vrefb_g 0 1p
rcm_g vcm_src vcm_g 1k
ccm_g vcm_g 0 1p
rinp_g vinp_src vinp_g 500
cinp_g vinp_g 0 1p
rinn_g vinn_src vinn_g 500
cinn_g vinn_g 0 1p
rclk_g clk_src clk_g 50
cclk_g clk_g 0 1p
rpd_g pd_src pd_g 50
rdly1_g dly1_src dly1_g 50
rdly0_g dly0_src dly0_g 50
xgates vdda_g 0 vddd_g vssd_g vinp_g vinn_g vreft_g vcm_g vrefb_g clk_g pd_g dly1_g dly0_g
+ dout9_g dout8_g dout7_g dout6_g dout5_g dout4_g dout3_g dout2_g dout1_g dout0_g done_g umasar_gates
cl9_g dout9_g 0 20f
cl8_g dout8_g 0 20f
cl7_g dout7_g 0 20f
cl6_g dout6_g 0 20f
cl5_g dout5_g 0 20f
cl4_g dout4_g 0 20f
cl3_g dout3_g 0 20f
cl2_g dout2_g 0 20f
cl1_g dout1_g 0 20f
cl0_g dout0_g 0 20f
cldone_g done_g 0 20f

* co-simulated converter behind its own copy of the bench impedances
rdda_c vdda_src vdda_c 1
rddd_c vddd_src vddd_c 1
rssd_c vssd_c 0 1
rreft_c vreft_src vreft_c 20
creft_c vreft_c 0 1p
rrefb_c vrefb_src vrefb_c 20
crefb_c vrefb_c 0 1p
rcm_c vcm_src vcm_c 1k
ccm_c vcm_c 0 1p
rinp_c vinp_src vinp_c 500
cinp_c vinp_c 0 1p
rinn_c vinn_src vinn_c 500
cinn_c vinn_c 0 1p
rclk_c clk_src clk_c 50
cclk_c clk_c 0 1p
rpd_c pd_src pd_c 50
rdly1_c dly1_src dly1_c 50
rdly0_c dly0_src dly0_c 50
xcosim vdda_c 0 vddd_c vssd_c vinp_c vinn_c vreft_c vcm_c vrefb_c clk_c pd_c dly1_c dly0_c
+ dout9_c dout8_c dout7_c dout6_c dout5_c dout4_c dout3_c dout2_c dout1_c dout0_c done_c umasar
cl9_c dout9_c 0 20f
cl8_c dout8_c 0 20f
cl7_c dout7_c 0 20f
cl6_c dout6_c 0 20f
cl5_c dout5_c 0 20f
cl4_c dout4_c 0 20f
cl3_c dout3_c 0 20f
cl2_c dout2_c 0 20f
cl1_c dout1_c 0 20f
cl0_c dout0_c 0 20f
cldone_c done_c 0 20f

* both arrays start as a long power-down leaves them, every bottom plate on VCMB and the top
* plates tied to it; from the operating point with CLK low the plates would float at
* leakage levels until the first CLK edge clears the logic
.ic v(xgates.xcore.topp)=0.9 v(xgates.xcore.topn)=0.9
.ic v(xgates.xcore.bp8)=0.9 v(xgates.xcore.bp7)=0.9 v(xgates.xcore.bp6)=0.9 v(xgates.xcore.bp5)=0.9 v(xgates.xcore.bp4)=0.9 v(xgates.xcore.bp3)=0.9 v(xgates.xcore.bp2)=0.9 v(xgates.xcore.bp1)=0.9 v(xgates.xcore.bp0)=0.9
.ic v(xgates.xcore.bn8)=0.9 v(xgates.xcore.bn7)=0.9 v(xgates.xcore.bn6)=0.9 v(xgates.xcore.bn5)=0.9 v(xgates.xcore.bn4)=0.9 v(xgates.xcore.bn3)=0.9 v(xgates.xcore.bn2)=0.9 v(xgates.xcore.bn1)=0.9 v(xgates.xcore.bn0)=0.9
.ic v(xcosim.xcore.topp)=0.9 v(xcosim.xcore.topn)=0.9
.ic v(xcosim.xcore.bp8)=0.9 v(xcosim.xcore.bp7)=0.9 v(xcosim.xcore.bp6)=0.9 v(xcosim.xcore.bp5)=0.9 v(xcosim.xcore.bp4)=0.9 v(xcosim.xcore.bp3)=0.9 v(xcosim.xcore.bp2)=0.9 v(xcosim.xcore.bp1)=0.9 v(xcosim.xcore.bp0)=0.9
.ic v(xcosim.xcore.bn8)=0.9 v(xcosim.xcore.bn7)=0.9 v(xcosim.xcore.bn6)=0.9 v(xcosim.xcore.bn5)=0.9 v(xcosim.xcore.bn4)=0.9 v(xcosim.xcore.bn3)=0.9 v(xcosim.xcore.bn2)=0.9 v(xcosim.xcore.bn1)=0.9 v(xcosim.xcore.bn0)=0.9

.options method=trap chgtol=1e-15 klu num_threads=1

.control
set num_threads=1
set xtrtol=7
save v(clk_g) v(done_g) v(xgates.rdy) v(xgates.stb) v(xgates.clkc) v(xgates.outp) v(xgates.outn)
+ v(xgates.xsar.strobe)
+ v(xgates.xcore.bp8) v(xgates.xcore.bn8)
+ v(dout9_g) v(dout8_g) v(dout7_g) v(dout6_g) v(dout5_g) v(dout4_g) v(dout3_g) v(dout2_g) v(dout1_g) v(dout0_g)
+ v(clk_c) v(done_c) v(xcosim.rdy) v(xcosim.stb) v(xcosim.clkc) v(xcosim.xcore.bp8) v(xcosim.xcore.bn8)
+ v(dout9_c) v(dout8_c) v(dout7_c) v(dout6_c) v(dout5_c) v(dout4_c) v(dout3_c) v(dout2_c) v(dout1_c) v(dout0_c)
tran 0.1n 1605n 0 0.1n
rusage everything
set wr_singlescale
set wr_vecnames
wrdata decide.dat v(clk_g) v(done_g) v(xgates.rdy) v(xgates.stb) v(xgates.clkc) v(xgates.outp) v(xgates.outn)
+ v(xgates.xsar.strobe)
+ v(xgates.xcore.bp8) v(xgates.xcore.bn8)
+ v(dout9_g) v(dout8_g) v(dout7_g) v(dout6_g) v(dout5_g) v(dout4_g) v(dout3_g) v(dout2_g) v(dout1_g) v(dout0_g)
+ v(clk_c) v(done_c) v(xcosim.rdy) v(xcosim.stb) v(xcosim.clkc) v(xcosim.xcore.bp8) v(xcosim.xcore.bn8)
+ v(dout9_c) v(dout8_c) v(dout7_c) v(dout6_c) v(dout5_c) v(dout4_c) v(dout3_c) v(dout2_c) v(dout1_c) v(dout0_c)
quit
.endc
.end
