Replica residual offset in the search's timing
* ------------------------------------------------------------------------------
* replica.sp          Replica residual offset after auto-zero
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
.param t0    = 300u
.param twait = {16*tclk}
.param ttri  = {15*tclk}
.param s0    = {t0 + twait}
.param s1    = {s0 + ttri}
.param s6    = {s0 + 6*ttri}
.param tstop = {s6 + 14*tclk - 20n}

* ---- supplies and references through 1 kohm
* vcal equals inn through the search's six trials, so vs is zero, and steps
* 200 mV up in a seventh trial that gives the integrator's gain.
vavdd   avdd    0 pwl(0 0 10u {vdd})
vdvdd   dvdd    0 pwl(0 0 10u {dvdd})
vinn    inn_src 0 pwl(0 0 10u {inn})
rinn    inn_src inn 1k
vcal    cal_ref 0 pwl(0 0 10u {inn} {s6 + tclk} {inn} {s6 + tclk + 1u} {inn + 0.2})
rcal    cal_ref vcal 1k

* ---- bias block and DAC at mid code
ven     en_src  0 pwl(0 0 20u 0 {20u + tedge} {vdd})
ren     en_src  en 1k
xbias   en vbias_a vbias_b vbn_dac ready avdd 0 bias
xdac    0 0 0 0 0 avdd en vbn_dac vtail avdd 0 dac

* ---- other loads on the bias lines
* Five tail-sized gates a unit: 20 Na units on vbias_a, Nb on vbias_b, and
* the six integrator units on vtail.
xla     0 vbias_a avdd avdd sg13_hv_pmos w=100u l=20u ng=100
xlb     0 vbias_b avdd avdd sg13_hv_pmos w=5u   l=20u ng=5
xlv     0 vtail   avdd avdd sg13_hv_pmos w=30u  l=20u ng=30
cwvt    vtail   0 40f
cwva    vbias_a 0 40f

* ---- search outputs at 1.2 V through 1 kohm, on clock edges
* Each line is the sum of a one-shot wait and a per-trial train: the wait
* keeps az and rst high for 16 periods before the first trial.
vcal_l  cal_s   0 pulse(0 {dvdd} {t0} {tedge} {tedge} 1 2)
rcal_l  cal_s   cal_l 1k
vaz_w   az_s    az_t pulse(0 {dvdd} {t0} {tedge} {tedge} {twait + tclk - tedge} 1)
vaz_t   az_t    0 pulse(0 {dvdd} {s1} {tedge} {tedge} {tclk - tedge} {ttri})
raz_l   az_s    az_l 1k
vrst_w  rst_s   rst_t pulse(0 {dvdd} {t0} {tedge} {tedge} {twait + 2*tclk - tedge} 1)
vrst_t  rst_t   0 pulse(0 {dvdd} {s1} {tedge} {tedge} {2*tclk - tedge} {ttri})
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
.csparam tstop_cs={tstop}

.options method=gear
.tran 0.5u {tstop}

.control
save v(vrep) v(inn) v(xrep.vs)
run

* ---- ramp slope of each trial, from one period after release to the strobe
* The first period after rst falls holds the switch's charge step, which is
* not offset, so the slope is read over the next eleven periods.
let slope = vector(7)
let k = 0
while k < 7
  let ta = s0_cs + k*ttri_cs + 3*tclk_cs
  let tb = s0_cs + k*ttri_cs + 14*tclk_cs - 50n
  meas tran va find v(vrep) at=$&ta
  meas tran vb find v(vrep) at=$&tb
  let slope[k] = (vb - va)/(tb - ta)
  let k = k + 1
end

* ---- gain from the seventh trial, vs read at mid ramp
let tm = s0_cs + 6*ttri_cs + 8*tclk_cs
meas tran vs_mid  find v(xrep.vs) at=$&tm
meas tran inn_mid find v(inn) at=$&tm
let vs_v  = vs_mid - inn_mid
let gain  = (slope[6] - slope[5])/vs_v
let gnt_cr = gain*12*tclk_cs

* ---- residual offset of each search trial, at the unit's input
let residual = 1e6*slope/gain
let residual_trial1_uv = residual[0]
let residual_trial2_uv = residual[1]
let residual_trial3_uv = residual[2]
let residual_trial4_uv = residual[3]
let residual_trial5_uv = residual[4]
let residual_trial6_uv = residual[5]
let worst = vecmax(abs(residual[0,5]))
let residual_uv = residual_trial1_uv
if abs(residual_trial2_uv) >= worst
  let residual_uv = residual_trial2_uv
end
if abs(residual_trial3_uv) >= worst
  let residual_uv = residual_trial3_uv
end
if abs(residual_trial4_uv) >= worst
  let residual_uv = residual_trial4_uv
end
if abs(residual_trial5_uv) >= worst
  let residual_uv = residual_trial5_uv
end
if abs(residual_trial6_uv) >= worst
  let residual_uv = residual_trial6_uv
end
let vs_mv = vs_v*1e3
print residual_uv gnt_cr vs_mv
print residual_trial1_uv residual_trial2_uv residual_trial3_uv
print residual_trial4_uv residual_trial5_uv residual_trial6_uv
.endc

.end
