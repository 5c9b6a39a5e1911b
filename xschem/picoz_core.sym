v {xschem version=3.4.7 file_version=1.2
* picoz_core: ZTC core, SPICE body in circuits/
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 0 60 0 80 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vr dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vn dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vr} 75 -40 0 1 0.25 0.25 {vcenter=true}
T {vn} 75 0 0 1 0.25 0.25 {vcenter=true}
T {vss} 0 40 0 0 0.25 0.25 {hcenter=true}
T {@symname} 0 0 0 0 0.35 0.35 {hcenter=true vcenter=true layer=8}
T {@name} -80 -80 0 0 0.25 0.25 {}
