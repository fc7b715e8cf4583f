.. ----------------------------------------------------------------------------
.. datasheet.rst       Logvane channel datasheet
.. ----------------------------------------------------------------------------

=================
Logvane datasheet
=================

Logvane is a self-tuning gm-C bandpass channel for the readout of a
duty-cycled electric field mill. It passes 8 Hz to 1 kHz with 12 dB of gain,
powers down between bursts of the mill's motor, and retunes its lowpass
corner within 5 ms of each enable, so it keeps no stored trim. It is built in
IHP SG13G2 from sg13_hv MOS, cap_cmim and rhigh on a 3.3 V supply, with its
search logic on the chip's 1.2 V core supply.

Unless a table says otherwise, every figure below comes from one run of
.ci/run on a clean clone of commit 3c3ce4a (2026-12-23, 20.3 minutes on 8 cores),
which ran ``signoff run`` on signoff/logvane.toml and
signoff/hp_section.toml. In that run the highpass section and the unit OTA
are simulated from their drawn layouts, extracted with capacitance only, and
every other block from its schematic with estimated wire loads. Figures of
this kind are marked *extracted*. Figures from the Python model are marked
*model*, and runs with every block as its schematic are marked *schematic*.

1. Design
=========

The channel is an OTA capacitance-simulator cascade. Every OTA is the same
unit, a symmetrical mirror OTA with a PMOS input pair and cascoded NMOS and
PMOS mirrors, and transconductance
ratios come from repeated instances.

* The highpass section is a CR highpass whose capacitor is multiplied by a
  Miller loop. Twenty units (Na) drive node y from inp - hp and one unit (Nb)
  returns hp - y, so the 40 pF from y to hp acts as K times 40 pF from inp to
  hp, with K = 20 g_a / g_b near 10. R is a 50 Mohm rhigh string to inn. The
  Na units take their tail from a constant-gm core on rhigh, and Nb from a
  resistor-less core, so K tracks rhigh and the corner rests on C over mu Cox
  UT. The corner is not trimmed.
* A lossy integrator (four input units, one resistor unit, C1 = 10 pF) sets
  the gain of 4, and a lossless integrator in unity feedback (one unit,
  C2 = 10 pF) completes the lowpass. Both poles sit near 1.53 kHz, so the
  -3 dB corner against the 100 Hz gain is near 1 kHz.
* A 6-bit binary current DAC on a fixed offset of 43 units feeds the tails of
  every integrator unit. At each enable a successive-approximation search
  sets it so that a replica integrator's Gm/C matches the 32.768 kHz clock.
  The replica auto-zeroes, integrates (vcal - inn)/8 onto its capacitor for
  six clock periods, and a StrongARM comparator with two preamplifiers
  compares the result with vcal.

The whole channel is referenced to inn, so out - inn is the filtered
inp - inn. The block diagram and the block files are in the README.

2. Ports
========

The channel top ``logvane`` (spice/logvane.spice) has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 60

   * - port
     - direction
     - domain
     - description
   * - avdd
     - supply
     - 3.3 V
     - analog supply
   * - dvdd
     - supply
     - 1.2 V
     - logic supply
   * - vss
     - ground
     -
     - shared ground
   * - inp, inn
     - in
     - analog
     - differential input, inn at 0.6 V (0.5 to 0.7 V), inp - inn within
       5 mV DC, fed through at least 1 kohm
   * - out
     - out
     - analog
     - output referenced to inn, load at most 100 fF with no DC path
   * - vcal
     - in
     - analog
     - calibration reference, inn + 200 mV
   * - clk
     - in
     - 1.2 V
     - 32.768 kHz clock
   * - en
     - in
     - 1.2 V
     - enable, asynchronous, low powers the channel down
   * - done
     - out
     - 1.2 V
     - calibration finished, code held
   * - code0 to code5
     - out
     - 1.2 V
     - calibrated DAC code, for test

3. Operating conditions
=======================

The channel is specified over the ranges below. The sign-off corners pair
slow MOS with the low supplies, cold and the passives' worst-case models, and
fast MOS with the high supplies, hot and the best-case models.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - condition
     - tt
     - ss_cold
     - ff_hot
   * - MOS process
     - typical
     - slow
     - fast
   * - rhigh, cap_cmim, HBT
     - typical
     - wcs
     - bcs
   * - avdd
     - 3.3 V
     - 3.0 V
     - 3.6 V
   * - dvdd
     - 1.2 V
     - 1.08 V
     - 1.32 V
   * - temperature
     - 27 C
     - 0 C
     - 70 C

The other pairings that the ranges allow were run outside CI and are in the
crossings document.

4. Operation
============

While en is low, or dvdd is absent, the channel draws only leakage. When en
rises, the bias block starts and raises ready. The search waits for the
synchronised ready with the DAC at code 32, auto-zeroes the replica in the
last eight periods of a wait of nine, then runs six trials of twelve periods
each, one per bit. In each trial the replica is reset for periods 0 to 4,
auto-zeroed in periods 1 to 3, integrates in periods 5 to 10, and the
comparator is strobed in period 11. A high comparator output means Gm/C is
too high, and the trial's bit is cleared. The search keeps the largest code
that is not too high, and the replica's capacitor is sized half a step high
to centre that truncation. After the sixth trial done rises, the replica is
held in reset, the comparator and divider are off, and hp is released. y is
released at ready, so the highpass has settled while the search runs.

A fall of en at any time restarts the search from its wait at once. A fall
of ready passes through its synchroniser first. cal and yrel fall on the
second edge after it, and on the third the search restarts with done low,
the code at 32 and the replica in reset, as in the row before ready. After
done, hprel therefore stays high for one period after yrel falls, and a
fall of ready in the last two periods of the sixth trial lets done rise for
one or two periods before it falls. The search runs its wait and trials
again from the next rise of ready, and done rises 2.53 ms after it. The
search's control outputs follow the sequence below, in clock periods
counted from the edge on which the trial starts.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - phase
     - rst
     - az
     - strobe
     - cal
     - yrel
     - hprel
   * - en low, and two edges after it rises
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - until ready is synchronised
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
   * - from the second edge after ready falls to the third
     - as before
     - as before
     - as before
     - 0
     - 0
     - as before
   * - wait periods 0 to 8
     - 1
     - 1 in 1 to 8
     - 0
     - 1
     - 1
     - 0
   * - trial periods 0 to 4
     - 1
     - 1 in 1 to 3
     - 0
     - 1
     - 1
     - 0
   * - trial periods 5 to 10
     - 0
     - 0
     - 0
     - 1
     - 1
     - 0
   * - trial period 11
     - 0
     - 0
     - 1
     - 1
     - 1
     - 0
   * - after done
     - 1
     - 0
     - 0
     - 0
     - 1
     - 1

5. Results against the specification
====================================

The table gives every row of the specification at the three corners. Each
figure is *extracted*, from the bench named in its row. The calibrated
benches find their code on the search's loop, with the search in d_cosim,
and then measure the whole channel held at that code.

.. list-table::
   :header-rows: 1
   :widths: 30 16 12 12 12 18

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - bench
   * - lowpass corner, calibrated
     - 900 to 1100 Hz
     - 1017.7
     - 1012.6
     - 1026.9
     - response
   * - highpass corner, untrimmed
     - 5.6 to 10.4 Hz
     - 7.38
     - 6.47
     - 8.63
     - response
   * - midband gain at 100 Hz
     - 11 to 13 dB
     - 11.85
     - 11.85
     - 11.84
     - response
   * - calibration time, worst of four sequences and two re-enables
     - at most 5 ms
     - 2.72
     - 2.72
     - 2.71
     - calibration
   * - THD at 5 mV peak and 25.5 Hz, worst of five DC states
     - at most -40 dB
     - -72.9
     - -75.4
     - -68.2
     - thd
   * - output noise, 8 Hz to 1 kHz
     - at most 400 uV rms
     - 126
     - 122
     - 135
     - noise
   * - active power, both supplies
     - at most 60 uW (tt)
     - 21.5
     -
     -
     - power
   * - power-down current from avdd
     - at most 200 nA (ff_hot)
     -
     -
     - 6.52
     - powerdown
   * - channel gain at 25.5 Hz from the mill model, calibrating itself
     - 11 to 12.5 dB (tt), 10 to 13 dB
     - 11.52
     - 11.58
     - 11.41
     - channel
   * - highpass loop phase margin
     - at least 60 deg
     - 76.6
     - 77.7
     - 75.5
     - stability
   * - lossy loop phase margin, worst code
     - at least 60 deg
     - 88.7
     - 88.8
     - 88.5
     - stability
   * - lossless loop phase margin, worst code
     - at least 60 deg
     - 88.9
     - 89.0
     - 88.7
     - stability
   * - bias start-up, worst of enable and supply ramp
     - at most 1000 us
     - 422
     - 434
     - 413
     - startup
   * - model's calibrated lowpass corner against the transistors'
     - at most 5%
     - 0.030
     - 0.58
     - 0.026
     - model
   * - failed checks of the search's testbench
     - 0
     - 0
     -
     -
     - logic
   * - outputs unknown after reset
     - 0
     - 0
     -
     -
     - logic
   * - setup slack of the routed search, slow and fast, 5% derate
     - at least 0 ns
     - 24413
     -
     -
     - flow
   * - hold slack of the routed search, slow and fast, 5% derate
     - at least 0 ns
     - 0.114
     -
     -
     - flow
   * - routing and DRC violations of the routed search
     - 0
     - 0
     -
     -
     - flow

The five DC states of the thd bench are inp - inn at -5, 0 and +5 mV with
inn at 0.6 V, and the two ends of the inn range with the offset that pushes
y towards the nearer rail (0.5 V with -5 mV, 0.7 V with +5 mV). The noise is
the .noise figure of the channel held in its state after done, an estimate
for the clocked circuit, because ngspice has no periodic noise analysis.
The rows of the logic and the flow have no process corner and sit at tt.
The two stretch rows follow in sections 9 and 11.

6. Calibration
==============

The calibration moves the lowpass corner from its spread at code 32 to
within a few percent of 1 kHz. The table gives the corner at code 32, the
calibrated code and corner, and the done time of each of the calibration
bench's sequences (*extracted*). The last two rows are the duty cycle: in
one transient en falls 20 us after done, stays low for 1 ms and rises
again, first with 20 ns edges and then with 20 us edges, and each done
counts from the rise of en before it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - lowpass corner at code 32
     - 1058.2 Hz
     - 920.5 Hz
     - 1248.4 Hz
   * - calibrated code, supplies settled
     - 27
     - 46
     - 10
   * - calibrated lowpass corner
     - 1017.7 Hz
     - 1012.6 Hz
     - 1026.9 Hz
   * - done after en, supplies settled
     - 2.712 ms, code 27
     - 2.683 ms, code 46
     - 2.714 ms, code 10
   * - avdd ramping under en, done after avdd starts
     - 2.601 ms, code 27
     - 2.631 ms, code 46
     - 2.601 ms, code 10
   * - dvdd and en ramping, avdd up
     - 2.723 ms, code 27
     - 2.723 ms, code 46
     - 2.692 ms, code 10
   * - en low for 40 us during the search, done after its return
     - 2.626 ms, code 27
     - 2.595 ms, code 46
     - 2.656 ms, code 10
   * - re-enabled 1 ms after done, 20 ns edges
     - 2.642 ms, code 27
     - 2.612 ms, code 46
     - 2.673 ms, code 10
   * - re-enabled 1 ms after done, 20 us edges
     - 2.724 ms, code 27
     - 2.724 ms, code 46
     - 2.693 ms, code 10
   * - whole top from the mill model, code and done
     - 27, 2.713 ms
     - 48, 2.682 ms
     - 11, 2.713 ms
   * - whole top, output's 25.5 Hz amplitude within 1% after done
     - 103.9 ms
     - 139.5 ms
     - 101.5 ms

The uncalibrated corner spreads from 920.5 to 1248.4 Hz over the corners, and the
calibrated corner from 1012.6 to 1026.9 Hz. Every sequence of the loop
ends at the same code at each corner. The whole top, with its highpass
section in the deck, reaches the same code as the search's loop or one or
two codes from it. After done the output settles with the highpass's time
constant, and the settling time is counted at the end of the first
one-period window from which the amplitude stays within 1% (channel bench). The calibration at the ends of the inn range and over 20 seeds at
ss_cold and ff_hot is in the review runs document, made on the first unit
OTA and not yet rerun on the unit as built.

.. figure:: calibration_tt.png

   The replica's ramps in the six trials at tt, supplies settled, from the
   calibration bench in the same CI run (search's loop, *extracted* unit).

7. Power by phase
=================

The table gives the power of each phase. The analog figures are
transistor-level transients with the clock running (*extracted*). The
search runs in d_cosim, so its own switching power is taken from the
routed netlist in the flow.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - phase
     - corner
     - figure
   * - last trial, replica and comparator on, both supplies
     - tt
     - 21.47 uW
   * - after done, both supplies
     - tt
     - 17.64 uW
   * - en low, avdd current
     - ff_hot
     - 6.52 nA
   * - dvdd absent, avdd current
     - ff_hot
     - 6.17 nA
   * - search logic at 32.768 kHz, OpenSTA's default activity
     - slow Liberty corner
     - 0.208 uW

8. Linearity, noise and dynamic range
=====================================

The THD of each DC state is *extracted*, from the thd bench. The record
holds two periods after one period of settling, and the highpass's own
decaying mode is fitted out beside the harmonics (design notes 14.1). The
mode's size at the window's start and its fitted corner are given below
the states. The model's THD is at inn = 0.6 V and 0 mV, from the units' DC
curves.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - DC state
     - tt
     - ss_cold
     - ff_hot
   * - inn 0.6 V, 0 mV
     - -76.2 dB
     - -76.7 dB
     - -74.1 dB
   * - inn 0.6 V, +5 mV
     - -75.9 dB
     - -76.5 dB
     - -75.8 dB
   * - inn 0.6 V, -5 mV
     - -73.0 dB
     - -75.4 dB
     - -68.1 dB
   * - inn 0.5 V, -5 mV
     - -72.9 dB
     - -75.4 dB
     - -68.2 dB
   * - inn 0.7 V, +5 mV
     - -75.9 dB
     - -76.5 dB
     - -75.7 dB
   * - model, inn 0.6 V, 0 mV
     - -76.5 dB
     - -76.8 dB
     - -74.9 dB
   * - highpass mode at the window's start, five states
     - 57 to 60 uV
     - 203 to 206 uV
     - -56 to -59 uV
   * - its fitted corner
     - 7.44 to 7.48 Hz
     - 6.52 to 6.54 Hz
     - 8.71 to 8.77 Hz

The output noise splits by source as the model gives it below, beside the
transistors' .noise figure. The stretch row dynamic_range (at least 40 dB)
is the input at -40 dB THD over the input at 0 dB SNR, on the model.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - output noise, transistors (*extracted*)
     - 126 uV
     - 122 uV
     - 135 uV
   * - output noise, model
     - 126 uV
     - 122 uV
     - 135 uV
   * - highpass units, model
     - 45 uV
     - 47 uV
     - 46 uV
   * - lossy integrator, model
     - 106 uV
     - 102 uV
     - 115 uV
   * - lossless integrator, model
     - 49 uV
     - 47 uV
     - 53 uV
   * - highpass resistor, model
     - 9.0 uV
     - 8.9 uV
     - 9.0 uV
   * - dynamic range, model (stretch row, at least 40 dB)
     - 58.3 dB
     - 58.7 dB
     - 58.0 dB

.. figure:: noise_density.png

   Output noise density of the channel held after done at the three
   corners, by .noise in the same CI run (*extracted*).

9. Model against the transistors
================================

model/channel.py computes the channel from its equations, with each unit's
g, output admittance, offset and noise density, the DAC's g against code and
the capacitors taken from block simulations at the same corner in the model
bench. The model calibrates itself on its own replica: the search unit's
current at each trial code, lagging the vs step by -b/g, ramps vrep from the
reset switch's step at release, and the comparator reads that ramp through
its preamplifier's delay (design notes 13.1). The bench then runs the
search's loop on the transistors and holds the whole channel at the loop's
code, so model_agreement compares the two calibrated corners. The project's
rows model_code (at most one code) and model_ramp (at most a third of a
code) compare the codes and the replica's vrep - vcal at the strobe at the
loop's code. The table gives the model's figures beside the transistors'
(*model* and *extracted*).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - calibrated code, model
     - 27
     - 45
     - 10
   * - calibrated code, search's loop on the transistors
     - 27
     - 46
     - 10
   * - calibrated lowpass corner, whole channel, model
     - 1018.0 Hz
     - 1006.8 Hz
     - 1027.1 Hz
   * - calibrated lowpass corner, whole channel, transistors
     - 1017.7 Hz
     - 1012.6 Hz
     - 1026.9 Hz
   * - model_agreement (at most 5%)
     - 0.030%
     - 0.58%
     - 0.026%
   * - vrep - vcal at the strobe at the loop's code, model
     - 0.03 mV
     - 1.43 mV
     - -1.02 mV
   * - vrep - vcal at the strobe at the loop's code, transistors
     - 0.32 mV
     - 1.34 mV
     - -0.95 mV
   * - one code of that ramp, transistors
     - 1.60 mV
     - 1.26 mV
     - 2.11 mV
   * - model_ramp (at most 0.333 codes)
     - 0.18
     - 0.07
     - 0.03
   * - preamplifier's delay, from its phase at 10 kHz
     - 0.83 us
     - 1.16 us
     - 0.55 us
   * - unit's lag at the calibrated code
     - 2.26 us
     - 2.06 us
     - 2.53 us
   * - reset switch's step at release
     - 0.93 mV
     - 0.71 mV
     - 1.21 mV
   * - auto-zero's residual at the unit's input
     - -41 uV
     - -34 uV
     - -54 uV
   * - lowpass alone at the model's code, model
     - 1014.1 Hz
     - 1004.9 Hz
     - 1021.0 Hz
   * - lowpass alone at the model's code, transistors
     - 1013.9 Hz
     - 1004.9 Hz
     - 1020.6 Hz
   * - lowpass corner at code 32, model
     - 1058.5 Hz
     - 919.7 Hz
     - 1247.5 Hz
   * - highpass corner, model
     - 7.33 Hz
     - 6.41 Hz
     - 8.59 Hz
   * - midband gain, model
     - 11.85 dB
     - 11.85 dB
     - 11.84 dB

At ss_cold the transistors' ramp at code 46, read through the
preamplifier's delay, ends 0.08 mV over the threshold and the loop still
kept the code, so the model calibrates one code lower there and its corner
lies 0.6% under the transistors'. The model bench reaches -40 dB THD at
38.8 to 40.7 mV peak. The records too long for CI (THD against amplitude,
long spectra, the calibration over a spread of g, and the corner at every
code) are made by ``make model-records`` and recorded in the review runs
document, section 9, from the first unit OTA.

10. Budgets
===========

The plan's budgets stand beside the measured figures in the budgets
document. The lines that the design misses are below, each with its best
figure. None of them moves a row of the specification.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - line
     - budget
     - measured
   * - unit offset
     - 1 mV rms
     - 3.95 mV rms over 20 seeds at tt (*extracted*), against 5.75 mV rms
       for the first unit (design notes 12.3)
   * - unit gm over +-100 mV at four times the tail
     - within 1%
     - 1.16 to 1.39% at the three corners (*extracted*), out of reach while
       the DAC's span and step rows hold (design notes 12.2)
   * - highpass section area
     - 0.04 mm2
     - 0.189 mm2, drawn

The unit's DC gain line (70 dB or more) is met, at 82.2 dB at ff_hot
(*extracted*) and 82.3 dB or more at the crossings (*schematic*).

11. Crossings and mismatch
==========================

The stretch row lowpass_corner_mismatch holds the calibrated corner within
950 to 1050 Hz over 20 fixed seeds at tt. It gates nothing. The table gives
each sample's corner and code (*extracted*).

.. list-table::
   :header-rows: 1

   * - sample
     - corner
     - code
     - sample
     - corner
     - code
   * - 1
     - 994.0 Hz
     - 26
     - 11
     - 1019.5 Hz
     - 28
   * - 2
     - 1031.4 Hz
     - 30
     - 12
     - 1037.0 Hz
     - 29
   * - 3
     - 1040.5 Hz
     - 31
     - 13
     - 995.7 Hz
     - 22
   * - 4
     - 1014.2 Hz
     - 27
     - 14
     - 1019.6 Hz
     - 27
   * - 5
     - 1025.5 Hz
     - 28
     - 15
     - 1039.6 Hz
     - 30
   * - 6
     - 1020.3 Hz
     - 28
     - 16
     - 1032.0 Hz
     - 28
   * - 7
     - 988.2 Hz
     - 22
     - 17
     - 1011.3 Hz
     - 24
   * - 8
     - 1050.4 Hz
     - 30
     - 18
     - 1033.3 Hz
     - 29
   * - 9
     - 1043.2 Hz
     - 31
     - 19
     - 1046.5 Hz
     - 30
   * - 10
     - 1025.3 Hz
     - 26
     - 20
     - 1016.4 Hz
     - 24

The corners run from 988.2 to 1050.4 Hz and the codes from 22 to 31, with a
mean of 1024.2 Hz, 0.6% above the corner without mismatch, and a standard
deviation of 17.5 Hz (1.71%). Sample 8 calibrated to code 30 and 1050.4 Hz,
outside the stretch row's 950 to 1050 Hz, so the stretch row is missed in
that sample. A stretch row gates nothing and is never listed as pending.
The other 19 samples are within it. The output offset runs from -13.3 to
+19.0 mV over the samples.

Each block's shortest bench was also run at the crossings that the ranges
allow (crossings document, made before the calibration decks' clock was
given its corners at the search's crossings, design notes 14.2), where the
calibrated corner runs from 997.0 to 1018.5 Hz. The calibration over 20 seeds at ss_cold and ff_hot, at the ends
of the inn range, and with y started at either rail is in the review runs
document, from the first unit OTA.

12. Search logic
================

The search is rtl/sar.sv, synthesised and placed by the kit's stock
OpenROAD flow (flow/flow.py) with the platform's slow and fast Liberty and a
5% derate. Its testbench runs 1,140 searches, 345 of them with en or ready
falling in the wait, in the trials or after done, around a
behavioural replica and comparator over the DAC's g against code at the
three corners, and the reset test runs on the RTL and on the synthesised
gates. The table gives the flow's figures.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - figure
     - value
   * - standard cells, fillers left out
     - 186
   * - core area
     - 7887 um2
   * - timed endpoints, setup and hold, at each corner
     - 65 and 65
   * - cell area, fillers left out
     - 2747 um2
   * - worst setup slack, slow corner
     - 24413 ns
   * - worst hold slack, fast corner
     - 0.114 ns
   * - power at the slow corner, default activity
     - 0.208 uW
   * - worst done time in the testbench, ready up to 1 ms after en
     - 3.53 ms
   * - worst done time after a fall of ready, from its last rise
     - 2.53 ms

13. Layout
==========

The highpass section is drawn by layout/hp_section.py, with its 21 units in
a 3 by 7 array around Nb, a dummy column at each end and dummy rows above
and below, and its ten 5 pF MIM units in a 2 by 5 common-centroid array
over the 89 rhigh bars of R. It passes DRC and LVS in
signoff/hp_section.toml, and its corner from the extracted layout is
7.44 to 7.46 Hz at tt, 6.52 to 6.53 Hz at ss_cold and 8.67 to 8.71 Hz at
ff_hot over the five DC states. The unit OTA is one drawn cell of 3,257 um2
(42.1 by 77.4 um), and the section takes 0.189 mm2 (422.5 by 446.7 um).

.. figure:: hp_section_layout.png

   The drawn highpass section, plotted from its GDS by layout/plot.py.

14. Response
============

.. figure:: response_corners.png

   Calibrated response at the three corners, from the response bench in the
   same CI run (*extracted*).

15. Open items
==============

The items still open are listed in signoff/pending, which CI prints. At
this run they are the three budget lines of section 10, the replica bench,
which simulates the replica's unit from its schematic, and the channel,
power and powerdown decks' plain clock pulses (design notes, section 14.2).
.ci/run took 20.3 minutes on 8 cores in the run of this datasheet, and
59.7 minutes pinned to two cores on a clean clone of 8cb90ff, whose
changes from it are in documents and one argument of the model bench. The linearity line is out of reach while the DAC's span and
step rows hold (design notes, section 12.2).
