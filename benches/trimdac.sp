trimdac: V(TA) - V(TB) over the 64 codes into the discriminator
* ----------------------------------------------------------------------------
* trimdac.sp  code steps of the DAC at the baseline level
* ----------------------------------------------------------------------------
.include ip/bias.spice
.include ip/disc.spice

Vsup     vdd      0        {vdd}

* ---- bias -------------------------------------------------------------------
* the bias current with its source's compliance, as in the channel benches
Bbias    vdd      ibias    i = 10u * (1 - exp(-max(v(vdd, ibias), 0) / 50m))
Rbias    vdd      ibias    100meg
Xbias    ibias vbl vbn vbp vbt vcp vcl vdd 0                            bias

* ---- baseline sources ---------------------------------------------------------
* SO sits at the baseline behind the shaper's R3, driven here by VBL, the
* transistor replica of the shaper's output level, so no ideal buffer enters.
* THR takes VBL's output through the bench's 100 ohm.
XR3      vbl      so       0        rppd w=1u l=19.19u
Rth      vbl      thr      100

* ---- pins from standard cells ---------------------------------------------
* The pins step through the 64 codes in Gray order, one every 200 ns, so
* that each step moves one bit. The run time goes with the number of edges,
* and a code step of the extracted block settles within about 200 ns at
* ff_hot, where the switches run in weak inversion.
.param period=200n edge=1n

* Only settled levels are read, so a loose truncation tolerance costs no
* accuracy and cuts the run time by 2.5 times.
.options trtol=200
Vt0      trim0_set 0       pulse(0 {vdd} {period}    {edge} {edge} {2*period - edge}  {4*period})
Vt1      trim1_set 0       pulse(0 {vdd} {2*period}  {edge} {edge} {4*period - edge}  {8*period})
Vt2      trim2_set 0       pulse(0 {vdd} {4*period}  {edge} {edge} {8*period - edge}  {16*period})
Vt3      trim3_set 0       pulse(0 {vdd} {8*period}  {edge} {edge} {16*period - edge} {32*period})
Vt4      trim4_set 0       pulse(0 {vdd} {16*period} {edge} {edge} {32*period - edge} {64*period})
Vt5      trim5_set 0       pulse(0 {vdd} {32*period} {edge} {edge} {32*period - edge} {128*period})
Vhyst    hyst_set  0       0
Vsrch    search_set 0      0

Xbhyst   hyst      hyst_set    vdd  0  sg13g2_buf_1
Xbsrch   search    search_set  vdd  0  sg13g2_buf_1
Xbt5     trim5     trim5_set   vdd  0  sg13g2_buf_1
Xbt4     trim4     trim4_set   vdd  0  sg13g2_buf_1
Xbt3     trim3     trim3_set   vdd  0  sg13g2_buf_1
Xbt2     trim2     trim2_set   vdd  0  sg13g2_buf_1
Xbt1     trim1     trim1_set   vdd  0  sg13g2_buf_1
Xbt0     trim0     trim0_set   vdd  0  sg13g2_buf_1

* ---- block and load -----------------------------------------------------------
Xdac     trim5 trim4 trim3 trim2 trim1 trim0 search ta tb vbn vdd 0     trimdac
Xdisc    so thr ta tb hyst dout vbn vbp vdd 0                           disc

.control
tran 20n 12.8u
linearize v(ta) v(tb)
let pair = v(ta) - v(tb)

* the code of each 200 ns slot, sampled 20 ns before its end
let diff = vector(64)
let slot = 0
while slot < 64
  let code = 0
  let weight = 1
  let rest = slot
  while weight < 64
    let low = rest - 2 * floor(rest / 2)
    let next = floor(rest / 2) - 2 * floor(rest / 4)
    let code = code + weight * abs(low - next)
    let rest = floor(rest / 2)
    let weight = 2 * weight
  end
  let diff[code] = pair[10 * slot + 9]
  let slot = slot + 1
end

* steps, LSB and DNL
let lsb_v = (diff[63] - diff[0]) / 63
let wrong_steps = 0
let dnl_lsb = 0
let code = 0
while code < 63
  let step = diff[code + 1] - diff[code]
  if step <= 0
    let wrong_steps = wrong_steps + 1
  end
  let error = abs(step / lsb_v - 1)
  if error > dnl_lsb
    let dnl_lsb = error
  end
  let code = code + 1
end
let lsb_mv = lsb_v * 1e3
let span_mv = (diff[63] - diff[0]) * 1e3
let mid_mv = diff[32] * 1e3
print wrong_steps
print lsb_mv
print dnl_lsb
print span_mv
print mid_mv
.endc
.end
