.. ---------------------------------------------------------------------------
.. layout.rst: DO-CDTA and oscillator floorplans and sign-off figures
.. ---------------------------------------------------------------------------

==============================
DO-CDTA and oscillator layout
==============================

The DO-CDTA (do_cdta) is drawn whole by ingle/cells/do_cdta.py from the
primitive library. The generator reads the finger sizes and counts of
design/do_cdta.toml and holds its own table of drains, gates and sources,
written apart from the schematic template, so that LVS compares two
descriptions. ``make layouts`` writes build/gds/do_cdta.gds. The figures of
sections 1 to 4 were made at commit e223703, and each names its command.

1. Floorplan
============

The cell is a stack of transistor strips (Layout primitives, section 1),
each a row of diffusions of one kind over its own tap strip. The blocks are
listed from the bottom edge upwards in the following table. Node 1 (z1) and
node 2 (z2) leave the cell at the bottom edge towards the MiM array of the
oscillator, so the blocks that hold them come first.

.. list-table::
   :header-rows: 1

   * - Block
     - Strips
     - Devices
     - Ring
   * - PMOS inversion mirrors (pi1a, pi1b, pi2b, pi3b, pp)
     - 1
     - 17 fingers (the four devices of pp in two fingers each, the other
       nine devices in one)
     - N-well ring, shared
   * - PMOS reference, fold and input sources (pb gate)
     - 4
     - 88 fingers of 1 um by 2 um
     - N-well ring, shared
   * - NMOS cascodes (nc gate)
     - 1
     - 7 fingers of 2.45 um by 0.5 um
     - none
   * - Pair 1 (m1a, m1b)
     - 1
     - 8 fingers of 0.84 um by 2 um
     - P-substrate ring of its own
   * - Quad of transconductor 2 (m2a, m2b, m3a, m3b)
     - 1
     - 16 fingers of 0.84 um by 2 um
     - P-substrate ring of its own
   * - NMOS fold, inversion and input mirrors, Vref and cascode diodes
     - 2
     - 23 one-finger devices
     - none
   * - Vref decap
     - 2
     - 24 fingers of 5 um by 5 um
     - none
   * - NMOS bias and tails (ibias gate)
     - 4
     - 66 fingers of 1 um by 4 um
     - none

The blocks are placed 1 um apart, measured between their drawn shapes. The
PMOS strips share one N-well ring, whose well covers all of them. The
outline is 90.165 um by 141.805 um (the bounding box of the do_cdta.gds
that ``make layouts`` writes at commit e223703), and its area is 12786 um2
(signoff figure do_cdta.area_um2 of the run in section 4). The cell holds
the 249 devices of the schematic and 57 dummies.

2. Routing
==========

Each layer has one job, listed in the following table.

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - li1
     - gate contact bars, dummy gates down to the tap
   * - met1
     - tap rails, vertical risers from each source, drain and gate contact to
       its track
   * - met2
     - horizontal tracks, one per net of a strip, drawn over the risers of
       that net
   * - met3
     - vertical spines, one per net used in two strips or more and one per
       port, each 0.4 um wide on a 0.7 um pitch
   * - met4
     - not used, and left to the oscillator's top cell

A spine has a via2 on every track of its net and a via1 and via2 stack on
every tap rail of its net. The nets whose tracks share the narrowest span
take their places first, each at the free place nearest the middle of its
tracks, and a track that ends short of its spine is drawn on to it. The
spines of z1 and z2 are kept from being neighbours, and a strip's tracks
are ordered with a bias net (pb, vref, nc, ibias, t1 or t2) between two
signal nets where one is left. Every port's spine runs down to the bottom
edge, where it carries a met3 pin with the port's label, so that every net
that a bench probes or injects into (z1 as node 1, z2 as node 2, z3, x1a to
x2b, p and n) can be joined and labelled by the oscillator's top cell
(design review R15). The met2 tracks also carry labels of their nets.

3. Matched groups
=================

Every matched group is drawn with dummies, and the generator picks each
group's pattern from the primitive that holds it. The groups are listed in
the following table.

.. list-table::
   :header-rows: 1

   * - Group
     - Primitive and pattern
   * - NMOS bias and tails (ibias 8, pb 8, t1 18, t2 32 fingers)
     - multi-output mirror array (mirror.centroid) on 4 strips of 9 unit
       places, two fingers around each drain, three places left as dummy
       units on the rail. The units are placed with point symmetry.
   * - PMOS reference, fold and input sources
     - one common-centroid strip per matched set: n and p (10 fingers each),
       fa1 and fb1 (10 each), fa2, pb, vref and fb2 (9, 4, 4, 9), fa3, nc and
       fb3 (9, 4, 9). Each fold node therefore runs on one strip only.
   * - Pair 1
     - common-centroid pair (diffpair pattern of 4 fingers a side), end
       dummies shorted to the tail t1, five tracks above
   * - Quad of transconductor 2
     - common-centroid quad (quad.strip), units A B C D D C B A on one
       diffusion over the tail t2, shared end dummies shorted to the tail,
       gate tracks z2 and vref below the diffusion (design review R18)
   * - NMOS and PMOS one-finger mirrors
     - mirror.singles: two fingers to a diffusion with a DUMMY on the rail
       between their sources and each drain at an end of the diffusion.
       The fingers of a gate net are paired in order, and a finger left over
       has a diffusion of its own with the DUMMY at its source. The two
       fingers of each device of pp therefore share one diffusion. The x2b
       copy (4.5 um against 4.0 um of the pi3b diode) and the c2b copy
       (1.8 um against 1.6 um of the fa3 diode) are 9/8 of their diodes,
       and each is drawn as a group of its own on the diode's gate net,
       because a group holds one device size.
   * - Cascodes
     - cascode.segments: one diffusion per cascode with a dummy shorted to
       its inner source node and the drain at the end of the diffusion
   * - Vref decap
     - decap.strip: two strips of 12 gate capacitors with DUMMY ends on vss

A dummy is either wholly on the rail (a DUMMY finger) or shorted (gate and
both columns on one net). LVS drops both, so the schematic holds no dummy
lines. A shorted dummy adds its gate capacitance to its net, so shorted
dummies sit only on the tails t1 and t2 and on the inner nodes of the
cascodes, and no dummy loads node 1, node 2, an output or a diode node. The
cost is a drain at the end of a diffusion in the one-finger mirrors, the
cascodes and at the single fingers of fa2, fb2, fa3 and fb3. Four places
fall short of an exact common centroid. The tail t1 has nine units in the
NMOS bias array, and its odd unit takes a middle place of the second strip
opposite a dummy unit, so that its centroid lies an eighteenth of a row
pitch below the array's (ibias, pb and t2 share the array's centroid). The
input sources n and p and the fold sources fa1 and fb1 have five units
each, so each has one unit at one of the two middle places of its strip,
and their centroids lie a tenth of a unit pitch either side of the middle.
The fold sources fa2, fb2, fa3 and fb3 have 9 fingers each, so each has
one finger at an end of its strip (fa2 and fa3 on the left, fb2 and fb3 on
the right) in place of the end dummy. The one-finger mirrors cannot share a
centroid, and each of their fingers has the same neighbours (a diffusion
end at its drain and a DUMMY at its source).

4. Sign-off and ring check
==========================

``signoff run signoff/qosc.toml --only drc,lvs,pex -v`` at commit e223703
passed do_cdta in drc (KLayout deck and Magic, no violation), in lvs (249
devices and 13 ports match) and in pex (1286 fF of wiring). The same run
judged the oscillator's top cell (section 6.4).

``make check-rings`` at the same commit judged the DO-CDTA's two ringed
pairs, whose boxes the generator prints (``python -m ingle.cells.do_cdta
--ring-regions``). The figures are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Pair
     - Verdict
     - Inner edge from the diffusion (um, left, right, bottom, top)
   * - pair1
     - ring of its own
     - 0.630, 0.630, 1.730, 3.015
   * - quad
     - ring of its own
     - 0.630, 0.630, 2.510, 3.015

The [[fault]] ring_deleted of signoff/qosc.toml (tests/faults/
quad_ring_deleted.patch) removes the quad's ring and keeps pair 1's ring and
the N-well ring. The patch was applied to a copy of commit e223703, rebuilt
with ``make layouts`` and judged with ``make check-rings``, which passed
pair 1 as above and printed "rings: FAIL" with no tap ring around the quad.
signoff counts that line as the fault caught, as it did in ``bash .ci/run``
at commit 16d1468, on an earlier layout, which ran ``signoff run
signoff/qosc.toml`` whole. tests/test_do_cdta.py builds the same patched
copy and expects the quad to have no tap ring while pair 1 still passes.

5. Extracted node capacitances
==============================

5.1 Node figures
----------------

The extraction of the DO-CDTA layout gives each net its wiring capacitors
(to vss, to vdd and to the other nets) and each device its drain and source
area and perimeter. All figures of this section were made by ``make
layout-caps`` at commit e223703, which runs ``signoff extract
signoff/qosc.toml do_cdta`` and then ``python -m ingle.design.wiring
build/extracted/do_cdta.spice``, on the layout of sections 1 to 3.

Nets are named as in the oscillator. Node 1 is z1, node 2 joins z2 and x1b, n
joins x1a and p joins x2a, because the oscillator ties those ports together.
The diode nodes are those that the loop model finds in the schematic (a
device group ties gate and drain, or a cascode carries its drain current back
to its gate), and cn is the net between the n diode and its cascode. vss and
vdd are counted as ground and are listed apart. The column of other nets sums
the wiring to all the remaining nets, and the largest of those neighbours is
named. Area and perimeter sum the drains and sources on the net, those of the
dummies included, and the dummy column gives the gate area of the dummies
whose drain, gate and source all sit on the net.

The junction column is the drain and source capacitance at the operating
point with the extracted areas on the schematic's device lines, less that of
the schematic. The schematic's device lines carry no area or perimeter, so
the schematic holds the gate-edge junction only. The model column is the
schematic estimate of the loop model at the same operating point. It is the
DO-CDTA's capacitance on node 1 and node 2 (without C1 and C2) and the node
capacitance behind each diode pole. Added is the wiring and the junction
capacitance over the model column.

The node figures at tt and the nominal bias are listed in the following
table (capacitances in fF, areas in um2, perimeters in um).

.. list-table::
   :header-rows: 1

   * - Net
     - DO-CDTA nets
     - To vss
     - To vdd
     - To other nets
     - Largest neighbour
     - Area
     - Perimeter
     - Dummy gates
     - Junction
     - Model
     - Added
   * - node1
     - z1
     - 4.12
     - 5.13
     - 23.07
     - fa1 (5.45)
     - 10.14
     - 50.8
     - 0.00
     - 9.71
     - 25.28
     - 166 %
   * - node2
     - z2, x1b
     - 7.82
     - 8.78
     - 32.93
     - node1 (4.98)
     - 16.80
     - 84.2
     - 0.00
     - 16.14
     - 48.90
     - 134 %
   * - fa1
     - fa1
     - 6.12
     - 1.85
     - 24.21
     - pb (7.74)
     - 4.44
     - 27.9
     - 0.00
     - 5.04
     - 173.21
     - 21 %
   * - fa2
     - fa2
     - 4.75
     - 2.31
     - 28.77
     - pb (9.69)
     - 3.96
     - 25.6
     - 0.00
     - 4.47
     - 65.67
     - 61 %
   * - fa3
     - fa3
     - 4.89
     - 2.06
     - 23.41
     - n (4.52)
     - 3.48
     - 23.3
     - 0.00
     - 3.89
     - 23.43
     - 146 %
   * - fb1
     - fb1
     - 7.45
     - 2.18
     - 24.97
     - pb (5.96)
     - 4.44
     - 27.9
     - 0.00
     - 5.04
     - 234.68
     - 17 %
   * - fb2
     - fb2
     - 5.33
     - 2.34
     - 27.75
     - pb (12.50)
     - 3.96
     - 25.6
     - 0.00
     - 4.47
     - 65.79
     - 61 %
   * - fb3
     - fb3
     - 6.65
     - 1.77
     - 24.16
     - pb (6.91)
     - 3.48
     - 23.3
     - 0.00
     - 3.89
     - 21.88
     - 167 %
   * - n
     - n, x1a
     - 8.64
     - 4.68
     - 48.81
     - pb (8.28)
     - 10.39
     - 56.2
     - 0.00
     - 10.42
     - 312.53
     - 23 %
   * - p
     - p, x2a
     - 10.56
     - 8.30
     - 24.62
     - pb (7.04)
     - 9.55
     - 52.2
     - 0.00
     - 9.99
     - 149.41
     - 36 %
   * - pi1a
     - pi1a
     - 1.36
     - 8.41
     - 18.63
     - n (7.85)
     - 7.27
     - 36.3
     - 0.00
     - 7.00
     - 462.19
     - 8 %
   * - pi1b
     - pi1b
     - 0.98
     - 6.74
     - 16.09
     - nc (4.52)
     - 7.27
     - 36.3
     - 0.00
     - 7.00
     - 309.94
     - 10 %
   * - pi2b
     - pi2b
     - 4.28
     - 6.25
     - 8.39
     - p (2.51)
     - 4.93
     - 25.2
     - 0.00
     - 4.80
     - 154.52
     - 15 %
   * - pi3b
     - pi3b
     - 3.58
     - 4.44
     - 12.15
     - p (3.79)
     - 2.35
     - 12.9
     - 0.00
     - 2.38
     - 35.50
     - 64 %
   * - pp
     - pp
     - 6.01
     - 17.11
     - 17.49
     - node1 (4.96)
     - 11.63
     - 57.9
     - 0.00
     - 11.18
     - 876.92
     - 6 %
   * - cn
     - cn
     - 3.96
     - 0.00
     - 8.45
     - pi1a (3.32)
     - 8.64
     - 45.8
     - 1.23
     - 12.11
     -
     -

Node 1 and node 2 couple by 4.98 fF, all of it between z1 and z2 (x1b has
no capacitor to z1). That coupling is the largest neighbour of node 2, while
node 1 has a larger one in fa1 (5.45 fF). Their wiring of 32.3 fF and
49.5 fF is 0.9 % of C1 and 1.5 % of C2 (3468.5 fF and 3201.7 fF of MiM,
section 6.5). The large added share of those two rows is taken over the
small capacitance of the DO-CDTA and not over the node. The diode nodes
carry 18.9 fF (pi2b) to 62.1 fF (n) of wiring. All but n lie within the 10
to 50 fF that finding R16 of the design review assumed, and n exceeds it,
with 48.8 fF to other nets (8.3 fF of it to pb). With the junctions their
capacitance grows by 6 % (pp) to 167 % (fb3), which lowers their poles by
6 % to 63 %. fa3 and fb3 more than double.

The extracted netlist of the same run holds 306 devices, and 57 of them are
dummies whose drain, gate and source sit on one net. Of the dummies, 46 lie
wholly on a rail (32 on vss and 14 on vdd) and load no signal net. The other
11 are the shorted dummies of section 3, one on the inner source node of each
of the seven cascodes (cn, c1b, c1c, c2b, cz1, cz2 and cz3, 1.23 um2 of gate
each) and two on each tail (t1 and t2, 1.68 um2 of gate each). Node 1,
node 2 and the diode nodes carry no dummy gate, and cn is the only net of
the table with one. No column gives the dummies' capacitance, because the
loop model has no operating point of the dummies. The dummies netlist of the
next section adds the 11 shorted dummies. Against the junctions netlist it
raises eps_eq by about 0.0002 (loop admittance and all poles) and lowers the
frequency by less than 0.01 % at every condition.

5.2 Loop model with the extracted wiring
----------------------------------------

Four netlists of the oscillator were run at five conditions of the loop
model table, all at the nominal bias (tt at 1.8 V and 1.62 V, ss_cold at
1.62 V, ff_hot at 1.98 V and 1.62 V). They are listed below.

schematic
    The rendered schematic, as in the loop model table of the Sizing report,
    section 5.

wiring
    The schematic with the 490 extracted wiring capacitors added inside the
    do_cdta subcircuit.

junctions
    The wiring netlist with the extracted drain and source area and perimeter
    of each net shared equally between the schematic's drains and sources of
    that device kind on the net. Magic's perimeter leaves out the gate edge,
    which the kit's models subtract, and each share is therefore given its
    finger width back.

dummies
    The junctions netlist with the 11 extracted dummies on signal nets (the
    tails and the cascode inner nodes) added as devices, without areas of
    their own.

The figures take the extraction as follows.

- The loop admittance (ac), all poles of the linearised circuit (all poles)
  and the .ac io1 - io2 phase are ngspice runs of each netlist. They take
  all that the netlist holds, the couplings between nets included.
- The model takes the wiring as a table. The wiring of each net to all other
  nets is a capacitance to ground on node 1, node 2, the diode nodes and both
  tails, and the node 1 to node 2 coupling is a coupling between the two
  nodes. The other couplings between signal nets are taken to ground. The
  junctions reach the model through the operating-point capacitances of the
  junctions netlist.
- The model has no figures of the dummies. The dummies rows give the
  ngspice figures only, and their .ac phase is read at the all-poles
  frequency instead of the model frequency.
- The mirror transfer shapes are those fitted on the schematic at tt, and they
  were not refitted with the wiring.
- sigma(eps), the halved gm2 pair, the tuning ends and the all-pass phase are
  not run. C1 and C2 are the bare MiM units (13 and 12 of 11.4 um) and carry
  none of the wiring of the oscillator's top cell (section 6.5).

The pole pair and the phase error (io1 - io2 phase minus 90 degrees) of each
netlist are listed in the following table (frequencies in MHz, phases in
degrees).

.. list-table::
   :header-rows: 1

   * - Condition
     - Netlist
     - Frequency, model
     - Frequency, all poles
     - eps_eq, model
     - eps_eq, ac
     - eps_eq, all poles
     - Phase error, model
     - Phase error, .ac
   * - tt_nominal
     - schematic
     - 1.3884
     - 1.3712
     - +0.2314
     - +0.2425
     - +0.2412
     - +0.585
     - +0.447
   * - tt_nominal
     - wiring
     - 1.3633
     - 1.3412
     - +0.2499
     - +0.2621
     - +0.2605
     - +1.256
     - +1.107
   * - tt_nominal
     - junctions
     - 1.3565
     - 1.3345
     - +0.2522
     - +0.2646
     - +0.2630
     - +1.327
     - +1.200
   * - tt_nominal
     - dummies
     -
     - 1.3345
     -
     - +0.2648
     - +0.2632
     -
     - +1.189
   * - tt_1v62_nominal
     - schematic
     - 1.3718
     - 1.3547
     - +0.2159
     - +0.2274
     - +0.2261
     - +0.469
     - +0.325
   * - tt_1v62_nominal
     - wiring
     - 1.3472
     - 1.3254
     - +0.2345
     - +0.2472
     - +0.2456
     - +1.137
     - +0.977
   * - tt_1v62_nominal
     - junctions
     - 1.3404
     - 1.3186
     - +0.2368
     - +0.2497
     - +0.2482
     - +1.208
     - +1.070
   * - tt_1v62_nominal
     - dummies
     -
     - 1.3185
     -
     - +0.2499
     - +0.2484
     -
     - +1.058
   * - ss_cold_nominal
     - schematic
     - 1.3508
     - 1.3337
     - +0.1724
     - +0.1848
     - +0.1839
     - +0.369
     - +0.239
   * - ss_cold_nominal
     - wiring
     - 1.3303
     - 1.3088
     - +0.1887
     - +0.2024
     - +0.2013
     - +0.944
     - +0.782
   * - ss_cold_nominal
     - junctions
     - 1.3243
     - 1.3028
     - +0.1909
     - +0.2049
     - +0.2038
     - +1.007
     - +0.868
   * - ss_cold_nominal
     - dummies
     -
     - 1.3028
     -
     - +0.2050
     - +0.2040
     -
     - +0.861
   * - ff_hot_nominal
     - schematic
     - 1.3843
     - 1.3670
     - +0.2791
     - +0.2890
     - +0.2878
     - +0.762
     - +0.632
   * - ff_hot_nominal
     - wiring
     - 1.3545
     - 1.3321
     - +0.3002
     - +0.3108
     - +0.3092
     - +1.536
     - +1.425
   * - ff_hot_nominal
     - junctions
     - 1.3474
     - 1.3251
     - +0.3025
     - +0.3134
     - +0.3118
     - +1.611
     - +1.521
   * - ff_hot_nominal
     - dummies
     -
     - 1.3250
     -
     - +0.3136
     - +0.3120
     -
     - +1.506
   * - ff_hot_1v62_nominal
     - schematic
     - 1.3604
     - 1.3432
     - +0.2563
     - +0.2669
     - +0.2657
     - +0.547
     - +0.396
   * - ff_hot_1v62_nominal
     - wiring
     - 1.3315
     - 1.3094
     - +0.2777
     - +0.2892
     - +0.2876
     - +1.317
     - +1.174
   * - ff_hot_1v62_nominal
     - junctions
     - 1.3243
     - 1.3022
     - +0.2801
     - +0.2918
     - +0.2902
     - +1.392
     - +1.271
   * - ff_hot_1v62_nominal
     - dummies
     -
     - 1.3022
     -
     - +0.2920
     - +0.2904
     -
     - +1.254

The wiring raises eps_eq by 0.016 to 0.021 in the model and by 0.017 to 0.022
in all poles, lowers the frequency by 1.9 % to 2.6 % (all poles) and raises
the phase error by 0.58 to 0.77 degrees in the model. The junctions add about
0.002 to eps_eq and 0.06 to 0.08 degrees to the model's phase error, and
lower the frequency by about 0.5 %. The dummies add about 0.0002 to eps_eq and
move the frequency by less than 0.01 % (all poles). The .ac phase error of
the dummies rows lies 0.01 to 0.02 degrees under that of the junctions rows
because it is read at the all-poles frequency, which is 1.6 % to 1.7 % below
the model frequency at which the junctions rows are read. With the wiring and
the junctions the model lies within 0.013 of all poles in eps_eq and 1.7 % in
frequency, against 0.012 and 1.3 % on the schematic. That is inside the
bounds of its comparison with the schematic (0.03 and 5 %).

The model with the wiring of one part of the nets alone gives the shares at
tt. The diode nodes raise eps_eq by 0.029 and the phase error by 0.65
degrees, while node 1 and node 2 with their coupling lower eps_eq by 0.010 and
raise the phase error by 0.03 degrees. The tails move eps_eq by less than
0.0001 and lower the phase error by 0.003 degrees. The loop lag of the slower
mirror poles therefore sets most of the change, and the capacitance of node 1
and node 2 moves eps_eq by about a third as much the other way, and the phase
far less. At ss_cold and 1.62 V the model gives +2.11e-4 of eps_eq per fF on
node 1, -2.88e-4 per fF on node 2 and -3.75e-4 per fF of coupling. Finding
R17 of the design review gives +2.7e-4, -3.2e-4 and -3.6e-4 from the loop
admittance of an earlier design.

At the nominal bias the schematic already misses the eps_eq ceiling of 0.2
of the sizing targets (Sizing report, section 4) at four of the five
conditions (0.216 to 0.279 in the model), and the wiring raises eps_eq there
to 0.235 to 0.300. At ss_cold and 1.62 V the model stays under the ceiling
with the wiring (0.189) and with the junctions (0.191), while all poles give
0.201 and 0.204. The model's nominal phase error with the wiring is 1.54
degrees at ff_hot and 1.98 V, over the 1.5 degree target (0.76 at most on
the schematic), and 1.32 degrees or less at the other four conditions. With
the junctions the model gives 1.61 degrees and the .ac phase error 1.52
degrees at ff_hot and 1.98 V, while the other four conditions stay under the
target (1.39 degrees at most in the model). eps_eq rises at all five
conditions, ss_cold included. Its floor was not rechecked, because sigma(eps)
was not run.

6. Oscillator top cell
======================

6.1 Floorplan
-------------

The oscillator's top cell (qosc) is drawn by ingle/cells/qosc.py. It places
the DO-CDTA of sections 1 to 3 above the C1 and C2 array of
ingle/cells/capacitors.py, with a routing channel between them (Ingle
architecture, section 4.3). The generator holds a table of the
DO-CDTA ports and array ports that form each oscillator net, written apart
from the schematic netlist/qosc.spice, so that LVS compares two
descriptions. ``make layouts`` writes build/gds/qosc.gds as one flat cell,
the array's shapes included. The figures of sections 6.1 to 6.6 were made
at commit e223703, whose MiM unit is 11.4 um a side, and each names its
command.

The parts of the cell are listed from the bottom edge upwards in the
following table (heights in um from the bottom edge).

.. list-table::
   :header-rows: 1

   * - Part
     - Heights
     - Contents
   * - MiM array
     - 0 to 92.27
     - 7 by 7 units on one met3 bottom plate (vss), C1 and C2 buses and the
       shield bus between them
   * - Channel
     - 92.27 to 98.17
     - seven met4 tracks on a 0.8 um pitch, met3 drops from the DO-CDTA pins
   * - DO-CDTA
     - 98.17 to 239.975
     - the do_cdta cell, shifted 1.58 um to the right so that its z1 pin lies
       above the array's C1 exit

The outline is 107.660 um by 239.975 um (``make layouts``), and its area is
25836 um2 (signoff figure qosc.area_um2 of ``signoff run signoff/qosc.toml
--only drc,lvs,pex -v`` at commit e223703), which is 65 % of the
specification's area limit. The target outline of 120 um by 100 um cannot be
met, because the DO-CDTA alone is 90.165 um by 141.805 um. The array sets
the width, and the DO-CDTA lies within it, 0.36 um from its left edge.

6.2 MiM array
-------------

The array holds the c1_units and c2_units of the [capacitor] table of
design/do_cdta.toml (13 and 12) as units of its w and l (11.4 um). The
generator takes the squarest checkerboard that holds both counts with C1 and
C2 on one centroid, and refuses counts for which no checkerboard does (13
and 13, 13 and 11). For 13 and 12 it is 5 by 5 with C1 on the corners, and
both centroids lie on the middle unit. The core is shown in the following
table, top row first.

.. list-table::
   :header-rows: 0

   * - C1
     - C2
     - C1
     - C2
     - C1
   * - C2
     - C1
     - C2
     - C1
     - C2
   * - C1
     - C2
     - C1
     - C2
     - C1
   * - C2
     - C1
     - C2
     - C1
     - C2
   * - C1
     - C2
     - C1
     - C2
     - C1

A ring of 24 dummy units surrounds the core, each with its top plate tied
to the bottom plate as in the MiM primitive. The bottom plates all lie on
one met3 sheet, which is vss. The unit columns are 15.9 um apart (a 4.5 um
channel) and the rows 12.7 um apart (a 1.3 um gap).

Each unit column has its C1 trunk on the left and its C2 trunk on the right,
and each top plate reaches its trunk on a met4 stub at the middle of its
row. A channel between two unit columns holds five met4 lines, all 0.5 um
wide, which are listed from left to right in the following table.

.. list-table::
   :header-rows: 1

   * - Line
     - Net
     - Spacing to the next line (um)
   * - guard beside the left column
     - vss
     - 0.3
   * - C2 trunk of the left column
     - C2 (node2)
     - 0.3
   * - shield
     - vss
     - 0.3
   * - C1 trunk of the right column
     - C1 (node1)
     - 0.3
   * - guard beside the right column
     - vss
     - 0.4 to the plates

The shield separates each C2 trunk from the next column's C1 trunk (design
review R17). In a checkerboard a trunk also passes the plates of the other
net in its column, and the plates of one column alternate. A guard
segment therefore lies between a trunk and each plate of the other net, with
a gap where the trunk's stubs cross the guard line, and a vss row shield
lies in each gap between two rows of the core. Guards, shields and row
shields sit on the bottom plate through a via3 in each row.

Both nets leave the array at the top, towards the DO-CDTA. The C1 trunks end
on the C1 bus. The C2 trunks step down to met3 jumpers, which pass under the
C1 bus and the shield bus to the C2 bus above them. The jumpers start
1.34 um above the top row's capm (capm.11 in Magic's rules). The shield bus
is tied through met3 tongues of the bottom plate. The C1 trunk of the first
column rises on past the shield bus and the C2 bus as the C1 exit. The C1
and C2 buses are both 63.6 um long.

The route of node1 and that of node2 are matched in length. The length of a
net is the centre line of its met3 and met4 wires from the DO-CDTA's pins to
the top plates, stubs included. The generator measures both on a first
build and runs each trunk of the shorter net on below the lowest row by a
fifth of the difference. At commit e223703 node1 is 29.5 um shorter on the
first build, the C1 trunks run on by 5.9 um, and both routes are 477.650 um
long (``python -m ingle.cells.qosc`` and qosc.route_lengths, checked by
tests/test_qosc.py).

6.3 Channel and pins
--------------------

The channel holds one met4 track per net that joins two places or reaches
the cell edge, and met3 drops 0.4 um wide fall from the DO-CDTA's pins to
their tracks, with a via3 where they meet. The tracks are listed from the
array upwards in the following table.

.. list-table::
   :header-rows: 1

   * - Track
     - Height (um)
     - Joins
   * - node2
     - 92.82
     - x1b, z2 and the left end of the C2 bus
   * - vdd
     - 93.62
     - vdd and its pin at the left edge
   * - n
     - 94.42
     - x1a and n
   * - p
     - 95.22
     - x2a and p
   * - ibias
     - 96.02
     - ibias and its pin at the right edge
   * - io2
     - 96.82
     - x2b and its pin at the right edge
   * - io1
     - 97.62
     - x1c, z3 and its pin at the right edge

node1 needs no track. Its drop falls from z1 straight to the C1 exit, where
a via3 joins them. The vss drop falls from the DO-CDTA's vss pin on to the
bottom plate at its upper left corner, and a met3 stub takes vss to the left
edge. node2 has the lowest track, next to the C2 bus, with the quiet vdd
track above it, and io1 has the highest. node1 crosses the node2, n and io1
tracks once each, and the z2 drop crosses the n and io1 tracks. These
crossings cannot be avoided with one track per net, because along the
DO-CDTA's bottom edge the pins of node2 (x1b, z2) lie on both sides of z1,
and those of n (n, x1a) and io1 (x1c, z3) on both sides of z1 and z2.

Each port has a pin rectangle on metal that touches the outline, with its
label on the pin purpose of that metal. The pins are listed in the following
table.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Edge
     - Pin (um)
   * - vss
     - met3
     - left
     - 0 to 0.50, 92.62 to 93.02
   * - vdd
     - met4
     - left
     - 0 to 0.50, 93.37 to 93.87
   * - ibias
     - met4
     - right
     - 107.16 to 107.66, 95.77 to 96.27
   * - io2
     - met4
     - right
     - 107.16 to 107.66, 96.57 to 97.07
   * - io1
     - met4
     - right
     - 107.16 to 107.66, 97.37 to 97.87

node1 (on its met3 drop), node2, n and p (on their met4 tracks) are labelled
in the top cell on the label purpose of their metal, which names a net in
Magic without making it a port (design review R15). The DO-CDTA is placed
without its pins and labels, so that none of its port names (z1, x1b and so
on) names a net of the oscillator.

6.4 Sign-off and faults
-----------------------

``signoff run signoff/qosc.toml --only drc,lvs,pex -v`` at commit e223703
passed qosc in drc (KLayout deck and Magic, no violation), in lvs (274
devices and 5 ports match) and in pex (1926 fF of wiring), beside do_cdta
as in section 4. ``make check-rings`` passed as in section 4.

The two layout faults of Ingle architecture, section 5.3, are [[fault]]
entries of signoff/qosc.toml, both rebuilt by ``make layouts``. They are
listed in the following table.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
     - Change
   * - c2_open
     - tests/faults/c2_open.patch
     - lvs:qosc
     - the met4 link from the C2 bus to the node2 track is left out
   * - metal_spacing
     - tests/faults/metal_spacing.patch
     - drc:qosc
     - m4.2 narrowed from 0.30 um to 0.25 um in ingle/tech/rules.toml

The metal_spacing patch narrows m4.2 because the array draws its guards,
trunks and shields and the channel its tracks at that spacing, and the
rebuilt cell then puts met4 lines 0.25 um apart.

Each patch was applied to a copy of commit e223703, rebuilt with ``make
layouts`` and judged with ``signoff run signoff/qosc.toml --only
drc,lvs,pex``. With c2_open, lvs failed on qosc with 33 nets in the layout
against 32 in the schematic, the C2 plates forming a separate net, while
drc and pex passed. With metal_spacing, drc failed on qosc in the KLayout
deck (48 m4.2 and 4 m3.2 errors) and in Magic (777 met4.2 and 48 met3.2
errors), while lvs passed. The m3.2 errors come from the met3 jumpers and
tongues, which follow the met4 lines. In the whole sign-off both faults are
caught (Bench report, section 8, gives the cost of the faults check).

6.5 Extracted node capacitances
-------------------------------

``make qosc-caps`` extracts do_cdta and qosc (``signoff extract
signoff/qosc.toml do_cdta qosc``) and compares node1 and node2 of the flat
qosc netlist with a hand figure of the shapes that the oscillator adds
(``python -m ingle.measure.nodecaps``). The wiring that the oscillator adds
is the node's wiring in qosc less that of the DO-CDTA nets that form it (z1
for node1, z2 and x1b for node2) in the do_cdta extraction. The hand figures
are listed with their sources in the following table.

.. list-table::
   :header-rows: 1

   * - Part
     - Figure
     - Source
   * - MiM unit
     - 2 fF/um2 of (w + 0.15 um)(l + 0.15 um), 266.8 fF at 11.4 um
     - sw_cap_mim_ca and sw_cap_mim_dw of the kit's parameters_cap_nom.spice
   * - met4 over the bottom plate, top plates included
     - 84.03 aF/um2
     - Magic's sky130A.tech, extract style ngspice (defaultoverlap of met4
       over met3)
   * - met4 edge over the bottom plate
     - 70.52 aF/um
     - the same (defaultsideoverlap of met4 on to met3)
   * - met4 facing other met4 within 1 um
     - 94.0 aF/um divided by the spacing plus 0.57 um, at the nearest
       neighbour, in place of the edge figure
     - the same (defaultsidewall of met4)
   * - met4 off the bottom plate
     - 8.42 aF/um2 and 36.68 aF/um
     - the same (defaultareacap and defaultperimeter of met4)
   * - met3 drops and jumpers
     - 12.37 aF/um2 and 40.99 aF/um
     - the same (defaultareacap and defaultperimeter of met3)

Magic counts the met4 over met3 area under each top plate as wiring besides
the MiM device, which is 10.9 fF a unit. The hand figure counts it too, so
that the two describe the same extraction. The figures of ``make
qosc-caps`` at commit e223703 are listed in the following table (fF).

.. list-table::
   :header-rows: 1

   * - Net
     - MiM extracted
     - MiM hand
     - Wiring in qosc
     - Added by qosc
     - Hand
     - Ratio
   * - node1
     - 3468.5
     - 3468.5
     - 347.5
     - 315.2
     - 294.0
     - 1.072
   * - node2
     - 3201.7
     - 3201.7
     - 347.2
     - 297.7
     - 276.3
     - 1.078

The extraction holds 13 units of 11.4 um by 11.4 um on node1 and 12 on
node2, as drawn. The added wiring lies 7 % and 8 % above the hand figure,
within the 1.3 factor that tests/test_qosc.py allows either way, where a
factor of 2 fails. The coupling between node1 and node2 is 5.65 fF, of which
4.98 fF lies in the DO-CDTA (z1 to z2). The array and the channel add
0.67 fF. The oscillator adds 9.1 % of C1 to node1 and 9.3 % of C2 to node2
as wiring, against the 6.4 % of the MiM primitive that finding R16 of the
design review uses to shrink the unit.

6.6 Shrunk unit and the node capacitances against R17
------------------------------------------------------

Extraction adds the wiring of the array, the channel and the DO-CDTA to C1
and C2. The sizing code (ingle/design/sizing.py) shrinks the MiM unit by a
wiring share (WIRING_SHARE) and counts that share as part of C1 and C2 in
its hand figures (design review R16). The share of 10.7 % is the geometric
mean of 10.2 % on node1 and 11.2 % on node2 (316.1 fF on 3089.1 fF and
318.3 fF on 2851.4 fF) that ``make qosc-caps`` gave at commit b78d7c7, on an
earlier layout with units of 10.75 um. With the present sizes it sets the
unit to 11.4 um by 11.4 um in design/do_cdta.toml.

``make wiring-share`` at commit e223703, on the extraction that the signoff
run of section 6.4 leaves, gives a share of 10.02 % on node1 and 10.85 % on
node2. Their geometric mean of 10.42 % lies 2.6 % under WIRING_SHARE, within
the 10 % beyond which the target fails and the sizing must be remade.

The extracted node capacitances (``make qosc-caps`` at commit e223703) are
compared with the hand figures of the sizing, the MiM units times
1 + WIRING_SHARE (1.107), in the following table (fF).

.. list-table::
   :header-rows: 1

   * - Net
     - MiM extracted
     - Wiring in qosc
     - Total
     - Sizing's hand figure
     - Difference
   * - node1
     - 3468.5
     - 347.5
     - 3816.0
     - 3839.6
     - -23.6
   * - node2
     - 3201.7
     - 347.2
     - 3548.9
     - 3544.2
     - +4.7

The two nodes carry nearly equal wiring on unequal MiM, so the share lies
under WIRING_SHARE on node1 and over it on node2. C1 lies 23.6 fF below and C2
4.7 fF above the sizing's figures, and their ratio falls from 1.0833 to
1.0753. The coupling between node1 and node2 is 5.65 fF, of which 4.98 fF
lies in the DO-CDTA.

The loop model with the DO-CDTA's extraction gives the sensitivity of eps_eq
at ss_cold and 1.62 V as +2.11e-4 per fF on node 1, -2.88e-4 per fF on node 2
and -3.75e-4 per fF of coupling (section 5.2). Applied to the differences
above and to the 0.67 fF of coupling that the array and channel add, they
move eps_eq by about -0.007 (-0.005 from node 1, -0.001 from node 2 and
-0.0003 from the coupling), against the -0.017 of the failing case of finding
R17 of the design review. The sensitivities of R17, taken on an earlier
design, give -0.008. The equal routes keep the wiring of the two nodes within
0.3 fF of each other, and the shields keep the coupling that the array and
channel add to 0.67 fF. eps_eq after extraction is not computed by the loop
model, which holds only the DO-CDTA's extraction (section 5). signoff
measures the start-up share on the extracted netlist, and the Bench report,
section 5, gives it for the commits that it names.
