* pz.sp: ngspice pole-zero analysis of the oscillator schematic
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

.control
op
pz xq.node1 0 xq.node2 0 cur pol
print all
.endc
