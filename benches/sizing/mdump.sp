* mdump.sp: oscillator circuit matrices at two frequencies
* ---------------------------------------------------------------------------
* at-sign fields filled by ingle/design/spice.py
.include @DO_CDTA@
.include @QOSC@

* ngspice writes no matrix dump under KLU and reports no error, so the
* Sparse solver is selected.
.option sparse

* supply, bias and output pins
Vdd   vdd   0     {vdd}
Ibias vdd   ibias dc @IBIAS@
Vio1  io1   0     {vdd/2}
Vio2  io2   0     {vdd/2}
Xq    vdd   0     ibias io1 io2 qosc

.control
op
ac lin 1 @F1@ @F1@
mdump a1.txt
ac lin 1 @F2@ @F2@
mdump a2.txt
echo "mdump_done = 1"
.endc
