.. ----------------------------------------------------------------------------
.. budgets.rst         Planned budgets beside measured figures
.. ----------------------------------------------------------------------------

================
Logvane budgets
================

The channel was planned with budgets for power, noise, calibration error
and the unit OTA. Each table below repeats a planned line and puts the
measured figure beside it. Every measured figure names its run and says
whether it comes from the model, the schematic or an extracted layout. The
figures describe the unit OTA as built, with the cascoded output mirror
(design notes, section 12.4). Four runs are used, all made on 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - run
     - command and netlists
   * - sign-off
     - ``.ci/run`` on a clean clone of commit 3c3ce4a with an empty HOME,
       1,217 s of wall time on 8 cores and 7,419 CPU-seconds of user and
       system time by /usr/bin/time, with SIGNOFF PASS on
       signoff/hp_section.toml and signoff/logvane.toml. The highpass section
       and the unit OTA are extracted from their layouts and every other block
       is its schematic. The replica bench runs the replica's unit from its
       schematic. The ota, bias and level_shift benches were not run, as no row
       uses them.
   * - blocks
     - ``signoff sim -j 3 --samples 0 --out /tmp/ota_x signoff/logvane.toml
       ota --corner tt,ss_cold,ff_hot``, extracted unit
   * - seeds
     - ``signoff sim -j 2 --samples 20 --out /tmp/ota_mm signoff/logvane.toml
       ota --corner tt``, extracted unit, 20 seeds
   * - crossings
     - ``SIGNOFF_CORES=6 make crossings``, schematic, described in the
       crossings document

A line whose measured figure misses its budget is marked *missed*. A line
that no run measures on its own says so. In the crossings run the unit OTA
and the highpass section had no estimated wire loads, because they had been
removed from their schematics for their layouts.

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
     - Tail 66.6 nA at code 32 (sign-off, dac bench, tt, extracted unit). With
       the two cascode bias branches of each unit at half its tail, the 7 units
       draw about 0.93 uA (*missed*, from the tail figure and the unit's
       netlist).
   * - 20 Na units at 60 nA and Nb at 240 nA
     - 1.44 uA
     - The bias bench, which reads these tails, was not rerun at tt on the unit
       as built. At the planned tails the 21 units draw about 2.9 uA with their
       cascode bias branches (*missed*, from the unit's netlist).
   * - two bias cores, DAC reference and mirrors
     - 0.6 uA
     - Not rerun at tt. The bias bench reads 0.53 to 0.94 uA from avdd for the
       bias block and the DAC at code 32 over the crossings (crossings,
       schematic), over the line at five of the six crossings (*missed*). The
       core currents are in section 4.
   * - comparator, replica and divider after done
     - 0
     - Not measured on their own. The power bench takes the worse of the last
       trial and a window after done.
   * - analog total from 3.3 V
     - 2.5 uA, 8.2 uW
     - 5.35 uA after done and 6.50 uA in the last trial from avdd (sign-off,
       power bench, tt, extracted section and unit, *missed*). The dvdd share
       is under 2 nW in both.
   * - search logic at 32.768 kHz from 1.2 V
     - 1 uW
     - 0.208 uW at the slow Liberty corner (1.08 V, 125 C) with OpenSTA's
       default activity, about three quarters of it leakage (sign-off, flow
       bench, routed netlist). The channel's transient benches run the search
       in d_cosim, so this power is in none of their figures.
   * - total
     - 9 uW
     - 17.64 uW after done and 21.47 uW in the last trial, with the comparator
       and replica on, both supplies (sign-off, power bench, tt, extracted
       section and unit, *missed*). Both are within the specification's 60 uW.

2. Noise
========

The noise budget is the output noise from 8 Hz to 1 kHz. The specification
allows 400 uV rms. ngspice has no periodic noise analysis, so the measured
total is the .noise result of the channel held in its state after done.
The model bench of the sign-off run splits the output noise by group of
units. Each group figure includes its units' flicker noise, which the plan
budgets on a separate line, and the group figures are therefore not judged
against the thermal lines. The model also gives 8.9 to 9.0 uV from the
highpass resistor, which has no line.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - source
     - budget
     - measured
   * - highpass units, thermal, times 4
     - 40 uV
     - 45, 47 and 46 uV at tt, ss_cold and ff_hot with flicker noise (sign-off,
       model bench, model)
   * - lossy integrator
     - 80 uV
     - 106, 102 and 115 uV with flicker noise (sign-off, model bench, model)
   * - lossless integrator
     - 50 uV
     - 49, 47 and 53 uV with flicker noise (sign-off, model bench, model)
   * - flicker noise of all units at the output
     - 100 uV
     - Not split from the thermal noise. It is in the three group figures
       above.
   * - bias and DAC noise into the tails
     - 40 uV
     - not measured on its own
   * - total (RSS)
     - 150 uV
     - 126 uV (tt), 122 uV (ss_cold) and 135 uV (ff_hot) (sign-off, noise
       bench, extracted section and unit). The model's totals agree within 0.3
       uV.

3. Calibration error
====================

The calibration error budget applies to the lowpass corner. The
specification allows 10% at every corner, and the stretch row 5% under
mismatch. The replica integrates vs = 25 mV for six clock periods and the
comparator sees a 200 mV ramp, so an offset at the unit's input counts
against 25 mV and one at the comparator against 200 mV. The figures of
this section come from the sign-off and crossings runs, with the design
notes where a line names them.

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - source
     - budget
     - measured
   * - DAC step, truncation centred
     - 0.7%
     - Largest step 1.377%, 1.383% and 1.361% of g at tt, ss_cold and ff_hot
       (sign-off, dac bench, extracted unit), so half a step is at most 0.69%.
       Cr's equation carries half a step near mid code to centre the
       truncation.
   * - parasitic capacitance not in Cr, C1 and C2
     - 1.0%
     - Cr's equation takes in the integrators' capacitances as their poles see
       them and 67 fF on vrep, from the model bench at tt (design notes,
       section 12.6). The sign-off's model bench reads 67.2, 61.6 and 78.4 fF
       on vrep at tt, ss_cold and ff_hot, and their share of the replica's
       capacitance differs from the MIM's at the cap corners. The calibrated
       corners of the corner-terms line carry this term with the others.
   * - the pair's coupling of the vs step onto caz
     - none planned
     - 1.59%, 1.40% and 1.82% of vs at tt, ss_cold and ff_hot (sign-off, model
       bench, model). Cr's equation takes 1.6%.
   * - unit nonlinearity at 25 mV
     - 0.3%
     - Not measured at 25 mV. The spread of gm at four times the tail is in
       section 4.
   * - finite gain over the 200 mV ramp, 70 dB
     - 0.5%
     - 0.009%, 0.005% and 0.031% at tt, ss_cold and ff_hot, and no more than
       0.031% at the crossings, computed from the ramp's mean of 100 mV over
       25 mV and the unit gains of section 4.
   * - residual replica offset after auto-zero
     - 0.5%
     - Under 0.07% of vs at the corners and crossings, from the replica
       bench's residuals of section 4. The model bench reads -34 to -54 uV
       with the extracted unit, 0.13 to 0.22% of vs (sign-off, model bench).
       Cr's equation leaves this term out.
   * - kickback and charge injection
     - 0.5%
     - The step on vrep at release is -1.07, -1.21 and -0.91 mV at tt, ss_cold
       and ff_hot (sign-off, replica bench, schematic) and -0.91 to -1.21 mV at
       the crossings (crossings, schematic), 0.45 to 0.61% of the 200 mV ramp.
       With the unit as built it is mostly the unit's lag behind the vs step
       (design notes, section 12.6), for which Cr's equation takes 0.5%.
       After that term the step is within 0.11% of the ramp. The model bench
       reads the two apart. The reset switch steps vrep by +0.71 to +1.21 mV
       in its trial with vcal at inn, and the unit's current lags the vs step
       by 2.06 to 2.53 us at the calibrated code (sign-off, model bench,
       extracted section and unit). The comparator's kick over
       one strobe is -0.004 to +0.007 mV at the three corners (sign-off,
       comparator bench, schematic), under 0.004% of the ramp.
   * - corner terms, summed
     - 3.5%
     - Calibrated corner 1017.7, 1012.6 and 1026.9 Hz at codes 27, 46 and 10 at
       tt, ss_cold and ff_hot (sign-off, response bench, extracted section and
       unit), and 997.0 to 1018.5 Hz at the crossings (crossings, schematic).
   * - comparator offset over 200 mV, 3 sigma
     - 2.3%
     - Not measured on its own.
   * - replica against the two main units, 3 sigma
     - 2.6%
     - Not measured on its own.
   * - mismatch terms, RSS
     - 3.4%
     - Over 20 seeds at tt, 988.2 to 1050.4 Hz at codes 22 to 31, with a mean
       of 1024.2 Hz and a standard deviation of 17.5 Hz or 1.71% (sign-off,
       response bench, extracted section and unit). Three standard
       deviations, the measure of the two lines above, come to 5.1%
       (*missed*). Sample 8, at 1050.4 Hz, is outside the stretch row's 950
       to 1050 Hz. Not rerun at ss_cold and ff_hot on the unit as built.
   * - worst case, corner sum plus mismatch RSS
     - 6.9%
     - -1.2% to +5.0% from 1 kHz over the 20 seeds at tt (sign-off). Not rerun
       at ss_cold and ff_hot on the unit as built.

Cr follows from its equation with no fitted value (design notes, section
12.6). The model now carries the preamplifier's delay of 0.55 to 1.16 us,
the unit's lag at release of 2.06 to 2.53 us, the reset switch's step at
release of +0.71 to +1.21 mV and the auto-zero's residual of -34 to -54 uV
at the unit's input (sign-off, model bench, extracted section and unit).
With them the model calibrates to codes 27, 45 and 10 at tt, ss_cold and
ff_hot, where the search's loop ends at 27, 46 and 10 (sign-off, model
bench). Cr's equation leaves the preamplifier's delay and the residual out,
which is part of why the calibrated corner sits 1 to 3% over 1 kHz (design
notes, section 13.1).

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
     - 96.1, 99.5 and 90.1 nS at tt, ss_cold and ff_hot (blocks, extracted) and
       86.3 to 103.9 nS at the crossings (crossings, schematic). Over the 20
       seeds at tt, g has a standard deviation of 1.40% (seeds, extracted).
   * - DC gain
     - 70 dB or more
     - 92.9, 97.9 and 82.2 dB (blocks, extracted), and 82.3 dB or more at the
       crossings (crossings, schematic)
   * - input offset
     - 1 mV rms
     - 3.95 mV rms over 20 seeds at tt, with a mean of 0.83 mV and a standard
       deviation of 3.96 mV (seeds, extracted, *missed*). Not rerun at ss_cold
       and ff_hot on the unit as built.
   * - gm over +-100 mV at four times the tail
     - within 1%
     - 1.31%, 1.39% and 1.16% (blocks, extracted) and 1.05 to 1.53% at the
       crossings (crossings, schematic, *missed*). The line is out of reach
       while the DAC's span and step rows hold (design notes, section 12.2).
   * - replica residual offset after auto-zero
     - below 60 uV
     - -6.7, -4.8 and -11.1 uV at tt, ss_cold and ff_hot (sign-off, replica
       bench, schematic) and -17.3 to +8.4 uV at the crossings (crossings,
       schematic). The model bench reads -41.3, -33.6 and -54.3 uV at the
       unit's input from its trial with vcal at inn (sign-off, model bench,
       extracted unit).
   * - bias core currents
     - 100 nA each
     - rhigh core 98.9, 57.5 and 218.3 nA, MOS core 96.9, 84.7 and 118.8 nA at
       tt, ss_cold and ff_hot (sign-off, startup bench, schematic). The rhigh
       core follows 1/R, as the highpass section's compensation intends
       (crossings document, section 5).

The unit's mirror pole, which no line holds, is at 99, 104 and 91 kHz at
tt, ss_cold and ff_hot (blocks, extracted).

5. Highpass section area
========================

The plan held the highpass section to 0.04 mm2, with C over R. The drawn
section of the sign-off run, which passed DRC and LVS, measures the
following.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - line
     - budget
     - measured
   * - section area
     - 0.04 mm2
     - 0.189 mm2, 422.5 um by 446.7 um (*missed*). The 21 units alone, each
       3,257 um2, take 0.068 mm2, and the ten 5 pF MIM plates 0.033 mm2 (design
       notes, section 12.9).
