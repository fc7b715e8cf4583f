* ------------------------------------------------------------------------------
* bias.spice          Constant-gm and resistor-less bias cores
* ------------------------------------------------------------------------------

.subckt bias en vbias_a vbias_b vbn_dac ready avdd vss

* ---- enable inverter
xen_p   enb en avdd avdd   sg13_hv_pmos w=0.5u l=0.5u
xen_n   enb en vss  vss    sg13_hv_nmos w=0.5u l=0.5u

* ==============================================================================
* ---- core A: constant-gm beta multiplier on rhigh
* ==============================================================================

* PMOS beta devices, so the current goes as 1/(beta R^2) of the tails' type

xa_p1   gpa gpa avdd avdd  sg13_hv_pmos w=1u  l=20u        $ gm/ID 7 at 50 nA, strong inversion
xa_p2   gna gpa sa   sa    sg13_hv_pmos w=4u  l=20u ng=4   $ K = 4, own well against body effect
xa_r    avdd sa vss        rhigh w=0.5u l=979u b=0         $ 2.9 Mohm, 50 nA a branch at tt
xa_n1   gpa gna vss  vss   sg13_hv_nmos w=5u  l=10u ng=5   $ 10 nA units
xa_n2   gna gna vss  vss   sg13_hv_nmos w=5u  l=10u ng=5

* start-up leg
* The en edge kicks sta through xa_ck, so start-up from an enable does not
* wait for the diode stack. The stack alone restarts a core that is lost
* while en is high.
xa_su   gpa sta ja   vss   sg13_hv_nmos w=0.5u l=1u        $ small gate keeps sta light
xa_sl   ja  en  vss  vss   sg13_hv_nmos w=0.5u l=20u       $ limits the kick to a few uA
xa_ck   sta en             cap_cmim w=5.8u l=5.8u          $ 50 fF, top plate on sta
xa_k0   ka0 enb avdd avdd  sg13_hv_pmos w=0.5u l=0.5u
xa_k1   ka1 ka1 ka0  ka0   sg13_hv_pmos w=0.5u l=100u      $ 6 to 27 nA from ss_cold to ff_hot
xa_k2   ka2 ka2 ka1  ka1   sg13_hv_pmos w=0.5u l=100u
xa_k3   sta sta ka2  ka2   sg13_hv_pmos w=0.5u l=100u
xa_sd   sta gna vss  vss   sg13_hv_nmos w=5u  l=10u ng=5   $ core copy shuts the leg off
xa_so   sta enb vss  vss   sg13_hv_nmos w=0.5u l=0.5u

* settled sense
xa_cp   sena gpa avdd avdd sg13_hv_pmos w=0.5u l=20u       $ half of the diode branch
xa_cn   sena gna vss  vss  sg13_hv_nmos w=5u  l=10u ng=5   $ whole mirror branch
xa_cr   sena en  avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xa_cs   sena avdd          cap_cmim w=5.8u l=5.8u          $ holds sena high while avdd ramps

* off state
xa_pu   gpa  en  avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xa_pd   gna  enb vss  vss  sg13_hv_nmos w=0.5u l=0.5u

* vbias_a diode
xa_no   vbias_a gna vss vss       sg13_hv_nmos w=6u l=10u ng=6   $ 60 nA at tt
xa_po   vbias_a vbias_a avdd avdd sg13_hv_pmos w=1u l=20u   $ unit tail device
xa_ou   vbias_a en avdd avdd      sg13_hv_pmos w=0.5u l=0.5u

* ==============================================================================
* ---- core B: resistor-less beta multiplier
* ==============================================================================

* xb_p1 and xb_p2 share a gate, so the PTAT drop across xb_p1 fixes their
* inversion level and the current follows n beta UT^2.
* The current moves about 7% for each mV of that drop, so every device of
* the core is sized for matching. The NMOS mirror stops at L = 100u, because
* at 200u the core settled too slowly for the search's first trial.

xb_p1   xb  gb  avdd avdd  sg13_hv_pmos w=14.4u l=45u      $ triode, in the resistor's place, 650 um2 against mismatch
xb_p2   gb  gb  xb   avdd  sg13_hv_pmos w=14.4u l=45u      $ matched saturated device, gm/ID 16
xb_p3   g3  g3  avdd avdd  sg13_hv_pmos w=60u l=12u ng=6   $ gm/ID 24, xb sits UT ln 8 below avdd, 720 um2
xb_p4   gnb g3  xb   avdd  sg13_hv_pmos w=480u l=12u ng=48
xb_n2   gb  gnb vss  vss   sg13_hv_nmos w=2u  l=100u ng=4  $ gm/ID 8, so the n3 to n4 ratio holds
xb_n3   g3  gnb vss  vss   sg13_hv_nmos w=2u  l=100u ng=4
xb_n4   gnb gnb vss  vss   sg13_hv_nmos w=2u  l=100u ng=4

* start-up leg
* Both diodes are pulled, because pulling g3 alone leaves xb_p1 off.
xb_su   g3  stb jb1  vss   sg13_hv_nmos w=0.5u l=1u
xb_sl   jb1 en  vss  vss   sg13_hv_nmos w=0.5u l=20u
xb_sv   gb  stb jb2  vss   sg13_hv_nmos w=0.5u l=1u
xb_sm   jb2 en  vss  vss   sg13_hv_nmos w=0.5u l=20u
xb_ck   stb en             cap_cmim w=5.8u l=5.8u
xb_k0   kb0 enb avdd avdd  sg13_hv_pmos w=0.5u l=0.5u
xb_k1   kb1 kb1 kb0  kb0   sg13_hv_pmos w=0.5u l=100u
xb_k2   kb2 kb2 kb1  kb1   sg13_hv_pmos w=0.5u l=100u
xb_k3   stb stb kb2  kb2   sg13_hv_pmos w=0.5u l=100u
xb_sd   stb gnb vss  vss   sg13_hv_nmos w=4u  l=100u ng=8  $ twice the branch, over the stack at ff_hot
xb_so   stb enb vss  vss   sg13_hv_nmos w=0.5u l=0.5u

* settled sense
xb_cp   senb g3  avdd avdd sg13_hv_pmos w=30u l=12u ng=3
xb_cn   senb gnb vss  vss  sg13_hv_nmos w=2u  l=100u ng=4
xb_cr   senb en  avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xb_cs   senb avdd          cap_cmim w=5.8u l=5.8u

* off state
xb_pu   gb   en  avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xb_pv   g3   en  avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xb_pd   gnb  enb vss  vss  sg13_hv_nmos w=0.5u l=0.5u

* vbias_b diode
xb_no   vbias_b gnb vss vss       sg13_hv_nmos w=14.5u l=100u ng=29 $ 240 nA at tt
xb_po   vbias_b vbias_b avdd avdd sg13_hv_pmos w=1u l=20u   $ unit tail device
xb_ou   vbias_b en avdd avdd      sg13_hv_pmos w=0.5u l=0.5u

* vbn_dac diode
xb_pr   vbn_dac g3 avdd avdd      sg13_hv_pmos w=38.9u l=12u ng=4 $ 21 nA at tt, centres the crossings in g
xb_nr   vbn_dac vbn_dac vss vss   sg13_hv_nmos w=24u l=40u ng=24 $ 24 DAC units
xb_rd   vbn_dac enb vss vss       sg13_hv_nmos w=0.5u l=0.5u

* ==============================================================================
* ---- ready: both senses settled, both start-up legs off
* ==============================================================================

* A start-up leg still on overrides its sense, which floats in a zero state.
xr_p1   rn1   sena avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xr_p2   rn2   senb rn1  avdd sg13_hv_pmos w=0.5u l=0.5u
xr_p3   rn3   sta  rn2  avdd sg13_hv_pmos w=0.5u l=0.5u
xr_p4   norab stb  rn3  avdd sg13_hv_pmos w=0.5u l=0.5u
xr_n1   norab sena vss  vss  sg13_hv_nmos w=0.5u l=0.5u
xr_n2   norab senb vss  vss  sg13_hv_nmos w=0.5u l=0.5u
xr_n3   norab sta  vss  vss  sg13_hv_nmos w=0.5u l=0.5u
xr_n4   norab stb  vss  vss  sg13_hv_nmos w=0.5u l=0.5u
xr_i1p  rdyb  norab avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xr_i1n  rdyb  norab vss  vss  sg13_hv_nmos w=0.5u l=0.5u
xr_i2p  ready rdyb avdd avdd sg13_hv_pmos w=1u l=0.5u
xr_i2n  ready rdyb vss  vss  sg13_hv_nmos w=0.5u l=0.5u

* ---- estimated wire loads (removed when drawn)
cw_enb  enb   vss 5f
cw_gpa  gpa   vss 5f
cw_gna  gna   vss 5f
cw_sa   sa    vss 5f
cw_sta  sta   vss 3f
cw_ja   ja    vss 2f
cw_ka0  ka0   vss 2f
cw_ka1  ka1   vss 2f
cw_ka2  ka2   vss 2f
cw_sena sena  vss 3f
cw_xb   xb    vss 5f
cw_gb   gb    vss 5f
cw_g3   g3    vss 5f
cw_gnb  gnb   vss 5f
cw_stb  stb   vss 3f
cw_jb1  jb1   vss 2f
cw_jb2  jb2   vss 2f
cw_kb0  kb0   vss 2f
cw_kb1  kb1   vss 2f
cw_kb2  kb2   vss 2f
cw_senb senb  vss 3f
cw_rn1  rn1   vss 2f
cw_rn2  rn2   vss 2f
cw_rn3  rn3   vss 2f
cw_nor  norab vss 3f
cw_rdyb rdyb  vss 3f

.ends bias
