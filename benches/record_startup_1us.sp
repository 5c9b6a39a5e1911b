PICOZ record start-up: settling after a 1 us supply ramp, injector current

.include build/picoz_open.spice
.include benches/drive.spice
.param vout=1.6
vsup vdd 0 pwl(0 0 {ramp} {vdd})
.param code=12
* The drive's ramp is 10 us, and ngspice takes this later definition.
.param ramp=1u

xdut iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 slope_n5 slope_n4 slope_n3 slope_n2 slope_n1 slope_n0 vdd vss pg pg pg_startup picoz_open
* injector ammeter
vinjector pg pg_startup 0

.control
set num_threads=1
* No device probe here, because the extracted start-up renumbers its devices.
save i(vcomp) i(vinjector)
tran 0.1u 141u
let injector = i(vinjector)
wrdata startup.txt i(vcomp) injector
.endc
.end
