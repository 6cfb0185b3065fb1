power: supply and reference power of the gates view over four conversions of a near-Nyquist sine

.include $ROOT/benches/umasar_gates.spice
.include $ROOT/benches/bench_pins.spice
xdut vdda 0 vddd vssd vinp vinn vreft vcm vrefb clk pd dly1 dly0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done umasar_gates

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
