PICOZ trim: output current at all 32 codes

.include build/picoz.spice
.include benches/drive.spice
.include benches/operating_point.spice
.include benches/code_hold.spice
* The code sweep runs with rshunt at 100 TOhm, where every code step converged directly in 142 of 153 runs (50 samples at each corner), while at 10 TOhm a run fell back to gmin stepping 3.5 times on average. The weaker shunt is enough here because the supply stays at the corner's.
.option rshunt=1e14
.param vout=1.6 code=0
vsup vdd 0 {vdd}

xdut iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 slope_n5 slope_n4 slope_n3 slope_n2 slope_n1 slope_n0 vdd vss picoz

.control
set num_threads=1
* held, released and held at each code, from code 31 down
dc vrelease 0 2 1 vcode 31 0 -1
let swept = abs(i(vcomp))
set swept_plot = $curplot
let points = length(swept)
if points ne 96
  echo "Error: $&points points in the code sweep, not 96"
  quit 1
end

* released readings in code order
setplot new
let code = vector(32)
let output = vector(32)
let index = 0
while index < 32
  let output[31 - index] = {$swept_plot}.swept[3 * index + 1]
  let index = index + 1
end
setscale code
wrdata trim.txt output

* nominal code
let op_iout_ua = output[12] * 1e6
print op_iout_ua

* A converged but wrong operating point voids the run.
if op_iout_ua < 1 | op_iout_ua > 3
  echo "Error: operating point at $&op_iout_ua uA, outside 1 to 3 uA"
  quit 1
end
.endc
.end
