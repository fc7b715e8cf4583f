* Capacitors of a made-up section, for the model bench's netlist reader

.subckt section inp inn hp y vss
xc1   y    hp   cap_cmim w=57.7u l=57.7u
xc2   hp   y    cap_cmim w=57.7u l=57.7u
xcy   y    inn  cap_cmim w=37.5u l=37.5u
cw1   y    net_1  2f
cw2   hp   vss  1.5F
cw3   y    hp   0.5f  $ wiring across the multiplied capacitor
xa1   inp  hp   y    vbias avdd vss
+     ota
.ends section
