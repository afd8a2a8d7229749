* ----------------------------------------------------------------------------
* preamp.spice  charge-sensitive preamplifier, folded cascode
* ----------------------------------------------------------------------------

.subckt preamp IN FB PO VBN VBT VCP VCL VDD VSS

* ---- input and fold ---------------------------------------------------------
* gm/Id about 20 at 1 mA, 8u fingers shared with the shaper input and VBL.
* Ten instances, because the kit draws one gate-length offset per instance.
XM1A    FOLD  IN    VSS   VSS  sg13_lv_nmos w=40u  l=0.13u ng=5   as=8.8p  ad=7.6p  ps=50.2u  pd=41.9u
XM1B    FOLD  IN    VSS   VSS  sg13_lv_nmos w=40u  l=0.13u ng=5   as=8.8p  ad=7.6p  ps=50.2u  pd=41.9u
XM1C    FOLD  IN    VSS   VSS  sg13_lv_nmos w=40u  l=0.13u ng=5   as=8.8p  ad=7.6p  ps=50.2u  pd=41.9u
XM1D    FOLD  IN    VSS   VSS  sg13_lv_nmos w=40u  l=0.13u ng=5   as=8.8p  ad=7.6p  ps=50.2u  pd=41.9u
XM1E    FOLD  IN    VSS   VSS  sg13_lv_nmos w=40u  l=0.13u ng=5   as=8.8p  ad=7.6p  ps=50.2u  pd=41.9u
XM1F    FOLD  IN    VSS   VSS  sg13_lv_nmos w=40u  l=0.13u ng=5   as=8.8p  ad=7.6p  ps=50.2u  pd=41.9u
XM1G    FOLD  IN    VSS   VSS  sg13_lv_nmos w=40u  l=0.13u ng=5   as=8.8p  ad=7.6p  ps=50.2u  pd=41.9u
XM1H    FOLD  IN    VSS   VSS  sg13_lv_nmos w=40u  l=0.13u ng=5   as=8.8p  ad=7.6p  ps=50.2u  pd=41.9u
XM1I    FOLD  IN    VSS   VSS  sg13_lv_nmos w=40u  l=0.13u ng=5   as=8.8p  ad=7.6p  ps=50.2u  pd=41.9u
XM1J    FOLD  IN    VSS   VSS  sg13_lv_nmos w=40u  l=0.13u ng=5   as=8.8p  ad=7.6p  ps=50.2u  pd=41.9u
* 1.1 mA over 0.1 V of rppd, which cuts the noise power of the plain source
* by about a third at the same headroom. The mirror ratio is the ratio of XRTOP to the VBT
* replica, sized so that M1 runs at the density of the shaper input.
XMTOP   FOLD  VBTF  TOPS  VDD  sg13_lv_pmos w=880u l=1u    ng=220 as=168p  ad=167p  ps=972u   pd=969u
XRTOP   VDD   TOPS  VSS  rppd w=20u l=7.50u
* weak inversion, low Vdsat for the upward swing of PO
XMCAS   PO    VCPF  FOLD  VDD  sg13_lv_pmos w=100u l=0.15u ng=10  as=22p   ad=19p   ps=124.4u pd=103.8u
* 0.1 mA, 20 VBN units
XMSINK  PO    VBNF  VSS   VSS  sg13_lv_nmos w=40u  l=1u    ng=20  as=8.2p  ad=7.6p  ps=52.2u  pd=47.6u

* ---- feedback ---------------------------------------------------------------
* The network returns on FB, which the top joins to IN. Keeping the two apart
* lets the stability bench put its probe into the loop.
* Rf 64k, Cf 0.29p, RfCf 19 ns
XRF     PO    FB    VSS  rppd w=1u l=48.87u b=4
XCF     PO    FB    cap_cmim w=13.80u l=13.80u

* The clamp starts to conduct about 0.13 V above the baseline (near 100 fC),
* so the loop stays closed and no charge is left on IN after a large hit.
XMCL    FB    VCL   PO    VDD  sg13_lv_pmos w=2u   l=0.13u ng=1   as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* ---- bias filters -----------------------------------------------------------
* The mirrors multiply the noise of the bias diodes by up to 220, so each
* gate line is filtered inside the block, VBN near 0.1 MHz and VBT and VCP
* near 0.2 MHz. A slower VBT pole holds SO past the start-up limit.
XRBT    VBT   VBTF  VSS  rppd w=1u l=37.48u b=19
XCBT    VDD   VBTF  cap_cmim w=51.59u l=51.59u
XRBN    VBN   VBNF  VSS  rppd w=1u l=37.46u b=39
XCBN    VBNF  VSS   cap_cmim w=51.56u l=51.56u
XRCP    VCP   VCPF  VSS  rppd w=1u l=37.46u b=39
XCCP    VDD   VCPF  cap_cmim w=36.44u l=36.44u

* ---- wire load estimates ----------------------------------------------------
CWIN    IN    VSS   20f
CWFOLD  FOLD  VSS   10f
CWPO    PO    VSS   20f

.ends preamp
