* PICOZ bench drive: trim pins and output load
* Each bench sets the supply vsup and the pin levels code4..code0 (1 turns a leg on).

vgnd vss 0 0

* trim pins through 10 kOhm, 0 V or vdd
etrim4 drive4 0 vdd 0 {1 - code4}
etrim3 drive3 0 vdd 0 {1 - code3}
etrim2 drive2 0 vdd 0 {1 - code2}
etrim1 drive1 0 vdd 0 {1 - code1}
etrim0 drive0 0 vdd 0 {1 - code0}
rtrim4 drive4 trim_n4 10k
rtrim3 drive3 trim_n3 10k
rtrim2 drive2 trim_n2 10k
rtrim1 drive1 trim_n1 10k
rtrim0 drive0 trim_n0 10k

* output into the compliance node
rout iout compliance 10k
cout iout 0 2p
vcomp compliance 0 {vout}
