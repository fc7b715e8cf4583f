level shifters: delays, static current and the dvdd-absent state

* ------------------------------------------------------------------------------
* level_shift.sp  up and down shifter delays and static current
* ------------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tedge = 20n

* ---- supplies
* dvdd falls from 80 us to 90 us with avdd held up.
vavdd   avdd   0 {vdd}
vavdd_up avdd_up 0 {vdd}
vdvdd   dvdd   0 pwl(0 {dvdd} 80u {dvdd} 90u 0)
vdvdd_dn dvdd_dn 0 {dvdd}
vdvdd_rcv dvdd_rcv 0 {dvdd}

* ---- up shifter from a kit buffer
vin_up  a_s    0 pwl(0 0 10u 0 {10u+tedge} {dvdd} 30u {dvdd} {30u+tedge} 0
+                    60u 0 {60u+tedge} {dvdd})
rin_up  a_s    a   1k
xdrv    in_up  a   dvdd 0 sg13g2_buf_1
xup     in_up  out_up dvdd avdd_up 0 ls_up
cl_up   out_up 0   50f

* ---- down shifter into a kit buffer
vin_dn  b_s    0 pwl(0 0 10u 0 {10u+tedge} {vdd} 30u {vdd} {30u+tedge} 0)
rin_dn  b_s    in_dn 1k
xdn     in_dn  out_dn dvdd_dn 0 ls_down
xrcv    rcv    out_dn dvdd_rcv 0 sg13g2_buf_1
cl_dn   rcv    0   5f

.csparam vdd_cs={vdd}
.csparam dvdd_cs={dvdd}

.tran 10n 200u

.control
option method=gear reltol=1e-4
run
let vh = vdd_cs/2
let dh = dvdd_cs/2
meas tran up_in_r   when v(in_up)=dh  rise=1
meas tran up_out_r  when v(out_up)=vh rise=1
meas tran up_in_f   when v(in_up)=dh  fall=1
meas tran up_out_f  when v(out_up)=vh fall=1
meas tran dn_in_r   when v(in_dn)=vh  rise=1
meas tran dn_out_r  when v(out_dn)=dh rise=1
meas tran dn_in_f   when v(in_dn)=vh  fall=1
meas tran dn_out_f  when v(out_dn)=dh fall=1
let t_up_ns   = max(up_out_r - up_in_r, up_out_f - up_in_f)*1e9
let t_down_ns = max(dn_out_r - dn_in_r, dn_out_f - dn_in_f)*1e9

meas tran i_up_high avg i(vavdd_up)   from=20u  to=29u
meas tran i_up_low  avg i(vavdd_up)   from=40u  to=59u
meas tran i_up_off  avg i(vavdd_up)   from=150u to=200u
meas tran i_dn_high avg i(vdvdd_dn)   from=20u  to=29u
meas tran i_dn_low  avg i(vdvdd_dn)   from=40u  to=59u
let i_static_na    = max(abs(i_up_low), abs(i_up_off))*1e9
let i_active_na    = abs(i_up_high)*1e9
let i_down_na      = max(abs(i_dn_high), abs(i_dn_low))*1e9

meas tran up_out_pre  find v(out_up) at=79u
meas tran dvdd_gone when v(dvdd)=dh fall=1
meas tran out_gone  when v(out_up)=vh fall=2
let t_off_us = (out_gone - dvdd_gone)*1e6
meas tran out_dvdd_off_v max v(out_up) from=150u to=200u
print t_up_ns t_down_ns i_static_na i_active_na i_down_na out_dvdd_off_v t_off_us
.endc

.end
