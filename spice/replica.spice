* ------------------------------------------------------------------------------
* replica.spice       Replica integrator for the Gm/C search
* ------------------------------------------------------------------------------
* vs = (vcal - inn)/8 from an rhigh divider; the unit integrates vs onto Cr
* for 6 clock periods from inn. vrep is tied to inn while rst is high. While
* az is high the unit drives only caz, in unity feedback, so the stored offset
* settles with caz/g (40 us) and not with (Cr + caz)/g.

.subckt replica vcal inn vrep vtail az rst cal avdd vss

* ---- control, hv CMOS on avdd
xiaz  azb   az    avdd vss replica_inv
xirst rstb  rst   avdd vss replica_inv
xical calb  cal   avdd vss replica_inv

* ---- divider, on only while cal is high
* 7 + 1 units of 250 kohm (184 squares of 1360 ohm): 100 nA over 200 mV
xsdiv vcal  cal   calb  vtop  avdd vss replica_tgate
xr1   vtop  r1    vss rhigh w=0.5u l=92u b=0
xr2   r1    r2    vss rhigh w=0.5u l=92u b=0
xr3   r2    r3    vss rhigh w=0.5u l=92u b=0
xr4   r3    r4    vss rhigh w=0.5u l=92u b=0
xr5   r4    r5    vss rhigh w=0.5u l=92u b=0
xr6   r5    r6    vss rhigh w=0.5u l=92u b=0
xr7   r6    vs    vss rhigh w=0.5u l=92u b=0
xr8   vs    inn   vss rhigh w=0.5u l=92u b=0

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
* About four fifths of the switch's channel charge lands on caz, because
* its other side is the unit's output, so the dummy is 0.86 of the switch.
xsaz  nout  az    ninm  vss   sg13_hv_nmos w=0.35u l=0.45u
xdaz  ninm  azb   ninm  vss   sg13_hv_nmos w=0.3u l=0.45u
* 4 pF with that dummy holds the residual under 60 uV at every corner
xcaz  ninm  inn   cap_cmim w=51.6u l=51.6u

* ---- integration capacitor
* Cr + Cp = 2 pi fp x 6 T x (vs / (vcal - inn)) x C x 1.004 x 0.984 x 0.995
* = 0.2169 C. fp = 1535 Hz puts the lowpass corner at 1 kHz when it is read
* against the gain at 100 Hz, which the 8 Hz highpass and the two poles
* lower by 0.7%. C = 10.02 pF is the geometric mean of the two integrators'
* capacitances as their poles see them, 10.06 and 9.98 pF (model bench at
* tt): C1 and C2 with the units' loads, of which the lossless unit's input
* coupling takes 23 fF off C2. 1.004 is half a DAC step near mid code,
* which centres the truncation. 0.984 is the share of the vs step that
* reaches the pair, because the pair's gate capacitance puts 1.6% of it onto
* caz through the tail. 0.995 is the unit's lag at release: its output
* follows the vs step through the mirror poles and starts 1.1 mV behind on
* the 200 mV ramp. Cp is 67 fF on vrep (the comparator's input, the
* switches, the unit's output and wiring), so the MIM is 2.11 pF.
xsrst vrep  rst   rstb  inn   avdd vss replica_tgate
* dummy on the Cr side takes back the reset switch's channel charge
xdrst vrep  rstb  vrep  vss   sg13_hv_nmos w=0.6u l=0.45u
xcr   vrep  inn   cap_cmim w=37.45u l=37.45u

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
