* PICOZ with pg opened for probes
* The blocks and wire loads of the top level, with the OTA output (pg_ota), the mirror gates (pg) and the start-up injector (pg_startup) on separate nets.
.subckt picoz_open iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 vdd vss pg_ota pg pg_startup
xcore vr vn vss picoz_core
xota vr vn pg_ota vbn vdd vss picoz_ota
xstartup pg_startup vr vdd vss picoz_startup
xarray pg pc vr vn vbn trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 iout vdd vss picoz_array
xwire_pg pg vss cparasitic c=20f
xwire_vr vr vss cparasitic c=20f
xwire_vn vn vss cparasitic c=20f
xwire_pc pc vss cparasitic c=10f
xwire_vbn vbn vss cparasitic c=10f
.ends picoz_open
