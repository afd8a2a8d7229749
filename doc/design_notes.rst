=====================
Bhidra design notes
=====================

Each note records one failure met while the first cut was designed, with its
cause and its fix. Figures are from block-level decks of the schematic at tt
unless a note names another run.

1 Front end
===========

1.1 Mirror ratios off through finger width
------------------------------------------

The preamp's top source gave 0.81 mA instead of 1.1 mA and its sink 0.15 mA
instead of 0.1 mA. The copies used 10 um fingers while the diodes had 2 um and
4 um, so edge effects set a different current density. Every mirror now copies
its reference's finger width (2 um nMOS, 4 um pMOS, 1 um on VBT).

1.2 Top source pushed into triode at ss_cold
--------------------------------------------

With VCP at VDD - 0.65 V the 1.1 mA top source kept 0.18 V, and after the move
to the higher-overdrive VBT line it kept 0.24 V against a 0.25 V Vdsat at
ss_cold. The VCP diode became 0.5u/1.5u, which leaves 0.33 to 0.44 V.

1.3 Plain-diode VBL mismatched by DIBL
--------------------------------------

A diode sits at Vds = Vgs, while M1 and the shaper's input sit near 0.8 to
0.9 V, so VBL was 5 to 10 mV off SO with a 12.7 mV spread over the corners.
VBL is now a two-fifths copy of the shaper core with its output tied to its
input, which cut the spread to 2.6 mV. The rest is open and is trimmed out.

1.4 First ENC of 3226 e
-----------------------

Noise of the VCP diode, its sink and the VBN reference reached the fold nodes
through the cascodes and through the unfiltered VBL copy. An rppd and cap_cmim
filter on every gate line inside each block gave 1513 e. The separate VBT line
for the top source, Cf of 0.32 pF and an R3 C3 integration of 5 kohm and
0.6 pF then gave 1368 e at tt in the block deck (1410 e in the ``enc`` bench of
the whole channel).

1.5 Clamp with its gate at VSS tracked badly
--------------------------------------------

A clamp pMOS with its gate at VSS compressed 100 fC by 8 to 12% at tt, ss_cold
and ff_hot, because its turn-on moved with the baseline. The gate now takes
the VCL line, a replica pMOS plus a 0.13 V rppd shift, so the clamp opens at
the same signal at every corner. The shift current first flowed into VBL and
moved it; it now returns through its own diode.

1.6 Per-device noise totals of OSDI devices
-------------------------------------------

In ``.noise`` with a summary per device, ngspice's totals for OSDI devices were
wrong. The noise split was read from the sub-entries (channel, gate and
flicker noise) instead. The benches use only the total output spectrum.

1.7 ENC of the first cut by device
----------------------------------

The largest parts of the ENC at 10 pF, read from the per-device sub-entries
of ``.noise`` (note 1.6), were M1 758 e, the preamp's top source 573 e, Rf
428 e, the shaper's R2 and R1 394 e and 344 e, the preamp's sink 315 e and
the nine bias-line filters together 327 e, of 1347 e at tt. At ff_hot the
same devices gave 1636 e. The preamp holds 70% of the noise power and the
shaper 25% (dev decks, schematic). Every gate-line filter then got twice its
resistance and capacitance, and the top source became 880 um over a 91 ohm
rppd (0.1 V of degeneration, which keeps 57 mV above Vdsat at ss_cold),
mirrored from a degenerated copy in the bias block. That gave 1259 e at tt
and 1541 e at ff_hot in the ``enc`` bench. Halving the preamp's sink saved
45 e more but halved the cascode's gm and cost 0.28 ns of walk, so it was
dropped. The doubled VBT filter held the ``startup`` bench at 24.3 us against
20 us, so that one filter is back at its first size (6.8 us).

1.8 Shaping for the rise of the detector's current
--------------------------------------------------

With an ideal comparator at SO the chain's own walk was 5.63 ns at tt and
6.53 ns at ss_hot, 2.1 ns of it from R3 C3 and the load on SO. Runs of one
parameter each priced every time constant in walk against ENC. Halving C3
saved 0.84 ns for 189 e, and a 25% longer RfCf saved 93 e for 0.24 ns, so C3
went to 0.6 times (R3C3 1.8 ns, R3 stays because it carries the DAC's
current), Rf to 59 kohm (RfCf 19 ns) and R2 to 0.9 times (R2C2 10.8 ns) to
hold SO's gain near 2.25 mV/fC inside the linearity row at ff_hot. The chain
alone then took 4.99 ns at tt and 5.76 ns at ss_hot (dev decks). The tail
at 100 ns rose to 7.1 to 8.2%, inside its 10% limit. A third attempt, C1 and
C2 1.4 times larger with R1 and R2 shorter, fell on the same line as every
other variant: walk = 4.99 ns - 4.8 ps x (ENC - 1355 e) at tt, within
0.15 ns. Within this architecture and power the chain trades walk against
ENC along that line, and ENC at ff_hot stays near 1658 e.

1.9 Baseline reference against SO
---------------------------------

At code 32 V(SO) - V(VBL) holds the DAC's SO-side current in R3 (4.36 mV at
tt), which R_B in the discriminator cancels, and the front end's own part
(-2.11 mV at tt, -3.74 mV at ss_cold), which had cancelled part of the
former. The preamp's M1 ran 3.8% above the shaper input's current density
and the VBL copy 1.2% above it. The degenerated top source's resistor was
set to 101 ohm and the copy's input made 1% wider, which took the front
end's part to 0.20 mV at tt, 0.69 mV at ff_hot and -1.52 mV at ss_cold
(dev operating points). R_B then grew by 8.5 squares to recentre the
mid-code offset, and the ``trim`` bench at tt read 0.16 fC before trim. The
spread over the corners is not halved, because the preamp's degenerated top
source and the shaper's plain mirrors do not move alike at ss_cold. Making
them track needs new bias lines, since VBP also feeds the discriminator and
the one-shot. The copy's ratio of note 1.12 later brought the spread over
the corners to about 0.45 mV without them.

1.10 Spread before trim from the front end
------------------------------------------

Operating points of the whole channel at tt with mismatch on one group of
devices at a time (30 seeds) put nearly all of the first cut's 3.9 fC
sigma in the front end: the shaper core 5.77 mV, the VBL copy 3.84 mV, the
bias mirrors 1.94 mV and the preamp core 1.69 mV at SO, against 0.20 mV for
the discriminator and DAC together in this run. The shaper input's offset
reaches SO 1.71 times (1 + R2/R1). The kit gives each MOS instance one
gate-length draw of 2 nm sigma, whatever its width, which is 1.5% at
l=0.13u and dominated the shaper core. The inputs of the shaper and of the
VBL copy are now one instance a finger, and M1 ten instances, to be drawn
as interleaved common-centroid rows. Every device together then gave
3.98 mV sigma, 1.8 fC. The gain rests on the kit's per-instance model.

1.11 Passive select bits, scratch prototype
-------------------------------------------

A worked design holds the RC product with select bits that switch C1 and C2
together and C3 to VSS, with R3 and Rf fixed. Rf cannot be switched: in
series the switches' capacitance turned it into an RC ladder (gain +7%,
walk 5.38 ns), in parallel the branch loaded PO (5.73 ns). In a scratch
prototype with the code set by hand the low passive corner went from 1658 e
to 1473 e and the high one from 5.79 ns to 5.41 ns of chain walk, with
0.18 ns lost to switch parasitics. Within a band of +-5% the chain would sit
near 1518 e and 5.38 ns at the band's two ends, over both budgets with the
discriminator's 1.5 ns, so the bits alone do not close the rows. The
production measurement would be a ratiometric one-shot timer drawn like Rf
and switched by the same bits. Note 1.16 gives the select bits as built.

1.12 Held offset moving with the bias lines' supply error
--------------------------------------------------------

A code searched at 27 C and 1.20 V and held at ss_cold was 0.56 fC off.
Operating points and trip sweeps of the channel at ss with the code held
(dev decks, extracted discriminator and DAC, the other blocks as schematics)
at 1.08, 1.20 and 1.32 V and at -10, 27 and 70 C put the move in the front
end. MN1 and MN3, the VBN copies that feed the VBP and VBT diodes, have their
drains on those diodes, which follow the supply. From 1.20 to 1.08 V at 27 C
their currents fell 4.6% and 5.0%. The preamp's input current (1.1 mA of top
source less 0.1 mA of sink) then fell 5.6% and the shaper's (0.15 less
0.05 mA) 7.4%, so PO rose 0.86 mV against SUM, and SO, which moves as
1.73 SUM - 0.73 PO, fell 0.76 mV against VBL, whose copy had the shaper's
ratio. The trip moved 0.50 mV at 1.08 V and 27 C and 0.70 mV at 1.08 V and
-10 C.

A cascode on MN1 and MN3, biased from a resistor-fed diode, halved the
supply part, but its node moved 66 mV over the temperature range and the
move at 1.08 V and -10 C grew to 0.90 mV; it was dropped. The VBL copy now
takes 70 uA from VBP and sinks 30 uA, so its 40 uA input answers a line
error 1.75 times, close to 1.73 x 1.5 - 0.73 x 1.1 = 1.79, and VBL moves
with SO. Its input fingers went from 8.1 to 7.96 um to keep SUM - VBL at
0.17 mV at tt. The same decks then gave a move of at most 0.30 mV at ss, tt
and ff over the six points. ``signoff sim`` of the ``trim`` bench on this
version gave a held offset of 0.11 fC at ss_cold (0.56 before), 0.16 fC at
ss_hot (0.39) and 0.011 fC at ff_hot (0.43), and an offset before trim of
0.11 to 0.25 fC over those corners and tt (0.14 to 0.84 before). Over the 30
samples the worst held offset was 0.5004 fC (sample 28, one sample over),
against 0.60 fC and four over. Sample 28's search ended on code 41, two codes
from its best: static trips read +0.15, -0.35 and -0.85 mV at codes 39, 40
and 41, and the last decision saw 14 of its 16 noise draws negative (a mean
of -0.61 mV, about 4.5 sigma of a 16-draw mean), so 0.39 fC of its held
figure is the search's. The copy draws 10 uA more.

1.13 Held drift by block over the samples
-----------------------------------------

DC trip sweeps at tt and code 32 for 60 mismatch seeds, at 27 C and 1.20 V
against 70 C and 1.08 V and -10 C and 1.32 V (dev decks, extracted
discriminator and DAC), split the per-sample move at SO into the front
end's (SO - VBL), the DAC's (through the resistors) and the
discriminator's own part. The move had 0.38 and 0.29 mV sigma at the two
ends: the front end 0.23 and 0.22 mV, the discriminator 0.30 and 0.21 mV,
the DAC 0.02 mV. Runs with mismatch on one group of devices only (40 seeds,
``mm_ok=0`` on every other device, resistors and capacitors without
mismatch) gave, as move sigma at the two ends against offset sigma at
27 C:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Group
     - Move (mV)
     - Offset (mV)
   * - Discriminator input pair
     - 0.034, 0.047
     - 1.55
   * - Discriminator stage-1 loads
     - 0.058, 0.060
     - 0.52
   * - Discriminator stage 2
     - 0.095, 0.090
     - 0.61
   * - Discriminator stage 3 and output
     - 0.190, 0.107
     - 0.47
   * - Front end (bias, preamp, shaper)
     - 0.219, 0.208
     - 4.19
   * - Bias lines (MN1, MN3, their diodes, the VBN diode)
     - 0.100, 0.098
     - 1.80
   * - Trim DAC
     - 0.021, 0.026
     - below 0.01

The input pair's offset is a threshold mismatch and stays put. Behind it,
an offset reaches the input through the gain of the stages ahead, which
falls at 70 C: stage 3's part grew 36% there and fell 21% at -10 C, 0.147 mV
of its 0.190 mV from temperature alone. The bias lines' part is a current
error, which the front end's inputs turn into Vgs in weak inversion, so it
scales with absolute temperature, about 5% at each end.

The third change for the held rows gave the VBP and VBT generators four
fingers a side (20 uA each, 36 uW more), which halves the lines' mismatch.
In the 60-seed decks the offset before trim fell from 4.26 to 3.82 mV sigma
and the move from 0.38 and 0.29 to 0.37 and 0.27 mV sigma. ``signoff sim``
of the ``trim`` bench at the five corners and the 30 samples then gave a
worst held offset of 0.16 fC at the corners (ss_hot) and 0.48 fC over the
samples (sample 6), every sample under 0.5 fC, an offset after trim of at
most 0.16 fC over the samples, and a spread before trim of 1.79 fC sigma
(1.86 before). The held row over the samples is met with 0.02 fC to spare.

The largest part left is the discriminator's later stages. Cutting it needs
larger stage-2 and stage-3 devices in the drawn discriminator, which load
the nodes that set its delay at small overdrive, and walk is already missed;
that was not done.

1.14 Noise by source
--------------------

ngspice's per-generator sub-entries of a ``.noise`` run of the whole channel
(note 1.6), summed in power by device, split SO's noise as the following
table gives, as a share of the noise power and as ENC in electrons
(ENC times the root of the share). Each figure is from the ``enc`` bench's
deck with the split added, extracted discriminator and DAC, and the split's
total matched the bench's ENC within 0.1 e. The columns before and after
are the channel before and after the first change of note 1.15.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 14 14 14

   * - Source
     - Current
     - tt before
     - ff_hot before
     - tt after
     - ff_hot after
   * - M1, ten instances
     - 1007 uA
     - 39.2% 836
     - 37.1% 1001
     - 40.6% 826
     - 38.3% 987
   * - Preamp top source XMTOP
     - 1110 uA
     - 11.4% 451
     - 13.0% 591
     - 11.8% 445
     - 13.4% 583
   * - Its degeneration XRTOP
     - 1110 uA
     - 4.6% 285
     - 4.3% 342
     - 4.7% 282
     - 4.5% 338
   * - Rf
     - 0
     - 7.9% 376
     - 6.7% 426
     - 7.7% 359
     - 6.5% 406
   * - Preamp sink
     - 103 uA
     - 7.2% 358
     - 7.8% 459
     - 7.4% 354
     - 8.1% 453
   * - Preamp cascode
     - 103 uA
     - 3.2% 240
     - 4.3% 340
     - 3.3% 237
     - 4.4% 336
   * - Preamp clamp
     - 0
     - 0.1% 43
     - 0.3% 93
     - 0.1% 43
     - 0.3% 92
   * - Shaper R1
     - 0
     - 5.0% 300
     - 4.9% 363
     - 4.5% 275
     - 4.4% 334
   * - Shaper R2
     - 0
     - 7.5% 366
     - 7.4% 448
     - 7.1% 345
     - 7.1% 424
   * - Shaper R3
     - 0.9 uA
     - 3.0% 230
     - 2.8% 277
     - 2.9% 222
     - 2.8% 268
   * - Shaper input, top source, cascode, sink
     - 101 to 151 uA
     - 6.1% 330
     - 6.3% 412
     - 5.6% 306
     - 5.9% 387
   * - Gate-line filters, preamp
     - 0
     - 0.4% 84
     - 0.4% 111
     - 0.4% 84
     - 0.5% 110
   * - Gate-line filters, shaper
     - 0
     - 1.3% 154
     - 1.3% 189
     - 1.1% 136
     - 1.2% 169
   * - Gate-line filters, VBL copy
     - 0
     - 0.7% 118
     - 0.8% 144
     - 0.4% 85
     - 0.4% 104
   * - Bias block devices
     - 132 uA
     - 0.8% 118
     - 0.7% 144
     - 0.8% 115
     - 0.7% 140
   * - Discriminator and DAC
     - 196 uA
     - 1.5% 165
     - 1.5% 203
     - 1.5% 158
     - 1.5% 196
   * - Total
     - 1589 uA
     - 1336
     - 1642
     - 1297
     - 1595

M1's part is 26% channel noise, 10% induced gate noise and 2% flicker at tt.
The devices that feed the 1.1 mA fold and its 0.1 mA sink have the
following room above their saturation voltage (Vds less PSP's Vdsat, or a
resistor's drop) at 1.08 V. The top source sets the floor at ss_cold and the
sinks at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Device
     - ss_cold
     - ff_hot
   * - M1
     - 0.643 V
     - 0.493 V
   * - Preamp top source XMTOP
     - 0.056 V
     - 0.136 V
   * - Drop on XRTOP
     - 0.109 V
     - 0.103 V
   * - Preamp cascode (PO's upward room)
     - 0.144 V
     - 0.158 V
   * - Preamp sink
     - 0.350 V
     - 0.156 V
   * - Shaper input
     - 0.642 V
     - 0.492 V
   * - Shaper top source
     - 0.168 V
     - 0.242 V
   * - Shaper cascode
     - 0.148 V
     - 0.156 V
   * - Shaper sink
     - 0.346 V
     - 0.157 V
   * - Bias VCP branch sink XMN2
     - 0.042 V
     - 0.057 V

1.15 First noise change: feedback and filters
---------------------------------------------

ENC was 1336 e at tt and 1642 e at ff_hot. Each secondary source of note
1.14 was cut at its cause, one at a time and then together, in the ``enc``
bench's deck at tt and ff_hot, and the promising sets in the ``walk``,
``linearity``, ``tail``, ``stability``, ``startup`` and ``power`` benches
(``signoff sim``, extracted discriminator and DAC). The table gives every
try.

.. list-table::
   :header-rows: 1
   :widths: 10 38 14 38

   * - Try
     - Change
     - ENC tt / ff_hot (e)
     - Other rows
   * - a
     - 0.08 V of rppd under the preamp sink, with a degenerated replica for its gate
     - 1302 / 1600
     - SO - VBL moved -0.55 mV at ss_cold and -0.37 and +0.34 mV at the supply and temperature ends (+-0.12 mV before), because the replica's VBN unit follows the supply; dropped
   * - b
     - shaper top source and sink degenerated
     - 1319 / 1615
     - SO - VBL +5 mV at ss_cold; dropped
   * - b2
     - b with the VBL copy degenerated alike
     - 1277 / 1566
     - held move +0.45 and -0.31 mV against +0.24 and -0.13 mV; dropped
   * - c
     - five gate-line filter capacitors doubled
     - 1328 / 1630
     - start-up 14.7 us, 14.9 us from the shaper's VBP filter alone
   * - d
     - C3 1.2 times larger
     - 1290 / 1586
     - walk 8.10 and 9.57 ns at tt and ss_hot (+0.22 and +0.28 ns); dropped
   * - e
     - Rf +10%, Cf -10%
     - 1289 / 1582
     - bounded by PO's room and the clamp
   * - f
     - R2 +10%, C2 -10%
     - 1316 / 1612
     - SO's gain +10%
   * - g
     - top source's degeneration +27%
     - 1322 / 1624
     - top source's room at ss_cold 0.029 V; dropped
   * - a+c+e
     - the tries named
     - 1249 / 1530
     - linearity 6.01% at ff_hot; dropped
   * - a+c+e+f
     - the tries named
     - 1233 / 1507
     - linearity 7.75% at ff_hot; dropped
   * - kept
     - Rf 59 to 64 kohm, Cf 0.32 to 0.29 pF, R2 64 to 61 kohm and C2 0.169 to 0.177 pF (R2C2 10.8 ns), shaper VBN and VBL-copy VBP and VBN filter capacitors doubled
     - 1297 / 1595
     - walk 7.89 and 9.28 ns at tt and ss_hot; linearity 4.46% at ss_hot, 3.82% at ff_hot; tail 8.65% at ff_hot; start-up 5.5 us at ss_hot; 1.907 mW
   * - kept, Cf -15%
     - the tries named
     - 1285 / 1582
     - linearity 5.21% at ss_hot; dropped
   * - preamp core current x1.25
     - power over the row
     - 1229 / 1514
     - about +0.33 mW

The kept set raises the gain at PO by 10% and at SO by 4% (2.30 mV/fC at tt),
so every source behind PO counts less, while RfCf and R2C2 keep their time
constants. Linearity at ss_hot bounds Cf, SO's room at ff_hot bounds C2, the
start-up row bounds the filters on VBT and on the shaper's VBP, and the walk
row bounds C3. ENC at ff_hot is 1595 e, still over the 1500 e limit. With
every secondary source at the floor that these tries reached, the budget at
ff_hot comes to about 1540 e (estimate from the tries, not one run): the top
source and its resistor 642 e with all of the ss_cold room used, a
degenerated sink 358 e, the shaper's devices 346 e and the filters 188 e,
with M1 (987 e), Rf, R1, R2, R3, the cascode and the discriminator
unchanged. The preamp core at 1.25 times its current gave 1514 e for about
0.33 mW more. This is the first of the recorded design changes for the ENC
row, and the row stays open.

1.16 Passive select bits
------------------------

Four static bits SEL3..SEL0 switch capacitor segments of the shaper. C2 and
C3 are each 0.835 of their typical value plus binary segments of 0.0275, so
code 0 to 15 takes them from 0.835 to 1.248 times typical and holds R2C2 and
R3C3 for rppd and cmim from 1.21 down to 0.81 of their typical product. C1
moves a quarter as far (0.959 to 1.062). The C1 and C2 segments switch at
SUM through transmission gates, the C3 segments to VSS through an nMOS. An
off segment is shorted to its driven plate (PO, OUT or SO) by a 0.3 um
nMOS, so that its inner node never leaves the rails. The gate drivers run
from VDD through a 1 us rppd and cmim filter, because the on gates couple
the supply into SUM. Rf, R1, R2 and R3 are never switched, so the trim
current's path holds no switch. A transmission gate of 4 um nMOS and 8 um
pMOS measured 4.3 kohm at SUM's level (0.485 V) at ss, -10 C and 1.08 V,
and every gate is sized for Ron times its segment under 0.1 ns there. At
the ss corners the code is 0 and every segment is off, so Ron matters only
at the crossings of ss transistors with low passives.

Production is to measure R times C at 27 C and 1.20 V and set the nearest
code. Every bench sets the code by that rule from its corner's own rppd
sheet resistance and cmim area capacitance (``benches/select_pins.inc``),
which is the measurement without its error: 6 at tt, 0 at ss_hot and
ss_cold (R times C 1.010 of typical) and 15 at ff_hot and ff_cold (1.011).
The measuring block is not in the channel yet (note 1.17).

The design was reached in the tries of the following table (``signoff sim``
of single benches, extracted DAC; the discriminator of note 2.10 up to the
row "C1 half" and the redrawn one of note 2.19 from there).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Try
     - ENC ff_hot (e)
     - Walk ss_hot (ns)
     - Tail ss_hot (%)
     - Linearity ff_hot (%)
     - Kept
   * - none (landed channel)
     - 1595
     - 9.28
     - below 8.65
     - 3.82
     -
   * - C1, C2, C3 scaled by hand, no switches
     - 1421
     - 8.79
     - 10.55
     - 5.20
     - no
   * - the same with the switches and clamps
     - 1392
     - 9.12
     - 10.43
     - 5.68
     - no
   * - switches at half width (Ron times C 0.2 ns)
     -
     - 8.99
     -
     -
     - no
   * - C1 unswitched, by hand, no switches
     - 1482
     - 8.76
     - 6.81
     - 4.20
     - no
   * - C1 half as far, by hand, no switches
     - 1447
     - 8.79
     - 8.56
     - 4.58
     - no
   * - C1 half as far, switches
     - 1431
     - 9.00
     - 8.50
     - 4.88
     - no
   * - the same, redrawn discriminator
     - 1421
     - 7.98
     - 8.45
     - 5.13
     - no
   * - C1 unswitched, redrawn discriminator
     - 1467
     -
     -
     - 4.65
     - no
   * - C1 a quarter as far, switches, redrawn discriminator
     - 1442
     - 7.93
     - 7.58
     - 4.85
     - yes
   * - the same with C3 0.85 times smaller
     - 1462
     - 7.82
     -
     - 5.00
     - no

Holding R1C1 with R2C2 left RfCf, which no bit can reach, to move the tail
with the passives: RfCf against R1C1 sets the share left at 100 ns, which
rose to 10.4% at ss_hot. Holding the shaping at ff_hot also raised SO's
peak there, and linearity with it. A zero that follows RfCf part of the way
trades the tail at ss_hot against linearity and ENC at ff_hot, and a
quarter of C2's range for C1 keeps all three inside their limits. The
switches' load on SUM slows the shaper's loop, which costs 0.2 to 0.3 ns of
walk and gains about 25 e of ENC at ff_hot.

The code off the rule (``make band``, outside CI, kept design) gives ENC at
ff_hot of 1452 and 1463 e with the codes one and two steps low (R2C2 1.2%
and 3.4% under typical, against 1.1% over with the rule's code), and walk
at ss_hot of 8.03 and 8.12 ns with the codes one and two steps high (4.4%
and 7.7% over, against 1.0%). In the sign-off run of this revision ENC is
1164 to 1442 e (1273 e at tt) and meets its row at every corner, and walk is
6.80 to 7.93 ns (7.28 ns at tt). This is the second recorded design change
for both rows, and the last for ENC.

1.17 Measurement of R times C, not in the channel
--------------------------------------------------

The code must come from R times C measured on the macro. A single RC ramp
timed at the pins was dropped at the review (design review S1, S2): about
100 ns cannot be timed to 1% by the controller's clock or through pad
delays, and comparator offset and delay, rppd's temperature coefficients
and fixed parasitics on the replica add to about 7%.

``ip/rctimer.spice`` is a relaxation oscillator of two replica ramps, each
a 110 kohm rppd at the shaper's width into a 1.23 pF cmim. Ramp A rises
from VSS and ramp B falls from VDD, in turn, to VDD/2 from an rhigh
divider. One comparator serves both ramps, so its offset cancels to first
order, and a latch blanks each phase change for 2 ns. The comparator's delay
adds to the period, so a 38 kohm rppd feeds the starting ramp during the
blanking window, which takes the delay and most of the fixed capacitance
back. The block draws 19.5 uA at tt while EN is high and 46 nA while it is
low. Its bench (``rctimer`` in ``benches/outside.toml``, outside CI) gave a
typical period of 192.1 ns, and with each corner's passives measured at
27 C and 1.20 V the period follows R times C within -0.52 to +0.85% over
the five corners and four crossings. Ten samples at tt spread 0.22% sigma.
From 27 C and 1.20 V to a corner's own supply and temperature the period
moves -0.71 to +2.18% (ss_cold), which production does not see, because
it measures once at 27 C.

The error budget against the band is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Source
     - Share of R times C
   * - Code step
     - +-1.65%
   * - Timer over corners and crossings
     - -0.52 to +0.85%
   * - Timer mismatch, 3 sigma of 10 samples
     - +-0.65%
   * - Replica against R3 C3, 3 sigma of the kit's rppd mismatch
     - +-1.09%
   * - Replica against the other products (R1 C1), 3 sigma
     - +-0.35%
   * - Counting 7,870 periods at 10 MHz, tester supply and temperature
     - under 0.15%
   * - Sum, linear
     - 4.4%
   * - Sum, random terms root-sum-square
     - 3.9%

The sum sits inside the plan's band of +-5%, with R3's small area the
largest term after the code step. The timer is not in the channel, nor are
the controller's SEL register and period counter, so the benches take R
times C from the corner's sheet values, and production would take it from
the wafer's process control monitor. The timer's deck needs
``chgtol=1e-16``, at which its time step held at the bias node mid-ramp.
The row ``select_measurement`` in ``signoff/pending`` holds it open.

2 Discriminator and trim DAC
============================

2.1 No hysteresis with a cross-pair ratio near 1
------------------------------------------------

Ratios of 1.05 to 1.25 between the cross pair and the diodes gave at most
0.26 mV of hysteresis, because the cross pair must beat the diodes' gm plus
the output conductances before it latches. With the cross-coupled load on the
input pair itself the width then moved steeply with the ratio and the corner
(0.86 to 6.0 mV). The hysteresis pair now sits behind two diode-loaded gain
stages (gain about 3.3 together), so its window is divided by that gain and
each 0.1 of ratio moves the input window by about 2 mV instead of 7 mV. At a
ratio of 1.45 a DC sweep up and down of the whole channel at code 32 gave
2.3 to 2.9 mV at SO over the five corners (dev decks, schematic).

2.2 Output stage offset of several millivolts
---------------------------------------------

An inverter on the current comparator's output switched at its own threshold
instead of at the mirror's level, and the mirrors saw unequal drain voltages,
which gave -2.3 to -6.4 mV of offset. A replica stage at the mirror's current
density and 1 um nMOS mirrors brought it to -0.25 mV.

2.3 Slow release from nMOS DAC sinks
------------------------------------

With long-L nMOS sinks, a 500 mV overdrive pulled TA to -0.05 V and the sinks
left saturation. Their channel charge (about 1.4 pF on TA) gave a 25 to 45 ns
release and kicked VBN. The DAC now uses pMOS sources with a local reference,
and the release takes about 7 ns.

2.4 nMOS steering switches starved at ss_cold
---------------------------------------------

At 1.08 V with TA at 0.48 to 0.6 V, nMOS switches halved the MSB current and
bent the code curve. The switches are pMOS.

2.5 Kickback of the discriminator onto SO
-----------------------------------------

In the ``linearity`` bench of the whole channel at tt, the peak of a 10 fC hit
fell by about 1.5 mV when the discriminator fired, through R_A and the pair's
gate capacitance, and the row read 6.3% against 5%. With the threshold out of
reach the same bench read 2.0%. The latch now swings only behind the two
diode-loaded stages, whose low-impedance nodes barely move, and the row reads
0.96% (``signoff sim ... linearity --corner tt``, schematic).

2.6 DAC mid-scale current through unequal source resistances
------------------------------------------------------------

The ``trim`` bench at tt found -5.25 mV of offset at mid code. The DAC's
common current of about 1.5 uA a side sees R_A plus the shaper's 5 kohm R3 on
the SO side, and R_B plus 100 ohm and VBL's 1.3 kohm on the THR side. R_B is
now 3.4 kohm longer than R_A, and the mid-code offset of the same DC sweep
fell to -0.45 mV at tt (-1.3 to +0.7 mV over the corners).

2.7 DOUT held high after a hit
------------------------------

In the ``chain`` bench at tt OUT gave one pulse in place of three: after the
5 fC hit DOUT stayed high for the rest of the run. The hysteresis was 4.7 mV
(2.5 fC) against a 2 fC threshold, so the release level lay below the
baseline. The window is now about 1.3 fC (note 2.1), which puts the release
level about 0.7 fC above the baseline.

2.8 DAC reference slow at power-up
----------------------------------

The ``startup`` bench at tt settled after 37 us against 20 us. The DAC's
reference diode carried four units (about 0.18 uA) into about 9 pF of unit
gates on its line. Sixteen reference units cut this to 10.9 us.

2.9 Walk of the discriminator
-----------------------------

With an ideal comparator the channel's own walk from 5 to 500 fC at 2 fC is
5.7 ns at tt (time at which SO crosses the level, dev deck). The first
discriminator added 7.2 ns more, 10.3 ns at 5 fC against 3.1 ns at 500 fC,
most of it the latch's slow swing at small overdrive. The gain stages ahead
of the latch brought the ``walk`` bench from 13.1 ns to 8.9 ns at tt; the row
is still open.

2.10 Discriminator walk at small overdrive
------------------------------------------

At 5 fC the time went into the hysteresis pair: its input passed the trip
point about 1.2 ns after SO crossed the level, and its outputs then slewed
about 0.9 V on nodes of some 35 fF from 20 uA for 3.1 ns. The
discriminator's share of the walk was 3.29 ns at tt and 4.42 ns at ss_hot
against a budget of 1.5 ns (whole-channel dev decks, schematic). Three
attempts were recorded, each with the ``walk`` bench as it stood before its
transients were shortened and only the discriminator swapped.

The table gives each attempt's figures.

.. list-table::
   :header-rows: 1
   :widths: 8 40 12 12 16 12

   * - Try
     - Change
     - Walk tt
     - Walk ss_hot
     - Hysteresis, 5 corners
     - Linearity tt
   * - base
     - first cut
     - 8.95 ns
     - 10.96 ns
     - 2.32 to 2.80 mV
     - 1.08%
   * - 1
     - VBP sources of 15 uA beside the stage-1 and stage-2 diodes, so the
       gain ahead of the latch rises about 2.4 times; cross pair 3.8 um
     - 8.00 ns
     - 9.36 ns
     - 1.80 to 2.92 mV
     - 0.04%
   * - 2
     - the latch at half width
     - 7.63 ns
     - 8.94 ns
     - 2.56 to 3.96 mV
     - 0.04%
   * - 3
     - latch tail of twelve units, cross pair 1.8 um (kept)
     - 7.56 ns
     - 8.85 ns
     - 2.24 to 3.40 mV
     - 0.06%

The third attempt brings the discriminator's share to 1.88 ns at tt and
2.24 ns at ss_hot. The widest window (ss_hot) is about 1.7 fC, inside the
2 fC threshold. What is left is the latch's regeneration at small overdrive
and its swing into the current comparator. The row stays open.

2.11 Wire load of the drawn discriminator
-----------------------------------------

The first clean layout took every net that spans several rows to Metal3
columns at the far right, which put about 90 fF on d1 and d2 and 30 fF on e1
and e2, and the discriminator's share of the walk rose to 4.5 ns on the
extracted netlist. Each column now sits beside its net's devices, which cut
those loads to about 30 fF and 12 fF. On the extracted discriminator the walk
bench then read 8.36 ns at tt and 9.93 ns at ss_hot with the first cut's
front end (dev reruns).

2.12 Second pulse at DOUT's release
-----------------------------------

After a hit with the detector's current uncut, SO's tail crosses the release
level slowly (1.40 mV/us after 100 fC and 0.185 mV/us after 500 fC at
ss_cold). The discriminator and one-shot alone at ss_cold were driven
through R3 by the recorded noiseless tail plus seeded noise of SO's own
spectrum from ``.noise`` (0.378 mV rms). The nominal design gave no second
pulse in 83 trials. With the discriminator's mismatch sample 17, whose
window of 1.88 mV is the narrowest of 20 samples at ss_cold, noise seeds 17
and 326 gave two DOUT rises and two OUT pulses after 500 fC. In the five
double pulses found, DOUT was low for 34 to 444 ns before it fired again. A
wider window cannot be had inside the threshold, so the one-shot re-arms
only after DOUT has been low for a set time (note 3.11).

2.13 Offset of the discriminator
--------------------------------

DC sweeps of the discriminator alone at tt with mismatch on its own devices
only (30 seeds) gave 1.98 mV sigma at SO (0.97 fC), about 6% of the variance
of the spread before trim. The input pair gives 1.55 mV, the stage-1 loads
0.58 mV and everything behind stage 1 0.94 mV. No change was made for
offset.

2.14 Held code drifting with the DAC's step
-------------------------------------------

A code held from 27 C and 1.20 V drifted by up to 0.99 fC at the range's
ends. Plain channel decks at tt with only the DAC swapped (trip points at
codes 0, 16, 32, 48 and 63, nominal and five mismatch samples, schematic)
split the drift into its DAC part, the LSB's change times the distance from
mid-scale, and its offset part, the mid-code trip's own move. The LSB moved
-5% at 70 C and 1.08 V and +6% at -10 C and 1.32 V, so the DAC part was 0.59
to 0.73 fC at code 0 or 63 and the offset part 0 to 0.38 fC. The unit came
from 50 um nMOS stacks gated by the 1 um VBN diode, an unlike pair whose
ratio moves with temperature in weak inversion.

The unit is now VBN finger copies of the diode's own geometry, a divider of
sixteen like pMOS fingers, a like nMOS pair and 49 unit stacks in the pref
diode, about 27 nA. Each copy is cascoded so that its drain sits near the
diode's level. A plain copy put 0.40 V more across the copy than across the
diode, which gave 42 nA instead of 26 nA and 11% a supply end in the
review's device decks. The cascode's bias comes from one more divider
finger, and a weak always-on pull-up removes the chain's zero-current
state. The same decks then gave an LSB change of at most 1.9% and a DAC part
of at most 0.13 fC, and the worst held end code drifted by 0.40 fC, most of
it the offset part.

2.15 Full scale of one small copy
---------------------------------

With one VBN finger copy the LSB spread by 6.7% sigma over those six runs,
against 2.0% for the first cut. In a DC deck of the DAC and bias (10 seeds)
the unit current spread by 4.4% with one copy, 3.7% with two and 1.9% with
four copies feeding the sixteen divider fingers, so the DAC has four copies
and four cascodes (20 uA in the branch, 18 uW). The rest comes from the bias
block's own VBN diode of two 2 um fingers, which the copies match.

2.16 Slow code steps at ff_hot
------------------------------

The ``trimdac`` bench first stepped the 64 codes every 25 ns. On the
extracted DAC at ff_hot the DNL read 0.20 LSB, and 0.008 LSB at 200 ns a
code, because the on switches see only about 0.3 V of Vsg at that corner's
chain level while they charge the bit lines. The bench steps in Gray order
every 200 ns and reads each level 20 ns before the next step. A code step
inside the search settles in its 4-cycle window (200 ns at 20 MHz).

2.17 DRC and LVS of the DAC array
---------------------------------

Three DRC rules failed on the first drawn array. The shared middle contact of
a unit stack alone had too little Metal1 (M1.d), so each gets a
0.16 by 0.6 um piece. Rows 51 um long left the middle rows over 20 um from
the rails' taps (LU.a), so two tap strips cross the array at mirrored places.
A column-wide implant split per segment broke pSD.b, so each segment of rows
gets its own pSD. In LVS the end dummy rows had their gates on pref, so netgen
merged them as one parallel device and counted 260 pMOS against 259. Their
gates now go to VDD. The switch and driver wells were open from VDD because
their Metal2 feed stopped 0.45 um short of the rail's Via1.

2.18 Walk budget of the discriminator
-------------------------------------

Whole-channel decks of the ``walk`` bench at tt and ss_hot, with timing
points added on SO, the stage outputs, the latch and DOUT, split OUT's delay
into the chain's (SO crossing its baseline plus 2 fC) and the
discriminator's (DOUT after that crossing), as the following table gives in
ns. The decks reproduce the bench to the last digit, 6.92 and 8.07 ns with
the schematic discriminator and 7.88 and 9.29 ns extracted. The one-shot
adds a constant 0.96 ns at tt and 1.53 ns at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 12 12 12 12

   * - Charge
     - Chain tt
     - Disc tt, schematic
     - Disc tt, extracted
     - Chain ss_hot
     - Disc ss_hot, schematic
     - Disc ss_hot, extracted
   * - 5 fC
     - 6.66
     - 3.99
     - 5.86
     - 7.63
     - 4.78
     - 7.12
   * - 10 fC
     - 4.79
     - 3.46
     - 5.05
     - 5.48
     - 4.15
     - 6.10
   * - 20 fC
     - 3.67
     - 3.12
     - 4.49
     - 4.19
     - 3.72
     - 5.43
   * - 50 fC
     - 2.71
     - 2.78
     - 3.96
     - 3.10
     - 3.29
     - 4.75
   * - 100 fC
     - 2.22
     - 2.56
     - 3.64
     - 2.55
     - 3.02
     - 4.35
   * - 200 fC
     - 1.88
     - 2.36
     - 3.36
     - 2.14
     - 2.80
     - 4.02
   * - 500 fC
     - 1.57
     - 2.16
     - 3.11
     - 1.77
     - 2.57
     - 3.74
   * - Walk
     - 5.09
     - 6.92 in all
     - 7.88 in all
     - 5.87
     - 8.07 in all
     - 9.29 in all

At 3 fC of overdrive (5 fC) the discriminator takes 3.99 ns at tt and
4.78 ns at ss_hot on its schematic. Its 2.21 ns share of the walk at ss_hot
splits into 0.31 ns at the input (TA - TB lagging SO), 0.46 ns in stages 1
and 2, 1.25 ns in the latch's regeneration and 0.26 ns in the current
comparator and buffer. Adding the extracted wire of one group of nets at a
time to the schematic priced it: e1, e2 and hs (12 fF each) 0.53 and 0.72 ns
at tt and ss_hot, d1 and d2 (29 and 34 fF) 0.23 and 0.27 ns, f1 and f2
0.16 and 0.20 ns, the output nets 0.20 and 0.27 ns, and all wire together
0.97 and 1.24 ns. Complementary nets couple by 4 to 11 fF, which counts
twice for a differential signal.

Sizing inside the present arrangement was tried one change at a time on the
schematic, as the following table gives. Current buys 2 to 5 ps of walk per
uA; minimum-length latch devices and a lighter output mirror buy more.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 20 10

   * - Change (schematic)
     - Walk tt
     - Walk ss_hot
     - Window, five corners
     - Current
   * - none
     - 6.92 ns
     - 8.07 ns
     - 0.99 to 1.50 fC
     - 0
   * - stage-2 sources 3 to 2 units
     - 6.98 ns
     - 8.27 ns
     - 1.56 to 2.35 fC, too wide
     - +0.5 uA
   * - latch tail 12 to 16 units
     - 6.87 ns
     - 8.01 ns
     - 0.99 to 1.50 fC
     - +22.6 uA
   * - stage-1 tail 10 to 12 units
     - 6.89 ns
     - 8.04 ns
     - 0.94 to 1.58 fC
     - +5.9 uA
   * - latch at 0.7 times its width
     - 6.86 ns
     - 7.97 ns
     - 0.64 to 1.32 fC
     - +5.9 uA
   * - latch at 0.5 times its width
     - 6.83 ns
     - 7.97 ns
     - none at ff_hot
     - +10.4 uA
   * - latch diodes and cross pair at 0.13 um
     - 6.75 ns
     - 7.82 ns
     - 0.86 to 1.47 fC
     - -11.9 uA
   * - the same with M7 and M8 at 0.13 um
     - 6.65 ns
     - 7.73 ns
     - 0.86 to 1.47 fC
     - +9.6 uA
   * - the same with the output mirror at 1u/0.5u
     - 6.56 ns
     - 7.52 ns
     - no operating point at ss_cold
     - +8.5 uA
   * - kept: stage-1 diodes 3 um, latch at 0.13 um, cross-pair ratio 1.9, output mirror 1.4u/0.7u
     - 6.59 ns
     - 7.63 ns
     - 0.86 to 1.57 fC
     - +9.0 uA

The kept sizing holds the discriminator's offset (1.883 against 1.881 mV
sigma at SO over 200 seeds of the discriminator alone) because the narrower
stage-1 diodes raise the gain ahead of the shorter latch, and it adds
3.2 uA to the ``power`` bench. With the present layout's wire added it is
expected at 7.57 ns at tt and 8.87 ns at ss_hot, and with a redraw that cut
the latch nets' wire to 0.3 times and the rest to 0.5 times at about 7.0 and
8.1 ns (estimates from the same decks, not runs of a layout).

The chain alone takes 5.87 ns at ss_hot, and the input and linear stages of
the kept sizing 0.86 ns more, so 7 ns at ss_hot on the extracted core leaves
the latch, the output and all the wire about 0.3 ns. The discriminator's
share with its layout must come to about 1.1 ns with the present chain and
about 1.6 ns with select bits (chain near 5.4 ns), against about 2.2 ns
expected after a good redraw. The 33 uA left under the power budget buys at
most 0.15 ns, and 0.6 ns would need about 150 uA, which only the
preamplifier could free, at the cost of ENC. Within this arrangement and
power the walk floor at ss_hot is therefore about 8.1 ns extracted (about
7.6 ns with select bits). Reaching 7 ns needs the select bits or shorter
shaping (4.8 ps of walk per electron, note 1.8), a layout that holds the
latch nets near 3 fF and the stage outputs near 10 fF, and a discriminator
whose delay at small overdrive comes much closer to its delay at large
overdrive, with current freed elsewhere.

2.19 Kept sizing drawn
----------------------

The kept sizing of note 2.18 was drawn on a branch of ``layout/disc.py``.
Rows C and D run stage by stage with each tail under its pair, nets that do
not overlap share the lanes between the rows, and complementary nets keep a
lane between them. The block shrank from 6,949 to 5,476 um2 and its wiring
from 249 to 177 fF, and ``signoff/disc.toml`` passed (zero DRC, LVS match,
three pulses at the five corners on the extraction). The extracted wire fell
on e1 and e2 from 12 to 7 fF, on d1 and d2 from 29 and 34 to 19 and 21 fF,
on f1 and f2 from 23 and 20 to 13 and 10 fF, and on x, xb and DOUT from 10
to 13 fF to 3 or 4 fF, with the coupling between complementary nets from 4
to 11 fF down to 0.5 to 1.3 fF. The ``walk`` bench on that extraction gave
7.16 ns at tt and 8.25 ns at ss_hot (7.54 and 8.85 ns with the new sizes on
the old wiring), against 7.89 and 9.28 ns now, so the row would still miss.
``trim`` at ff_hot and ``chain`` at ss_cold held their rows, but ``trim`` at
ss_cold gave no figures: its hysteresis-on trip sweep lost the operating
point under all three option sets. The new sizes on the old wiring failed
the same way, one of two reorderings of the extracted netlist converged, and
the disc bench of the schematic with these sizes had failed there as well,
so the fault lies in how that sweep finds its operating point with the
shorter latch. The trip deck now starts from the run's saved operating
point (note 4.3), with which ``trim`` gave figures at the five corners and
on two samples, and the drawn sizing was adopted. This is the first recorded
design change for the walk row in this round (dev runs of ``signoff sim``
and ``signoff run signoff/disc.toml`` on that branch).

2.20 Shorter integration, not adopted
-------------------------------------

With the select bits of note 1.16 in, ENC at ff_hot had some electrons to
spare, and note 1.8 trades about 4.8 ps of walk for each electron. On the
try "C1 half as far" of note 1.16 (redrawn discriminator), C3 at 0.85 times
its size, with its segments alike, gave 7.82 ns at ss_hot and 7.17 ns at tt
against 7.98 and 7.34 ns, with ENC at ff_hot 1462 e against 1421 e and
linearity at ff_hot 5.00% against 5.13%. On the kept design (1442 e) the
same step would put ENC at ff_hot near 1483 e and, two codes off the rule,
near the 1500 e limit, for 0.16 ns of a walk that still misses by about
0.9 ns. The change was not adopted. At 0.7 times (earlier discriminator)
walk fell 0.40 ns and ENC rose 87 e. It is the third recorded design change
for the walk row (``signoff sim`` of single benches).

2.21 Walk floor
---------------

The walk at ss_hot is the chain's share plus the discriminator's delay at
small overdrive and its wiring. The chain alone (ideal comparator at SO)
took 5.87 ns at ss_hot before the select bits, and the bits scaled by hand
took 0.49 ns off it, so it sits near 5.4 ns, and the switches' load on SUM
puts back about 0.2 ns. The redrawn discriminator with its wiring adds
about 2.4 ns at ss_hot (8.25 ns against the chain's 5.87 ns). The sum,
7.9 ns, is what this arrangement and power give.

Reaching 7 ns at ss_hot needs about 1 ns more, from one of the following.

* Shorter shaping: at 4.8 ps an electron, 1 ns costs about 200 e of ENC, and
  linearity at ff_hot is already within 0.15% of its limit, so the
  integration cannot shorten without more room at SO (a larger supply or a
  shaper output that swings closer to VSS).
* A faster discriminator: note 2.18 puts 0.6 ns at about 150 uA more in the
  gain stages ahead of the latch, and the power row leaves about 40 uA. The
  rest would come from the preamplifier, whose 1.1 mA sets ENC (about 4%
  more ENC for 150 uA less).
* A discriminator whose delay at 3 fC of overdrive comes close to its delay
  at 500 fC, for example a preamplifying stage with its own offset storage
  ahead of the latch, which is a new arrangement with its own review.

Within this arrangement, the power row and the linearity row, the walk
therefore stays over its limit, and the row stays pending with this floor.


3 One-shot and controller
=========================

3.1 One-shot start-up at the latch's metastable point
-----------------------------------------------------

The first one-shot kept its idle state only in an SR latch. Under signoff the
operating point used gmin stepping and landed on the latch's metastable point,
which gave a spurious pulse at 1.4 ns that the width bench read as the first
pulse. The charged timing capacitor now holds the output latch reset, and the
discharge latch is held reset outside the edge window, so the DC state is
unique.

3.2 One-shot edge at the end of a pulse
---------------------------------------

An edge near the end of a pulse gave a short 39 ns pulse in one version and a
merged 141 ns pulse in the next, because the capacitor was set again while
half discharged. A discharge can now start only in a short window and then
runs the whole of a longer one. After the pulse the one-shot waits for its
re-arm (note 3.11), so an edge at the pulse's end cannot join a second pulse
onto the first.

3.3 Missing controller image is silent
--------------------------------------

When d_cosim cannot open the compiled controller, ngspice only warns and the
outputs stay frozen, so a search ends on code 32 as if it had run. The command
benches copy the image into their run folder, because ngspice lowers the case
of ``sim_args``, and treat the warning as a failed run.

3.4 Controller outputs before Icarus runs
-----------------------------------------

d_cosim outputs start at 0, so the operating point saw code 0 with hysteresis
off. The wrapper sends TRIM5 and HYST_EN inverted and the fragment inverts them
back on their nodes, so the operating point sees mid-scale with hysteresis on.

3.5 Icarus flags a known concatenation as unknown
-------------------------------------------------

Icarus 13's ``$isunknown`` reported a known three-part concatenation as
unknown, which gave 149 false failures in the reset test. The outputs are
packed into one vector first.

3.6 Chain bench searched against its own threshold
--------------------------------------------------

With the 2 fC threshold applied from the start of the ``chain`` bench, the
search trimmed it away, so the 1 fC hit fired and DOUT stayed high through
the 5 fC hit (two pulses in place of three at tt). The search is specified
at zero threshold, so the bench's threshold source now holds zero until half
a microsecond before the first hit, and the row reads three pulses at tt.

3.7 Icarus refuses to go back in time
-------------------------------------

Six of the thirty mismatch samples of the first ``signoff run`` stopped with
a time reversal in the Icarus shim, and a ``trim`` run at ss_cold did so at
a reltol of 1e-4 as well. d_cosim had passed a clock edge to Icarus, and
ngspice then rejected the step that ended on that edge and went back. The
controller's clock, reset and start now come from a digital source whose
edges fall on the steps of the 5 ns noise source. With edges 0.5 ns or
2.5 ns after a noise step the reversals stayed, and with the edges on the
steps the failing sample and the ss_cold search both completed (dev reruns
of the failing decks). Should a run still stop on a reversal, the search and
chain benches run it again with the transient step limited to 1.7 ns and
then 1.3 ns, and the log says so. The decks run at a reltol of 1e-4.

3.8 No operating point at ss_cold
---------------------------------

In the first sign-off run at ss_cold, the operating point of the gain deck
(with a hit source and an AC current source on the tube) ended in NaN after
source stepping failed, and the start-up transient stopped at 1.12 us with a
timestep too small at the IBIAS node. The same channel without the hit
source converged. Every deck now runs with rshunt=1e12, itl1=500 and
gminsteps=20, with which both runs complete at ss_cold.

3.9 Bias pin driven far above the supply
----------------------------------------

In the CI run of the clean clone, three of the thirty mismatch samples lost
their operating point with the trouble at the IBIAS node: a DC sweep with
hysteresis on, a gain deck at 70 C and 1.08 V, and a search whose transient
operating point left the controller silent. The bench's bias was an ideal
10 uA source beside 100 Mohm, which can drive the pin towards 1 kV in any
iteration that shuts the reference diode. The source now has a compliance to
the supply, which leaves its 10 uA unchanged at the pin's 0.4 V, and the
two operating-point decks of those samples converge.

3.10 Controller silent after a transient operating point
--------------------------------------------------------

In the second CI run the search at ff_cold never raised BUSY. Its operating
point had failed gmin and source stepping and fallen back to a transient
operating point, after which d_cosim gave the controller no START. With the
first direct iteration skipped (noopiter), source stepping converged there
and in the search decks of every other corner and sample of that run (dev
reruns of their first 3 ns). A search or chain run that still falls back to
a transient operating point now stops with that reason.
In the third CI run, mismatch sample 25 still fell back to a transient
operating point in its search with noopiter, so the row offset_trim_mc stays
open until the search's operating point is made robust.


3.11 Re-arm after DOUT's release
--------------------------------

The second pulses of note 2.12 came 34 to 444 ns after DOUT released. The
one-shot's 5 ns hold-off became a re-arm timer: a node charged from VBP by a
stack of four long pMOS (about 0.16 uA) onto 0.36 pF of cmim, emptied while
DIN is held past the edge window and while a pulse runs. An edge arms the
discharge latch only once DIN has been low, and the pulse over, for the
re-arm time, and a refire inside it restarts the wait. No latch was added,
so the operating point stays unique. The re-arm takes 1.06 us at tt, 1.28 us
at ss_cold and 0.78 us at ff_hot, about 5% sigma over 8 mismatch seeds, which
is 1.75 times the longest gap found at the fast corner. A 13 um capacitor
first gave 0.56 us at ff_hot. An ideal-comparator estimate with SO's ss_cold
spectrum gave second pulses after 10.9% of 500 fC hits at the 1.88 mV window
with no re-arm, 0.12% at 0.78 us and 0.03% at 1 us (4,000 hits each, an
upper bound, because the transistors respond more slowly). The two failing
seeded cases and five more gave one OUT pulse each. The dead time after a
hit is DOUT's time over threshold plus the re-arm time. A DIN glitch shorter
than about 2 ns during the wait does not restart it: resetting the timer
from the edge window's first stage instead broke the operating point of the
release decks.

4 Sign-off runs
===============

4.1 Search transient held by its noise source
---------------------------------------------

One trim search at tt took 4.5 minutes of a 6-minute ``trim`` run, and the
thirty mismatch samples about 4.5 core-hours. The bench's noise source
stepped every 5 ns, so the 14.5 us transient held about 2,900 breakpoints.
Inside the search window the noise now steps once a clock period, on the
sampling edge, so each of the 96 samples still sees its own draw and settles
for a whole period. The clock runs at 20 MHz, and the decks with the
controller run at a reltol of 1e-3, falling back to the configuration's
1e-4 on a step too small. Saving only the nodes that the deck reads gained
nothing. In dev decks of the same search at tt the transient took 266 s,
then 92 s with the held noise, 58 s at 20 MHz and 30 s at the looser
reltol, and every variant ended on code 32. After the search, the
``chain`` bench keeps 5 ns steps, close to the spectrum at SO.

4.2 Operating point lost in the search decks
--------------------------------------------

Every deck of the channel failed the spice3 gmin stepping and reached its
operating point by source stepping, and in a search deck a failed source
stepping fell back to a transient operating point, after which the
controller never started (note 3.10). On op-only decks of single blocks the
gmin stepping failed on the trim DAC alone, whose stacked units carry 45 nA,
and on the one-shot alone, whose stacked gate nodes (``lp``, ``ap1``,
``ap2``, ``kp``) sit between two off devices, so that only leakage sets them.
Two methods put ``kp`` 25 mV apart. The search deck also starts with the
threshold at zero and hysteresis on, which is the controller's reset state,
so the latch sits inside its window with two stable states. With dynamic gmin
stepping in place of the spice3 one, a DC deck of one of the thirty samples
still fell back to a transient point.

Each supply and temperature of a run is now solved once on an op-only deck
with the controller's reset state on static pins and the threshold 50 mV
below the baseline, where DOUT is low and the latch has one state. The
search and chain decks hold the threshold there until 0.4 us and start from
that point through ``.nodeset``, and reach it in a few direct iterations.
Outside CI, the search deck's operating point was rerun at the five corners
and at 27 C and 1.20 V, 70 C and 1.08 V and -10 C and 1.32 V for the thirty
samples of seed 1 and of seed 2: 179 of 180 sample points and all fifteen
corner points converged directly, one by source stepping, and none fell back
to a transient point (dev runs of the operating point alone, schematic).

After the bias changes of notes 1.12 and 1.13 the whole ``trim`` bench ran
outside CI at tt for the thirty samples of seed 2 (``signoff sim ... trim
--corner tt --seed 2``, extracted discriminator and DAC). Every sample gave
all its figures: offset after trim at most 0.21 fC, held offset at most
0.40 fC, spread before trim 2.53 fC sigma, codes 18 to 60. The retries did
their part there. One search deck stopped at the looser reltol and
completed at the next attempt, and three DC decks (two trip sweeps and one
op-only deck) fell back to a transient point on the first options and
converged with dynamic gmin stepping. The gain deck of one sample reached
its operating point through a transient op, which that deck does not
refuse, and gave 2.19 mV/fC, inside the other samples' range.

4.3 Operating point from another pin state
------------------------------------------

A ``.nodeset`` taken at code 32 with hysteresis on made the DC sweeps at
another code or with hysteresis off fall back to a transient operating
point, one of which took 8 minutes and another failed. The start point is
used only by decks whose pins equal it (the searches, the chain and the gain
decks). A coarse sweep followed by a fine one that started at the crossing
failed the same way at code 63, so each trip point is one sweep from the
quiet side in 0.1 mV steps.

With the resized discriminator of note 2.19 the trip deck without a start
point lost its hysteresis-on sweeps at ss_cold, and now starts from the
run's saved point. With the select bits of note 1.16 single sweep points
then failed at ff_cold (code 0 at 16.0 mV) and on samples 20 and 23. Each
failing point lay inside DOUT's transition, where DOUT near half the supply
holds the one-shot's input stage at its threshold too, so Newton, the gmin
and source stepping and the transient fallback all failed, and a fallback
on sample 23 left DOUT at 0.07 V where the DC solution has 0.62 V. Whether
a grid point lands there depends on the sample and corner. Each sweep now
prints its label, and a sweep that failed or fell back runs again alone in
a second deck on a grid moved half a step, which still refuses any
transient operating point. A run with no such point does the same analyses
as before. In the sign-off run two of the 35 trim runs reran a sweep.

4.4 Walk deck without an operating point at ss_cold
---------------------------------------------------

With the extracted discriminator and DAC in the channel, the ``walk`` deck at
ss_cold lost the operating point of its gain run: the spice3 gmin stepping,
source stepping and the transient fallback all failed, and one node of the
one-shot read NaN. The deck now uses dynamic gmin stepping, with which
ss_cold gave 6.86 ns and the other four corners the same walk as before to
the last digit (``signoff sim`` of the walk bench at each corner).

After the bias changes of notes 1.12 and 1.13, the delay runs of the same
deck at ss_cold fell back to a transient operating point after every
change of charge, with OUT stuck low, under dynamic gmin stepping alone.
Dynamic stepping with the other decks' shunts (rshunt=1e12, itl1=500)
still fell back. Their options with spice3 stepping (gminsteps=20)
converged every run, as did spice3 stepping with noopiter and no shunts,
and dynamic stepping with the shunts and noopiter, and the three gave the
same delays within 0.02 ns.
The walk deck now uses the other decks' options. At ss_cold it reads
8.62 ns, against 6.86 ns from the deck before the bias changes. In the same
sign-off run the ``disc`` bench of the discriminator alone stopped at
ss_cold with a timestep too small at 184 ns, just after the 5 fC pulse.
With its step limit cut from 20 ns to 5 ns, or with trapezoidal
integration, the run completed with three pulses; the step limit was cut.

With the select bits of note 1.16 the trip sweep's first point at ss_cold
lost its operating point again (the gmin and source stepping and the
transient fallback failed, so ``walk`` had no value there). A DC iteration
limit of 500 (itl2) reached it with no fallback, and the deck gave 7.48 ns
(dev run of the sign-off run's deck with that option).

4.5 Processor time of the trim decks
------------------------------------

The first sign-off run with the model and the flow took 208 core-minutes, on
a machine that ran the ``enc`` bench alone in 35 to 37 s against 27 s earlier
the same day. Of that, the trim bench took 139 core-minutes, and its static
decks spent most of their time in the operating point: ngspice's 500 direct
iterations fail on the whole channel before gmin stepping starts. The static
decks now try ``.options noopiter gminsteps=1`` first, and the former option
sets after it. A trip deck at tt took 6 s instead of 21 s alone, with the same
trip point, and the decks of one sample 225 s instead of 282 s with seven
benches running beside them. The two samples rerun gave the sign-off run's
held offsets within 0.0001 fC. The gain decks' transient ends at 100 ns, 50 ns
after the peak.
The ``enc``, ``tail``, ``linearity`` and ``walk`` decks skip the direct
iterations too. Walk at tt, ss_hot and ss_cold and enc and linearity at
ss_cold gave the sign-off run's figures again, but for walk at ss_cold,
8.611 ns against 8.625 ns. The tail deck, changed alike, was first run in
CI.

4.6 Processor time of the search and the trip decks
---------------------------------------------------

Two clean-clone CI runs of one revision measured 164.5 and 165.4
core-minutes of ``signoff run``, over the 150 allowed, and a ``make signoff``
of the same revision the next day measured 117.2 core-minutes for the
channel, so the machine's speed alone moves the figure by a third. Read
from its run folders, the trim bench took about 60% of the channel's time,
the chain 18% and the start-up 5%. A mismatch sample spent about half its
time in the search's transient and a fifth in netlist expansion, about
2.5 s for each of its eight decks. Processor times below are of single
decks rerun under equal load (dev reruns, extracted discriminator and DAC).

The search deck now runs at a charge tolerance of 0.1 pC (``chgtol=1e-13``)
beside its reltol of 1e-3. The search of sample 1 at tt took 36 s instead of
60 s, with 7,830 Newton iterations against 14,961 and 181 rejected steps
against 905, and ended on the same code. In the ``trim`` bench at tt, the
corners ss_hot, ff_hot and ff_cold and samples 1 to 8 gave the former run's
codes and figures, except sample 4, whose residual is 0.113 fC at either of
its two nearest codes and whose search now ends on the upper one. Sample 4's
search stopped on a step too small at this tolerance and completed at the
next attempt, as the retries provide. The chain deck at the same tolerance
gave DOUT's edges within 1 ns but lost the one-shot's pulses for 5 and
100 fC, whose re-arm integrates small charges, so the chain and every deck
that reads OUT keep the configuration's tolerance. Only the code leaves a
search, and the trip points at 1e-4 check it.

Every trip after the search now runs in one deck: the found code with
hysteresis off and on, the mid code before trim, a corner's room code and end
codes, and a sample's code held at the supply and temperature ends. Between
analyses the supply, the pins and the temperature move by ``alter`` and
``option temp``, which ngspice applies to the PSP, rppd and cap_cmim models
alike (an op of one device at 27 C moved to 70 C gave the current of a deck
at 70 C to ten digits). That deck took 38 s against 49 s for the five decks
it replaces, and gave their figures within 1e-4 fC. Narrower sweeps were
tried first, over 1.8 fC before the whole span, and a hysteresis-on sweep
that started 6 mV from the baseline fell back to a transient operating
point at its firing trip, so every sweep keeps its span. The search now
starts at 0.4 us, with the threshold at zero from 0.2 us, and stops one clock
period after BUSY's expected fall. The gain decks' hit comes at 20 ns and
their transient ends 40 ns after it, about 20 ns after SO's peak at the
slowest corner.

The ``startup`` deck's step limit went from 20 ns to 100 ns. It gave 7.30,
8.72 and 8.56 us at tt, ss_hot and ss_cold against 7.25, 8.70 and 8.58 us,
in 15 s of processor time against 40 s.

Run side by side under equal load, the ``trim`` bench at tt with two samples
took 264 s of processor time against 379 s before these changes, with the
same figures. The clean-clone CI run of the next revision, which also holds
the first noise change of note 1.15, measured 108.4 core-minutes of ``signoff
run`` over the three configurations with two other simulations beside it,
and 102.4 core-minutes alone.

4.7 Loop-gain deck at ss_cold with the resized discriminator
------------------------------------------------------------

With the resized discriminator of note 2.19 the ``stability`` deck at
ss_cold lost every AC operating point: the spice3 gmin stepping ran for
about 10 minutes and failed, and both rows got no value. Dynamic gmin
stepping reached the same points in 21 s and gave 105.5 and 114.9 degrees.
The deck now tries dynamic stepping first and the other option sets after
it, and refuses a run whose log shows a failed or transient operating
point. The deck pastes ``channel.inc`` into its run folder, so that file's
relative include of the select pins is made absolute there, rather than
left to ngspice's search path.

5 Crossings outside CI
======================

5.1 Passives against transistors
--------------------------------

Each block's shortest bench ran once on the schematic, with the extracted
discriminator and DAC, at four crossings of ``benches/outside.toml``
(``make crossings``): ss transistors with low passives (rppd and cmim at
their best-case ends) at 1.08 V and 70 C and at 1.32 V and -10 C, and ff
transistors with high passives at the same two points. The slow and cold
corner and the fast, hot and low-supply corner are in every sign-off run.
The table gives the figures of the run after the bias changes of notes 1.12
and 1.13, of the run after the first noise change of note 1.15, and of the
run with the resized discriminator and the select bits (note 1.16), whose
codes follow the rule from each crossing's passives (15 with low RC, 0 with
high RC).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Crossing
     - ENC
     - Walk
     - Tail
     - One-shot
     - Start-up
     - Held offset
   * - ss, low RC, 1.08 V, 70 C
     - 1644, 1597, 1441 e
     - 8.11, 8.09, 7.76 ns
     - 8.35, 8.66, 8.97%
     - 62.8, 62.8, 62.8 ns
     - 6.8, 4.8, 4.8 us
     - 0.07, 0.02, 0.14 fC
   * - ss, low RC, 1.32 V, -10 C
     - 1408, 1370, 1231 e
     - 5.79, 6.93, 6.81 ns
     - 7.26, 7.43, 7.62%
     - 70.6, 70.6, 70.6 ns
     - 6.4, 4.2, 4.3 us
     - 0.20, 0.20, 0.02 fC
   * - ff, high RC, 1.08 V, 70 C
     - 1300, 1260, 1319 e
     - 8.97, 8.98, 7.78 ns
     - 7.59, 7.93, 7.67%
     - 66.5, 66.5, 66.5 ns
     - 8.3, 5.7, 5.7 us
     - 0.26, 0.02, 0.02 fC
   * - ff, high RC, 1.32 V, -10 C
     - 1109, 1076, 1132 e
     - 7.89, 7.88, 7.00 ns
     - 6.36, 6.60, 6.37%
     - 74.9, 74.9, 74.9 ns
     - 8.1, 5.3, 5.3 us
     - 0.19, 0.02, 0.02 fC

No block stopped working in either run. ENC misses at ss with low RC and
70 C, as at ff_hot, and walk misses at three of the four, worst with high RC
at 70 C. Both rows are open in ``signoff/pending``. Tail, one-shot width,
start-up and the trimmed and held offsets hold at every crossing, the offset
after trim within 0.21 fC in the first run and 0.024 fC in the second. The
walk with low RC at 1.32 V and -10 C reads 6.93 ns in the second run against
5.79 ns in the first. The revision just before the noise change gives
6.95 ns there on the same deck, so the difference arose between the two
earlier revisions and not with the noise change; it was not traced further.

In the third run (``make crossings`` of this revision) ENC meets its row at
every crossing, 1441 e at worst with low RC at 70 C, where it was 1597 e.
Walk misses at three crossings by up to 0.78 ns (7.00 ns with high RC at
1.32 V and -10 C, on its limit) and meets with low RC at 1.32 V and -10 C.
Tail, one-shot width, start-up and the held offsets hold at every crossing.

6 Model and flow
================

6.1 Fit band of the chain's poles
---------------------------------

The model fits the preamplifier's transimpedance (IN to PO) with two poles
and the pole-zero stage (PO to SO) with one zero and three poles, to block AC
runs. Fitted from 10 kHz to 1 GHz, the forms bent towards the loops'
parasitic poles and the model's ENC at tt came to 1479 e against the
transistors' 1336 e. Fitted to 300 MHz it gave 1358 to 1377 e. The band now
ends at 100 MHz, where SO's signal and most of its noise lie, and the model
gave 1335 e. The noise fit runs to 300 MHz.

6.2 Operating points of the block decks
---------------------------------------

Each ngspice analysis solves its own operating point, and on every block deck
the direct iterations failed and fell to gmin and source stepping, about 6 s
a point at tt, so one deck of an AC and two noise runs took 29 s. Each deck
is now run twice: an operating point alone, first with ``noopiter
gminsteps=1`` and then with the configured options, whose node voltages
become a ``.nodeset`` of the analyses, which then converge directly. The
same deck took 7 s. A ``.save`` line had left ``print all`` with two nodes,
so the operating-point deck drops it.

6.3 DAC steps through the buffers' edges
----------------------------------------

The bit weights were first taken from operating points at each code, which
started from the mid code's ``.nodeset`` and fell to source stepping, and
then from DC sweeps of each bit's source, whose step through the standard
cell's edge took about 20 s a bit. A transient now steps the code through
the mid code and each code one bit away, 200 ns each, from the mid code's
operating point. Its steps agree with the operating points within 4 uV, 1%
of a code.

6.4 Discriminator delays from SO's own waveform
-----------------------------------------------

The model's walk drives the discriminator's transistors with the model's SO
waveforms, through a copy of R3 from a source at VBL's level. With a copy of
C3 as well, the discriminator fired 2 ns later than in the channel for the
same waveform, because the waveform had already passed C3. The source also
first followed VBL, which hid the THR side's share of the DAC current in
VBL's own resistance. The drive now has R3 alone at a fixed level, and the
model's DOUT delays at 5 fC and 500 fC were 12.8 and 4.6 ns at tt against
12.6 ns at 5 fC in the channel. The DAC's 400 devices tripled the time of
each delay transient and carry constant currents there, so that deck takes
the DAC's mid-code currents from the static deck as sources.

6.5 The ENC fault and the model
-------------------------------

The planted short feedback resistor (Rf a decade short) moved the model's ENC
with the transistors' at tt, 3300 e against 3274 e, because the model takes
Rf's noise and the shortened RfCf from the same block runs. That fault
therefore cannot fail ``model_enc``. A second fault, the preamplifier's top
source wired to VBP at the top level, raises the transistors' ENC to 1618 e
at tt while the model's block runs, wired as the plan's port map, stay at
1335 e, so ``model_enc`` reads 17.5% and fails.

6.6 Second pulse at the release with the current uncut
------------------------------------------------------

The model estimates the chance of a second pulse per hit from Rice's rate of
up-crossings: SO's noise (rms and rms slope, from ``.noise`` of the whole
channel in the same run) against a fire level that lies one hysteresis window
above the release level and recedes at the tail's slope there. With the
detector's current uncut, as the specification's detector is, a 500 fC hit
releases DOUT 5.6 to 12.9 us after the hit, where the tail falls at only 0.08
to 0.40 mV/us. The one-shot's re-arm (0.78 us at the shortest) then moves the
fire level by less than the noise's rms of 0.42 to 0.53 mV. With each corner's own window the chance of a second OUT pulse is
below 1e-4 everywhere. With the narrowest window of the 30 samples at tt
(1.09 fC) it reached 0.20% at ff_hot, where the noise is highest, over the
design's own bound of 0.1% per hit. After the first noise change of note
1.15 the narrowest window of the samples is 1.05 fC, and the sign-off run
gives 0.17% at ff_hot with it. The estimate counts crossings up to 10 GHz of SO's
spectrum, to which the discriminator does not respond, so it is high. A wider
window would raise the release level above the baseline at 2 fC (note 2.7).
The miss is listed in ``signoff/pending`` under the project key
``second_pulse``.

With the resized discriminator of note 2.19 the narrowest window of the 30
samples in the sign-off run is 0.79 fC (sample 5), against 1.05 fC before,
and the hysteresis window at ss_cold is 0.81 fC. The model bench with that
window gives 1.2% at ff_hot and 0.043% at tt (dev runs after the sign-off
run), so the row moved further from its bound. The resize shortened the
latch (0.13 um), whose cross pair sets the window, and the window's spread
over the samples grew with it. No change was made for it in this round.

6.7 OpenROAD flow of the controller
-----------------------------------

``flow/run.py`` takes ``rtl/trim_sar.sv`` through the stock flow of
``$FLOW_HOME`` for ihp-sg13g2 with CORNERS = slow fast, a 5% derate and the
settings of ``signoff help closing`` (fanout 8 on the clock tree, 0.48 and
0.42 um tracks, fillers without decap cells), then times the routed design
with one Liberty corner loaded at a time and the flow's SPEF. Three faults
were met. KLayout's minimal deck gave 15 violations on the 106 um block, all
of them global density and coverage rules that a block this small cannot
meet alone and that the chip's fill settles, so ``flow.violations`` counts
every other rule of that deck, the router's markers, antennas and the slew,
capacitance and fanout limits at both corners. DOUT, asynchronous, first left
the synchroniser's first stage unconstrained in the flow's check, and it now
has a 2 ns bound with no hold check. OpenSTA's ``worst_slack_cmd`` returns
seconds and printed zeros, so the script uses ``worst_slack``.
