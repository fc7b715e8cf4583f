.. ----------------------------------------------------------------------------
.. design_review.rst   Findings of the plan reviews and their cover
.. ----------------------------------------------------------------------------

=====================
Logvane design review
=====================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand and ran no simulation. A second review of
the plan added cases C1 and C2. Each row below gives the failing case, its
severity, the fix now in the design, and the test or run that covers it. A
case that stays open is listed in ``signoff/pending``. The runs outside CI
are recorded in the review runs document. Those runs were made on the first
unit OTA and have not been rerun on the unit with the cascoded output
mirror (design notes, section 12). The CI benches named below run on the
unit as built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The replica's input offset adds to its 12.5 mV step, so 1 mV rms of
       offset is 8% rms of Gm/C, and a +3 mV offset calibrates to 806 Hz.
     - high
     - The replica unit is auto-zeroed onto a 4 pF hold capacitor through the
       search's wait and for three periods in every trial. Its residual
       offset in the search's timing is within the 60 uV line at every
       corner and crossing (replica bench, R19).
     - Stretch row lowpass_corner_mismatch over 20 fixed seeds (response
       bench). Calibration at inn = 0.5 V and 0.7 V (``make review-inn``):
       every corner kept its code at both ends in the rerun of 2026-12-23
       (review runs, section 2).
   * - R2
     - StrongARM kickback on the 2.2 pF replica node moves the trip point
       by 4 to 18% of the 200 mV ramp.
     - high
     - Two preamplifier stages with grounded-gate cascodes ahead of the
       latch.
     - Comparator bench with Cr on one input, trip point in 0.1 mV steps and
       kick on Cr, at every corner.
   * - R3
     - Six bits with 3% steps cannot span a 2.39 to 1 Gm/C spread, and the
       code lands near 5 at ff_hot.
     - high
     - The DAC reference comes from the resistor-less core, k0 = 43, Cr is
       set half a step high.
     - DAC bench printing g against code; the calibration bench prints the
       code.
   * - R4
     - The search started on a fixed count, so an avdd ramp, a bias at 90%
       or an absent dvdd gave a wrong code that was never undone.
     - high
     - The search waits for the synchronised ready flag and 16 periods, and
       restarts when en or ready falls. Up shifters fall to off without dvdd.
     - Calibration bench: avdd last, dvdd last and a 40 us en-low pulse,
       with each code printed beside the settled one. Powerdown bench: worst
       of en low and dvdd absent.
   * - R5
     - In moderate inversion Nb keeps 0.64 to 0.9 of its gm under its 80 mV
       DC burden, so f_hp falls 8 to 36% and HD2 reaches -35 dB.
     - high
     - Nb runs at four times the unit tail with the pair at gm/ID 6.4.
     - hp_section bench at -5, 0 and +5 mV DC; thd bench at 0 and +5 mV DC.
   * - R6
     - y is undefined while the channel is down, so at ss_cold the output
       takes 230 ms to settle after done.
     - medium
     - y is tied to hp and hp to inn while down; y is released at ready and
       hp at done.
     - Whole channel from .ic y = 0 and y = avdd at ss_cold (``make
       review-settle``): hp - inn is 26 uV at done + 1 ms from both, and
       63 uV from y = 0 in the rerun of 2026-12-23. A start from avdd with
       the supplies up cannot arise, because the tie gate holds y to hp
       whenever avdd is up and yrel low (review runs, section 3).
   * - R7
     - A 300 ms channel transient with the clock running costs about 20 CPU
       minutes.
     - medium
     - The channel bench stops its clock at 5 ms, after done. The power bench
       keeps it running.
     - CPU time of each bench, from sign-off's logs, in the closing figures
       of the README.
   * - R8
     - R C of rhigh and cap_cmim moves 2.39 to 1 over the corners against
       1.86 to 1 allowed.
     - high
     - Na tails from the rhigh core and Nb from the resistor-less core, so
       K tracks rhigh.
     - Response bench at every corner (f_hp), hp_section bench (K), bias
       bench (both cores' currents).
   * - R9
     - The calibration budget's RSS was wrong, finite gain was missing, and
       flicker noise was missing from the noise budget.
     - medium
     - Both budgets were recomputed in the plan.
     - Response and noise benches at every corner. Measured lines beside the
       budgets in the budgets document.
   * - R10
     - With all highpass units at four times the tail on the rhigh core, the
       Na tails leave saturation at ff, 70 C and 3.0 V.
     - high
     - Na at the unit tail, Nb alone at four times it.
     - hp_section bench at every corner printing f_hp, K and each tail's
       VDS margin; stability bench. Outside CI, the bench at ff, 70 C and
       3.0 V gave f_hp of 8.56 to 8.64 Hz and tail margins of 0.97 and 0.63 V.
   * - R11
     - At an inversion coefficient of 20, g goes as I^0.55, so k0 = 80
       spans g only 0.84 to 1.14 and the code pins at 63.
     - medium
     - k0 = 43, so g spans 0.72 to 1.21 of mid code with steps of at most
       1.37% of g.
     - DAC bench printing g (not current) against code at every corner.
       The 20-seed calibration at ss_cold (``make review-seeds``) ended at
       code 63 in 4 of 18 samples with the earlier DAC, and at codes 38 to
       48 with every sample within 950 to 1050 Hz with the DAC as built
       (review runs, section 6).
   * - R12
     - Two self-biased cores under one start-up can leave one core off, and
       a fixed-level ready never fires at ss_cold.
     - high
     - Each core has its own start-up leg and a settled sense judged
       against itself; ready is the AND of both.
     - Startup bench forcing each core to zero by .ic in turn, under an avdd
       ramp and an en edge.
   * - C1
     - Nb at four times the tail needs 1.34 V of VGS by hand (1.87 V in the
       gm/ID tables at ss_cold), so with inn at 1.65 V, avdd at 3.0 V and a
       PMOS pair its tail leaves saturation.
     - high
     - inn moved to 0.6 V nominal (0.5 to 0.7 V); the pair runs at gm/ID 6.4
       with 2:1 sink mirrors.
     - hp_section bench at inn = 0.5 V and 0.7 V and at +-5 mV DC, printing
       each tail's margin, with the project's rows on f_hp and the tail
       margin. Outside CI, the same bench at ss, 70 C and 3.0 V gave a margin
       of 0.53 V and f_hp of 6.37 to 6.40 Hz.
   * - C2
     - Capacitance at hp to stabilise the Miller loop divides against K C
       and costs 1.1 dB of midband gain at the slow corner.
     - high
     - 10 pF is placed from y to inn. The loop closes at 24 kHz with 81
       degrees of margin; its pole is outside the calibration and sits in
       the lowpass budget.
     - Stability bench; response bench (gain and f_lp at every corner).

2. Review of the first cut
==========================

The findings on the first cut of the whole channel came from reading its
netlists, benches and waveforms and a clean clone's sign-off run after it
landed. They continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R13
     - With inn at 0.5 V and inp - inn at -5 mV DC, y sits near 0.45 V and
       the 25.5 Hz signal takes it under the unit's 0.5 V output floor; lp
       and out also swing under 0.5 V. No bench ran that state.
     - high
     - No circuit change was needed. The hp_section and thd benches now run
       that state and inn at 0.7 V with +5 mV, and THD stays below -52 dB
       at every corner there (thd bench, extracted section and unit, CI
       run at fd46836), so the port keeps its 0.5 to 0.7 V range.
     - thd bench, worst of -5, 0 and +5 mV DC at inn = 0.6 V and of the two
       end states; hp_section bench in the same five states, every corner.
   * - R14
     - The power bench averaged after done only, and missed the comparator
       and replica current between ready and done.
     - medium
     - active_uw is the worst of a window in the last trial and one after
       done, clock running in both.
     - power bench.
   * - R15
     - The stability and comparator benches biased their copies from ideal
       typical currents at every corner.
     - medium
     - Both benches take their bias from the bias block and the DAC (codes 0
       and 63 through the DAC's inputs), with Cr as built.
     - stability and comparator benches at every corner.
   * - R16
     - 5 of 20 mismatch samples stopped with "timestep too small" at inn in
       the first 26 us, because inn and vcal stood at their levels while
       avdd was near 0.
     - medium
     - inn, vcal and inp rise with avdd in every bench that powers up.
     - lowpass_corner_mismatch, all 20 samples.
   * - R17
     - Comments and the README claimed gm within 1% over +-100 mV and a VSG
       of an earlier input pair.
     - low
     - Text brought in line with the measured figures.
     - Reading of spice/ota.spice and the README.

3. Review of the drawn section
==============================

A review of the channel with its drawn section, run as a new user would
run it, found the cases below in the calibration and the benches'
operating points. Each row names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R18
     - Each later trial gave the replica one auto-zero period against a
       hold time constant of about 20 us, and the auto-zero closed with
       nout at the end of the last ramp, so the first trial read about
       8 mV above the later ones and 7 of 20 mismatch samples ended at
       code 31.
     - high
     - Every trial returns nout to inn, auto-zeroes for three periods at its
       own code and integrates (vs/8) for six periods. The wait runs at the
       first trial's code. Done comes 2.47 ms after en at tt.
     - Replica bench: six trials at vcal = inn + 200 mV printing
       vrep - vcal at each strobe, held to the project's row
       replica_trial_spread (a third of a code) at every corner.
   * - R19
     - The residual offset was 466 to 847 uV against its 60 uV line, and
       Cr was trimmed twice on the calibrated corner.
     - high
     - Switch and dummy sized for the charge that lands on a 4 pF hold
       capacitor. Cr follows from C, the count, vs, the corner's reading
       against the 100 Hz gain and the pair's coupling onto caz, with no
       value fitted.
     - Residual in the replica bench at every corner; response bench
       at three corners and ``make crossings`` at six; design notes,
       section 9.5, for the truncation tolerance.
   * - R20
     - At ss_cold the code was 56 and its spread over 20 seeds 6.8 codes
       rms, from the tail current common to every unit, with code 63 only
       4% of g above, so 4 of 18 samples ended at 63.
     - high
     - The resistor-less core, its NMOS mirror, the DAC reference and the
       DAC units were sized for matching (about 3% rms of the tail current
       against 15.6% in a scratch sensitivity deck), and the DAC reference
       was set so that the six crossings sit about 10% of g inside both
       ends (codes 8 at ff_cold_high and 47 at ss_hot_low). dac_step,
       dac_span_low and dac_span_high hold.
     - ``make review-seeds``: 20 seeds at ss_cold and at ff_hot printing
       code and calibrated corner, stretch rows for codes 1 to 62 and
       950 to 1050 Hz (review runs document, section 6). All 40 samples
       have run: codes 38 to 48 at ss_cold and 7 to 13 at ff_hot, corners
       967.9 to 1048.1 Hz.
   * - R21
     - The search's loop left out the section's load on vbias_a and
       vbias_b, and the sequences with supply ramps and en pulses ran only
       on the loop.
     - medium
     - The loop keeps that load as devices, one wide device for each group
       of the section's like devices.
     - ``make review-whole``: the avdd-ramp and en-pulse sequences on the
       loop and the whole top at ss_cold and ff_hot (review runs,
       section 8): done within 1 us on both netlists, codes at most two
       apart (11 and 9 at ff_hot, avdd last).
   * - R22
     - Under mismatch the mean offset of the Na units moves y by about
       K times 1.3 mV rms, so at inn = 0.5 V with -5 mV y can sit far
       under the unit's 0.5 V output floor.
     - medium
     - No circuit change: over 20 seeds of the first unit's design y sat
       33 to 88 mV under the floor at inn = 0.5 V and THD stayed at
       -55.8 dB or better in both end states. On the unit as built, with
       the highpass's mode fitted out, y sat 43 to 75 mV under the floor
       and THD stayed at -60.0 dB or better.
     - ``make review-thd-seeds``: thd's two end states over 20 seeds at
       tt, printing THD and the lowest y, lp and out.
   * - R23
     - The held-channel and highpass section benches solved their
       operating points with a 1 Tohm shunt to ground from every node, and
       the string's nodes bled through it, so hp sat 6 mV under inn at tt
       and y about 60 mV over where it would be.
     - high
     - The held decks put the simulator's ground at inn and stand every
       source on vss, so the shunt bleeds nothing from the string. The
       operating point is still found by Newton.
     - hp_inn_uv and y_inn_mv printed by the response, thd, noise and
       hp_section benches at every corner.
   * - R24
     - model_agreement compared the model's lowpass with the transistors'
       at the model's own code, so no term of the model's calibration
       entered it. With five ramp periods in place of six the model's code
       moved from 26 to 50 and the row still read about 0.02%.
     - high
     - The model bench runs the search's loop and a held AC deck at the
       loop's code, and compares the model's calibrated whole-channel
       corner with the transistors'. The model now carries the
       preamplifier's delay, the unit's lag at release, the reset switch's
       step and the auto-zero's residual (design notes 13.1).
     - Model bench at every corner: model_agreement, model_code (codes
       within 1) and model_ramp (ramp within a third of a code);
       tests/test_model.py moves the ramp's periods and Cr and checks the
       code against the equations.
   * - R25
     - The thd bench started its sine at the phase of an ideal 8 Hz
       highpass and took out only the mean, so the section's own mode
       (about 200 uV at the window's start at ss_cold, where the corner is
       6.5 Hz) leaked into every harmonic bin and every state read about
       -60 dB there.
     - medium
     - The measurement fits a constant, one decaying exponential and the
       harmonics by least squares, with the time constant found by the
       fit. Records run on until the mode had decayed read within 0.2 dB
       of the fit.
     - thd bench at tt, ss_cold and ff_hot (every state's mode and fitted
       corner printed); ``make review-thd-seeds``; tests/test_measure.py
       with a known mode at three corners beside -70 dBc harmonics.
   * - R27
     - The budgets document quoted an older run than the one it named, the
       datasheet's open items gave a CPU figure not of their named run,
       and the search's testbench dropped ready only during the search.
     - low
     - Every figure names the run that made it. The testbench drops ready
       in each period of the wait and zero to thirty periods after done.
     - Reading of the README, datasheet and budgets against their named
       runs; logic bench (restart_ready_wait and restart_ready_done,
       counted in logic.failures).
   * - R28
     - No bench ran the product's duty cycle, en falling after done and a
       second enable, and with 20 us en edges gear stopped with "timestep
       too small" 7 us into en's fall. Nothing reported the 25.5 Hz gain's
       settling after done, about 100 ms.
     - low
     - The calibration bench runs en low 20 us after done for 1 ms, with
       20 ns and then 20 us edges, in one transient whose en is made in
       the circuit (design notes 14.3). Every calibration deck's clock puts
       a time point just after each edge's crossing (14.2).
     - Calibration bench at every corner: duty_cycle_code (second and third
       codes within 1 of the first) and their done times in
       calibration_time; channel bench prints t_settle_ms.
