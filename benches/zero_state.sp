PICOZ zero state: operating point from a guess at zero current

.include build/picoz.spice
.include benches/drive.spice
.include benches/operating_point.spice
.param vout=1.6
.param code=12
vsup vdd 0 {vdd}

xdut iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 vdd vss picoz

* cascodes shut, vbn and the core at 0 V
.nodeset v(xdut.pc)={vdd} v(xdut.pg)={vdd} v(xdut.vbn)=0 v(xdut.vr)=0 v(xdut.vn)=0

.control
set num_threads=1
op
let zero_state_ua = i(vcomp) * 1e6
print zero_state_ua
.endc
.end
