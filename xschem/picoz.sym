v {xschem version=3.4.7 file_version=1.2
* picoz: 2.00 uA ZTC current reference, schematic picoz.sch
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -60 {}
L 4 120 0 140 0 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 0 -80 0 -60 {}
L 4 0 180 0 200 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 -140 100 -120 100 {}
L 4 -140 120 -120 120 {}
L 4 -140 140 -120 140 {}
L 4 -140 160 -120 160 {}
B 5 137.5 -2.5 142.5 2.5 {name=iout dir=out}
B 5 -142.5 -42.5 -137.5 -37.5 {name=trim_n4 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=trim_n3 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=trim_n2 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=trim_n1 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=trim_n0 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=slope_n5 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=slope_n4 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=slope_n3 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=slope_n2 dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=slope_n1 dir=in}
B 5 -142.5 157.5 -137.5 162.5 {name=slope_n0 dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
T {iout} 115 0 0 1 0.25 0.25 {vcenter=true}
T {trim_n4} -115 -40 0 0 0.25 0.25 {vcenter=true}
T {trim_n3} -115 -20 0 0 0.25 0.25 {vcenter=true}
T {trim_n2} -115 0 0 0 0.25 0.25 {vcenter=true}
T {trim_n1} -115 20 0 0 0.25 0.25 {vcenter=true}
T {trim_n0} -115 40 0 0 0.25 0.25 {vcenter=true}
T {slope_n5} -115 60 0 0 0.25 0.25 {vcenter=true}
T {slope_n4} -115 80 0 0 0.25 0.25 {vcenter=true}
T {slope_n3} -115 100 0 0 0.25 0.25 {vcenter=true}
T {slope_n2} -115 120 0 0 0.25 0.25 {vcenter=true}
T {slope_n1} -115 140 0 0 0.25 0.25 {vcenter=true}
T {slope_n0} -115 160 0 0 0.25 0.25 {vcenter=true}
T {vdd} 0 -56 0 0 0.25 0.25 {hcenter=true}
T {vss} 0 160 0 0 0.25 0.25 {hcenter=true}
T {@symname} 0 0 0 0 0.35 0.35 {hcenter=true vcenter=true layer=8}
T {@name} -120 -80 0 0 0.25 0.25 {}
