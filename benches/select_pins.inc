* ----------------------------------------------------------------------------
* select_pins.inc  shaping select code from the corner's passives
* ----------------------------------------------------------------------------
* Production sets the code from R times C measured at 27 C and 1.20 V. A
* bench takes that product from its corner's own rppd sheet resistance and
* cmim area capacitance, against their typical 260 ohm and 1.5 fF/um2. The
* capacitors scale by 0.835 + 0.0275 code, so the nearest code brings the
* product back to typical. A run at the band's edge moves the code by
* select_shift, which a deck may set after this file.
.param select_shift = 0
.param rc_ratio     = {rsh_rppd / 260 * cap_carea / 1.5e-15}
.param select       = {max(0, min(15, floor((1 / rc_ratio - 0.835) / 0.0275 + 0.5) + select_shift))}

.param sel3 = {floor(select/8)}
.param sel2 = {floor(select/4) - 2*floor(select/8)}
.param sel1 = {floor(select/2) - 2*floor(select/4)}
.param sel0 = {select          - 2*floor(select/2)}

Vs3      sel3_set   0  {sel3*vdd}
Vs2      sel2_set   0  {sel2*vdd}
Vs1      sel1_set   0  {sel1*vdd}
Vs0      sel0_set   0  {sel0*vdd}

Xbs3     sel3    sel3_set    vdd  0  sg13g2_buf_1
Xbs2     sel2    sel2_set    vdd  0  sg13g2_buf_1
Xbs1     sel1    sel1_set    vdd  0  sg13g2_buf_1
Xbs0     sel0    sel0_set    vdd  0  sg13g2_buf_1
