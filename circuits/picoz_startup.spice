* PICOZ start-up: senses vr, pulls pg
.subckt picoz_startup pg vr vdd vss

* weak pull-up, always on
xpullup hold vss vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1

* vr sense, releases near 60 % of the final vr
* L is 2 um, not the ZTC device's 10 um, because a 220 um2 gate on vr put the vr pole near 200 kHz.
xsense hold vr vss vss sg13_hv_nmos w=4.4u l=2u ng=1

* injector
xinject pg hold vss vss sg13_hv_nmos w=2u l=1u ng=1

.ends picoz_startup
