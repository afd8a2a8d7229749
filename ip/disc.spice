* ----------------------------------------------------------------------------
* disc.spice  continuous-time discriminator with switchable hysteresis
* ----------------------------------------------------------------------------
* Two diode-loaded gain stages ahead of the hysteresis pair keep the latch's
* swing off SO and scale its hysteresis down to about 1.5 fC at the input. A
* current comparator and a replica inverter give the rail-to-rail DOUT.

.subckt disc SO THR TA TB HYST DOUT VBN VBP VDD VSS

* ----------------------------------------------------------------------------
* Input resistors
* ----------------------------------------------------------------------------

* The trim DAC's current flows through these, so a trim step is I x R.
XRA    SO     TA     VSS  rppd w=1u l=13u
* R_B is R_A plus about 5.5 kohm. The DAC's common current sees the shaper's
* R3 on the SO side and only VBL's 1.3 kohm and the bench's 100 ohm on the
* THR side, and the front end's own offset is near zero (design note 1.9).
XRB    THR    TB     VSS  rppd w=1u l=34u

* ----------------------------------------------------------------------------
* Stage 1: input pair
* ----------------------------------------------------------------------------

* weak inversion for the low input level at ff_hot; large for its offset
XM1    d1     TA     t1     VSS  sg13_lv_nmos w=24u l=0.5u ng=4  as=5.1p ad=5.1p ps=31.7u pd=31.7u
XM2    d2     TB     t1     VSS  sg13_lv_nmos w=24u l=0.5u ng=4  as=5.1p ad=5.1p ps=31.7u pd=31.7u
* ten VBN units (about 40 uA), Vdsat about 0.1 V
XMT1   t1     VBN    VSS    VSS  sg13_lv_nmos w=20u l=1u ng=10 as=3.74p ad=3.74p ps=25.74u pd=25.74u
* Diode loads keep d1 and d2 low-impedance, so the latch cannot kick SO.
* The VBP sources beside them carry 15 uA of each side's current, which
* lowers the diodes' gm and raises the stage gain at no extra supply current.
XMD1   d1     d1     VDD    VDD  sg13_lv_pmos w=3u l=0.4u        as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMD2   d2     d2     VDD    VDD  sg13_lv_pmos w=3u l=0.4u        as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMB1   d1     VBP    VDD    VDD  sg13_lv_pmos w=12u l=1u ng=3    as=2.89p ad=2.89p ps=18.63u pd=18.63u
XMB2   d2     VBP    VDD    VDD  sg13_lv_pmos w=12u l=1u ng=3    as=2.89p ad=2.89p ps=18.63u pd=18.63u

* ----------------------------------------------------------------------------
* Stage 2: second gain stage
* ----------------------------------------------------------------------------

* its offset is divided by stage 1's gain, so it is small and fast
XM5    f1     d1     t3     VSS  sg13_lv_nmos w=8u l=0.5u ng=2   as=2.04p ad=2.04p ps=13.02u pd=13.02u
XM6    f2     d2     t3     VSS  sg13_lv_nmos w=8u l=0.5u ng=2   as=2.04p ad=2.04p ps=13.02u pd=13.02u
* eight VBN units
XMT3   t3     VBN    VSS    VSS  sg13_lv_nmos w=16u l=1u ng=8  as=2.99p ad=2.99p ps=20.94u pd=20.94u
XMD5   f1     f1     VDD    VDD  sg13_lv_pmos w=3.5u l=0.4u      as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMD6   f2     f2     VDD    VDD  sg13_lv_pmos w=3.5u l=0.4u      as=1.19p ad=1.19p ps=7.68u pd=7.68u
* three VBP units, as in stage 1
XMB5   f1     VBP    VDD    VDD  sg13_lv_pmos w=12u l=1u ng=3    as=2.89p ad=2.89p ps=18.63u pd=18.63u
XMB6   f2     VBP    VDD    VDD  sg13_lv_pmos w=12u l=1u ng=3    as=2.89p ad=2.89p ps=18.63u pd=18.63u

* ----------------------------------------------------------------------------
* Stage 3: pair with hysteresis
* ----------------------------------------------------------------------------

XM3    e1     f1     t2     VSS  sg13_lv_nmos w=2u l=0.5u        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4    e2     f2     t2     VSS  sg13_lv_nmos w=2u l=0.5u        as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Small devices on twelve VBN units keep the latch nodes light, because
* their slewing set most of the delay at small overdrive. The cross pair,
* the diodes and their copies M7 and M8 run at minimum length for the same
* reason. Their mismatch adds about 0.3 mV at SO with hysteresis off, which
* the narrower stage-1 diodes win back through stage 1's gain.
XMT2   t2     VBN    VSS    VSS  sg13_lv_nmos w=24u l=1u ng=12 as=4.36p ad=4.36p ps=30.3u pd=30.3u
XMD3   e1     e1     VDD    VDD  sg13_lv_pmos w=1u l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD4   e2     e2     VDD    VDD  sg13_lv_pmos w=1u l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The cross pair must beat the diodes' gm plus the output conductances
* before it latches. At a ratio of 1.9 the window is 1.9 to 3.2 mV at SO over
* the five corners, so it stays inside the 2 fC threshold.
XMX3   e1     e2     hs     VDD  sg13_lv_pmos w=1.9u l=0.13u     as=0.646p ad=0.646p ps=4.48u pd=4.48u
XMX4   e2     e1     hs     VDD  sg13_lv_pmos w=1.9u l=0.13u     as=0.646p ad=0.646p ps=4.48u pd=4.48u
* HYST low opens the cross pair
XMH    hs     hystb  VDD    VDD  sg13_lv_pmos w=4u l=0.13u ng=2  as=1.02p ad=1.02p ps=7.02u pd=7.02u

XMHN   hystb  HYST   VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u     as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMHP   hystb  HYST   VDD    VDD  sg13_lv_pmos w=0.6u l=0.13u     as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ----------------------------------------------------------------------------
* Current comparator
* ----------------------------------------------------------------------------

* M7 and M8 copy the latch diodes' currents one to one
XM7    o1     e1     VDD    VDD  sg13_lv_pmos w=1u l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9    o1     o1     VSS    VSS  sg13_lv_nmos w=1.4u l=0.7u      as=0.476p ad=0.476p ps=3.48u pd=3.48u
XM10   x      o1     VSS    VSS  sg13_lv_nmos w=1.4u l=0.7u      as=0.476p ad=0.476p ps=3.48u pd=3.48u
XM8    x      e2     VDD    VDD  sg13_lv_pmos w=1u l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------

* M11 runs near M9's current density from VBP, so it switches close to where
* V(x) equals V(o1), the point at which the mirror is balanced.
XM11   xb     x      VSS    VSS  sg13_lv_nmos w=1.12u l=0.7u     as=0.381p ad=0.381p ps=2.92u pd=2.92u
XM12   xb     VBP    VDD    VDD  sg13_lv_pmos w=8u l=1u ng=2     as=2.04p ad=2.04p ps=13.02u pd=13.02u
XMBN   DOUT   xb     VSS    VSS  sg13_lv_nmos w=1u l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP   DOUT   xb     VDD    VDD  sg13_lv_pmos w=2u l=0.13u       as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends disc
