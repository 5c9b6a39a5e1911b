PICOZ pins: output at the port table's pin levels against the same words at the rails

.include build/picoz.spice
.include benches/drive.spice
.include benches/operating_point.spice
.param vout=1.6 code=0 word=18
vsup vdd 0 {vdd}

xdut iout pin4 pin3 pin2 pin1 pin0 spin5 spin4 spin3 spin2 spin1 spin0 vdd vss picoz

* pins between the rails (level 0) and the stated levels (level 1)
* A high is then vdd - 0.3 V and a low 0.3 V. The level is swept from the rails, because an operating point solved afresh at the stated levels does not always converge.
vlevel level 0 0
.param on4={floor(code / 16) - 2 * floor(code / 32)} on3={floor(code / 8) - 2 * floor(code / 16)}
.param on2={floor(code / 4) - 2 * floor(code / 8)} on1={floor(code / 2) - 2 * floor(code / 4)}
.param on0={code - 2 * floor(code / 2)}
.param son5={floor(word / 32) - 2 * floor(word / 64)} son4={floor(word / 16) - 2 * floor(word / 32)}
.param son3={floor(word / 8) - 2 * floor(word / 16)} son2={floor(word / 4) - 2 * floor(word / 8)}
.param son1={floor(word / 2) - 2 * floor(word / 4)} son0={word - 2 * floor(word / 2)}
bpin4 pin4_drive 0 v = {vdd} - 0.3 * v(level) + {on4} * (0.6 * v(level) - {vdd})
bpin3 pin3_drive 0 v = {vdd} - 0.3 * v(level) + {on3} * (0.6 * v(level) - {vdd})
bpin2 pin2_drive 0 v = {vdd} - 0.3 * v(level) + {on2} * (0.6 * v(level) - {vdd})
bpin1 pin1_drive 0 v = {vdd} - 0.3 * v(level) + {on1} * (0.6 * v(level) - {vdd})
bpin0 pin0_drive 0 v = {vdd} - 0.3 * v(level) + {on0} * (0.6 * v(level) - {vdd})
bspin5 spin5_drive 0 v = {vdd} - 0.3 * v(level) + {son5} * (0.6 * v(level) - {vdd})
bspin4 spin4_drive 0 v = {vdd} - 0.3 * v(level) + {son4} * (0.6 * v(level) - {vdd})
bspin3 spin3_drive 0 v = {vdd} - 0.3 * v(level) + {son3} * (0.6 * v(level) - {vdd})
bspin2 spin2_drive 0 v = {vdd} - 0.3 * v(level) + {son2} * (0.6 * v(level) - {vdd})
bspin1 spin1_drive 0 v = {vdd} - 0.3 * v(level) + {son1} * (0.6 * v(level) - {vdd})
bspin0 spin0_drive 0 v = {vdd} - 0.3 * v(level) + {son0} * (0.6 * v(level) - {vdd})
rpin4 pin4_drive pin4 10k
rpin3 pin3_drive pin3 10k
rpin2 pin2_drive pin2 10k
rpin1 pin1_drive pin1 10k
rpin0 pin0_drive pin0 10k
rspin5 spin5_drive spin5 10k
rspin4 spin4_drive spin4 10k
rspin3 spin3_drive spin3 10k
rspin2 spin2_drive spin2 10k
rspin1 spin1_drive spin1 10k
rspin0 spin0_drive spin0 10k

.control
set num_threads=1
* output codes 0, 12 and 31 at the nominal slope word, then slope words 0 and 63 at code 12
let shift = vector(5)
let rail = vector(5)
alterparam code = 0
alterparam word = 18
reset
dc vlevel 0 1 0.25
let output = abs(i(vcomp))
let rail[0] = output[0]
let shift[0] = 100 * abs(output[4] / output[0] - 1)
alterparam code = 12
alterparam word = 18
reset
dc vlevel 0 1 0.25
let output = abs(i(vcomp))
let rail[1] = output[0]
let shift[1] = 100 * abs(output[4] / output[0] - 1)
alterparam code = 31
alterparam word = 18
reset
dc vlevel 0 1 0.25
let output = abs(i(vcomp))
let rail[2] = output[0]
let shift[2] = 100 * abs(output[4] / output[0] - 1)
alterparam code = 12
alterparam word = 0
reset
dc vlevel 0 1 0.25
let output = abs(i(vcomp))
let rail[3] = output[0]
let shift[3] = 100 * abs(output[4] / output[0] - 1)
alterparam code = 12
alterparam word = 63
reset
dc vlevel 0 1 0.25
let output = abs(i(vcomp))
let rail[4] = output[0]
let shift[4] = 100 * abs(output[4] / output[0] - 1)
let pin_shift_pct = vecmax(shift)
let shift_code0_pct = shift[0]
let shift_code12_pct = shift[1]
let shift_code31_pct = shift[2]
let shift_slope0_pct = shift[3]
let shift_slope63_pct = shift[4]
let op_iout_ua = rail[1] * 1e6
print pin_shift_pct shift_code0_pct shift_code12_pct shift_code31_pct shift_slope0_pct shift_slope63_pct op_iout_ua

* A converged but wrong operating point voids the run.
if op_iout_ua < 1 | op_iout_ua > 3
  echo "Error: operating point at $&op_iout_ua uA, outside 1 to 3 uA"
  quit 1
end
.endc
.end
