* mimcc_ratio.sp: ratio error of the two capacitors of mimcc_m
* ---------------------------------------------------------------------------

* supply with the test signal
Vdd   vdd  0    dc {vdd} ac 1

* One source drives both top plates through their current sensors, so the
* coupling between C1 and C2 carries no current and each sensor reads its
* capacitor alone.
Vc1   vdd  c1   0
Vc2   vdd  c2   0

Xdut  c1 c2 0 mimcc_m

.control
ac lin 1 1meg 1meg
let c1_pf = imag(i(Vc1)) / (2 * pi * 1meg) * 1e12
let c2_pf = imag(i(Vc2)) / (2 * pi * 1meg) * 1e12
let err = (c1_pf / c2_pf - 1) * 100
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "ratio_err_pct = $&err"
.endc
.end
