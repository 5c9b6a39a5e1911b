PICOZ trim: output current at all 32 codes

.include build/picoz.spice
.include circuits/picoz_array.spice
.param vout=1.6
vsup vdd 0 {vdd}
vgnd vss 0 0

* code as a swept voltage, pins low where the code bit is set
* Each pin is driven through 10 kOhm from 0 V or vdd, as in the other benches.
vcode code 0 0
btrim4 drive4 0 v = v(vdd) * (1 - (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32)))
btrim3 drive3 0 v = v(vdd) * (1 - (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16)))
btrim2 drive2 0 v = v(vdd) * (1 - (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8)))
btrim1 drive1 0 v = v(vdd) * (1 - (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4)))
btrim0 drive0 0 v = v(vdd) * (1 - (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2)))
rtrim4 drive4 trim_n4 10k
rtrim3 drive3 trim_n3 10k
rtrim2 drive2 trim_n2 10k
rtrim1 drive1 trim_n1 10k
rtrim0 drive0 trim_n0 10k

xdut iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 vdd vss picoz

* output into the compliance node
rout iout compliance 10k
cout iout 0 2p
vcomp compliance 0 {vout}

.control
set num_threads=1
dc vcode 0 31 1
wrdata trim.txt i(vcomp)
.endc
.end
