comp_noise: input-referred noise of the strongarm comparator in its integration phase, an estimate from .noise

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0
vpd pd 0 0

* a transient comparator gives the integration window and the nodes' state at its end
vclk clkc 0 pulse(0 {vdd} 2n 100p 100p 24.9n 50n)
vinp inp 0 0.9
vinn inn 0 0.9
xcomp inp inn clkc pd outp outn rdy vdda vssa umasar_comp
cp outp 0 5f
cn outn 0 5f
cr rdy 0 20f

* a second comparator, off during the transient, is held at that state for .noise
* its integrating nodes (sn, sp) and latch nodes (xn, xp) are pinned through 1 MH inductors,
* which hold the dc state of the window's end but leave every node free in the noise band
vsupply supply 0 0
vclock clock 0 0
vnoisep noisep 0 dc 0 ac 1
vnoisen noisen 0 0
xhold noisep noisen clock pd holdp holdn holdr supply vssa umasar_comp
chp holdp 0 5f
chn holdn 0 5f
chr holdr 0 20f
lsn xhold.sn holdsn 1e6
lsp xhold.sp holdsp 1e6
lxn xhold.xn holdxn 1e6
lxp xhold.xp holdxp 1e6
vsn holdsn 0 0
vsp holdsp 0 0
vxn holdxn 0 0
vxp holdxp 0 0

* klu breaks .noise
.options num_threads=1 sparse

.control
set num_threads=1
tran 5p 5n

* window from the clkc rise until the latch nodes leave their precharge by 0.1 V
* ending where the latch nmos take over, not where the pmos do, shortens the window,
* so the estimate errs high
let supply_level = 0
let clock_time = 0
let window_end = 0
meas tran supply_level avg v(vdda) from=0.5n to=1.5n
let half = supply_level / 2
let edge = supply_level - 0.1
meas tran clock_time when v(clkc)=$&half rise=1
meas tran window_end when v(xcomp.xn)=$&edge fall=1
let window = window_end - clock_time
set window = $&window

let source_level = 0
let latch_level = 0
meas tran source_level find v(xcomp.sn) at=$&window_end
meas tran latch_level find v(xcomp.xn) at=$&window_end

* hold the second comparator at that state
alter vsupply dc = $&supply_level
alter vclock dc = $&supply_level
alter vnoisep dc = 0.9
alter vnoisen dc = 0.9
alter vsn dc = $&source_level
alter vsp dc = $&source_level
alter vxn dc = $&latch_level
alter vxp dc = $&latch_level
noise v(xhold.sn, xhold.sp) vnoisep dec 100 100 100g

* integration over the window is a boxcar, |H|^2 = sinc^2(pi f T), noise bandwidth 1/(2 T)
* the sweep starts at 100 Hz, about the bin width of the model's 2^14-point record at 2 MS/s,
* so the flicker noise above it is counted as well
setplot noise1
let f = frequency
let x = pi * f * $window
let weighted = inoise_spectrum^2 * (sin(x) / x)^2
let n = length(f)
let area = (weighted[1,n-1] + weighted[0,n-2]) / 2 * (f[1,n-1] - f[0,n-2])
let noise_uv = sqrt(mean(area) * (n - 1)) * 1e6

* thermal floor alone, at 1 GHz
let floor = inoise_spectrum[n-201]
let floor_uv = floor / sqrt(2 * $window) * 1e6
let t_int_ns = $window * 1e9
echo "t_int_ns = $&t_int_ns"
echo "noise_floor_uv = $&floor_uv"
echo "noise_uv = $&noise_uv"
rusage everything
* else batch mode runs the analyses a second time
quit
.endc
.end
