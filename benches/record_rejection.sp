PICOZ record rejection: output current against a supply ripple from 0.1 Hz to 10 MHz

.include build/picoz.spice
.include benches/drive.spice
.include benches/operating_point.spice
.param vout=1.6
.param code=12
vsup vdd 0 dc {vdd} ac 1

* The ammeter sits at the pin, because the load's 2 pF takes a share of the ripple current at MHz.
xdut pin trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 slope_n5 slope_n4 slope_n3 slope_n2 slope_n1 slope_n0 vdd vss picoz
vpin pin iout 0

.control
set num_threads=1
op
let op_iout_ua = i(vpin) * 1e6
print op_iout_ua
* A converged but wrong operating point voids the run.
if op_iout_ua < 1 | op_iout_ua > 3
  echo "Error: operating point at $&op_iout_ua uA, outside 1 to 3 uA"
  quit 1
end
ac dec 20 0.1 10meg
* change of output current over output current, per volt of supply
let relative = mag(i(vpin)) / (op1.op_iout_ua * 1e-6)
let relative_db = db(relative)
let dc_db = relative_db[0]
let worst_db = vecmax(relative_db)
print dc_db worst_db
wrdata rejection.txt relative_db
.endc
.end
