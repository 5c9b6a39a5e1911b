* PICOZ core: ZTC NMOS, rhigh source share and rppd resistor
.subckt picoz_core vr vn vss

* ZTC device, diode connected, two in series
* The pair acts as one 1.6 um by 20 um gate, four times the area of a single 0.8 um by 10 um device, for half its threshold mismatch.
xztc_top vn vn ztc_mid vss sg13_hv_nmos w=1.6u l=10u ng=1
xztc_bottom ztc_mid vn source vss sg13_hv_nmos w=1.6u l=10u ng=1

* rhigh in the source, 36.2 kOhm, 5 % of the 725 kOhm rppd
* It subtracts from rppd with a wider corner spread, which narrows the untrimmed current range.
xdegeneration source vss vss rhigh w=1u l=25.6u b=0

* rppd, R = V(vn) / I at the tracking point, 725 kOhm
* Five serpentines of five 111.24 um segments in series, so that the extracted netlist spreads the resistor's own capacitance along it.
xres1 vr res1 vss rppd w=1u l=111.24u b=4
xres2 res1 res2 vss rppd w=1u l=111.24u b=4
xres3 res2 res3 vss rppd w=1u l=111.24u b=4
xres4 res3 res4 vss rppd w=1u l=111.24u b=4
xres5 res4 vss vss rppd w=1u l=111.24u b=4

* vn node capacitance, cgg 0.84 pF at tt
* The loop has a right-half-plane zero while vn carries less capacitance than vr, so vn gets this MOS capacitor.
xcap vss vn vss vss sg13_hv_nmos w=20u l=10u ng=2

.ends picoz_core
