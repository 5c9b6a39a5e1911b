PICOZ ztc: ZTC point and tracking current of the core's NMOS

* core cell, ZTC device fed by a current sweep
* The resistor carries the same current, which gives its own temperature ratio.
iz 0 vn 1u
ir 0 vres 1u
xcore vres vn 0 picoz_core

.control
set num_threads=1

option temp=-40
dc iz 0.2u 8u 0.01u
option temp=27
dc iz 0.2u 8u 0.01u
option temp=100
dc iz 0.2u 8u 0.01u

* dc1 cold, dc2 room, dc3 hot
let vgs_cold = dc1.v(vn)
let vgs_room = dc2.v(vn)
let vgs_hot = dc3.v(vn)
let tracking = dc3.v(vres) / dc1.v(vres)
let crossing = vgs_hot - vgs_cold
let excess = vgs_hot / vgs_cold - tracking
meas dc idz when crossing=0
meas dc vgz find vgs_room when crossing=0
meas dc itrk when excess=0
meas dc vgs_trk_v find vgs_room when excess=0

* gm*V/I of the diode at I_trk, and the exponent by which the loop moves the current for a change of R
let rd = deriv(vgs_room)
meas dc rd_trk find rd when excess=0
let gm_v_over_i = vgs_trk_v / (itrk * rd_trk)
let r_exponent = 1 / (1 - 1 / gm_v_over_i)

let idz_ua = idz * 1e6
let itrk_ua = itrk * 1e6
let vgz_v = vgz
print idz_ua vgz_v itrk_ua vgs_trk_v gm_v_over_i r_exponent

* A tracking point outside the design range voids the run.
if itrk_ua < 1 | itrk_ua > 3
  echo "Error: tracking current at $&itrk_ua uA, outside 1 to 3 uA"
  quit 1
end
.endc
.end
