* ------------------------------------------------------------------------------
* ls_up.spice     1.2 V to 3.3 V level shifter, off without dvdd
* ------------------------------------------------------------------------------

.subckt ls_up in out dvdd avdd vss

* ---- complement on dvdd
xinvp   inb   in    dvdd  dvdd  sg13_hv_pmos w=2u    l=0.45u
xinvn   inb   in    vss   vss   sg13_hv_nmos w=1u    l=0.45u

* ---- cross-coupled latch
* Pull-downs see only dvdd on their gates, so the pull-ups are long enough
* to lose to them at ss, 0 C and 1.08 V.
xpull1  xb    in    vss   vss   sg13_hv_nmos w=2u    l=0.45u
xpull2  x     inb   vss   vss   sg13_hv_nmos w=2u    l=0.45u
xload1  xb    x     avdd  avdd  sg13_hv_pmos w=0.35u l=2u
xload2  x     xb    avdd  avdd  sg13_hv_pmos w=0.35u l=2u

* ---- dvdd-absent sense
* The sense is fed from x, so it draws nothing while out is low, and in
* power-down every shifter is low. With dvdd gone sense follows x and
* xforce clears the latch.
* 30 nA at tt and 75 nA at ff_hot while out is high and dvdd is up
xfeed   xf    xf    x     avdd  sg13_hv_pmos w=0.35u l=10u
xsrc    sense in    xf    avdd  sg13_hv_pmos w=0.35u l=10u
xsense  sense dvdd  vss   vss   sg13_hv_nmos w=1u    l=0.45u
xforce  x     sense vss   vss   sg13_hv_nmos w=2u    l=0.45u

* ---- output
xoutp   out   xb    avdd  avdd  sg13_hv_pmos w=2u    l=0.45u
xoutn   out   xb    vss   vss   sg13_hv_nmos w=1u    l=0.45u

* ---- estimated wire loads (removed when drawn)
cwinb   inb   vss 2f
cwx     x     vss 3f
cwxb    xb    vss 3f
cwxf    xf    vss 1f
cwsense sense vss 2f
.ends ls_up
