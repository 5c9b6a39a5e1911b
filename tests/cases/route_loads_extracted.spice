* Route-load case: a macro and its four blocks as Magic writes them, capacitances in round figures.
* Known loads: vr-vss 21 fF, vr-vn 4 fF, vn-vss 3 fF, pg-vss 15 fF, vbn-vss 15 fF, pg-vbn 1 fF, pc none.
.subckt picoz iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 vdd vss
X0 vss vr vss rppd l=111.24u w=1u b=24 ps=0.18u
Cw0 vr vss 3e-14
Cw1 vr xota_tail 2e-15
Cw2 vn vr 5e-15
Cw3 pg vdd 8.5e-13
Cw4 vn vss 1e-14
Cw5 pg vss 1.2e-14
Cw6 vbn vss 2e-14
Cw7 pc vss 3e-15
Cw8 iout vss 1e-15
Cw9 pg vbn 2e-15
.ends picoz
.subckt picoz_core vr vn vss
Cw0 vr vss 5e-15
Cw1 vn vss 4e-15
Cw2 vr vn 5e-16
.ends picoz_core
.subckt picoz_ota inp inn out vbn vdd vss
Cw0 inp tail 2e-15
Cw1 inn vss 1e-15
Cw2 out vdd 1e-15
Cw3 vbn vss 1e-15
Cw4 inp inn 2e-16
.ends picoz_ota
.subckt picoz_startup pg vr vdd vss
Cw0 vr hold 1e-15
Cw1 pg vss 1e-15
.ends picoz_startup
.subckt picoz_array pg pc vr vn vbn trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 iout vdd vss
Cw0 pg vdd 8.45e-13
Cw1 vr vss 3e-15
Cw2 vn vss 2e-15
Cw3 pc vss 3e-15
Cw4 vbn vss 4e-15
Cw5 pg vbn 1e-15
Cw6 vr vn 3e-16
.ends picoz_array
