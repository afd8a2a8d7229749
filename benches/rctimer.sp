rctimer: RC timer's period at the corner and at 27 C and 1.20 V
* ----------------------------------------------------------------------------
* rctimer.sp  period over ten cycles against the kit's R times C
* ----------------------------------------------------------------------------
.include ip/rctimer.spice

Vsup     vdd     0       {vdd}
Ven      en      0       pwl(0 0 100n 0 101n {vdd})
Xtimer   en      clk     vdd  0  rctimer
Cload    clk     0       20f

* Charge tolerance tightened from the default 1e-14 C: at the default,
* ngspice now and then lost the time step at nbias in mid-ramp, which it never
* did with ideal resistors in place of the kit's.
.options chgtol=1e-16

* sheet values of the corner, read back as voltages
Vrsh     rsh     0       {rsh_rppd}
Vcarea   carea   0       {cap_carea * 1e15}

.control

* at the corner's supply and temperature
tran 0.1n 3.6u 0 0.5n
let half = v(vdd)[0] / 2
meas tran idle_a avg i(vsup) from=20n to=90n
meas tran idle_en_a avg i(ven) from=20n to=90n
meas tran rise3 when v(clk)=$&half rise=3
meas tran rise13 when v(clk)=$&half rise=13
meas tran running_a avg i(vsup) from=$&rise3 to=$&rise13
meas tran running_en_a avg i(ven) from=$&rise3 to=$&rise13
let period = (rise13 - rise3) / 10
let on_ua = -running_a * 1e6
let en_ua = -running_en_a * 1e6
let off_ua = -(idle_a + idle_en_a) * 1e6
let rsh_ohm = v(rsh)[0]
let carea_ff = v(carea)[0]
echo "period_s = $&period" > rctimer.txt
echo "on_ua = $&on_ua" >> rctimer.txt
echo "en_ua = $&en_ua" >> rctimer.txt
echo "off_ua = $&off_ua" >> rctimer.txt
echo "rsh_ohm = $&rsh_ohm" >> rctimer.txt
echo "carea_ff = $&carea_ff" >> rctimer.txt

* the production measurement: the corner's passives at 27 C and 1.20 V
option temp=27
alter vsup dc=1.2
alter @ven[pwl] = [ 0 0 100n 0 101n 1.2 ]
tran 0.1n 3.6u 0 0.5n
meas tran rise3 when v(clk)=0.6 rise=3
meas tran rise13 when v(clk)=0.6 rise=13
let period = (rise13 - rise3) / 10
echo "period27_s = $&period" >> rctimer.txt
.endc
.end
