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

xhc1    yh  hph cap_cmim w=57.7u l=57.7u
xhc2    yh  hph cap_cmim w=57.7u l=57.7u
xhc3    yh  hph cap_cmim w=57.7u l=57.7u
xhc4    yh  hph cap_cmim w=57.7u l=57.7u
xhc5    yh  hph cap_cmim w=57.7u l=57.7u
xhc6    yh  hph cap_cmim w=57.7u l=57.7u
xhc7    yh  hph cap_cmim w=57.7u l=57.7u
xhc8    yh  hph cap_cmim w=57.7u l=57.7u
xhcy1   yh  inn cap_cmim w=57.7u l=57.7u
xhcy2   yh  inn cap_cmim w=57.7u l=57.7u

xhr01   hph  hr01 vss rhigh w=0.5u l=190u b=0
xhr02   hr01 hr02 vss rhigh w=0.5u l=190u b=0
xhr03   hr02 hr03 vss rhigh w=0.5u l=190u b=0
xhr04   hr03 hr04 vss rhigh w=0.5u l=190u b=0
xhr05   hr04 hr05 vss rhigh w=0.5u l=190u b=0
xhr06   hr05 hr06 vss rhigh w=0.5u l=190u b=0
xhr07   hr06 hr07 vss rhigh w=0.5u l=190u b=0
xhr08   hr07 hr08 vss rhigh w=0.5u l=190u b=0
xhr09   hr08 hr09 vss rhigh w=0.5u l=190u b=0
xhr10   hr09 hr10 vss rhigh w=0.5u l=190u b=0
xhr11   hr10 hr11 vss rhigh w=0.5u l=190u b=0
xhr12   hr11 hr12 vss rhigh w=0.5u l=190u b=0
xhr13   hr12 hr13 vss rhigh w=0.5u l=190u b=0
xhr14   hr13 hr14 vss rhigh w=0.5u l=190u b=0
xhr15   hr14 hr15 vss rhigh w=0.5u l=190u b=0
xhr16   hr15 hr16 vss rhigh w=0.5u l=190u b=0
xhr17   hr16 hr17 vss rhigh w=0.5u l=190u b=0
xhr18   hr17 hr18 vss rhigh w=0.5u l=190u b=0
xhr19   hr18 hr19 vss rhigh w=0.5u l=190u b=0
xhr20   hr19 hr20 vss rhigh w=0.5u l=190u b=0
xhr21   hr20 hr21 vss rhigh w=0.5u l=190u b=0
xhr22   hr21 hr22 vss rhigh w=0.5u l=190u b=0
xhr23   hr22 hr23 vss rhigh w=0.5u l=190u b=0
xhr24   hr23 hr24 vss rhigh w=0.5u l=190u b=0
xhr25   hr24 hr25 vss rhigh w=0.5u l=190u b=0
xhr26   hr25 hr26 vss rhigh w=0.5u l=190u b=0
xhr27   hr26 hr27 vss rhigh w=0.5u l=190u b=0
xhr28   hr27 hr28 vss rhigh w=0.5u l=190u b=0
xhr29   hr28 hr29 vss rhigh w=0.5u l=190u b=0
xhr30   hr29 hr30 vss rhigh w=0.5u l=190u b=0
xhr31   hr30 hr31 vss rhigh w=0.5u l=190u b=0
xhr32   hr31 hr32 vss rhigh w=0.5u l=190u b=0
xhr33   hr32 hr33 vss rhigh w=0.5u l=190u b=0
xhr34   hr33 hr34 vss rhigh w=0.5u l=190u b=0
xhr35   hr34 hr35 vss rhigh w=0.5u l=190u b=0
xhr36   hr35 hr36 vss rhigh w=0.5u l=190u b=0
xhr37   hr36 hr37 vss rhigh w=0.5u l=190u b=0
xhr38   hr37 hr38 vss rhigh w=0.5u l=190u b=0
xhr39   hr38 hr39 vss rhigh w=0.5u l=190u b=0
xhr40   hr39 hr40 vss rhigh w=0.5u l=190u b=0
xhr41   hr40 hr41 vss rhigh w=0.5u l=190u b=0
xhr42   hr41 hr42 vss rhigh w=0.5u l=190u b=0
xhr43   hr42 hr43 vss rhigh w=0.5u l=190u b=0
xhr44   hr43 hr44 vss rhigh w=0.5u l=190u b=0
xhr45   hr44 hr45 vss rhigh w=0.5u l=190u b=0
xhr46   hr45 hr46 vss rhigh w=0.5u l=190u b=0
xhr47   hr46 hr47 vss rhigh w=0.5u l=190u b=0
xhr48   hr47 hr48 vss rhigh w=0.5u l=190u b=0
xhr49   hr48 hr49 vss rhigh w=0.5u l=190u b=0
xhr50   hr49 hr50 vss rhigh w=0.5u l=190u b=0
xhr51   hr50 hr51 vss rhigh w=0.5u l=190u b=0
xhr52   hr51 hr52 vss rhigh w=0.5u l=190u b=0
xhr53   hr52 hr53 vss rhigh w=0.5u l=190u b=0
xhr54   hr53 hr54 vss rhigh w=0.5u l=190u b=0
xhr55   hr54 hr55 vss rhigh w=0.5u l=190u b=0
xhr56   hr55 hr56 vss rhigh w=0.5u l=190u b=0
xhr57   hr56 hr57 vss rhigh w=0.5u l=190u b=0
xhr58   hr57 hr58 vss rhigh w=0.5u l=190u b=0
xhr59   hr58 hr59 vss rhigh w=0.5u l=190u b=0
xhr60   hr59 hr60 vss rhigh w=0.5u l=190u b=0
xhr61   hr60 hr61 vss rhigh w=0.5u l=190u b=0
xhr62   hr61 hr62 vss rhigh w=0.5u l=190u b=0
xhr63   hr62 hr63 vss rhigh w=0.5u l=190u b=0
xhr64   hr63 hr64 vss rhigh w=0.5u l=190u b=0
xhr65   hr64 hr65 vss rhigh w=0.5u l=190u b=0
xhr66   hr65 hr66 vss rhigh w=0.5u l=190u b=0
xhr67   hr66 hr67 vss rhigh w=0.5u l=190u b=0
xhr68   hr67 hr68 vss rhigh w=0.5u l=190u b=0
xhr69   hr68 hr69 vss rhigh w=0.5u l=190u b=0
xhr70   hr69 hr70 vss rhigh w=0.5u l=190u b=0
xhr71   hr70 hr71 vss rhigh w=0.5u l=190u b=0
xhr72   hr71 hr72 vss rhigh w=0.5u l=190u b=0
xhr73   hr72 hr73 vss rhigh w=0.5u l=190u b=0
xhr74   hr73 hr74 vss rhigh w=0.5u l=190u b=0
xhr75   hr74 hr75 vss rhigh w=0.5u l=190u b=0
xhr76   hr75 hr76 vss rhigh w=0.5u l=190u b=0
xhr77   hr76 hr77 vss rhigh w=0.5u l=190u b=0
xhr78   hr77 hr78 vss rhigh w=0.5u l=190u b=0
xhr79   hr78 hr79 vss rhigh w=0.5u l=190u b=0
xhr80   hr79 hr80 vss rhigh w=0.5u l=190u b=0
xhr81   hr80 hr81 vss rhigh w=0.5u l=190u b=0
xhr82   hr81 hr82 vss rhigh w=0.5u l=190u b=0
xhr83   hr82 hr83 vss rhigh w=0.5u l=190u b=0
xhr84   hr83 hr84 vss rhigh w=0.5u l=190u b=0
xhr85   hr84 hr85 vss rhigh w=0.5u l=190u b=0
xhr86   hr85 hr86 vss rhigh w=0.5u l=190u b=0
xhr87   hr86 hr87 vss rhigh w=0.5u l=190u b=0
xhr88   hr87 hr88 vss rhigh w=0.5u l=190u b=0
xhr89   hr88 inn  vss rhigh w=0.5u l=190u b=0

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
* wiring of y and hp, from the drawn section's extraction
cwh     yh  vss 525f
cwhp    hph vss 846f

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
xlc1a   lo  inn cap_cmim w=57.7u l=57.7u
xlc1b   lo  inn cap_cmim w=57.7u l=57.7u
cwl     lo  vss 10f
xlload  lo  inn llo vtail avdd vss lossless_integrator
cllo    llo vss 100f

* ==============================================================================
* ---- lossless integrator copy, broken at the unit output
* ==============================================================================

xsu     inn so  sfa vtail avdd vss ota
vps     sfa so  dc 0
iis     vss so  dc 0 ac 1
xsc2a   so  inn cap_cmim w=57.7u l=57.7u
xsc2b   so  inn cap_cmim w=57.7u l=57.7u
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
