* the converter's pins behind the source impedances of its bench, for the whole-converter decks;
* each deck adds its supply sources vdda_src and vddd_src, its inputs vinp_src and vinn_src, pd_src,
* and the converter xdut on the pins

.include $ROOT/umasar.spice

* supplies and references
rdda vdda_src vdda 1
rddd vddd_src vddd 1
rssd vssd 0 1
vreft vreft_src 0 1.3
rreft vreft_src vreft 20
creft vreft 0 1p
vrefb vrefb_src 0 0.5
rrefb vrefb_src vrefb 20
crefb vrefb 0 1p
* VCM from a divider
vcm vcm_src 0 0.9
rcm vcm_src vcm 1k
ccm vcm 0 1p

* the array starts as a long power-down leaves it, every bottom plate on VCMB and the top
* plates tied to it; from the operating point with CLK low the plates would float at
* leakage levels until the first CLK edge clears the logic
.ic v(xdut.xcore.topp)=0.9 v(xdut.xcore.topn)=0.9
.ic v(xdut.xcore.bp8)=0.9 v(xdut.xcore.bp7)=0.9 v(xdut.xcore.bp6)=0.9 v(xdut.xcore.bp5)=0.9 v(xdut.xcore.bp4)=0.9 v(xdut.xcore.bp3)=0.9 v(xdut.xcore.bp2)=0.9 v(xdut.xcore.bp1)=0.9 v(xdut.xcore.bp0)=0.9
.ic v(xdut.xcore.bn8)=0.9 v(xdut.xcore.bn7)=0.9 v(xdut.xcore.bn6)=0.9 v(xdut.xcore.bn5)=0.9 v(xdut.xcore.bn4)=0.9 v(xdut.xcore.bn3)=0.9 v(xdut.xcore.bn2)=0.9 v(xdut.xcore.bn1)=0.9 v(xdut.xcore.bn0)=0.9

* input driver and multiplexer
rinp vinp_src vinp 500
cinp vinp 0 1p
rinn vinn_src vinn 500
cinn vinn 0 1p

* clock, power-down and delay setting
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n 249n 500n)
rclk clk_src clk 50
cclk clk 0 1p
rpd pd_src pd 50
vdly1 dly1_src 0 {dly1*vddd}
rdly1 dly1_src dly1 50
vdly0 dly0_src 0 {dly0*vddd}
rdly0 dly0_src dly0 50

* output loads
cl9 dout9 0 20f
cl8 dout8 0 20f
cl7 dout7 0 20f
cl6 dout6 0 20f
cl5 dout5 0 20f
cl4 dout4 0 20f
cl3 dout3 0 20f
cl2 dout2 0 20f
cl1 dout1 0 20f
cl0 dout0 0 20f
cldone done 0 20f

.options method=trap chgtol=1e-15 klu num_threads=1
