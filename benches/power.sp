* Logvane active power after done, bench clock running

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/lossy_integrator.spice
.include spice/lossless_integrator.spice
.include spice/channel.spice
.include spice/search.spice
.include spice/logvane.spice

* ---- supplies and references
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd})
vinn  inn_src  0 0.6
rinn  inn_src  inn 1k
vcal  vcal_src 0 0.8
rcal  vcal_src vcal 1k
vinp  inp_src  0 0.6
rinp  inp_src  inp 1k

* ---- clock and enable
vclk clk_src 0 pulse(0 {dvdd} 15.26u 10n 10n 15.25u 30.5176u)
rclk clk_src clk 1k
ven  en_src  0 pwl(0 0 50u 0 50.01u {dvdd})
ren  en_src  en 1k

xdut inp inn out vcal clk en done code0 code1 code2 code3 code4 code5 avdd dvdd 0 logvane
cout out 0 100f

.options method=gear reltol=1e-3 klu
.control
tran 1u 4.4m uic
meas tran t_done_s when v(done)=0.6 rise=1
let t_done_ms = (t_done_s - 50u) * 1e3
print t_done_ms
* averaged over 0.5 ms after done, 16 clock periods
let pavdd = -v(avdd) * i(vavdd)
let pdvdd = -v(dvdd) * i(vdvdd)
meas tran pavdd_w avg pavdd from=3.9m to=4.4m
meas tran pdvdd_w avg pdvdd from=3.9m to=4.4m
let avdd_uw = pavdd_w * 1e6
let dvdd_uw = pdvdd_w * 1e6
let active_uw = avdd_uw + dvdd_uw
print avdd_uw dvdd_uw active_uw
.endc
.end
