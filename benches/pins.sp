PICOZ pins: output at the port table's pin levels against the same code at the rails

.include build/picoz.spice
.include benches/drive.spice
.include benches/operating_point.spice
.param vout=1.6 code=0 level=0
vsup vdd 0 {vdd}

xdut iout pin4 pin3 pin2 pin1 pin0 vdd vss picoz

* pins at the rails (level 0) or at the stated levels (level 1)
* A high is then vdd - 0.3 V and a low 0.3 V. Plain sources, because pins that follow the drive's B-sources stop the operating point at tt.
.param high={vdd - 0.3 * level} low={0.3 * level}
.param on4={floor(code / 16) - 2 * floor(code / 32)} on3={floor(code / 8) - 2 * floor(code / 16)}
.param on2={floor(code / 4) - 2 * floor(code / 8)} on1={floor(code / 2) - 2 * floor(code / 4)}
.param on0={code - 2 * floor(code / 2)}
vpin4 pin4_drive 0 {high + on4 * (low - high)}
vpin3 pin3_drive 0 {high + on3 * (low - high)}
vpin2 pin2_drive 0 {high + on2 * (low - high)}
vpin1 pin1_drive 0 {high + on1 * (low - high)}
vpin0 pin0_drive 0 {high + on0 * (low - high)}
rpin4 pin4_drive pin4 10k
rpin3 pin3_drive pin3 10k
rpin2 pin2_drive pin2 10k
rpin1 pin1_drive pin1 10k
rpin0 pin0_drive pin0 10k

.control
set num_threads=1
* all pins high, the nominal word, all pins low
let rails = vector(3)
let levels = vector(3)
let index = 0
foreach word 0 12 31
  alterparam code=$word
  alterparam level=0
  reset
  op
  let rails[index] = i(vcomp)
  alterparam level=1
  reset
  op
  let levels[index] = i(vcomp)
  let index = index + 1
end
let shift = 100 * abs(levels / rails - 1)
let pin_shift_pct = vecmax(shift)
let shift_code0_pct = shift[0]
let shift_code12_pct = shift[1]
let shift_code31_pct = shift[2]
let op_iout_ua = rails[1] * 1e6
print pin_shift_pct shift_code0_pct shift_code12_pct shift_code31_pct op_iout_ua

* A converged but wrong operating point voids the run.
if op_iout_ua < 1 | op_iout_ua > 3
  echo "Error: operating point at $&op_iout_ua uA, outside 1 to 3 uA"
  quit 1
end
.endc
.end
