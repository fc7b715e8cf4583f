Filter loop stability bench
* ------------------------------------------------------------------------------
* stability.sp        Loop gain of the highpass and integrator loops
* ------------------------------------------------------------------------------

.include spice/ota.spice
.include spice/lossless_integrator.spice
.include spice/lossy_integrator.spice
.include spice/bias.spice
.include spice/dac.spice

* ---- supplies and reference
vavdd   avdd 0 {vdd}
vvss    vss  0 0
vinn    sn   0   dc 0.6
rinn    sn   inn 1k
rinp    sn   inp 1k

* ---- bias block and DAC, as in the channel
* The highpass copy runs from the bias block's vbias_a and vbias_b. The
* integrator copies run from the DAC, at code 0 first and then code 63,
* set through its code inputs.
xbias   avdd vbias_a vbias_b vbn_dac ready avdd vss bias
xdac    code code code code code code avdd vbn_dac vtail avdd vss dac
vcode   code vss dc 0

* ==============================================================================
* ---- highpass copy, broken at the Na outputs
* ==============================================================================
* The Na units see no signal at their outputs, which their 76 dB gain makes
* exact. The probe current is what Na returns for the current injected into y.

xha01   inp hph yna vbias_a avdd vss ota
xha02   inp hph yna vbias_a avdd vss ota
xha03   inp hph yna vbias_a avdd vss ota
xha04   inp hph yna vbias_a avdd vss ota
xha05   inp hph yna vbias_a avdd vss ota
xha06   inp hph yna vbias_a avdd vss ota
xha07   inp hph yna vbias_a avdd vss ota
xha08   inp hph yna vbias_a avdd vss ota
xha09   inp hph yna vbias_a avdd vss ota
xha10   inp hph yna vbias_a avdd vss ota
xha11   inp hph yna vbias_a avdd vss ota
xha12   inp hph yna vbias_a avdd vss ota
xha13   inp hph yna vbias_a avdd vss ota
xha14   inp hph yna vbias_a avdd vss ota
xha15   inp hph yna vbias_a avdd vss ota
xha16   inp hph yna vbias_a avdd vss ota
xha17   inp hph yna vbias_a avdd vss ota
xha18   inp hph yna vbias_a avdd vss ota
xha19   inp hph yna vbias_a avdd vss ota
xha20   inp hph yna vbias_a avdd vss ota
vph     yna yh  dc 0
iih     vss yh  dc 0 ac 1
xhb     hph yh  yh  vbias_b avdd vss ota

xhc1    yh  hph cap_cmim w=81.65u l=81.65u
xhc2    yh  hph cap_cmim w=81.65u l=81.65u
xhc3    yh  hph cap_cmim w=81.65u l=81.65u
xhc4    yh  hph cap_cmim w=81.65u l=81.65u
xhcy1   yh  inn cap_cmim w=57.7u l=57.7u
xhcy2   yh  inn cap_cmim w=57.7u l=57.7u

xhr01   hph hr01 vss rhigh w=0.5u l=1691u b=0
xhr02   hr01 hr02 vss rhigh w=0.5u l=1691u b=0
xhr03   hr02 hr03 vss rhigh w=0.5u l=1691u b=0
xhr04   hr03 hr04 vss rhigh w=0.5u l=1691u b=0
xhr05   hr04 hr05 vss rhigh w=0.5u l=1691u b=0
xhr06   hr05 hr06 vss rhigh w=0.5u l=1691u b=0
xhr07   hr06 hr07 vss rhigh w=0.5u l=1691u b=0
xhr08   hr07 hr08 vss rhigh w=0.5u l=1691u b=0
xhr09   hr08 hr09 vss rhigh w=0.5u l=1691u b=0
xhr10   hr09 inn  vss rhigh w=0.5u l=1691u b=0

* released switches
xhys_n  yh  vss  hph vss  sg13_hv_nmos w=0.5u l=0.5u
xhys_p  yh  avdd hph avdd sg13_hv_pmos w=0.5u l=0.5u
xhhs_n  hph vss  inn vss  sg13_hv_nmos w=0.5u l=0.5u
xhhs_p  hph avdd inn avdd sg13_hv_pmos w=0.5u l=0.5u

* next stage, the lossy integrator's four input units with their output held
xhl1    hph inn hlo vtail avdd vss ota
xhl2    hph inn hlo vtail avdd vss ota
xhl3    hph inn hlo vtail avdd vss ota
xhl4    hph inn hlo vtail avdd vss ota
vhlo    hlo 0 dc 0.6
cwh     yh  vss 20f

* ==============================================================================
* ---- lossy integrator copy, broken at the resistor unit output
* ==============================================================================

xli1    inn inn lo  vtail avdd vss ota
xli2    inn inn lo  vtail avdd vss ota
xli3    inn inn lo  vtail avdd vss ota
xli4    inn inn lo  vtail avdd vss ota
xlf     inn lo  lfa vtail avdd vss ota
vpl     lfa lo  dc 0
iil     vss lo  dc 0 ac 1
xlc1    lo  inn cap_cmim w=81.65u l=81.65u
cwl     lo  vss 10f
xlload  lo  inn llo vtail avdd vss lossless_integrator
cllo    llo vss 100f

* ==============================================================================
* ---- lossless integrator copy, broken at the unit output
* ==============================================================================

xsu     inn so  sfa vtail avdd vss ota
vps     sfa so  dc 0
iis     vss so  dc 0 ac 1
xsc2    so  inn cap_cmim w=81.65u l=81.65u
cws     so  vss 5f
cso     so  vss 100f

.options method=gear reltol=1e-3 abstol=1e-9 vntol=1e-4 rshunt=1e12 klu

.nodeset v(hph)=0.6 v(yh)=0.6 v(lo)=0.6 v(so)=0.6 v(llo)=0.6

.csparam vdd_cs = {vdd}

.control
set filetype=ascii

* ---- code 0
op
let ibias_a_na     = 1e9 * abs(@n.xbias.xa_po.nsg13_hv_pmos[ids])
let ibias_b_na     = 1e9 * abs(@n.xbias.xb_po.nsg13_hv_pmos[ids])
let itail_code0_na = 1e9 * abs(@n.xdac.xpd.nsg13_hv_pmos[ids])
print ibias_a_na ibias_b_na itail_code0_na
ac dec 20 1 100meg
let th = -i(vph)/(1 + i(vph))
let tl = -i(vpl)/(1 + i(vpl))
let ts = -i(vps)/(1 + i(vps))
wrdata loop_highpass.txt th
wrdata loop_lossy_code0.txt tl
wrdata loop_lossless_code0.txt ts

* ---- code 63
alter vcode dc = $&vdd_cs
op
let itail_code63_na = 1e9 * abs(@n.xdac.xpd.nsg13_hv_pmos[ids])
print itail_code63_na
ac dec 20 1 100meg
let tl = -i(vpl)/(1 + i(vpl))
let ts = -i(vps)/(1 + i(vps))
wrdata loop_lossy_code63.txt tl
wrdata loop_lossless_code63.txt ts
.endc

.end
