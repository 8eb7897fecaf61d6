* tran.sp: oscillator schematic transient from a small kick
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

* kick into node 1
Ikick 0     xq.node1 pulse(0 @KICK@ 0.5u 10n 10n 100n 1)

.save v(xq.node1) v(xq.node2) i(Vio1) i(Vio2) i(Vdd)
.save @m.xq.xcdta.xmdp_0.msky130_fd_pr__nfet_01v8[id] @m.xq.xcdta.xmdn_0.msky130_fd_pr__nfet_01v8[id]
.control
* length counted in cycles of the expected frequency
tran @TSTEP@ @TSTOP@ 0 @TMAX@
let io1 = i(Vio1)
let io2 = i(Vio2)
let idd = -i(Vdd)
let ip_diode = @m.xq.xcdta.xmdp_0.msky130_fd_pr__nfet_01v8[id]
let in_diode = @m.xq.xcdta.xmdn_0.msky130_fd_pr__nfet_01v8[id]
wrdata wave.txt v(xq.node1) v(xq.node2) io1 io2 idd ip_diode in_diode
echo "tran_done = 1"
.endc
