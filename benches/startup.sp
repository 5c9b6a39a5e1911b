PICOZ startup: settling after a 10 us supply ramp, injector current

.include circuits/picoz_array.spice
.include build/picoz_open.spice
.include benches/drive.spice
.param vout=1.6
vsup vdd 0 pwl(0 0 10u {vdd})
.param code=12

xdut iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 vdd vss pg pg pg_startup picoz_open
* injector ammeter
vinjector pg pg_startup 0

.tran 0.1u 150u
.meas tran iout_end_a find i(vcomp) at=150u

.control
set num_threads=1
run
let injector = i(vinjector)
wrdata startup.txt i(vcomp) injector
.endc
.end
