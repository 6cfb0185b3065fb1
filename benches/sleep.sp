sleep: VDDA current with PD high and CLK running

.include $ROOT/benches/bench_pins.spice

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
