* pair_offset.sp: input offset of the medium common-centroid pair
* ---------------------------------------------------------------------------

* supply and bias
Vdd   vdd  0    {vdd}
Vdr   vdd  dr   0.4
Vcm   g2   0    1.0
Vid   g1   g2   0
Itail s    0    5u

* drain current sensors, both drains held at one voltage
Vd1   dr   d1   0
Vd2   dr   d2   0

Xdut  d1 d2 g1 g2 s 0 diffpair_m

.control
* offset: differential gate voltage at equal drain currents
dc Vid -20m 20m 0.05m
let diff = i(Vd1) - i(Vd2)
meas dc vos when diff=0
let offset = vos * 1000
echo "offset_mv = $&offset"
.endc
.end
