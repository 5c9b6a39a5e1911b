PICOZ crossing pin: output and supply current with trim_n4 at a fraction of vdd

.include build/picoz.spice
.include benches/drive.spice
.param vout=1.6
.param code=12
.param fraction=0.5
vsup vdd 0 pwl(0 0 {ramp} {vdd})

xdut iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 slope_n5 slope_n4 slope_n3 slope_n2 slope_n1 slope_n0 vdd vss picoz
* trim_n4 at the fraction
* The source overrides the drive's 10 kOhm from the code, which holds the pin high at code 12.
bpin trim_n4 0 v = {fraction} * v(vdd)

.tran 0.2u 150u
.meas tran iout_a avg i(vcomp) from=140u to=150u
.meas tran iout_ua param='iout_a * 1e6'
.meas tran idd_a avg i(vsup) from=140u to=150u
.meas tran idd_ua param='-idd_a * 1e6'

.control
set num_threads=1
.endc
.end
