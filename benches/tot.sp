tot: DOUT's time over threshold against charge, uncut detector current
* ----------------------------------------------------------------------------
* tot.sp  time over a 2 fC threshold, detector current never cut
* ----------------------------------------------------------------------------
.include ip/bhidra_channel.spice
.include benches/detector.spice
.include benches/channel.inc
.include benches/static_pins.inc

.param noise_rms=0 vth=20m vth_at=0 hyst=1 search=0 code=32 charge=10f
Vsup     vdd   0     {vdd}
Vhalf    half  0     {vdd/2}
Xhit     tube  0     hit q={charge} td=50n tcut=1

.save v(dout) v(half) v(vbl) v(xch.so)
.options method=gear reltol=1e-4
.control

* trip point at idle, approached from the quiet side
dc vth 20m -20m -0.1m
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
echo "vth_v = $&vth_set" > tot.txt

foreach q 5f 20f 100f 500f
  alterparam charge = $q
  reset
  tran 1n 12u 0 20n
  meas tran on when v(dout)=v(half) rise=1
  meas tran off when v(dout)=v(half) fall=1
  let width = off - on
  echo "tot_$q = $&width" >> tot.txt
  set wave = so_{$q}.txt
  wrdata $wave v(xch.so) v(vbl) v(dout)
end
.endc
.end
