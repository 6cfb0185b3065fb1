comp_check: strongarm resolve and reset times, decision sign at +-0.2 mV a side, and the nominal threshold

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0
vpd pd 0 0

* clock at 20 MHz, first rise at 10 ns
vclk clkc 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)

* differential input about the 0.9 V common mode, changed during precharge
* decisions 0 to 7 alternate in pairs at +-0.4 mV, decisions 8 to 47 ramp from -300 to +300 uV
vdiff diff 0 pwl(0 0.4m 97.5n 0.4m 97.6n -0.4m 197.5n -0.4m 197.6n 0.4m 297.5n 0.4m 297.6n -0.4m
+ 397.5n -0.4m 397.6n -0.3m 410n -0.3m 2360n 0.3m)
vcm cm 0 0.9
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

xcomp inp inn clkc pd outp outn rdy vdda vssa umasar_comp

* each output drives one buffer of the logic (1.6 to 1.9 fF) and its wire, rdy the delay cell
cp outp 0 5f
cn outn 0 5f
cr rdy 0 20f

.options num_threads=1
.save v(vdda) v(clkc) v(rdy) v(outp) v(outn) v(diff)
.tran 10p 2410n

.control
set num_threads=1
run

* the deck has no access to vdd here, so take the threshold from the supply
let vsupply = 0
meas tran vsupply avg v(vdda) from=1n to=5n
let half = vsupply / 2

* resolve, reset and sign over the alternating decisions
compose positive values 1 1 0 0 1 1 0 0
let count = 8
let worst_resolve = 0
let worst_reset = 0
let correct = 0
let k = 0
while k < count
  let start = 10n + k * 50n - 1n
  let sample = 10n + k * 50n + 20n

  * a failed measurement keeps the large preset value
  let tres = 1
  let trst = 1
  meas tran tres trig v(clkc) val=$&half td=$&start rise=1 targ v(rdy) val=$&half td=$&start rise=1
  meas tran trst trig v(clkc) val=$&half td=$&start fall=1 targ v(rdy) val=$&half td=$&start fall=1
  if tres > worst_resolve
    let worst_resolve = tres
  end
  if trst > worst_reset
    let worst_reset = trst
  end

  let vp = -1
  let vn = -1
  meas tran vp find v(outp) at=$&sample
  meas tran vn find v(outn) at=$&sample
  let s = positive[k]
  if s > 0.5
    if vn < half
      if vp > half
        let correct = correct + 1
      end
    end
  else
    if vp < half
      if vn > half
        let correct = correct + 1
      end
    end
  end
  let k = k + 1
end

* threshold between the last low decision of the ramp and the first high one after it
let last_low = -1
let first_high = -1
let low_input = 0
let high_input = 0
let k = 8
while k < 48
  let integrate = 10n + k * 50n + 0.5n
  let sample = 10n + k * 50n + 20n
  let vd = 1
  let vp = -1
  let vn = -1
  meas tran vd find v(diff) at=$&integrate
  meas tran vp find v(outp) at=$&sample
  meas tran vn find v(outn) at=$&sample
  if vp < half
    if vn > half
      let last_low = k
      let low_input = vd
      let first_high = -1
    end
  end
  if vp > half
    if vn < half
      if first_high < 0
        let first_high = k
        let high_input = vd
      end
    end
  end
  let k = k + 1
end

let errors = count - correct
let t_resolve_ns = worst_resolve * 1e9
let t_reset_ns = worst_reset * 1e9
echo "t_resolve_ns = $&t_resolve_ns"
echo "t_reset_ns = $&t_reset_ns"
echo "sign_errors = $&errors"

* no figure, so a failed row, when the ramp holds no low-to-high flip
if last_low >= 0
  if first_high > last_low
    let threshold_uv = (low_input + high_input) / 2 * 1e6
    echo "threshold_uv = $&threshold_uv"
  end
end
rusage everything
* else batch mode runs the transient a second time
quit
.endc
.end
