Logvane bias start-up from enable, supply ramp and forced zero states

* ------------------------------------------------------------------------------
* startup.sp          Bias start-up and ready time
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4 rshunt=1e12

* rshunt gives the nodes that float while a core is off (the start-up
* stacks, the senses in a zero state) a DC path, without which the
* first operating point fails at tt. It adds a few pA per node.

* ---- supplies and enables
* en: enable edge with avdd up; ramp: avdd ramp with en tied high;
* za, zb: avdd and en up with one core held at its zero state by .ic
vdd_en  avdd_en 0 {vdd}
ven     en_src 0 pulse(0 {vdd} 20u 10n 10n 10 20)
ren     en_src en_en 1k
vdd_rp  avdd_rp 0 pwl(0 0 20u 0 120u {vdd})
ren_rp  avdd_rp en_rp 1k
vdd_za  avdd_za 0 {vdd}
ren_za  avdd_za en_za 1k
vdd_zb  avdd_zb 0 {vdd}
ren_zb  avdd_zb en_zb 1k

* ---- case _en
xbias_en en_en vbias_a_en vbias_b_en vbn_dac_en ready_en avdd_en 0 bias
xdac_en  0 0 0 0 0 avdd_en en_en vbn_dac_en vtail_en avdd_en 0 dac
xla_en   inn_en vbias_a_en avdd_en avdd_en sg13_hv_pmos w=60u l=20u ng=60
xlb_en   inn_en vbias_b_en avdd_en avdd_en sg13_hv_pmos w=3u l=20u ng=3
xlv_en   inn_en vtail_en avdd_en avdd_en sg13_hv_pmos w=3u l=20u ng=3

* ---- case _rp
xbias_rp en_rp vbias_a_rp vbias_b_rp vbn_dac_rp ready_rp avdd_rp 0 bias
xdac_rp  0 0 0 0 0 avdd_rp en_rp vbn_dac_rp vtail_rp avdd_rp 0 dac
xla_rp   inn_rp vbias_a_rp avdd_rp avdd_rp sg13_hv_pmos w=60u l=20u ng=60
xlb_rp   inn_rp vbias_b_rp avdd_rp avdd_rp sg13_hv_pmos w=3u l=20u ng=3
xlv_rp   inn_rp vtail_rp avdd_rp avdd_rp sg13_hv_pmos w=3u l=20u ng=3

* ---- case _za
xbias_za en_za vbias_a_za vbias_b_za vbn_dac_za ready_za avdd_za 0 bias
xdac_za  0 0 0 0 0 avdd_za en_za vbn_dac_za vtail_za avdd_za 0 dac
xla_za   inn_za vbias_a_za avdd_za avdd_za sg13_hv_pmos w=60u l=20u ng=60
xlb_za   inn_za vbias_b_za avdd_za avdd_za sg13_hv_pmos w=3u l=20u ng=3
xlv_za   inn_za vtail_za avdd_za avdd_za sg13_hv_pmos w=3u l=20u ng=3

* ---- case _zb
xbias_zb en_zb vbias_a_zb vbias_b_zb vbn_dac_zb ready_zb avdd_zb 0 bias
xdac_zb  0 0 0 0 0 avdd_zb en_zb vbn_dac_zb vtail_zb avdd_zb 0 dac
xla_zb   inn_zb vbias_a_zb avdd_zb avdd_zb sg13_hv_pmos w=60u l=20u ng=60
xlb_zb   inn_zb vbias_b_zb avdd_zb avdd_zb sg13_hv_pmos w=3u l=20u ng=3
xlv_zb   inn_zb vtail_zb avdd_zb avdd_zb sg13_hv_pmos w=3u l=20u ng=3

* ---- load returns, 1.0 V at 3.3 V, following each supply
* Each unit puts three tail-sized PMOS gates on its bias (its tail and the
* 1/40 device of its cascode bias). They are drawn here as saturated tails, which slightly
* overstates the load, and return to a node that follows the supply so
* that no junction is forward biased during the ramp.
rinn1_en avdd_en inn_en 23k
rinn2_en inn_en 0 10k
rinn1_rp avdd_rp inn_rp 23k
rinn2_rp inn_rp 0 10k
rinn1_za avdd_za inn_za 23k
rinn2_za inn_za 0 10k
rinn1_zb avdd_zb inn_zb 23k
rinn2_zb inn_zb 0 10k

* ---- half-supply reference for the ready edges
rmid1_en avdd_en mid_en 1meg
rmid2_en mid_en 0 1meg

* ---- zero states
.ic v(xbias_za.gpa)={vdd} v(xbias_za.gna)=0
.ic v(xbias_zb.gb)={vdd} v(xbias_zb.g3)={vdd} v(xbias_zb.gnb)=0

.control
save @n.xbias_en.xa_p1.nsg13_hv_pmos[ids] @n.xbias_en.xa_p2.nsg13_hv_pmos[ids] @n.xbias_en.xb_p1.nsg13_hv_pmos[ids] @n.xbias_en.xb_p3.nsg13_hv_pmos[ids] v(ready_en) @n.xbias_rp.xa_p1.nsg13_hv_pmos[ids] @n.xbias_rp.xa_p2.nsg13_hv_pmos[ids] @n.xbias_rp.xb_p1.nsg13_hv_pmos[ids] @n.xbias_rp.xb_p3.nsg13_hv_pmos[ids] v(ready_rp)
save @n.xbias_za.xa_p1.nsg13_hv_pmos[ids] @n.xbias_za.xa_p2.nsg13_hv_pmos[ids] @n.xbias_za.xb_p1.nsg13_hv_pmos[ids] @n.xbias_za.xb_p3.nsg13_hv_pmos[ids] v(ready_za) @n.xbias_zb.xa_p1.nsg13_hv_pmos[ids] @n.xbias_zb.xa_p2.nsg13_hv_pmos[ids] @n.xbias_zb.xb_p1.nsg13_hv_pmos[ids] @n.xbias_zb.xb_p3.nsg13_hv_pmos[ids] v(ready_zb)
save v(mid_en)
save @n.xla_en.nsg13_hv_pmos[ids] @n.xlb_en.nsg13_hv_pmos[ids] @n.xlv_en.nsg13_hv_pmos[ids]
save @n.xla_rp.nsg13_hv_pmos[ids] @n.xlb_rp.nsg13_hv_pmos[ids] @n.xlv_rp.nsg13_hv_pmos[ids]
tran 0.2u 2m 0 1u

* ---- core currents and their final values
let ia_en = abs(@n.xbias_en.xa_p1.nsg13_hv_pmos[ids]) + abs(@n.xbias_en.xa_p2.nsg13_hv_pmos[ids])
let ib_en = abs(@n.xbias_en.xb_p1.nsg13_hv_pmos[ids]) + abs(@n.xbias_en.xb_p3.nsg13_hv_pmos[ids])
let ia_rp = abs(@n.xbias_rp.xa_p1.nsg13_hv_pmos[ids]) + abs(@n.xbias_rp.xa_p2.nsg13_hv_pmos[ids])
let ib_rp = abs(@n.xbias_rp.xb_p1.nsg13_hv_pmos[ids]) + abs(@n.xbias_rp.xb_p3.nsg13_hv_pmos[ids])
let ia_za = abs(@n.xbias_za.xa_p1.nsg13_hv_pmos[ids]) + abs(@n.xbias_za.xa_p2.nsg13_hv_pmos[ids])
let ib_za = abs(@n.xbias_za.xb_p1.nsg13_hv_pmos[ids]) + abs(@n.xbias_za.xb_p3.nsg13_hv_pmos[ids])
let ia_zb = abs(@n.xbias_zb.xa_p1.nsg13_hv_pmos[ids]) + abs(@n.xbias_zb.xa_p2.nsg13_hv_pmos[ids])
let ib_zb = abs(@n.xbias_zb.xb_p1.nsg13_hv_pmos[ids]) + abs(@n.xbias_zb.xb_p3.nsg13_hv_pmos[ids])

meas tran fa_en avg ia_en from=1.8m to=2m
meas tran fb_en avg ib_en from=1.8m to=2m
meas tran fa_rp avg ia_rp from=1.8m to=2m
meas tran fb_rp avg ib_rp from=1.8m to=2m
meas tran fa_za avg ia_za from=1.8m to=2m
meas tran fb_za avg ib_za from=1.8m to=2m
meas tran fa_zb avg ia_zb from=1.8m to=2m
meas tran fb_zb avg ib_zb from=1.8m to=2m

* ---- last time outside the 2% band
let ea_en = abs(ia_en / fa_en - 1)
let sa_en = vecmax((ea_en gt 0.02) * time)
let eb_en = abs(ib_en / fb_en - 1)
let sb_en = vecmax((eb_en gt 0.02) * time)
let ea_rp = abs(ia_rp / fa_rp - 1)
let sa_rp = vecmax((ea_rp gt 0.02) * time)
let eb_rp = abs(ib_rp / fb_rp - 1)
let sb_rp = vecmax((eb_rp gt 0.02) * time)
let ea_za = abs(ia_za / fa_za - 1)
let sa_za = vecmax((ea_za gt 0.02) * time)
let eb_za = abs(ib_za / fb_za - 1)
let sb_za = vecmax((eb_za gt 0.02) * time)
let ea_zb = abs(ia_zb / fa_zb - 1)
let sa_zb = vecmax((ea_zb gt 0.02) * time)
let eb_zb = abs(ib_zb / fb_zb - 1)
let sb_zb = vecmax((eb_zb gt 0.02) * time)

* ---- load tails, the same band
let la_en = abs(@n.xla_en.nsg13_hv_pmos[ids])
meas tran ga_en avg la_en from=1.8m to=2m
let ua_en = vecmax((abs(la_en / ga_en - 1) gt 0.02) * time)
let lb_en = abs(@n.xlb_en.nsg13_hv_pmos[ids])
meas tran gb_en avg lb_en from=1.8m to=2m
let ub_en = vecmax((abs(lb_en / gb_en - 1) gt 0.02) * time)
let lv_en = abs(@n.xlv_en.nsg13_hv_pmos[ids])
meas tran gv_en avg lv_en from=1.8m to=2m
let uv_en = vecmax((abs(lv_en / gv_en - 1) gt 0.02) * time)
let la_rp = abs(@n.xla_rp.nsg13_hv_pmos[ids])
meas tran ga_rp avg la_rp from=1.8m to=2m
let ua_rp = vecmax((abs(la_rp / ga_rp - 1) gt 0.02) * time)
let lb_rp = abs(@n.xlb_rp.nsg13_hv_pmos[ids])
meas tran gb_rp avg lb_rp from=1.8m to=2m
let ub_rp = vecmax((abs(lb_rp / gb_rp - 1) gt 0.02) * time)
let lv_rp = abs(@n.xlv_rp.nsg13_hv_pmos[ids])
meas tran gv_rp avg lv_rp from=1.8m to=2m
let uv_rp = vecmax((abs(lv_rp / gv_rp - 1) gt 0.02) * time)

* ---- ready edges
meas tran r_en when v(ready_en)=v(mid_en) rise=last
meas tran r_rp when v(ready_rp)=v(mid_en) rise=last
meas tran r_za when v(ready_za)=v(mid_en) rise=last
meas tran r_zb when v(ready_zb)=v(mid_en) rise=last

* ---- figures, en and ramp from their edges at 20 us
let settle = vector(8)
let settle[0] = sa_en - 20u
let settle[1] = sb_en - 20u
let settle[2] = sa_rp - 20u
let settle[3] = sb_rp - 20u
let settle[4] = sa_za
let settle[5] = sb_za
let settle[6] = sa_zb
let settle[7] = sb_zb
let ready = vector(4)
let ready[0] = r_en - 20u
let ready[1] = r_rp - 20u
let ready[2] = r_za
let ready[3] = r_zb
let t_bias_us        = 1e6 * vecmax(settle)
let t_bias_en_us     = 1e6 * vecmax(settle[0,1])
let t_bias_ramp_us   = 1e6 * vecmax(settle[2,3])
let t_bias_zero_a_us = 1e6 * vecmax(settle[4,5])
let t_bias_zero_b_us = 1e6 * vecmax(settle[6,7])
let t_ready_us       = 1e6 * vecmax(ready)
let tails = vector(6)
let tails[0] = ua_en - 20u
let tails[1] = ub_en - 20u
let tails[2] = uv_en - 20u
let tails[3] = ua_rp - 20u
let tails[4] = ub_rp - 20u
let tails[5] = uv_rp - 20u
let t_tails_us       = 1e6 * vecmax(tails)
let t_ready_en_us    = 1e6 * ready[0]
let t_ready_ramp_us  = 1e6 * ready[1]
let i_core_a_na      = 1e9 * fa_en
let i_core_b_na      = 1e9 * fb_en
print t_bias_us t_bias_en_us t_bias_ramp_us t_bias_zero_a_us t_bias_zero_b_us
print t_ready_us t_ready_en_us t_ready_ramp_us t_tails_us i_core_a_na i_core_b_na
.endc

.end
