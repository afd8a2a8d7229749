* ----------------------------------------------------------------------------
* bias.spice  bias lines and baseline reference
* ----------------------------------------------------------------------------

.subckt bias IBIAS VBL VBN VBP VBT VCP VCL VDD VSS

* ---- reference --------------------------------------------------------------
* two VBN units take the 10 uA from the bench
XMREFN  IBIAS VBN   VSS   VSS  sg13_lv_nmos w=4u   l=1u    ng=2   as=1.36p ad=0.76p ps=9.36u  pd=4.76u
XRREF   IBIAS VBN   VSS  rppd w=1u l=7.58u

* ---- VBP --------------------------------------------------------------------
* 1.8u instead of 2u offsets the higher Vds of MN1, so a VBP unit gives 5 uA
XMN1    VBP   VBN   VSS   VSS  sg13_lv_nmos w=1.8u l=1u    ng=1   as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMREFP  VBP   VBP   VDD   VDD  sg13_lv_pmos w=4u   l=1u    ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* ---- VBT --------------------------------------------------------------------
* replica of one finger of the preamp top source, degeneration included
XMN3    VBT   VBN   VSS   VSS  sg13_lv_nmos w=2u   l=1u    ng=1   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMREFT  VBT   VBT   TREF  VDD  sg13_lv_pmos w=4u   l=1u    ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XRTREF  VDD   TREF  VSS  rppd w=1u l=24.85u b=2

* ---- VCP --------------------------------------------------------------------
* narrow long diode, puts FOLD about 0.35 V under VDD
XMN2    VCP   VBN   VSS   VSS  sg13_lv_nmos w=2u   l=1u    ng=1   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMCP    VCP   VCP   VDD   VDD  sg13_lv_pmos w=0.5u l=1.5u  ng=1   as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* ---- VBL --------------------------------------------------------------------
* VBL is a two-fifths copy of the shaper core with its output tied to its
* input gate. The copy keeps the fold voltage and the mirror ratios of the
* shaper, so VBL follows SO over the corners, and it is 1.3 kohm at DC.
* The input fingers are 1% wider than the shaper's because the copy runs 1%
* above its current density, which left 0.6 mV between SUM and VBL. They
* sit in the shaper input's common-centroid row.
XRBPF   VBP   VBPF  VSS  rppd w=1u l=37.46u b=39
XCBPF   VDD   VBPF  cap_cmim w=36.44u l=36.44u
XRBNF   VBN   VBNF  VSS  rppd w=1u l=37.46u b=39
XCBNF   VBNF  VSS   cap_cmim w=36.44u l=36.44u
XRCPF   VCP   VCPF  VSS  rppd w=1u l=37.46u b=39
XCCPF   VDD   VCPF  cap_cmim w=36.44u l=36.44u
XMBLT   FBL   VBPF  VDD   VDD  sg13_lv_pmos w=48u  l=1u    ng=12  as=10.32p ad=9.12p ps=61.16u pd=52.56u
XMBLIA  FBL   VBL   VSS   VSS  sg13_lv_nmos w=8.1u l=0.13u ng=1   as=2.75p ad=2.75p ps=16.88u pd=16.88u
XMBLIB  FBL   VBL   VSS   VSS  sg13_lv_nmos w=8.1u l=0.13u ng=1   as=2.75p ad=2.75p ps=16.88u pd=16.88u
XMBLC   VBL   VCPF  FBL   VDD  sg13_lv_pmos w=20u  l=0.15u ng=2   as=6.8p  ad=3.8p  ps=41.36u pd=20.76u
XMBLS   VBL   VBNF  VSS   VSS  sg13_lv_nmos w=8u   l=1u    ng=4   as=2.12p ad=1.52p ps=14.12u pd=9.52u
XCBL    VBL   VSS   cap_cmim w=72.96u l=72.96u

* ---- VCL --------------------------------------------------------------------
* VCL sits one replica Vsg under the baseline plus 0.13 V, so the preamp
* clamp opens at the same signal level at every corner.
XMP5    SHIFT VBP   VDD   VDD  sg13_lv_pmos w=4u   l=1u    ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XRSH    SHIFT BASE  VSS  rppd w=1u l=37.80u b=2
XMBASE  BASE  BASE  VSS   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMREP   VCL   VCL   SHIFT VDD  sg13_lv_pmos w=2u   l=0.13u ng=1   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XRCL    VCL   VSS   VSS  rppd w=1u l=37.54u b=9

* ---- wire load estimates ----------------------------------------------------
CWVBL   VBL   VSS   20f

.ends bias
