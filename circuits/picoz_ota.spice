* PICOZ OTA: five transistors, weak-inversion NMOS pair
.subckt picoz_ota inp inn out vbn vdd vss

* input pair, W/L 10 for weak inversion at 47 nA a side (gm/Id 30 /V at tt)
* 160 um2 each halves the pair offset to near 0.8 mV. Four 10 um fingers make two halves of two, drawn common-centroid in a row of 44 um; eight fingers would stretch it to 79 um and set the macro's width.
xinp mirror inp tail vss sg13_hv_nmos w=40u l=4u ng=4
xinn out inn tail vss sg13_hv_nmos w=40u l=4u ng=4

* load mirror, W/L 0.19 like the ten-unit bias leg, so that it carries the whole tail and pulls pg out of the high-current state
* The long gate lowers gm/Id to near 12 /V, and 13.4 um2 each holds its share of the input offset near 0.5 mV. Two fingers, one a side of the row's centre.
xload_diode mirror mirror vdd vdd sg13_hv_pmos w=1.6u l=8.4u ng=2
xload_out out mirror vdd vdd sg13_hv_pmos w=1.6u l=8.4u ng=2

* tail, W/L 1/6 against the vbn diode's 0.5, 94 nA at tt
* It sets the loop's unity-gain frequency, 223 kHz at ss_cold, low enough for 60 degrees with 130 fF more on vr.
xtail tail vbn vss vss sg13_hv_nmos w=1u l=6u ng=1

.ends picoz_ota
