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
vinn    sn   0   dc 0.6
vdiff   sp   sn  dc 0 ac 1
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

.options method=gear reltol=1e-3 abstol=1e-9 vntol=1e-4 rshunt=1e12 klu
.nodeset v(hp)=0.6 v(xhp.y)=0.6

.control
set filetype=ascii


* ---- inn 0.6 V, inp - inn 0 mV
alter vinn  dc = 0.6
alter vdiff dc = 0
ac dec 25 1 200
let h = mag(v(hp) - v(inn))
meas ac h100 find h at=100
let h3 = h100/sqrt(2)
meas ac f_hp_0mv_hz when h=$&h3 rise=1
let kr = mag((v(xhp.y) - v(hp))/(v(inp) - v(hp)))
meas ac k_ratio find kr at=100

* ---- inn 0.6 V, inp - inn -5 mV
alter vinn  dc = 0.6
alter vdiff dc = -0.005
ac dec 25 1 200
let h = mag(v(hp) - v(inn))
meas ac h100 find h at=100
let h3 = h100/sqrt(2)
meas ac f_hp_m5mv_hz when h=$&h3 rise=1

* ---- inn 0.6 V, inp - inn 5 mV
alter vinn  dc = 0.6
alter vdiff dc = 0.005
ac dec 25 1 200
let h = mag(v(hp) - v(inn))
meas ac h100 find h at=100
let h3 = h100/sqrt(2)
meas ac f_hp_p5mv_hz when h=$&h3 rise=1

* ---- inn 0.5 V, inp - inn 0 mV
alter vinn  dc = 0.5
alter vdiff dc = 0
ac dec 25 1 200
let h = mag(v(hp) - v(inn))
meas ac h100 find h at=100
let h3 = h100/sqrt(2)
meas ac f_hp_inn_lo_hz when h=$&h3 rise=1
let kr = mag((v(xhp.y) - v(hp))/(v(inp) - v(hp)))
meas ac k_ratio_inn_lo find kr at=100

* ---- inn 0.7 V, inp - inn 0 mV
alter vinn  dc = 0.7
alter vdiff dc = 0
op
let tail_a_margin_v = abs(@n.xhp.xa01.xtail.nsg13_hv_pmos[vds]) - abs(@n.xhp.xa01.xtail.nsg13_hv_pmos[vdss])
let tail_b_margin_v = abs(@n.xhp.xb.xtail.nsg13_hv_pmos[vds]) - abs(@n.xhp.xb.xtail.nsg13_hv_pmos[vdss])
let y_offset_mv = (v(xhp.y) - v(hp))*1e3
print tail_a_margin_v tail_b_margin_v y_offset_mv
ac dec 25 1 200
let h = mag(v(hp) - v(inn))
meas ac h100 find h at=100
let h3 = h100/sqrt(2)
meas ac f_hp_inn_hi_hz when h=$&h3 rise=1
let kr = mag((v(xhp.y) - v(hp))/(v(inp) - v(hp)))
meas ac k_ratio_inn_hi find kr at=100

.endc

.end
