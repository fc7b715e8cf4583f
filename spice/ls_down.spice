* ------------------------------------------------------------------------------
* ls_down.spice   3.3 V to 1.2 V level shifter
* ------------------------------------------------------------------------------

.subckt ls_down in out dvdd vss

* ---- first stage on dvdd
* A 3.3 V gate holds the PMOS off hard, so neither level draws current.
xin_p   mid   in    dvdd  dvdd  sg13_hv_pmos w=2u    l=0.45u
xin_n   mid   in    vss   vss   sg13_hv_nmos w=1u    l=0.45u

* ---- output stage
xout_p  out   mid   dvdd  dvdd  sg13_hv_pmos w=2u    l=0.45u
xout_n  out   mid   vss   vss   sg13_hv_nmos w=1u    l=0.45u

* ---- estimated wire loads (removed when drawn)
cwmid   mid   vss 2f
.ends ls_down
