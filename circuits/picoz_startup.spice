* PICOZ start-up: senses vr, pulls pg
.subckt picoz_startup pg vr vdd vss

* weak pull-up, always on, 0.76 uA at tt
* Four 0.3 um by 10 um devices in series hold its static current under 1 uA, since 10 um is the longest gate the model takes.
xpullup hold vss pullup_1 vdd sg13_hv_pmos w=0.3u l=10u ng=1
xpullup_2 pullup_1 vss pullup_2 vdd sg13_hv_pmos w=0.3u l=10u ng=1
xpullup_3 pullup_2 vss pullup_3 vdd sg13_hv_pmos w=0.3u l=10u ng=1
xpullup_4 pullup_3 vss vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1

* vr sense, W/L 2.2 sinks the pull-up near 60 % of the final vr
* L is 2 um, not the ZTC device's 10 um, because a 220 um2 gate on vr put the vr pole near 200 kHz.
xsense hold vr vss vss sg13_hv_nmos w=4.4u l=2u ng=1

* injector, 0.5 um by 1 um, 22 uA peak from pg at tt
* It pulls pg down within the supply ramp, and off it leaks at most 3 pA (ff_hot), far under the 2 nA allowed.
xinject pg hold vss vss sg13_hv_nmos w=0.5u l=1u ng=1

.ends picoz_startup
