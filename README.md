# Logvane

Logvane is a self-tuning gm-C bandpass channel for the readout of a duty-cycled
electric field mill. It is a third-order filter from 8 Hz to 1 kHz with 12 dB of
midband gain, built in IHP SG13G2 from sg13_hv MOS, cap_cmim and rhigh on a 3.3 V
supply, with its search logic on the 1.2 V core supply. A CR highpass made with
an OTA capacitance multiplier sets the 8 Hz corner without trim. A lossy
integrator gives the gain and a lossless integrator in unity feedback completes
the lowpass. Each time the channel is enabled, a successive-approximation search
sets a 6-bit current DAC so that a replica integrator's Gm/C matches the
32.768 kHz clock, and the same DAC current retunes every integrator.

## 1. Block diagram

```
            vcal                                              clk  en
              |                                                |   |
   +----------+-----------+                             +------+---+------+
   | replica (unit OTA,   |--vrep--> comparator ------->  ls_down -> search |
   | Cr, auto-zero, vs/8) |          (2 preamps +       |   (SystemVerilog, |
   +----------+-----------+           StrongARM)        |    d_cosim)      |
              ^ vtail                   ^ strobe        +--+-----+-----+---+
   bias -ready-> ls_down -> search      +--- ls_up <-------+     |     |
    | MOS core ---> dac (6 bit) -- vtail --+---------+           |    done
    | MOS core ---> Nb (4x tail)           |         |    y, hp releases
    | rhigh core -> Na (unit tail)         v         v           |
    |  inp --+                                                   v
    +---> [ hp_section ]--hp--> [ lossy_integrator ]--lp--> [ lossless ]--> out
    inn --+  Na = 20, Nb = 1,      4 units in, 1 in feedback,   1 unit, C2
             C = 40 pF, R = 50 Mohm   C1 = 10 pF
```

Every OTA is the unit cell `ota`, a symmetrical mirror OTA with a PMOS input
pair. Transconductance ratios come from repeated instances. The whole channel is
referenced to inn, so out minus inn is the filtered inp minus inn.

## 2. Results

The table gives each row of the specification's limits at the three sign-off
corners, from one run of .ci/run on a clean clone of commit 214bf5e
(2026-12-23, empty HOME, 41.8 minutes on 8 cores), which ran `signoff run`
on signoff/hp_section.toml (SIGNOFF PASS) and signoff/logvane.toml
(SIGNOFF OPEN, with only the model, logic and flow rows open, and the
planted DAC fault caught). The highpass section and the unit OTA are
simulated from their drawn layouts, extracted with capacitance only. Every
other block is its schematic with estimated wire loads. The search runs in
d_cosim with Icarus. The calibration, response, thd and noise benches find
the code on the search's loop, the channel with its highpass section
replaced by the section's load on the bias lines (hp is held at inn through
1 kohm, as hprel holds it until done), and then measure the whole channel
held at that code, its operating point found by ngspice from no node set.
The channel bench runs the whole top from power-up and reached codes 25, 44
and 10 against the loop's 26, 45 and 10 (design notes, section 10.5).

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| lowpass corner, calibrated | 900 to 1100 Hz | 1006.2 | 1008.0 | 1015.9 | response |
| highpass corner, untrimmed | 5.6 to 10.4 Hz | 7.39 | 6.48 | 8.66 | response |
| midband gain at 100 Hz | 11 to 13 dB | 11.84 | 11.84 | 11.82 | response |
| calibrated code | | 26 | 45 | 10 | response |
| lowpass corner at code 32 | (reported) | 1054.5 | 921.5 | 1235.3 | response |
| calibration time, worst of four sequences | at most 5 ms | 2.60 | 2.60 | 2.59 | calibration |
| THD at 5 mV peak, 25.5 Hz, worst of five DC states | at most -40 dB | -68.5 | -59.9 | -63.2 | thd |
| output noise, 8 Hz to 1 kHz | at most 400 uV rms | 145 | 141 | 154 | noise |
| active power, worst of last trial and after done | at most 60 uW (tt) | 16.9 | | | power |
| power-down current from avdd | at most 200 nA (ff_hot) | | | 5.98 | powerdown |
| channel gain at 25.5 Hz, mill model | 11 to 12.5 dB (tt), 10 to 13 dB | 11.51 | 11.57 | 11.39 | channel |
| highpass loop phase margin | at least 60 deg | 84.0 | 84.7 | 83.3 | stability |
| lossy loop phase margin, worst code | at least 60 deg | 89.2 | 89.3 | 89.2 | stability |
| lossless loop phase margin, worst code | at least 60 deg | 89.4 | 89.5 | 89.3 | stability |
| bias start-up, worst case | at most 1000 us | 423 | 434 | 412 | startup |
| highpass corner of the drawn section alone, five DC states | 5.6 to 10.4 Hz | 7.45 to 7.47 | 6.53 to 6.55 | 8.67 to 8.75 | hp_section |
| model agreement, logic bench and reset, flow | | open | | | signoff/pending |

The five DC states of the thd and hp_section benches are inp - inn at -5, 0
and +5 mV with inn at 0.6 V, and the two ends of the inn range with the
offset that pushes y towards the nearer rail (0.5 V with -5 mV, 0.7 V with
+5 mV). The worst THD is at inn = 0.5 V and -5 mV at tt and ff_hot and at
inn = 0.7 V and +5 mV at ss_cold. The noise is the .noise figure of the
channel held in its state after done, because ngspice has no periodic noise
analysis. The active power is the transistor-level power of both supplies
with the clock running, 16.9 uW in the last trial (comparator and replica
on) and 13.4 uW after done. The search itself runs in d_cosim, so its own
switching power is not in the figure.

The calibration bench's four sequences ended at codes 25 to 28 at tt, 42 to
45 at ss_cold and 10 to 11 at ff_hot. That spread is the simulator's: in
that run's own decks rerun at reltol=1e-4 the four sequences ended at 26 at tt, 44 at ss_cold and 10 or
11 at ff_hot (design notes, section 10.5),
and the tolerance stays open in signoff/pending because it doubles the
calibrations' CPU time.

The lowpass corner under mismatch, a stretch row over 20 fixed seeds at tt,
gates nothing. In the same run all 20 samples gave a figure, from 973.2 to
1037.8 Hz, within the stretch row's 950 to 1050 Hz, with codes from 23 to
30 and output offsets (out - inn) from -12.5 to +38.6 mV. No run was rerun.
Over 20 seeds at ss_cold and at ff_hot (`make review-seeds` on 2026-12-23,
extracted section and unit, the rest schematic; review runs document,
section 6) the codes ran from 38 to 48 and 7 to 13 and the corners from
967.9 to 1048.1 Hz.

The held channel's operating point is found with the simulator's ground at
inn, so hp - inn is 0.47 uV at tt and -0.01 uV at ss_cold. At ff_hot it is
32 to 46 uV in the five DC states, the string's own leakage through its
50 Mohm, and y - inn is -69.8 to +63.0 mV in the thd bench's states.

The whole sign-off of both configurations took 17,401 CPU-seconds of
ngspice in that run, each ngspice run's user and system time logged by a
wrapper outside the repository: the response bench's 20 mismatch samples
5,235, channel 2,785, calibration 2,425, thd 1,852, response at the three
corners 865, hp_section 799, noise 758, powerdown 616, power 557, replica
514, comparator 424, stability 203, dac 142, startup 124 and the DAC fault
99. The 41 calibration transients are 7,795 of it. An earlier run of the
same benches at 7e4c64c, with the same figures, took 14,818 CPU-seconds in
35.6 minutes, so the sum moves by about 15% between runs on this machine. The run of 4f50eb4 took
27,391, of which 7,278 were power-up transients of the held decks that are
no longer run (design notes, section 9.9), with 13 to 16 ngspice runs side
by side. Eight ngspice runs side by side each
took more CPU time than one alone (a calibration at tt: 121 CPU-seconds
alone, 150 to 240 beside seven others), and the run was not repeated
pinned to two cores. At the last measured two-core rate (9,520 CPU-seconds
in 86 minutes) it would take about 157 minutes, over CI's 120. The figure
misses the planned 8,000 CPU-seconds, and the item stays open in
signoff/pending.

### The highpass section as drawn

layout/hp_section.py draws the unit OTA once, as the cell ota, and places it
21 times in a 3 by 7 array with Nb at its centre, with a dummy column at
each end and dummy rows above and below. The ten 5 pF MIM units (eight of C,
two of the loop capacitor) form a 2 by 5 common-centroid array over the 89
rhigh bars of R. The following figures come from `signoff run
signoff/hp_section.toml` in the same CI run, which passed DRC, LVS, extraction,
the section's corner at every corner and its planted layout fault (SIGNOFF PASS).

| cell | area | wiring capacitance |
|---|---|---|
| ota | 1,413 um2 | 171 fF |
| hp_section | 126,625 um2 (311.5 by 406.5 um) | 6,694 fF |

![highpass section layout](doc/hp_section_layout.png)

The channel at typical, calibrating itself from enable and fed by the
two-vane mill model, is shown below (channel bench at tt in the run at
e12e95e, extracted section and unit; plotted by
`tools/channel_plot.py --no-run --record` from that run's record).

![channel at tt](doc/channel_tt.png)


## 3. Ports

The channel top `logvane` (spice/logvane.spice) has the following ports.

| port | direction | domain | description |
|---|---|---|---|
| avdd | supply | 3.3 V | analog supply, 3.0 to 3.6 V |
| dvdd | supply | 1.2 V | logic supply, 1.08 to 1.32 V |
| vss | ground | | shared ground |
| inp, inn | in | analog | differential input, inn at 0.6 V (0.5 to 0.7 V), inp minus inn within 5 mV DC |
| out | out | analog | output referenced to inn, load at most 100 fF, no DC path |
| vcal | in | analog | calibration reference, inn + 200 mV |
| clk | in | 1.2 V | 32.768 kHz clock |
| en | in | 1.2 V | enable, asynchronous; low powers the channel down |
| done | out | 1.2 V | calibration finished, code held |
| code0 to code5 | out | 1.2 V | calibrated DAC code, for test |

inn sits at 0.6 V, lower than the 1.5 V first planned, because the highpass
section's four-times unit needs a VSG of about 1.3 V and its PMOS tail must
stay in saturation at avdd = 3.0 V. With inn at 0.7 V and +5 mV DC the tail
keeps 0.65 V over its saturation voltage at ss_cold (hp_section bench,
extracted section, CI run at fd46836).

## 4. Use

Two commands do everything. Both need `make`, ngspice 45 with Icarus for
d_cosim, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in
requirements.txt, KLayout's Python module in `$PYTHON_EXE` (with gdstk
installed there too), and the sign-off command `signoff`.

| command | what it does |
|---|---|
| `make channel` | builds the search and runs the whole channel at typical from the mill model, calibrating itself, and writes doc/channel_tt.png |
| `make test` | builds everything from source (search, gm/ID tables, layout), runs the measurement tests, then `signoff run` on each configuration in signoff/, and prints signoff/pending |

Further targets serve the design work and are not run by CI.

| command | what it does |
|---|---|
| `make gmid` | writes the gm/ID tables of sg13_hv_nmos and sg13_hv_pmos at tt, ss_cold and ff_hot into build/gmid/ (tools/gmid.py) |
| `make layout` | draws the unit OTA and the highpass section into build/gds/ (layout/hp_section.py) |
| `make layout-png` | redraws doc/hp_section_layout.png from that GDS (layout/plot.py) |
| `make crossings` | runs each block's bench at the range crossings (crossings/crossings.toml), recorded in doc/crossings.rst |
| `make review` | runs the review runs of findings R1, R6, R20, R21 and R22 (crossings/review.toml), recorded in doc/review_runs.rst |

## 5. Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). Two configurations are signed off. signoff/logvane.toml
runs every bench of the channel at the typical, slow and fast corners, with
the highpass section and the unit OTA simulated from their extracted
layouts and every other block as its schematic. signoff/hp_section.toml
checks the drawn section and unit (DRC, LVS, extraction) and holds the
section alone to its corner. Each includes its copy of the locked limits
(signoff/logvane.limits.toml, signoff/hp_section.limits.toml). Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list of open items, signoff/pending, which
CI prints.

## 6. Layout of the repository

| folder | contents |
|---|---|
| spice/ | one SPICE subcircuit per block, and the channel top |
| rtl/ | the search in SystemVerilog and its d_cosim wrapper |
| layout/ | the drawing script of the highpass section and its unit, and its plot |
| benches/ | ngspice benches and the command benches that calibrate first |
| tools/ | gm/ID sweep, measurement code, channel plot |
| tests/ | tests of the measurement code; tests/cases holds their inputs, tests/faults the planted faults |
| signoff/ | sign-off configurations, locked limits and open items |
| crossings/ | configurations of the crossings and review runs, outside CI |
| doc/ | design review, design notes, budgets, crossings, review runs and plots |
