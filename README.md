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
   | Cr, auto-zero, vs/16)|          (2 preamps +       |   (SystemVerilog, |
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
corners, from one `signoff run signoff/logvane.toml` on a clean clone
(2026-12-21, through .ci/run, 29 minutes on 8 cores). Every figure is a schematic simulation with estimated wire
loads; nothing is extracted yet. The search runs in d_cosim with Icarus.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| lowpass corner, calibrated | 900 to 1100 Hz | 999.6 | 1010 | 1007 | response |
| highpass corner, untrimmed | 5.6 to 10.4 Hz | 7.47 | 6.51 | 8.69 | response |
| midband gain at 100 Hz | 11 to 13 dB | 11.85 | 11.86 | 11.83 | response |
| calibrated code | | 32 | 56 | 15 | response |
| lowpass corner at code 32 | (reported) | 999.6 | 865.6 | 1162 | response |
| calibration time, worst sequence | at most 5 ms | 3.39 | 3.39 | 3.39 | calibration |
| THD at 5 mV peak, 25.5 Hz, worst of 0 and +5 mV DC | at most -40 dB | -66.5 | -58.2 | -66.2 | thd |
| output noise, 8 Hz to 1 kHz | at most 400 uV rms | 145 | 141 | 154 | noise |
| active power | at most 60 uW (tt) | 13.1 | | | power |
| power-down current from avdd | at most 200 nA (ff_hot) | | | 2.39 | powerdown |
| channel gain at 25.5 Hz, mill model | 11 to 12.5 dB (tt), 10 to 13 dB | 11.51 | 11.58 | 11.40 | channel |
| highpass loop phase margin | at least 60 deg | 81.7 | 82.2 | 81.4 | stability |
| lossy loop phase margin, worst code | at least 60 deg | 89.2 | 89.3 | 89.1 | stability |
| lossless loop phase margin, worst code | at least 60 deg | 89.3 | 89.4 | 89.3 | stability |
| bias start-up, worst case | at most 1000 us | 107 | 108 | 106 | startup |
| model agreement, logic bench and reset, flow | | open | | | signoff/pending |

The noise is the .noise figure of the channel held in its state after done,
because ngspice has no periodic noise analysis. The active power is the
transistor-level power of both supplies with the clock running; the search
itself runs in d_cosim, so its own switching power is not in the figure. The
lowpass corner under mismatch, a stretch row over 20 fixed seeds, gates
nothing. In that run 15 samples gave 972 to 1051 Hz, and 5 stopped with
"timestep too small" in the power-up transient before the first figure.

The channel at typical, calibrating itself from enable and fed by the
two-vane mill model, is shown below (channel bench at tt in the same run,
schematic; plotted by `tools/channel_plot.py --no-run --record` from that
run's record).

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
keeps 0.67 V over its saturation voltage at ss_cold (hp_section bench,
schematic).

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
| `make review` | runs the review runs R1, R6 and R11 (crossings/review.toml), recorded in doc/review_runs.rst |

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
