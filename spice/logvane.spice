* ------------------------------------------------------------------------------
* logvane.spice       Logvane channel top with its search
* ------------------------------------------------------------------------------

.subckt logvane inp inn out vcal clk en done code0 code1 code2 code3 code4 code5
+ avdd dvdd vss
xsearch clk en ready cmp code0 code1 code2 code3 code4 code5 done
+       strobe rst az cal yrel hprel dvdd vss search
xchannel inp inn out vcal en code0 code1 code2 code3 code4 code5
+       strobe rst az cal yrel hprel ready cmp avdd dvdd vss channel
.ends logvane
