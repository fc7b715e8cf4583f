Replica trials and residual offset in the search's timing
* ------------------------------------------------------------------------------
* replica.sp          Replica trials and residual offset
* ------------------------------------------------------------------------------

.include spice/ota.spice
.include spice/bias.spice
.include spice/dac.spice
.include spice/replica.spice
.include spice/comparator.spice
.include spice/ls_up.spice
.include spice/ls_down.spice

.param inn   = 0.6
.param tclk  = {1/32768}
.param tedge = 10n
* The search starts 1.08 ms after en, past the bias block's start-up at
* every corner and crossing (at most 976 us, at ff_cold_high).
.param t0    = 1.1m
.param twait = {9*tclk}
.param ttri  = {12*tclk}
.param s0    = {t0 + twait}
.param s6    = {s0 + 6*ttri}
.param s7    = {s0 + 7*ttri}
.param tstop = {s0 + 8*ttri + 11*tclk + 20n}

* ---- supplies and references through 1 kohm
* vcal stands 200 mV over inn for the six trials of the search and a
* seventh at code 33, then at inn for two more that give the offset.
vavdd   avdd    0 pwl(0 0 10u {vdd})
vdvdd   dvdd    0 pwl(0 0 10u {dvdd})
vinn    inn_src 0 pwl(0 0 10u {inn})
rinn    inn_src inn 1k
vcal    cal_ref 0 pwl(0 0 10u {inn + 0.2} {s7 + tclk} {inn + 0.2} {s7 + tclk + 1u} {inn})
rcal    cal_ref vcal 1k

* ---- bias block and DAC at code 32, then 33 for the seventh trial
ven     en_src  0 pwl(0 0 20u 0 {20u + tedge} {vdd})
ren     en_src  en 1k
vcode0  code0_s 0 pwl(0 0 {s6} 0 {s6 + tedge} {vdd} {s7} {vdd} {s7 + tedge} 0)
rcode0  code0_s code0 1k
xbias   en vbias_a vbias_b vbn_dac ready avdd 0 bias
xdac    code0 0 0 0 0 avdd en vbn_dac vtail avdd 0 dac

* ---- other loads on the bias lines
* Three tail-sized gates a unit: 20 Na units on vbias_a, Nb on vbias_b, and
* the six integrator units on vtail.
xla     0 vbias_a avdd avdd sg13_hv_pmos w=60u l=20u ng=60
xlb     0 vbias_b avdd avdd sg13_hv_pmos w=3u   l=20u ng=3
xlv     0 vtail   avdd avdd sg13_hv_pmos w=18u  l=20u ng=18
cwvt    vtail   0 40f
cwva    vbias_a 0 40f

* ---- search outputs at 1.2 V through 1 kohm, on clock edges
* The wait keeps az and rst high for 9 periods. Each trial then holds rst
* for 5 periods with az in the second to fourth, integrates for 6 and
* strobes in the twelfth.
vcal_l  cal_s   0 pulse(0 {dvdd} {t0} {tedge} {tedge} 1 2)
rcal_l  cal_s   cal_l 1k
vaz_w   az_s    az_t pulse(0 {dvdd} {t0} {tedge} {tedge} {twait - tedge} 1)
vaz_t   az_t    0 pulse(0 {dvdd} {s0 + tclk} {tedge} {tedge} {3*tclk - tedge} {ttri})
raz_l   az_s    az_l 1k
vrst_w  rst_s   rst_t pulse(0 {dvdd} {t0} {tedge} {tedge} {twait - tedge} 1)
vrst_t  rst_t   0 pulse(0 {dvdd} {s0} {tedge} {tedge} {5*tclk - tedge} {ttri})
rrst_l  rst_s   rst_l 1k
* The comparator is a load only and is never strobed: decisions near
* balance stopped some mismatch samples with "timestep too small" on inn.
vstb_l  stb_s   0 0
rstb_l  stb_s   strobe_l 1k

* ---- up shifters
xlscal  cal_l    cal    dvdd avdd 0 ls_up
xlsaz   az_l     az     dvdd avdd 0 ls_up
xlsrst  rst_l    rst    dvdd avdd 0 ls_up
xlsstb  strobe_l strobe dvdd avdd 0 ls_up

* ---- replica, comparator as its load
xrep    vcal inn vrep vtail az rst cal avdd 0 replica
xcmp    vrep vcal strobe cal vbias_a cmp_h avdd 0 comparator
xlscm   cmp_h cmp dvdd 0 ls_down
cwvr    vrep 0 5f

.csparam tclk_cs={tclk}
.csparam s0_cs={s0}
.csparam ttri_cs={ttri}

.options method=gear chgtol=1e-16
* A 1 us ceiling: with 2 us, gear stopped on inn during the bias start-up at
* ff_hot. The switch edges are held to the truncation error.
.tran 0.5u {tstop} 0 1u

.control
save v(vrep) v(vcal) v(inn) v(xrep.vs)
run

* ---- vrep - vcal at each strobe, and the ramp slope of each trial
* The slope is read from one period after release to the strobe, because
* the first period holds the reset switch's charge step.
let strobe_mv = vector(9)
let slope = vector(9)
let k = 0
while k < 9
  let ts = s0_cs + k*ttri_cs + 11*tclk_cs - 50n
  let ta = s0_cs + k*ttri_cs + 6*tclk_cs
  meas tran vrep_s find v(vrep) at=$&ts
  meas tran vcal_s find v(vcal) at=$&ts
  meas tran vrep_a find v(vrep) at=$&ta
  let strobe_mv[k] = 1e3*(vrep_s - vcal_s)
  let slope[k] = (vrep_s - vrep_a)/(ts - ta)
  let k = k + 1
end

* ---- agreement of the six trials, in codes
let trial1_mv = strobe_mv[0]
let trial2_mv = strobe_mv[1]
let trial3_mv = strobe_mv[2]
let trial4_mv = strobe_mv[3]
let trial5_mv = strobe_mv[4]
let trial6_mv = strobe_mv[5]
let trial_spread_mv = vecmax(strobe_mv[0,5]) - vecmin(strobe_mv[0,5])
let code_step_mv = strobe_mv[6] - strobe_mv[5]
let trial_spread_codes = trial_spread_mv/code_step_mv

* ---- residual offset at the unit's input, from the last trial
* The six trials' slope is g (vs + residual)/Cr and the last one's g residual/Cr.
let tm = s0_cs + 5*ttri_cs + 8*tclk_cs
meas tran vs_mid  find v(xrep.vs) at=$&tm
meas tran inn_mid find v(inn) at=$&tm
let vs_v   = vs_mid - inn_mid
let gain   = (slope[5] - slope[8])/vs_v
let gnt_cr = gain*6*tclk_cs
let residual_uv = 1e6*slope[8]/gain
let vs_mv = vs_v*1e3

* ---- charge step at release, from the sixth ramp's line back to the release
let tr = s0_cs + 5*ttri_cs + 5*tclk_cs
let ta6 = s0_cs + 5*ttri_cs + 6*tclk_cs
meas tran vrep_6 find v(vrep) at=$&ta6
meas tran inn_6 find v(inn) at=$&tr
let release_step_mv = 1e3*(vrep_6 - slope[5]*(ta6 - tr) - inn_6)

print trial_spread_codes trial_spread_mv code_step_mv
print trial1_mv trial2_mv trial3_mv trial4_mv trial5_mv trial6_mv
print residual_uv gnt_cr vs_mv release_step_mv
.endc

.end
