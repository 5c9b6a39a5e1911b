v {xschem version=3.4.7 file_version=1.2
* picoz_startup: start-up, SPICE body in circuits/
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 100 -40 100 40 {}
L 4 100 40 -100 40 {}
L 4 -100 40 -100 -40 {}
L 4 100 0 120 0 {}
L 4 -120 0 -100 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 117.5 -2.5 122.5 2.5 {name=pg dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=vr dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {pg} 95 0 0 1 0.25 0.25 {vcenter=true}
T {vr} -95 0 0 0 0.25 0.25 {vcenter=true}
T {vdd} 0 -36 0 0 0.25 0.25 {hcenter=true}
T {vss} 0 20 0 0 0.25 0.25 {hcenter=true}
T {@symname} 0 0 0 0 0.35 0.35 {hcenter=true vcenter=true layer=8}
T {@name} -100 -60 0 0 0.25 0.25 {}
