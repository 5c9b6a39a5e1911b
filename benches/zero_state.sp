PICOZ zero state: DC supply sweep up from 0 V and back down

.include build/picoz.spice
.include benches/drive.spice
.include benches/operating_point.spice
.param vout=1.0
.param code=12

* supply up from 1.0 V to 3.63 V and back down to 2.97 V, in one sweep of vramp
* The sweep starts at the compliance node's 1.0 V, because a supply below it drives the output junction, and stops at the bottom of the supply range.
vramp ramp 0 0
bsup vdd 0 v = v(ramp) < 3.63 ? v(ramp) : 7.26 - v(ramp)
.csparam corner_vdd={vdd}

xdut iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 slope_n5 slope_n4 slope_n3 slope_n2 slope_n1 slope_n0 vdd vss picoz

* Only the first point, at 1.0 V where the loop is off (start_ua), may need gmin stepping. Every later point starts from the one before, so a zero-current state that is a DC solution would hold the output at zero.

.control
set num_threads=1
dc vramp 1.0 4.29 0.01
let output = abs(i(vcomp)) * 1e6
let up_index = floor((corner_vdd - 1.0) / 0.01 + 0.5)
let down_index = floor((7.26 - corner_vdd - 1.0) / 0.01 + 0.5)
let start_ua = output[0]
let zero_state_ua = output[up_index]
let down_ua = output[down_index]
print start_ua zero_state_ua down_ua

* A converged but wrong operating point voids the run.
if zero_state_ua < 1 | zero_state_ua > 3 | down_ua < 1 | down_ua > 3
  echo "Error: output at $&zero_state_ua uA up and $&down_ua uA down, outside 1 to 3 uA"
  quit 1
end
.endc
.end
