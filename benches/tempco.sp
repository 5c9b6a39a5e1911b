PICOZ tempco: output current from -40 to 100 C, nominal code

.include build/picoz.spice
.include benches/drive.spice
.include benches/operating_point.spice
.param vout=1.6
.param code=12
vsup vdd 0 {vdd}

xdut iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 slope_n5 slope_n4 slope_n3 slope_n2 slope_n1 slope_n0 vdd vss picoz

.control
set num_threads=1
dc temp -40 100 5
wrdata tempco.txt i(vcomp)

* current at 25 C, and every point checked
let output = abs(i(vcomp)) * 1e6
let op_iout_ua = output[13]
let lowest_ua = vecmin(output)
let highest_ua = vecmax(output)
print op_iout_ua lowest_ua highest_ua

* A converged but wrong operating point voids the run.
if lowest_ua < 1 | highest_ua > 3
  echo "Error: output from $&lowest_ua to $&highest_ua uA, outside 1 to 3 uA"
  quit 1
end
.endc
.end
