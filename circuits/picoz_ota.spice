* PICOZ OTA: five transistors, weak-inversion NMOS pair
.subckt picoz_ota inp inn out vbn vdd vss

* input pair, W/L 10 for weak inversion at 75 nA a side
* 40 um2 each keeps the pair offset near 1.6 mV
xinp mirror inp tail vss sg13_hv_nmos w=20u l=2u ng=2
xinn out inn tail vss sg13_hv_nmos w=20u l=2u ng=2

* load mirror, 10 units of W/L so that it can carry the whole tail when pg is low
xload_diode mirror mirror vdd vdd sg13_hv_pmos w=6u l=2u ng=1
xload_out out mirror vdd vdd sg13_hv_pmos w=6u l=2u ng=1

* tail, half the vbn diode, 0.15 uA for a 260 kHz unity-gain frequency
xtail tail vbn vss vss sg13_hv_nmos w=1u l=4u ng=1

.ends picoz_ota
