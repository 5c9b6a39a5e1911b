PICOZ record noise: output current noise from 0.1 Hz to 1 MHz, and a check that rppd makes thermal noise

.include build/picoz.spice
.include benches/drive.spice
.include benches/operating_point.spice
.param vout=1.6
.param code=12
vsup vdd 0 dc {vdd} ac 1
* KLU breaks .noise, so the deck asks for Sparse 1.3.
.option sparse

* The ammeter sits at the output pin, so the load's 2 pF takes no share.
xdut pin trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 slope_n5 slope_n4 slope_n3 slope_n2 slope_n1 slope_n0 vdd vss picoz
vpin pin iout 0

* output current as a noiseless 1 V/A voltage
fsense sense 0 vpin 1
rsense sense 0 1 noisy=0

* rppd check: the core's rppd alone, five pieces in series, held at the core's voltage
* The pieces must match the core's, which benches/records.py checks.
xcheck1 check_top check1 0 rppd w=1u l=111.24u b=4
xcheck2 check1 check2 0 rppd w=1u l=111.24u b=4
xcheck3 check2 check3 0 rppd w=1u l=111.24u b=4
xcheck4 check3 check4 0 rppd w=1u l=111.24u b=4
xcheck5 check4 0 0 rppd w=1u l=111.24u b=4
vcheck check_bias check_top 0
vcheck_bias check_bias 0 dc 1.4 ac 1
fcheck check_sense 0 vcheck 1
rcheck_sense check_sense 0 1 noisy=0

.control
set num_threads=1
op
let op_iout_ua = i(vpin) * 1e6
let op_vr = v(xdut.vr)
print op_iout_ua op_vr
* A converged but wrong operating point voids the run.
if op_iout_ua < 1 | op_iout_ua > 3
  echo "Error: operating point at $&op_iout_ua uA, outside 1 to 3 uA"
  quit 1
end

* output density with every device's share, 20 points a decade
noise v(sense) vsup dec 20 0.1 1meg 1
setplot noise1
write noise.raw
setplot noise2
let noise_total_na = onoise_total * 1e9
print noise_total_na

* rppd check at the core's voltage
alter vcheck_bias dc = $&op1.op_vr
op
let check_v = v(check_top)
let check_ua = i(vcheck) * 1e6
print check_v check_ua
noise v(check_sense) vcheck_bias dec 10 1 1meg
setplot noise3
wrdata check.txt onoise_spectrum
.endc
.end
