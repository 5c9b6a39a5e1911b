v {xschem version=3.4.7 file_version=1.2
* picoz_routes: loads of the routes between the blocks, SPICE body in circuits/ (generated from the macro's extraction)
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=pg dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=pc dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=vr dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vn dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vbn dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {pg} -55 -40 0 0 0.25 0.25 {vcenter=true}
T {pc} -55 -20 0 0 0.25 0.25 {vcenter=true}
T {vr} -55 0 0 0 0.25 0.25 {vcenter=true}
T {vn} -55 20 0 0 0.25 0.25 {vcenter=true}
T {vbn} -55 40 0 0 0.25 0.25 {vcenter=true}
T {vss} 0 45 0 0 0.25 0.25 {hcenter=true}
T {@symname} 10 -10 0 0 0.3 0.3 {hcenter=true vcenter=true layer=8}
T {@name} -60 -80 0 0 0.25 0.25 {}
