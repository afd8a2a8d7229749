* ----------------------------------------------------------------------------
* channel.inc  channel with tube, bias current, threshold and load
* ----------------------------------------------------------------------------
* The deck supplies vdd, the hits on node tube, the pins hyst, search and
* trim5..trim0, and the parameters vth, vth_at and noise_rms.

* The bias current has its source's compliance: it fades out as IBIAS comes
* within about 0.1 V of the supply. An ideal source beside 100 Mohm could drive
* IBIAS towards 1 kV in an iteration that shut the reference diode.
Bbias    vdd      ibias    i = 10u * (1 - exp(-max(v(vdd, ibias), 0) / 50m))
Rbias    vdd      ibias    100meg
Xtube    in       tube     0         tube

* Threshold below the baseline by vth, from a 100 ohm source. A run that
* searches first holds it at vth_idle until idle_end, so that the operating
* point has DOUT low outside the hysteresis window, then at zero until
* vth_at, as the search needs.
.param vth_idle=0 idle_end=0
.if (vth_at > 0)
Vth      vbl      thr_src  pwl(0 {vth_idle} {idle_end} {vth_idle} {idle_end + 10n} 0
+                          {vth_at} 0 {vth_at + 10n} {vth})
.else
Vth      vbl      thr_src  {vth}
.endif
Rth      thr_n    thr      100

* Seeded Gaussian steps stand in for the channel's noise, which devices do
* not make in a transient. A run with the controller steps once a clock
* period from vote_at, on the sampling edge, until white_at, and every 10 ns
* after it, which holds the noise to about the bandwidth at SO. Kept out of
* quiet runs because every step is a breakpoint.
* ngspice reads the lines of both branches, so the noise parameters get
* defaults here, and a deck's own .param after this file overrides them.
.param vote_period=50n vote_at=0 white_at=0
.if (noise_rms > 0)
Vvote    nvote    0        dc 0 trrandom(2 {vote_period} {vote_at} {noise_rms} 0)
Vwhite   nwhite   0        dc 0 trrandom(2 10n {white_at} {noise_rms} 0)
Vgate    ngate    0        pwl(0 1 {white_at} 1 {white_at + 0.1n} 0)
Bnoise   thr_src  thr_n    v = v(nvote) * v(ngate) + v(nwhite)
.else
Vnoise   thr_src  thr_n    dc 0
.endif

* Shaping select code by the production rule
.include select_pins.inc

Xch      in thr vbl hyst search trim5 trim4 trim3 trim2 trim1 trim0
+        sel3 sel2 sel1 sel0 dout out ibias vdd 0
+        bhidra_channel
Cload    out      0        2p
