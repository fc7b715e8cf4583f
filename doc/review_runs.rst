.. ----------------------------------------------------------------------------
.. review_runs.rst     Runs that cover the design review's findings
.. ----------------------------------------------------------------------------

====================
Logvane review runs
====================

These runs cover the findings of the design review that need a long or
repeated simulation, so they stay outside CI. Each is a make target that
calls ``signoff sim`` on a bench of ``crossings/review.toml``, which includes
the sign-off configuration and adds the review benches and their stretch
rows. That configuration lives outside ``signoff/``, so CI never runs it,
and its rows gate nothing. The first runs of sections 1 to 5 are schematic
simulations with estimated wire loads, with the search in d_cosim, made on
2026-12-22. The unit OTA's own wire loads were removed from its schematic
for its layout shortly after the first run (R11) started, so only that run
has them. Those runs came before the replica's Cr was trimmed from 37.5 um
to 36.5 um for the drawn unit (design notes, section 6.5), so their codes
are those of the earlier Cr. The later runs name their design, netlists
and date.

The THD end states over seeds (section 7) were rerun on the unit with the
cascoded output mirror (design notes, section 12). Every other run below
was made on the first unit OTA and was not rerun on the unit as built,
which changed the unit's g, offset and mismatch, the search's wait and Cr,
so their codes and corners describe the earlier design.

1. Calibration over 20 seeds at ss_cold (R11)
=============================================

``make review-seeds`` runs ``signoff sim crossings/review.toml review_seeds
--corner ss_cold --samples 20 -j 2``. Each sample is the calibration bench's
settled sequence (supplies up, then en) with the kit's mismatch models under
the fixed seed of its number. It took 33 minutes on 2 cores (66 CPU
minutes). The table gives the code that each seed calibrated to.

.. list-table::
   :header-rows: 1

   * - seed
     - code
     - seed
     - code
     - seed
     - code
     - seed
     - code
   * - 1
     - 59
     - 6
     - 49
     - 11
     - 59
     - 16
     - failed
   * - 2
     - 63
     - 7
     - 48
     - 12
     - failed
     - 17
     - 38
   * - 3
     - 56
     - 8
     - 63
     - 13
     - 56
     - 18
     - 62
   * - 4
     - 63
     - 9
     - 60
     - 14
     - 51
     - 19
     - 57
   * - 5
     - 63
     - 10
     - 49
     - 15
     - 52
     - 20
     - 56

The 18 samples that finished gave codes from 38 to 63, a mean of 55.8 and a
standard deviation of 6.8 codes, about 9% of g. Without mismatch the code is
56 at ss_cold. Four samples (seeds 2, 4, 5 and 8) ended at code 63, the top
of the DAC, so the search ran out of range there and their lowpass corner
was not brought to the target; one more ended at 62. The finding is
therefore not closed: at ss_cold the span of k0 = 44 leaves 7 codes above
the typical setting, against a mismatch spread of about 7 codes rms. The
spread comes from the tail current and not from the replica, because the
replica's residual offset moves by less than 0.6% over 20 seeds (section 4).
done rose 3.35 ms after en in every finished sample.

Seeds 12 and 16 stopped with "timestep too small" at 128 us and 130 us, on
node inn, during the bias start-up and before any figure, although the
calibration deck now ramps inn, vcal and inp with avdd. R16 is therefore
not closed either.

2. Calibration at the ends of the inn range (R1)
================================================

``make review-inn`` runs ``signoff sim crossings/review.toml review_inn
--corner tt,ss_cold,ff_hot``. The bench runs the settled calibration
sequence twice, with inn, inp and vcal moved together to inn = 0.5 V and to
inn = 0.7 V, so that vcal stays 200 mV above inn.

It took 16.6 CPU minutes. The table gives the code at each end of the
range beside the code at inn = 0.6 V from the sign-off run of the README's
results section.

.. list-table::
   :header-rows: 1

   * - corner
     - inn = 0.5 V
     - inn = 0.6 V (sign-off)
     - inn = 0.7 V
   * - tt
     - 32
     - 32
     - 33
   * - ss_cold
     - 51
     - 56
     - failed
   * - ff_hot
     - 15
     - 15
     - 15

done rose 3.35 ms after en in every run that finished. At ss_cold the run
at inn = 0.7 V stopped with "timestep too small" at 116 us, during the bias
start-up, without mismatch, so the bench printed no figure for that corner.
The code 51 at inn = 0.5 V is read from the same run's log, which
finished before the failed one. The code moves by at most one step at tt
and ff_hot. At ss_cold, inn = 0.5 V takes 5 codes (about 7% of g) off the
code, because the replica unit and the integrator units share the tail
and the common-mode level; the lowpass corner at that code was not run, so
whether the main units follow the replica there is not shown. The residual
offset, which R1 is also about, is measured by the replica bench in
section 4.

The bench was run again on 2026-12-23 on the design as it now stands, with
the calibration at reltol=1e-4 and its reruns on "timestep too small"
(``signoff sim crossings/review.toml review_inn --corner ss_cold``, then
``--corner tt,ff_hot``, extracted section and unit, the rest schematic).
Every case finished, none needed a rerun, and the ends of the range gave
the code of inn = 0.6 V at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - inn = 0.5 V
     - inn = 0.7 V
     - done after en
   * - tt
     - 26
     - 26
     - 2.590 and 2.590 ms
   * - ss_cold
     - 44
     - 44
     - 2.561 and 2.561 ms
   * - ff_hot
     - 10
     - 10
     - 2.592 and 2.590 ms

3. Settling of node y from either rail (R6)
===========================================

``make review-settle`` runs ``signoff sim crossings/review.toml
review_settle --corner ss_cold``. The bench runs the whole channel with its
search from power-up, with node y of the highpass section
(``xdut.xchannel.xhp.y``) started by ``.ic`` at 0 V and then at avdd
(3.0 V), and prints y 1 us after the start and hp - inn 1 ms after done. It
took 10.6 CPU minutes for both transients.

.. list-table::
   :header-rows: 1

   * - start of y
     - y at 1 us
     - done after en
     - hp - inn at done
     - hp - inn at done + 1 ms
     - y - inn at done
   * - 0 V
     - 0.066 V
     - 3.35 ms
     - 15 uV
     - 26 uV
     - 2.30 mV
   * - 3.0 V
     - 0.218 V
     - 3.35 ms
     - 15 uV
     - 26 uV
     - 2.30 mV

hp is settled to within 26 uV of inn 1 ms after done from both starts,
where the finding had predicted 230 ms of settling, and both starts give
the same figures at done to the printed digits. The run does not fully test
the finding, though. Every node of the calibration deck starts at 0 V and
the supplies rise over 10 us, so a y held at 3.0 V while avdd is still near
0 V discharges through the junctions on y within the first microsecond.
The case of y at avdd with the supply already up, before en, is therefore
not covered by that run.

The bench was run again on 2026-12-23 (``signoff sim crossings/review.toml
review_settle --corner ss_cold``, extracted section and unit, the rest
schematic), with the start from avdd now taking both supplies up at 0 s.
From y = 0 V, y was 0.067 V after 1 us, done rose 2.559 ms after en, and
hp - inn was 1.25 mV at done and 63 uV 1 ms after it, with y - inn 3.32 mV
at done. The start from avdd with the supplies up stopped at its first
time point ("timestep too small", a singular matrix inside the rhigh
string), because every other node starts at 0 V under the full supplies.

That case cannot arise in the channel, though. While yrel is low, a
transmission gate on avdd ties y to hp (spice/hp_section.spice), and a
second one ties hp to inn while hprel is low. So with avdd up and the
channel down, y sits at hp, and it leaves hp only after ready, driven by
Nb. A rail can hold y only while avdd itself is too low to turn the gates
on, which is the ramp that the first run covers. The finding is closed by
the two runs and this.

4. Replica residual offset in the search's timing
=================================================

The replica bench (``benches/replica.sp``, a bench of the sign-off
configuration) runs the replica block with its tail from the bias block and
the DAC at code 32, with the comparator on vrep and vcal as its load, and
with cal, az and rst driven through the up shifters from 1.2 V sources
(1 kohm, 10 ns edges) in the search's sequence: 16 wait periods with az and
rst high, then six trials of one az period, one more reset period, twelve
integrate periods and the strobe period, at 32.768 kHz. vcal equals inn
through the six trials, so vs is zero and the ramp on vrep is the residual
offset times g N T / Cr. The slope of each ramp is read over the last eleven
integrate periods, away from the reset switch's charge step. A seventh trial
with vcal 200 mV above inn gives g N T / Cr itself, so residual_uv is the
offset at the unit's input that gives the measured ramp. residual_uv is the
largest of the six trials, which is always the last. The comparator is never
strobed in this bench, because decisions near balance stopped 5 of 13 first
mismatch samples with "timestep too small" on inn.

The table gives the residual at the three sign-off corners, from
``signoff sim signoff/logvane.toml ota dac bias replica --corner
tt,ss_cold,ff_hot -j 1`` (3.2 CPU minutes for the four benches), without
mismatch. The budget line is 60 uV.

.. list-table::
   :header-rows: 1

   * - corner
     - first trial
     - last trial (residual_uv)
     - g N T / Cr at code 32
   * - tt
     - 507 uV
     - 620 uV
     - 15.8
   * - ss_cold
     - 354 uV
     - 466 uV
     - 13.8
   * - ff_hot
     - 738 uV
     - 847 uV
     - 18.1

Over 20 fixed seeds at tt (``signoff sim crossings/review.toml replica
--corner tt --samples 20 -j 1``, 10.9 CPU minutes), the residual lay between
601 and 691 uV, with a mean of 639 uV and a standard deviation of 21 uV.
g N T / Cr at code 32 lay between 13.0 and 17.8 (standard deviation 8%),
which is the tail current's mismatch that the search takes out.

The residual is mostly systematic: its spread over 20 seeds is 21 uV
against a mean of 639 uV. It is about ten times the 60 uV budget line at
every corner and grows from ss_cold to ff_hot. Its size fits the channel
charge of the auto-zero switch left on the 2 pF hold capacitor (1.2 fC
gives 0.6 mV), but this run does not isolate the cause. The first trial,
after the long auto-zero of the wait, has about 100 uV less than the later
ones. Because the residual is systematic, the trim of Cr in the design
notes (section 3.4) absorbed most of it at the three corners, where the
calibrated corner lands within 1%. No circuit was changed.

5. Unit offset over 20 seeds
============================

The ota bench (``benches/ota.sp``) holds the unit's output at inm = 0.6 V,
sweeps inp through 1 kohm at a 60 nA tail, and prints the input at which the
output current is zero as vos_mv. ``signoff sim signoff/logvane.toml ota
--corner tt --samples 20 -j 2`` (8 s) gave the offsets below, in mV.

.. list-table::
   :header-rows: 1

   * - seed
     - vos_mv
     - seed
     - vos_mv
     - seed
     - vos_mv
     - seed
     - vos_mv
   * - 1
     - 0.46
     - 6
     - 2.69
     - 11
     - -12.80
     - 16
     - -0.06
   * - 2
     - -3.12
     - 7
     - 6.43
     - 12
     - 5.99
     - 17
     - -3.67
   * - 3
     - 0.41
     - 8
     - 10.32
     - 13
     - -0.77
     - 18
     - 7.71
   * - 4
     - -8.49
     - 9
     - -4.16
     - 14
     - 1.90
     - 19
     - -5.68
   * - 5
     - 5.81
     - 10
     - -0.99
     - 15
     - 2.68
     - 20
     - -7.50

The rms over the 20 seeds is 5.75 mV (standard deviation 5.90 mV, mean
-0.14 mV). That agrees with the estimate of about 6 mV rms from the kit's
mismatch figures and misses the architecture's budget of 1 mV rms by a
factor of six. The replica is auto-zeroed, so its own offset reaches the
calibration only through the residual of section 4. The highpass section
takes the Na and Nb offsets on node y, so hp stays at inn. The offsets of the other units move DC levels on y, lp and out;
their effect on headroom under mismatch is not measured here.

6. Calibration over seeds at ss_cold and ff_hot (R20)
=====================================================

``make review-seeds`` runs ``signoff sim crossings/review.toml review_seeds
--corner ss_cold,ff_hot --samples 20``. Each sample is the calibration
bench's settled sequence under the fixed seed of its number, followed by the
response bench's AC run at the calibrated code, so it prints the code, the
done time and the calibrated lowpass corner. The stretch rows
review_seeds_code (codes 1 to 62) and review_seeds_lowpass (950 to 1050 Hz)
hold each sample.

The run of 2026-12-23 (build/review/seeds, ``-j 7``, 39 minutes of wall
time) used the design of commit 4f50eb4 (resized bias core, replica with Cr
from its equation; extracted section and unit, the rest schematic) with the
benches of design notes, section 9.9 (held decks from their operating point,
5 us clock edges). All 40 samples finished. 13 of the 40 calibrations
stopped with "timestep too small" in gear and ran through with chgtol=1e-16;
no held deck needed its settled fallback. The run took 13,597 CPU-seconds
of ngspice, 4,822 of them in the 13 reruns. The table below was written by
``tools/review_table.py build/review/seeds/spec/review_seeds --corners
ss_cold,ff_hot`` from the run's logs.

.. list-table::
   :header-rows: 1

   * - corner
     - seed
     - code
     - done after en
     - lowpass corner
   * - ss_cold
     - 1
     - 46
     - 2.559 ms
     - 1002.9 Hz
   * - ss_cold
     - 2
     - 48
     - 2.560 ms
     - 1016.9 Hz
   * - ss_cold
     - 3
     - 44
     - 2.562 ms
     - 970.4 Hz
   * - ss_cold
     - 4
     - 48
     - 2.559 ms
     - 1029.1 Hz
   * - ss_cold
     - 5
     - 42
     - 2.591 ms
     - 984.2 Hz
   * - ss_cold
     - 6
     - 43
     - 2.561 ms
     - 1017.4 Hz
   * - ss_cold
     - 7
     - 42
     - 2.560 ms
     - 1007.7 Hz
   * - ss_cold
     - 8
     - 45
     - 2.560 ms
     - 1005.5 Hz
   * - ss_cold
     - 9
     - 45
     - 2.590 ms
     - 1006.3 Hz
   * - ss_cold
     - 10
     - 40
     - 2.592 ms
     - 976.3 Hz
   * - ss_cold
     - 11
     - 45
     - 2.561 ms
     - 1003.7 Hz
   * - ss_cold
     - 12
     - 41
     - 2.560 ms
     - 984.7 Hz
   * - ss_cold
     - 13
     - 40
     - 2.562 ms
     - 1006.7 Hz
   * - ss_cold
     - 14
     - 47
     - 2.592 ms
     - 1004.4 Hz
   * - ss_cold
     - 15
     - 43
     - 2.592 ms
     - 990.2 Hz
   * - ss_cold
     - 16
     - 45
     - 2.562 ms
     - 1003.2 Hz
   * - ss_cold
     - 17
     - 44
     - 2.590 ms
     - 1025.7 Hz
   * - ss_cold
     - 18
     - 44
     - 2.590 ms
     - 995.5 Hz
   * - ss_cold
     - 19
     - 48
     - 2.560 ms
     - 1003.9 Hz
   * - ss_cold
     - 20
     - 38
     - 2.560 ms
     - 967.9 Hz
   * - ff_hot
     - 1
     - 10
     - 2.560 ms
     - 1009.1 Hz
   * - ff_hot
     - 2
     - 13
     - 2.590 ms
     - 1042.1 Hz
   * - ff_hot
     - 3
     - 10
     - 2.592 ms
     - 985.2 Hz
   * - ff_hot
     - 4
     - 12
     - 2.592 ms
     - 1043.2 Hz
   * - ff_hot
     - 5
     - 9
     - 2.592 ms
     - 1002.1 Hz
   * - ff_hot
     - 6
     - 9
     - 2.590 ms
     - 1022.9 Hz
   * - ff_hot
     - 7
     - 10
     - 2.592 ms
     - 1034.7 Hz
   * - ff_hot
     - 8
     - 11
     - 2.591 ms
     - 1024.4 Hz
   * - ff_hot
     - 9
     - 11
     - 2.590 ms
     - 1024.5 Hz
   * - ff_hot
     - 10
     - 9
     - 2.592 ms
     - 1002.4 Hz
   * - ff_hot
     - 11
     - 12
     - 2.592 ms
     - 1033.8 Hz
   * - ff_hot
     - 12
     - 9
     - 2.590 ms
     - 1005.8 Hz
   * - ff_hot
     - 13
     - 9
     - 2.561 ms
     - 1028.8 Hz
   * - ff_hot
     - 14
     - 12
     - 2.592 ms
     - 1024.1 Hz
   * - ff_hot
     - 15
     - 10
     - 2.590 ms
     - 1010.3 Hz
   * - ff_hot
     - 16
     - 12
     - 2.591 ms
     - 1030.9 Hz
   * - ff_hot
     - 17
     - 11
     - 2.592 ms
     - 1048.1 Hz
   * - ff_hot
     - 18
     - 10
     - 2.592 ms
     - 1006.4 Hz
   * - ff_hot
     - 19
     - 13
     - 2.592 ms
     - 1025.8 Hz
   * - ff_hot
     - 20
     - 7
     - 2.590 ms
     - 989.6 Hz

At ss_cold the codes ran from 38 to 48 and the corner from 967.9 to 1029.1
Hz. At ff_hot the codes ran from 7 to 13 and the corner from 985.2 to 1048.1
Hz. No sample ended at code 0 or 63, and every sample is within 950 to
1050 Hz; the closest is ff_hot seed 17 at 1048.1 Hz. Without mismatch the
code is 44 at ss_cold and 10 at ff_hot (sign-off), and the crossings run
from code 8 (ff_cold_high) to 47 (ss_hot_low), about 10% of g inside either
end of the DAC.

An earlier run of the same design with 10 ns clock edges and settled held
decks finished 24 of these samples before it was stopped for time. Against
it, 10 of the 24 samples ended one code apart and ss_cold seed 1 two codes
apart (44 and 990.5 Hz then, 46 and 1002.9 Hz now), so the search's last
decisions at these seeds sit within the simulator's step-to-step
differences (design notes, section 10.4).

7. THD end states over seeds at tt (R22)
========================================

``make review-thd-seeds`` runs ``signoff sim crossings/review.toml
review_thd_seeds --corner tt --samples 20``, the thd bench's two end states
(inn = 0.5 V with -5 mV, inn = 0.7 V with +5 mV) under each seed, printing
THD and the lowest and highest y, lp and out. The stretch rows
review_thd_seeds_lo and review_thd_seeds_hi hold each THD at -40 dB.

The run on the unit as built was made on 2026-12-23 with ``signoff sim -j 2
--out /work/scratch/runs/thd_seeds crossings/review.toml review_thd_seeds
--corner tt --samples 20``, on the tree just before commit 3c3ce4a with that
commit's THD measurement, which fits the highpass section's decaying mode
out beside the harmonics (design notes, section 14.1). The section and the
unit were extracted and every other block was its schematic. All 20
samples finished, none with a rerun. The run took about 23 minutes of wall
time by its files' times, and its CPU time was not recorded. The table
below was written by ``tools/review_table.py`` from each sample's
command.log. The lowest and highest levels are against vss, "lowest
against 0.5 V" is the lowest of y, lp and out less the unit's 0.5 V output
floor, and the mode is the decaying term that the fit took out of out -
inn, at the start of the two periods read.

.. list-table::
   :header-rows: 1

   * - corner
     - seed
     - code
     - THD at 0.5 V
     - lowest y
     - lowest lp
     - lowest out
     - lowest against 0.5 V
     - mode at 0.5 V
     - THD at 0.7 V
     - highest y
     - highest lp
     - highest out
     - mode at 0.7 V
   * - tt
     - 1
     - 26
     - -61.6 dB
     - 0.443 V
     - 0.495 V
     - 0.491 V
     - -57 mV
     - -37.2 uV
     - -64.4 dB
     - 0.755 V
     - 0.733 V
     - 0.729 V
     - -37.9 uV
   * - tt
     - 2
     - 29
     - -62.1 dB
     - 0.425 V
     - 0.495 V
     - 0.489 V
     - -75 mV
     - 93.7 uV
     - -65.2 dB
     - 0.752 V
     - 0.733 V
     - 0.727 V
     - 89.9 uV
   * - tt
     - 3
     - 31
     - -69.1 dB
     - 0.443 V
     - 0.471 V
     - 0.468 V
     - -57 mV
     - 48.6 uV
     - -64.8 dB
     - 0.765 V
     - 0.709 V
     - 0.706 V
     - 49.3 uV
   * - tt
     - 4
     - 28
     - -71.9 dB
     - 0.429 V
     - 0.477 V
     - 0.478 V
     - -71 mV
     - 84.0 uV
     - -66.5 dB
     - 0.755 V
     - 0.715 V
     - 0.716 V
     - 81.3 uV
   * - tt
     - 5
     - 29
     - -67.2 dB
     - 0.450 V
     - 0.490 V
     - 0.487 V
     - -50 mV
     - 37.1 uV
     - -72.8 dB
     - 0.771 V
     - 0.728 V
     - 0.725 V
     - 38.5 uV
   * - tt
     - 6
     - 28
     - -69.2 dB
     - 0.427 V
     - 0.484 V
     - 0.481 V
     - -73 mV
     - 123.9 uV
     - -75.5 dB
     - 0.758 V
     - 0.722 V
     - 0.720 V
     - 120.9 uV
   * - tt
     - 7
     - 22
     - -61.8 dB
     - 0.441 V
     - 0.492 V
     - 0.492 V
     - -59 mV
     - 49.9 uV
     - -64.7 dB
     - 0.764 V
     - 0.730 V
     - 0.730 V
     - 49.4 uV
   * - tt
     - 8
     - 31
     - -70.1 dB
     - 0.457 V
     - 0.486 V
     - 0.487 V
     - -43 mV
     - 30.4 uV
     - -76.4 dB
     - 0.778 V
     - 0.724 V
     - 0.725 V
     - 33.5 uV
   * - tt
     - 9
     - 31
     - -65.6 dB
     - 0.444 V
     - 0.494 V
     - 0.488 V
     - -56 mV
     - 80.0 uV
     - -70.4 dB
     - 0.770 V
     - 0.732 V
     - 0.726 V
     - 81.4 uV
   * - tt
     - 10
     - 27
     - -66.0 dB
     - 0.455 V
     - 0.488 V
     - 0.483 V
     - -45 mV
     - 4.0 uV
     - -70.7 dB
     - 0.773 V
     - 0.725 V
     - 0.721 V
     - 6.1 uV
   * - tt
     - 11
     - 29
     - -62.7 dB
     - 0.449 V
     - 0.493 V
     - 0.491 V
     - -51 mV
     - 47.7 uV
     - -66.0 dB
     - 0.772 V
     - 0.731 V
     - 0.728 V
     - 48.8 uV
   * - tt
     - 12
     - 29
     - -76.7 dB
     - 0.441 V
     - 0.480 V
     - 0.481 V
     - -59 mV
     - 46.5 uV
     - -71.7 dB
     - 0.763 V
     - 0.718 V
     - 0.719 V
     - 47.6 uV
   * - tt
     - 13
     - 22
     - -60.0 dB
     - 0.431 V
     - 0.501 V
     - 0.500 V
     - -69 mV
     - 67.9 uV
     - -62.3 dB
     - 0.756 V
     - 0.740 V
     - 0.739 V
     - 65.8 uV
   * - tt
     - 14
     - 28
     - -76.2 dB
     - 0.452 V
     - 0.478 V
     - 0.486 V
     - -48 mV
     - 129.4 uV
     - -69.7 dB
     - 0.784 V
     - 0.716 V
     - 0.724 V
     - 132.7 uV
   * - tt
     - 15
     - 29
     - -75.1 dB
     - 0.433 V
     - 0.482 V
     - 0.483 V
     - -67 mV
     - 36.7 uV
     - -74.6 dB
     - 0.754 V
     - 0.720 V
     - 0.720 V
     - 34.4 uV
   * - tt
     - 16
     - 27
     - -70.9 dB
     - 0.439 V
     - 0.472 V
     - 0.470 V
     - -61 mV
     - 16.5 uV
     - -66.1 dB
     - 0.758 V
     - 0.709 V
     - 0.708 V
     - 15.9 uV
   * - tt
     - 17
     - 25
     - -70.7 dB
     - 0.426 V
     - 0.482 V
     - 0.481 V
     - -74 mV
     - 23.7 uV
     - -76.7 dB
     - 0.746 V
     - 0.720 V
     - 0.718 V
     - 21.1 uV
   * - tt
     - 18
     - 28
     - -60.8 dB
     - 0.440 V
     - 0.495 V
     - 0.494 V
     - -60 mV
     - 88.4 uV
     - -63.3 dB
     - 0.767 V
     - 0.734 V
     - 0.732 V
     - 88.1 uV
   * - tt
     - 19
     - 30
     - -68.4 dB
     - 0.449 V
     - 0.488 V
     - 0.488 V
     - -51 mV
     - 21.8 uV
     - -74.9 dB
     - 0.769 V
     - 0.725 V
     - 0.725 V
     - 22.5 uV
   * - tt
     - 20
     - 24
     - -64.9 dB
     - 0.433 V
     - 0.488 V
     - 0.490 V
     - -67 mV
     - 27.4 uV
     - -69.2 dB
     - 0.753 V
     - 0.724 V
     - 0.727 V
     - 25.1 uV

No sample came over the -40 dB limit. THD stayed at -60.0 dB or better at
inn = 0.5 V and -62.3 dB or better at inn = 0.7 V, so no circuit change was
made. The worst, -60.0 dB at inn = 0.5 V in seed 13 (code 22), is real
second harmonic. The bench's fit, run again on that sample's saved record,
gives the second harmonic at -60.1 dB and the third at -75.9 dB, with
67.9 uV of mode taken out. At inn = 0.5 V every sample drove y under the
unit's output floor, by 43 to 75 mV (y from 0.425 to 0.457 V), and lp fell
to 0.471 to 0.501 V and out to 0.468 to 0.500 V. At inn = 0.7 V the lowest of y, lp and out stayed 168 to
200 mV over the floor. Without mismatch the worst of the thd bench's five
states at tt is -72.9 dB (CI run of 3c3ce4a, extracted section and unit).

The first run of this bench, on the first unit with the design of commit
4f50eb4 and the mean taken out of the record in place of the fit, gave
-55.8 dB or better at inn = 0.5 V and -57.3 dB or better at inn = 0.7 V,
with y 33 to 88 mV under the floor (build/review/thd_seeds, 2026-12-23,
extracted section and unit). It was not repeated with the fit.

8. Sequences on the whole top (R21)
===================================

``make review-whole`` runs the calibration bench's avdd-ramp and en-pulse
sequences on the search's loop and on the whole top at ss_cold and ff_hot.
The run of 2026-12-23 (build/review/whole, 19 minutes of wall time, 2,275
CPU-seconds of ngspice) used the design of commit 4f50eb4 with the benches
of design notes, section 9.9; extracted section and unit, the rest
schematic. No run was rerun.

.. list-table::
   :header-rows: 1

   * - corner
     - sequence
     - code, loop
     - code, whole top
     - done after en, loop
     - done after en, whole top
   * - ss_cold
     - avdd last
     - 45
     - 44
     - 2.511 ms
     - 2.510 ms
   * - ss_cold
     - en pulse
     - 42
     - 43
     - 2.475 ms
     - 2.474 ms
   * - ff_hot
     - avdd last
     - 11
     - 9
     - 2.481 ms
     - 2.480 ms
   * - ff_hot
     - en pulse
     - 10
     - 10
     - 2.536 ms
     - 2.536 ms

Done came at the same time on both netlists, within 1 us. The codes agreed
in one case of four, one apart in two and two apart in one (ff_hot, avdd
last: 11 on the loop, 9 on the whole top). Without mismatch the sign-off's
codes are 44 at ss_cold and 10 at ff_hot. A code is about 1.4% of g, so the
whole top's lowpass corner stays within about 3% of the loop's; the spread
is of the kind that design notes, section 10.4, records between runs.

9. Model records
================

``make model-records`` runs the model bench at tt, ss_cold and ff_hot
(``signoff sim signoff/logvane.toml model``, extracted section and unit,
the rest schematic), then model/records.py on each corner's parameter file,
writing its tables into build/model/records/. It ran on 2026-12-23 in
about 2.5 CPU minutes for the bench and 3 for the records. Every figure
below is the model's.

.. list-table::
   :header-rows: 1

   * - record
     - tt
     - ss_cold
     - ff_hot
   * - model's calibrated code
     - 25
     - 42
     - 10
   * - input peak at -40 dB THD, 25.5 Hz, inp - inn at 0 mV DC
     - 38.6 mV
     - 38.6 mV
     - 40.9 mV
   * - the same at -5 and +5 mV DC
     - 38.2 and 38.8 mV
     - 38.4 and 38.7 mV
     - 39.8 and 41.5 mV
   * - THD at 5 mV peak over a long record
     - -72.5 dB
     - -74.1 dB
     - -70.7 dB
   * - calibrated corner with every unit's g scaled, code inside 1 to 62
     - 989.2 to 1000.1 Hz for 0.8 to 1.25 times g
     - 978.7 to 989.8 Hz for 0.9 to 1.45 times g
     - 1004.3 to 1015.0 Hz for 0.7 to 1.1 times g
   * - lowpass corner over codes 0 to 63
     - 770.7 to 1283.4 Hz
     - 673.3 to 1121.1 Hz
     - 903.9 to 1499.2 Hz

Outside those ranges of g the code pins at 0 or 63 and the corner follows g.
The model's THD is for inn = 0.6 V alone. It holds no state at the ends of
the inn range, which the thd bench runs on the transistors.
