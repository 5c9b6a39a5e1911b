PICOZ tempco: output current from -40 to 100 C, nominal code

.include build/picoz.spice
.include benches/drive.spice
.include benches/operating_point.spice
.param vout=1.6
.param code=12
vsup vdd 0 {vdd}

xdut iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 vdd vss picoz

.control
set num_threads=1
dc temp -40 100 5
wrdata tempco.txt i(vcomp)
.endc
.end
