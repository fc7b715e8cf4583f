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
pair and cascoded NMOS and PMOS mirrors. Transconductance ratios come from repeated instances. The whole channel is
referenced to inn, so out minus inn is the filtered inp minus inn.

## 2. Results

The channel meets every row of the specification at the three sign-off
corners. The table gives the worst corner of each row, from one run of
.ci/run on a clean clone of commit 3c3ce4a (2026-12-23, empty HOME,
20.3 minutes on 8 cores), in which `signoff run` gave SIGNOFF PASS on
signoff/hp_section.toml and SIGNOFF PASS on signoff/logvane.toml. The
highpass section and the unit OTA are simulated from their drawn layouts,
extracted with capacitance only, and every other block from its schematic.
The datasheet, doc/datasheet.rst, gives every figure at every corner, the
calibration, power by phase, the model beside the transistors, the search's
flow, the mismatch samples and the layout.

| row | limit | worst figure | bench |
|---|---|---|---|
| lowpass corner, calibrated | 900 to 1100 Hz | 1026.9 Hz (ff_hot) | response |
| highpass corner, untrimmed | 5.6 to 10.4 Hz | 6.47 Hz (ss_cold) | response |
| midband gain at 100 Hz | 11 to 13 dB | 11.84 dB (ff_hot) | response |
| calibration time, power-up and two re-enables | at most 5 ms | 2.72 ms (tt) | calibration |
| THD at 5 mV peak, 25.5 Hz | at most -40 dB | -68.2 dB (ff_hot) | thd |
| output noise, 8 Hz to 1 kHz | at most 400 uV rms | 135 uV rms (ff_hot) | noise |
| active power | at most 60 uW | 21.5 uW (tt) | power |
| power-down current | at most 200 nA | 6.52 nA (ff_hot) | powerdown |
| channel gain from the mill model | 11 to 12.5 dB (tt), 10 to 13 dB | 11.41 dB (ff_hot) | channel |
| phase margins, three loops | at least 60 deg | 75.5 deg (ff_hot, highpass loop) | stability |
| bias start-up | at most 1000 us | 434 us (ss_cold) | startup |
| model against transistors, calibrated lowpass corner | at most 5% | 0.58 % (ss_cold) | model |
| search testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | logic |
| routed search: setup slack, hold slack, violations | at least 0 ns, 0 ns, 0 | 24413 ns, 0.114 ns, 0 (slow, fast) | flow |

The model is compared with the transistors on their own calibrations: the
model bench runs the search's loop and holds the channel at the loop's
code. The project's rows on it hold at every corner in the same run. The
model's code (*model*) is within one of the loop's (*extracted* section
and unit): 27, 45 and 10 against 27, 46 and 10 at tt, ss_cold and ff_hot.
Its ramp at the loop's code lies within 0.18 of a code of the
transistors'. The calibration bench of the same run also powers the
channel down for 1 ms after done and enables it again twice, with en edges
of 20 ns and 20 us, and the code stays the same at every corner
(*extracted*).

The stretch rows gate nothing. In the same run, over 20 fixed seeds at tt
(*extracted* section and unit), the calibrated lowpass corner ran from 988.2 to 1050.4 Hz against 950 to 1050 Hz, with a
mean of 1024.2 Hz and a standard deviation of 1.71%, sample 8 at code 30
being the one outside (datasheet, section 11), and the model's dynamic
range (*model*) is 58.0 to 58.7 dB (at least 40 dB). The items still open are in
signoff/pending, which CI prints: the budget lines that the unit OTA and
the drawn section miss (doc/budgets.rst and design notes, section 12),
the replica bench, which simulates its unit from the schematic, and the
channel, power and powerdown decks, whose clock is the plain pulse that
the search can see late (design notes, section 14.2).

.ci/run as a whole took 1,217 s of wall time and 7,419 CPU-seconds (user
and system, every process it started, by /usr/bin/time) in the run above,
on a machine with 8 cores. A clean clone of 8cb90ff, whose changes from
3c3ce4a are in documents and one argument of the model bench, ran .ci/run
pinned to two cores (`taskset -c 0,1`) in 3,584 s (59.7 minutes) and
6,794 CPU-seconds on the same machine, with SIGNOFF PASS on both
configurations and every row's figure as in the run above.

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
| ota | 3,257 um2 (42.1 by 77.4 um) | 250 fF |
| hp_section | 188,731 um2 (422.5 by 446.7 um) | 8,662 fF |

![highpass section layout](doc/hp_section_layout.png)

The channel at typical, calibrating itself from enable and fed by the
two-vane mill model, is shown below (channel bench at tt in the CI run of
3c3ce4a, extracted section and unit; plotted by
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
keeps 0.71 V over its saturation voltage at ss_cold (hp_section bench,
extracted section, CI run of 3c3ce4a).

## 4. Use

Two commands do everything. Both need `make`, ngspice 45 with Icarus for
d_cosim, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in
requirements.txt, KLayout's Python module in `$PYTHON_EXE` (with gdstk
installed there too), Yosys, OpenROAD with the OpenROAD flow scripts in
`$FLOW_HOME`, and the sign-off command `signoff`.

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
| `make flow` | takes the search through the stock OpenROAD flow into build/flow/ (flow/flow.py) |
| `make dac-table` | rewrites tests/cases/dac_g_table.txt, the DAC's g against code that the search's testbench reads (tools/dac_table.py) |
| `make model-records` | runs the model bench at the three corners and the model's long records from its parameters into build/model/ (model/records.py) |
| `make datasheet-plots RUN=... LABEL=...` | redraws the datasheet's curves from a sign-off run's spec folder (tools/datasheet_plots.py) |
| `make crossings` | runs each block's bench at the range crossings (crossings/crossings.toml), recorded in doc/crossings.rst |
| `make review` | runs the review runs of findings R1, R6, R20, R21 and R22 (crossings/review.toml), recorded in doc/review_runs.rst |

## 5. Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). Two configurations are signed off. signoff/logvane.toml
runs every bench of the channel at the typical, slow and fast corners, with
the highpass section and the unit OTA simulated from their extracted
layouts and every other block as its schematic, and the channel model, the
search's testbench and reset test, and the search's OpenROAD flow once each.
signoff/hp_section.toml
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
| model/ | the Python model of the channel's errors and noise, and its long records |
| flow/ | the OpenROAD flow script, configuration and constraints of the search |
| layout/ | the drawing script of the highpass section and its unit, and its plot |
| benches/ | ngspice benches, the command benches that calibrate first, the model bench, and the search's testbenches (benches/logic/) |
| tools/ | gm/ID sweep, measurement code, DAC table, channel and datasheet plots, review tables |
| tests/ | tests of the measurement code, the model and the flow's report reading; tests/cases holds their inputs, tests/faults the planted faults |
| signoff/ | sign-off configurations, locked limits and open items |
| crossings/ | configurations of the crossings and review runs, outside CI |
| doc/ | datasheet, design review, design notes, budgets, crossings, review runs and plots |
