comp_check: strongarm resolve and reset times and decision sign at +-0.2 mV a side

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0
vpd pd 0 0

* clock at 20 MHz, first rise at 10 ns
vclk clkc 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)

* inputs flip sign every second decision, during precharge
vinp inp 0 pulse(0.9002 0.8998 97.5n 100p 100p 99.9n 200n)
vinn inn 0 pulse(0.8998 0.9002 97.5n 100p 100p 99.9n 200n)

xcomp inp inn clkc pd outp outn rdy vdda vssa umasar_comp
cp outp 0 20f
cn outn 0 20f
cr rdy 0 20f

.options num_threads=1
.tran 10p 410n

.control
set num_threads=1
run

* the deck has no access to vdd here, so take the threshold from the supply
let vsupply = 0
meas tran vsupply avg v(vdda) from=1n to=5n
let half = vsupply / 2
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

let errors = count - correct
let t_resolve_ns = worst_resolve * 1e9
let t_reset_ns = worst_reset * 1e9
echo "t_resolve_ns = $&t_resolve_ns"
echo "t_reset_ns = $&t_reset_ns"
echo "sign_errors = $&errors"
* else batch mode runs the transient a second time
quit
.endc
.end
