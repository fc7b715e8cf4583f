* ------------------------------------------------------------------------------
* hp_section.spice    Capacitance-multiplier highpass section
* ------------------------------------------------------------------------------

.subckt hp_section inp inn hp vbias_a vbias_b yrel hprel avdd vss

* ---- Na: 20 units at the unit tail, rhigh core
xa01      inp  hp   y    vbias_a avdd vss ota
xa02      inp  hp   y    vbias_a avdd vss ota
xa03      inp  hp   y    vbias_a avdd vss ota
xa04      inp  hp   y    vbias_a avdd vss ota
xa05      inp  hp   y    vbias_a avdd vss ota
xa06      inp  hp   y    vbias_a avdd vss ota
xa07      inp  hp   y    vbias_a avdd vss ota
xa08      inp  hp   y    vbias_a avdd vss ota
xa09      inp  hp   y    vbias_a avdd vss ota
xa10      inp  hp   y    vbias_a avdd vss ota
xa11      inp  hp   y    vbias_a avdd vss ota
xa12      inp  hp   y    vbias_a avdd vss ota
xa13      inp  hp   y    vbias_a avdd vss ota
xa14      inp  hp   y    vbias_a avdd vss ota
xa15      inp  hp   y    vbias_a avdd vss ota
xa16      inp  hp   y    vbias_a avdd vss ota
xa17      inp  hp   y    vbias_a avdd vss ota
xa18      inp  hp   y    vbias_a avdd vss ota
xa19      inp  hp   y    vbias_a avdd vss ota
xa20      inp  hp   y    vbias_a avdd vss ota

* ---- Nb: one unit at four times the tail, MOS core
xb        hp   y    y    vbias_b avdd vss ota

* ---- multiplied capacitor, 40 pF
* Eight 5 pF units, the size of the loop capacitor's: a 10 pF square is
* over the kit's largest MIM plate.
xc1       y    hp   cap_cmim w=57.7u l=57.7u
xc2       y    hp   cap_cmim w=57.7u l=57.7u
xc3       y    hp   cap_cmim w=57.7u l=57.7u
xc4       y    hp   cap_cmim w=57.7u l=57.7u
xc5       y    hp   cap_cmim w=57.7u l=57.7u
xc6       y    hp   cap_cmim w=57.7u l=57.7u
xc7       y    hp   cap_cmim w=57.7u l=57.7u
xc8       y    hp   cap_cmim w=57.7u l=57.7u

* ---- Miller loop capacitor
* Placed from y to inn and never at hp, where it would divide against the
* multiplied capacitor and move the corner.
xcy1      y    inn  cap_cmim w=57.7u l=57.7u
xcy2      y    inn  cap_cmim w=57.7u l=57.7u

* ---- R, 50 Mohm in 89 segments, 10 x 1691u in all
xr01      hp   r01  vss  rhigh w=0.5u l=190u b=0
xr02      r01  r02  vss  rhigh w=0.5u l=190u b=0
xr03      r02  r03  vss  rhigh w=0.5u l=190u b=0
xr04      r03  r04  vss  rhigh w=0.5u l=190u b=0
xr05      r04  r05  vss  rhigh w=0.5u l=190u b=0
xr06      r05  r06  vss  rhigh w=0.5u l=190u b=0
xr07      r06  r07  vss  rhigh w=0.5u l=190u b=0
xr08      r07  r08  vss  rhigh w=0.5u l=190u b=0
xr09      r08  r09  vss  rhigh w=0.5u l=190u b=0
xr10      r09  r10  vss  rhigh w=0.5u l=190u b=0
xr11      r10  r11  vss  rhigh w=0.5u l=190u b=0
xr12      r11  r12  vss  rhigh w=0.5u l=190u b=0
xr13      r12  r13  vss  rhigh w=0.5u l=190u b=0
xr14      r13  r14  vss  rhigh w=0.5u l=190u b=0
xr15      r14  r15  vss  rhigh w=0.5u l=190u b=0
xr16      r15  r16  vss  rhigh w=0.5u l=190u b=0
xr17      r16  r17  vss  rhigh w=0.5u l=190u b=0
xr18      r17  r18  vss  rhigh w=0.5u l=190u b=0
xr19      r18  r19  vss  rhigh w=0.5u l=190u b=0
xr20      r19  r20  vss  rhigh w=0.5u l=190u b=0
xr21      r20  r21  vss  rhigh w=0.5u l=190u b=0
xr22      r21  r22  vss  rhigh w=0.5u l=190u b=0
xr23      r22  r23  vss  rhigh w=0.5u l=190u b=0
xr24      r23  r24  vss  rhigh w=0.5u l=190u b=0
xr25      r24  r25  vss  rhigh w=0.5u l=190u b=0
xr26      r25  r26  vss  rhigh w=0.5u l=190u b=0
xr27      r26  r27  vss  rhigh w=0.5u l=190u b=0
xr28      r27  r28  vss  rhigh w=0.5u l=190u b=0
xr29      r28  r29  vss  rhigh w=0.5u l=190u b=0
xr30      r29  r30  vss  rhigh w=0.5u l=190u b=0
xr31      r30  r31  vss  rhigh w=0.5u l=190u b=0
xr32      r31  r32  vss  rhigh w=0.5u l=190u b=0
xr33      r32  r33  vss  rhigh w=0.5u l=190u b=0
xr34      r33  r34  vss  rhigh w=0.5u l=190u b=0
xr35      r34  r35  vss  rhigh w=0.5u l=190u b=0
xr36      r35  r36  vss  rhigh w=0.5u l=190u b=0
xr37      r36  r37  vss  rhigh w=0.5u l=190u b=0
xr38      r37  r38  vss  rhigh w=0.5u l=190u b=0
xr39      r38  r39  vss  rhigh w=0.5u l=190u b=0
xr40      r39  r40  vss  rhigh w=0.5u l=190u b=0
xr41      r40  r41  vss  rhigh w=0.5u l=190u b=0
xr42      r41  r42  vss  rhigh w=0.5u l=190u b=0
xr43      r42  r43  vss  rhigh w=0.5u l=190u b=0
xr44      r43  r44  vss  rhigh w=0.5u l=190u b=0
xr45      r44  r45  vss  rhigh w=0.5u l=190u b=0
xr46      r45  r46  vss  rhigh w=0.5u l=190u b=0
xr47      r46  r47  vss  rhigh w=0.5u l=190u b=0
xr48      r47  r48  vss  rhigh w=0.5u l=190u b=0
xr49      r48  r49  vss  rhigh w=0.5u l=190u b=0
xr50      r49  r50  vss  rhigh w=0.5u l=190u b=0
xr51      r50  r51  vss  rhigh w=0.5u l=190u b=0
xr52      r51  r52  vss  rhigh w=0.5u l=190u b=0
xr53      r52  r53  vss  rhigh w=0.5u l=190u b=0
xr54      r53  r54  vss  rhigh w=0.5u l=190u b=0
xr55      r54  r55  vss  rhigh w=0.5u l=190u b=0
xr56      r55  r56  vss  rhigh w=0.5u l=190u b=0
xr57      r56  r57  vss  rhigh w=0.5u l=190u b=0
xr58      r57  r58  vss  rhigh w=0.5u l=190u b=0
xr59      r58  r59  vss  rhigh w=0.5u l=190u b=0
xr60      r59  r60  vss  rhigh w=0.5u l=190u b=0
xr61      r60  r61  vss  rhigh w=0.5u l=190u b=0
xr62      r61  r62  vss  rhigh w=0.5u l=190u b=0
xr63      r62  r63  vss  rhigh w=0.5u l=190u b=0
xr64      r63  r64  vss  rhigh w=0.5u l=190u b=0
xr65      r64  r65  vss  rhigh w=0.5u l=190u b=0
xr66      r65  r66  vss  rhigh w=0.5u l=190u b=0
xr67      r66  r67  vss  rhigh w=0.5u l=190u b=0
xr68      r67  r68  vss  rhigh w=0.5u l=190u b=0
xr69      r68  r69  vss  rhigh w=0.5u l=190u b=0
xr70      r69  r70  vss  rhigh w=0.5u l=190u b=0
xr71      r70  r71  vss  rhigh w=0.5u l=190u b=0
xr72      r71  r72  vss  rhigh w=0.5u l=190u b=0
xr73      r72  r73  vss  rhigh w=0.5u l=190u b=0
xr74      r73  r74  vss  rhigh w=0.5u l=190u b=0
xr75      r74  r75  vss  rhigh w=0.5u l=190u b=0
xr76      r75  r76  vss  rhigh w=0.5u l=190u b=0
xr77      r76  r77  vss  rhigh w=0.5u l=190u b=0
xr78      r77  r78  vss  rhigh w=0.5u l=190u b=0
xr79      r78  r79  vss  rhigh w=0.5u l=190u b=0
xr80      r79  r80  vss  rhigh w=0.5u l=190u b=0
xr81      r80  r81  vss  rhigh w=0.5u l=190u b=0
xr82      r81  r82  vss  rhigh w=0.5u l=190u b=0
xr83      r82  r83  vss  rhigh w=0.5u l=190u b=0
xr84      r83  r84  vss  rhigh w=0.5u l=190u b=0
xr85      r84  r85  vss  rhigh w=0.5u l=190u b=0
xr86      r85  r86  vss  rhigh w=0.5u l=190u b=0
xr87      r86  r87  vss  rhigh w=0.5u l=190u b=0
xr88      r87  r88  vss  rhigh w=0.5u l=190u b=0
xr89      r88  inn  vss  rhigh w=0.5u l=190u b=0

* ---- y to hp while yrel is low
xyi_p     yrelb yrel avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xyi_n     yrelb yrel vss  vss  sg13_hv_nmos w=0.5u l=0.5u
xys_n     y    yrelb hp   vss  sg13_hv_nmos w=0.5u l=0.5u
xys_p     y    yrel  hp   avdd sg13_hv_pmos w=0.5u l=0.5u

* ---- hp to inn while hprel is low
xhi_p     hprelb hprel avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xhi_n     hprelb hprel vss  vss  sg13_hv_nmos w=0.5u l=0.5u
xhs_n     hp   hprelb inn vss  sg13_hv_nmos w=0.5u l=0.5u
xhs_p     hp   hprel  inn avdd sg13_hv_pmos w=0.5u l=0.5u

.ends hp_section
