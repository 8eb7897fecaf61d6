* fold.sp: fold diode currents of the DO-CDTA against the node 2 voltage
* ---------------------------------------------------------------------------
* at-sign fields filled by ingle/design/spice.py
.include @DO_CDTA@

* supply, bias, node 1 held, node 2 swept, outputs at half the supply
Vdd   vdd   0     {vdd}
Vss   vss   0     0
Ibias vdd   ibias dc @IBIAS@
V1    node1 0     @V1@
V2    node2 0     @V2@
Vio1  io1   0     {vdd/2}
Vio2  io2   0     {vdd/2}

* DO-CDTA with the pins of the oscillator
Xd    @PINS@ do_cdta

.control
foreach fold @FOLDS@
  save @m.xd.x{$fold}.msky130_fd_pr__nfet_01v8[id]
end
dc V2 @SWEEP_LOW@ @SWEEP_HIGH@ @SWEEP_STEP@

* rest, least within the swing and least over the sweep, in uA
foreach fold @FOLDS@
  let id_ua = @m.xd.x{$fold}.msky130_fd_pr__nfet_01v8[id] * 1e6
  meas dc rest_ua find id_ua at=@V2@
  meas dc least_ua min id_ua from=@SWING_LOW@ to=@SWING_HIGH@
  meas dc full_ua min id_ua
  echo "{$fold}_rest_ua = $&rest_ua"
  echo "{$fold}_least_ua = $&least_ua"
  echo "{$fold}_full_ua = $&full_ua"
end
.endc
