* ------------------------------------------------------------------------------
* lossy_integrator.spice   Lossy integrator, gain 4
* ------------------------------------------------------------------------------

.subckt lossy_integrator in inn out vtail avdd vss

* ---- input, four units
xi1       in   inn  out  vtail avdd vss ota
xi2       in   inn  out  vtail avdd vss ota
xi3       in   inn  out  vtail avdd vss ota
xi4       in   inn  out  vtail avdd vss ota

* ---- resistor unit
xf        inn  out  out  vtail avdd vss ota

* ---- C1, 10 pF
* Two 5 pF units: a 10 pF square is over the kit's largest MIM plate.
xc1a      out  inn  cap_cmim w=57.7u l=57.7u
xc1b      out  inn  cap_cmim w=57.7u l=57.7u

* ---- estimated wire loads (removed when drawn)
cw_out    out  vss  10f

.ends lossy_integrator
