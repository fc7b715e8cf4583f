.. ----------------------------------------------------------------------------
.. design_notes.rst    Design failures met and their fixes
.. ----------------------------------------------------------------------------

====================
Logvane design notes
====================

Each note gives a failure met in simulation, its cause and its fix. The
simulations named in sections 1 to 5 are schematic simulations with
estimated wire loads, and those of sections 6 to 8 use the drawn highpass
section and unit, extracted, as the note says. They were made with `signoff sim` on
the named bench or on a scratch deck of the block while it was designed.

1. Unit OTA
===========

1.1 Highpass unit out of headroom
---------------------------------
With the input pair at gm/ID 3.3 (W/L 1/90), the four-times unit needed a
VSG of 1.89 V at ss_cold, so with inn at 1.1 V its tail had no room under
avdd at 3.0 V. The pair now runs at W/L 1/40 (gm/ID 6.4) into 2:1 sink
mirrors, which keeps g near 100 nS at a 60 nA tail, and inn moved to 0.6 V.

1.2 DC gain short of 70 dB
--------------------------
The plain symmetrical OTA gave about 66 dB because the NMOS sink's output
conductance was 38 pS at 15 nA. The sinks are cascoded, with the cascode
gate from a quarter-tail bias branch inside the unit, giving 74 to 76 dB.

1.3 Mirror pole too low for the Miller loop
-------------------------------------------
1/40 diodes with 1/80 sinks put the mirror pole at 73 kHz, so the highpass
loop would have needed more than 45 pF. 1/20 diodes and 1/40 sinks move it
to 183 to 209 kHz, and 10 pF from y to inn closes the loop at 24 kHz with
81 degrees of margin.

2. Bias and DAC
===============

2.1 Resistor-less core stayed off
---------------------------------
The start-up leg pulled only one diode node of the resistor-less core, so
the triode device stayed off and the start-up current flowed in the
cascode alone. The leg now pulls both diode nodes.

2.2 Core stuck at ff_hot
------------------------
Strong 2 um injectors pulled the core 0.5 V below avdd and starved its
cascode, so the core's copy never beat the start-up stack and the leg
stayed on at 19.6 uA. Each injector is now a small switch in series with a
0.5/20 um limiter gated by en.

2.3 Start-up of 300 us at ss_cold
---------------------------------
The four-diode start-up stack charged its node with well under 1 nA. A
50 fF kick capacitor from en, a smaller injector gate and a three-diode
stack bring start-up to about 110 us at every corner.

2.4 ready high during the avdd ramp
-----------------------------------
With the sense copies unpowered, the sense nodes sat near 0 V and read as
settled. A 50 fF capacitor from avdd holds each sense node at not settled,
and the ready gate also takes both start-up nodes.

2.5 First DAC step too large
----------------------------
With k0 = 40 the first step was 1.50% of g, because the unit's g goes as
I^0.59 at this inversion level. k0 = 44 gives steps of 1.35 to 1.37% and a
span of 0.724 to 1.216.

2.6 DAC range short of mismatch
-------------------------------
After the replica change of 8ee9063, the search ended at code 38 at tt
without mismatch (review_seeds, build/me/seeds_orig), and earlier runs had
put 4 of 18 ss_cold samples at code 63. A scratch operating-point deck of
the bias block and DAC at code 32 (schematic, ss_cold) moved each device's
threshold by its kit sigma and read the unit tail current. The resistor-less
core carried the spread: 7.0% of the tail current from xb_p3, 6.8% each
from xb_n3 and xb_n4, 3.5% from xb_pr, 1.8% each from xb_p1 and xb_p2, 1.5%
from xb_p4 and 1.4% from xb_nr, 12.9% in all. The core's current moves by
about 7% for each millivolt of its PTAT drop, so the n3 to n4 ratio and
the p3 to p4 pair act through that gain. Twenty seeds of the same deck gave
15.6% rms.

The core's devices now have more area at the same inversion level, except
the NMOS mirror, which runs at L = 100u and gm/ID 8. xb_pr and xb_cp follow
xb_p3's length, the DAC units and xb_nr run at L = 40u, and xpd is two
unit-width fingers at L = 40u. The core current stays within 1% of its
earlier value at tt, ss_cold and ff_hot. Twenty seeds of the scratch deck
now give 3.2%, 3.0% and 2.5% rms at ss_cold, tt and ff_hot.

A first cut ran the NMOS mirror at L = 200u. Its gate node then settled so
slowly that ready came at 454 us at tt, and at the first trial the tail
current was still 15.7% low (scratch start-up deck, schematic). The search
ended at code 32 at tt with 1082 Hz (review_seeds, extracted unit,
build/me/seeds_v4). At L = 100u the tail is within 0.3% of its final value
0.49 ms after ready at ss_cold (same scratch deck).

xb_pr was widened to centre the codes of ss_cold and ff_hot. The higher
current lowered the g ratio of code 63 to code 32 at ff_hot to 1.2099 with
k0 = 44 (dac bench, build/me/dac_v3), under the row's 1.21. k0 = 43 gives
1.2106, with a largest step of 1.380% at ss_cold (dac bench, build/me/dac_c).

Under fixed-seed mismatch the search ended at codes 42 to 48 in the first
six samples at ss_cold and 9 to 12 in the first nine at ff_hot
(review_seeds, extracted unit, build/review/seeds_ss_cold and
build/review/seeds_ff_hot). The calibrated lowpass corner ran from 999 to
1059 Hz at ss_cold and from 1017 to 1076 Hz at ff_hot, above 1050 Hz in one
sample at ss_cold and six at ff_hot. The design before these changes gave
1037 Hz at tt without mismatch
(build/me/seeds_orig), so that offset comes from the calibration and not
from the DAC's range.

3. Replica and comparator
=========================

3.1 Replica tail off while calibrating
--------------------------------------
The PMOS that turns the replica tail off was gated by the complement of
cal, so it pulled the tail line to avdd while calibrating and the unit
never integrated. It is now gated by cal.

3.2 Auto-zero hold node drift
-----------------------------
The auto-zero switch was a transmission gate with a PMOS dummy. At ff_hot
the PMOS diffusions leaked from their avdd well into the 2 pF hold
capacitor and moved the held offset by 0.38 mV in one integration, a
residual of 216 uV against 60 uV. An NMOS switch and dummy at the 0.6 V node
brought the residual to 25 uV at every corner (scratch replica bench). The
later change in 3.3 moved the auto-zero to its own node, and that scratch
bench, whose 30 us auto-zero is shorter than the search's, then showed about
0.6 mV; the residual in the search's timing is not yet measured.

3.3 Auto-zero not settled in one period
---------------------------------------
In the whole channel the replica's decisions after the first trial were
wrong by hundreds of millivolts. In unity feedback the unit drove Cr and the
hold capacitor together, a time constant of (2.2 pF + 2 pF)/g = 42 us against
a 30.5 us auto-zero period, and it started each trial from the end of the
last ramp. The unit now drives only the hold capacitor while az is high (a
switch opens its path to Cr, and vrep is held at inn by rst), which gives
20 us, and the search keeps az high through its 16-period wait, so the first
trial starts settled.

3.4 Calibrated corner 4% high
-----------------------------
With Cr at 38.2 um square the search landed the lowpass corner at 1036 Hz
(tt), 1043 Hz (ss_cold) and 1036 Hz (ff_hot), because the parasitics on
vrep and the reset switch's charge were larger than estimated. Cr is now
37.5 um square, and the corner lands at 1000, 1010 and 1007 Hz with codes 32,
56 and 15 (response bench, schematic).

3.5 Kick on the preamplifier outputs
------------------------------------
The latch's tail edge kicked the 1.25 Mohm preamplifier outputs by 0.5 V
and decided against a 15 mV input. 0.4 pF on the latch inputs and a smaller
latch pair fixed it.

3.6 Latch loading the StrongARM
-------------------------------
A NOR SR latch directly on the StrongARM outputs loaded them according to
its stored state and held the old decision against 28 mV. Equal inverters
now buffer both outputs into a NAND latch.

3.7 Kick onto the reference side
--------------------------------
Kickback coupled through the preamplifier pair's overlap capacitance onto
the vcal side and moved the trip point by -0.55 mV. Grounded-gate PMOS
cascodes on the pair's drains bring it to -0.03 mV.

3.8 One preamplifier stage
--------------------------
With one stage of gain 5.4 the comparator offset was 3.9 mV rms over six
samples, set by the latch pair. A second identical stage gives 1.39 mV rms.

4. Level shifters and logic
===========================

4.1 dvdd-absent sense on leakage
--------------------------------
An off hv MOS passes about 0.4 fA at ss_cold, so a sense built on a
leakage ratio would take seconds to settle. The sense pull-up is fed from
the latch's own high node, so it draws current only while the output is
high and dvdd is up.

4.2 Compiled search not found in a copy
---------------------------------------
ngspice lowercases d_cosim's sim_args, so an absolute path with capitals
was not found. The compiled file is linked into the run folder under a
short lower-case name.

5. Benches
==========

5.1 Operating point of the whole channel
----------------------------------------
The channel's operating point did not converge by Newton, gmin or source
stepping, and the transient fallback stopped with "timestep too small".
Twenty highpass units with kit MIM capacitors and off switches beside a
node held only by 50 Mohm made the Newton step fail. Transient benches
start every node at 0 V and ramp the supplies (uic). The AC, noise and THD
benches first run a power-up transient of the held channel with hp and y
started at inn, give its end state as nodesets, and solve the operating
point with reltol 1e-3, abstol 1 nA, vntol 100 uV and a 1 Tohm shunt on
every node.

5.2 Bench clock that never stopped
----------------------------------
The channel bench gated its clock off after done with a B-source, but the
pulse source behind it kept its edges, and each edge is a breakpoint, so the
160 ms record ran at about 1 us a step and passed 30 CPU minutes. A pulse
count now ends the train (164 periods, about 5 ms).

5.3 Time reversal in the co-simulation
--------------------------------------
At reltol 1e-3 the channel bench rejected a time step 0.3 ns after the
search had already advanced, and the Icarus shim reported a time reversal at
0.656 ms, at every maximum step tried (200, 10 and 1 us). At reltol 1e-4 the
same bench runs clean, so the channel bench keeps 1e-4. The calibration,
power and powerdown benches run at 1e-3 and have shown no reversal.

5.4 Power-up transients under mismatch
--------------------------------------
In the 20-seed mismatch run of the response bench, 5 samples stopped with
"timestep too small" at node inn 2 to 82 us into the power-up transient,
before any figure. The references now rise with avdd in every power-up
bench, as the preamplifier's output will, but that alone did not cure it.
In sample 1 the step before the stop is where the cascode bias stacks of all
twenty highpass units start together, vcn rising while bk3 falls by 0.14 V
within 3 us. A 1 Tohm shunt on every node and the trapezoidal method did not
help, and gear of first order ran the same samples through. A power-up deck
that stops this way is now run again in backward Euler, and the benches
print how many decks were rerun (euler_reruns). Backward Euler took 2.5
times the CPU, and at tt without mismatch it ended the search at code 33
against 32, so a rerun calibration carries about one code of numerical
error.

5.5 Comparator bench stopped at tt
----------------------------------
The comparator bench stopped with "timestep too small" at its bias line, a
60 nA diode carrying 16 tail gates. A 1 pF bench load, standing for the
highpass tails on the same line in the channel, fixed it.

5.6 Supply names inside .control
--------------------------------
Inside .control, vdd and dvdd are read as node vectors and not as the
parameters, so a bench that ramped dvdd measured against 0 V. The benches
copy the parameters with .csparam.

5.7 First operating points of the bias benches
----------------------------------------------
Nodes inside the off or zero-state bias cores (stacks, senses, nodes behind
open switches) float at DC, and the operating point failed at tt. The bias
benches set rshunt to 1 Tohm or more, which adds only picoamperes.

5.8 Phase margin of loops that are not flat at low frequency
------------------------------------------------------------
The phase-margin measurement first required the loop gain to exceed 1 and be
positive at the lowest frequency. The integrator loops start at -90 degrees
and the highpass loop, through its capacitor, starts below 1 at +90 degrees,
so it refused all three. It now takes the last fall of the gain through 1,
and refuses only a loop whose low-frequency phase is beyond 135 degrees
(positive feedback); tests cover an integrator loop and a capacitor loop.

5.9 Code read on the edge of done
---------------------------------
done and the last code bit change on the same clock edge, so a code read when
done rose caught a bit at 0.88 V. The calibration decks now run 5 us past
done before reading the code.


5.10 Settled states never applied
---------------------------------
The held-channel benches wrote their settled states as .nodeset v(v(node)),
because the raw file names its vectors v(node), and ngspice ignored every
line. Each operating point was then found by dynamic gmin stepping in about
30 s. With the names unwrapped it converges in about 8 s, to the same six
digits, also at reltol 1e-5, abstol 1e-14 and vntol 1e-8.

5.11 Calibrated code against the simulator's tolerances
-------------------------------------------------------
At tt, raising the calibration transient's truncation tolerance from 1 to 7
moved the code from 32 to 37, and backward Euler moved it to 33. The
replica's decision is resolved by the simulator only to a few codes, so the
calibration transient keeps its tolerances, and its maximum step was raised
only to 15 us (half a clock period), which left the code and t_done as they
were at 1 us.

5.12 Time reversal in the power bench
-------------------------------------
With a 15 us maximum step at reltol 1e-3, the power bench stopped with
"time reversal in Icarus Shim VPI" at 0.656 ms, as the channel bench did
before (5.3). The power and powerdown benches keep the 1 us maximum step.

5.13 Figures broken by ngspice's notes
--------------------------------------
The command benches sent ngspice's stdout and stderr to one file, and a note
of gmin stepping on stderr landed in the middle of a printed figure
(out_offset_mv at ff_hot), which the bench then could not read. Figures are
now read from stdout alone, and the log keeps both streams.

5.14 Benches fixed at dvdd = 1.2 V
----------------------------------
The level_shift and comparator decks set .param dvdd = 1.2 after signoff's
own parameter line, and a later .param wins in ngspice, so both ran at
1.2 V at ss_cold and ff_hot too. The lines were removed.

6. Highpass section layout
==========================

6.1 MIM plate over the kit's limit
----------------------------------
The four 10 pF units of C were 81.65 um squares, and the kit's DRC refused
each one (MIM.g, at most 5625 um2 a plate). Splitting them in the layout
alone cannot pass LVS, because merged parallel capacitors are compared on
perimeter too. C is now eight 5 pF units of 57.7 um, the size of the loop
capacitor's units, so the ten units form one 2 x 5 common-centroid array
(Cy C C C C over C C C C Cy). C1 and C2 of the integrators, not drawn yet,
were split into two such units each for the same reason.

6.2 Device probes lost after extraction
---------------------------------------
The extracted section names its devices X0, X1 and so on, and the twenty Na
units' internal nets carry no unique name, so the hp_section bench's probes
of the tail devices gave no value. The bench now measures the Nb tail's
margin on a copy of the tail device held at the same gate and drain
voltages, and the Na tails' margin is no longer printed (1.19 V at ss_cold
on the schematic before extraction). The DAC bench read the unit's tail
current by device name the same way, gave no value in the first sign-off
run on the drawn unit, and now reads it on a copy of the tail device.

6.3 Operating point by the transient fallback
---------------------------------------------
With the resistor drawn as 89 bars, the hp_section bench's operating points
failed by Newton, gmin and source stepping in some DC states, and ngspice
went on with the end of its short transient ramp. That state is not a DC
solution (f_hp read 13.3 Hz at tt and 1.4 Hz at ss_cold), and nothing in
the log looked like an error. Node sets on hp and y alone, per state by
parameter, and a tighter reltol each mended one state and broke another.
The bench is now a command bench. Each DC state first runs a transient
from an operating point with y tied to hp and hp to inn, where the units
are plain followers, releases y at 20 us and hp at 320 us as the channel
does, and gives the end of that 360 us record as node sets for every node.
The operating point of the released section then converges by Newton. The
command benches now fail wherever an operating point came from the
fallback (``operating_point_fallbacks`` in tools/measure.py).

6.4 Power-up stopped at inp
---------------------------
A first version of that bench powered each state up from 0 V, and stopped
with "timestep too small" at inp between 19 and 67 us, while the bias cores
started, in a different state at each corner and at reltol 1e-3 and 1e-4
alike. Starting from the operating point with both switches on avoids the
power-up.

6.5 Calibrated corner high with the drawn unit
----------------------------------------------
With the ota cell simulated from its layout, the search at tt ended at code
41 against 32 and the lowpass corner at 1059 Hz, while code 32 alone gave
994 Hz, so the unit's g had not moved and the replica's own ramp had. The
drawn unit adds about 19 fF on each input and 13 fF on its output, and the
replica's residual offset after auto-zero is about 0.6 mV, so a small change
in either moves the ramp. Cr was trimmed from 37.5 um to 36.5 um, and the
corner then landed at 986, 1004 and 1002 Hz at tt, ss_cold and ff_hot
(response bench, extracted section and unit, signoff sim on 2026-12-22 and
the CI run at fd46836), with codes 31, 56 and 15. Why the drawn unit moved
the replica's ramp was not found, so the trim takes in a cause that is not
understood.

6.6 Planted circuit fault not caught
------------------------------------
The first circuit fault drew the vbias_b sink with 6 units for 29. K rose
to 58, the highpass corner fell below the bench's sweep, and the bench
stopped on a failed measure, which the sign-off counts as no value, not as
a catch. The sweep now runs from 0.5 to 200 Hz, and the fault is a
transposed digit (92 units for 29), which halves K and puts the corner at
12.9, 11.3 and 14.8 Hz at tt, ss_cold and ff_hot, out of the row at every
corner.

7. CPU of the sign-off
======================

The runs of this section are scratch copies of the calibration deck at tt
with the extracted section and unit (`signoff sim` folders), 1 ms of the
power-up and search unless the note says otherwise, timed by ngspice's own
rusage or by a wrapper that logs each ngspice run's user and system time.

7.1 Sign-off over its CPU budget
--------------------------------
With the drawn section the whole sign-off took about 20,200 CPU-seconds
against about 10,000, so that CI on a 2-core machine would outrun its 120
minutes. About 45 calibration transients of about 290 s each were most of
it (design notes 5.11 for the first attempt, the 15 us step ceiling).

7.2 Clock into the search as a digital source
---------------------------------------------
Each clock edge is a breakpoint, and the step regrows from a tenth of a
nanosecond after it: 2,367 accepted steps in 1 ms, about 70 a period. With
the clock made by an XSPICE digital source straight into the search, the
steps halved (1,141) and the time fell from 77.5 to 46.7 s, but the Icarus
shim reported time reversals after rejected steps and the full run stopped
with "timestep too small" at 1.54 ms. Not taken.

7.3 Clock with a slow falling edge
----------------------------------
The search uses the rising edge only. A 5 us falling edge stopped the
power-up with "timestep too small" at 99 us; a 1 us rise with a 5 us fall
took longer (89.2 s). Not taken.

7.4 Where the time goes
-----------------------
With the highpass section left out of the deck the same 1 ms took 26.8 s
against 77.5 s, in nearly the same number of steps (2,307 against 2,367):
the section's 665 transistors cost two thirds of every Newton iteration.
Its 174 dummies with all four terminals on one net took 5% (73.4 s without
them), its 4,713 coupling capacitors 7% (71.7 s), and the kit's rhigh model
against a plain resistor 5% (73.4 s). Tighter reltol (1e-4) doubled the
time (150.7 s).

7.5 The search's transients on its loop
---------------------------------------
While the search runs, hprel holds hp at inn and yrel holds y, so no net of
the search's loop (bias, DAC, replica, comparator, shifters, the lowpass
integrators on vtail) passes through the section. The calibration,
response, thd and noise benches now find their code on that loop, with hp
held at inn through 1 kohm (benches/common.py, loop_netlist). At tt the four
sequences of the calibration bench gave code 31 and the same done times as
the whole top (3.3527 ms settled), in about 92 s each against 290 s. The
section's gate load on vbias_a, which the comparator shares, is left out
of the loop; the channel bench still runs the whole top from power-up and
prints its code beside the loop's (31 at tt).

7.6 Attempts on the settling and AC runs
----------------------------------------
The held channel's power-up at reltol 1e-3 instead of 1e-4 stopped in gear
at 2.3 us at inn and was rerun in backward Euler, which cost more; a 0.5 ms
power-up instead of 1.5 ms took as long (41.9 s against 38.4 s), the start
of the bias being most of it. An AC operating point seeded from the loop's
end state (ngspice's wrnodev), without the section's own nodes, went to
the transient fallback after 5.5 minutes. A held-channel transient started
from the loop's end state by .ic, with the supplies already up, did not run:
KLU refused an .ic on a node without its own matrix element, and the attempt
was left there. None was taken.

7.7 Step ceilings of the block benches
--------------------------------------
The comparator bench ran at ngspice's default ceiling, its 2 ns print
step, for 250 us. A 20 ns ceiling gave the same trip (0.130 mV) and kick
(0.004 mV) at tt in 61 s against 183 s. The THD record's ceiling went from
50 to 100 us (390 points a period), and the worst THD at tt stayed at
-56.4 dB. The channel bench's clock now stops seven periods after done, at
3.68 ms, and the bench took 466 s at tt against 580 s.

7.8 Mismatch draws shifted by the loop's netlist
------------------------------------------------
In the first CI run with the loop (93a8dfe), most of the 20 mismatch
samples calibrated to other codes than the whole top had (sample 20: 31
against 38, sample 2: 63 against 58), while the corners kept theirs. The
kit's mismatch models draw each device's deviation in netlist order, and
the highpass section stood in the middle of the channel, so leaving it out
gave the replica, comparator and lowpass integrators other draws than the
held channel whose response the bench then measured. The section now comes
last in spice/channel.spice. With that order, sample 20 calibrated to code
31 on the loop and on the whole top alike (scratch runs with that sample's
header, 3.3527 ms to done in both).

7.9 The sign-off's CPU with the loop
------------------------------------
The CI run of 042586b on a clean clone (2026-12-22, 8 cores, 28.8 minutes)
took 10,020 CPU-seconds of ngspice in all, each run's user and system time
logged by a wrapper outside the repository: the response bench's 20
mismatch samples 3,304, channel 1,366, thd 1,050, calibration 1,031,
response at the three corners 702, hp_section with its circuit fault
1,195, noise 406, power 289, powerdown 281, comparator 184, stability
101, dac 65 and startup 44. The whole CI run, Python and Icarus included,
took 10,084 CPU-seconds. The channel's corner figures and codes matched
those of the run of fd46836, before the loop, to the digits that the README
gives.
A second clean-clone run, of d7d03fe (the same benches, documents changed
only), gave the same values to every digit and took 12,592 CPU-seconds of
ngspice and 34.5 minutes: every bench about a quarter slower (channel 1,764,
the 20 samples 4,211, thd 1,397, calibration 1,323). This machine's CPU
time per run moves by that much, so the sign-off stands at 10,000 to 12,600
CPU-seconds against its budget of about 10,000 and the item stays open.

8. Search under mismatch
========================

8.1 First trial against the later ones
--------------------------------------
In the CI run of 042586b, 7 of the 20 mismatch samples at tt ended at code
31, a 0 for the first bit followed by five 1s, while the other 13 spread
from 18 to 63. A scratch copy of sample 19's calibration deck from that run
(loop, extracted unit, 3.45 ms), with the search's nodes saved, read vrep -
vcal at each strobe: +1.47 mV at code 32 (the first trial), then -25.2,
-18.3, -12.1, -8.4 and -6.4 mV at codes 16, 24, 28, 30 and 31. The later
trials rise by 0.9 to 2 mV a code, so the first trial stands about 8 mV
above their line, or about five codes, and its 0 sent the search below the
code that the later trials point to (about 35). That sample's corner was
964 Hz at code 31. The first trial follows 16 periods of auto-zero and each
later one a single period of 30.5 us against the hold's 20 us time constant
(note 3.3), so the stored offset differs between them; that cause is
suspected and not yet tested, and the item stays in signoff/pending. No row
misses from it: the samples ran from 964 to 1040 Hz.

9. Calibration without a trim
=============================

The runs of this section used the replica, bias, DAC and comparator
schematics with the extracted unit and section, at tt, ss_cold and ff_hot,
as `signoff sim` of the replica and response benches.

9.1 Trials that did not start alike
-----------------------------------
Each later trial of the search gave the replica one auto-zero period of
30.5 us against a hold time constant of about 20 us, and the auto-zero
closed while nout still sat at the end of the last ramp, so about 0.5 mV
stayed at the unit's input and the first trial read about 8 mV above the
later ones (8.1). Every trial now returns nout to inn (a period of reset
alone), auto-zeroes, resets once more and integrates, the first trial
included, and vs was doubled to (vcal - inn)/8 so that six periods of
integration replace twelve.

9.2 Residual offset of the auto-zero switch
-------------------------------------------
With that timing alone (two auto-zero periods, a half-size dummy, 2 pF),
the replica bench read a residual of 533 uV at tt. A full-size dummy gave
-322 uV, because about four fifths of the switch's channel charge lands on
the hold capacitor while its other side is the unit's output. A 0.5/0.3 um
switch and dummy on 4 pF gave 166 to 292 uV over the corners, 0.4/0.3 um
gave 82 to 135 uV and 0.35/0.3 um gave 44.5 to 56.8 uV. The reset switch's
charge stepped vrep by -1.6 mV at release without a dummy and -0.85 mV with
a half-size one; a full-size dummy on vrep brought the step to -0.26 to
+0.31 mV, which is common to every trial and is not offset.

9.3 Stored offset moved by the code change
------------------------------------------
In the search's loop at tt the first trial read -13.9 mV at code 32 where the
replica bench, whose code stands still, read -6.6 mV, and the later trials
read about 2 mV low. A scratch copy of the loop's calibration deck with the
replica's nodes saved showed the held offset on caz moving by up to 2.9 mV
in the reset period after each code change (the tail's step couples onto
caz), while two auto-zero periods against the 40 us hold time constant of
4 pF left 22% of it. The wait had also run at code 0, so the first trial's
auto-zero started from the largest step. The search now holds the first
trial's code from enable, through the bias block's start-up and its
five-period wait, and gives every trial three auto-zero periods (10% left),
and done came 2.47 ms after en at tt. The residual
then fell to 2.1 to 7.3 uV and the six trials of the replica bench agree
within 0.05 to 0.14 codes.

9.4 Cr from its equation
------------------------
With Cr at 38.2 um square from the first form of its equation, the
calibrated corner was 1036.9, 1036.6 and 1048.9 Hz at tt, ss_cold and
ff_hot. Two terms were missing. The corner is read against the gain at
100 Hz, of which the 8 Hz highpass and the two lowpass poles take 0.7%,
so a pole pair at 1554 Hz reads 1012.6 Hz. The pair's gate capacitance
couples 2.0% of the vs step onto caz through the tail (0.495 mV of
24.945 mV in the saved loop run), so the unit integrates 98% of vs. With
both in the equation Cr is 37.5 um square, and the corner is 1008.4,
998.4 and 1020.4 Hz at codes 34, 55 and 17.

9.5 Calibrated code against the truncation tolerance
----------------------------------------------------
The calibration bench at tt ran once with the sign-off's tolerances and once
with trtol=7 added to the calibration transient. Every sequence (settled,
avdd last, dvdd last, en pulse) ended at code 34 with the same done time in
both, where the earlier timing moved by five codes (5.11). The four
transients took 140 to 222 s of wall time on a loaded machine with trtol=7
against 149 to 227 s without, because the step is held by the clock edges
and the 15 us ceiling, so the sign-off keeps its tolerances.
9.6 Gear stopped on the search's edges
--------------------------------------
With the resized bias core (2.6), gear stopped with "timestep too small"
in the calibration at ss_cold, ss_hot_low and ff_cold_high, each time on
the clock edge where ready_sync rose and cal, yrel, az and the first
trial's code changed together, and backward Euler stopped there too at
ff_cold_high. The held channel's power-up stopped at 59 us at tt and 97 us
at ff_hot on inn, and the replica bench stopped at ff_cold_high. Scratch
copies of those decks ran through with a charge tolerance of 1e-16 C, at
1.86 times the CPU time (5 min 20 s against 2 min 52 s for a calibration
at tt). An absolute tolerance of 1e-13 A and trtol=7 did not help, and
removing the reset switch's dummy or going back to the earlier bias block
each let one stopped deck through, so no single device was the cause. The
search now sets the first trial's code when en_sync rises, away from that
edge, and both stopped calibrations then ran through without a rerun. A
power-up transient that still stops is rerun with chgtol=1e-16 and then in
backward Euler (benches/common.py), and the replica bench runs with
chgtol=1e-16.

9.7 Replica bench ahead of the bias start-up
--------------------------------------------
With the resized bias core, the replica bench at ff_cold_high read its
first trial 7.9 mV above the later ones (a spread of 4.37 codes), because
the bench started its trials 280 us after en while the core took 976 us to
start there. The bench now starts them 1.08 ms after en, and the spread
fell to 0.10 codes (schematic, crossings configuration).

9.8 DAC reference centred on the earlier replica
------------------------------------------------
The DAC reference of 2.6 was widened to centre the codes that the search
reached with Cr at 38.2 um. With Cr from its equation (9.4) the same
reference put ff_cold_high at code 5 (search's loop) and ss_hot_low near
41 (from the replica bench's g at code 32), about 7% of g above code 0 and
15% below code 63 by the I^0.58 law of the dac bench.
xb_pr was narrowed from 41.1 to 38.9 um for equal room at both ends, and
the search then ended at codes 8 and 47 there (response bench, schematic).

9.9 Power-up transients of the held decks, and the bench clock's edges
----------------------------------------------------------------------
The held decks (response, noise, thd) took their node sets from the end of
a 1.5 ms power-up transient of the held channel. In the clean-clone CI run
of 4f50eb4 those transients were 7,278 of the 27,391 CPU-seconds: gear
stopped with "timestep too small" on inn at 58 to 59 us in 16 of 32 first
attempts (at tt, ff_hot and in mismatch samples, none at ss_cold), and 4 of
the 16 reruns with chgtol=1e-16 stopped too. At that time the wells of the
section's pseudo-resistors, fed from vbias_a through a follower from hp,
were rising through 1 V at about 50 V/ms; the stop was not traced further.
With ngspice's default solver in place of KLU, 5 of 6 stopped decks ran
through, and mismatch sample 4 stopped at 58.6 us with both.

Since the held decks put ground at inn (10.1), their operating point
converges from no node set at all. In scratch copies of that run's AC decks,
at tt, ss_cold, ff_hot and mismatch samples 1, 4 and 12 at tt, the
operating point found from nothing gave out - inn, hp - inn and y - inn
equal to those from the settled node set to seven digits (tt, code 26:
3.44689 mV, 0.470 uV and 6.105 mV), with ready at dvdd. Sample 4, whose
power-up had stopped in all three methods, gave its point too (code 28,
out - inn 8.72 mV). The held decks now start from nothing; an operating
point that fails, or whose ready flag is under dvdd/2 (the bias block's
state without current), is found again from the settled node set and
counted in the figure reruns (benches/common.py, run_held).

KLU was tried for the AC analysis as well: at the same operating point it
put the highpass corner at 7.343 Hz against 7.397 Hz with the default
solver, and the gain at 0.5 Hz 1.5% apart, so the matrix with its 1 pS
shunts beside 1 kohm sources is ill-conditioned there. Which solver is
nearer was not settled, and the AC decks stay on the default solver.

The clock's pulse had 10 ns edges. Each corner of a pulse is a breakpoint,
after which ngspice restarts from a tenth of the last step and at most
doubles it, so a quiet period of the loop's transient took 42 steps, 40 of
them regrowing after the four corners. With 5 us edges, crossing dvdd/2 at
the same times, a quiet period takes 28 to 31 steps, and the first 0.5 ms
of the calibration at tt 1,480 steps against 1,660. A d_osc clock in the
digital domain made the Icarus shim report time reversals, and a B-source
clock with tanh edges of about 1 us took more steps (2,207 against 2,071 in
that span). With both changes the response bench at tt (build/try/response,
extracted section and unit, the rest schematic) gave the figures of the CI
run to the printed digits (code 26, 1006.2 Hz, 7.3943 Hz, done 2.591 ms)
in 206 CPU-seconds: 121 for the calibration and 43 for each AC deck.

10. Held operating point and the search's loop
==============================================

The runs of this section used the replica and the search's timing of
before section 9 and the bias block of before section 2.6, so their codes
and corners are not those of the sign-off.

10.1 Shunt bleeding down the highpass string
--------------------------------------------
The held-channel decks (response, thd, noise) and the hp_section bench
solved their operating points with a 1 Tohm shunt from every node to
ngspice's ground, which was vss. The string's nodes sit at inn, so each
bled about 0.6 pA down the 50 Mohm, and hp stood -6.0 mV under inn at tt
(the response bench's deck at code 38, schematic except the extracted
section and unit). Scratch copies of that deck gave -60, -40, -30 and
-20 uV at 1e14, 1.5e14, 2e14 and 3e14 ohm. Without a shunt, and at 1e15 and
1e16 ohm (also with a lower pivot tolerance, with KLU, and from the node set
of the 1e14 solution), Newton, gmin and source stepping all failed: the
nodes behind the open switches of the idle replica, comparator and up
shifters are held by leakage alone. At 3e14 and 5e14 only gmin stepping
found the point, in three times the time. At 2e14 Newton converged in the
response deck but failed outright in the thd bench's -5 mV state at tt
(build/me/thd_tt), also when started from the 1 Tohm solution.
The held decks and the hp_section bench now put ngspice's ground at inn and
stand every source on vss, which sits -inn under it. The circuit is the
same, and the string's nodes sit at ground, so the 1 Tohm shunt bleeds
nothing from them. hp - inn is then +0.33 to +0.66 uV in the five DC states
of the hp_section bench at tt (build/me/hps_tt2, extracted), and every
operating point is found by Newton. In the response deck at code 38 the
output offset moved from -20.5 to +3.45 mV and y - inn from +56.8 to
+6.0 mV.
The thd bench at tt and ss_cold (build/me/thd_tt3, build/me/thd_ss,
extracted section and unit, the rest schematic) found every operating
point without the transient fallback, one of them (tt, inn = 0.5 V) after
dynamic gmin stepping, with hp - inn from -0.013 to +0.66 uV in the five DC
states. Its worst THD is -69.3 dB at tt (code 38) and -60.3 dB at ss_cold
(code 62). At ff_hot the hp_section bench reads hp - inn of +32 to +46 uV
(build/me/hps_corners). That offset is not the shunt's, because ground sits
at inn. It is about 0.9 pA through the 50 Mohm, of the order of junction
leakage at 70 C, and its source was not traced.

10.2 Search's loop without the section's bias-line load
-------------------------------------------------------
The loop netlist left out the load that the section's 21 units put on
vbias_a and vbias_b: 100 and 5 gates of 1 x 20 um, and 20 and 1 cascode
bias stacks. It now keeps them as devices (benches/common.py,
HIGHPASS_LOAD), one wide device for each group of like devices, in the
place that the section takes last in the channel, so the mismatch draws of
every other device stay as in the whole top. At tt the thd bench's calibration deck gave code 38 and done at 2.376 ms
with and without the load, in 157.2 and 157.0 CPU-seconds (build/me/loopcpu,
the deck of build/me/thd_tt3 run twice). The review bench review_whole runs the avdd-ramp and
en-pulse sequences of the calibration bench on the loop and on the whole
top. At ss_cold (build/me/whole_ss) the avdd ramp ended at code 62 on the
loop and 61 on the whole top, the en pulse at 61 on both, with equal done
times (2.357 and 2.351 ms). At ff_hot (build/me/whole_ff) both sequences
ended at code 20 on both netlists, done at 2.326 and 2.351 ms. The two runs
took 1,477 and 1,402 CPU-seconds, four calibrations each.
On the design of 4f50eb4 (review runs, section 8) done came within 1 us on
both netlists, and the codes were 45 and 44, 42 and 43 at ss_cold, 11 and
9, 10 and 10 at ff_hot (loop and whole top, avdd last and en pulse). The
two-code gap at ff_hot is larger than the one seen before; it is of the
numerical kind that 10.4 and 10.5 record.

10.3 Node y under mismatch
--------------------------
The review bench review_thd_seeds runs the thd bench's two end states
(inn = 0.5 V with -5 mV, inn = 0.7 V with +5 mV) over fixed seeds and
prints the THD and the lowest and highest y, lp and out of each. A first
run of two seeds at tt on the first unit (build/me/seeds2, extracted
section and unit, the rest schematic, 1,225 CPU-seconds) gave the figures in the table below. At inn = 0.5 V
the lowest of y, lp and out stood 57 and 52 mV under the unit's 0.5 V
output floor, and THD stayed at -62.2 and -61.1 dB, against -69.3 dB
without mismatch. No circuit change was made.

The 20-seed run on the first unit, with the design of 4f50eb4 and only
the mean taken out of the THD record (review runs, section 7), put y
33 to 88 mV under the floor at inn = 0.5 V in every sample, with THD from
-77.0 to -55.8 dB at that end and -76.7 to -57.3 dB at inn = 0.7 V, so
the states hold the -40 dB limit with at least 15.8 dB to spare under
mismatch, and the circuit stays as it is. On the unit as built, with the
highpass's mode fitted out of the THD (14.1), the 20 seeds put y 43 to 75
mV under the floor at inn = 0.5 V, with THD from -76.7 to -60.0 dB at that
end and -76.7 to -62.3 dB at inn = 0.7 V (review runs, section 7,
extracted section and unit, 2026-12-23).

.. list-table::
   :header-rows: 1

   * - sample
     - code
     - THD at 0.5 V
     - lowest y, lp, out
     - THD at 0.7 V
     - highest y, lp, out
   * - 1
     - 38
     - -62.2 dB
     - 0.443, 0.458, 0.469 V
     - -59.8 dB
     - 0.755, 0.695, 0.706 V
   * - 2
     - 63
     - -61.1 dB
     - 0.448, 0.461, 0.470 V
     - -59.4 dB
     - 0.781, 0.699, 0.708 V

10.4 Codes a step apart between runs under mismatch
---------------------------------------------------
The 40-seed run at ss_cold and ff_hot (review runs, section 6) was made
with the benches of 9.9. Against an earlier run of the same design with
10 ns clock edges and settled held decks, 10 of the 24 seeds that both
finished ended one code apart, and ss_cold seed 1 two codes apart (44 and
46, 990.5 and 1002.9 Hz). Without mismatch the code at tt did not move
(26, build/try/response). At seed 1 the earlier run refused the trials at
46 and 45 and the later one accepted 46, so the two runs read vrep apart by
more than a code's change at that seed, against the replica bench's trial
spread of 0.03 to 0.16 codes without mismatch. Every figure of both runs
is inside the rows, and the lowpass corner moved by at most 1.25%. Section
10.5 traces such moves to the calibration decks' relative tolerance.

10.5 Calibrated code against the relative tolerance
---------------------------------------------------
In the clean-clone CI run of 7e4c64c the calibration bench's four sequences
at tt ended at codes 26 (supplies settled), 28 (avdd last), 25 (dvdd last)
and 27 (en pulse), at ss_cold at 45, 45, 43 and 42, and at ff_hot at 10,
11, 10 and 10. Scratch copies of the twelve decks of that run, run again
with reltol=1e-4 in place of the sign-off's 1e-3, ended at 26 in all four
sequences at tt, 44 in all four at ss_cold, and 11, 10, 11 and 10 at
ff_hot; the tt decks with chgtol=1e-16 at 1e-3 ended at 26, 26, 25 and 26,
and at reltol=3e-4 the tt decks ended at 27, 27, 25 and 26 and the ss_cold
decks at 44, 43, 44 and 44, at about 1.5 times the CPU time. So the spread of the codes between sequences, and between
runs under mismatch (10.4), is numerical: at reltol=1e-3 the truncation
error allowed on the hold and replica capacitors' charge, taken relative to
their 0.6 V level, comes to a good part of the 1.5 mV that one code moves
vrep over a trial. The supplies-settled sequence, which the response, thd
and noise benches use, gave 26 at both tolerances at tt, and moved by one
code at ss_cold (45 to 44) and ff_hot (10 to 11). The calibration decks
at reltol=1e-4 took 1.8 to 2.0 times the CPU time (309 against 169 CPU-s
for the settled sequence, eight runs side by side), which would take the
sign-off to about 21,000 CPU-seconds on the 8-core machine, over what a
2-core machine can run in CI's 120 minutes. The tolerance stays at 1e-3 in
this run and the item is open (signoff/pending, calibration_tolerance): the
codes of the calibration bench's other sequences, the mismatch samples and
the review runs carry up to two codes (about 2.8% of the lowpass corner) of
simulator error.

10.6 Gear stops of the calibration under mismatch
-------------------------------------------------
In the 40-seed run at ss_cold and ff_hot (review runs, section 6), gear
stopped with "timestep too small" in 13 of the 40 calibrations, each on a
code line's up shifter output (code2_h seven times, code4_h three times,
code3_h twice, code0_h once) at the clock edge where that bit changed
(0.78 to 1.54 ms). The rerun with chgtol=1e-16 (9.6) ran all 13 through, at
371 CPU-seconds each against 152 for a first attempt. A scratch copy of
ss_cold seed 7 with an estimated 5 fF wire load on the shifter's output
stopped at the same time, now on vbn_dac, so that load was not added. The
tt mismatch samples and the corners of the sign-off needed no rerun in the
CI run of 7e4c64c. The cause is not found; the rerun stands.

11. CPU of the sign-off with the model and the flow
===================================================

The runs of this section are scratch copies of the response bench's
calibration deck at tt (extracted section and unit, the rest schematic),
timed by ngspice's own rusage, and `signoff sim` runs of single benches,
timed by a wrapper that logs each ngspice run's user and system time. They
were made on 2026-12-23 beside other runs, so their CPU times compare only
within one table.

11.1 Where the calibration's steps went
---------------------------------------
Of the 6,226 accepted steps of one calibration at reltol=1e-3, 2,450 were
shorter than 1 ns. They came in 43 bursts, each on a clock edge where the
search changed an output: 60 to 75 steps for one az or rst edge, about 110
where strobe and the comparator's output moved together. Matrix load took
81% of the time, and 21% of the steps were rejected. The d_cosim search
makes ngspice cut trtol from 7 to 1 for the whole deck ("Reducing trtol to
1 for xspice 'A' devices"), so every analog node was held to a seven times
tighter truncation error than in the held decks.

11.2 Lowpass integrators out of the search's loop
-------------------------------------------------
While the search runs, the two integrators only load vtail, and their 138
transistors were a quarter of the loop's. With them replaced by their load
on vtail (benches/common.py, LOWPASS_LOAD, the same 600 um2 of gate area in
the same regions), the calibration at tt gave the same code (26) and done
time (2.5900 against 2.5906 ms) in the same number of iterations, with 26%
less matrix load time. The integrators now come after every block of the
search's loop in spice/channel.spice, as the highpass section did, so that
a deck that leaves them out gives every other device the same mismatch draw
(7.8). The mismatch samples therefore draw differently from the runs before
this change.

11.3 Bridge edges and trtol
---------------------------
Each attempt below is the calibration deck at tt unless it names another.

.. list-table::
   :header-rows: 1

   * - attempt
     - result
   * - search outputs with 100 ns bridge edges in place of 1 ns
     - stopped with "timestep too small" at 0.81 ms on code4_h
   * - xtrtol=7 at reltol=1e-3
     - stopped with "timestep too small" at 0.84 ms on code4_h, after
       1,099 steps against 2,299 to that time with trtol=1
   * - xtrtol=7, chgtol=1e-16, reltol=1e-3, loop load
     - code 26, 29,733 iterations, more than without (26,442)
   * - xtrtol=3, reltol=1e-3, loop load
     - code 26, or 28 with the loads placed last and lp held, 20,144 to
       20,395 iterations
   * - xtrtol=3, reltol=1e-4, loop load
     - code 26, 36,760 iterations
   * - xtrtol=7, reltol=1e-4, loop load
     - code 26, 30,252 iterations
   * - xtrtol=3 in the powerdown bench at ff_hot, reltol=1e-3
     - stopped with "timestep too small" at 0.81 ms on the DAC's node d4

At reltol=1e-3 the code moved by two with the order of the netlist alone,
the simulator error of 10.5. At reltol=1e-4 with trtol 7 the code was the
one that reltol=1e-4 with trtol 1 gives, in 14% more iterations than the
earlier calibration at reltol=1e-3, which with the loop load comes to about
the same CPU time. The calibration decks now run at reltol=1e-4 with
xtrtol=7. The calibration bench then ended its four sequences at 44, 43, 43
and 44 at ss_cold and 10, 11, 10 and 10 at ff_hot (signoff sim, schematic),
against 42 to 45 and 10 to 11 at reltol=1e-3. The whole-top channel bench,
already at reltol=1e-4, gave codes 25, 44 and 10 and gains 11.512, 11.575
and 11.393 dB with xtrtol=7, as it did with trtol=1, in 480 to 508 CPU-s a
corner against 802 at tt. The power and powerdown benches stay at
reltol=1e-3 with trtol 1.

11.4 AC operating points
------------------------
Each held AC deck ran its operating point twice, once for the printed
levels and once inside the AC analysis, and each took about 1,400 Newton
iterations of dynamic gmin stepping. The option noopac was ignored for the
nonlinear channel. With keepopinfo the AC analysis keeps its operating
point as the plot op1, from which the levels are now printed, so the
response bench's AC deck runs one operating point. At tt, code 26, the deck
took 1,425 against 2,856 iterations, and its gain curve matched the earlier
one within 2e-9 at every point.

11.5 Step ceilings and run lengths
----------------------------------
The THD record's ceiling went from 100 to 200 us, and the worst state at tt
(inn = 0.5 V, -5 mV) gave -68.43 against -68.45 dB in 600 against 1,187
steps, with the same swing extremes to five digits. The replica bench's
ceiling went from its 0.5 us print step to 2 us, and gave a trial spread of
0.0643 codes and a residual of 3.32 uV at tt as before, in 95 CPU-s. The
comparator bench now stops at the flip, since every figure comes from the
strobes before it, and gave the same trip (0.130 mV) and kick (0.004 mV) in
50 against 143 CPU-s. In the first CI run with it (67b9bbf, pinned to two
cores) the bench gave no figure at ss_cold: cmp_h started high there, so
the stop came at the first time point. The stop on its rise is now set
only after the first strobe (15 us), and the bench gave trip 0.130, 0.108
and 0.026 mV and kick 0.004, -0.001 and 0.011 mV at tt, ss_cold and
ff_hot. The channel bench's clock stops after 95 periods,
seven after the latest done, and the power bench's window after done moved
from 3.9 to 4.4 ms to 2.9 to 3.4 ms, 0.25 ms after done at tt. The power
after done then read 13.29 against 13.4 uW and the last trial's 16.911 uW
as before, in 377 CPU-s.

11.6 The sign-off's CPU
-----------------------
The CI run of 67b9bbf on a clean clone, pinned to two cores (taskset -c
0,1, 2026-12-23), took 85.4 minutes and 9,724 CPU-seconds of ngspice,
against 17,401 in the CI run of 214bf5e on 8 cores. It failed only the
comparator's figure at ss_cold (11.5). The CI run of e361716 on 8 cores
took 31.0 minutes, every check passing, and 12,592 CPU-seconds, eight runs
side by side each taking more CPU time than two do. The table gives each
bench's share.

.. list-table::
   :header-rows: 1

   * - bench
     - two cores (67b9bbf)
     - eight cores (e361716)
   * - response, 20 mismatch samples
     - 2,782
     - 3,654
   * - calibration
     - 1,444
     - 1,827
   * - channel
     - 1,321
     - 1,676
   * - thd
     - 926
     - 1,304
   * - hp_section
     - 586
     - 607
   * - powerdown
     - 443
     - 533
   * - response, three corners
     - 441
     - 614
   * - noise
     - 423
     - 573
   * - power
     - 370
     - 471
   * - replica
     - 316
     - 364
   * - stability
     - 151
     - 209
   * - dac
     - 99
     - 129
   * - DAC fault
     - 96
     - 93
   * - model
     - 85
     - 113
   * - model fault
     - 84
     - 84
   * - comparator
     - 79
     - 200
   * - startup
     - 75
     - 140
   * - total
     - 9,724
     - 12,592

The search's flow took about 125 CPU-seconds of OpenROAD, Yosys and
KLayout, and its testbenches a few seconds of Icarus, outside these sums.
.ci/run as a whole took 9,985 CPU-seconds on two cores and 12,865 on eight.

With the unit of section 12, the CI run of 1aa7365 on a clean clone took
18.3 minutes (1,099 s) on another machine with 8 cores, and 7,621
CPU-seconds for .ci/run as a whole (user and system time of every process,
by /usr/bin/time, so the flow and the tests are in it). No wrapper logged
the benches one by one in that run, and no run pinned to two cores was made
at that commit.

The CI run of 3c3ce4a, which added the model bench's loop and held deck
(about 100 CPU-seconds a corner against 30 before) and the calibration
bench's duty cycle (about 250 a corner), took 20.3 minutes (1,217 s) on 8
cores and 7,419 CPU-seconds for .ci/run as a whole on the same machine. A
clean clone of 8cb90ff (the same benches and figures) pinned to two cores
by taskset -c 0,1 took 59.7 minutes (3,584 s) and 6,794 CPU-seconds on
that machine, against the first unit's 85.4 minutes for 9,985.

11.7 Review decks that did not run
----------------------------------
The inn-range review run stopped before simulating: its helper moves inn,
inp and vcal by finding each source's level in the calibration deck's text,
and vcal was written as 0.7999999999999999 (0.6 + 0.8 - 0.6), so "0.8" was
not found. The references are now written with six significant digits, so
the deck holds 0.8, and the run went through at every corner. The settling
run from y = avdd with both supplies up from 0 s stopped at its first time
point with a singular matrix inside the rhigh string, every other node
starting at 0 V under the full supplies. It was not mended, because the
state it starts from cannot arise (review runs, section 3).

12. Unit OTA against its budget lines
=====================================

The first unit (a pair of 2 x 1/20 um, 1/20 um NMOS diodes with 2:1 sinks
of 1/40 um, a plain PMOS mirror of 1/20 um and four-device cascode bias
stacks) missed three of the unit's budget lines. The attempts in 12.1 to
12.3 were copies of spice/ota.spice in a scratch tree, run by ``signoff sim
signoff/logvane.toml ota --schematic`` at tt, ss_cold and ff_hot, or at tt
over 20 seeds for the offset (2026-12-23). The unit was then redrawn as
12.4 describes, and 12.5 to 12.9 record what the new unit moved elsewhere.

12.1 DC gain
------------
At ff_hot the first unit's output conductance was set by its PMOS output
mirror, whose output resistance and gate capacitance both scale with its
length, so a longer mirror traded gain against the mirror pole.

.. list-table::
   :header-rows: 1

   * - unit
     - gain at tt / ss_cold / ff_hot
     - mirror pole at ff_hot
   * - first unit, xpd and xpo 1/20 um, cascodes 2/2 um
     - 74.1 / 76.1 / 68.1 dB
     - 192 kHz
   * - xpd and xpo 1/40 um
     - 75.7 / 77.7 / 69.5 dB
     - 96 kHz
   * - cascodes xcp and xcm 2/6 um
     - 74.0 / 75.8 / 68.0 dB
     - 191 kHz
   * - xpd and xpo 1/60 um
     - 76.6 / 78.5 / 70.5 dB
     - 57 kHz
   * - low-voltage cascode on the PMOS mirror (the unit as built)
     - 92.9 / 97.9 / 79.9 dB
     - 100 kHz

With the PMOS mirror cascoded, the first try left the gain at 64.5 dB at
ff_hot, because the NMOS sinks then set the output conductance: their
cascode gate stood only 0.18 V over their source, at the edge of
saturation. A longer vcn diode raised that to 0.2 V and more, and the
gain to 77 to 80 dB at ff_hot. The unit as built has 20 devices against
the first unit's 23, because each cascode bias branch is one long diode
and one long source instead of a four-device stack.

12.2 Linearity at four times the tail
-------------------------------------
A longer input pair runs at a larger overdrive, which makes gm flatter at
four times the tail, but it also raises the pair's inversion level at the
unit tail and lowers the exponent x of g against the tail current. The
DAC's rows need that exponent: with a 6-bit binary DAC on k0 units, the
first step is about x / k0 of g and the span is ((k0 + 63) / k0)^x, so
dac_step (1.4%), dac_span_low (0.73) and dac_span_high (1.21) hold
together only for x of about 0.57 and more. The first unit had x = 0.576
and met the three rows with margins of 0.01 to 0.02.

.. list-table::
   :header-rows: 1

   * - unit, with the new mirrors and cascodes
     - gm spread over +-100 mV at tt / ss_cold / ff_hot
     - x from 40 to 90 nA, tt
     - DAC rows
   * - pair 2 x 1/36 um, 2:3 mirror
     - 0.61 / 0.65 / 0.54%
     - 0.543
     - span_low 0.739, span_high 1.199 at ff_hot (k0 = 43), both missed
   * - pair 2 x 1/28 um, 3:5 mirror
     - 0.81 / 0.86 / 0.72%
     - 0.554
     - span_high 1.204 at k0 = 41 and 1.202 at k0 = 42, missed
   * - pair 2 x 1/20 um, 2:1 mirror
     - 1.17 / 1.24 / 1.04%
     - 0.569
     - span_high 1.209 at ff_hot (k0 = 43), missed
   * - pair 2 x 1/18 um, 2:1 mirror (the unit as built)
     - 1.31 / 1.39 / 1.16%
     - 0.574
     - step 1.383%, span_low 0.726, span_high 1.211, all met

So the line of 1% is out of reach while the same unit serves the DAC's
tunable integrators at the unit tail and Nb at four times it: the rows that
keep the calibration's range and step hold only where gm at four times the
tail spreads by 1.2% or more. The new mirrors took the spread from 1.35 to
1.41% down to 1.16 to 1.39% at the same exponent. Nb's DC burden enters
the highpass corner, which the section's rows hold in five DC states
(highpass_corner_dc_positive and its neighbours).

12.3 Offset
-----------

.. list-table::
   :header-rows: 1

   * - unit
     - offset over 20 seeds at tt
   * - first unit
     - 5.75 mV rms
   * - NMOS loads and sinks twice as wide
     - 5.17 mV rms
   * - PMOS mirror twice as wide
     - 5.68 mV rms
   * - input pair twice as wide
     - 4.31 mV rms
   * - the unit as built, NMOS mirror of 6/40 and 3/40 um
     - 4.13 mV sigma (schematic), 3.95 mV rms (extracted)

Each NMOS device carries 7 mV um of threshold mismatch in the kit's model,
and the mirror runs near weak inversion (gm/ID of 17.6), so its current
mismatch, referred through the pair's gm/ID of 6.4, sets most of the
offset. The unit as built puts 240 and 120 um2 in each diode and sink
against 20 and 40 um2 before. The g of the unit spreads 1.13% (schematic)
and 1.40% (extracted) over the same seeds, against 1.58% and 1.66% for the
first unit. 1 mV rms would need about 16 times the mirror's area again,
whose gate capacitance would bring the mirror pole under 10 kHz, into the
integrators' band.

12.4 The unit as built
----------------------
The unit keeps the first unit's tail and its 2:1 NMOS mirror, now of 6/40
and 3/40 um single-finger devices, with NMOS cascodes of 4/2 um. Its pair
is 2 x 1/18 um against 2 x 1/20 um before, which keeps g at 96 nS with the
new mirror and sets the exponent of 12.2.
The PMOS mirror is cascoded by two 2/2 um devices, with xpd's gate on
xpdc's drain, so td and to stand at the same voltage. Two branches at half
the tail bias the cascodes: a 1/40 um PMOS on vbias into a 1/30 um NMOS
diode for vcn, and a 1/30 um NMOS on vcn into a PMOS diode of 2 x 1/30 um
for vcp. The branches add 60 nA a unit at the unit tail, so the channel
draws 21.5 uW in the last trial at tt against 16.9 uW. The drawn unit is a
column of 42.1 by 77.4 um (3,257 um2 against 1,413 um2), because the long
mirror devices set its width, and the section grows from 0.127 to
0.189 mm2 (signoff run --only drc,lvs,pex of signoff/hp_section.toml,
clean).

12.5 First trial after the wait
-------------------------------
With the new unit the replica bench read its first trial 0.6 mV under the
later ones at ss_cold, 0.52 codes against the row's third of a code. A
scratch copy of the deck that saved caz showed the held offset at 0.71 mV
at the first trial's auto-zero against 0.055 mV at the later ones. The
unit powers up from cal in about 50 us, because its NMOS mirror's 1 pF of
gate on each side charges from 30 nA, so the wait's first auto-zero
periods were lost. With a wait of 9 periods in the bench the spread fell to
0.059 codes, and the search now waits 9 periods (done 0.12 ms later, 2.72
ms after en at tt).

12.6 Cr against the new unit
----------------------------
With Cr at 37.5 um the calibrated corner rose to 1035, 1027 and 1056 Hz at
tt, ss_cold and ff_hot (response bench, codes 30, 50 and 13). Three terms
of the equation had moved. The larger mirror delays the unit's output
current after the vs step, which the replica bench reads as a step of
-1.1 to -1.6 mV at release against about 0 mV before. The model bench
measured the integrators' capacitances as their poles see them at 10.06
and 9.98 pF, under the 10.25 pF taken from node parasitics before, and Cp
on vrep at 67 fF against the 110 fF estimated. The share of vs that reaches
the pair was 98.4%. With these terms Cr is 37.45 um square, and the corner
is 1017.7, 1012.6 and 1026.9 Hz at codes 27, 46 and 10 (response bench,
extracted unit and section, 2026-12-23). The search's loop ends one to
three codes above the model's calibration (code 25 at tt, 1001.5 Hz). At
the same code the transistors' ramp ends about one code under the model's,
and the lag, which the model leaves out, is about 0.7 of a code of that
(13.1). The rest is not found.

12.7 Replica bench stopped at ff_hot
------------------------------------
With the new unit the replica bench stopped with "timestep too small" on
inn at 203 us at ff_hot, during the bias block's start-up. Without its
chgtol=1e-16 it ran there, but stopped at 2.47 ms at ff_cold_high, the
crossing that the charge tolerance was added for (9.6). With the charge
tolerance and a ceiling of 1 us in place of 2 us it runs at the three
corners and the six crossings, at about twice the CPU time of the bench.

12.8 Highpass string length
---------------------------
The first try of the new unit, with a pair of 2 x 1/36 um, moved the
section's corner to 6.19, 7.16 and 8.53 Hz at ss_cold, tt and ff_hot, and a
string of 85 bars re-centred it. With the pair of 2 x 1/18 um the 85 bars
gave 6.82, 7.79 and 9.11 Hz (hp_section bench, extracted), above the
window's geometric middle, so the string keeps its 89 bars.

12.9 Section area
-----------------
The plan held the section to 0.04 mm2 with C over R. Three layouts were
drawn by layout/hp_section.py or a scratch copy of it. With the first unit
the section took 0.127 mm2, and with the unit as built 0.189 mm2 (422.5 by
446.7 um, DRC and LVS clean). A scratch copy without the dummy columns and
rows took 0.149 mm2 by its bounding box, and was not checked or taken,
because the dummies keep the edge units' surroundings like the inner ones'.
The 21 units alone take 0.068 mm2 and the ten MIM plates 0.033 mm2, so the
line cannot hold them even with the MIM over the units.

13. Model, search and flow
==========================

13.1 Model's code under the search's
------------------------------------
The model calibrated to code 25, 42 and 10 at tt, ss_cold and ff_hot with
the first unit, where the search's loop reached 26, 44 and 10, and to 25,
43 and 9 against 27, 46 and 10 with the unit of section 12 (CI run of
1aa7365). model_agreement compared the lowpass at the model's own code, so
no term of the model's calibration could move it: with five ramp periods in
place of six the model's code moved from 26 to 50 and the row still read
about 0.02%.

A saved loop run at tt showed the cause. At code 27 vrep stood 0.61 mV over
vcal at the strobe, and the comparator still read it as low, although its
bench trips at 0.1 mV. Its preamplifier follows the ramp with a delay of
0.83 us (two 1.25 Mohm stages, the second loaded by its 0.4 pF hold
capacitors), so at 1.09 mV/us it decides on vrep as it stood 0.9 mV
earlier. The same run's ramp, read against a straight line, showed three
terms that the model left out as well: the reset switch steps vrep by about
+0.9 mV at release, the unit's current lags the vs step by about 2.3 us
(-b/g of its transconductance at 10 kHz), and the auto-zero leaves about
-40 uV at the unit's input.

The model now takes each term from a block run of its own bench: the
preamplifier's delay from its phase at 10 kHz, the lag at each DAC code
from the search unit's b and g, and the release step and residual from a
trial with vcal at inn. With them the model calibrates to 27, 45 and 10
against the loop's 27, 46 and 10. Its ramp at the loop's code lies 0.18,
0.07 and 0.03 codes from the transistors', and its calibrated corner
1018.0, 1006.8 and 1027.1 Hz lies 0.03, 0.58 and 0.03% from theirs (model
bench in the CI run of 3c3ce4a, extracted section and unit). At
ss_cold the transistors' ramp at code 46 ends 0.08 mV over the model's
threshold and the loop still kept the code, so there the two stand one
code apart. Cr's equation (9.4 and 12.6) leaves the
preamplifier's delay and the residual out, which is part of why the
calibrated corner sits 1 to 3% over 1 kHz.

13.2 Highpass corner against its formula
----------------------------------------
The formula of the architecture holds with g_a as the whole Na group's
transconductance. g_a R then measures 104 to 107 at the three corners,
against the 50 that the architecture gives. The formula reads about 2.5%
above the model's full nodal result (7.53 against 7.35 Hz at tt), mostly
from the extracted capacitance on y and hp, so the model uses the nodal
result.

13.3 Capacitance on vrep
------------------------
The replica's Cr was sized with about 110 fF of parasitics on vrep. The
model bench measures 59 to 76 fF over the three corners, with the
comparator's input averaged over the ramp (6 to 43 fF along it). The
difference is 2% of Cr and 2 to 3% of the replica's ramp, which the
calibrated corners (1006 to 1016 Hz in the CI run of 214bf5e) carry.

13.4 Search against the plan's sequence
---------------------------------------
The plan's calibration section gives 2 reset, 12 integrate and 1 strobe
periods, vs = (vcal - inn)/16 and a wait of 16 periods, 108 in all. The
search as built waits 9 periods (12.5) and runs six trials of 12 (81
periods after the synchronised ready), with vs = (vcal - inn)/8 (9.1 and 9.3). The
search's testbench holds the sequence as built, in the datasheet's
table. Two details differ from the plan's words as well:

* az is low in the first period of the wait, because the sequencer reads the
  synchronised ready one edge after cal and yrel rise. Raising az on that
  edge would put it on the edge that gear stopped on (9.6), so the wait
  auto-zeroes for eight periods, and the RTL's comment now says so.
* A fall of ready after done restarts the search, where the plan held the
  code until en falls. ready falls only when a bias core loses its current,
  and the code found before then no longer holds, so the search keeps this.
  The testbench drops ready in each period of the wait, during the trials
  and zero to thirty periods after done, and checks each restart against
  its reference sequence.

13.5 Reset test on the gates
----------------------------
Icarus refuses the kit's Verilog cell models' specify blocks unless it is
run with -gno-specify, so the gate-level reset test runs without their
timing. The test judges values, so no check depends on it.

13.6 Flow of the search
-----------------------
The platform's KLayout deck, run on the block alone, reports one error for
each global density rule of Activ, GatPoly and the metals. Those rules apply
to the die with its fill, so the flow's DRC runs with the density rules off,
and every other rule is clean. With pins on the east and west edges, the
clk pin sat beside the power ring's via stacks and left one Metal3 spacing
error that held detailed routing for 25 iterations, so the pins are placed
on the north and south edges.

14. Honest figures of the benches
=================================

14.1 THD record and the highpass's own mode
-------------------------------------------
The thd bench starts its sine at the phase at which a first-order highpass
at 8 Hz is already in its steady state, and it settles for one period. The
drawn section's corner is 7.4, 6.5 and 8.7 Hz at tt, ss_cold and ff_hot,
so the section's own mode is still present at the window's start, 203 to
206 uV at ss_cold. Because only the mean was removed, the mode leaked into
every harmonic bin, and every state at ss_cold read -59.5 to -59.7 dB (thd
bench before the fit, extracted section and unit, 2026-12-23). The measurement now fits a
constant, one decaying exponential and the harmonics by least squares,
with the time constant found by the fit. At ss_cold the states then read
-75.4 to -76.7 dB, and the fitted corners come out at 6.52 to 6.54 Hz (CI
run of 3c3ce4a).
Records run on to seven periods, after the mode had decayed, read within
0.2 dB of the fit at ss_cold, tt and two mismatch seeds. Settling five time
constants instead would have cost 7 to 55 CPU-seconds more for each state,
and the fit costs 0.27 CPU-seconds for each corner. The mean-only reading
could also read too well: in one seed the mode partly cancelled the second
harmonic and the old figure was 1.5 dB better than the settled record's.

14.2 Clock edges seen late by the search
----------------------------------------
In a calibration transient with en low for 1 ms after done and a second
enable, the second search at tt ended at code 25 against 27 for the first.
The search's input bridge reads the clock only at the simulator's time
points, so it registered the 5 us clock edges 0.02 to 2.4 us after their
dvdd/2 crossings. The replica's ramp between the reset and strobe edges
then lasted from 180.9 to 185.1 us against 183.1 us, up to 0.7 of a code.
With a clock corner 1 ns after each crossing, every ramp lasted 183.105 us,
and both searches read the same level at each code within 0.05 mV and
ended at code 27 (scratch copies of the calibration bench's duty-cycle
deck at tt, extracted section and unit). Every calibration deck now uses
that clock, and in the CI run of 3c3ce4a the calibration bench's four
sequences and its re-enables ended at one code at each corner, where the
four had spread by up to two codes in the CI run of 1aa7365. A first search took 7,397 time points against 6,970 with the
plain pulse. The channel, power and powerdown decks keep their own pulse
clocks, which are not corrected.

14.3 Timestep too small after pauses of the transient
-----------------------------------------------------
The first duty-cycle deck made en's power-downs by altering pulse sources
while the transient was paused at each done. At tt, gear stopped with
"timestep too small" 0.81 ms after the second enable, on a code bit's
shifter where the first trial ends. The charge-tolerance rerun stopped
0.82 ms after the third enable, and backward Euler stopped in the first
search. The same en written as a fixed PWL, with no pause, ran through in
gear. The deck now makes en in the circuit: XSPICE logic on done takes en
low 20 us after done and high again 1 ms after done falls, and the
transient pauses only after the last done. At tt, ss_cold and ff_hot it
ran in gear with no rerun and ended at the same code on all three enables.

14.4 Channel settling after done
--------------------------------
hp is released at done, and the output's 25.5 Hz amplitude then settles
with the highpass's time constant. The channel bench prints the time after
done from which every one-period window's amplitude stays within 1% of the
record's last two periods, counted at the window's end: 103.9, 139.5 and
101.5 ms at tt, ss_cold and ff_hot (channel bench in the CI run of 3c3ce4a,
extracted section and unit). At ss_cold that leaves about 20 ms of the 160 ms record,
and the gain is read from a window that starts 79 ms after done, before the
output has settled within 1%.
