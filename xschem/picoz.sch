v {xschem version=3.4.7 file_version=1.2
* picoz top level: 2.00 uA ZTC current reference, 3.3 V domain
}
G {}
K {}
V {}
S {}
E {}
T {picoz: 2.00 uA ZTC current reference, 3.3 V domain} -520 -400 0 0 0.5 0.5 {}
T {route loads from the drawn macro, circuits/picoz_routes.spice} -520 200 0 0 0.35 0.35 {}
N -340 -40 -260 -40 {lab=vr}
N -260 -40 -180 -40 {lab=vr}
N -260 -220 -260 -40 {lab=vr}
N -200 -220 -260 -220 {lab=vr}
N -340 0 -180 0 {lab=vn}
N 20 0 100 0 {lab=pg}
N 100 0 200 0 {lab=pg}
N 40 -220 100 -220 {lab=pg}
N 100 -220 100 0 {lab=pg}
C {picoz_core.sym} -440 0 0 0 {name=xcore}
C {picoz_ota.sym} -80 0 0 0 {name=xota}
C {picoz_startup.sym} -80 -220 0 0 {name=xstartup}
C {picoz_array.sym} 340 60 0 0 {name=xarray}
C {opin.sym} 480 120 0 0 {name=p1 lab=iout}
C {ipin.sym} 200 40 0 0 {name=p2 lab=trim_n4}
C {ipin.sym} 200 60 0 0 {name=p3 lab=trim_n3}
C {ipin.sym} 200 80 0 0 {name=p4 lab=trim_n2}
C {ipin.sym} 200 100 0 0 {name=p5 lab=trim_n1}
C {ipin.sym} 200 120 0 0 {name=p6 lab=trim_n0}
C {ipin.sym} 200 140 0 0 {name=p9 lab=slope_n5}
C {ipin.sym} 200 160 0 0 {name=p10 lab=slope_n4}
C {ipin.sym} 200 180 0 0 {name=p11 lab=slope_n3}
C {ipin.sym} 200 200 0 0 {name=p12 lab=slope_n2}
C {ipin.sym} 200 220 0 0 {name=p13 lab=slope_n1}
C {ipin.sym} 200 240 0 0 {name=p14 lab=slope_n0}
C {iopin.sym} -500 -320 0 0 {name=p7 lab=vdd}
C {iopin.sym} -500 -280 0 0 {name=p8 lab=vss}
C {lab_wire.sym} -300 -40 0 0 {name=l1 lab=vr}
C {lab_wire.sym} -300 0 0 0 {name=l2 lab=vn}
C {lab_wire.sym} 160 0 0 0 {name=l3 lab=pg}
C {lab_pin.sym} -180 40 0 0 {name=l4 lab=vbn}
C {lab_pin.sym} 480 0 0 1 {name=l5 lab=pc}
C {lab_pin.sym} 480 20 0 1 {name=l6 lab=vr}
C {lab_pin.sym} 480 40 0 1 {name=l7 lab=vn}
C {lab_pin.sym} 480 60 0 1 {name=l8 lab=vbn}
C {lab_pin.sym} -80 -280 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -80 -160 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -80 -80 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -80 80 0 0 {name=l12 lab=vss}
C {lab_pin.sym} -440 80 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 340 -40 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 340 280 0 0 {name=l15 lab=vss}
C {picoz_routes.sym} -200 300 0 0 {name=xroutes}
C {lab_pin.sym} -280 260 0 0 {name=l16 lab=pg}
C {lab_pin.sym} -280 280 0 0 {name=l17 lab=pc}
C {lab_pin.sym} -280 300 0 0 {name=l18 lab=vr}
C {lab_pin.sym} -280 320 0 0 {name=l19 lab=vn}
C {lab_pin.sym} -280 340 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} -200 380 0 0 {name=l21 lab=vss}
