* ----------------------------------------------------------------------------
* shaper.spice  pole-zero stage and RC integrator
* ----------------------------------------------------------------------------

.subckt shaper PO FB SUM SO VBN VBP VCP VDD VSS

* ---- core -------------------------------------------------------------------
* 0.1 mA at the density of the preamp input, so SUM, OUT and SO sit at PO.
* One instance a finger, interleaved with the VBL copy's two in one
* common-centroid row. The kit draws one gate-length offset per instance,
* which at l=0.13u dominated the SO against VBL spread as a single device.
XM1A    FOLD  SUM   VSS   VSS  sg13_lv_nmos w=8u   l=0.13u ng=1   as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM1B    FOLD  SUM   VSS   VSS  sg13_lv_nmos w=8u   l=0.13u ng=1   as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM1C    FOLD  SUM   VSS   VSS  sg13_lv_nmos w=8u   l=0.13u ng=1   as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM1D    FOLD  SUM   VSS   VSS  sg13_lv_nmos w=8u   l=0.13u ng=1   as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM1E    FOLD  SUM   VSS   VSS  sg13_lv_nmos w=8u   l=0.13u ng=1   as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 0.15 mA, 30 VBP units
XMTOP   FOLD  VBPF  VDD   VDD  sg13_lv_pmos w=120u l=1u    ng=30  as=24p   ad=22.8p ps=140u   pd=131.4u
XMCAS   OUT   VCPF  FOLD  VDD  sg13_lv_pmos w=50u  l=0.15u ng=5   as=11p   ad=11p   ps=62.2u  pd=62.2u
* 50 uA, 10 VBN units, sets the negative slew of OUT
XMSINK  OUT   VBNF  VSS   VSS  sg13_lv_nmos w=20u  l=1u    ng=10  as=4.4p  ad=3.8p  ps=28.4u  pd=23.8u

* ---- pole-zero network ------------------------------------------------------
* Both networks meet on FB, which the top joins to the input gate SUM, so the
* stability bench can open the loop there.
* zero R1C1 45 ns, 20% below the fitted middle exponential
XR1     PO    FB    VSS  rppd w=1u l=37.55u b=8
XC1     PO    FB    cap_cmim w=18.20u l=18.20u
* pole R2C2 11 ns, high-frequency gain C1/C2 about 2.8
XR2     OUT   FB    VSS  rppd w=1u l=32.58u b=6
XC2     OUT   FB    cap_cmim w=10.82u l=10.82u

* ---- integrator -------------------------------------------------------------
* R3C3 1.8 ns. R3 also carries the trim current to SO, so its value is
* kept and the pole is set by C3.
XR3     OUT   SO    VSS  rppd w=1u l=19.19u
XC3     SO    VSS   cap_cmim w=15.45u l=15.45u

* ---- bias filters -----------------------------------------------------------
* VBP and VCP near 0.2 MHz and VBN near 0.1 MHz, far below the shaping band.
* VBP keeps its first filter, because a doubled cap held SO for 15 us at start-up.
XRBP    VBP   VBPF  VSS  rppd w=1u l=37.46u b=39
XCBP    VDD   VBPF  cap_cmim w=36.44u l=36.44u
XRBN    VBN   VBNF  VSS  rppd w=1u l=37.46u b=39
XCBN    VBNF  VSS   cap_cmim w=51.53u l=51.53u
XRCP    VCP   VCPF  VSS  rppd w=1u l=37.46u b=39
XCCP    VDD   VCPF  cap_cmim w=36.44u l=36.44u

* ---- wire load estimates ----------------------------------------------------
CWSUM   SUM   VSS   10f
CWOUT   OUT   VSS   10f
CWSO    SO    VSS   30f

.ends shaper
