comparator: trip point, kickback on the replica capacitor and decision delay

* ------------------------------------------------------------------------------
* comparator.sp   trip point, kickback and decision delay
* ------------------------------------------------------------------------------

.param inn    = 0.6
.param vcal   = {inn + 0.2}
.param tstep  = 2u
.param slope  = {0.1m / tstep}
.param rsrc   = 100meg
.param cr     = 2.2p
.param vstart = {vcal - 6m}

* ---- supplies and the bias block's vbias_a line
vavdd   avdd   0 {vdd}
vdvdd   dvdd   0 {dvdd}
xbias   avdd   vbias vbias_b vbn_dac ready avdd 0 bias
* the twenty highpass unit tails on the same line load it with about 1 pF
cbias   vbias  0   1p

* ---- inputs
* vrep is Cr charged through 100 Mohm from a ramp, and starts at the ramp's
* lag so that it moves 0.1 mV between strobes from the start.
vramp   ramp   0 pwl(0 {vstart + slope*rsrc*cr} 250u {vstart + slope*rsrc*cr + slope*250u})
rsrc    ramp   vrep {rsrc}
xcr     vrep   inn  cap_cmim w=37.45u l=37.45u
vinn    inn    0 {inn}
vref    ref    0 {vcal}
rcal    ref    vcal 10k
.ic v(vrep)={vstart}

* ---- controls through 1 kohm
* cal is high from the start, since its rising edge kicks Cr by tens of mV
* through the preamplifier pair. The search resets the replica after it.
vcal_en cal_s  0 {vdd}
rcal_en cal_s  cal 1k
vstrobe stb_s  0 pulse(0 {vdd} 10u 20n 20n {tstep/2 - 20n} {tstep})
rstrobe stb_s  strobe 1k

* ---- comparator and its load
xcmp    vrep vcal strobe cal vbias cmp_h avdd 0 comparator
xlsd    cmp_h  cmp dvdd 0 ls_down
ccmp    cmp    0   5f

.csparam vdd_cs={vdd}
.csparam dvdd_cs={dvdd}
.csparam tstep_cs={tstep}
.csparam slope_cs={slope}

* The strobe edges are breakpoints and the latch is held to the truncation
* error; a 20 ns ceiling on the step between them keeps the 0.1 mV ramp.
.tran 2n 250u 0 20n

.control
option method=gear reltol=1e-4
* Every figure comes from the strobes up to the flip, so the run ends there.
* cmp_h can start high until the first strobe resets it (ss_cold), so the
* stop on its rise is set only after that strobe.
let vh   = vdd_cs/2
stop when time > 15u
run
delete all
stop when v(cmp_h) > $&vh
resume
let diff = v(vrep) - v(vcal)

* trip: the strobe that first returns high decides it
meas tran t_flip   when v(cmp_h)=$&vh rise=1
meas tran t_strobe when v(strobe)=$&vh rise=last from=5u to=$&t_flip
meas tran d_trip   find diff at=$&t_strobe
let trip_mv   = d_trip*1e3
let t_cmp_ns  = (t_flip - t_strobe)*1e9

* kickback over the strobe before the flip, less the ramp
let t_kick    = t_strobe - tstep_cs
let t_k0      = t_kick - 50n
let t_k1      = t_kick + tstep_cs - 50n
let t_kh      = t_kick + tstep_cs/2
meas tran d_before find diff at=$&t_k0
meas tran d_after  find diff at=$&t_k1
let level = diff - slope_cs*time
meas tran l_before find level at=$&t_k0
meas tran l_max    max  level from=$&t_k0 to=$&t_kh
meas tran l_min    min  level from=$&t_k0 to=$&t_kh
let kick_mv      = (d_after - d_before - slope_cs*tstep_cs)*1e3
let kick_peak_mv = max(abs(l_max - l_before), abs(l_min - l_before))*1e3
print trip_mv kick_mv kick_peak_mv t_cmp_ns
.endc

.end
