linearity: shaper peak at 100 fC against 10 fC
* ----------------------------------------------------------------------------
* linearity.sp  SO peaks at 10 fC and 100 fC
* ----------------------------------------------------------------------------
.include ip/bhidra_channel.spice
.include benches/detector.spice
.include benches/channel.inc
.include benches/static_pins.inc

.param noise_rms=0 vth=5m vth_at=0 hyst=1 search=0 code=32 charge=10f
Vsup     vdd   0     {vdd}
Xhit     tube  0     hit q={charge} td=50n

* direct iterations fail on the whole channel, so stepping starts at once
.options method=gear reltol=1e-4 noopiter gminsteps=1
.control
tran 0.1n 300n 0 0.5n
wrdata small.txt v(xch.so) v(vbl)
alterparam charge = 100f
reset
tran 0.1n 300n 0 0.5n
wrdata large.txt v(xch.so) v(vbl)
.endc
.end
