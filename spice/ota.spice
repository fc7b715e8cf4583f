* ------------------------------------------------------------------------------
* ota.spice           Unit symmetrical mirror OTA
* ------------------------------------------------------------------------------

.subckt ota inp inm out vbias avdd vss

* ---- tail
xtail     tail  vbias avdd avdd  sg13_hv_pmos w=1u l=20u   $ unit tail device, matches the bias diodes

* ---- input pair, own well on the tail
* W/L 1/40 in two 20u segments: gm/ID 6.4 at 30 nA, so g is half of gm with
* the 2:1 mirrors below. At four times the tail the overdrive is 0.6 V, which
* holds gm within 1.2 to 1.4% over +-100 mV and still leaves the tail 0.5 V
* at ss_cold.
xinp1     jp    inp   tail tail  sg13_hv_pmos w=1u l=20u
xinp2     dp    inp   jp   tail  sg13_hv_pmos w=1u l=20u
xinm1     jm    inm   tail tail  sg13_hv_pmos w=1u l=20u
xinm2     dm    inm   jm   tail  sg13_hv_pmos w=1u l=20u

* ---- nmos diode loads, W/L 1/20
xdp       dp    dp    vss  vss   sg13_hv_nmos w=1u l=20u   $ gm/ID 12 at 30 nA, mirror pole near 300 kHz
xdm       dm    dm    vss  vss   sg13_hv_nmos w=1u l=20u

* ---- 2:1 sinks, W/L 1/40, cascoded
* Halving the mirror gives g = 100 nS at a 60 nA tail without pushing the
* pair so deep into inversion that the four-times tail runs out of headroom.
xsp1      ap    dp    vss  vss   sg13_hv_nmos w=1u l=20u
xsp2      sp    dp    ap   vss   sg13_hv_nmos w=1u l=20u
xcp       out   vcn   sp   vss   sg13_hv_nmos w=2u l=2u    $ gain about 300, keeps out down to 0.5 V

xsm1      am    dm    vss  vss   sg13_hv_nmos w=1u l=20u
xsm2      sm    dm    am   vss   sg13_hv_nmos w=1u l=20u
xcm       g7    vcn   sm   vss   sg13_hv_nmos w=2u l=2u    $ same drain voltage as xcp, no systematic offset

* ---- pmos mirror to out, W/L 1/20
xpd       g7    g7    avdd avdd  sg13_hv_pmos w=1u l=20u   $ gm/ID 11 at 15 nA, gain 7900
xpo       out   g7    avdd avdd  sg13_hv_pmos w=1u l=20u

* ---- cascode bias
* Four tail devices in series carry a quarter of the tail. The 1/80 diode
* sits about 0.25 V above the cascode gate-source drop at every corner.
xbp1      bj1   vbias avdd avdd  sg13_hv_pmos w=1u l=20u
xbp2      bj2   vbias bj1  avdd  sg13_hv_pmos w=1u l=20u
xbp3      bj3   vbias bj2  avdd  sg13_hv_pmos w=1u l=20u
xbp4      vcn   vbias bj3  avdd  sg13_hv_pmos w=1u l=20u
xbn1      vcn   vcn   bk1  vss   sg13_hv_nmos w=1u l=20u
xbn2      bk1   vcn   bk2  vss   sg13_hv_nmos w=1u l=20u
xbn3      bk2   vcn   bk3  vss   sg13_hv_nmos w=1u l=20u
xbn4      bk3   vcn   vss  vss   sg13_hv_nmos w=1u l=20u

.ends ota
