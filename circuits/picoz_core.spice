* PICOZ core: ZTC NMOS, rhigh source share and rppd resistor
.subckt picoz_core vr vn vss

* ZTC device, diode connected, four gates in series
* Four 3.2 um by 10 um gates act near one 3.2 um by 40 um gate, sixteen times the area of a single 0.8 um by 10 um device. In PSP they sit about 21 mV lower in VGS than two 1.6 um gates of the same W/L, which rppd absorbs.
xztc_1 vn vn ztc_1 vss sg13_hv_nmos w=3.2u l=10u ng=1
xztc_2 ztc_1 vn ztc_2 vss sg13_hv_nmos w=3.2u l=10u ng=1
xztc_3 ztc_2 vn ztc_3 vss sg13_hv_nmos w=3.2u l=10u ng=1
xztc_4 ztc_3 vn source vss sg13_hv_nmos w=3.2u l=10u ng=1

* rhigh in the source, 36.2 kOhm, 5 % of the 725 kOhm rppd
* It subtracts from rppd with a wider corner spread, which narrows the untrimmed current range.
xdegeneration source vss vss rhigh w=1u l=25.6u b=0

* rppd, R = V(vn) / I at the tracking point, 714 kOhm
* Five serpentines of five 111.24 um segments in series, so that the extracted netlist spreads the resistor's own capacitance along it.
xres1 vr res1 vss rppd w=1u l=109.56u b=4
xres2 res1 res2 vss rppd w=1u l=109.56u b=4
xres3 res2 res3 vss rppd w=1u l=109.56u b=4
xres4 res3 res4 vss rppd w=1u l=109.56u b=4
xres5 res4 vss vss rppd w=1u l=109.56u b=4

* vn node capacitance
* The loop has a right-half-plane zero while vn carries less capacitance than vr, so vn gets this MOS capacitor, smaller by the larger ZTC gate.
xcap vss vn vss vss sg13_hv_nmos w=10u l=10u ng=2

.ends picoz_core
