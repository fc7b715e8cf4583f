* ------------------------------------------------------------------------------
* replica.spice       Replica integrator for the Gm/C search
* ------------------------------------------------------------------------------
* vs = (vcal - inn)/16 from an rhigh divider; the unit integrates vs onto Cr
* for 12 clock periods from inn. vrep is tied to inn while rst is high. While
* az is high the unit drives only caz, in unity feedback, so the stored offset
* settles with caz/g (20 us) and not with (Cr + caz)/g.

.subckt replica vcal inn vrep vtail az rst cal avdd vss

* ---- control, hv CMOS on avdd
xiaz  azb   az    avdd vss replica_inv
xirst rstb  rst   avdd vss replica_inv
xical calb  cal   avdd vss replica_inv

* ---- divider, on only while cal is high
* 15 + 1 units of 250 kohm (184 squares of 1360 ohm): 50 nA over 200 mV
xsdiv vcal  cal   calb  vtop  avdd vss replica_tgate
xr1   vtop  r1    vss rhigh w=0.5u l=92u b=0
xr2   r1    r2    vss rhigh w=0.5u l=92u b=0
xr3   r2    r3    vss rhigh w=0.5u l=92u b=0
xr4   r3    r4    vss rhigh w=0.5u l=92u b=0
xr5   r4    r5    vss rhigh w=0.5u l=92u b=0
xr6   r5    r6    vss rhigh w=0.5u l=92u b=0
xr7   r6    r7    vss rhigh w=0.5u l=92u b=0
xr8   r7    r8    vss rhigh w=0.5u l=92u b=0
xr9   r8    r9    vss rhigh w=0.5u l=92u b=0
xr10  r9    r10   vss rhigh w=0.5u l=92u b=0
xr11  r10   r11   vss rhigh w=0.5u l=92u b=0
xr12  r11   r12   vss rhigh w=0.5u l=92u b=0
xr13  r12   r13   vss rhigh w=0.5u l=92u b=0
xr14  r13   r14   vss rhigh w=0.5u l=92u b=0
xr15  r14   vs    vss rhigh w=0.5u l=92u b=0
xr16  vs    inn   vss rhigh w=0.5u l=92u b=0

* ---- input: inn in reset, vs while integrating
xsin0 inn   rst   rstb  ninp  avdd vss replica_tgate
xsin1 vs    rstb  rst   ninp  avdd vss replica_tgate

* ---- unit and its tail, off while cal is low
xsbias vtail cal  calb  ntail avdd vss replica_tgate
* off: pulls the tail gate to avdd; 2 um long to leak little into vtail's diode
xpoff ntail cal   avdd avdd sg13_hv_pmos w=0.3u l=2u
xunit ninp  ninm  nout  ntail avdd vss ota
* unit to Cr except while auto-zeroing
xsout nout  azb   az    vrep  avdd vss replica_tgate

* ---- auto-zero: unit in unity feedback, offset held on caz
* NMOS alone: a PMOS diffusion on caz leaks from its avdd well and drifted the
* held offset by 0.4 mV over one integration at ff_hot
xsaz  nout  az    ninm  vss   sg13_hv_nmos w=0.6u l=0.45u
* half-size dummy on the caz side takes back the switch's channel charge
xdaz  ninm  azb   ninm  vss   sg13_hv_nmos w=0.3u l=0.45u
* 2 pF holds the offset to 50 uV against the switch's charge
xcaz  ninm  inn   cap_cmim w=36.5u l=36.5u

* ---- integration capacitor
* Cr = 0.2235 C1 plus half a DAC step to centre the truncation, less the
* parasitics on vrep, then trimmed down by simulation twice: at 38.2 um the
* schematic landed the lowpass corner at 1036 to 1043 Hz, and at 37.5 um the
* channel with its drawn units landed it at 1059 Hz at tt.
xsrst vrep  rst   rstb  inn   avdd vss replica_tgate
xcr   vrep  inn   cap_cmim w=36.5u l=36.5u

* ---- estimated wire loads (removed when drawn)
cw1 vrep  vss 10f
cw7 nout  vss 5f
cw2 ninm  vss 5f
cw3 ninp  vss 5f
cw4 vs    vss 5f
cw5 ntail vss 5f
cw6 vtop  vss 5f
.ends replica

* ---- local cells

.subckt replica_inv y a avdd vss
xp y a avdd avdd sg13_hv_pmos w=0.6u l=0.45u
xn y a vss  vss  sg13_hv_nmos w=0.3u l=0.45u
.ends replica_inv

* minimum size: on-resistance far below the 4 Mohm divider and the unit's output
.subckt replica_tgate a on off b avdd vss
xn a on  b vss  sg13_hv_nmos w=0.6u l=0.45u
xp a off b avdd sg13_hv_pmos w=0.6u l=0.45u
.ends replica_tgate
