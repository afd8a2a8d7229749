==========================
Bhidra design review table
==========================

1 First review of the plan
==========================

The plan was reviewed before any circuit was drawn, by reading and by hand or
numpy calculation on an idealised chain. Each finding below was fixed in the
plan before design started, and each is held by the bench or run named in the
last column. The benches are those of ``signoff/bhidra.toml``. Where a run has
not yet been made at every corner, the column says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - 500 fC at ss_cold rails PO, leaves about 460 fC on the input, and SO
       swings back across the threshold when PO leaves the rail, so one hit
       gives two output pulses.
     - blocks ``function``
     - A clamp across Rf (pMOS from PO to the feedback node, gate on the VCL
       line) keeps the loop closed above about 100 fC.
     - ``chain`` (500 fC hit, pulses counted after the search) at every
       corner; ``oneshot`` with a 1 us DIN and a DIN with a 30 ns dropout.
   * - R2
     - With the zero on the fitted 55 ns, SO dips to 0.4% at 70 ns and climbs
       to 3.4% at 150 ns, so a 100 fC hit fires twice at 2 fC.
     - blocks ``function``
     - Zero R1C1 at 45 ns (R1 90 kohm, C1 0.5 pF).
     - ``chain`` (100 and 500 fC); ``tail`` prints ``tail_max_pct``, the
       largest distance from 100 to 300 ns.
   * - R3
     - The ENC budget left out the fold's 1.1 mA top source, about 1580 e at
       ss_cold.
     - blocks ``enc``
     - M1 near gm/Id 20, the top source on its own low-gm/Id line (VBT), every
       bias line RC-filtered inside its block, ENC taken from ``.noise`` of
       the whole chain.
     - ``enc`` at every corner; ``model_enc`` at every corner.
   * - R4
     - RC products grow 1.21 times at the slow corners and the preamp's
       closed-loop rise was not counted, so walk reaches 7.3 to 8.5 ns.
     - blocks ``walk``
     - Budget set at ss_hot, Cf small, PO load at most 1.1 pF.
     - ``walk`` at every corner.
   * - R5
     - The gain at PO was 1.46 to 1.88 mV/fC, over PO's room at ss_cold.
     - risks ``linearity``
     - Cf and Rf chosen for about 1.25 mV/fC at PO and SO at most 2.2 mV/fC.
     - ``linearity`` at every corner.
   * - R6
     - A 20 to 40 uA DAC into the pair's gm gave 0.32 to 0.64 fC a code.
     - blocks ``offset_trim``
     - DAC current through rppd resistors at the pair's gates, full scale of a
       few uA.
     - ``trim`` at every corner and ``offset_trim_mc``.
   * - R7
     - A six-step search truncates, so the residual reaches one LSB.
     - blocks ``offset_trim_mc``
     - Half-unit rounding cell (changed by P1 below).
     - ``offset_trim_mc``; the logic bench ``logic`` has a discriminator
       stand-in 0.9 of a code above code 32, with the half unit moved during
       the search, and checks that the search ends on code 33 (and on 32 for
       0.4 of a code).
   * - R8
     - With the pair in weak inversion and mirrored currents, the step grows
       1.3 times from -10 to 70 C and the range at ff_cold falls to 2.4 to
       2.7 sigma.
     - risks ``offset_trim_mc``
     - The step is I x R with rppd resistors and a bias-current DAC.
     - ``trim`` at every corner, ``offset_trim_mc``, ``offset_pre_spread``.
   * - R9
     - The lowest signal level is at ff, 70 C, 1.08 V, which no corner held.
     - risks ``linearity`` and ``function``
     - The corner ff_hot is in the limits.
     - Every row at ff_hot.
   * - R10
     - At power-up the tube node discharges through the 10 Mohm feed over
       4.8 ms and moves SO by a few mV, a search at power-up bakes it in, and
       the start-up fixture hid it.
     - risks ``offset_trim`` and ``startup``
     - One detector model for every bench, a slope-based settling test with
       DOUT low, the drift printed, trim and chain benches from the operating
       point, TRIM reset to mid-scale.
     - ``startup`` at every corner (prints ``drift_uv_per_20us``); the
       logic's reset bench (``logic.reset_unknowns``, row ``logic_reset``)
       checks that every output is known and TRIM is 100000 in reset.
   * - R11
     - The CI budget counted about half the long runs.
     - risks the 30-minute aim
     - Measured run times in the README, trrandom steps near 1.5 ns, planted
       faults aimed at short benches.
     - CI's own timing, printed at the end of ``.ci/run``.
   * - R12
     - The power table added to 1.8 mW, not 1.75 mW.
     - cosmetic
     - Table corrected.
     - ``power``.

2 Second review of the plan
===========================

A second reading of the plan and the specification gave four more cases.
Nothing was simulated for them. Each was run here on the shortest bench that
shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A 500 fC hit keeps SO near 4 fC at 1 us. With the detector cut there,
       the release is clean, but with the 1/t tail and real noise a 1 fC
       hysteresis lets DOUT chatter on the slow return and fire twice.
     - risks ``function``
     - The chain bench runs each hit's tail for 2.9 us and adds seeded noise
       sized from the same run's ``.noise`` (P4). Widening the hysteresis to
       1.5 to 2 fC, as first planned, put the release level at or below the
       baseline at the 2 fC threshold and held DOUT high after a 5 fC hit
       (design note 2.7), so the window is about 1.3 fC, 4.5 to 5 sigma of
       the noise at the pair's gates (P6).
     - ``chain`` at every corner.
   * - S2
     - ENC at ff_hot, where every RC shrinks to 0.81, is about 1670 e against
       the 1500 e limit.
     - blocks ``enc``
     - Not fixed in this cut. Switchable resistor segments in the shaping
       networks are the candidate fix.
     - ``enc`` at ff_hot, listed in ``signoff/pending``.
   * - S3
     - Each corner trims itself, so drift of a code trimmed at 27 C and 1.20 V
       is never checked.
     - risks the main figure
     - The trim bench also prints ``offset_held_fc`` (P5).
     - ``trim`` at every corner, row ``offset_held`` of the project.
   * - S4
     - A fixed half-unit cell is present during and after the search, so it
       cannot round and the residual spans 0 to 1 LSB.
     - blocks ``offset_trim_mc``
     - The half-unit cell moves with SEARCH (P1).
     - ``trim``; ``offset_trim_mc``.

3 Review of the amendments
==========================

The amendments P1 to P5 below changed the plan. They were reviewed by reading
the specification and the amended plan alone, with hand and numpy
calculation.

.. list-table::
   :header-rows: 1
   :widths: 8 60

   * - ID
     - Amendment
   * - P1
     - A pin SEARCH, from the controller's BUSY, moves half a unit of DAC
       current during the search, so that the search rounds to the nearest
       code.
   * - P2
     - The trim resistors R_A and R_B sit inside the discriminator, in front
       of the pair's gates.
   * - P3
     - The preamp and the shaper bring their feedback nodes out as ports, which
       the top joins, so that the stability bench can open each loop.
   * - P4
     - The trim and chain benches add seeded noise at the threshold, and the
       chain runs each hit's tail for 2.9 us. Hysteresis of 1.5 to 2 fC.
   * - P5
     - The trim bench also reports the offset of a code found at 27 C and
       1.20 V and held at the corner's supply and temperature.

The review found the following faults.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - A half unit switched between TA and a dump moves only one side, about
       0.2 to 0.25 LSB, so the residual spans -0.2 to 0.8 LSB.
     - risks ``offset_trim``
     - Two half units: one always on TA, the other moved from TB to TA while
       SEARCH is high, which gives exactly half an LSB whatever the side
       resistances.
     - ``trim`` residual at every corner and over 30 samples.
   * - F2
     - No LSB meets both a range of 13.75 mV and 0.2 fC a code once rppd
       spread is counted.
     - risks ``offset_trim``
     - Open. The spread before trim is measured (``offset_pre_spread``) and the
       LSB is set from it.
     - ``trim`` at the resistor corners, ``offset_trim_mc``.
   * - F3
     - The THR-side share of the DAC current flows through VBL's 1.3 kohm,
       which shifts the offset at mid code and drifts with temperature.
     - risks ``offset_held``
     - Open, judged by the held-code figure.
     - ``trim`` (``offset_held_fc``) at every corner.
   * - F4
     - Noise steps of 1.5 ns are wider-band than SO's noise, and the noise of
       R_A and R_B is left out of ``.noise`` of V(SO,VBL).
     - risks ``offset_trim``
     - The trim and chain benches size the steps from ``.noise`` of V(TA,TB)
       at the pair's gates.
     - ``trim``, ``chain``.
   * - F5
     - With 1.5 to 2 fC of hysteresis a 500 fC hit holds DOUT until its tail
       falls under the release, some microseconds.
     - cosmetic
     - Accepted. The one-shot's width does not depend on DOUT.
     - ``chain``.
   * - F6
     - A stability deck wired by hand can drop the real loads of the loops.
     - risks ``stability_preamp``, ``stability_shaper``
     - The stability bench builds its netlist from the top by renaming one
       node in each of two instance lines.
     - ``stability``; ``tests/test_stability.py`` checks that the probed top
       differs from the top only there.
   * - F7
     - Held-code searches at every corner and sample push CI over 30 minutes.
     - risks the 30-minute aim
     - One room-temperature search for each corner, and DC sweeps only for the
       held figure of the mismatch samples.
     - CI's own timing.
   * - F8
     - A second START from a code other than mid-scale searched wrongly, and
       BUSY had no reset value.
     - cosmetic
     - START loads 100000, and reset clears BUSY.
     - The logic's own bench (``logic``, row ``logic_bench``): a second START
       and a reset during a search.

4 Review of the discriminator amendment
=======================================

The amendment P6 below changed the plan after the first cut of the
discriminator failed in the whole chain (design notes 2.1, 2.5 and 2.7). It
was reviewed by reading the specification, the plan and P1 to P6 alone, with
hand and numpy calculation.

.. list-table::
   :header-rows: 1
   :widths: 8 60

   * - ID
     - Amendment
   * - P6
     - Two diode-loaded nMOS-pair gain stages sit ahead of the pair with the
       diode plus cross-coupled load, so the latch's swing stays off SO. The
       hysteresis is about 1.3 fC instead of P4's 1.5 to 2 fC. R_B is
       3.4 kohm longer than R_A. The discriminator takes about 0.15 mA, and
       the DAC's reference carries sixteen units.

The review found the following faults.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - R3 and R_A both carry the DAC's current, so a code step is at least
       0.46 mV, over 0.2 fC at the lowest gain, and half a step plus DNL and
       the vote reach 0.5 fC.
     - risks ``offset_trim``
     - Open, with F2. The residual is measured at every corner and sample.
     - ``trim`` at every corner, ``offset_trim_mc``.
   * - G2
     - A 13.75 mV range in 63 steps and 0.2 fC a step at the lowest gain
       cannot both hold, so extreme samples may saturate at code 0 or 63.
     - risks ``offset_trim_mc``
     - Open, with F2. ``offset_pre_spread`` gives the spread to size against.
     - ``offset_trim_mc``, ``offset_pre_spread``.
   * - G3
     - Two nMOS pairs under diode loads leave little headroom for the second
       and third tails at 1.08 V and -10 C.
     - risks ``chain``, ``walk``
     - Open for the corners. In a DC operating point at ss_cold the
       hysteresis pair's tail carries 24 uA against 39 uA at tt (dev deck,
       schematic), and the stage still switches.
     - ``chain`` and ``walk`` at ss_cold; the crossings run outside CI.
   * - G4
     - The THR side's resistance holds VBL's 1/gm, which moves with
       temperature, so the balance set at 27 C drifts by about 0.13 fC.
     - risks ``offset_held``
     - Accepted. The held-code rows bound the drift.
     - ``trim`` (``offset_held_fc``) at every corner.
   * - G5
     - With a first-stage gain of about 2, the loads and the second pair add
       about two thirds of the offset budget.
     - risks ``offset_trim_mc``
     - Open, judged by the mismatch run.
     - ``offset_pre_spread``, ``offset_trim_mc``.
   * - G6
     - The power table sums to 1.81 mW at tt, over its 1.8 mW budget.
     - cosmetic
     - The budget is the limit's 2.0 mW.
     - ``power``.
   * - G7
     - Sixteen reference units still need 15 to 17 us to settle, not a few.
     - cosmetic
     - Accepted. The ``startup`` bench reads 10.9 us at tt.
     - ``startup`` at every corner.
   * - G8
     - The DAC's current through R3 moves SO by up to 15 mV at the extreme
       codes, which would eat into the downward room if it were sunk.
     - cosmetic
     - The DAC sources current into TA, so SO moves up, away from the
       signal's swing.
     - ``linearity`` at every corner.

5 Review of the first cut over corners and mismatch
===================================================

The first cut's sign-off run (schematic, five corners, 30 mismatch samples)
and the plan's review of its amendments (findings A1 to A5) gave the cases
below. K1 to K6 come from the run, A1 to A5 from the review, which worked by
reading and numpy calculation on the plan's idealised chain.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - ``signoff run`` took 48 minutes on eight cores, about 6.4 core-hours,
       most of it thirty trim samples of 9 minutes, 5.5 of them in the
       search's transient.
     - blocks every landing on two cores
     - Noise held a clock period inside the search window, a 20 MHz search
       clock, the decks with the controller at a reltol of 1e-3 first,
       single trip sweeps of 0.1 mV over 9 fC either side, the operating
       point by ``.nodeset`` (design notes 4.1 to 4.3).
     - The processor time of each ``signoff run`` that ``.ci/run`` prints,
       and the README's table.
   * - K2
     - A search deck fell back to a transient operating point (sample 25,
       and ff_cold before), after which the controller never started, so
       ``offset_trim_mc`` had 29 figures.
     - blocks ``offset_trim_mc``
     - The search and chain decks start from a ``.nodeset`` of an op-only
       deck in the controller's reset state with DOUT low, and the threshold
       is held 50 mV off until 0.4 us (design note 4.2).
     - ``trim`` and ``chain`` at every corner and sample (a fallback stops
       the run). Outside CI the search deck's operating point at three
       supplies and temperatures for the 30 samples of seeds 1 and 2: no
       fallback in 180. A whole ``trim`` run of seed 2's 30 samples gave
       every figure (design note 4.2).
   * - K3
     - Walk 8.95 ns at tt and 10.98 ns at ss_hot against 7 ns: the chain
       alone 5.65 ns, the discriminator 3.29 ns at tt.
     - blocks ``walk``
     - Three attempts on the discriminator (design note 2.10) and two on the
       shaping (1.7, 1.8). Open: walk and ENC trade along one line within
       this architecture and power (1.8), and the discriminator keeps about
       2 ns.
     - ``walk`` at every corner on the extracted discriminator; listed in
       ``signoff/pending``.
   * - K4
     - ENC 1637 e at ff_hot and 1634 e with low passives at 70 C, the short
       RC rather than the transistors.
     - blocks ``enc``
     - Quieter bias lines and a degenerated top source (1.7). Select bits
       worked out and not built, because they leave the chain near 1518 e at
       the band's low end (1.11).
     - ``enc`` at every corner and at the crossings; listed in
       ``signoff/pending``.
   * - K5
     - A code held from 27 C and 1.20 V drifted to 1.00 fC, growing with the
       code's distance from mid-scale.
     - blocks ``offset_held_mc``
     - The DAC's unit is a product of ratios of like devices (design note
       2.14): the DAC part of the drift fell from 0.59 to 0.73 fC to at most
       0.13 fC at the range's ends. The VBL copy's ratio of top source to
       input follows SO's answer to the bias lines' supply error (1.12), and
       the VBP and VBT generators have four fingers a side (1.13).
     - ``trim`` (``offset_held_fc``) at every corner and sample.
   * - K6
     - VBL sat 5 mV from SO at mid code with no mismatch, about six codes of
       the range.
     - risks ``offset_trim_mc``
     - The front end's own part was halved at tt and R_B recentred (design
       note 1.9). The VBL copy's ratio (1.12) then took the offset before
       trim to 0.05 to 0.25 fC over the five corners, about 0.45 mV at SO.
     - ``trim`` (``pre_offset_fc``) at every corner.
   * - A1
     - Shaping alone cannot meet walk and ENC at both passive ends, and select
       bits set from R alone leave cmim's spread.
     - blocks ``walk`` or ``enc``
     - Select bits on C1, C2 and C3 with a ratiometric one-shot timer as the
       production measurement were worked out and not built (1.11); both
       rows stay open.
     - ``walk`` and ``enc`` at every corner and at the crossings.
   * - A2
     - Noise held for a clock period hides re-triggering at DOUT's release,
       where the tail crosses the release level at about 1.2 mV/us.
     - blocks ``function`` in silicon
     - Noise is held a period only inside the search window, with 5 ns steps
       after it. A run of the release found second pulses on a narrow
       mismatch sample (design note 2.12), and the one-shot re-arms only
       after DOUT has been low for a set time (3.11).
     - The project row ``retrigger`` (a seeded case of that sample at
       ss_cold), the release runs of design note 2.12, and the model's
       chance of a second pulse at every corner (note 6.6).
   * - A3
     - The bench's current cut sets DOUT's time over threshold, and so the
       datasheet's dead time.
     - cosmetic
     - The time over threshold is measured with the detector's current
       uncut (``tot`` in ``benches/outside.toml``), and the ``chain`` bench
       prints its cut (``tail_cut_us``).
     - ``tot`` at tt outside CI, in the datasheet.
   * - A4
     - The DAC's step follows more than rppd, and the range fails at the
       low-resistance corner with a spread of 4 fC sigma before trim.
     - risks ``offset_trim_mc``
     - The step is a product of like ratios (K5), the front end's spread
       before trim is 1.8 fC sigma (design note 1.10), and the trim bench
       prints its range and LSB in fC at each corner.
     - ``trim`` (``range_fc``, ``lsb_fc``) at every corner,
       ``offset_pre_spread`` over the samples, and ``make dispersion`` for
       the share of channels out of range at each corner.
   * - A5
     - The CI budget of the plan's section 5 came to about 250 core-minutes.
     - blocks every landing on two cores
     - Per-bench targets that add to 150 core-minutes (K1).
     - The processor time that ``.ci/run`` prints.

6 Review of amendment B
=======================

Amendment B changed the plan's trim DAC reference (B1), proposed passive
select bits with a production measurement of R times C (B2) and a re-arm of
the one-shot (B3). It was reviewed by one reviewer who had no part in it and
got the specification and the plan alone, by hand and numpy calculation and
small device decks of the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1-1
     - Each 1 um copy sits at another Vds than its diode, so the unit came
       to 42 nA instead of 26 nA, moved 11% at each supply end and 1.59 times
       over the corners.
     - risks ``offset_trim_mc``, ``offset_held_mc``
     - Each VBN copy is cascoded to its diode's level (design note 2.14). The
       unit spans 26.0 to 28.5 nA over the corners and supply ends.
     - ``trim`` (``offset_held_fc``, ``lsb_fc``) at every corner and sample.
   * - B1-2
     - The small reference devices give the whole full scale about 10% sigma
       a die.
     - risks ``offset_trim_mc``
     - Four VBN copies feed the divider, 1.9% sigma in a DC deck of 10 seeds
       (design note 2.15). The bias block's own VBN diode sets the rest.
     - ``trim`` (``range_fc``) at every corner, ``offset_trim_mc``.
   * - B1-3
     - With the spread before trim at 4 fC sigma, no LSB in the window meets
       both the range and the residual.
     - blocks ``offset_trim_mc``
     - LSB about 0.21 to 0.25 fC, and the spread before trim cut to 1.8 fC
       sigma by the front end (design note 1.10).
     - ``offset_trim_mc``, ``offset_pre_spread``, ``trim`` (``range_fc``).
   * - B1-4
     - At 0.4 uA in pref the reference alone needs 18 to 21 us to settle at
       ss_cold.
     - risks ``startup``
     - pref carries 49 units, about 1.3 uA, and a weak pull-up removes the
       chain's zero-current state.
     - ``startup`` at every corner on the extracted DAC.
   * - B2-1
     - MOS switches at the chain's level have no headroom at ss_cold and
       1.08 V, and a switch in Rf's path bends 100 fC.
     - risks ``walk``, ``enc``, ``linearity``
     - Rf and R3 stay fixed, and the worked design switches capacitors to
       VSS or to the summing node (1.11). Not built.
     - None yet: the select bits are not built.
   * - B2-2
     - Switching R3 alone moves the offset by about 0.4 fC, since it carries
       the trim current.
     - risks ``offset_trim_mc``
     - R3 is not switched, and SEL is set before START in the worked design.
     - None yet: the select bits are not built.
   * - B2-3
     - The one-shot's width holds no R, and a trip inverter adds -4 to +7% to
       a timing, against a band of +-5%.
     - risks ``walk``, ``enc``
     - A ratiometric timer from one rppd divider, drawn like Rf (worked
       design, 1.11). Not built.
     - None yet: the select bits are not built.
   * - B2-4
     - A one-shot measurement in a run of its own for every deck adds about
       67 core-minutes.
     - risks the CI budget
     - A 300 ns step inside each deck's own session (worked design). Not
       built.
     - None yet: the select bits are not built.
   * - B3-1
     - A re-arm of 100 ns cuts second pulses only from 8.3% to 5.2% of hits
       in a numpy estimate; 500 ns gave 1.1% and 1 us none of 2000.
     - risks ``function``
     - The re-arm's length is set from that estimate and from the low times
       of the second pulses found (34 to 444 ns), design note 3.11.
     - ``retrigger`` at ss_cold; ``oneshot`` at every corner.

7 Review of section 10
======================

Section 10 of the plan holds the budgets for the rows still missed at their
worst corner. N1 to N3 are the landed channel's measurements behind it, and
C1 to C5 come from its review by one reviewer who had no part in it and got
the specification, the locked limits and the plan, and worked by hand and
with a small numpy model of an ideal chain.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - The drawn discriminator adds about 1.0 ns of walk at tt and 1.2 ns at
       ss_hot (7.88 and 9.29 ns extracted against 6.92 and 8.07 ns with its
       schematic), and with HYST low the walk is the same, so the time goes
       into the gain stages and their wiring at small overdrive. Its stage
       outputs and latch nodes carry 12 to 30 fF of wire.
     - blocks ``walk``
     - A faster discriminator within the plan's arrangement and a layout with
       short stage outputs and latch nodes. Not done: the budget was measured
       and a resized layout drawn (design notes 2.18 and 2.19), which lost
       the trim bench's operating point at ss_cold and was not adopted.
     - ``walk`` at every corner on the extracted core; the discriminator
       alone in ``signoff/disc.toml``.
   * - N2
     - M1 gives less than 40% of SO's noise power; the fold's top source, Rf,
       the shaper's resistors and devices and the preamp's sink give the
       rest, so the secondary sources set the ENC.
     - blocks ``enc``
     - A per-source budget with each source's current and room (design note
       1.14), and the first noise change (note 1.15): 1642 to 1595 e at
       ff_hot. The row is still missed.
     - ``enc`` at every corner, the per-source table of note 1.14.
   * - N3
     - A transmission gate of 4 um nMOS and 8 um pMOS at the chain's ss_cold
       level (0.49 V) measured 5.1 kohm at 0.50 V and 2.3 kohm at 0.45 V at
       ss_cold and 1.08 V (0.7 kohm at tt), too much in series with a
       resistor segment.
     - risks ``walk``, ``enc``, ``tail``
     - Select bits switch capacitor segments only (C1). Not built.
     - None yet: the select bits are not built.
   * - C1
     - Select switches at the chain's level cannot close in series with a
       resistor segment at ss_cold; a code read on the tester at 27 C and
       1.20 V is then wrong at ss_cold.
     - risks ``tail``, ``walk``, ``enc``, ``function``
     - Capacitor segments only (C1 and C2 through transmission gates at their
       virtual ground, C3 to VSS), each switch's Ron times its segment at
       most 0.1 ns at ss_cold and 1.08 V. Not built.
     - None yet: ``walk``, ``enc`` and ``tail`` at ss_cold and the crossings,
       once the bits are built.
   * - C2
     - A switched R3 puts MOS resistance in the trim current's path, so the
       LSB and the trim centre follow Ron, which grows several times from
       1.20 to 1.08 V.
     - risks ``offset_trim``, ``offset_trim_mc``, ``offset_held_mc``
     - R3 and its THR-side twin stay equal, fixed rppd; the first noise
       change keeps them.
     - ``trim`` at every corner and over the 30 samples.
   * - C3
     - A larger C1 slows the preamplifier: at 70 C its closed-loop rise grows
       from 2.4 ns to 3.3 ns at 1 pF, and the chain's walk with it.
     - risks ``walk``, ``power``
     - C1 stays at 0.50 pF, and the first noise change gains at PO through a
       smaller Cf instead (design note 1.15).
     - ``walk`` and ``power``.
   * - C4
     - A 60% noise share for the input device needs more room above the top
       source and Rf at ss_cold than the stack has.
     - risks ``linearity`` at ss_cold
     - Per-source budgets with each source's current and its room at ss_cold
       and ff_hot replace the share target (design note 1.14). Linearity at
       ss_hot bounds Cf in the first noise change.
     - ``enc`` and ``linearity`` at every corner, the table of note 1.14.
   * - C5
     - The held-offset target rests on a 30-sample fit, whose sigma may be
       1.21 times too low at its 90% upper bound; one channel in 10,000 past
       0.5 fC needs about 0.07 fC sigma of held drift.
     - the main figure
     - The held drift is budgeted at 0.07 fC sigma and the dispersion is to
       state its rate at the fit's 90% upper bound. Not done yet: the
       dispersion uses the sign-off draw's fitted sigma.
     - ``trim`` over the samples (``offset_held_mc``) and ``make
       dispersion``.

8 Review of the select bits
===========================

The select bits' design was reviewed before it was built, by one reviewer
who had no part in it and got the specification, the plan and a short
proposal (three bits, C1 to C3 switched alike, a single RC ramp timed at
the pins), and worked with small ngspice decks of the kit's models and an
idealised chain. The built design (design note 1.16) answers the findings
as the table gives.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A 100 ns interval cannot be timed to 1% by the controller's clock,
       and a tester timer at the pins picks up pad delays.
     - risks ``enc``, ``walk`` through the band
     - A replica RC run as an oscillator whose periods are counted against
       the clock. Not in the channel yet (note 1.17).
     - None yet in CI; the timer's own bench outside CI.
   * - S2
     - Quantisation, rppd's temperature coefficient, comparator offset and
       delay and fixed parasitics on the replica add to about 7%, over the
       band of +-5%.
     - risks ``enc``, ``walk``
     - Four bits (+-1.65% quantisation) and a timer that times between two
       ratiometric thresholds. The timer's error budget is in note 1.17.
     - ``make band`` and the timer's bench, outside CI.
   * - S3
     - With three bits the kit's corners land on bin centres, so sign-off
       shows no residual.
     - risks the plan's band ends
     - Four bits with code 6 at tt; the corners sit 1.0% over typical, and
       ``make band`` runs the code one and two steps off the rule.
     - ``make band``: ENC at ff_hot and walk at ss_hot off the rule.
   * - S4
     - The transmission gates sit in their dead zone at ss_cold, so the
       proposed sizes miss 0.1 ns.
     - risks ``walk``, ``tail``
     - The gates are sized from a 4u/8u gate measured at 4.3 kohm at SUM's
       0.485 V (ss, -10 C, 1.08 V). At ss corners the code is 0 and every
       switch is off. Threshold mismatch was not added.
     - ``walk`` and ``tail`` at every corner; crossings outside CI.
   * - S5
     - The switches load SUM by several times the estimate, which raises
       the noise gain and cuts the shaper's loop gain.
     - risks ``enc``, ``stability``
     - C1 moves a quarter as far as C2 and C3, so its gates are small. The
       load costs 0.2 to 0.3 ns of walk and lowers ENC by about 25 e.
     - ``enc``, ``walk`` and ``stability`` at every corner (codes 0, 6 and
       15).
   * - S6
     - The on gates couple VDD into SUM.
     - risks ``offset_trim``, second pulse
     - The gate drivers run from a 1 us rppd and cmim filter of VDD. No
       supply-step run was made.
     - None yet.
   * - S7
     - Leakage of the on switches into SUM moves with code and temperature
       and shifts the held offset.
     - risks ``offset_held``
     - Small switches; the held rows are judged with the corner's code.
     - ``trim`` (``offset_held``, ``offset_held_mc``).
   * - S8
     - An off segment's inner node floats, leaves the rails on a large hit
       and opens its switch.
     - risks ``function``, time over threshold
     - A 0.3 um clamp shorts each off segment to its driven plate.
     - ``chain`` at every corner (500 fC with every segment off at ss).
   * - S9
     - RfCf still moves with the passives, so holding R1C1 moves the tail.
     - risks ``tail``
     - C1 moves a quarter as far as C2 and C3, so the zero follows RfCf
       part of the way (design note 1.16).
     - ``tail`` and ``linearity`` at every corner.
   * - S10
     - The benches set the ideal code, without the measurement's error.
     - risks the plan's rule
     - The rule takes the corner's sheet values; the timer's error is
       budgeted on its own bench. The benches do not run the timer.
     - ``make band`` for the code one and two steps off.
   * - S11
     - SEL pins, a SEL register and a counter for the timer are missing.
     - risks ``function``, the logic rows
     - SEL3..SEL0 are pins of the macro, static from the chip's
       configuration. The controller's SEL register and counter are not
       built.
     - None yet.

9 State of the covering runs
============================

The table gives what ``.ci/run`` on a clean clone of this revision showed
for each finding (``signoff run`` of the channel at five corners and 30 mismatch
samples, with the extracted discriminator and DAC and the other blocks as
schematics, and of the two drawn blocks alone).

.. list-table::
   :header-rows: 1
   :widths: 8 60

   * - ID
     - Run and result
   * - R1, R2
     - ``chain``: three pulses for 1, 5, 100 and 500 fC at every corner.
       ``oneshot``: one pulse of 55.4 to 77.9 ns for a 1 us DIN and for a
       DIN with a 30 ns dropout at every corner.
   * - R3, K4, A1
     - ``enc``: 1164 to 1442 e (ff_hot), met at every corner, and 1132 to
       1441 e at the four crossings (``make crossings``). ``model_enc``:
       the model within 0.02 to 0.66% of the transistors at every corner;
       met. The planted faults on Rf and on the top source's wiring are
       caught (``faults``).
   * - R4, K3
     - ``walk``: 6.80 to 7.93 ns (7.28 ns at tt), met at ff_cold only; listed.
   * - R5, R9
     - ``linearity``: 0.61 to 4.85% (ff_hot), met at every corner.
   * - R6 to R8, K2, A4, B1-1 to B1-3
     - ``trim``: residual at most 0.14 fC at the corners and 0.28 fC over
       the 30 samples, every one of which gave its figures. Spread before
       trim 2.06 fC sigma. The logic bench's rounding case passes.
   * - K5, K6
     - ``trim`` (``offset_held_fc``): at most 0.14 fC at the corners (ss_hot)
       and 0.48 fC on the worst of 30 samples (sample 19); met.
   * - R10, B1-4
     - ``startup``: 4.2 to 9.2 us with DOUT low. The logic's reset bench
       passes.
   * - R11, K1, A5
     - 147.1 core-minutes of ``signoff run`` over the three configurations
       in ``.ci/run`` on a clean clone with nothing beside it, 22.8 minutes on
       eight cores for the channel, inside the 150 core-minutes allowed with
       2.9 to spare. A run of the same circuit with two other simulations
       beside it measured 161.1 core-minutes.
   * - R12
     - ``power``: 1.91 mW at tt.
   * - A2, B3-1
     - ``retrigger``: one OUT pulse at ss_cold for the recorded release that
       fires DOUT again. The second-pulse estimate is listed as
       ``second_pulse`` (design note 6.6).
   * - A3
     - ``tot`` outside CI: not rerun for this revision.
   * - N1
     - ``walk`` on the extracted core with the redrawn discriminator (design
       note 2.19): 7.28 ns at tt and 7.93 ns at ss_hot; listed, with the floor of note 2.21.
   * - N2, C4
     - ``enc`` at every corner, met; ``linearity`` at most 4.85% (ff_hot).
   * - N3, C1, B2-1, S4
     - ``walk``, ``tail`` and ``enc`` at every corner with the select bits
       (codes 0, 6 and 15): met but for walk. The switches were sized from
       a 4u/8u gate measured at SUM's ss_cold level.
   * - B2-2, C2
     - ``trim`` at every corner and over the 30 samples, with R3 and its twin
       fixed and no switch in the trim current's path: met.
   * - B2-3, B2-4, S1, S2, S10, S11
     - None in CI: the measuring block (``ip/rctimer.spice``) has its own
       bench in ``benches/outside.toml`` and is not in the channel; listed
       as ``select_measurement``.
   * - C3
     - ``walk`` (listed) and ``power`` (1.91 mW at tt, met). C1 is 0.48 to
       0.53 pF over the codes at typical cmim.
   * - C5
     - ``offset_held_mc`` met (0.48 fC, sample 19); the dispersion states its
       rate at the fitted sigma only, not yet at the 90% upper bound.
   * - S3
     - ``make band`` outside CI: ENC at ff_hot 1452 and 1463 e with the code
       one and two steps low, walk at ss_hot 8.03 and 8.12 ns one and two
       steps high.
   * - S5
     - ``stability`` at every corner: at least 104.2 and 114.9 degrees.
   * - S6
     - None: no supply-step run was made.
   * - S7
     - ``trim`` held rows at every corner (code 15 at ff_hot and ff_cold):
       met.
   * - S8
     - ``chain``: three pulses at every corner, with every segment off at
       ss_hot and ss_cold.
   * - S9
     - ``tail``: 7.29 to 8.93% (ff_hot), met at every corner.
