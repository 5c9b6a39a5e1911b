* PICOZ array: mirror and trim, drawn as one common-centroid array
.subckt picoz_array pg pc vr vn vbn trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 iout vdd vss
xmirror pg pc vr vn vbn vdd vss picoz_mirror
xtrim pg pc trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 iout vdd vss picoz_trim
.ends picoz_array
