PICOZ trim: output current at all 32 codes

.include build/picoz.spice
.include benches/drive.spice
.include benches/operating_point.spice
.param vout=1.6 code=0
vsup vdd 0 {vdd}

xdut iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 vdd vss picoz


.control
set num_threads=1
dc vcode 0 31 1
wrdata trim.txt i(vcomp)
.endc
.end
