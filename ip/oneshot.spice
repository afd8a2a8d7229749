* ----------------------------------------------------------------------------
* oneshot.spice  current-starved monostable, 70 ns into 2 pF
* ----------------------------------------------------------------------------

.subckt oneshot DIN OUT VBN VBP VDD VSS

* ----------------------------------------------------------------------------
* Rising-edge detector
* ----------------------------------------------------------------------------

* A discharge can only begin within a short window of three gate delays
* after the edge, and once begun it lasts the whole long window, which is
* starved from the VBN unit. An edge that meets the end of a pulse thus
* gives a full discharge or none.
XMI1N     dinb    DIN     VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMI1P     dinb    DIN     VDD     VDD   sg13_lv_pmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMI2N     dly1    dinb    VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMI2P     dly1    dinb    VDD     VDD   sg13_lv_pmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* long window, about 2 ns
XMD2N     dly2    dly1    dsink   VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMD2P     dly2    dly1    VDD     VDD   sg13_lv_pmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMDS      dsink   VBN     VSS     VSS   sg13_lv_nmos w=2u   l=1u         as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ unit sink
XMDC      VSS     dly2    VSS     VSS   sg13_lv_nmos w=1u   l=1u         as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ gate as delay capacitor
XMI3N     dly3    dly2    VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMI3P     dly3    dly2    VDD     VDD   sg13_lv_pmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XML1N     long    dinb    VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XML2N     long    dly3    VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XML1P     lp      dinb    VDD     VDD   sg13_lv_pmos w=2u   l=0.13u      as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XML2P     long    dly3    lp      VDD   sg13_lv_pmos w=2u   l=0.13u      as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XML3N     longb   long    VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XML3P     longb   long    VDD     VDD   sg13_lv_pmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* short window, only when ready
XMW1N     dlyw1   dly1    VSS     VSS   sg13_lv_nmos w=0.5u l=0.26u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMW1P     dlyw1   dly1    VDD     VDD   sg13_lv_pmos w=1u   l=0.26u      as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMW2N     dlyw2   dlyw1   VSS     VSS   sg13_lv_nmos w=0.5u l=0.26u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMW2P     dlyw2   dlyw1   VDD     VDD   sg13_lv_pmos w=1u   l=0.26u      as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMA1N     arm     dinb    VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMA2N     arm     dlyw2   VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMA3N     arm     readyb  VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMA1P     ap1     dinb    VDD     VDD   sg13_lv_pmos w=3u   l=0.13u      as=1.02p  ad=1.02p  ps=6.68u pd=6.68u
XMA2P     ap2     dlyw2   ap1     VDD   sg13_lv_pmos w=3u   l=0.13u      as=1.02p  ad=1.02p  ps=6.68u pd=6.68u
XMA3P     arm     readyb  ap2     VDD   sg13_lv_pmos w=3u   l=0.13u      as=1.02p  ad=1.02p  ps=6.68u pd=6.68u

* ----------------------------------------------------------------------------
* Discharge latch
* ----------------------------------------------------------------------------

* Held reset by longb except inside the long window, so it has one state
* at DC.
XMG1N     dis     longb   VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMG2N     dis     disb    VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMG1P     gp      longb   VDD     VDD   sg13_lv_pmos w=2u   l=0.13u      as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMG2P     dis     disb    gp      VDD   sg13_lv_pmos w=2u   l=0.13u      as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMH1N     disb    arm     VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMH2N     disb    dis     VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMH1P     hp      arm     VDD     VDD   sg13_lv_pmos w=2u   l=0.13u      as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMH2P     disb    dis     hp      VDD   sg13_lv_pmos w=2u   l=0.13u      as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Timing ramp and trip
* ----------------------------------------------------------------------------

* Idle, the unit source holds the ramp at VDD and draws nothing. Width is
* the discharge window plus C x Vtrip / 5 uA, and the trip inverter follows
* VDD/2, so the shortest pulse comes at 1.08 V with the low cmim corner.
XMC       ramp    VBP     VDD     VDD   sg13_lv_pmos w=4u   l=1u         as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  $ unit source, 5 uA
XMR       ramp    dis     VSS     VSS   sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36p  ad=0.68p  ps=9.36u pd=4.68u  $ empties the ramp in about 0.2 ns
XC        ramp    VSS     cap_cmim w=20u l=18.9u

XMT1N     tripb   ramp    VSS     VSS   sg13_lv_nmos w=0.5u l=0.26u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMT1P     tripb   ramp    VDD     VDD   sg13_lv_pmos w=1.5u l=0.26u      as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
XMT2N     reset   tripb   VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMT2P     reset   tripb   VDD     VDD   sg13_lv_pmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------

* The charged ramp holds it reset while idle, so the operating point cannot
* settle on its metastable point.
XMQ1N     q       reset   VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMQ2N     q       qb      VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMQ1P     qp      reset   VDD     VDD   sg13_lv_pmos w=2u   l=0.13u      as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMQ2P     q       qb      qp      VDD   sg13_lv_pmos w=2u   l=0.13u      as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMB1N     qb      dis     VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMB2N     qb      q       VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMB1P     qbp     dis     VDD     VDD   sg13_lv_pmos w=2u   l=0.13u      as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMB2P     qb      q       qbp     VDD   sg13_lv_pmos w=2u   l=0.13u      as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Re-arm after DIN has been low
* ----------------------------------------------------------------------------

* Armed again only once DIN has been low, and the pulse over, for about
* 1 us, because noise on a slow ion tail can release DIN and raise it again
* some hundreds of ns later. The starved stack charges rearm from ground to
* the trip inverter's threshold. Idle, rearm sits at VDD, so no latch holds
* this state.
XMRS1     rs1     VBP     VDD     VDD   sg13_lv_pmos w=0.5u l=1u         as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ stack of four, about 1/32 of a unit
XMRS2     rs2     VBP     rs1     VDD   sg13_lv_pmos w=0.5u l=1u         as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMRS3     rs3     VBP     rs2     VDD   sg13_lv_pmos w=0.5u l=1u         as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMRS4     rearm   VBP     rs3     VDD   sg13_lv_pmos w=0.5u l=1u         as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMRD      rearm   dly3    VSS     VSS   sg13_lv_nmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ resets rearm a few ns into DIN
XMRQ      rearm   q       VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XCR       rearm   VSS     cap_cmim w=15.5u l=15.5u

* long trip inverter, little crossbar current on the slow ramp
XMRT1N    waiting rearm   VSS     VSS   sg13_lv_nmos w=0.5u l=0.5u       as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMRT1P    waiting rearm   VDD     VDD   sg13_lv_pmos w=1u   l=0.5u       as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

XMK3N     ready   q       VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMK4N     ready   waiting VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMK3P     kp      q       VDD     VDD   sg13_lv_pmos w=2u   l=0.13u      as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMK4P     ready   waiting kp      VDD   sg13_lv_pmos w=2u   l=0.13u      as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMK5N     readyb  ready   VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMK5P     readyb  ready   VDD     VDD   sg13_lv_pmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Output driver
* ----------------------------------------------------------------------------

* taper of about 4 into 2 pF
XMO1N     o1      qb      VSS     VSS   sg13_lv_nmos w=0.6u l=0.13u      as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMO1P     o1      qb      VDD     VDD   sg13_lv_pmos w=1.2u l=0.13u      as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMO2N     o2      o1      VSS     VSS   sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.408p ps=6.16u pd=3.08u
XMO2P     o2      o1      VDD     VDD   sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.63p  ad=0.816p ps=11u   pd=5.48u
XMO3N     OUT     o2      VSS     VSS   sg13_lv_nmos w=10u  l=0.13u ng=4 as=2.55p  ad=1.7p   ps=17u   pd=11.4u
XMO3P     OUT     o2      VDD     VDD   sg13_lv_pmos w=20u  l=0.13u ng=8 as=4.25p  ad=3.4p   ps=28.4u pd=22.7u

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------

Cwramp    ramp    VSS     10f  $ estimate
Cwdis     dis     VSS     5f   $ estimate
Cwq       q       VSS     3f   $ estimate
Cwqb      qb      VSS     5f   $ estimate
Cwreset   reset   VSS     3f   $ estimate
Cwrearm   rearm   VSS     5f   $ estimate
Cwo2      o2      VSS     10f  $ estimate

.ends oneshot
