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

DOUT's time over a 2 fC threshold follows the ion tail. With the detector's
current never cut, the ``tot`` run of ``benches/outside.toml`` (extracted
discriminator and DAC, schematic elsewhere, tt, outside CI) gave the times in
the following table.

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
     - 1.65 us
   * - 500 fC
     - 8.08 us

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
samples. The search ends after 96 sampling cycles plus six settling windows,
120 clock cycles in all, when BUSY falls and HYST_EN returns high. The
benches clock it at 20 MHz (6 us), where a code step of the DAC settles
inside its 4-cycle window. The threshold must be set to its working value as
BUSY falls, because at zero with hysteresis on, noise fires DOUT at random.

After power-up the 470 pF coupling capacitor recharges through the 10 Mohm HV
feed with a time constant of 4.8 ms, so the baseline drifts by a few
millivolts. A search must start at least 25 ms after the supply and the high
voltage are up, or the drift is trimmed into the code.

4 Characteristics
=================

The figures below come from ``make signoff`` on this revision, the sign-off
run that CI repeats, with the discriminator and the trim DAC extracted from
their layouts and the other blocks as schematics. The limits are the
specification's. The worst column gives the worst of the five corners tt,
ss_hot, ss_cold, ff_hot and ff_cold, or of the 30 mismatch samples, and rows
marked open are not yet met.

.. list-table::
   :header-rows: 1
   :widths: 34 16 14 22 14

   * - Parameter
     - Limit
     - tt
     - Worst (corner)
     - Status
   * - ENC at 10 pF
     - 1500 e max
     - 1336 e
     - 1642 e (ff_hot)
     - open
   * - Charge gain at SO
     -
     - 2.21 mV/fC
     - 2.00 mV/fC (ff_hot)
     -
   * - Walk, 5 to 500 fC at 2 fC
     - 7 ns max
     - 7.88 ns
     - 9.29 ns (ss_hot)
     - open
   * - Tail 100 ns after 100 fC
     - 10% max
     - 7.18%
     - 8.37% (ff_hot)
     - met
   * - Linearity, 100 fC against 10 fC
     - 5% max
     - 0.62%
     - 3.24% (ss_hot)
     - met
   * - One-shot width into 2 pF
     - 50 to 90 ns
     - 69.0 ns
     - 55.4 ns (ff_hot)
     - met
   * - Supply power, idle
     - 2.0 mW max at tt
     - 1.91 mW
     -
     - met
   * - Offset after trim, hysteresis off
     - 0.5 fC max
     - 0.07 fC
     - 0.16 fC (30 samples)
     - met
   * - Offset of a code held from 27 C and 1.20 V
     - 0.5 fC max
     - 0.07 fC
     - 0.48 fC (30 samples)
     - met
   * - Offset before trim
     -
     -
     - 1.79 fC sigma (30 samples)
     -
   * - Hysteresis width after trim
     -
     - 1.36 fC
     - 0.97 to 1.63 fC (corners and samples)
     -
   * - Start-up settling after the supply ramp
     - 20 us max
     - 7.3 us
     - 8.7 us (ss_hot)
     - met
   * - Phase margin of the preamplifier and pole-zero loops
     - 45 deg min
     -
     - 103.9 deg (ss_cold)
     - met

The trim step is 0.22 to 0.25 fC at the input over the corners, and the
six-bit range covers 14.1 to 16.0 fC. The mismatch samples needed codes 19
to 44.

5 Drawn blocks
==============

The discriminator and the trim DAC are drawn, as the figures below show.

.. figure:: disc.png

   Discriminator, 6,949 um2, input pair as a common-centroid quad.

.. figure:: trimdac.png

   Trim DAC, 28,057 um2, units and reference in one dummied array.

