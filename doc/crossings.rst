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
simulation, run on 2026-12-22. The blocks carry their estimated wire loads,
except the unit OTA, whose wire loads were removed from its schematic for
its layout before these runs. No circuit was changed for them. The runs
came before the replica's Cr was trimmed from 37.5 um to 36.5 um for the
drawn unit, and before the crossings configuration took the drawn section
and unit from their layouts. Of the benches recorded here only the
comparator bench holds Cr, at 37.5 um then.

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

``make crossings`` runs ``signoff sim -j 2 --schematic`` on each bench at
its crossings. ``crossings/crossings.toml`` includes the sign-off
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
``.param`` wins in ngspice. ``benches/level_shift.sp`` did that, so for
the runs recorded here the level shifters ran through a small command bench
that handed the same deck to ngspice without that line under the corner's
header. ``benches/comparator.sp`` did the same, so its down shifter ran at
1.2 V at every crossing. Both decks have since lost the line, and the
crossings target now runs ``benches/level_shift.sp`` itself; it was not run
again in that form.

``make crossings`` was first run with the highpass section's earlier plain
deck, in 23.0 minutes on 2 cores (42.7 CPU minutes). That deck solved its
operating point only by ngspice's transient fallback at 5 of the 6
crossings, so the op check in its post refused those figures. The section's
bench had meanwhile become a command bench that starts each state from a
power-up transient, and the target was changed to run it from the
section's configuration. That bench alone took 2.0 minutes (3.7 CPU
minutes). The other benches took about 15 minutes, the comparator about 8
of them, so the target as it stands takes about 17 minutes on 2 cores.

3. Highpass section
===================

The highpass bench (a command bench, ``benches/hp_section.py``) runs the
section with its bias block, the DAC at code 32 and the lossy integrator's
four input units as its load. In each DC state a short transient releases
y and then hp from their ties, as the channel does, and an AC analysis from
the settled state gives the corner. The table gives the corner in the five states, K at
inp - inn = 0 mV, the four-times unit's tail margin at inn = 0.7 V and
+5 mV, and y at inn = 0.5 V and -5 mV. The project's rows
highpass_corner_dc_positive, highpass_corner_dc_negative,
highpass_corner_inn_low, highpass_corner_inn_high (5.6 to 10.4 Hz) and
highpass_tail_headroom (at least 0 V) are held at every crossing, with the
lowest corner 6.33 Hz at ss_hot_low and the smallest tail margin 0.49 V
there too.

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
     - rows
   * - ss_hot_low
     - 6.39 Hz
     - 6.41 Hz
     - 6.34 Hz
     - 6.42 Hz
     - 6.33 Hz
     - 9.37
     - 0.49 V
     - 0.505 V
     - held
   * - ff_cold_high
     - 8.83 Hz
     - 8.89 Hz
     - 8.67 Hz
     - 8.90 Hz
     - 8.64 Hz
     - 11.36
     - 1.33 V
     - 0.497 V
     - held
   * - ff_hot_low
     - 8.60 Hz
     - 8.63 Hz
     - 8.50 Hz
     - 8.64 Hz
     - 8.48 Hz
     - 13.64
     - 0.58 V
     - 0.483 V
     - held
   * - ss_cold_high
     - 6.54 Hz
     - 6.57 Hz
     - 6.48 Hz
     - 6.58 Hz
     - 6.46 Hz
     - 7.85
     - 1.24 V
     - 0.512 V
     - held
   * - ss_bcs
     - 8.14 Hz
     - 8.19 Hz
     - 8.01 Hz
     - 8.20 Hz
     - 7.98 Hz
     - 13.12
     - 0.87 V
     - 0.488 V
     - held
   * - ff_wcs
     - 6.98 Hz
     - 7.01 Hz
     - 6.93 Hz
     - 7.02 Hz
     - 6.92 Hz
     - 7.76
     - 0.99 V
     - 0.508 V
     - held

K follows rhigh as intended (13.6 with bcs rhigh at ff_hot_low, 7.8 with
wcs rhigh at ss_cold_high and ff_wcs), and the corner stays within 6.3 to
8.9 Hz. At inn = 0.5 V and -5 mV, y sits at 0.483 V at ff_hot_low, 0.488 V
at ss_bcs and 0.497 V at ff_cold_high, under the unit's 0.5 V output floor
of the design review's finding R13, before any signal. No row holds y, and
the corner there is still within its rows.

4. DAC
======

The DAC bench sweeps all 64 codes and reads the unit's g at each. The table
gives the span, the largest step and g at code 32. The project's rows
dac_step (at most 1.4%), dac_span_low (at most 0.73) and dac_span_high (at
least 1.21) are held at every crossing.

.. list-table::
   :header-rows: 1

   * - crossing
     - g(0) / g(32)
     - g(63) / g(32)
     - largest step
     - g at code 32
     - rows
   * - ss_hot_low
     - 0.725
     - 1.214
     - 1.361%
     - 88.9 nS
     - held
   * - ff_cold_high
     - 0.726
     - 1.214
     - 1.356%
     - 104.7 nS
     - held
   * - ff_hot_low
     - 0.726
     - 1.213
     - 1.357%
     - 97.3 nS
     - held
   * - ss_cold_high
     - 0.725
     - 1.215
     - 1.361%
     - 94.9 nS
     - held
   * - ss_bcs
     - 0.725
     - 1.215
     - 1.362%
     - 92.2 nS
     - held
   * - ff_wcs
     - 0.726
     - 1.214
     - 1.358%
     - 101.2 nS
     - held

5. Bias
=======

The bias bench prints both cores' currents, the unit tails and the block's
supply current, enabled and powered down. The bias block has no row of its
own. The rhigh core follows 1/R, so it carries 215 nA at ff_hot_low and
58.7 nA at ss_cold_high, as the highpass compensation intends. The MOS core
stays within 86 to 115 nA, and the DAC tail at code 32 within 54 to 69 nA.
The power-down current stays below 0.4 nA.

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
     - 63.6 nA
     - 662 nA
     - 0.06 nA
   * - ff_cold_high
     - 128.0 nA
     - 96.1 nA
     - 78.3 nA
     - 233 nA
     - 59.4 nA
     - 722 nA
     - 0.34 nA
   * - ff_hot_low
     - 214.7 nA
     - 114.3 nA
     - 130.2 nA
     - 276 nA
     - 69.0 nA
     - 930 nA
     - 0.37 nA
   * - ss_cold_high
     - 58.7 nA
     - 88.8 nA
     - 35.8 nA
     - 215 nA
     - 54.2 nA
     - 537 nA
     - 0.06 nA
   * - ss_bcs
     - 166.3 nA
     - 95.3 nA
     - 101.0 nA
     - 231 nA
     - 57.5 nA
     - 754 nA
     - 0.05 nA
   * - ff_wcs
     - 66.9 nA
     - 102.7 nA
     - 40.7 nA
     - 249 nA
     - 62.7 nA
     - 616 nA
     - 0.30 nA

6. Level shifters
=================

The level shifter bench drives the up shifter from a kit buffer and the
down shifter into one, then removes dvdd with avdd up. The shifters have no
row. Their budget is a delay below 1 us, no static current, and the up
shifter off when dvdd is absent. That budget is held at every crossing,
including both crossings of dvdd against avdd. The static current is the
up shifter's avdd current with its output low or dvdd gone.

.. list-table::
   :header-rows: 1

   * - crossing
     - dvdd
     - up delay
     - down delay
     - static current
     - out with dvdd gone
     - out falls after dvdd
   * - ss_hot_low
     - 1.08 V
     - 4.3 ns
     - 9.5 ns
     - 0.011 nA
     - 0 V
     - 1.74 us
   * - ff_cold_high
     - 1.32 V
     - 2.1 ns
     - 7.9 ns
     - 0.014 nA
     - 0 V
     - 1.79 us
   * - ff_hot_low
     - 1.08 V
     - 3.3 ns
     - 8.5 ns
     - 0.048 nA
     - 0 V
     - 2.12 us
   * - ss_cold_high
     - 1.32 V
     - 2.6 ns
     - 8.7 ns
     - 0.007 nA
     - 0 V
     - 1.39 us
   * - ss_bcs
     - 1.2 V
     - 3.2 ns
     - 9.1 ns
     - 0.008 nA
     - 0 V
     - 1.52 us
   * - ff_wcs
     - 1.2 V
     - 2.5 ns
     - 8.2 ns
     - 0.016 nA
     - 0 V
     - 1.88 us
   * - ls_ss_cold_dvdd_low
     - 1.08 V
     - 3.5 ns
     - 10.0 ns
     - 0.007 nA
     - 0 V
     - 0.57 us
   * - ls_ff_hot_dvdd_low
     - 1.08 V
     - 2.9 ns
     - 8.9 ns
     - 0.068 nA
     - 0 V
     - 1.54 us
   * - ls_ss_cold_dvdd_high
     - 1.32 V
     - 3.0 ns
     - 8.3 ns
     - 0.007 nA
     - 0 V
     - 2.12 us
   * - ls_ff_hot_dvdd_high
     - 1.32 V
     - 2.9 ns
     - 7.2 ns
     - 0.048 nA
     - 0 V
     - 2.66 us

7. Bias start-up
================

The startup bench starts the bias from an en edge, from an avdd ramp, and
with each core held at its zero state by .ic. The locked row bias_startup
(at most 1000 us, the slowest case) is held at every crossing. The slowest
case is the en edge at ff_cold_high, 229 us, about twice the sign-off
corners' 106 to 108 us, because the MOS core there takes 181 us to leave
its zero state.

.. list-table::
   :header-rows: 1

   * - crossing
     - t_bias (worst)
     - en edge
     - avdd ramp
     - rhigh core from zero
     - MOS core from zero
     - ready
     - row
   * - ss_hot_low
     - 107 us
     - 28 us
     - 107 us
     - 11 us
     - 24 us
     - 50 us
     - held
   * - ff_cold_high
     - 229 us
     - 229 us
     - 108 us
     - 9 us
     - 181 us
     - 224 us
     - held
   * - ff_hot_low
     - 107 us
     - 27 us
     - 107 us
     - 8 us
     - 29 us
     - 50 us
     - held
   * - ss_cold_high
     - 140 us
     - 140 us
     - 109 us
     - 11 us
     - 58 us
     - 134 us
     - held
   * - ss_bcs
     - 108 us
     - 52 us
     - 108 us
     - 8 us
     - 30 us
     - 50 us
     - held
   * - ff_wcs
     - 107 us
     - 64 us
     - 107 us
     - 11 us
     - 55 us
     - 57 us
     - held

8. Unit OTA
===========

The ota bench runs the unit from an ideal 60 nA tail diode. It has no row;
the table holds it to the architecture's budget lines (g of 100 nS, gain of
70 dB or more, gm within 1% over +-100 mV at four times the tail). The gain
falls under 70 dB at both 3.6 V crossings, to 69.8 dB, as it does at ff_hot
(68.1 dB), and gm moves more than 1% at every crossing. The single offset
figure is the systematic offset, without mismatch.

.. list-table::
   :header-rows: 1

   * - crossing
     - g
     - gain
     - offset
     - mirror pole
     - gm over +-100 mV, 4x tail
   * - ss_hot_low
     - 85.9 nS
     - 74.8 dB
     - -0.40 mV
     - 194 kHz
     - 1.09%
   * - ff_cold_high
     - 105.3 nS
     - 69.8 dB
     - -0.90 mV
     - 217 kHz
     - 1.58%
   * - ff_hot_low
     - 89.8 nS
     - 74.6 dB
     - -0.45 mV
     - 192 kHz
     - 1.21%
   * - ss_cold_high
     - 100.6 nS
     - 69.8 dB
     - -0.73 mV
     - 220 kHz
     - 1.43%
   * - ss_bcs
     - 94.5 nS
     - 74.1 dB
     - -0.47 mV
     - 210 kHz
     - 1.28%
   * - ff_wcs
     - 98.8 nS
     - 73.9 dB
     - -0.56 mV
     - 207 kHz
     - 1.42%

9. Loop stability
=================

The stability bench breaks each filter loop and reads its phase margin,
with the tails from the bias block and the DAC at codes 0 and 63. The locked
rows stability_highpass, stability_lossy and stability_lossless (at least
60 degrees) are held at every crossing.

.. list-table::
   :header-rows: 1

   * - crossing
     - highpass loop
     - lossy loop, worst code
     - lossless loop, worst code
     - rows
   * - ss_hot_low
     - 83.2 deg
     - 89.3 deg
     - 89.4 deg
     - held
   * - ff_cold_high
     - 80.6 deg
     - 89.1 deg
     - 89.3 deg
     - held
   * - ff_hot_low
     - 81.0 deg
     - 89.1 deg
     - 89.3 deg
     - held
   * - ss_cold_high
     - 82.9 deg
     - 89.3 deg
     - 89.4 deg
     - held
   * - ss_bcs
     - 81.4 deg
     - 89.2 deg
     - 89.3 deg
     - held
   * - ff_wcs
     - 82.7 deg
     - 89.3 deg
     - 89.4 deg
     - held

10. Comparator
==============

The comparator bench ramps the replica capacitor against vcal through
100 Mohm and strobes it every 2 us, with its preamplifier tails from the
bias block's vbias_a line. It prints the input difference at which the
output flips, found in 0.1 mV steps, and the differential kick on the
capacitor over one strobe, without mismatch. The project's rows
comparator_trip (within +-1.5 mV) and comparator_kickback (within
+-0.5 mV) are held at every crossing. The bench's down shifter ran at
dvdd = 1.2 V throughout, as section 2 explains.

.. list-table::
   :header-rows: 1

   * - crossing
     - trip point
     - kick
     - peak kick
     - decision
     - rows
   * - ss_hot_low
     - 0.049 mV
     - -0.004 mV
     - 0.002 mV
     - 2.2 ns
     - held
   * - ff_cold_high
     - 0.038 mV
     - 0.007 mV
     - 0.004 mV
     - 0.9 ns
     - held
   * - ff_hot_low
     - 0.014 mV
     - 0.007 mV
     - 0.023 mV
     - 1.7 ns
     - held
   * - ss_cold_high
     - 0.054 mV
     - -0.004 mV
     - 0.004 mV
     - 1.3 ns
     - held
   * - ss_bcs
     - 0.041 mV
     - 0.007 mV
     - 0.004 mV
     - 1.6 ns
     - held
   * - ff_wcs
     - 0.050 mV
     - -0.004 mV
     - 0.003 mV
     - 1.2 ns
     - held

11. Replica and calibrated lowpass
==================================

``make crossings`` now also runs the replica bench and the response bench
at the six crossings. This section was run on 2026-12-23 with the design
of commit 4f50eb4 (``signoff sim crossings/crossings.toml replica
response --schematic --samples 0``), after the bias core was resized
(design notes, section 2.6) and Cr was set by its equation (section 9.4).
Sections 3 to 10 came before that change, so their bias, DAC, start-up,
stability and comparator figures are those of the earlier bias block. A
start-up run of the resized block at the six crossings on the same day
gave 394 to 976 us, the longest at ff_cold_high, against the 1000 us limit.

The response bench calibrates on the search's loop and reads the
calibrated lowpass corner of the held channel. Every crossing is within
0.8% of 1 kHz, against the 3% that Cr's equation is held to. The column
hp - inn is the held channel's operating point. With the simulator's ground
at inn it carries no shunt current, so the 32 to 50 uV at the fast
crossings are the string's own leakage through its 50 Mohm.

.. list-table::
   :header-rows: 1

   * - crossing
     - code
     - lowpass corner
     - done after en
     - hp - inn
   * - ss_hot_low
     - 47
     - 998.8 Hz
     - 2.498 ms
     - 3.2 uV
   * - ff_cold_high
     - 8
     - 1006.8 Hz
     - 3.200 ms
     - 40.8 uV
   * - ff_hot_low
     - 12
     - 1006.4 Hz
     - 2.498 ms
     - 32.2 uV
   * - ss_cold_high
     - 40
     - 993.0 Hz
     - 2.864 ms
     - 0.0 uV
   * - ss_bcs
     - 18
     - 1004.0 Hz
     - 2.559 ms
     - 0.0 uV
   * - ff_wcs
     - 31
     - 998.5 Hz
     - 2.651 ms
     - 50.3 uV

The replica bench runs six trials of the search's timing at code 32 with
vcal = inn + 200 mV and prints the spread of vrep - vcal at their strobes,
in codes, for the project's row replica_trial_spread (at most a third of
a code), and the residual offset at the unit's input from two trials at
vcal = inn. The row and the 60 uV line are held at every crossing. The
last column is the reset switch's charge step on vrep at release.

.. list-table::
   :header-rows: 1

   * - crossing
     - trial spread
     - residual offset
     - g 6T / Cr at code 32
     - step at release
   * - ss_hot_low
     - 0.156 codes
     - +5.3 uV
     - 7.28
     - -0.20 mV
   * - ff_cold_high
     - 0.103 codes
     - +1.5 uV
     - 9.96
     - +0.34 mV
   * - ff_hot_low
     - 0.039 codes
     - -7.0 uV
     - 9.50
     - -0.03 mV
   * - ss_cold_high
     - 0.095 codes
     - +18.0 uV
     - 7.58
     - -0.01 mV
   * - ss_bcs
     - 0.048 codes
     - -4.6 uV
     - 8.98
     - +0.01 mV
   * - ff_wcs
     - 0.080 codes
     - +10.4 uV
     - 8.11
     - -0.03 mV
