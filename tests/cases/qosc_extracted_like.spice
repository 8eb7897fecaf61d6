* ---------------------------------------------------------------------------
* qosc_extracted_like.spice: own flat qosc input in extraction form
* ---------------------------------------------------------------------------
* Own test input, written by hand and not extracted: node 1 holds 883.825 fF
* of MiM and 28 fF of wiring, node 2 holds 590.49 fF and 19 fF, 3 fF between.
.subckt qosc vdd vss ibias io1 io2
X0 fa3 node2 t2 vss sky130_fd_pr__nfet_01v8 ad=0.0882 pd=0.84 as=0.0882 ps=0.84 w=0.42 l=2
X1 node1 pi1b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.21 pd=1.42 as=0.21 ps=1.42 w=1 l=2
X2 node2 pi2b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.21 pd=1.42 as=0.21 ps=1.42 w=1 l=2
X3 t2 ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.21 pd=1.42 as=0.21 ps=1.42 w=1 l=4
X4 node1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 vss node1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X6 node1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 node1 vss sky130_fd_pr__cap_mim_m3_1 l=8 w=8 m=2
X8 node2 vss sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X9 node2 vss sky130_fd_pr__cap_mim_m3_1
+ l=12 w=12
X10 io1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 node1 vss 20e-15
C1 vss node1 5f
C2 node1 node2 3e-15
C3 node2 vdd 1.2e-14
C4 fa3 t2 1e-15
C5 io1 node2 4e-15
C6 node1 node1 7e-15
.ends qosc
