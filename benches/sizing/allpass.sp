* allpass.sp: DO-CDTA schematic in the all-pass connection, small signal
* ---------------------------------------------------------------------------
* at-sign fields filled by ingle/design/spice.py
.include @DO_CDTA@

* The input current enters p, x1a feeds n and the output is z3 with x1c.
* Node 2 and the transconductor 2 outputs are held.
.subckt apq vdd vss ibias in out hold2 hold_x2a io2
Xcdta vdd vss ibias in n node1 hold2 out n hold2 out hold_x2a io2 do_cdta
@C1@
.ends apq

* supply, bias, held pins and the input
Vdd   vdd      0     {vdd}
Ibias vdd      ibias dc @IBIAS@
Vout  out      0     {vdd/2}
Vh2   hold2    0     @VHOLD@
Vhx   hold_x2a 0     {vdd/2}
Vio2  io2      0     {vdd/2}
Iin   0        in    dc 0 ac 1
Xq    vdd      0     ibias in out hold2 hold_x2a io2 apq

.control
op
* first finger of every device group
foreach dev @NFETS@
  let id_    = @m.xq.xcdta.x{$dev}.msky130_fd_pr__nfet_01v8[id]
  let gm_    = @m.xq.xcdta.x{$dev}.msky130_fd_pr__nfet_01v8[gm]
  let gds_   = @m.xq.xcdta.x{$dev}.msky130_fd_pr__nfet_01v8[gds]
  let gmbs_  = @m.xq.xcdta.x{$dev}.msky130_fd_pr__nfet_01v8[gmbs]
  let vds_   = @m.xq.xcdta.x{$dev}.msky130_fd_pr__nfet_01v8[vds]
  let vgs_   = @m.xq.xcdta.x{$dev}.msky130_fd_pr__nfet_01v8[vgs]
  let vdsat_ = @m.xq.xcdta.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  let cgg_   = @m.xq.xcdta.x{$dev}.msky130_fd_pr__nfet_01v8[cgg]
  let cdd_   = @m.xq.xcdta.x{$dev}.msky130_fd_pr__nfet_01v8[cdd] + @m.xq.xcdta.x{$dev}.msky130_fd_pr__nfet_01v8[capbd]
  let cdg_   = @m.xq.xcdta.x{$dev}.msky130_fd_pr__nfet_01v8[cdg]
  let cgd_   = @m.xq.xcdta.x{$dev}.msky130_fd_pr__nfet_01v8[cgd]
  let cgs_   = @m.xq.xcdta.x{$dev}.msky130_fd_pr__nfet_01v8[cgs]
  let css_   = @m.xq.xcdta.x{$dev}.msky130_fd_pr__nfet_01v8[css] + @m.xq.xcdta.x{$dev}.msky130_fd_pr__nfet_01v8[capbs]
  echo "op_{$dev}_id = $&id_"
  echo "op_{$dev}_gm = $&gm_"
  echo "op_{$dev}_gds = $&gds_"
  echo "op_{$dev}_gmbs = $&gmbs_"
  echo "op_{$dev}_vds = $&vds_"
  echo "op_{$dev}_vgs = $&vgs_"
  echo "op_{$dev}_vdsat = $&vdsat_"
  echo "op_{$dev}_cgg = $&cgg_"
  echo "op_{$dev}_cdd = $&cdd_"
  echo "op_{$dev}_cdg = $&cdg_"
  echo "op_{$dev}_cgd = $&cgd_"
  echo "op_{$dev}_cgs = $&cgs_"
  echo "op_{$dev}_css = $&css_"
end
foreach dev @PFETS@
  let id_    = @m.xq.xcdta.x{$dev}.msky130_fd_pr__pfet_01v8[id]
  let gm_    = @m.xq.xcdta.x{$dev}.msky130_fd_pr__pfet_01v8[gm]
  let gds_   = @m.xq.xcdta.x{$dev}.msky130_fd_pr__pfet_01v8[gds]
  let gmbs_  = @m.xq.xcdta.x{$dev}.msky130_fd_pr__pfet_01v8[gmbs]
  let vds_   = @m.xq.xcdta.x{$dev}.msky130_fd_pr__pfet_01v8[vds]
  let vgs_   = @m.xq.xcdta.x{$dev}.msky130_fd_pr__pfet_01v8[vgs]
  let vdsat_ = @m.xq.xcdta.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  let cgg_   = @m.xq.xcdta.x{$dev}.msky130_fd_pr__pfet_01v8[cgg]
  let cdd_   = @m.xq.xcdta.x{$dev}.msky130_fd_pr__pfet_01v8[cdd] + @m.xq.xcdta.x{$dev}.msky130_fd_pr__pfet_01v8[capbd]
  let cdg_   = @m.xq.xcdta.x{$dev}.msky130_fd_pr__pfet_01v8[cdg]
  let cgd_   = @m.xq.xcdta.x{$dev}.msky130_fd_pr__pfet_01v8[cgd]
  let cgs_   = @m.xq.xcdta.x{$dev}.msky130_fd_pr__pfet_01v8[cgs]
  let css_   = @m.xq.xcdta.x{$dev}.msky130_fd_pr__pfet_01v8[css] + @m.xq.xcdta.x{$dev}.msky130_fd_pr__pfet_01v8[capbs]
  echo "op_{$dev}_id = $&id_"
  echo "op_{$dev}_gm = $&gm_"
  echo "op_{$dev}_gds = $&gds_"
  echo "op_{$dev}_gmbs = $&gmbs_"
  echo "op_{$dev}_vds = $&vds_"
  echo "op_{$dev}_vgs = $&vgs_"
  echo "op_{$dev}_vdsat = $&vdsat_"
  echo "op_{$dev}_cgg = $&cgg_"
  echo "op_{$dev}_cdd = $&cdd_"
  echo "op_{$dev}_cdg = $&cdg_"
  echo "op_{$dev}_cgd = $&cgd_"
  echo "op_{$dev}_cgs = $&cgs_"
  echo "op_{$dev}_css = $&css_"
end

* output current per unit input
ac dec 40 1e4 1e8
wrdata allpass.txt i(Vout)
echo "ac_done = 1"
.endc
