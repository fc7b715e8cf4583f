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
     - ``signoff run signoff/logvane.toml`` in .ci/run on a clean clone of
       7e4c64c, 2026-12-23, the figures of the README's results section
       (extracted section and unit); sections 1, 2 and 4 still quote the
       run of 2026-12-21 where they say sign-off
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
     - 0.204 uW at the slow Liberty corner (1.08 V, 125 C) with OpenSTA's
       default activity, about two thirds of it leakage (flow bench, routed
       netlist, 2026-12-23). The channel's transient benches run the search
       in d_cosim, so this power is in none of their figures.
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
mismatch. The replica integrates vs = 25 mV for six clock periods and the
comparator sees a 200 mV ramp, so an offset at the unit's input counts
against 25 mV and one at the comparator against 200 mV. The figures of
this section come from the sign-off run of the README's results section
(sign-off), the crossings document (crossings), the design notes
(section 9) and the review runs document (section 6).

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - source
     - budget
     - measured
   * - DAC step, truncation centred
     - 0.7%
     - Largest step 1.38%, 1.39% and 1.36% of g at tt, ss_cold and ff_hot (sign-off, dac
       bench), so half a step is at most 0.69%. Cr carries half a step at
       mid code to centre the truncation.
   * - parasitic capacitance not in Cr, C1 and C2
     - 1.0%
     - Cr's equation takes in the parasitics of vrep, lp and out measured at
       10 kHz at tt. Their share differs from the MIM's at the cap
       corners, and the calibrated corner moves by 1.0% between the sign-off
       corners (sign-off) and by 2.4% over the crossings (crossings).
   * - the pair's coupling of the vs step onto caz
     - none planned
     - 2.0% of vs at tt (design notes, section 9.4), in Cr's equation.
   * - unit nonlinearity at 25 mV
     - 0.3%
     - Not measured at 25 mV. Over +-100 mV at four times the tail, g
       moves 1.35%, 1.41% and 1.22% (blocks, see section 4).
   * - finite gain over the 200 mV ramp, 70 dB
     - 0.5%
     - With the ramp's mean of 100 mV over 25 mV and the unit gains of
       section 4, 0.08%, 0.06% and 0.16% by hand.
   * - residual replica offset after auto-zero
     - 0.5%
     - 1.9 to 3.3 uV at the three corners and -7.0 to +18.0 uV at the
       crossings, under 0.1% of vs (replica bench, design notes,
       section 9.3, and crossings).
   * - kickback and charge injection
     - 0.5%
     - The reset switch's charge step on vrep is -0.25 to +0.34 mV over
       the corners and crossings (replica bench), under 0.16% of the
       200 mV ramp, and the same in every trial. Comparator kick under
       0.01% (crossings).
   * - corner terms, summed
     - 3.5%
     - Calibrated corner 1006.2, 1008.0 and 1015.9 Hz at tt, ss_cold and ff_hot (sign-off) and
       992.5 to 1016.6 Hz at the crossings (crossings).
   * - comparator offset over 200 mV, 3 sigma
     - 2.3%
     - Not measured on its own.
   * - replica against the two main units, 3 sigma
     - 2.6%
     - Not measured on its own.
   * - mismatch terms, RSS
     - 3.4%
     - Over 20 seeds at tt, 973.2 to 1037.8 Hz (-2.7% to +3.8%;
       sign-off, stretch row). Over 20 seeds each at ss_cold and ff_hot,
       967.9 to 1048.1 Hz (-3.2% to +4.8%; review runs, section 6).
   * - worst case, corner sum plus mismatch RSS
     - 6.9%
     - +3.8% at tt over 20 seeds (sign-off), -3.2% to +4.8% over the
       40 seeds at ss_cold and ff_hot (review runs, section 6). Up to two
       codes, about 2.8%, of each is the simulator's (design notes,
       section 10.5).

Cr now follows from its equation with no fitted value, and the replica's
residual offset is within its line, so the corner terms come from the
parasitics' share at each corner and from the truncation.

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
     - 3.3, 2.6 and 1.9 uV at tt, ss_cold and ff_hot (sign-off, replica
       bench)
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
