enc: noise at the shaper output over the charge gain
* ----------------------------------------------------------------------------
* enc.sp  ENC at 10 pF from .noise and a 10 fC pulse
* ----------------------------------------------------------------------------
.include ip/bhidra_channel.spice
.include benches/detector.spice
.include benches/channel.inc
.include benches/static_pins.inc

.param noise_rms=0 vth=5m vth_at=0 hyst=1 search=0 code=32
Vsup     vdd   0     {vdd}
Xhit     tube  0     hit q=10f td=50n
Inoise   tube  0     dc 0 ac 1

* direct iterations fail on the whole channel, so stepping starts at once
.options method=gear reltol=1e-4 noopiter gminsteps=1
.control
tran 0.1n 450n 0 0.5n
wrdata gain.txt v(xch.so) v(vbl)
noise v(xch.so,vbl) inoise dec 40 1k 10G
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
