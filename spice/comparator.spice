* ------------------------------------------------------------------------------
* comparator.spice    preamplified StrongARM comparator with SR latch
* ------------------------------------------------------------------------------

.subckt comparator inp inm strobe cal vbias out avdd vss

* ---- control inverters
xcalp   calb  cal    avdd  avdd  sg13_hv_pmos w=1u    l=0.45u
xcaln   calb  cal    vss   vss   sg13_hv_nmos w=0.5u  l=0.45u
xclkp   clkb  strobe avdd  avdd  sg13_hv_pmos w=2u    l=0.45u
xclkn   clkb  strobe vss   vss   sg13_hv_nmos w=1u    l=0.45u

* ---- preamplifier, two stages
* Each stage has eight unit tails (480 nA) switched by cal and a gain of
* about 5. One stage left the latch's offset at 3.9 mV rms over 6 samples.
* The first stage keeps the latch's kickback off the 2.2 pF replica node.
xcalsw  tsrc  calb   avdd  avdd  sg13_hv_pmos w=8u    l=0.45u
xtail1  tpre  vbias  tsrc  avdd  sg13_hv_pmos w=1u    l=20u
xtail2  tpre  vbias  tsrc  avdd  sg13_hv_pmos w=1u    l=20u
xtail3  tpre  vbias  tsrc  avdd  sg13_hv_pmos w=1u    l=20u
xtail4  tpre  vbias  tsrc  avdd  sg13_hv_pmos w=1u    l=20u
xtail5  tpre  vbias  tsrc  avdd  sg13_hv_pmos w=1u    l=20u
xtail6  tpre  vbias  tsrc  avdd  sg13_hv_pmos w=1u    l=20u
xtail7  tpre  vbias  tsrc  avdd  sg13_hv_pmos w=1u    l=20u
xtail8  tpre  vbias  tsrc  avdd  sg13_hv_pmos w=1u    l=20u
* 32 um2 per side, 1.1 mV rms of pair offset from the kit's mismatch model
xpre_a  ca    inp    tpre  tpre  sg13_hv_pmos w=8u    l=4u
xpre_b  cb    inm    tpre  tpre  sg13_hv_pmos w=8u    l=4u
* Cascodes with grounded gates keep the kick on the stage outputs off the
* pair's drains. Without them the kick reached the stiff inm side through
* the pair's overlap and moved the trip point by 0.55 mV.
xcas_a  ra    vss    ca    ca    sg13_hv_pmos w=4u    l=0.45u
xcas_b  rb    vss    cb    cb    sg13_hv_pmos w=4u    l=0.45u
* 1.25 Mohm loads set both stages' outputs near 0.35 V
xload_a ra    vss    vss   rhigh w=0.5u l=460u b=0
xload_b rb    vss    vss   rhigh w=0.5u l=460u b=0

xtail9  tsec  vbias  tsrc  avdd  sg13_hv_pmos w=1u    l=20u
xtail10 tsec  vbias  tsrc  avdd  sg13_hv_pmos w=1u    l=20u
xtail11 tsec  vbias  tsrc  avdd  sg13_hv_pmos w=1u    l=20u
xtail12 tsec  vbias  tsrc  avdd  sg13_hv_pmos w=1u    l=20u
xtail13 tsec  vbias  tsrc  avdd  sg13_hv_pmos w=1u    l=20u
xtail14 tsec  vbias  tsrc  avdd  sg13_hv_pmos w=1u    l=20u
xtail15 tsec  vbias  tsrc  avdd  sg13_hv_pmos w=1u    l=20u
xtail16 tsec  vbias  tsrc  avdd  sg13_hv_pmos w=1u    l=20u
xsec_a  sa    rb     tsec  tsec  sg13_hv_pmos w=8u    l=4u
xsec_b  sb    ra     tsec  tsec  sg13_hv_pmos w=8u    l=4u
xcas_c  pa    vss    sa    sa    sg13_hv_pmos w=4u    l=0.45u
xcas_d  pb    vss    sb    sb    sg13_hv_pmos w=4u    l=0.45u
xload_c pa    vss    vss   rhigh w=0.5u l=460u b=0
xload_d pb    vss    vss   rhigh w=0.5u l=460u b=0
* 0.4 pF holds the latch's kick on pa and pb to a few mV. With the 1.25 Mohm
* loads alone the kick reached 0.5 V and decided against a 15 mV input.
xhold_a pa    vss    cap_cmim w=16.3u l=16.3u
xhold_b pb    vss    cap_cmim w=16.3u l=16.3u

* ---- StrongARM latch, PMOS input, reset low
* inp above inm leaves pa the lower, so oa wins and sets the latch.
xlt     tl    clkb   avdd  avdd  sg13_hv_pmos w=4u    l=0.45u
xl_a    da    pa     tl    avdd  sg13_hv_pmos w=2u    l=1u
xl_b    db    pb     tl    avdd  sg13_hv_pmos w=2u    l=1u
xlx_a   oa    ob     da    avdd  sg13_hv_pmos w=2u    l=0.45u
xlx_b   ob    oa     db    avdd  sg13_hv_pmos w=2u    l=0.45u
xln_a   oa    ob     vss   vss   sg13_hv_nmos w=1u    l=0.45u
xln_b   ob    oa     vss   vss   sg13_hv_nmos w=1u    l=0.45u
xrs_oa  oa    clkb   vss   vss   sg13_hv_nmos w=1u    l=0.45u
xrs_ob  ob    clkb   vss   vss   sg13_hv_nmos w=1u    l=0.45u
xrs_da  da    clkb   vss   vss   sg13_hv_nmos w=1u    l=0.45u
xrs_db  db    clkb   vss   vss   sg13_hv_nmos w=1u    l=0.45u

* ---- latch output buffers
* Equal inverter loads on oa and ob. A NOR latch straight on them loaded
* the two sides by its state and held the old decision against 28 mV.
xba_p   oan   oa     avdd  avdd  sg13_hv_pmos w=1u    l=0.45u
xba_n   oan   oa     vss   vss   sg13_hv_nmos w=0.5u  l=0.45u
xbb_p   obn   ob     avdd  avdd  sg13_hv_pmos w=1u    l=0.45u
xbb_n   obn   ob     vss   vss   sg13_hv_nmos w=0.5u  l=0.45u

* ---- SR latch, NAND pair, set by oa
xq_p1   q     oan    avdd  avdd  sg13_hv_pmos w=1u    l=0.45u
xq_p2   q     qb     avdd  avdd  sg13_hv_pmos w=1u    l=0.45u
xq_n1   q     oan    nq    vss   sg13_hv_nmos w=1u    l=0.45u
xq_n2   nq    qb     vss   vss   sg13_hv_nmos w=1u    l=0.45u
xqb_p1  qb    obn    avdd  avdd  sg13_hv_pmos w=1u    l=0.45u
xqb_p2  qb    q      avdd  avdd  sg13_hv_pmos w=1u    l=0.45u
xqb_n1  qb    obn    nqb   vss   sg13_hv_nmos w=1u    l=0.45u
xqb_n2  nqb   q      vss   vss   sg13_hv_nmos w=1u    l=0.45u

* ---- cleared while cal is low
* Holds out low through power-down and gives the latch a known state at
* power-up. It fights nothing, because qb is high once q is low.
xqclr   q     calb   vss   vss   sg13_hv_nmos w=2u    l=0.45u

* ---- output
xoutp   out   qb     avdd  avdd  sg13_hv_pmos w=2u    l=0.45u
xoutn   out   qb     vss   vss   sg13_hv_nmos w=1u    l=0.45u

* ---- estimated wire loads (removed when drawn)
cwcalb  calb  vss 2f
cwclkb  clkb  vss 5f
cwtsrc  tsrc  vss 3f
cwtpre  tpre  vss 5f
cwca    ca    vss 2f
cwcb    cb    vss 2f
cwra    ra    vss 5f
cwrb    rb    vss 5f
cwtsec  tsec  vss 5f
cwsa    sa    vss 2f
cwsb    sb    vss 2f
cwpa    pa    vss 5f
cwpb    pb    vss 5f
cwtl    tl    vss 2f
cwda    da    vss 2f
cwdb    db    vss 2f
cwoa    oa    vss 3f
cwob    ob    vss 3f
cwoan   oan   vss 2f
cwobn   obn   vss 2f
cwnq    nq    vss 1f
cwnqb   nqb   vss 1f
cwq     q     vss 3f
cwqb    qb    vss 3f
.ends comparator
