* mirror_copy.sp: systematic copy error of every mirror
* ---------------------------------------------------------------------------

* supply and references, 10 uA into each reference unit
Vdd   vdd  0    {vdd}
Vhalf half 0    {vdd/2}
Iref_ns vdd ns_in 10u
Iref_nm vdd nm_in 20u
Iref_nl vdd nl_in 10u
Iref_ps ps_in 0   10u
Iref_pm pm_in 0   20u
Iref_pl pl_in 0   10u

* output sensors, outputs held at half the supply
Vns1 half ns1 0
Vnm1 half nm1 0
Vnm2 half nm2 0
Vnl1 half nl1 0
Vnl2 half nl2 0
Vnl3 half nl3 0
Vps1 ps1 half 0
Vpm1 pm1 half 0
Vpm2 pm2 half 0
Vpl1 pl1 half 0
Vpl2 pl2 half 0
Vpl3 pl3 half 0

Xns ns_in ns1 0 mirror_n_s
Xnm nm_in nm1 nm2 0 mirror_n_m
Xnl nl_in nl1 nl2 nl3 0 mirror_n_l
Xps ps_in ps1 vdd mirror_p_s
Xpm pm_in pm1 pm2 vdd mirror_p_m
Xpl pl_in pl1 pl2 pl3 vdd mirror_p_l

.control
op
* error of each copy against its ratio, in percent
let err_ns1 = (i(Vns1) / 10u - 1) * 100
let err_nm1 = (i(Vnm1) / 20u - 1) * 100
let err_nm2 = (i(Vnm2) / 20u - 1) * 100
let err_nl1 = (i(Vnl1) / 20u - 1) * 100
let err_nl2 = (i(Vnl2) / 20u - 1) * 100
let err_nl3 = (i(Vnl3) / 10u - 1) * 100
let err_ps1 = (i(Vps1) / 10u - 1) * 100
let err_pm1 = (i(Vpm1) / 20u - 1) * 100
let err_pm2 = (i(Vpm2) / 20u - 1) * 100
let err_pl1 = (i(Vpl1) / 20u - 1) * 100
let err_pl2 = (i(Vpl2) / 20u - 1) * 100
let err_pl3 = (i(Vpl3) / 10u - 1) * 100
echo "copy_err_pct = $&err_ns1"
echo "copy_err_pct = $&err_nm1"
echo "copy_err_pct = $&err_nm2"
echo "copy_err_pct = $&err_nl1"
echo "copy_err_pct = $&err_nl2"
echo "copy_err_pct = $&err_nl3"
echo "copy_err_pct = $&err_ps1"
echo "copy_err_pct = $&err_pm1"
echo "copy_err_pct = $&err_pm2"
echo "copy_err_pct = $&err_pl1"
echo "copy_err_pct = $&err_pl2"
echo "copy_err_pct = $&err_pl3"
.endc
.end
