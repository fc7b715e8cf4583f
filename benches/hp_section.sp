Highpass section bench
* ------------------------------------------------------------------------------
* hp_section.sp       Highpass corner, multiplier ratio and tail headroom
* ------------------------------------------------------------------------------

.include spice/ota.spice
.include spice/hp_section.spice
.include spice/dac.spice
.include spice/bias.spice

* ---- supplies
vavdd   avdd 0 {vdd}
vvss    vss  0 0

* ---- input, inp - inn set by vdiff, both through 1 kohm
.param inn_level = 0.6
.param inp_offset = 0
vinn    sn   0   dc {inn_level}
vdiff   sp   sn  dc {inp_offset} ac 1
rinp    sp   inp 1k
rinn    sn   inn 1k

* ---- bias block and DAC at mid code, as in the channel
xbias   avdd vbias_a vbias_b vbn_dac ready avdd vss bias
xdac    vss vss vss vss vss avdd avdd vbn_dac vtail avdd vss dac

* ---- section released
xhp     inp inn hp vbias_a vbias_b avdd avdd avdd vss hp_section

* ---- next stage, the lossy integrator's four input units with their output held
xl1     hp  inn lo  vtail avdd vss ota
xl2     hp  inn lo  vtail avdd vss ota
xl3     hp  inn lo  vtail avdd vss ota
xl4     hp  inn lo  vtail avdd vss ota
vlo     lo  sn  dc 0

* ---- Nb tail copy
* The extracted section's devices carry no names to probe, so a copy of the
* Nb tail sits here at the same gate, source and drain voltages. The twenty
* Na tails share no unique net name after extraction and are not copied.
xcopy_b dcopy_b vbias_b avdd avdd sg13_hv_pmos w=1u l=20u
bcopy_b dcopy_b 0 v = v(xhp.xb.tail)

* ---- node set for each DC state
* The drawn section's operating point fell to the transient fallback when
* the state was altered under one fixed node set, so each state is set by
* parameter and reset, with y at Nb's systematic offset plus K times the
* input offset.
.nodeset v(hp)={inn_level} v(xhp.y)={inn_level + 0.06 + 10*inp_offset}

* reltol 1e-3 left the 0 mV state to the fallback at ss_cold
.options method=gear reltol=1e-4 abstol=1e-9 vntol=1e-4 rshunt=1e12 klu

.control
set filetype=ascii


* ---- inn 0.6 V, inp - inn 0 mV
alterparam inn_level = 0.6
alterparam inp_offset = 0
reset
ac dec 25 1 200
let h = mag(v(hp) - v(inn))
meas ac h100 find h at=100
let h3 = h100/sqrt(2)
meas ac f_hp_0mv_hz when h=$&h3 rise=1
let f_hp_hz = f_hp_0mv_hz
print f_hp_hz
let kr = mag((v(xhp.y) - v(hp))/(v(inp) - v(hp)))
meas ac k_ratio find kr at=100

* ---- inn 0.6 V, inp - inn -5 mV
alterparam inn_level = 0.6
alterparam inp_offset = -0.005
reset
ac dec 25 1 200
let h = mag(v(hp) - v(inn))
meas ac h100 find h at=100
let h3 = h100/sqrt(2)
meas ac f_hp_m5mv_hz when h=$&h3 rise=1
let f_hp_hz = f_hp_m5mv_hz
print f_hp_hz

* ---- inn 0.6 V, inp - inn 5 mV
alterparam inn_level = 0.6
alterparam inp_offset = 0.005
reset
ac dec 25 1 200
let h = mag(v(hp) - v(inn))
meas ac h100 find h at=100
let h3 = h100/sqrt(2)
meas ac f_hp_p5mv_hz when h=$&h3 rise=1
let f_hp_hz = f_hp_p5mv_hz
print f_hp_hz

* ---- inn 0.5 V, inp - inn -5 mV
alterparam inn_level = 0.5
alterparam inp_offset = -0.005
reset
ac dec 25 1 200
let h = mag(v(hp) - v(inn))
meas ac h100 find h at=100
let h3 = h100/sqrt(2)
meas ac f_hp_inn_lo_hz when h=$&h3 rise=1
let f_hp_hz = f_hp_inn_lo_hz
print f_hp_hz
let kr = mag((v(xhp.y) - v(hp))/(v(inp) - v(hp)))
meas ac k_ratio_inn_lo find kr at=100
op
let y_inn_lo_v = v(xhp.y)
print y_inn_lo_v

* ---- inn 0.7 V, inp - inn +5 mV
alterparam inn_level = 0.7
alterparam inp_offset = 0.005
reset
op
let tail_b_margin_v = abs(@n.xcopy_b.nsg13_hv_pmos[vds]) - abs(@n.xcopy_b.nsg13_hv_pmos[vdss])
let y_offset_mv = (v(xhp.y) - v(hp))*1e3
let vsg_b_v = v(xhp.xb.tail) - v(hp)
print tail_b_margin_v y_offset_mv vsg_b_v
ac dec 25 1 200
let h = mag(v(hp) - v(inn))
meas ac h100 find h at=100
let h3 = h100/sqrt(2)
meas ac f_hp_inn_hi_hz when h=$&h3 rise=1
let f_hp_hz = f_hp_inn_hi_hz
print f_hp_hz
let kr = mag((v(xhp.y) - v(hp))/(v(inp) - v(hp)))
meas ac k_ratio_inn_hi find kr at=100

.endc

.end
