.. ----------------------------------------------------------------------------
.. crossings.rst       Block benches at the range crossings
.. ----------------------------------------------------------------------------

==================
Logvane crossings
==================

The sign-off corners pair slow process with low supply and cold, and fast
process with high supply and hot. The specification's ranges also allow the
other pairings, and the passives can sit at one end while the transistors
sit at the other. Each block's shortest bench was run once at those
crossings, outside CI. This document records the figures and the project's
rows that each block holds or misses there. Every figure is a schematic
simulation. The blocks carry their estimated wire loads, except the unit
OTA and the highpass section, whose wire loads were removed from their
schematics for their layouts. No circuit was changed for the runs. The
comparator bench holds its own Cr, at 37.45 um square as in the replica.

1. Crossings
============

The crossings are corners of their own, in ``crossings/corners.toml``. The
passives follow the MOS process at the four process, temperature and supply
crossings (wcs with ss, bcs with ff), and dvdd follows avdd to the same end
of its range. The two passive crossings run at 27 C and 3.3 V. The level
shifters also run at the two crossings of dvdd against avdd, each at the
slow-cold and the fast-hot process and temperature.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - temperature
     - avdd
     - dvdd
     - rhigh, cap_cmim
   * - ss_hot_low
     - ss
     - 70 C
     - 3.0 V
     - 1.08 V
     - wcs
   * - ff_cold_high
     - ff
     - 0 C
     - 3.6 V
     - 1.32 V
     - bcs
   * - ff_hot_low
     - ff
     - 70 C
     - 3.0 V
     - 1.08 V
     - bcs
   * - ss_cold_high
     - ss
     - 0 C
     - 3.6 V
     - 1.32 V
     - wcs
   * - ss_bcs
     - ss
     - 27 C
     - 3.3 V
     - 1.2 V
     - bcs
   * - ff_wcs
     - ff
     - 27 C
     - 3.3 V
     - 1.2 V
     - wcs
   * - ls_ss_cold_dvdd_low
     - ss
     - 0 C
     - 3.6 V
     - 1.08 V
     - wcs
   * - ls_ff_hot_dvdd_low
     - ff
     - 70 C
     - 3.6 V
     - 1.08 V
     - bcs
   * - ls_ss_cold_dvdd_high
     - ss
     - 0 C
     - 3.0 V
     - 1.32 V
     - wcs
   * - ls_ff_hot_dvdd_high
     - ff
     - 70 C
     - 3.0 V
     - 1.32 V
     - bcs

2. Run
======

``make crossings`` runs ``signoff sim --schematic --samples 0`` on each bench
at its crossings. ``crossings/crossings.toml`` includes the sign-off
configuration and the crossing corners, so the benches are the sign-off
benches and the project's rows are judged at each crossing. The highpass
section's bench belongs to the section's own configuration, so
``crossings/hp_section.toml`` includes that one with the same corners.
Neither file is in ``signoff/``, so CI never runs them.

``signoff sim`` accepts a configuration that includes no locked limits: a
copy of ``crossings/crossings.toml`` holding its own kind, kit and library
and no include validated and ran the ota bench at ss_hot_low. ``--at
temp=70`` sets the temperature, but ``--at res=bcs`` is taken as a deck
parameter and refused, so rhigh and cap_cmim can only be set by a corner's
res and cap, which is why the crossings are corners. A deck that sets
``.param dvdd`` itself overrides the corner's dvdd, because a later
``.param`` wins in ngspice. ``benches/level_shift.sp`` and
``benches/comparator.sp`` once did that; both decks have lost the line, and
the run below ran them as they stand, at each crossing's dvdd.

Sections 3 to 11 come from one run of the whole target on 2026-12-23
(``SIGNOFF_CORES=6 make crossings``, build/crossings, 6.7 minutes of wall
time) with the design of commits 5b0e313 and 1aa7365. That design has the
unit OTA with a low-voltage cascode on its PMOS output mirror and NMOS
mirrors of 6/40 and 3/40 um (design notes, section 12.4), the search's wait
of 9 clock periods before its first trial (section 12.5) and Cr at
37.45 um square (section 12.6). The replica bench runs on a 1 us time-step
ceiling (section 12.7). Every bench is its schematic. Every row that the
target judges was met at every crossing. The tables were written by
``tools/review_table.py --crossings`` from the run's logs, with the
stability bench's margins read from its post.log.

3. Highpass section
===================

The highpass bench (a command bench, ``benches/hp_section.py``) runs the
section with its bias block, the DAC at code 32 and the lossy integrator's
four input units as its load. In each DC state a short transient releases
y and then hp from their ties, as the channel does, and an AC analysis from
the settled state gives the corner. The table gives the corner in the five
states, K at inp - inn = 0 mV, the four-times unit's tail margin at
inn = 0.7 V and +5 mV, and y at inn = 0.5 V and -5 mV (against vss). The
project's rows highpass_corner_drawn, highpass_corner_dc_positive,
highpass_corner_dc_negative, highpass_corner_inn_low,
highpass_corner_inn_high (5.6 to 10.4 Hz) and highpass_tail_headroom (at
least 0 V) are held at every crossing, with the lowest corner 6.44 Hz and
the smallest tail margin 0.55 V, both at ss_hot_low.

.. list-table::
   :header-rows: 1

   * - crossing
     - f_hp, 0 mV
     - f_hp, -5 mV
     - f_hp, +5 mV
     - f_hp, inn 0.5 V
     - f_hp, inn 0.7 V
     - K
     - tail margin
     - y at inn 0.5 V
   * - ss_hot_low
     - 6.45 Hz
     - 6.44 Hz
     - 6.44 Hz
     - 6.44 Hz
     - 6.44 Hz
     - 9.36
     - 0.55 V
     - 0.456 V
   * - ff_cold_high
     - 8.71 Hz
     - 8.68 Hz
     - 8.66 Hz
     - 8.69 Hz
     - 8.66 Hz
     - 11.59
     - 1.40 V
     - 0.449 V
   * - ff_hot_low
     - 8.65 Hz
     - 8.62 Hz
     - 8.61 Hz
     - 8.62 Hz
     - 8.61 Hz
     - 13.67
     - 0.65 V
     - 0.433 V
   * - ss_cold_high
     - 6.50 Hz
     - 6.49 Hz
     - 6.49 Hz
     - 6.49 Hz
     - 6.49 Hz
     - 7.98
     - 1.31 V
     - 0.466 V
   * - ss_bcs
     - 8.13 Hz
     - 8.08 Hz
     - 8.08 Hz
     - 8.09 Hz
     - 8.08 Hz
     - 13.22
     - 0.94 V
     - 0.437 V
   * - ff_wcs
     - 6.98 Hz
     - 6.97 Hz
     - 6.97 Hz
     - 6.97 Hz
     - 6.97 Hz
     - 7.84
     - 1.05 V
     - 0.464 V

K follows rhigh as intended (13.67 with bcs rhigh at ff_hot_low, 7.84 with
wcs rhigh at ff_wcs), and the corner stays within 6.44 to 8.71 Hz. At
inn = 0.5 V and -5 mV, y sits at 0.433 to 0.466 V, under the unit's 0.5 V
output floor of the design review's finding R13 at every crossing, before
any signal. The lowest is at ff_hot_low. No row holds y, and the corner
there is still within its rows. The thd bench's states under mismatch, run
on the first unit, are in the review runs document, section 7.

4. DAC
======

The DAC bench sweeps all 64 codes and reads the unit's g at each. The table
gives the span, the largest step and g at code 32. The project's rows
dac_step (at most 1.4%), dac_span_low (at most 0.73) and dac_span_high (at
least 1.21) are held at every crossing. The largest step is 1.379% at
ss_cold_high, and the spans are 0.723 to 0.725 and 1.213 to 1.215, both
nearest their limits at ff_hot_low.

.. list-table::
   :header-rows: 1

   * - crossing
     - g(0) / g(32)
     - g(63) / g(32)
     - largest step
     - g at code 32
   * - ss_hot_low
     - 0.724
     - 1.213
     - 1.372 %
     - 96.4 nS
   * - ff_cold_high
     - 0.724
     - 1.214
     - 1.377 %
     - 107.7 nS
   * - ff_hot_low
     - 0.725
     - 1.213
     - 1.370 %
     - 104.6 nS
   * - ss_cold_high
     - 0.723
     - 1.215
     - 1.379 %
     - 98.8 nS
   * - ss_bcs
     - 0.724
     - 1.214
     - 1.377 %
     - 97.9 nS
   * - ff_wcs
     - 0.724
     - 1.214
     - 1.375 %
     - 106.3 nS

5. Bias
=======

The bias bench prints both cores' currents, the unit tails and the block's
supply current, enabled and powered down. The bias block has no row of its
own. The rhigh core follows 1/R, so it carries 214.7 nA at ff_hot_low and
58.7 nA at ss_cold_high, as the highpass compensation intends. The MOS core
stays within 85.8 to 113.7 nA, and the DAC tail at code 32 within 59.2 to
78.2 nA. The power-down current stays below 1.8 nA (1.75 nA at ff_hot_low).

.. list-table::
   :header-rows: 1

   * - crossing
     - rhigh core
     - MOS core
     - Na tail
     - Nb tail
     - DAC tail, code 32
     - enabled
     - powered down
   * - ss_hot_low
     - 96.6 nA
     - 106.4 nA
     - 58.5 nA
     - 257 nA
     - 72.8 nA
     - 674 nA
     - 0.09 nA
   * - ff_cold_high
     - 128.0 nA
     - 92.2 nA
     - 78.3 nA
     - 223 nA
     - 64.1 nA
     - 712 nA
     - 1.70 nA
   * - ff_hot_low
     - 214.7 nA
     - 113.7 nA
     - 130.2 nA
     - 275 nA
     - 78.2 nA
     - 939 nA
     - 1.75 nA
   * - ss_cold_high
     - 58.7 nA
     - 85.8 nA
     - 35.8 nA
     - 207 nA
     - 59.2 nA
     - 530 nA
     - 0.06 nA
   * - ss_bcs
     - 166.3 nA
     - 93.7 nA
     - 101.0 nA
     - 226 nA
     - 64.4 nA
     - 756 nA
     - 0.06 nA
   * - ff_wcs
     - 66.9 nA
     - 100.2 nA
     - 40.7 nA
     - 242 nA
     - 69.2 nA
     - 614 nA
     - 1.48 nA

6. Level shifters
=================

The level shifter bench drives the up shifter from a kit buffer and the
down shifter into one, then removes dvdd with avdd up. The shifters have no
row. Their budget is a delay below 1 us, no static current, and the up
shifter off when dvdd is absent. That budget is held at every crossing,
including the four crossings of dvdd against avdd (ls_*). The delays are
2.1 to 4.3 ns up and 7.2 to 10.0 ns down, the static current is at most
0.068 nA, and the output is at most 44 nV with dvdd gone, falling 0.57 to
2.66 us after dvdd. The static current is the up shifter's avdd current
with its output low or dvdd gone.

.. list-table::
   :header-rows: 1

   * - crossing
     - up delay
     - down delay
     - static current
     - out with dvdd gone
     - out falls after dvdd
   * - ss_hot_low
     - 4.3 ns
     - 9.5 ns
     - 0.011 nA
     - 1.9e-09 V
     - 1.74 us
   * - ff_cold_high
     - 2.1 ns
     - 7.9 ns
     - 0.014 nA
     - 7.7e-09 V
     - 1.79 us
   * - ff_hot_low
     - 3.2 ns
     - 8.5 ns
     - 0.048 nA
     - 2.9e-08 V
     - 2.12 us
   * - ss_cold_high
     - 2.6 ns
     - 8.7 ns
     - 0.007 nA
     - 1.4e-11 V
     - 1.39 us
   * - ss_bcs
     - 3.2 ns
     - 9.1 ns
     - 0.008 nA
     - 6.2e-11 V
     - 1.52 us
   * - ff_wcs
     - 2.5 ns
     - 8.2 ns
     - 0.016 nA
     - 8.4e-09 V
     - 1.88 us
   * - ls_ss_cold_dvdd_low
     - 3.5 ns
     - 10.0 ns
     - 0.007 nA
     - 1.4e-11 V
     - 0.57 us
   * - ls_ff_hot_dvdd_low
     - 2.9 ns
     - 8.9 ns
     - 0.068 nA
     - 4.4e-08 V
     - 1.54 us
   * - ls_ss_cold_dvdd_high
     - 3.0 ns
     - 8.3 ns
     - 0.007 nA
     - 8.3e-12 V
     - 2.12 us
   * - ls_ff_hot_dvdd_high
     - 2.9 ns
     - 7.2 ns
     - 0.048 nA
     - 2.9e-08 V
     - 2.66 us

7. Bias start-up
================

The startup bench starts the bias from an en edge, from an avdd ramp, and
with each core held at its zero state by .ic. The locked row bias_startup
(at most 1000 us, the slowest case) is held at every crossing. The slowest
case is the en edge at ff_cold_high, 975 us, because the resized MOS core
there takes 834 us to leave its zero state. It leaves 2.5% of the limit.
The other crossings take 393 to 662 us.

.. list-table::
   :header-rows: 1

   * - crossing
     - t_bias (worst)
     - en edge
     - avdd ramp
     - rhigh core from zero
     - MOS core from zero
     - ready
   * - ss_hot_low
     - 424 us
     - 325 us
     - 424 us
     - 11 us
     - 279 us
     - 101 us
   * - ff_cold_high
     - 975 us
     - 975 us
     - 406 us
     - 9 us
     - 834 us
     - 732 us
   * - ff_hot_low
     - 393 us
     - 305 us
     - 393 us
     - 8 us
     - 308 us
     - 90 us
   * - ss_cold_high
     - 662 us
     - 662 us
     - 424 us
     - 12 us
     - 419 us
     - 437 us
   * - ss_bcs
     - 425 us
     - 394 us
     - 425 us
     - 8 us
     - 300 us
     - 176 us
   * - ff_wcs
     - 460 us
     - 460 us
     - 414 us
     - 12 us
     - 420 us
     - 231 us

8. Unit OTA
===========

The ota bench runs the unit from an ideal 60 nA tail diode. It has no row,
and the table holds it to the architecture's budget lines (g of 100 nS,
gain of 70 dB or more, gm within 1% over +-100 mV at four times the tail).
The 70 dB gain line is met at every crossing, the lowest gain being 82.3 dB
at ff_cold_high, while the 1% line for gm at four times the tail is missed
at every crossing (1.05 to 1.53%) and stays listed in ``signoff/pending``.
The unit's g runs from 86.3 nS at ss_hot_low to 103.9 nS at ff_cold_high,
and the mirror pole from 100 to 116 kHz. The single offset figure is the
systematic offset, without mismatch, which is -0.045 to -0.488 mV and
largest at ff_cold_high.

.. list-table::
   :header-rows: 1

   * - crossing
     - g
     - gain
     - offset
     - mirror pole
     - gm over +-100 mV, 4x tail
   * - ss_hot_low
     - 86.3 nS
     - 96.9 dB
     - -0.045 mV
     - 1.02e+05 Hz
     - 1.05 %
   * - ff_cold_high
     - 103.9 nS
     - 82.3 dB
     - -0.488 mV
     - 1.14e+05 Hz
     - 1.53 %
   * - ff_hot_low
     - 89.9 nS
     - 93.9 dB
     - -0.068 mV
     - 1e+05 Hz
     - 1.16 %
   * - ss_cold_high
     - 99.6 nS
     - 82.9 dB
     - -0.351 mV
     - 1.16e+05 Hz
     - 1.39 %
   * - ss_bcs
     - 94.1 nS
     - 92.9 dB
     - -0.123 mV
     - 1.1e+05 Hz
     - 1.24 %
   * - ff_wcs
     - 98.1 nS
     - 91.2 dB
     - -0.183 mV
     - 1.09e+05 Hz
     - 1.37 %

9. Loop stability
=================

The stability bench breaks each filter loop and reads its phase margin,
with the tails from the bias block and the DAC at codes 0 and 63. The locked
rows stability_highpass, stability_lossy and stability_lossless (at least
60 degrees) are held at every crossing, the lowest margin 74.1 degrees in
the highpass loop at ff_cold_high.

.. list-table::
   :header-rows: 1

   * - crossing
     - highpass loop
     - lossy loop, worst code
     - lossless loop, worst code
   * - ss_hot_low
     - 77.6 deg
     - 88.9 deg
     - 89.0 deg
   * - ff_cold_high
     - 74.1 deg
     - 88.5 deg
     - 88.7 deg
   * - ff_hot_low
     - 74.7 deg
     - 88.5 deg
     - 88.7 deg
   * - ss_cold_high
     - 77.3 deg
     - 88.8 deg
     - 89.0 deg
   * - ss_bcs
     - 75.2 deg
     - 88.6 deg
     - 88.8 deg
   * - ff_wcs
     - 76.8 deg
     - 88.8 deg
     - 88.9 deg

10. Comparator
==============

The comparator bench ramps the replica capacitor against vcal through
100 Mohm and strobes it every 2 us, with its preamplifier tails from the
bias block's vbias_a line. It prints the input difference at which the
output flips, found in 0.1 mV steps, and the differential kick on the
capacitor over one strobe, without mismatch. The project's rows
comparator_trip (within +-1.5 mV) and comparator_kickback (within
+-0.5 mV) are held at every crossing, with the trip point at 0.026 to
0.066 mV and the kick at -0.0040 to 0.0075 mV.

.. list-table::
   :header-rows: 1

   * - crossing
     - trip point
     - kick
     - peak kick
     - decision
   * - ss_hot_low
     - 0.061 mV
     - -0.0040 mV
     - 0.0021 mV
     - 2.1 ns
   * - ff_cold_high
     - 0.050 mV
     - 0.0075 mV
     - 0.0039 mV
     - 0.9 ns
   * - ff_hot_low
     - 0.026 mV
     - 0.0073 mV
     - 0.0232 mV
     - 1.6 ns
   * - ss_cold_high
     - 0.066 mV
     - -0.0040 mV
     - 0.0034 mV
     - 1.2 ns
   * - ss_bcs
     - 0.053 mV
     - 0.0075 mV
     - 0.0039 mV
     - 1.6 ns
   * - ff_wcs
     - 0.062 mV
     - -0.0040 mV
     - 0.0031 mV
     - 1.1 ns

11. Replica and calibrated lowpass
==================================

``make crossings`` also runs the replica bench and the response bench at
the six crossings. The response bench calibrates on the search's loop and
reads the calibrated lowpass corner of the held channel. Every crossing is
within 1.9% of 1 kHz (997.0 to 1018.5 Hz), and the bench's rows
lowpass_corner (900 to 1100 Hz), highpass_corner and midband_gain are held
at every crossing. The column hp - inn is the held channel's operating
point. With the simulator's ground at inn it carries no shunt current, so
the 32 to 50 uV at the fast crossings are the string's own leakage through
its 50 Mohm.

.. list-table::
   :header-rows: 1

   * - crossing
     - code
     - lowpass corner
     - done after en
     - hp - inn
   * - ss_hot_low
     - 45
     - 997.0 Hz
     - 2.621 ms
     - 3.2 uV
   * - ff_cold_high
     - 9
     - 1014.7 Hz
     - 3.322 ms
     - 40.8 uV
   * - ff_hot_low
     - 12
     - 1017.6 Hz
     - 2.620 ms
     - 32.2 uV
   * - ss_cold_high
     - 41
     - 997.1 Hz
     - 2.987 ms
     - 0.0 uV
   * - ss_bcs
     - 19
     - 1018.5 Hz
     - 2.683 ms
     - 0.0 uV
   * - ff_wcs
     - 31
     - 999.7 Hz
     - 2.775 ms
     - 50.3 uV

The replica bench runs six trials of the search's timing at code 32 with
vcal = inn + 200 mV and prints the spread of vrep - vcal at their strobes,
in codes, for the project's row replica_trial_spread (at most a third of
a code), and the residual offset at the unit's input from two trials at
vcal = inn. The row is held at every crossing, with the largest spread
0.035 codes at ff_cold_high, and the residual stays within the 60 uV line
(-17.3 uV at ff_hot_low is the largest). The last column is the step on
vrep at release, read back from the sixth trial's ramp. With the unit as
built it carries the unit's lag behind the vs step as well as the reset
switch's charge (design notes, section 12.6).

.. list-table::
   :header-rows: 1

   * - crossing
     - trial spread
     - residual offset
     - g 6T / Cr at code 32
     - step at release
   * - ss_hot_low
     - 0.026 codes
     - -3.3 uV
     - 7.33
     - -1.13 mV
   * - ff_cold_high
     - 0.035 codes
     - -10.9 uV
     - 9.87
     - -0.91 mV
   * - ff_hot_low
     - 0.011 codes
     - -17.3 uV
     - 9.56
     - -1.21 mV
   * - ss_cold_high
     - 0.023 codes
     - +8.4 uV
     - 7.53
     - -0.98 mV
   * - ss_bcs
     - 0.014 codes
     - -15.5 uV
     - 8.98
     - -1.14 mV
   * - ff_wcs
     - 0.021 codes
     - +1.1 uV
     - 8.09
     - -1.02 mV
