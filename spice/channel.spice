* ------------------------------------------------------------------------------
* channel.spice       Logvane analog channel and level shifters
* ------------------------------------------------------------------------------
* Logic-side nets are 1.2 V and come from the search's kit buffers.

.subckt channel inp inn out vcal en code0 code1 code2 code3 code4 code5
+ strobe rst az cal yrel hprel ready cmp avdd dvdd vss

* ---- up shifters
xlsen  en     en_h     dvdd avdd vss ls_up
xlsc0  code0  code0_h  dvdd avdd vss ls_up
xlsc1  code1  code1_h  dvdd avdd vss ls_up
xlsc2  code2  code2_h  dvdd avdd vss ls_up
xlsc3  code3  code3_h  dvdd avdd vss ls_up
xlsc4  code4  code4_h  dvdd avdd vss ls_up
xlsc5  code5  code5_h  dvdd avdd vss ls_up
xlsst  strobe strobe_h dvdd avdd vss ls_up
xlsrs  rst    rst_h    dvdd avdd vss ls_up
xlsaz  az     az_h     dvdd avdd vss ls_up
xlsca  cal    cal_h    dvdd avdd vss ls_up
xlsyr  yrel   yrel_h   dvdd avdd vss ls_up
xlshr  hprel  hprel_h  dvdd avdd vss ls_up

* ---- bias and tail current
xbias  en_h vbias_a vbias_b vbn_dac ready_h avdd vss bias
xdac   code0_h code1_h code2_h code3_h code4_h code5_h en_h vbn_dac vtail avdd vss dac

* ---- calibration
xrep   vcal inn vrep vtail az_h rst_h cal_h avdd vss replica
xcmp   vrep vcal strobe_h cal_h vbias_a cmp_h avdd vss comparator

* ---- down shifters
xlsrd  ready_h ready dvdd vss ls_down
xlscm  cmp_h   cmp   dvdd vss ls_down

* ---- filter and highpass section, placed last
* Under mismatch the kit's models draw each device's deviation in netlist
* order, so the filter comes last: a deck that leaves it out (the search's
* loop, benches/common.py) then gives every other device the same draw.
xlossy    hp  inn lp  vtail avdd vss lossy_integrator
xlossless lp  inn out vtail avdd vss lossless_integrator
xhp    inp inn hp vbias_a vbias_b yrel_h hprel_h avdd vss hp_section

* ---- estimated wire loads (removed when drawn)
cwhp   hp      vss 20f
cwlp   lp      vss 20f
cwvt   vtail   vss 40f
cwva   vbias_a vss 40f
cwvb   vbias_b vss 10f
cwvn   vbn_dac vss 10f
cwvr   vrep    vss 5f
cwen   en_h    vss 20f
.ends channel
