tail: shaper output after a 100 fC hit
* ----------------------------------------------------------------------------
* tail.sp  SO's return to baseline after 100 fC
* ----------------------------------------------------------------------------
.include ip/bhidra_channel.spice
.include benches/detector.spice
.include benches/channel.inc
.include benches/static_pins.inc

.param noise_rms=0 vth=5m vth_at=0 hyst=1 search=0 code=32
Vsup     vdd   0     {vdd}
Xhit     tube  0     hit q=100f td=50n

* direct iterations fail on the whole channel, so stepping starts at once
.options method=gear reltol=1e-4 noopiter gminsteps=1
.control
tran 0.1n 450n 0 0.5n
wrdata tail.txt v(xch.so) v(vbl)
.endc
.end
