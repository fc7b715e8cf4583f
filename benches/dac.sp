Logvane DAC: unit transconductance against code

* ------------------------------------------------------------------------------
* dac.sp              Unit g against DAC code
* ------------------------------------------------------------------------------

.include spice/ota.spice
.option method=gear reltol=1e-4 rshunt=1e13

* rshunt gives the nodes behind open code switches a DC path, so that every
* operating point of the sweep converges.

* ---- supplies, enable and channel reference
vdd     avdd 0 {vdd}
ven     en_src 0 {vdd}
ren     en_src en 1k
vinn    inn 0 0.6

* ---- bias, DAC and one unit on vtail
* g is read as the unit's output current into a held output, so it is the
* real unit transconductance, not a tail-current stand-in.
xbias   en vbias_a vbias_b vbn_dac ready avdd 0 bias
xdac    code0 code1 code2 code3 code4 code5 en vbn_dac vtail avdd 0 dac
vinp    inp 0 dc 0.6 ac 1
vout    out 0 0.6
xunit   inp inn out vtail avdd 0 ota

* ---- unit tail copy
* The drawn unit's devices carry no names to probe, so the tail current is
* read on a copy of the tail device at the same gate, source and drain.
xcopy   dsense vtail avdd avdd sg13_hv_pmos w=1u l=20u
vsense  dsense dcopy 0
bcopy   dcopy 0 v = v(xunit.tail)

* ---- code lines, set from the control block
vc0     code0 0 0
vc1     code1 0 0
vc2     code2 0 0
vc3     code3 0 0
vc4     code4 0 0
vc5     code5 0 0

.control
op
let vd = v(avdd)
set vhigh = "$&vd"
setplot const
let g = vector(64)
let itail = vector(64)
let code = 0

* ---- sweep every code
while code < 64
  if floor(code / 1) % 2 > 0.5
    alter vc0 dc = $vhigh
  else
    alter vc0 dc = 0
  end
  if floor(code / 2) % 2 > 0.5
    alter vc1 dc = $vhigh
  else
    alter vc1 dc = 0
  end
  if floor(code / 4) % 2 > 0.5
    alter vc2 dc = $vhigh
  else
    alter vc2 dc = 0
  end
  if floor(code / 8) % 2 > 0.5
    alter vc3 dc = $vhigh
  else
    alter vc3 dc = 0
  end
  if floor(code / 16) % 2 > 0.5
    alter vc4 dc = $vhigh
  else
    alter vc4 dc = 0
  end
  if floor(code / 32) % 2 > 0.5
    alter vc5 dc = $vhigh
  else
    alter vc5 dc = 0
  end
  op
  let id = abs(i(vsense))
  set value = "$&id"
  setplot const
  let itail[code] = $value
  ac lin 1 1 1
  let gm = mag(i(vout))
  set value = "$&gm"
  setplot const
  let g[code] = $value
  let code = code + 1
end

* ---- steps between adjacent codes, as % of the lower code's g
let step = vector(63)
let k = 0
while k < 63
  let step[k] = 100 * (g[k+1] - g[k]) / g[k]
  let k = k + 1
end

let g_ratio_code0    = g[0] / g[32]
let g_ratio_code63   = g[63] / g[32]
let max_step_pct     = vecmax(step)
let min_step_pct     = vecmin(step)
let g_code32_ns      = 1e9 * g[32]
let itail_code32_na  = 1e9 * itail[32]
let itail_code0_na   = 1e9 * itail[0]
let itail_code63_na  = 1e9 * itail[63]
print g_ratio_code0 g_ratio_code63 max_step_pct min_step_pct g_code32_ns
print itail_code32_na itail_code0_na itail_code63_na
.endc

.end
