* ------------------------------------------------------------------------------
* dac.spice           Six-bit tail current DAC on a fixed offset
* ------------------------------------------------------------------------------

.subckt dac code0 code1 code2 code3 code4 code5 en vbn_dac vtail avdd vss

* ---- unit sinks on vbn_dac
* Every unit is one finger of W = 1u, L = 40u, so the bits and the offset
* ratio exactly to the reference diode in the bias block. L = 40u quarters
* the units' share of the tail current's mismatch against L = 10u.
* k0 is 43. The unit's g goes as I^0.59, so 40 gives a first step of 1.5%
* of g, and 44 leaves code 63 under 1.21 times code 32 at ff_hot.
xk0     dk vbn_dac vss vss  sg13_hv_nmos w=43u l=40u ng=43   $ 0.92 nA units at gm/ID 24
xu0     d0 vbn_dac vss vss  sg13_hv_nmos w=1u  l=40u ng=1
xu1     d1 vbn_dac vss vss  sg13_hv_nmos w=2u  l=40u ng=2
xu2     d2 vbn_dac vss vss  sg13_hv_nmos w=4u  l=40u ng=4
xu3     d3 vbn_dac vss vss  sg13_hv_nmos w=8u  l=40u ng=8
xu4     d4 vbn_dac vss vss  sg13_hv_nmos w=16u l=40u ng=16
xu5     d5 vbn_dac vss vss  sg13_hv_nmos w=32u l=40u ng=32

* ---- code switches
xsk     sum en    dk vss    sg13_hv_nmos w=0.5u l=1u        $ matches the code switches
xs0     sum code0 d0 vss    sg13_hv_nmos w=0.5u l=1u
xs1     sum code1 d1 vss    sg13_hv_nmos w=0.5u l=1u
xs2     sum code2 d2 vss    sg13_hv_nmos w=0.5u l=1u
xs3     sum code3 d3 vss    sg13_hv_nmos w=0.5u l=1u
xs4     sum code4 d4 vss    sg13_hv_nmos w=0.5u l=1u
xs5     sum code5 d5 vss    sg13_hv_nmos w=0.5u l=1u

* ---- tail diode
xse     vtail en sum vss    sg13_hv_nmos w=0.5u l=1u
xpd     vtail vtail avdd avdd sg13_hv_pmos w=2u l=40u ng=2  $ unit tail's W/L and finger, four times its area
xpu     vtail en avdd avdd  sg13_hv_pmos w=0.5u l=0.5u

* ---- estimated wire loads (removed when drawn)
cw_sum  sum vss 10f
cw_dk   dk  vss 3f
cw_d0   d0  vss 2f
cw_d1   d1  vss 2f
cw_d2   d2  vss 2f
cw_d3   d3  vss 3f
cw_d4   d4  vss 3f
cw_d5   d5  vss 4f

.ends dac
