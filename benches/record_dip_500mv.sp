PICOZ record dip: supply from the corner's vdd down to 0.5 V and back, 1 us edges

.include build/picoz_open.spice
.include benches/drive.spice
.param vout=1.6
.param code=12
* dip level and edge
.param dip=0.5 edge=1u
* 10 us ramp, settled at 100 us, 100 us at the dip level, 200 us after it
vsup vdd 0 pwl(0 0 {ramp} {vdd} 100u {vdd} {100u + edge} {dip} {200u + edge} {dip} {200u + 2 * edge} {vdd})

xdut iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 slope_n5 slope_n4 slope_n3 slope_n2 slope_n1 slope_n0 vdd vss pg pg pg_startup picoz_open
* injector ammeter
vinjector pg pg_startup 0

.control
set num_threads=1
save i(vcomp) i(vinjector)
tran 0.1u 402u
meas tran before_a find i(vcomp) at=100u
let before_ua = before_a * 1e6
print before_ua
let injector = i(vinjector)
wrdata startup.txt i(vcomp) injector
.endc
.end
