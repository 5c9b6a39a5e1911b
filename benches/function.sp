PICOZ function: output current after a 10 us supply ramp, nominal code

.include build/picoz.spice
.include benches/drive.spice
.param vout=1.6
vsup vdd 0 pwl(0 0 {ramp} {vdd})
.param code=12

xdut iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 slope_n5 slope_n4 slope_n3 slope_n2 slope_n1 slope_n0 vdd vss picoz

.tran 0.2u 150u
.meas tran iout_a avg i(vcomp) from=140u to=150u
.meas tran iout_ua param='iout_a * 1e6'

.control
set num_threads=1
.endc
.end
