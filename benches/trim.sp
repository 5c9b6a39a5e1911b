PICOZ trim: output current at all 32 codes

.include build/picoz.spice
.include benches/drive.spice
.include benches/operating_point.spice
.param vout=1.6 code=0
vsup vdd 0 {vdd}

xdut iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 vdd vss picoz

.control
set num_threads=1
dc vcode 0 31 1
wrdata trim.txt i(vcomp)

* nominal code
let output = abs(i(vcomp))
let op_iout_ua = output[12] * 1e6
print op_iout_ua

* A converged but wrong operating point voids the run.
if op_iout_ua < 1 | op_iout_ua > 3
  echo "Error: operating point at $&op_iout_ua uA, outside 1 to 3 uA"
  quit 1
end
.endc
.end
