Unit OTA bench
* ------------------------------------------------------------------------------
* ota.sp              Unit OTA at the integrator tail
* ------------------------------------------------------------------------------

.include spice/ota.spice

.param vcm   = 0.6
.param itail = 60n

* ---- supplies
vavdd   avdd 0 {vdd}
vvss    vss  0 0

* ---- tail diode, same device as the unit tail
xdiode  vbias vbias avdd avdd sg13_hv_pmos w=1u l=20u
ibias   vbias vss {itail}
cbias   vbias vss 1p

* ---- inputs through 1 kohm
vinp    sp   0 dc {vcm} ac 1
vinm    sm   0 dc {vcm}
rinp    sp   inp 1k
rinm    sm   inm 1k

* ---- output held at the reference, its current is the OTA current
vout    out  0 dc {vcm}

xdut    inp inm out vbias avdd vss ota

.options method=gear reltol=1e-4 klu

.csparam vcm_cs={vcm}

.control
set filetype=ascii
let vlo = vcm_cs - 0.2
let vhi = vcm_cs + 0.2
let olo = vcm_cs - 0.1
let ohi = vcm_cs + 0.1

* ---- transconductance and offset at the unit tail
dc vinp $&vlo $&vhi 0.5m
let iout = i(vout)
let gm   = deriv(iout)
meas dc g_s    find gm  at=$&vcm_cs
meas dc vzero  when iout=0
let g_ns   = g_s*1e9
let vos_mv = (vzero - vcm_cs)*1e3
print g_ns vos_mv

* ---- output conductance, gain
dc vout $&olo $&ohi 1m
let gout = deriv(i(vout))
meas dc gout_s find gout at=$&vcm_cs
let g_s = dc1.g_s
let gain_db = 20*log10(g_s/abs(gout_s))
print gain_db

* ---- mirror pole, short-circuit transconductance
ac dec 40 100 100meg
let gac = mag(i(vout))
meas ac g_lf find gac at=100
let g_3db = g_lf/sqrt(2)
meas ac mirror_pole_hz when gac=g_3db fall=1
print mirror_pole_hz

* ---- linearity at four times the tail
alter ibias dc = 240n
dc vinp $&vlo $&vhi 0.5m
let iout4 = i(vout)
let gm4   = deriv(iout4)
meas dc vz4     when iout4=0
let vlo = vz4 - 0.1
let vhi = vz4 + 0.1
meas dc g4_mid  find gm4 at=$&vz4
meas dc g4_lo   find gm4 at=$&vlo
meas dc g4_hi   find gm4 at=$&vhi
let g4_min  = min(g4_lo, g4_hi)
let g4_max  = max(g4_lo, g4_hi)
let g_spread_pct = 100*max(abs(1 - g4_min/g4_mid), abs(g4_max/g4_mid - 1))
let g4_ns = g4_mid*1e9
print g4_ns g_spread_pct
.endc

.end
