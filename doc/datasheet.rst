=====================================
Bhidra drift-tube readout channel
=====================================

1 Description
=============

Bhidra is one readout channel of a drift-tube chamber front-end chip, built as
a hard macro on IHP SG13G2 from a single 1.2 V supply (1.08 to 1.32 V, -10 to
70 C). A charge-sensitive preamplifier with an nMOS common-source input folded
into a pMOS cascode integrates the wire's current on Cf. A pole-zero stage
cancels the middle exponential of the ion tail and an RC integration follows.
A continuous-time discriminator with switchable hysteresis compares the
shaper's output SO with the threshold pin THR, and a 6-bit current-steering
DAC in front of it removes the offset. A current-starved one-shot drives a
fixed-width pulse into 2 pF. A SystemVerilog controller outside the macro runs
the trim search.

The whole chain sits one Vgs above ground. IN, PO, SO and the baseline pin VBL
all rest at the Vgs of the input device (0.33 to 0.49 V over the corners). A
hit draws current out of IN, so PO rises and SO falls, and DOUT goes high
when SO falls below THR.

2 Pins
======

The macro has the pins in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Pin
     - Type
     - Function
   * - IN
     - analog in
     - Preamplifier input, AC-coupled to the tube through 470 pF.
   * - THR
     - analog in
     - Threshold. Driven at V(VBL) - Vth from a source of about 100 ohm.
       With HYST high, DOUT fires above Vth (section 3.1).
   * - VBL
     - analog out
     - Baseline reference, a replica of the shaper's output level (about
       1.3 kohm). The threshold source is referred to it.
   * - HYST
     - digital in
     - High closes the discriminator's cross-coupled load (hysteresis on).
   * - SEARCH
     - digital in
     - High during the trim search. Moves half a DAC unit so that the search
       rounds to the nearest code.
   * - TRIM5..TRIM0
     - digital in
     - Offset-trim code, offset binary. A higher code raises the effective
       threshold. Mid-scale is 100000.
   * - SEL3..SEL0
     - digital in
     - Shaping select code, static. Set once from R times C measured at
       27 C and 1.20 V (section 3.3). Code 6 at typical passives.
   * - DOUT
     - digital out
     - Discriminator output, high while SO is below THR.
   * - OUT
     - digital out
     - One-shot output, one fixed-width pulse for each rising edge of DOUT,
       into up to 2 pF.
   * - IBIAS
     - analog in
     - Bias current input, 10 uA into the pin.
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V.

3 Operation
===========

3.1 Normal operation
--------------------

In normal operation HYST is high and the trim code holds the value that the
search found. A hit larger than the threshold gives one DOUT pulse and one OUT
pulse. The one-shot is edge-triggered and cannot retrigger while OUT is high,
so its width does not depend on how long DOUT stays high. It re-arms only
after DOUT has been low, and its pulse over, for about 1 us (0.78 us at
ff_hot to 1.28 us at ss_cold), so noise that releases DOUT on the slow ion
tail and fires it again gives no second OUT pulse. The dead time after a hit
is DOUT's time over threshold plus that re-arm time.

With HYST high, DOUT fires above Vth by about half the hysteresis window,
moved by the window's midpoint (both in section 4.1). The midpoint is the
mean of the firing and release trip points with HYST high, taken as Vth and
referred to the input. A trimmed channel fires at Vth over the charge gain
plus half the window less the midpoint, so a negative midpoint raises the
firing charge. A threshold in charge is therefore set from the trip point
found with HYST high, by lowering Vth at idle until DOUT fires and adding
the charge times the charge gain to that Vth. The walk and OUT delay rows,
the time over threshold and the walk curve at a 2 fC threshold set Vth
2 fC beyond the trip point found with HYST high at mid-scale code.

DOUT's time over a 2 fC threshold follows the ion tail. With the detector's
current never cut, the ``tot`` run of ``benches/outside.toml`` (extracted
discriminator and DAC, schematic elsewhere, tt, outside CI) gave the times in
the following table. The run is of the revision before the discriminator's
resize and the select bits, and was not repeated for this one.

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Charge
     - Time over threshold
   * - 5 fC
     - 0.06 us
   * - 20 fC
     - 0.30 us
   * - 100 fC
     - 1.52 us
   * - 500 fC
     - 7.58 us

The ``chain`` bench cuts the detector's current after 2.9 us and prints the
cut.

3.2 Trim search
---------------

The controller ``trim_sar`` runs a six-step successive-approximation search of
the trim code with no input charge, Vth at zero and hysteresis off. START,
sampled high while the controller is idle, raises BUSY (and so SEARCH), pulls
HYST_EN low and loads 100000. Each step sets its bit, waits a settling window
of 4 clock cycles, and counts over 16 clock samples how often the synchronised
DOUT is high. The bit is kept when DOUT was high in at least 8 of the 16
samples. The search takes 96 sampling cycles plus six settling windows of 4
cycles, 120 clock cycles from BUSY's rise to its fall, which is 6.0 us at the
20 MHz clock of the benches, where a code step of the DAC settles inside its
window. HYST_EN returns high as BUSY falls. The threshold must be set to its
working value by then, because at zero with hysteresis on, noise fires DOUT at
random.

After power-up the 470 pF coupling capacitor recharges through the 10 Mohm HV
feed with a time constant of 4.8 ms, so the baseline drifts by a few
millivolts. A search must start at least 25 ms after the supply and the high
voltage are up, or the drift is trimmed into the code.

3.3 Shaping select code
-----------------------

The shaping time constants follow the product of the kit's rppd and cmim,
which spans 0.81 to 1.21 of typical over the process. The static code on
SEL3..SEL0 adds capacitor segments to C2 and C3 (and a quarter as much to
C1) in steps of 2.75% of their typical value, so the nearest code holds
R2C2 and R3C3 within about +-1.7% of typical. The code is set once from R
times C measured at 27 C and 1.20 V, by the rule of the following table,
where x is that product over its typical value.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Rule
   * - Code
     - nearest integer to (1/x - 0.835) / 0.0275, limited to 0 to 15
   * - Typical passives (x = 1)
     - 6
   * - x = 1.21 (ss corners)
     - 0
   * - x = 0.81 (ff corners)
     - 15

The benches set the code by this rule from the corner's sheet values. The
block that measures x on the macro is not yet part of the channel, so
production must for now take x from the process control monitor of the
wafer.

3.4 Detector model
------------------

Every bench and the model drive the channel with one detector model. The wire
draws a current i(t) = k/(t + t0) with t0 = 5 ns and a linear rise over the
first 0.5 ns, where k makes the first 20 ns carry the stated charge. The tube
has 10 pF to ground, a 10 Mohm HV feed to ground and a 470 pF coupling
capacitor to IN. The specification's current is never cut. The ``chain``
bench cuts it after 2.9 us and the other benches after 1 us, which does not
reach their windows. The time over threshold of section 3.1 and the model's
release figures use the current uncut.

4 Characteristics
=================

4.1 Rows of the specification
-----------------------------

The figures below come from ``make signoff``, the sign-off run that CI
repeats (``signoff run`` on ``signoff/bhidra.toml``), with the discriminator
and the trim DAC extracted from their layouts and the other blocks as
schematics. The limits are the specification's. Minimum and maximum are
taken over the five corners tt, ss_hot, ss_cold, ff_hot and ff_cold, with the
corner in brackets, or over the 30 mismatch samples at tt where the row says
so. Rows marked open stand in ``signoff/pending``. A threshold of 2 fC is
set with HYST high as section 3.1 gives.

.. list-table::
   :header-rows: 1
   :widths: 28 13 15 11 15 18

   * - Parameter
     - Limit
     - Min
     - Typ (tt)
     - Max
     - Bench, status
   * - ENC at 10 pF
     - 1500 e max
     - 1164 e (ss_cold)
     - 1273 e
     - 1442 e (ff_hot)
     - ``enc``, met
   * - ENC at 10 pF, stretch
     - 1000 e max
     - 1164 e (ss_cold)
     - 1273 e
     - 1442 e (ff_hot)
     - ``enc``, not met
   * - Walk, 5 to 500 fC at 2 fC
     - 7 ns max
     - 6.80 ns (ff_cold)
     - 7.28 ns
     - 7.93 ns (ss_hot)
     - ``walk``, open
   * - Walk, stretch
     - 4 ns max
     - 6.80 ns (ff_cold)
     - 7.28 ns
     - 7.93 ns (ss_hot)
     - ``walk``, not met
   * - Tail 100 ns after 100 fC
     - 10% max
     - 7.29% (ss_cold)
     - 7.45%
     - 8.93% (ff_hot)
     - ``tail``, met
   * - Linearity, 100 fC against 10 fC
     - 5% max
     - 0.61% (ff_cold)
     - 1.31%
     - 4.85% (ff_hot)
     - ``linearity``, met
   * - One-shot width into 2 pF
     - 50 to 90 ns
     - 55.4 ns (ff_hot)
     - 69.0 ns
     - 77.9 ns (ss_cold)
     - ``oneshot``, met
   * - Supply power, idle
     - 2.0 mW max at tt
     -
     - 1.91 mW
     -
     - ``power``, met
   * - Offset after trim, hysteresis off
     - 0.5 fC max
     - 0.02 fC (tt)
     - 0.02 fC
     - 0.14 fC (ss_hot)
     - ``trim``, met
   * - Same, 30 mismatch samples
     - 0.5 fC max
     - 0.02 fC
     -
     - 0.28 fC (sample 5)
     - ``trim``, met
   * - Offset before trim, 30 samples
     - reported
     - -4.09 fC
     - 2.06 fC sigma
     - 3.03 fC
     - ``trim``
   * - Hysteresis midpoint after trim, 30 samples
     - reported
     - -1.05 fC (3 sigma)
     -
     - 0.46 fC (3 sigma)
     - ``trim``
   * - Model's ENC against the transistors'
     - 15% max
     - 0.02% (tt)
     - 0.02%
     - 0.66% (ff_cold)
     - ``model``, met
   * - Whole channel, three pulses for 1, 5, 100, 500 fC
     - 3 pulses
     - 3
     - 3
     - 3
     - ``chain``, met
   * - Phase margin, preamplifier loop
     - 45 deg min
     - 104.2 deg (ff_cold)
     - 105.5 deg
     - 109.0 deg (ff_hot)
     - ``stability``, met
   * - Phase margin, pole-zero loop
     - 45 deg min
     - 114.9 deg (ss_cold)
     - 131.9 deg
     - 131.9 deg (tt)
     - ``stability``, met
   * - Start-up settling after the supply ramp
     - 20 us max
     - 4.2 us (ff_cold)
     - 4.9 us
     - 9.2 us (ss_cold)
     - ``startup``, met
   * - Trim controller's bench, failures
     - 0
     -
     - 0
     -
     - ``logic``, met
   * - Controller outputs unknown after reset
     - 0
     -
     - 0
     -
     - ``logic``, met
   * - Controller's worst slack, routed, slow corner
     - 0 ns min
     -
     - 0.35 ns
     -
     - ``flow``, met
   * - Same, fast corner
     - 0 ns min
     -
     - 0.12 ns
     -
     - ``flow``, met
   * - Controller's routing and DRC violations
     - 0
     -
     - 0
     -
     - ``flow``, met

The project adds three rows of its own, in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 13 15 11 15 18

   * - Parameter
     - Limit
     - Min
     - Typ (tt)
     - Max
     - Bench, status
   * - Offset of a code searched at 27 C and 1.20 V, held at the corner
     - 0.5 fC max
     - 0.02 fC (tt)
     - 0.02 fC
     - 0.14 fC (ss_hot)
     - ``trim``, met
   * - Same, 30 samples held at 1.08 V and 70 C and at 1.32 V and -10 C
     - 0.5 fC max
     - 0.06 fC
     -
     - 0.48 fC (sample 19)
     - ``trim``, met
   * - OUT pulses for a recorded release that fires DOUT again
     - 1 pulse
     -
     -
     - 1 (ss_cold)
     - ``retrigger``, met

Other figures of the same runs are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 34 18 14 18 16

   * - Quantity
     - Min
     - Typ (tt)
     - Max
     - Bench
   * - Charge gain at SO
     - 1.94 mV/fC (ff_hot)
     - 2.29 mV/fC
     - 2.48 mV/fC (ss_cold)
     - ``enc``
   * - Noise at SO against VBL
     - 414 uV (ff_cold)
     - 468 uV
     - 515 uV (ss_hot)
     - ``enc``
   * - Trim step
     - 0.221 fC (ss_cold)
     - 0.228 fC
     - 0.249 fC (ff_hot)
     - ``trim``
   * - Trim range, 63 steps
     - 13.9 fC (ss_cold)
     - 14.4 fC
     - 15.7 fC (ff_hot)
     - ``trim``
   * - Hysteresis window after trim
     - 0.81 fC (ss_cold)
     - 1.22 fC
     - 1.65 fC (ff_hot)
     - ``trim``
   * - Same, 30 samples
     - 0.79 fC
     -
     - 1.66 fC
     - ``trim``
   * - Codes found, 30 samples
     - 14
     -
     - 46
     - ``trim``
   * - OUT's delay after a 5 fC hit, 2 fC threshold
     - 10.9 ns (ff_cold)
     - 12.1 ns
     - 13.8 ns (ss_hot)
     - ``walk``
   * - Same after 500 fC
     - 4.1 ns (ff_cold)
     - 4.8 ns
     - 5.9 ns (ss_hot)
     - ``walk``

The idle supply current divides between the blocks as the following table
gives, at tt and 1.20 V. The figures come from the ``power`` bench's deck of
the revision before the discriminator's resize and the select bits, with a
0 V source in each block's supply (dev run, extracted discriminator and
DAC), and add up to that run's 1.907 mW. It was not rerun for this
revision, whose ``power`` bench gives 1.911 mW; the select drivers draw
leakage only.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Block
     - Current
     - Power
   * - Preamplifier
     - 1110 uA
     - 1.332 mW
   * - Discriminator
     - 170 uA
     - 0.203 mW
   * - Shaper
     - 151 uA
     - 0.181 mW
   * - Bias, with the VBL copy
     - 123 uA
     - 0.147 mW
   * - Trim DAC
     - 26 uA
     - 0.032 mW
   * - One-shot, idle
     - 3 nA
     - 0.000 mW
   * - IBIAS input and pin buffers
     - 10 uA
     - 0.012 mW
   * - Total
     - 1589 uA
     - 1.907 mW

The discriminator alone and the DAC alone, extracted, meet their own rows at
every corner (``signoff/disc.toml`` and ``signoff/trimdac.toml``, SIGNOFF
PASS).

4.2 The model beside the transistors
------------------------------------

The model of ``model/`` takes its parameters from block runs at each corner
in the same ``model`` bench of the sign-off run: the preamplifier and shaper
in AC and noise with the detector at IN (two tube capacitances), the shaper
alone driven at PO, and the discriminator and DAC alone for their window,
their code steps and their delays for the model's own SO waveforms. It fits
the preamplifier with two poles and the pole-zero stage with one zero and
three poles up to 100 MHz, and the noise at IN as white and 1/f series noise
times the total capacitance and white and 1/f parallel noise. The table puts
its figures beside the transistors'.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - Model, tt
     - Transistors, tt
     - Model over the corners
   * - ENC at 10 pF
     - 1273 e
     - 1273 e (``enc``)
     - 1171 to 1436 e
   * - Charge gain at SO
     - 2.30 mV/fC
     - 2.29 mV/fC
     - 1.95 to 2.45 mV/fC
   * - Series noise at M1's gate, white
     - 1.01 nV/rtHz
     -
     - 0.89 to 1.14 nV/rtHz
   * - Parallel noise at IN, white
     - 0.52 pA/rtHz
     -
     - 0.46 to 0.61 pA/rtHz
   * - IN's own capacitance
     - 0.93 pF
     -
     - 0.92 to 0.98 pF
   * - Feedback pole RfCf, closed-loop rise
     - 23.7 ns, 2.1 ns
     -
     - 19.1 to 29.1 ns, 1.9 to 2.4 ns
   * - Zero, shaper poles
     - 45.2 ns; 10.6, 4.3, 0.4 ns
     -
     - zero 38.9 to 53.3 ns
   * - Walk, 5 to 500 fC
     - 7.55 ns (5.48 ns of it the chain's)
     - 7.28 ns (``walk``)
     - 7.05 to 8.32 ns
   * - Tail 100 ns after 100 fC
     - 7.00%
     - 7.45% (``tail``), 7.01% at 10 fC
     - 6.66 to 8.13%
   * - Trim step
     - 0.202 fC
     - 0.228 fC (``trim``)
     - 0.197 to 0.216 fC
   * - Offset after trim, 99.87% of offsets across the range
     - 0.26 fC
     - 0.02 fC, one offset (``trim``)
     - 0.24 to 0.29 fC
   * - Spread of one step's vote, 16 samples
     - 0.063 fC
     -
     - 0.058 to 0.071 fC

The model's trim step is 11% below the trim bench's. The model takes it from
the pair's input step at mid code, and the trim bench from the trip points of
codes 0 and 63 in the whole channel, which was not traced further.

The chance of a second pulse per 500 fC hit at DOUT's release, with the
current uncut, comes from Rice's rate of up-crossings of SO's noise (from
``.noise`` in the same run) past a fire level one hysteresis window above the
release level, receding at the tail's slope there (design note 6.6). The
design's bound is 0.1% of hits for a second OUT pulse. With the corner's own
window it is 2e-8 at tt. With the narrowest window of the 30 samples,
0.79 fC with the resized discriminator (1.05 fC before it), it is 1.2% at
ff_hot and 0.043% at tt, over the bound at ff_hot (dev runs of the model
bench at those two corners after the sign-off run). That row is open
(``second_pulse`` in ``signoff/pending``). For 100 fC it is below 3e-11 at
both corners.

4.3 Tail fit
------------

A fit of 1/(1 + t/t0) over 0 to 1 us with the weights 0.79, 0.185 and 0.024
held fixed gives the time constants 5.8, 55.0 and 603 ns (1.16, 11.0 and
121 t0), within 0.048 of the current everywhere in the span. Passed through
the model's chain at tt, the three exponentials leave 5.3% (the uncancelled
part of the middle one), 4.7% (the slow one) and -1.7% (the chain's own decay
after the fast one) of the peak at 100 ns after 100 fC. Their sum, 8.3%, is
above the 7.0% of the uncut current itself, because the fit's error at 100 ns
is of that size. Over the corners the middle part is 4.9 to 6.5%, the slow
part 4.2 to 5.3% and the chain's own decay -0.8 to -2.8%.

4.4 Dispersion over many channels
---------------------------------

``make dispersion`` draws 20,000 channels from the spreads of the sign-off
run's 30 mismatch samples (offset before trim 2.06 fC sigma, trim step
0.228 fC with 3.7% sigma, hysteresis window 0.79 fC at the least with
0.19 fC sigma) and searches each one with the model's vote noise at tt. The
run on this revision's figures gave the results in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Result
   * - Offset after trim at 27 C
     - 0.093 fC rms, 99.87% below 0.27 fC, largest 0.97 fC, 0.020% over
       0.5 fC
   * - Worst offset of the code held at the supply and temperature ends
     - 0.220 fC rms, 99.87% below 0.58 fC, largest 1.17 fC, 0.73% of
       channels over 0.5 fC
   * - Codes found
     - 0 to 63
   * - Channels whose code saturates
     - 0.050% at tt, ss_hot and ff_cold, 0.085% at ss_cold, 0.010% at
       ff_hot

The held drift is taken as one Gaussian draw to each end of the ranges, with
the sigma (0.145 fC) that makes the channels' worst held offsets match the
samples' mean square. The 30 samples all hold within 0.5 fC, but the model
expects about one channel in 140 to drift past it. The spread before trim
rose from 1.71 to 2.06 fC sigma on the same seed with the resized
discriminator and the select bits, so codes now saturate at every corner.
The figures rest on 30 samples and one draw of the vote noise.

4.5 Curves
----------

The curves below are drawn by ``doc/plots.py`` (``make curves``) from a
``make signoff`` run and from the ``tot`` run at tt of
``benches/outside.toml``, with the discriminator and DAC extracted and the
other blocks as schematics, except the ENC curves, which come from the
model. Both runs are of the revision before the discriminator's resize and
the select bits (commit 25d96ad), and the curves were not redrawn for this
one, so their figures differ from those of section 4.1 (walk at ss_hot is
9.28 ns on the walk curve).

.. figure:: so_pulses.png

   SO's distance from VBL after 5, 100 and 500 fC, current uncut, tt.

.. figure:: walk.png

   OUT's delay against charge at a 2 fC threshold set with HYST high,
   every corner.

.. figure:: enc_cdet.png

   ENC against the tube capacitance from the model, with the transistors'
   ENC at 10 pF as squares, every corner.

.. figure:: offset_trim.png

   Offset before trim at mid code and after trim, 30 mismatch samples at tt.

.. figure:: oneshot.png

   One-shot output into 2 pF for a 5 ns DIN, every corner.

5 Drawn blocks
==============

The discriminator and the trim DAC are drawn by ``layout/disc.py`` and
``layout/trimdac.py``, with zero DRC errors in the kit's KLayout deck and an
LVS match, as the figures below show. The preamplifier, shaper, bias and
one-shot are not drawn and are simulated as schematics with estimated wire
loads. The trim controller is routed by the flow of ``flow/`` on 106 um by
106 um with about 141 cells and is not placed beside the channel.

.. figure:: disc.png

   Discriminator, 6,949 um2, input pair as a common-centroid quad.

.. figure:: trimdac.png

   Trim DAC, 28,057 um2, units and reference in one dummied array.


6 Not run
=========

The following was not run or not built. ngspice has no periodic noise
analysis and its devices make no noise in a transient, so the trim and chain
benches add seeded noise sized from ``.noise``, an estimate. Walk stays open
in ``signoff/pending``. The crossings of passives against transistors run
outside CI, at their stated points only, and ran on this revision. The time
over threshold run, the split of the supply current and the curves are of
the revision before, and were not repeated for this one. The
channel's long records use the model: the second-pulse chance is an estimate
and not a many-trial transistor run at every corner, and the dispersion
samples the model, not the transistors. The preamplifier, shaper, bias and
one-shot have no layout. The flow's own LVS was not used, and the
controller's KLayout check leaves out the chip-level density and coverage
rules. Mismatch is not simulated in the drawn blocks' own configurations.
