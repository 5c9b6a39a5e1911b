PICOZ loop: OTA loop gain at pg by Tian's method

.include build/picoz_open.spice
.include benches/drive.spice
.include benches/operating_point.spice
.param vout=1.6
vsup vdd 0 {vdd}
.param code=12
.param probe_v=1 probe_i=0

* probe between the OTA output and the mirror gates
xdut iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 slope_n5 slope_n4 slope_n3 slope_n2 slope_n1 slope_n0 vdd vss pg_ota pg pg picoz_open
vprobe pg pg_ota dc 0 ac {probe_v}
iprobe 0 pg_ota dc 0 ac {probe_i}

.control
set num_threads=1
* operating point that the ac runs linearise at
* The same deck's op, read before the first ac, gives it, because ac prints no DC values.
op
let op_iout_ua = i(vcomp) * 1e6
print op_iout_ua
if op_iout_ua < 1 | op_iout_ua > 3
  echo Error: op_iout_ua $&op_iout_ua uA lies outside 1 to 3 uA
  quit 1
end
ac dec 20 10 100meg
let ota_v = v(pg_ota)
let mirror_v = v(pg)
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 20 10 100meg
* Middlebrook's voltage and current ratios, combined
let voltage_ratio = -ac1.ota_v / ac1.mirror_v
let into_mirror = -i(vprobe)
let into_ota = 1 + i(vprobe)
let current_ratio = into_ota / into_mirror
let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
let pm_deg = 180 + phase_at_ugf
let gain_10hz_db = loop_db[0]
print pm_deg gain_10hz_db
wrdata loop.txt loop_db loop_phase
.endc
.end
