* Logvane active power in the last trial and after done, clock running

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
binp  inp_src  0 v = 0.6 * min(1, v(avdd) / {0.9 * vdd})
rinp  inp_src  inp 1k

* ---- clock and enable
* 5 us edges crossing dvdd/2 at the half periods: fewer steps after each corner
vclk clk_src 0 pulse(0 {dvdd} 12.76u 5u 5u 10.26u 30.5176u)
rclk clk_src clk 1k
ven  en_src  0 pwl(0 0 50u 0 50.01u {dvdd})
ren  en_src  en 1k

xdut inp inn out vcal clk en done code0 code1 code2 code3 code4 code5 avdd dvdd 0 logvane
cout out 0 100f

.options method=gear reltol=1e-3 klu
.control
tran 1u 3.5m uic
meas tran t_done_s when v(done)=0.6 rise=1
let t_done_ms = (t_done_s - 50u) * 1e3
print t_done_ms

* ---- last trial, cal high: the comparator and replica are on
* thirteen whole clock periods, from the trial's second rising edge to the
* edge before done
let t_trial_from = t_done_s - 14 * 30.5176u
let t_trial_to   = t_done_s - 30.5176u
let pavdd = -v(avdd) * i(vavdd)
let pdvdd = -v(dvdd) * i(vdvdd)
meas tran pavdd_trial_w avg pavdd from=$&t_trial_from to=$&t_trial_to
meas tran pdvdd_trial_w avg pdvdd from=$&t_trial_from to=$&t_trial_to

* ---- after done, 0.5 ms or 16 clock periods from about 0.28 ms after it
meas tran pavdd_done_w avg pavdd from=3.0m to=3.5m
meas tran pdvdd_done_w avg pdvdd from=3.0m to=3.5m

* ---- figures, active_uw the worse window
let avdd_trial_uw   = pavdd_trial_w * 1e6
let dvdd_trial_uw   = pdvdd_trial_w * 1e6
let active_trial_uw = avdd_trial_uw + dvdd_trial_uw
let avdd_done_uw    = pavdd_done_w * 1e6
let dvdd_done_uw    = pdvdd_done_w * 1e6
let active_done_uw  = avdd_done_uw + dvdd_done_uw
let windows         = vector(2)
let windows[0]      = active_trial_uw
let windows[1]      = active_done_uw
let active_uw       = vecmax(windows)
print avdd_trial_uw dvdd_trial_uw active_trial_uw
print avdd_done_uw dvdd_done_uw active_done_uw
print active_uw
.endc
.end
