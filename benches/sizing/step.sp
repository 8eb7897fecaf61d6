* step.sp: sign of the differencing unit, open loop
* ---------------------------------------------------------------------------
* at-sign fields filled by ingle/design/spice.py
.include @DO_CDTA@

* supply, bias, held z and x outputs (loop open)
Vdd   vdd   0     {vdd}
Ibias vdd   ibias dc @IBIAS@
Vz2   z2    0     @VHOLD@
Vz3   z3    0     @VHOLD@
Vx1a  x1a   0     @VHOLD@
Vx1b  x1b   0     @VHOLD@
Vx1c  x1c   0     @VHOLD@
Vx2a  x2a   0     @VHOLD@
Vx2b  x2b   0     @VHOLD@

* DO-CDTA alone, node 1 loaded by C1
Xd    vdd   0     ibias p n z1 z2 z3 x1a x1b x1c x2a x2b do_cdta
@C1@

* node 1 starts at the hold voltage through a switch that opens at 1 us
Sh    z1    hold  ctl 0 hold_switch
Vhold hold  0     @VHOLD@
Vctl  ctl   0     pwl(0 1 1u 1 1.001u 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* A step of 1 uA into p, with n held at its bias, must raise V1 at the rate
* of the step over the node 1 capacitance.
Istep 0     p     pwl(0 0 1.2u 0 1.21u 1u)

.control
tran 2n 2u
meas tran v_before find v(z1) at=1.2u
meas tran v_after  find v(z1) at=1.6u
let rise_mv = (v_after - v_before) * 1000
echo "step_rise_mv = $&rise_mv"
.endc
