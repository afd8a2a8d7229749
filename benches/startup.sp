startup: supply ramp to a quiet channel
* ----------------------------------------------------------------------------
* startup.sp  settling of SO and DOUT after a 1 us supply ramp
* ----------------------------------------------------------------------------
.include ip/bhidra_channel.spice
.include benches/detector.spice
.include benches/channel.inc
.include benches/static_pins.inc

.param noise_rms=0 vth=5m vth_at=0 hyst=1 search=0 code=32
Vsup     vdd   0     pwl(0 0 1u {vdd})

.control
tran 100n 80u uic
wrdata startup.txt v(xch.so) v(dout) v(vdd)
.endc
.end
