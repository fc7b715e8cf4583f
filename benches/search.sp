search logic in d_cosim: timing and code for a known comparator pattern

* ------------------------------------------------------------------------------
* search.sp       search timing and code for a fixed comparator pattern
* ------------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/search.spice

.param dvdd  = 1.2
.param tclk  = 30.51758u
.param tedge = 20n

* ---- supply and sources through 1 kohm
vdvdd   dvdd   0 {dvdd}
vclk    clk_s  0 pulse(0 {dvdd} 10u {tedge} {tedge} {tclk/2-tedge} {tclk})
ven     en_s   0 pwl(0 0 20u 0 {20u+tedge} {dvdd})
vready  rdy_s  0 pwl(0 0 100u 0 {100u+tedge} {dvdd})

* Comparator pattern 1 0 1 1 0 0, MSB first, so the code must be 010011 (19).
* Each level is held from clock edge 27+15t to 42+15t, around the decision
* edge 35+15t of trial t, counted from the first clock edge at 10 us.
vcmp    cmp_s  0 pwl(0 0
+   {10u+27*tclk}  0      {10u+27*tclk+tedge}  {dvdd}
+   {10u+42*tclk}  {dvdd} {10u+42*tclk+tedge}  0
+   {10u+57*tclk}  0      {10u+57*tclk+tedge}  {dvdd}
+   {10u+87*tclk}  {dvdd} {10u+87*tclk+tedge}  0)

rclk    clk_s  clk   1k
ren     en_s   en    1k
rready  rdy_s  ready 1k
rcmp    cmp_s  cmp   1k

* ---- search and its loads
xsearch clk en ready cmp code0 code1 code2 code3 code4 code5 done strobe rst az
+       cal yrel hprel dvdd 0 search
cl0     code0  0 10f
cl1     code1  0 10f
cl2     code2  0 10f
cl3     code3  0 10f
cl4     code4  0 10f
cl5     code5  0 10f
cld     done   0 10f
cls     strobe 0 10f
clr     rst    0 10f
cla     az     0 10f
clc     cal    0 10f
cly     yrel   0 10f
clh     hprel  0 10f

.tran 100n 3.6m

.control
run
meas tran t_en    when v(en)=0.6   rise=1
meas tran t_ready when v(ready)=0.6 rise=1
meas tran t_done  when v(done)=0.6  rise=1
meas tran b0 find v(code0) at=3.55m
meas tran b1 find v(code1) at=3.55m
meas tran b2 find v(code2) at=3.55m
meas tran b3 find v(code3) at=3.55m
meas tran b4 find v(code4) at=3.55m
meas tran b5 find v(code5) at=3.55m
meas tran strobes_high max v(strobe) from=3.45m to=3.6m
let vhalf = 0.6
let code = (b0 gt vhalf) + 2*(b1 gt vhalf) + 4*(b2 gt vhalf) + 8*(b3 gt vhalf) + 16*(b4 gt vhalf) + 32*(b5 gt vhalf)
let t_done_ms = (t_done - t_en)*1e3
let ready_to_done_periods = (t_done - t_ready)*32768
print t_done_ms code ready_to_done_periods
.endc

.end
