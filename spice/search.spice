* ------------------------------------------------------------------------------
* search.spice    search logic in d_cosim with kit output buffers
* ------------------------------------------------------------------------------

* The compiled search (make rtl) is named through $ROOT. Sign-off puts in the
* project root and links the file into the run folder. A command bench must
* link it the same way, because ngspice lowers the case of an absolute path
* in sim_args and then finds no file.

.subckt search clk en ready cmp code0 code1 code2 code3 code4 code5 done
+ strobe rst az cal yrel hprel dvdd vss

* ---- inputs
aclk    [clk en ready cmp] [clk_d en_d ready_d cmp_d] search_in
.model search_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}

* ---- search
asearch [clk_d en_d ready_d cmp_d]
+       [code5_d code4_d code3_d code2_d code1_d code0_d done_d strobe_d rst_d az_d cal_d yrel_d hprel_d]
+       search_model
.model search_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar.vvp"]

* ---- outputs
aout    [code0_d code1_d code2_d code3_d code4_d code5_d done_d strobe_d rst_d az_d cal_d yrel_d hprel_d]
+       [code0_a code1_a code2_a code3_a code4_a code5_a done_a strobe_a rst_a az_a cal_a yrel_a hprel_a]
+       search_out
.model search_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n

* ---- kit buffers on dvdd
xbuf0   code0  code0_a  dvdd vss sg13g2_buf_1
xbuf1   code1  code1_a  dvdd vss sg13g2_buf_1
xbuf2   code2  code2_a  dvdd vss sg13g2_buf_1
xbuf3   code3  code3_a  dvdd vss sg13g2_buf_1
xbuf4   code4  code4_a  dvdd vss sg13g2_buf_1
xbuf5   code5  code5_a  dvdd vss sg13g2_buf_1
xbufd   done   done_a   dvdd vss sg13g2_buf_1
xbufs   strobe strobe_a dvdd vss sg13g2_buf_1
xbufr   rst    rst_a    dvdd vss sg13g2_buf_1
xbufa   az     az_a     dvdd vss sg13g2_buf_1
xbufc   cal    cal_a    dvdd vss sg13g2_buf_1
xbufy   yrel   yrel_a   dvdd vss sg13g2_buf_1
xbufh   hprel  hprel_a  dvdd vss sg13g2_buf_1

* ---- estimated wire loads (removed when drawn)
cw0     code0_a  vss 2f
cw1     code1_a  vss 2f
cw2     code2_a  vss 2f
cw3     code3_a  vss 2f
cw4     code4_a  vss 2f
cw5     code5_a  vss 2f
cwd     done_a   vss 2f
cws     strobe_a vss 2f
cwr     rst_a    vss 2f
cwa     az_a     vss 2f
cwc     cal_a    vss 2f
cwy     yrel_a   vss 2f
cwh     hprel_a  vss 2f
cwclk   clk      vss 5f
cwen    en       vss 5f
cwrdy   ready    vss 5f
cwcmp   cmp      vss 5f
.ends search
