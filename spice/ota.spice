* ------------------------------------------------------------------------------
* ota.spice           Unit symmetrical mirror OTA
* ------------------------------------------------------------------------------

.subckt ota inp inm out vbias avdd vss

* ---- tail
xtail     tail  vbias avdd avdd  sg13_hv_pmos w=1u l=20u   $ unit tail device, matches the bias diodes

* ---- input pair, own well on the tail
* W/L 1/36 in two 18u segments: gm/ID 6.4 at 30 nA. A longer pair holds gm
* flatter at four times the tail but lowers g's exponent in the tail
* current, and the DAC's span and step rows need the exponent of 0.57 that
* this length gives.
xinp1     jp    inp   tail tail  sg13_hv_pmos w=1u l=18u
xinp2     dp    inp   jp   tail  sg13_hv_pmos w=1u l=18u
xinm1     jm    inm   tail tail  sg13_hv_pmos w=1u l=18u
xinm2     dm    inm   jm   tail  sg13_hv_pmos w=1u l=18u

* ---- nmos diodes and 2:1 sinks
* Halving the mirror gives g = 96 nS at a 60 nA tail. The mirror sets most
* of the offset and of g's mismatch, so its area is large. W/L of 1/13
* leaves the sinks saturated at 0.17 V.
xdp       dp    dp    vss  vss   sg13_hv_nmos w=6u l=40u   $ 240 um2, mirror pole near 100 kHz
xdm       dm    dm    vss  vss   sg13_hv_nmos w=6u l=40u
xsp       sp    dp    vss  vss   sg13_hv_nmos w=3u l=40u
xsm       sm    dm    vss  vss   sg13_hv_nmos w=3u l=40u

* ---- nmos cascodes
xcp       out   vcn   sp   vss   sg13_hv_nmos w=4u l=2u    $ out within 1% of its current down to 0.2 V
xcm       g7    vcn   sm   vss   sg13_hv_nmos w=4u l=2u    $ same drain voltage as xcp, no systematic offset

* ---- pmos mirror to out, low-voltage cascode
* The cascode holds the gain at ff_hot near 80 dB, where the plain mirror of
* 1/20 um alone gave 68 dB.
xpd       td    g7    avdd avdd  sg13_hv_pmos w=1u l=20u
xpo       to    g7    avdd avdd  sg13_hv_pmos w=1u l=20u
xpdc      g7    vcp   td   avdd  sg13_hv_pmos w=2u l=2u    $ holds td and to alike, 0.27 V or more
xpoc      out   vcp   to   avdd  sg13_hv_pmos w=2u l=2u

* ---- cascode bias, half the tail in each branch
* Single long diodes keep the unit at 20 devices. They put sp at about
* 0.18 V at the unit tail and 0.27 V at four times it.
xbp       vcn   vbias avdd avdd  sg13_hv_pmos w=1u l=40u
xbn       vcn   vcn   vss  vss   sg13_hv_nmos w=1u l=30u
xcn       vcp   vcn   vss  vss   sg13_hv_nmos w=1u l=30u
xcq1      cj    vcp   avdd avdd  sg13_hv_pmos w=1u l=30u
xcq2      vcp   vcp   cj   avdd  sg13_hv_pmos w=1u l=30u

.ends ota
