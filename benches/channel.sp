* Logvane channel from a two-vane mill model at 25.5 Hz, calibrating itself

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/lossy_integrator.spice
.include spice/lossless_integrator.spice
.include spice/channel.spice
.include spice/search.spice
.include spice/logvane.spice

* ---- supplies and references
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd})
* The references rise with avdd, as the preamplifier's output does. Standing
* at their levels over an unpowered channel, they forward-bias the switch
* junctions on inn and vcal.
binn  inn_src  0 v = 0.6 * min(1, v(avdd) / {0.9 * vdd})
rinn  inn_src  inn 1k
bcal  vcal_src 0 v = 0.8 * min(1, v(avdd) / {0.9 * vdd})
rcal  vcal_src vcal 1k

* ---- bench clock, stopped at 3.03 ms, eight periods after the latest done
* The search holds its code after done and no analog block uses the clock,
* so stopping it lets the 160 ms record take long time steps. The gain is
* taken over the last two periods, after the highpass has settled for 75 ms.
* A pulse count ends the train: a running source gated off by a B-source
* still puts a breakpoint at every edge and held the step near 1 us. The
* 5 us edges cross dvdd/2 at the half periods, as in the Python benches,
* and let the step regrow from a larger size after each corner.
vclk  clk_src 0 pulse(0 {dvdd} 12.76u 5u 5u 10.26u 30.5176u 99)
rclk  clk_src clk 1k

* ---- enable
ven en_src 0 pwl(0 0 50u 0 50.01u {dvdd})
ren en_src en 1k

* ---- two-vane mill, 12.75 Hz rotation, so 25.5 Hz
* Sector-shaped stator and rotor expose an area that varies linearly, so
* each stator set's current is a trapezoid carrying odd harmonics, with
* edges rounded by fringing; the sets are in antiphase. The differential
* transimpedance stage gives VD = 2 R (iA - iB) with R = 10 Mohm (Analog
* Sensor Interface for Field Mill Sensors in Atmospheric Applications,
* Sections 2.1, 3.1 and 5). 100 pA is fair-weather level.
ia    0 na pulse(-100p 100p 0 2m 2m 17.6078m 39.2157m)
via   na 0 0
ib    0 nb pulse(100p -100p 0 2m 2m 17.6078m 39.2157m)
vib   nb 0 0
bmill inp_src 0 v = 0.6 * min(1, v(avdd) / {0.9 * vdd}) + 2 * 10e6 * (i(via) - i(vib))
rinp  inp_src inp 1k

* ---- channel
xdut inp inn out vcal clk en done code0 code1 code2 code3 code4 code5 avdd dvdd 0 logvane
cout out 0 100f

.options method=gear reltol=1e-4 klu
.control
* The d_cosim search makes ngspice cut trtol to 1 for the whole deck. At
* reltol=1e-4 the default of 7 kept the code, as in the calibration decks.
* While the clock runs its edges bound the step, so the 50 us maximum step
* acts on the settling record after it.
set xtrtol=7
tran 1u 160m 0 50u uic
meas tran t_done_s when v(done)=0.6 rise=1
let t_done_ms = (t_done_s - 50u) * 1e3
print t_done_ms
* the code that the whole top found, beside the search loop's in the
* calibration bench; done and the last bit change on one edge, so 5 us later
let t_read = t_done_s + 5u
meas tran c0 find v(code0) at=$&t_read
meas tran c1 find v(code1) at=$&t_read
meas tran c2 find v(code2) at=$&t_read
meas tran c3 find v(code3) at=$&t_read
meas tran c4 find v(code4) at=$&t_read
meas tran c5 find v(code5) at=$&t_read
let code = (c0 gt 0.6) + 2 * (c1 gt 0.6) + 4 * (c2 gt 0.6) + 8 * (c3 gt 0.6) + 16 * (c4 gt 0.6) + 32 * (c5 gt 0.6)
print code
let vo = v(out) - v(inn)
let vi = v(inp) - v(inn)
wrdata channel.txt vo vi
.endc
.end
