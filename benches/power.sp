power: supply and reference power of the gates view over four conversions of a near-Nyquist sine

.include $ROOT/umasar.spice
.include $ROOT/benches/umasar_gates.spice

* the pins of the bench around the gates view, with the impedances of bench_pins.spice
rdda vdda_src vdda 1
rddd vddd_src vddd 1
rssd vssd 0 1
vreft vreft_src 0 1.3
rreft vreft_src vreft 20
creft vreft 0 1p
vrefb vrefb_src 0 0.5
rrefb vrefb_src vrefb 20
crefb vrefb 0 1p
vcm vcm_src 0 0.9
rcm vcm_src vcm 1k
ccm vcm 0 1p
rinp vinp_src vinp 500
cinp vinp 0 1p
rinn vinn_src vinn 500
cinn vinn 0 1p
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n 249n 500n)
rclk clk_src clk 50
cclk clk 0 1p
rpd pd_src pd 50
vdly1 dly1_src 0 {dly1*vddd}
rdly1 dly1_src dly1 50
vdly0 dly0_src 0 {dly0*vddd}
rdly0 dly0_src dly0 50

xdut vdda 0 vddd vssd vinp vinn vreft vcm vrefb clk pd dly1 dly0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done umasar_gates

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

* 1.56 V differential amplitude at 31/64 of the sample rate
vinp vinp_src 0 sin(0.9 0.78 968750)
vinn vinn_src 0 sin(0.9 -0.78 968750)
.param dly1=0 dly0=1
vpd pd_src 0 0
vdda vdda_src 0 {vdd}
vddd vddd_src 0 {vddd}

.control
set num_threads=1
set xtrtol=7
save i(vdda) i(vreft) i(vrefb) i(vcm) i(vddd) v(vdda_src) v(vddd_src)
* with a 1 ns step the reference currents ring and read about ten times high
tran 0.1n 2605n 0 0.2n
rusage everything

* by magnitude, so returned charge earns no credit; four conversions after the lead
let p_vdda = abs(i(vdda)) * v(vdda_src)
let p_vreft = abs(i(vreft)) * 1.3
let p_vrefb = abs(i(vrefb)) * 0.5
let p_vcm = abs(i(vcm)) * 0.9
let p_vddd = abs(i(vddd)) * v(vddd_src)
meas tran w_vdda avg p_vdda from=500n to=2500n
meas tran w_vreft avg p_vreft from=500n to=2500n
meas tran w_vrefb avg p_vrefb from=500n to=2500n
meas tran w_vcm avg p_vcm from=500n to=2500n
meas tran w_vddd avg p_vddd from=500n to=2500n
let p_analog_uw = (w_vdda + w_vreft + w_vrefb + w_vcm) * 1e6
let p_logic_uw = w_vddd * 1e6
echo "p_analog_uw = $&p_analog_uw"
echo "p_logic_uw = $&p_logic_uw"
quit
.endc
.end
