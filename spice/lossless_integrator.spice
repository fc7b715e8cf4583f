* ------------------------------------------------------------------------------
* lossless_integrator.spice   Lossless integrator in unity feedback
* ------------------------------------------------------------------------------

.subckt lossless_integrator in inn out vtail avdd vss

* ---- unit in unity feedback
xu        in   out  out  vtail avdd vss ota

* ---- C2, 10 pF
xc2       out  inn  cap_cmim w=81.65u l=81.65u

* ---- estimated wire loads (removed when drawn)
cw_out    out  vss  5f

.ends lossless_integrator
