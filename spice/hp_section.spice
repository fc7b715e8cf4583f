* ------------------------------------------------------------------------------
* hp_section.spice    Capacitance-multiplier highpass section
* ------------------------------------------------------------------------------

.subckt hp_section inp inn hp vbias_a vbias_b yrel hprel avdd vss

* ---- Na: 20 units at the unit tail, rhigh core
xa01      inp  hp   y    vbias_a avdd vss ota
xa02      inp  hp   y    vbias_a avdd vss ota
xa03      inp  hp   y    vbias_a avdd vss ota
xa04      inp  hp   y    vbias_a avdd vss ota
xa05      inp  hp   y    vbias_a avdd vss ota
xa06      inp  hp   y    vbias_a avdd vss ota
xa07      inp  hp   y    vbias_a avdd vss ota
xa08      inp  hp   y    vbias_a avdd vss ota
xa09      inp  hp   y    vbias_a avdd vss ota
xa10      inp  hp   y    vbias_a avdd vss ota
xa11      inp  hp   y    vbias_a avdd vss ota
xa12      inp  hp   y    vbias_a avdd vss ota
xa13      inp  hp   y    vbias_a avdd vss ota
xa14      inp  hp   y    vbias_a avdd vss ota
xa15      inp  hp   y    vbias_a avdd vss ota
xa16      inp  hp   y    vbias_a avdd vss ota
xa17      inp  hp   y    vbias_a avdd vss ota
xa18      inp  hp   y    vbias_a avdd vss ota
xa19      inp  hp   y    vbias_a avdd vss ota
xa20      inp  hp   y    vbias_a avdd vss ota

* ---- Nb: one unit at four times the tail, MOS core
xb        hp   y    y    vbias_b avdd vss ota

* ---- multiplied capacitor, 40 pF
xc1       y    hp   cap_cmim w=81.65u l=81.65u
xc2       y    hp   cap_cmim w=81.65u l=81.65u
xc3       y    hp   cap_cmim w=81.65u l=81.65u
xc4       y    hp   cap_cmim w=81.65u l=81.65u

* ---- Miller loop capacitor
* Placed from y to inn and never at hp, where it would divide against the
* multiplied capacitor and move the corner.
xcy1      y    inn  cap_cmim w=57.7u l=57.7u
xcy2      y    inn  cap_cmim w=57.7u l=57.7u

* ---- R, 50 Mohm in ten segments
xr01      hp   r01  vss  rhigh w=0.5u l=1691u b=0
xr02      r01  r02  vss  rhigh w=0.5u l=1691u b=0
xr03      r02  r03  vss  rhigh w=0.5u l=1691u b=0
xr04      r03  r04  vss  rhigh w=0.5u l=1691u b=0
xr05      r04  r05  vss  rhigh w=0.5u l=1691u b=0
xr06      r05  r06  vss  rhigh w=0.5u l=1691u b=0
xr07      r06  r07  vss  rhigh w=0.5u l=1691u b=0
xr08      r07  r08  vss  rhigh w=0.5u l=1691u b=0
xr09      r08  r09  vss  rhigh w=0.5u l=1691u b=0
xr10      r09  inn  vss  rhigh w=0.5u l=1691u b=0

* ---- y to hp while yrel is low
xyi_p     yrelb yrel avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xyi_n     yrelb yrel vss  vss  sg13_hv_nmos w=0.5u l=0.5u
xys_n     y    yrelb hp   vss  sg13_hv_nmos w=0.5u l=0.5u
xys_p     y    yrel  hp   avdd sg13_hv_pmos w=0.5u l=0.5u

* ---- hp to inn while hprel is low
xhi_p     hprelb hprel avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xhi_n     hprelb hprel vss  vss  sg13_hv_nmos w=0.5u l=0.5u
xhs_n     hp   hprelb inn vss  sg13_hv_nmos w=0.5u l=0.5u
xhs_p     hp   hprel  inn avdd sg13_hv_pmos w=0.5u l=0.5u

* ---- estimated wire loads (removed when drawn)
cw_y      y      vss 20f
cw_yrelb  yrelb  vss 3f
cw_hprelb hprelb vss 3f
cw_r01    r01   vss 2f
cw_r02    r02   vss 2f
cw_r03    r03   vss 2f
cw_r04    r04   vss 2f
cw_r05    r05   vss 2f
cw_r06    r06   vss 2f
cw_r07    r07   vss 2f
cw_r08    r08   vss 2f
cw_r09    r09   vss 2f

.ends hp_section
