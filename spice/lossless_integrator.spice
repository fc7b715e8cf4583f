* ------------------------------------------------------------------------------
* lossless_integrator.spice   Lossless integrator in unity feedback
* ------------------------------------------------------------------------------

.subckt lossless_integrator in inn out vtail avdd vss

* ---- unit in unity feedback
xu        in   out  out  vtail avdd vss ota

* ---- C2, 10 pF
* Two 5 pF units: a 10 pF square is over the kit's largest MIM plate.
xc2a      out  inn  cap_cmim w=57.7u l=57.7u
xc2b      out  inn  cap_cmim w=57.7u l=57.7u

* ---- estimated wire loads (removed when drawn)
cw_out    out  vss  5f

.ends lossless_integrator
