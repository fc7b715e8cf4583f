* Logvane 3.3 V supply current powered down, en low and dvdd absent

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/lossy_integrator.spice
.include spice/lossless_integrator.spice
.include spice/channel.spice
.include spice/search.spice
.include spice/logvane.spice

* ---- supplies and references
* dvdd falls at 3.5 ms with the channel running; en and the clock come from
* the 1.2 V domain and fall with it.
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd} 3.5m {dvdd} 3.51m 0)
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
* en: on at 10 us, off at 1 ms, on again at 2.5 ms until dvdd goes
* 5 us edges crossing dvdd/2 at the half periods: fewer steps after each corner
vclk  clk_src 0 pulse(0 {dvdd} 12.76u 5u 5u 10.26u 30.5176u 114)
rclk  clk_src clk 1k
ven   en_src 0 pwl(0 0 50u 0 50.01u {dvdd} 1m {dvdd} 1.00001m 0 2.5m 0 2.50001m {dvdd} 3.5m {dvdd} 3.51m 0)
ren   en_src en 1k

xdut inp inn out vcal clk en done code0 code1 code2 code3 code4 code5 avdd dvdd 0 logvane
cout out 0 100f

.options method=gear reltol=1e-3 klu
.control
tran 1u 6m uic
meas tran ien avg i(vavdd) from=2.0m to=2.5m
meas tran idv avg i(vavdd) from=5.5m to=6.0m
let iavdd_enlow_na = -ien * 1e9
let iavdd_nodvdd_na = -idv * 1e9
print iavdd_enlow_na iavdd_nodvdd_na
.endc
.end
