* loop.sp: oscillator schematic operating point and loop admittance
* ---------------------------------------------------------------------------
* at-sign fields filled by ingle/design/spice.py
.include @DO_CDTA@
.include @QOSC@

* supply, bias and output pins
Vdd   vdd   0     {vdd}
Ibias vdd   ibias dc @IBIAS@
Vio1  io1   0     {vdd/2}
Vio2  io2   0     {vdd/2}
Xq    vdd   0     ibias io1 io2 qosc

* injection at both nodes
Iac1  0     xq.node1 dc 0 ac 1
Iac2  0     xq.node2 dc 0 ac 0

* one capacitor unit on its own, for its value at the corner
Vcap  cap   0     dc 0 ac 1
Xcap  cap   0     sky130_fd_pr__cap_mim_m3_1 w=@CW@ l=@CL@

.control
op
let idd_ua = -i(Vdd) * 1e6
let io1_ua = i(Vio1) * 1e6
let io2_ua = i(Vio2) * 1e6
let v1 = v(xq.node1)
let v2 = v(xq.node2)
let vref = v(xq.xcdta.vref)
let vnc = v(xq.xcdta.nc)
echo "idd_ua = $&idd_ua"
echo "io1_dc_ua = $&io1_ua"
echo "io2_dc_ua = $&io2_ua"
echo "v_node1 = $&v1"
echo "v_node2 = $&v2"
echo "v_vref = $&vref"
echo "v_nc = $&vnc"

* every net of the DO-CDTA, by its name in the oscillator
@VOLTAGES@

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

* A small-signal current is injected at node 1 and then at node 2, and the
* node voltages give the impedance matrix whose inverse is the loop admittance.
ac lin @POINTS@ @FSTART@ @FSTOP@
wrdata inject1.txt v(xq.node1) v(xq.node2)
wrdata outputs1.txt i(Vio1) i(Vio2)
let c_unit = -imag(i(Vcap)[0]) / (2 * pi * real(frequency[0]))
echo "c_unit = $&c_unit"
alter Iac1 acmag = 0
alter Iac2 acmag = 1
ac lin @POINTS@ @FSTART@ @FSTOP@
wrdata inject2.txt v(xq.node1) v(xq.node2)
echo "ac_done = 1"
.endc
