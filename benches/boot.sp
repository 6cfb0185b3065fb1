umasar_boot bench: gate stress, on-resistance and gate-low flag
.options num_threads=1

vdda vdda 0 {vdd}
vpd pd 0 0
vclk clk 0 pulse(0 {vdd} 0 1n 1n 249n 500n)

* input steps change in the hold phase, two clock periods per level
vsrc src 0 pwl(0 0.5 0.8u 0.5 0.81u 0.7 1.8u 0.7 1.81u 0.9 2.8u 0.9 2.81u 1.1 3.8u 1.1 3.81u 1.3)
rsrc src vin 500
cvin vin 0 1p

vvcmb vcmb 0 0.9
xb vin top clk pd glow vcmb vdda 0 umasar_boot
ctop top 0 4.7p
cglow glow 0 5f

* first sampling phase from a top plate at ground, at the lowest and the highest level
.ic v(top)=0
vground ground 0 pwl(0 0 3.76u 0 3.77u {vdd} 3.97u {vdd} 3.98u 0)
sground top 0 ground 0 groundswitch
* 2 kohm: top reaches ground well before the sampling edge; through 10 ohm it fell
* at 20 V/ns, which no circuit of the converter does, and kicked the held gate below ground
.model groundswitch sw vt={vdd/2} vh=0.1 ron=2k roff=1e12

* 20 uA test current late in every sample phase, for the on-resistance
itest top 0 pulse(0 20u 120n 1n 1n 120n 500n)

.control
set num_threads=1
tran 0.1n 5u 0 0.01n
rusage everything

let vsup = v(vdda)[0]
let half = vsup/2

* gate to source, drain and body of every device
* the boosted gate is left out against the substrate: whenever g is above vdda the
* channels of msw, mni and mnpg are inverted and sit at vin
let st = 0
let st = max(st, vecmax(abs(v(pd) - v(xb.pdb))))
let st = max(st, vecmax(abs(v(pd) - v(vdda))))
let st = max(st, vecmax(abs(v(pd))))
let st = max(st, vecmax(abs(v(clk) - v(xb.sb))))
let st = max(st, vecmax(abs(v(clk) - v(vdda))))
let st = max(st, vecmax(abs(v(clk) - v(xb.na))))
let st = max(st, vecmax(abs(v(clk))))
let st = max(st, vecmax(abs(v(xb.na) - v(xb.pdb))))
let st = max(st, vecmax(abs(v(xb.pdb))))
let st = max(st, vecmax(abs(v(xb.pdb) - v(xb.sb))))
let st = max(st, vecmax(abs(v(vdda) - v(xb.pdb))))
let st = max(st, vecmax(abs(v(xb.s) - v(xb.sb))))
let st = max(st, vecmax(abs(v(vdda) - v(xb.sb))))
let st = max(st, vecmax(abs(v(xb.sb))))
let st = max(st, vecmax(abs(v(xb.s) - v(xb.sbb))))
let st = max(st, vecmax(abs(v(vdda) - v(xb.s))))
let st = max(st, vecmax(abs(v(xb.s))))
let st = max(st, vecmax(abs(v(xb.s) - v(xb.sd1))))
let st = max(st, vecmax(abs(v(xb.sd) - v(xb.sd1))))
let st = max(st, vecmax(abs(v(vdda) - v(xb.sd1))))
let st = max(st, vecmax(abs(v(xb.sd1))))
let st = max(st, vecmax(abs(v(xb.cbg) - v(xb.s))))
let st = max(st, vecmax(abs(v(xb.nb) - v(xb.s))))
let st = max(st, vecmax(abs(v(xb.nb) - v(xb.sd))))
let st = max(st, vecmax(abs(v(xb.sd))))
let st = max(st, vecmax(abs(v(xb.cbg) - v(xb.sd))))
let st = max(st, vecmax(abs(v(vdda) - v(xb.sd))))
let st = max(st, vecmax(abs(v(xb.p) - v(xb.s))))
let st = max(st, vecmax(abs(v(xb.cb) - v(xb.s))))
let st = max(st, vecmax(abs(v(xb.g) - v(xb.p))))
let st = max(st, vecmax(abs(v(xb.cb) - v(xb.g))))
let st = max(st, vecmax(abs(v(xb.ct) - v(xb.p))))
let st = max(st, vecmax(abs(v(xb.ct) - v(xb.g))))
let st = max(st, vecmax(abs(v(vdda) - v(xb.g))))
let st = max(st, vecmax(abs(v(xb.cb) - v(xb.cbg))))
let st = max(st, vecmax(abs(v(xb.cbg))))
let st = max(st, vecmax(abs(v(vin) - v(xb.g))))
let st = max(st, vecmax(abs(v(vdda) - v(xb.y))))
let st = max(st, vecmax(abs(v(vdda))))
let st = max(st, vecmax(abs(v(xb.sbb) - v(xb.y))))
let st = max(st, vecmax(abs(v(xb.sbb))))
let st = max(st, vecmax(abs(v(top) - v(xb.g))))
let st = max(st, vecmax(abs(v(pd) - v(top))))
let st = max(st, vecmax(abs(v(pd) - v(vcmb))))
let st = max(st, vecmax(abs(v(vcmb) - v(xb.pdb))))
let st = max(st, vecmax(abs(v(top) - v(xb.pdb))))
let st = max(st, vecmax(abs(v(xb.ln) - v(xb.s))))
let st = max(st, vecmax(abs(v(xb.gln) - v(xb.y))))
let st = max(st, vecmax(abs(v(xb.ln) - v(xb.y))))
let st = max(st, vecmax(abs(v(xb.gln) - v(xb.s))))
let st = max(st, vecmax(abs(v(xb.y))))
let st = max(st, vecmax(abs(v(xb.glb) - v(xb.gln))))
let st = max(st, vecmax(abs(v(vdda) - v(xb.gln))))
let st = max(st, vecmax(abs(v(xb.gln))))
let st = max(st, vecmax(abs(v(glow) - v(xb.glb))))
let st = max(st, vecmax(abs(v(vdda) - v(xb.glb))))
let st = max(st, vecmax(abs(v(xb.glb))))
let stress_ratio = st/vsup

* the boosted path alone: devices with their gate on g, ct or p, or a terminal on g, ct, cb or p
let bst = 0
let bst = max(bst, vecmax(abs(v(top) - v(xb.g))))
let bst = max(bst, vecmax(abs(v(vin) - v(xb.g))))
let bst = max(bst, vecmax(abs(v(xb.cb) - v(xb.g))))
let bst = max(bst, vecmax(abs(v(xb.g) - v(xb.p))))
let bst = max(bst, vecmax(abs(v(xb.ct) - v(xb.p))))
let bst = max(bst, vecmax(abs(v(xb.ct) - v(xb.g))))
let bst = max(bst, vecmax(abs(v(vdda) - v(xb.g))))
let bst = max(bst, vecmax(abs(v(vdda) - v(xb.y))))
let bst = max(bst, vecmax(abs(v(vdda))))
let bst = max(bst, vecmax(abs(v(xb.p) - v(xb.s))))
let bst = max(bst, vecmax(abs(v(xb.cb) - v(xb.s))))
let bst = max(bst, vecmax(abs(v(xb.s))))
let bst = max(bst, vecmax(abs(v(vdda) - v(xb.s))))
let bst = max(bst, vecmax(abs(v(xb.cb) - v(xb.cbg))))
let bst = max(bst, vecmax(abs(v(xb.cbg))))
let boost_stress_ratio = bst/vsup

* on-resistance in the second sample phase of every input level
let dv = v(vin) - v(top)
let ron_max_ohm = 0
let t_glow_ns = 0
let level = 0
while level < 5
  let start = (2*level + 1)*500e-9
  let tbase = start + 110e-9
  let tload = start + 235e-9
  let dbase = -1
  let dload = 1
  meas tran dbase find dv at=$&tbase
  meas tran dload find dv at=$&tload
  let ron = (dload - dbase)/20e-6
  let ron_max_ohm = max(ron_max_ohm, ron)
  let tfall = start + 240e-9
  let tg = 1
  meas tran tg trig v(clk) val=$&half fall=1 td=$&tfall targ v(glow) val=$&half rise=1 td=$&tfall
  let t_glow_ns = max(t_glow_ns, tg*1e9)
  let level = level + 1
end

let iavg = 1
meas tran iavg avg i(vdda) from=1u to=5u
let ivdda_avg_ua = -iavg*1e6

echo "stress_ratio = $&stress_ratio"
echo "boost_stress_ratio = $&boost_stress_ratio"
echo "ron_max_ohm = $&ron_max_ohm"
echo "t_glow_ns = $&t_glow_ns"
echo "ivdda_avg_ua = $&ivdda_avg_ua"
.endc
.end
