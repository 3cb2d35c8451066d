* gated comparator: time-gated decisions on the quench node of a firing SPAD

.param vdd=1.2 vref=0.7 overdrive=0.01 cload=5f tedge=50p tgate=4n
* the control section sets the gate edge tclk and the firing tfire, both at half supply, for every run
.param tclk=1n tfire=1.3n tarm=0.3n
.param ramp={tedge/0.8}

.include $ROOT/benches/spad.sp

xspad k trig arm_b quench vdd 0 spad_pixel
xdut k inn clk outp outn vdd 0 gated_comparator
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {tclk - ramp/2} {ramp} {ramp} {tgate/2 - ramp} {tgate})
vinn inn 0 {vref}
varm arm_b 0 pwl(0 0 {tarm} 0 {tarm + ramp} {vdd})
vquench quench 0 0
vtrig trig 0 pwl(0 0 {tfire - 5p} 0 {tfire + 5p} {vdd})
cp outp 0 {cload}
cn outn 0 {cload}

.control
set num_threads=1
* search and sweep vectors live in the constant plot, which every later plot can see
let fire = 1.3e-9
let lo = -100e-12
let hi = 800e-12
let lo_cross = 0
let hi_cross = 0
let aperture = 0
let k = 0
let lag = 0
let offset = 0
let edge_at = 0
let stop = 0
let sample_at = 0
let read_at = 0
let follows = 0
let high = 0

* aperture search over the lag of the firing after the gate edge
* A decision that follows the fall reads low (OUTP below OUTN).
while const.k < 12
  if const.k = 0
    let const.lag = const.lo
  else
    if const.k = 1
      let const.lag = const.hi
    else
      let const.lag = (const.lo + const.hi) / 2
    end
  end
  let const.edge_at = const.fire - const.lag
  let const.stop = const.edge_at + 1.95e-9
  let const.read_at = const.edge_at + 1.9e-9
  alterparam tclk = $&const.edge_at
  alterparam tfire = $&const.fire
  reset
  tran 5p $&const.stop
  let half = v(vdd)[0] / 2
  let threshold = v(inn)[0]
  meas tran edge when v(clk)=$&half rise=1
  meas tran fired when v(trig)=$&half rise=1
  meas tran cross when v(k)=$&threshold fall=1
  meas tran vp find v(outp) at=$&const.read_at
  meas tran vn find v(outn) at=$&const.read_at
  let const.follows = vp lt vn
  echo "$&const.k $&const.lag $&edge $&fired $&cross $&vp $&vn $&const.follows" >> gating_aperture.dat
  if const.k = 0
    let const.lo_cross = cross - edge
  end
  if const.k = 1
    let const.hi_cross = cross - edge
  end
  if const.k > 1
    if const.follows
      let const.lo = const.lag
      let const.lo_cross = cross - edge
    else
      let const.hi = const.lag
      let const.hi_cross = cross - edge
    end
  end
  let const.k = const.k + 1
end
let const.aperture = (const.lo_cross + const.hi_cross) / 2

* sweep of 60 gate edges, each judged at the edge plus the aperture
* The edges are 2.5 ps apart from 120 ps to 20 ps before the firing, where every corner's aperture lies,
* and 50 ps apart elsewhere from 800 ps before the firing to 200 ps after it.
let const.k = 0
while const.k < 60
  if const.k < 14
    let const.offset = -800e-12 + const.k * 50e-12
  else
    if const.k < 55
      let const.offset = -120e-12 + (const.k - 14) * 2.5e-12
    else
      let const.offset = (const.k - 55) * 50e-12
    end
  end
  let const.edge_at = const.fire + const.offset
  let const.stop = const.edge_at + 1.95e-9
  let const.read_at = const.edge_at + 1.9e-9
  alterparam tclk = $&const.edge_at
  alterparam tfire = $&const.fire
  reset
  tran 5p $&const.stop
  let half = v(vdd)[0] / 2
  meas tran edge when v(clk)=$&half rise=1
  meas tran fired when v(trig)=$&half rise=1
  let const.sample_at = edge + const.aperture
  meas tran level find v(k) at=$&const.sample_at
  meas tran vp find v(outp) at=$&const.read_at
  meas tran vn find v(outn) at=$&const.read_at
  let const.high = vn lt vp
  echo "$&const.k $&edge $&fired $&const.sample_at $&level $&vp $&vn $&const.high" >> gating_edges.dat
  let const.k = const.k + 1
end
.endc
.end
