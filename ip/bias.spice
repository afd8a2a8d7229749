* ----------------------------------------------------------------------------
* bias.spice  bias lines and baseline reference
* ----------------------------------------------------------------------------

.subckt bias IBIAS VBL VBN VBP VBT VCP VCL VDD VSS

* ---- reference --------------------------------------------------------------
* two VBN units take the 10 uA from the bench
XMREFN  IBIAS VBN   VSS   VSS  sg13_lv_nmos w=4u   l=1u    ng=2   as=1.36p ad=0.76p ps=9.36u  pd=4.76u
XRREF   IBIAS VBN   VSS  rppd w=1u l=7.58u

* ---- VBP --------------------------------------------------------------------
* 1.8u fingers instead of 2u offset the higher Vds of MN1, so a VBP unit
* gives 5 uA. Four fingers a side (20 uA) halve the line's current mismatch,
* which the front end turns into an offset that moves with temperature.
XMN1    VBP   VBN   VSS   VSS  sg13_lv_nmos w=7.2u l=1u    ng=4   as=1.91p ad=1.37p ps=12.92u pd=8.72u
XMREFP  VBP   VBP   VDD   VDD  sg13_lv_pmos w=16u  l=1u    ng=4   as=4.24p ad=3.04p ps=26.12u pd=17.52u

* ---- VBT --------------------------------------------------------------------
* replica of four fingers of the preamp top source, degeneration included,
* four for the same reason as VBP's. The wide resistor's length is set for
* PO - VBL of 0.15 mV at tt, as the single finger's was.
XMN3    VBT   VBN   VSS   VSS  sg13_lv_nmos w=8u   l=1u    ng=4   as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMREFT  VBT   VBT   TREF  VDD  sg13_lv_pmos w=16u  l=1u    ng=4   as=4.24p ad=3.04p ps=26.12u pd=17.52u
XRTREF  VDD   TREF  VSS  rppd w=4u l=22.42u b=2

* ---- VCP --------------------------------------------------------------------
* narrow long diode, puts FOLD about 0.35 V under VDD
XMN2    VCP   VBN   VSS   VSS  sg13_lv_nmos w=2u   l=1u    ng=1   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMCP    VCP   VCP   VDD   VDD  sg13_lv_pmos w=0.5u l=1.5u  ng=1   as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* ---- VBL --------------------------------------------------------------------
* VBL is a two-fifths copy of the shaper core with its output tied to its
* input gate, 1.3 kohm at DC. SO moves as 1.73 SUM - 0.73 PO, and an error
* of VBP and VBT against VBN moves the preamp's input current 1.1 times and
* the shaper's 1.5 times, so the copy's top source gives 1.75 times its
* input current (70 uA for 40 uA) and VBL follows SO over supply and
* temperature. The input fingers, in the shaper input's common-centroid
* row, are sized for SUM - VBL of 0.17 mV at tt.
XRBPF   VBP   VBPF  VSS  rppd w=1u l=37.46u b=39
XCBPF   VDD   VBPF  cap_cmim w=51.53u l=51.53u
XRBNF   VBN   VBNF  VSS  rppd w=1u l=37.46u b=39
XCBNF   VBNF  VSS   cap_cmim w=51.53u l=51.53u
XRCPF   VCP   VCPF  VSS  rppd w=1u l=37.46u b=39
XCCPF   VDD   VCPF  cap_cmim w=36.44u l=36.44u
XMBLT   FBL   VBPF  VDD   VDD  sg13_lv_pmos w=56u  l=1u    ng=14  as=11.84p ad=10.64p ps=69.92u pd=61.32u
XMBLIA  FBL   VBL   VSS   VSS  sg13_lv_nmos w=7.96u l=0.13u ng=1  as=2.71p ad=2.71p ps=16.6u  pd=16.6u
XMBLIB  FBL   VBL   VSS   VSS  sg13_lv_nmos w=7.96u l=0.13u ng=1  as=2.71p ad=2.71p ps=16.6u  pd=16.6u
XMBLC   VBL   VCPF  FBL   VDD  sg13_lv_pmos w=20u  l=0.15u ng=2   as=6.8p  ad=3.8p  ps=41.36u pd=20.76u
XMBLS   VBL   VBNF  VSS   VSS  sg13_lv_nmos w=12u  l=1u    ng=6   as=2.88p ad=2.28p ps=18.88u pd=14.28u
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
