disc: DOUT pulses for 5, 100 and 500 fC at 2 fC, loaded by the one-shot
* ----------------------------------------------------------------------------
* disc.sp  discriminator alone on shaped pulses
* ----------------------------------------------------------------------------
.include ip/bias.spice
.include ip/trimdac.spice
.include ip/oneshot.spice
.include benches/detector.spice
.include benches/static_pins.inc

.param hyst=1 search=0 code=32 vth=12m
Vsup     vdd      0        {vdd}
Vhalf    half     0        {vdd/2}

* ============================================================================
* Neighbours
* ============================================================================
Bbias    vdd      ibias    i = 10u * (1 - exp(-max(v(vdd, ibias), 0) / 50m))
Rbias    vdd      ibias    100meg
Xbias    ibias vbl vbn vbp vbt vcp vcl vdd 0                     bias
Xdac     trim5 trim4 trim3 trim2 trim1 trim0 search ta tb vbn vdd 0 trimdac
Xdisc    so thr ta tb hyst dout vbn vbp vdd 0                    disc
Xos      dout out vbn vbp vdd 0                                  oneshot
Cload    out      0        2p

* threshold below the baseline by vth, from a 100 ohm source
Vth      vbl      thr_n    {vth}
Rth      thr_n    thr      100

* ============================================================================
* Shaped hits
* ============================================================================
* The detector current runs through the channel's poles (RfCf 15 ns, zero
* 45 ns over pole 12 ns, 5 ns of preamplifier rise) on ideal bench parts.
* The result follows VBL at 2 mV/fC and saturates near 0.35 V as SO does,
* and it reaches SO through the shaper's own R3 and C3. The current is cut
* at 1 us.
Xhit1    hits     0        hit q=5f   td=100n
Xhit2    hits     0        hit q=100f td=1.6u
Xhit3    hits     0        hit q=500f td=3.1u
Rfold    hits     0        15k
Cfold    hits     0        1p
Ebuf     pole_in  0        hits     0  1
Rpole    pole_in  pole     1k
Cpole    pole     0        12p
Bzero    zero     0        v = 3.75 * v(hits) - 2.75 * v(pole)
Rrise    zero     rise     1k
Crise    rise     0        5p
Bshaper  so_src   0        v = v(vbl) + 0.35 * tanh(1.966 * v(rise) / 0.35)
XR3      so_src   so       0  rppd w=1u l=19.19u
XC3      so       0        cap_cmim w=15.45u l=15.45u

.options method=gear reltol=1e-4
.control
set num_threads=1

* trip point at idle, approached from the quiet side, then 2 fC at 2 mV/fC
dc vth 12m -12m -0.1m
meas dc vtrip find v-sweep when v(dout)=v(half) cross=1
let vth_set = vtrip + 4e-3
let vth_mv = vth_set * 1000
alterparam vth = $&vth_set
echo "vth_mv = $&vth_mv" > disc.txt
echo "cut_us = 1" >> disc.txt

* A 20 ns step limit stopped the run at ss_cold with a timestep too small
* after the 5 fC pulse (design note 4.4).
reset
tran 1n 4.6u 0 5n
wrdata dout.txt v(dout)
.endc
.end
