* PICOZ OTA: five transistors, weak-inversion NMOS pair
.subckt picoz_ota inp inn out vbn vdd vss

* input pair, W/L 10 for weak inversion at 47 nA a side (gm/Id 30 /V at tt)
* 40 um2 each keeps the pair offset near 1.6 mV. Four fingers make two halves of two, drawn common-centroid.
xinp mirror inp tail vss sg13_hv_nmos w=20u l=2u ng=4
xinn out inn tail vss sg13_hv_nmos w=20u l=2u ng=4

* load mirror, W/L 3, so that it carries the whole tail and pulls pg out of the 150 uA state
* At 47 nA it is in weak inversion (gm/Id 23 /V at tt). 12 um2 each adds 1.4 mV of offset sigma at the input and keeps the mirror pole near 2.5 MHz. Four fingers as in the pair.
xload_diode mirror mirror vdd vdd sg13_hv_pmos w=6u l=2u ng=4
xload_out out mirror vdd vdd sg13_hv_pmos w=6u l=2u ng=4

* tail, W/L 1/6 against the vbn diode's 0.5, 94 nA at tt
* It sets the loop's unity-gain frequency, 223 kHz at ss_cold, low enough for 60 degrees with 130 fF more on vr.
xtail tail vbn vss vss sg13_hv_nmos w=1u l=6u ng=1

.ends picoz_ota
