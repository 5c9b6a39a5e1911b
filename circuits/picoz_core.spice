* PICOZ core: ZTC NMOS and rppd resistor
.subckt picoz_core vr vn vss

* ZTC device, diode connected
* L at the model's 10 um limit for matching, W sets the tracking current near 1.95 uA
xztc vn vn vss vss sg13_hv_nmos w=1.08u l=10u ng=1

* rppd, R = VGS(I_trk) / I_trk
* 1 um wide against width error, 2460 squares for about 640 kOhm
xres vr vss vss rppd w=1u l=97.2u b=24

* vn node capacitance
* The loop has a right-half-plane zero while vn carries less capacitance than vr, so vn gets this MOS capacitor (about 1.8 pF).
xcap vss vn vss vss sg13_hv_nmos w=20u l=10u ng=2

.ends picoz_core
