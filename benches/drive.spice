* PICOZ bench drive: trim pins and output load
* Each bench sets the supply vsup and the parameters code and vout.

* supply ramp time of the transient benches
.param ramp=10u

vgnd vss 0 0

* code as a voltage, pin low where its bit is set
* Each pin is driven through 10 kOhm from 0 V or vdd. The trim bench sweeps vcode.
vcode code 0 {code}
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

* slope word, driven as the code, nominal 18 unless a bench sets slope
.param slope=18
vslope slope 0 {slope}
bslope5 slope_drive5 0 v = v(vdd) * (1 - (floor((v(slope) + 0.5) / 32) - 2 * floor((v(slope) + 0.5) / 64)))
bslope4 slope_drive4 0 v = v(vdd) * (1 - (floor((v(slope) + 0.5) / 16) - 2 * floor((v(slope) + 0.5) / 32)))
bslope3 slope_drive3 0 v = v(vdd) * (1 - (floor((v(slope) + 0.5) / 8) - 2 * floor((v(slope) + 0.5) / 16)))
bslope2 slope_drive2 0 v = v(vdd) * (1 - (floor((v(slope) + 0.5) / 4) - 2 * floor((v(slope) + 0.5) / 8)))
bslope1 slope_drive1 0 v = v(vdd) * (1 - (floor((v(slope) + 0.5) / 2) - 2 * floor((v(slope) + 0.5) / 4)))
bslope0 slope_drive0 0 v = v(vdd) * (1 - (floor(v(slope) + 0.5) - 2 * floor((v(slope) + 0.5) / 2)))
rslope5 slope_drive5 slope_n5 10k
rslope4 slope_drive4 slope_n4 10k
rslope3 slope_drive3 slope_n3 10k
rslope2 slope_drive2 slope_n2 10k
rslope1 slope_drive1 slope_n1 10k
rslope0 slope_drive0 slope_n0 10k

* output into the compliance node
* The compliance node rises with the supply in a ramp, as on a shared domain, so iout never sinks through the output drain junction at power-up.
rout iout compliance 10k
cout iout 0 2p
vcomp compliance 0 dc {vout} pwl(0 0 {ramp} {vout})
