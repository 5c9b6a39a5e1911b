PICOZ crossing ramp: start-up and output current after a 1 ms supply ramp

.include build/picoz_open.spice
.include benches/drive.spice
.param vout=1.6
.param code=12
* This definition follows the drive's default of 10 us, and ngspice takes the later one.
.param ramp=1m
vsup vdd 0 pwl(0 0 {ramp} {vdd})

xdut iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 slope_n5 slope_n4 slope_n3 slope_n2 slope_n1 slope_n0 vdd vss pg pg pg_startup picoz_open
* injector ammeter
vinjector pg pg_startup 0

.control
set num_threads=1
tran 0.5u 1.15m
meas tran iout_a avg i(vcomp) from=1.14m to=1.15m
let iout_ua = iout_a * 1e6
print iout_ua
let injector = i(vinjector)
wrdata startup.txt i(vcomp) injector
.endc
.end
