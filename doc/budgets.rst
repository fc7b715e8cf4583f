.. ----------------------------------------------------------------------------
.. budgets.rst         Planned budgets beside measured figures
.. ----------------------------------------------------------------------------

================
Logvane budgets
================

The channel was planned with budgets for power, noise, calibration error
and the unit OTA. Each table below repeats a planned line and puts the
measured figure beside it. Every measured figure is a schematic simulation
with estimated wire loads, and names its run. Two runs are used.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - run
     - command and date
   * - sign-off
     - ``signoff run signoff/logvane.toml`` on a clean clone, 2026-12-21, the
       figures of the README's results section
   * - blocks
     - ``signoff sim signoff/logvane.toml ota dac bias replica --corner
       tt,ss_cold,ff_hot -j 1``, 2026-12-22, 3.2 CPU minutes
   * - seeds
     - ``signoff sim signoff/logvane.toml ota --corner tt --samples 20`` and
       ``signoff sim crossings/review.toml replica --corner tt --samples 20``,
       2026-12-22, described in the review runs document (sections 4 and 5)
   * - R11
     - ``make review-seeds``, 2026-12-22, described in the review runs
       document (section 1)
   * - crossings
     - ``make crossings``, 2026-12-22, described in the crossings document

A line whose measured figure misses its budget is marked *missed*. A line
that no run measures on its own says so. In the blocks, seeds and crossings
runs the unit OTA had no estimated wire loads, because they had been removed
from its schematic for its layout; in R11 it still had them.

1. Power
========

The power budget is held at tt. The specification allows 60 uW.

.. list-table::
   :header-rows: 1
   :widths: 34 20 46

   * - consumer
     - budget
     - measured
   * - 7 integrator and replica units at 60 nA, DAC at mid code
     - 0.42 uA
     - Tail 60.1 nA at code 32 (blocks, tt). Each unit also carries a
       quarter-tail cascode bias branch, so 7 units draw about 0.53 uA
       (*missed*, from the tail figure and the unit's netlist).
   * - 20 Na units at 60 nA and Nb at 240 nA
     - 1.44 uA
     - Tails 60.2 nA and 239.6 nA (blocks, tt), about 1.80 uA with the
       cascode branches (*missed*, same derivation).
   * - two bias cores, DAC reference and mirrors
     - 0.6 uA
     - 0.65 uA from avdd for the bias block and the DAC at code 32, with
       98.9 nA and 99.0 nA in the two cores (blocks, tt, *missed* by 8%)
   * - comparator, replica and divider after done
     - 0
     - Not measured on their own. The power bench takes the worse of the
       last trial and a window after done.
   * - analog total from 3.3 V
     - 2.5 uA, 8.2 uW
     - Not split from the dvdd share in the sign-off run.
   * - search logic at 32.768 kHz from 1.2 V
     - 1 uW
     - Not measured: the search runs in d_cosim, so its switching power is
       not in any figure.
   * - total
     - 9 uW
     - 13.1 uW at tt after done, both supplies (sign-off, power bench,
       *missed* against the budget). The sign-off of 2026-12-22 on the
       drawn section and unit gave 13.5 uW after done and 16.9 uW in the
       last trial, with the comparator and replica on; both are within the
       specification's 60 uW.

2. Noise
========

The noise budget is the output noise from 8 Hz to 1 kHz. The specification
allows 400 uV rms. ngspice has no periodic noise analysis, so the measured
figure is the .noise result of the channel held in its state after done.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - source
     - budget
     - measured
   * - highpass units, thermal, times 4
     - 40 uV
     - not measured on its own
   * - lossy integrator
     - 80 uV
     - not measured on its own
   * - lossless integrator
     - 50 uV
     - not measured on its own
   * - flicker noise of all units at the output
     - 100 uV
     - not measured on its own
   * - bias and DAC noise into the tails
     - 40 uV
     - not measured on its own
   * - total (RSS)
     - 150 uV
     - 145 uV (tt), 141 uV (ss_cold), 154 uV (ff_hot) (sign-off, noise
       bench). ff_hot is 3% over the budget line and within the
       specification by a margin of 2.6.

3. Calibration error
====================

The calibration error budget applies to the lowpass corner. The
specification allows 10% at every corner, and the stretch row 5% under
mismatch. The replica integrates vs = 12.5 mV and the comparator sees a
200 mV ramp, so an offset at the unit's input counts against 12.5 mV and
one at the comparator against 200 mV.

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - source
     - budget
     - measured
   * - DAC step, truncation centred
     - 0.7%
     - Largest step 1.36%, 1.37% and 1.35% of g at tt, ss_cold and ff_hot,
       so half a step is 0.68% (blocks).
   * - parasitic capacitance not in Cr, C1 and C2
     - 1.0%
     - Not measured on its own. Cr was trimmed by simulation to centre the
       corner, which takes out the systematic part of this line and of the
       replica's residual offset.
   * - unit nonlinearity at 12.5 mV
     - 0.3%
     - Not measured at 12.5 mV. Over +-100 mV at four times the tail, g
       moves 1.35%, 1.41% and 1.22% (blocks, see section 4).
   * - finite gain over the 200 mV ramp, 70 dB
     - 0.5%
     - Unit gain 74.1, 76.1 and 68.1 dB (blocks). With the ramp's mean of
       100 mV over 12.5 mV, that is 0.16%, 0.13% and 0.32% by hand from
       those gains.
   * - residual replica offset after auto-zero
     - 0.5%
     - 620, 466 and 847 uV at tt, ss_cold and ff_hot (blocks), 5.0%, 3.7%
       and 6.8% (*missed*). Over 20 seeds at tt, 601 to 691 uV (seeds).
   * - kickback and charge injection
     - 0.5%
     - Comparator kick within -0.004 to +0.007 mV at the six crossings
       (crossings), under 0.01% of the 200 mV ramp. The reset switch's
       charge step on vrep is not measured on its own.
   * - corner terms, summed
     - 3.5%
     - Calibrated corner 999.6, 1010 and 1007 Hz, errors of 0.04%, 1.0% and
       0.7% (sign-off, response bench), after the Cr trim.
   * - comparator offset over 200 mV, 3 sigma
     - 2.3%
     - Not measured in a recorded run.
   * - replica against the two main units, 3 sigma
     - 2.6%
     - Not measured on its own.
   * - mismatch terms, RSS
     - 3.4%
     - At tt, 15 of 20 seeds gave 972 to 1051 Hz (-2.8% to +5.1%), and 5
       stopped before a figure (sign-off, stretch row). At ss_cold, 4 of 18
       seeds ended at code 63, the top of the DAC, so their corner was not
       calibrated (R11).
   * - worst case, corner sum plus mismatch RSS
     - 6.9%
     - +5.1% at tt over 15 seeds (sign-off). Not known at ss_cold, where the
       search ran out of range.

The residual replica offset is about ten times its line at every corner.
It is systematic (its spread over 20 seeds is 21 uV), so the trim of Cr
absorbed it at the three corners, and the calibrated corner still lands
within 1%. The 20-seed run shows that the tail current's mismatch, which
the search exists to take out, moves g N T / Cr at code 32 by 8% rms. At
ss_cold, where the typical code is 56, that spread carries some samples
past code 63.

4. Unit OTA
===========

The unit's budget lines come from the architecture. The ota bench runs the
unit alone from an ideal 60 nA tail diode, with inm and the output held at
0.6 V and inp through 1 kohm.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - line
     - budget
     - measured
   * - g at the integrator tail
     - 100 nS
     - 96.6, 100.5 and 90.0 nS at tt, ss_cold and ff_hot (blocks)
   * - DC gain
     - 70 dB or more
     - 74.1, 76.1 and 68.1 dB (blocks, *missed* at ff_hot by 1.9 dB), and
       69.8 dB at both 3.6 V crossings (crossings, *missed*)
   * - input offset
     - 1 mV rms
     - 5.75 mV rms over 20 seeds at tt (seeds, *missed*). The estimate
       from the kit's mismatch figures is about 6 mV rms.
   * - gm over +-100 mV at four times the tail
     - within 1%
     - 1.35%, 1.41% and 1.22% (blocks, *missed*)
   * - replica residual offset after auto-zero
     - below 60 uV
     - 620, 466 and 847 uV (blocks, *missed*)
   * - bias core currents
     - 100 nA each
     - rhigh core 98.9, 57.5 and 218 nA; MOS core 99.0, 85.8 and 120 nA
       at tt, ss_cold and ff_hot (blocks)

5. Highpass section area
========================

The plan held the highpass section to 0.04 mm2, with C over R. The drawn
section (``signoff run signoff/hp_section.toml``, lvs check) measures the
following.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - line
     - budget
     - measured
   * - section area
     - 0.04 mm2
     - 0.127 mm2, 311.5 um by 406.5 um (*missed*). The ten 5 pF MIM units
       alone take about 0.04 mm2, and the 21 units with their dummies,
       each 1413 um2, about 0.05 mm2 more.
