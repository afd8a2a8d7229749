oneshot: one-shot width into 2 pF for three input shapes
* ----------------------------------------------------------------------------
* oneshot.sp  width for a 5 ns DIN, a 1 us DIN and a broken DIN
* ----------------------------------------------------------------------------
Vsup     vdd    0       {vdd}
Ibias    vdd    ibias   10u
Rbias    vdd    ibias   100meg
Xbias    ibias  vbl  vbn  vbp  vbt  vcp  vcl  vdd  0   bias
Cvbl     vbl    0       1p

* DIN from a standard cell: 5 ns, then 1 us, then 20 ns high, 30 ns low, 200 ns high
Vdin     din_set 0  pwl(0 0  1u 0 1.0001u {vdd} 1.005u {vdd} 1.0051u 0
+                       3u 0 3.0001u {vdd} 4u {vdd} 4.0001u 0
+                       6u 0 6.0001u {vdd} 6.02u {vdd} 6.0201u 0
+                       6.05u 0 6.0501u {vdd} 6.25u {vdd} 6.2501u 0)
Xbdin    din    din_set  vdd  0  sg13g2_buf_1

Xone     din    out  vbn  vbp  vdd  0  oneshot
Cload    out    0       2p

.control
tran 0.2n 8u 0 1n
wrdata oneshot.txt v(out) v(din)
.endc
.end
