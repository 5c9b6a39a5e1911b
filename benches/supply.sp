PICOZ supply: total supply current at code 31

.include build/picoz.spice
.include benches/drive.spice
.param vout=1.6
vsup vdd 0 pwl(0 0 {ramp} {vdd})
.param code=31

xdut iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 slope_n5 slope_n4 slope_n3 slope_n2 slope_n1 slope_n0 vdd vss picoz

.tran 0.2u 150u
.meas tran idd_a avg i(vsup) from=130u to=150u
.meas tran idd_ua param='-idd_a * 1e6'
.meas tran iout_code31_a avg i(vcomp) from=130u to=150u

.control
set num_threads=1
.endc
.end
