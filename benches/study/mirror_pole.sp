* mirror_pole.sp: pole and phase lag of 1 % mirror copies
* ---------------------------------------------------------------------------
.option scale=1e-6

* ngspice does not expand $PDK_ROOT in a netlist, so make study-mirror-pole
* writes models.spice (the tt section of the SKY130 library) into the run folder.
.include models.spice

* PMOS diode with two copies, NMOS inversion on the second copy
.subckt mirror_stage in outp outn half vdd vss w_pmos=1 l_pmos=1 w_nmos=1 l_nmos=1
XPD  in   in   vdd vdd sky130_fd_pr__pfet_01v8 w={w_pmos} l={l_pmos}
XPA  outp in   vdd vdd sky130_fd_pr__pfet_01v8 w={w_pmos} l={l_pmos}
XPB  inv  in   vdd vdd sky130_fd_pr__pfet_01v8 w={w_pmos} l={l_pmos}
XND  inv  inv  vss vss sky130_fd_pr__nfet_01v8 w={w_nmos} l={l_nmos}
XNA  outn inv  vss vss sky130_fd_pr__nfet_01v8 w={w_nmos} l={l_nmos}
Vpa  outp half 0
Vna  half outn 0
.ends

* supply
Vdd   vdd  0    1.8
Vhalf half 0    0.9

* half, nominal and double gate area at one W/L
Iin_s in_s 0    dc 2.5u ac 1
Iin_m in_m 0    dc 2.5u ac 1
Iin_l in_l 0    dc 2.5u ac 1
Xs    in_s outp_s outn_s half vdd 0 mirror_stage w_pmos=5.8  l_pmos=4.25 w_nmos=2.25 l_nmos=4.45
Xm    in_m outp_m outn_m half vdd 0 mirror_stage w_pmos=8.2  l_pmos=6    w_nmos=3.15 l_nmos=6.3
Xl    in_l outp_l outn_l half vdd 0 mirror_stage w_pmos=11.6 l_pmos=8.5  w_nmos=4.45 l_nmos=8.9

.control
op

* operating point of each size
* The copy sigma counts the threshold mismatch of both the diode and the
* copy, 5.856 mV um (pfet_01v8) and 3.356 mV um (nfet_01v8) over sqrt(W L).
foreach size s m l
  let area_pmos  = @m.x{$size}.xpd.msky130_fd_pr__pfet_01v8[w] * @m.x{$size}.xpd.msky130_fd_pr__pfet_01v8[l] * 1e12
  let area_nmos  = @m.x{$size}.xnd.msky130_fd_pr__nfet_01v8[w] * @m.x{$size}.xnd.msky130_fd_pr__nfet_01v8[l] * 1e12
  let gm_pmos    = @m.x{$size}.xpd.msky130_fd_pr__pfet_01v8[gm]
  let gm_nmos    = @m.x{$size}.xnd.msky130_fd_pr__nfet_01v8[gm]
  let vov_pmos   = 1.8 - v(in_{$size}) - abs(@m.x{$size}.xpd.msky130_fd_pr__pfet_01v8[vth])
  let vov_nmos   = v(x{$size}.inv) - @m.x{$size}.xnd.msky130_fd_pr__nfet_01v8[vth]
  let sigma_pmos = gm_pmos / 2.5u * 5.856m * sqrt(2 / area_pmos) * 100
  let sigma_nmos = gm_nmos / 2.5u * 3.356m * sqrt(2 / area_nmos) * 100
  let cgg_pmos   = @m.x{$size}.xpd.msky130_fd_pr__pfet_01v8[cgg] * 1e15
  let cgg_nmos   = @m.x{$size}.xnd.msky130_fd_pr__nfet_01v8[cgg] * 1e15
  let gm_pmos_us = gm_pmos * 1e6
  let gdiode_{$size} = gm_pmos + @m.x{$size}.xpd.msky130_fd_pr__pfet_01v8[gds]
  echo "$size pmos_area_um2 = $&area_pmos"
  echo "$size pmos_vov_v = $&vov_pmos"
  echo "$size pmos_gm_us = $&gm_pmos_us"
  echo "$size pmos_copy_sigma_pct = $&sigma_pmos"
  echo "$size pmos_cgg_ff = $&cgg_pmos"
  echo "$size nmos_area_um2 = $&area_nmos"
  echo "$size nmos_vov_v = $&vov_nmos"
  echo "$size nmos_copy_sigma_pct = $&sigma_nmos"
  echo "$size nmos_cgg_ff = $&cgg_nmos"
end

ac dec 100 10k 1g

* pole and lag of the direct and the inverted copy
foreach size s m l
  let direct     = i(v.x{$size}.vpa) / mag(i(v.x{$size}.vpa)[0])
  let inverted   = i(v.x{$size}.vna) / mag(i(v.x{$size}.vna)[0])
  let gain_pmos  = mag(direct)
  let gain_nmos  = mag(inverted / direct)
  let phase_dir  = 180 / pi * cph(direct)
  let phase_inv  = 180 / pi * cph(inverted)
  meas ac pole_pmos when gain_pmos = 0.70711
  meas ac pole_nmos when gain_nmos = 0.70711
  meas ac lag_dir   find phase_dir at = 1meg
  meas ac lag_inv   find phase_inv at = 1meg
  let pole_pmos_mhz = pole_pmos / 1meg
  let pole_nmos_mhz = pole_nmos / 1meg
  let node_c_ff     = op1.gdiode_{$size} / (2 * pi * pole_pmos) * 1e15
  echo "$size pmos_pole_mhz = $&pole_pmos_mhz"
  echo "$size pmos_node_c_ff = $&node_c_ff"
  echo "$size direct_phase_1mhz_deg = $&lag_dir"
  echo "$size nmos_pole_mhz = $&pole_nmos_mhz"
  echo "$size inverted_phase_1mhz_deg = $&lag_inv"
end
.endc
.end
