* ----------------------------------------------------------------------------
* rctimer.spice  relaxation oscillator timing a replica R times C
* ----------------------------------------------------------------------------

.subckt rctimer EN CLKOUT VDD VSS

* ---- bias -------------------------------------------------------------------
* EN feeds the bias resistor, so the bias needs no switch and nbias falls to
* VSS with EN.
XRBIAS  EN      nbias   VSS  rhigh w=0.5u l=31u b=5                                                        $ 0.61 Mohm, 1.5 uA
XMBD    nbias   nbias   VSS     VSS  sg13_lv_nmos w=4u   l=1u    as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XCBIAS  nbias   VSS     cap_cmim w=6u l=6u

* ---- reference --------------------------------------------------------------
* VDD/2 for both ramps. An error of the ratio cancels to first order, so a
* compact rhigh divider serves.
XRREFH  VDD     ref     VSS  rhigh w=0.5u l=40u b=5                                                        $ 0.79 Mohm
XRREFL  ref     refbot  VSS  rhigh w=0.5u l=40u b=5
XMREFS  refbot  EN      VSS     VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XCREFH  VDD     ref     cap_cmim w=8u l=8u                                                                 $ holds ref against the pair's kick
XCREFL  ref     VSS     cap_cmim w=8u l=8u

* ---- comparator -------------------------------------------------------------
* Symmetric OTA. Its offset cancels between the rising and the falling ramp;
* its delay does not, which sets its current.
XMTAIL  tail    nbias   VSS     VSS  sg13_lv_nmos w=6u   l=1u    as=2.04p  ad=2.04p  ps=12.68u pd=12.68u  $ 2.3 uA
XMINS   loads   sense   tail    VSS  sg13_lv_nmos w=2u   l=0.26u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMINR   loadr   ref     tail    VSS  sg13_lv_nmos w=2u   l=0.26u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMLDS   loads   loads   VDD     VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ short, for low gain and lag
XMLDR   loadr   loadr   VDD     VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMMRS   cmp     loads   VDD     VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ mirrors of 2
XMMRR   sink    loadr   VDD     VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMSNK   sink    sink    VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMOUT   cmp     sink    VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMCMPU  cmp     EN      VDD     VDD  sg13_lv_pmos w=0.3u l=0.13u as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u   $ keeps above high while disabled

XMC1N   cmpb    cmp     VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u   $ light load on cmp
XMC1P   cmpb    cmp     VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.2p   ad=0.2p   ps=1.88u  pd=1.88u
XMC2N   above   cmpb    VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMC2P   above   cmpb    VDD     VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---- phase latch ------------------------------------------------------------
* Transparent except in the blanking window after each phase change, while
* the multiplexer and the clamps settle.
XMLTN   hold    ready   above   VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMLTP   hold    readyb  above   VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMLIN   holdb   hold    VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u
XMLIP   holdb   hold    VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.2p   ad=0.2p   ps=1.88u  pd=1.88u
XMKP1   keepp   ready   VDD     VDD  sg13_lv_pmos w=0.3u l=0.13u as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u
XMKP2   hold    holdb   keepp   VDD  sg13_lv_pmos w=0.3u l=0.13u as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u
XMKN2   hold    holdb   keepn   VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u
XMKN1   keepn   readyb  VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u

* Disabled, hold is pulled high outright. Otherwise the operating point can
* settle on the loop's metastable point, which with mismatch drew tens of uA
* with EN low.
XMHOLD  hold    EN      VDD     VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* taper of about 4 to the replica drive
XMH1N   holdm   holdb   VSS     VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMH1P   holdm   holdb   VDD     VDD  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMDRN   drive   holdm   VSS     VSS  sg13_lv_nmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ 0.16 and 0.26 kohm beside 110 kohm
XMDRP   drive   holdm   VDD     VDD  sg13_lv_pmos w=8u   l=0.13u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMPHN   phase   drive   VSS     VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMPHP   phase   drive   VDD     VDD  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ---- blanking ---------------------------------------------------------------
* ready = XNOR(phase, lagged), low for the chain's 2 ns after each change
XMG1N   lag1    phase   VSS     VSS  sg13_lv_nmos w=0.3u l=1u    as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u   $ long, for delay
XMG1P   lag1    phase   VDD     VDD  sg13_lv_pmos w=0.6u l=1u    as=0.2p   ad=0.2p   ps=1.88u  pd=1.88u
XMG2N   lag2    lag1    VSS     VSS  sg13_lv_nmos w=0.3u l=1u    as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u
XMG2P   lag2    lag1    VDD     VDD  sg13_lv_pmos w=0.6u l=1u    as=0.2p   ad=0.2p   ps=1.88u  pd=1.88u
XMG3N   lag3    lag2    VSS     VSS  sg13_lv_nmos w=0.3u l=1u    as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u
XMG3P   lag3    lag2    VDD     VDD  sg13_lv_pmos w=0.6u l=1u    as=0.2p   ad=0.2p   ps=1.88u  pd=1.88u
XMG4N   lagged  lag3    VSS     VSS  sg13_lv_nmos w=0.3u l=1u    as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u
XMG4P   lagged  lag3    VDD     VDD  sg13_lv_pmos w=0.6u l=1u    as=0.2p   ad=0.2p   ps=1.88u  pd=1.88u
XMPBN   phaseb  phase   VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u
XMPBP   phaseb  phase   VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.2p   ad=0.2p   ps=1.88u  pd=1.88u
XMX1N   same    phase   lagged  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u
XMX1P   same    phaseb  lagged  VDD  sg13_lv_pmos w=0.3u l=0.13u as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u
XMX2N   same    phaseb  lag3    VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u
XMX2P   same    phase   lag3    VDD  sg13_lv_pmos w=0.3u l=0.13u as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u
XMR1N   readyb  same    VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u
XMR1P   readyb  same    VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.2p   ad=0.2p   ps=1.88u  pd=1.88u
XMR2N   ready   readyb  VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u
XMR2P   ready   readyb  VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.2p   ad=0.2p   ps=1.88u  pd=1.88u

* ---- replica clamps ---------------------------------------------------------
* Each clamp lets go with phase and takes hold only once lagged agrees, so
* the ramp that just tripped stays on sense until the multiplexer has turned.
XMQA1   clranb  phase   clrstka VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMQA2   clrstka lagged  VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMQA3   clranb  phase   VDD     VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMQA4   clranb  lagged  VDD     VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMQA5   clra    clranb  VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMQA6   clra    clranb  VDD     VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMQB1   clrbb   phase   VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMQB2   clrbb   lagged  VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMQB3   clrbb   phase   clrstkb VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMQB4   clrstkb lagged  VDD     VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMQB5   clrb    clrbb   VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMQB6   clrb    clrbb   VDD     VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---- head start -------------------------------------------------------------
* For the blanking window after each phase change, a 38 kohm rppd also feeds
* the ramp that starts. The head start, about 3.3 ns a ramp, takes back the
* comparator's mean delay and the ramp node's fixed capacitance, so that the
* period stays proportional to R C from the low to the high RC corner.
XMWA1   boostab phaseb  VDD     VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMWA2   boostab lagged  VDD     VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMWA3   boostab phaseb  bststka VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMWA4   bststka lagged  VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMWB1   boostb  phaseb  VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMWB2   boostb  lagged  VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMWB3   boostb  phaseb  bststkb VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMWB4   bststkb lagged  VDD     VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XRBSTA  VDD     feeda   VSS  rppd w=1u l=48u b=2
XMBSTA  rampa   boostab feeda   VDD  sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ wide, so the rppd sets the current
XRBSTB  feedb   VSS     VSS  rppd w=1u l=48u b=2
XMBSTB  rampb   boostb  feedb   VSS  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ---- replica ----------------------------------------------------------------
* Ramp A rises from VSS and ramp B falls from VDD, each to VDD/2, so a
* period is 2 R C ln 2 plus two comparator delays less the head starts. The
* resistors have the shaper's width; 110 kohm keeps the current near 8 uA.
XRRPA   drive   rampa   VSS  rppd w=1u l=41.7u b=9
XCRPA   rampa   VSS     cap_cmim w=28.5u l=28.5u
XRRPB   drive   rampb   VSS  rppd w=1u l=41.7u b=9
XCRPB   rampb   VSS     cap_cmim w=28.5u l=28.5u
XMCLA   rampa   clra    VSS     VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMCLB   rampb   clrb    VDD     VDD  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* sense follows ramp A while drive is high and ramp B while it is low; the
* gates overlap, so sense is never left floating
XMSAN   sense   drive   rampa   VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMSAP   sense   phase   rampa   VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMSBN   sense   phase   rampb   VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMSBP   sense   drive   rampb   VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ---- output -----------------------------------------------------------------
XMO1N   clkb    phase   VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMO1P   clkb    phase   VDD     VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMO2N   CLKOUT  clkb    VSS     VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMO2P   CLKOUT  clkb    VDD     VDD  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ---- wire load estimates ----------------------------------------------------
CWSENSE sense   VSS     3f
CWCMP   cmp     VSS     2f
CWDRIVE drive   VSS     10f

.ends rctimer
