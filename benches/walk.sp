walk: output delay from 5 fC to 500 fC at a 2 fC threshold
* ----------------------------------------------------------------------------
* walk.sp  OUT's delay over charge at a 2 fC threshold
* ----------------------------------------------------------------------------
.include ip/bhidra_channel.spice
.include benches/detector.spice
.include benches/channel.inc
.include benches/static_pins.inc

.param noise_rms=0 vth=20m vth_at=0 hyst=1 search=0 code=32 charge=10f
Vsup     vdd   0     {vdd}
Vhalf    half  0     {vdd/2}
Xhit     tube  0     hit q={charge} td=50n

.save v(dout) v(half) v(out) v(vbl) v(xch.so)
* Stepping starts at once, because the direct iterations fail on the whole
* channel (design note 4.5). Other option sets lost the delay runs'
* operating point at ss_cold, and the trip sweep's first point there needs
* the longer DC iteration limit (design note 4.4).
.options method=gear reltol=1e-4 rshunt=1e12 itl1=500 itl2=500 noopiter gminsteps=1
.control

* trip point at idle, approached from the quiet side
dc vth 20m -20m -0.05m
meas dc vtrip find v-sweep when v(dout)=v(half) cross=1
set trip = "$&vtrip"

* charge gain from 10 fC
tran 0.1n 200n 0 0.5n
let distance = v(vbl) - v(xch.so)
meas tran base avg distance from=10n to=45n
meas tran peak max distance from=50n to=200n
let gain_v_fc = (peak - base) / 10

* threshold at 2 fC above the trip point
let vth_set = $trip + 2 * gain_v_fc
alterparam vth = $&vth_set
echo "vth_v = $&vth_set" > walk.txt
echo "trip_v = $trip" >> walk.txt
echo "gain_v_fc = $&gain_v_fc" >> walk.txt

foreach q 5f 10f 20f 50f 100f 200f 500f
  alterparam charge = $q
  reset
  tran 0.2n 150n 0 0.5n
  let tout = 0
  meas tran tout when v(out)=v(half) rise=1
  let delay = tout - 50n
  echo "delay_$q = $&delay" >> walk.txt
end
.endc
.end
