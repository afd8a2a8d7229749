retrigger: one-shot pulses for a recorded release that fires DOUT again
* ----------------------------------------------------------------------------
* retrigger.sp  OUT pulses for a recorded DOUT release and refire
* ----------------------------------------------------------------------------
Vsup     vdd    0       {vdd}
Ibias    vdd    ibias   10u
Rbias    vdd    ibias   100meg
Xbias    ibias  vbl  vbn  vbp  vbt  vcp  vcl  vdd  0   bias
Cvbl     vbl    0       1p

* Recorded DOUT, kept as a stimulus because the row's corner header carries no
* mismatch draw. It holds the narrowest discriminator window of the mismatch
* run and the noise draw that releases DOUT and fires it again 93 ns later.
.include tests/cases/retrigger_dout.inc
Xbdin    din    din_set  vdd  0  sg13g2_buf_1

Xone     din    out  vbn  vbp  vdd  0  oneshot
Cload    out    0       2p

.control
tran 0.2n 1.2u 0 1n
wrdata retrigger.txt v(out) v(din)
.endc
.end
