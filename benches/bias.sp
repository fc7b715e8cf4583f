Logvane bias: core currents, unit tails and power-down current

* ------------------------------------------------------------------------------
* bias.sp             Bias core currents and power-down current
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4 rshunt=1e13

* rshunt gives the nodes that float in the off state a DC path, so that the
* first operating point converges. It adds about 0.05 nA to ipd_na.

* ---- supplies
vdd     avdd 0 {vdd}
vpd     avdd_pd 0 {vdd}
vld     avdd_ld 0 {vdd}

* ---- enabled bias, DAC at mid code
ven     en_src 0 pulse(0 {vdd} 10u 10n 10n 10 20)
ren     en_src en 1k
xbias   en vbias_a vbias_b vbn_dac ready avdd 0 bias
xdac    0 0 0 0 0 avdd en vbn_dac vtail avdd 0 dac

* unit tails on their own supply, drains at the pair's source
* vbias_a carries 20 of them, one of which is measured.
vta     tail_a 0 2.0
vta19   tail_a19 0 2.0
vtb     tail_b 0 2.0
xta     tail_a vbias_a avdd_ld avdd_ld sg13_hv_pmos w=1u l=20u
xtb     tail_b vbias_b avdd_ld avdd_ld sg13_hv_pmos w=1u l=20u
xta19   tail_a19 vbias_a avdd_ld avdd_ld sg13_hv_pmos w=19u l=20u ng=19
vtv     tail_v 0 2.0
xtv     tail_v vtail avdd_ld avdd_ld sg13_hv_pmos w=1u l=20u

* ---- disabled bias and DAC, codes high
rpd     0 en_pd 1k
rcode   avdd_pd code_pd 1k
xbias_pd en_pd pa pb pn prdy avdd_pd 0 bias
xdac_pd code_pd code_pd code_pd code_pd code_pd code_pd en_pd pn ptail avdd_pd 0 dac

* ---- settled figures from the last 0.2 ms
.control
save i(vta) i(vtb) i(vdd) i(vpd) i(vtv) v(ready)
save v(avdd_pd) v(pa) v(pb) v(pn) v(prdy) v(ptail)
save @n.xbias.xa_p1.nsg13_hv_pmos[ids] @n.xbias.xa_p2.nsg13_hv_pmos[ids]
save @n.xbias.xb_p1.nsg13_hv_pmos[ids] @n.xbias.xb_p3.nsg13_hv_pmos[ids]
tran 1u 1.5m
meas tran ia1  avg @n.xbias.xa_p1.nsg13_hv_pmos[ids] from=1.3m to=1.5m
meas tran ia2  avg @n.xbias.xa_p2.nsg13_hv_pmos[ids] from=1.3m to=1.5m
meas tran ib1  avg @n.xbias.xb_p1.nsg13_hv_pmos[ids] from=1.3m to=1.5m
meas tran ib3  avg @n.xbias.xb_p3.nsg13_hv_pmos[ids] from=1.3m to=1.5m
meas tran ita  avg i(vta) from=1.3m to=1.5m
meas tran itb  avg i(vtb) from=1.3m to=1.5m
meas tran itv  avg i(vtv) from=1.3m to=1.5m
meas tran idd  avg i(vdd) from=1.3m to=1.5m
meas tran ipd  avg i(vpd) from=1.3m to=1.5m
meas tran off_a avg v(pa) from=1.3m to=1.5m
meas tran off_b avg v(pb) from=1.3m to=1.5m
meas tran off_t avg v(ptail) from=1.3m to=1.5m
meas tran off_n max v(pn) from=10u to=1.5m
meas tran off_r max v(prdy) from=10u to=1.5m
meas tran supply avg v(avdd_pd) from=1.3m to=1.5m
let i_core_a_na = 1e9 * (abs(ia1) + abs(ia2))
let i_core_b_na = 1e9 * (abs(ib1) + abs(ib3))
let i_tail_a_na = 1e9 * abs(ita)
let i_tail_b_na = 1e9 * abs(itb)
let i_tail_dac_na = 1e9 * abs(itv)
let i_active_na = -1e9 * idd
let ipd_na      = -1e9 * ipd
let off_vbias_a_mv = 1e3 * (supply - off_a)
let off_vbias_b_mv = 1e3 * (supply - off_b)
let off_vtail_mv   = 1e3 * (supply - off_t)
let off_vbn_dac_mv = 1e3 * off_n
let off_ready_mv   = 1e3 * off_r
print off_vbias_a_mv off_vbias_b_mv off_vtail_mv off_vbn_dac_mv off_ready_mv
print i_core_a_na i_core_b_na i_tail_a_na i_tail_b_na i_tail_dac_na i_active_na ipd_na
.endc

.end
