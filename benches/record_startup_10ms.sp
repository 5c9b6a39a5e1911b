PICOZ record start-up: settling after a 10 ms supply ramp, injector and pull-up currents

.include build/picoz_open.spice
.include benches/drive.spice
.param vout=1.6
vsup vdd 0 pwl(0 0 {ramp} {vdd})
.param code=12
* The drive's ramp is 10 us, and ngspice takes this later definition.
.param ramp=10m

xdut iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 vdd vss pg pg pg_startup picoz_open
* injector ammeter
vinjector pg pg_startup 0

.control
set num_threads=1
save i(vcomp) i(vinjector) @n.xdut.xstartup.xpullup.nsg13_hv_pmos[ids]
tran 0.5u 10.14m
meas tran pullup_a find @n.xdut.xstartup.xpullup.nsg13_hv_pmos[ids] at=10.14m
let pullup_ua = abs(pullup_a) * 1e6
print pullup_ua
let injector = i(vinjector)
wrdata startup.txt i(vcomp) injector
.endc
.end
