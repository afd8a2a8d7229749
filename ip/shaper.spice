* ----------------------------------------------------------------------------
* shaper.spice  pole-zero stage and RC integrator
* ----------------------------------------------------------------------------

.subckt shaper PO FB SUM SO SEL3 SEL2 SEL1 SEL0 VBN VBP VCP VDD VSS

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
* C2 and C3 are 0.835 of their typical value plus binary segments of 0.0275,
* so codes 0 to 15 hold R2C2 and R3C3 from 1.21 down to 0.81 of the kit's
* typical sheet values (code 6 at typical). C1 moves a quarter as far, so the
* zero follows RfCf: held fully, the tail at ss_hot rose to 10.4%, and
* linearity at ff_hot to 5.7%.
* zero R1C1 45 ns, 20% below the fitted middle exponential
XR1     PO    FB    VSS  rppd w=1u l=37.55u b=8
XC1     PO    FB    cap_cmim w=17.82u l=17.82u
XC1S0   PO    P0    cap_cmim w=1.51u  l=1.51u
XC1S1   PO    P1    cap_cmim w=2.13u  l=2.13u
XC1S2   PO    P2    cap_cmim w=3.02u  l=3.02u
XC1S3   PO    P3    cap_cmim w=4.27u  l=4.27u
* pole R2C2 11 ns, high-frequency gain C1/C2 about 2.8
XR2     OUT   FB    VSS  rppd w=1u l=32.58u b=6
XC2     OUT   FB    cap_cmim w=9.89u  l=9.89u
XC2S0   OUT   Q0    cap_cmim w=1.79u  l=1.79u
XC2S1   OUT   Q1    cap_cmim w=2.54u  l=2.54u
XC2S2   OUT   Q2    cap_cmim w=3.59u  l=3.59u
XC2S3   OUT   Q3    cap_cmim w=5.08u  l=5.08u

* ---- integrator -------------------------------------------------------------
* R3C3 1.8 ns. R3 also carries the trim current to SO, so its value is
* kept and the pole is set by C3 alone.
XR3     OUT   SO    VSS  rppd w=1u l=19.19u
XC3     SO    VSS   cap_cmim w=14.12u l=14.12u
XC3S0   SO    S0    cap_cmim w=2.56u  l=2.56u
XC3S1   SO    S1    cap_cmim w=3.62u  l=3.62u
XC3S2   SO    S2    cap_cmim w=5.12u  l=5.12u
XC3S3   SO    S3    cap_cmim w=7.25u  l=7.25u

* ---- segment switches -------------------------------------------------------
* Gates at SUM's level, about 0.49 V at ss_cold and 1.08 V, where a 4u/8u
* gate measured 4.3 kohm. Widths hold Ron times the segment under 0.1 ns
* there. In the two-finger gates the segment side is the shared middle
* diffusion and SUM takes the two outer ones.
XN1S0   P0    ON0   SUM   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XP1S0   P0    OFF0  SUM   VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XN1S1   P1    ON1   SUM   VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XP1S1   P1    OFF1  SUM   VDD  sg13_lv_pmos w=3u   l=0.13u ng=2 as=1.02p ad=0.51p ps=6.68u  pd=3.34u
XN1S2   P2    ON2   SUM   VSS  sg13_lv_nmos w=3u   l=0.13u ng=2 as=1.02p ad=0.51p ps=6.68u  pd=3.34u
XP1S2   P2    OFF2  SUM   VDD  sg13_lv_pmos w=6u   l=0.13u ng=2 as=2.04p ad=1.02p ps=12.68u pd=6.34u
XN1S3   P3    ON3   SUM   VSS  sg13_lv_nmos w=6u   l=0.13u ng=2 as=2.04p ad=1.02p ps=12.68u pd=6.34u
XP1S3   P3    OFF3  SUM   VDD  sg13_lv_pmos w=12u  l=0.13u ng=2 as=4.08p ad=2.04p ps=24.68u pd=12.34u
XN2S0   Q0    ON0   SUM   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XP2S0   Q0    OFF0  SUM   VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XN2S1   Q1    ON1   SUM   VSS  sg13_lv_nmos w=2u   l=0.13u ng=2 as=0.68p ad=0.34p ps=4.68u  pd=2.34u
XP2S1   Q1    OFF1  SUM   VDD  sg13_lv_pmos w=4u   l=0.13u ng=2 as=1.36p ad=0.68p ps=8.68u  pd=4.34u
XN2S2   Q2    ON2   SUM   VSS  sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36p ad=0.68p ps=8.68u  pd=4.34u
XP2S2   Q2    OFF2  SUM   VDD  sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p ad=1.36p ps=16.68u pd=8.34u
XN2S3   Q3    ON3   SUM   VSS  sg13_lv_nmos w=8u   l=0.13u ng=2 as=2.72p ad=1.36p ps=16.68u pd=8.34u
XP2S3   Q3    OFF3  SUM   VDD  sg13_lv_pmos w=16u  l=0.13u ng=2 as=5.44p ad=2.72p ps=32.68u pd=16.34u
* C3's segments sit at VSS when on, so a plain nMOS with full gate drive
XN3S0   S0    ON0   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XN3S1   S1    ON1   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XN3S2   S2    ON2   VSS   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XN3S3   S3    ON3   VSS   VSS  sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36p ad=0.68p ps=8.68u  pd=4.34u

* ---- off-segment clamps -----------------------------------------------------
* An off segment is shorted to its driven plate, so its inner node follows
* PO, OUT or SO and never leaves the rails to open its switch on a large hit.
XK1S0   P0    OFF0  PO    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XK1S1   P1    OFF1  PO    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XK1S2   P2    OFF2  PO    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XK1S3   P3    OFF3  PO    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XK2S0   Q0    OFF0  OUT   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XK2S1   Q1    OFF1  OUT   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XK2S2   Q2    OFF2  OUT   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XK2S3   Q3    OFF3  OUT   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XK3S0   S0    OFF0  SO    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XK3S1   S1    OFF1  SO    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XK3S2   S2    OFF2  SO    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XK3S3   S3    OFF3  SO    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* ---- select drivers ---------------------------------------------------------
* The on switches' gates couple VDD into SUM, so the drivers run from a
* filtered supply (1 us). They draw leakage only.
XRSD    VDD   VDDS  VSS  rppd w=0.5u l=37.46u b=39
XCSD    VDDS  VSS   cap_cmim w=30.00u l=30.00u
XIB0    OFF0  SEL0  VDDS VSS  shaper_inverter
XIT0    ON0   OFF0  VDDS VSS  shaper_inverter
XIB1    OFF1  SEL1  VDDS VSS  shaper_inverter
XIT1    ON1   OFF1  VDDS VSS  shaper_inverter
XIB2    OFF2  SEL2  VDDS VSS  shaper_inverter
XIT2    ON2   OFF2  VDDS VSS  shaper_inverter
XIB3    OFF3  SEL3  VDDS VSS  shaper_inverter
XIT3    ON3   OFF3  VDDS VSS  shaper_inverter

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

.subckt shaper_inverter Y A VDD VSS
XMN     Y     A     VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP     Y     A     VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends shaper_inverter
