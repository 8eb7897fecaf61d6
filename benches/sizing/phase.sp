* phase.sp: io1 against io2 of the oscillator schematic, small signal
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

* small-signal current into node 1
Iac   0     xq.node1 dc 0 ac @IAC@

.control
ac lin 1 @FREQ@ @FREQ@
let ratio = i(Vio1) / i(Vio2)

* phase minus 90 degrees, folded into -180 to 180 degrees
let dev = ph(ratio) * 180 / pi - 90
if dev < -180
  let dev = dev + 360
end
let mag = db(ratio)
echo "phase_dev_deg = $&dev"
echo "amp_ratio_db = $&mag"
.endc
