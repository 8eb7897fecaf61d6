.. ---------------------------------------------------------------------------
.. layout.rst: DO-CDTA floorplan, matched groups and sign-off figures
.. ---------------------------------------------------------------------------

==============
DO-CDTA layout
==============

The DO-CDTA (do_cdta) is drawn whole by ingle/cells/do_cdta.py from the
primitive library. The generator reads the finger sizes and counts of
design/do_cdta.toml and holds its own table of drains, gates and sources,
written apart from the schematic template, so that LVS compares two
descriptions. ``make layouts`` writes build/gds/do_cdta.gds. The figures of
sections 1 to 4 were made at commit 805fdcd, and each names its command.

1. Floorplan
============

The cell is a stack of transistor strips (Layout primitives, section 1),
each a row of diffusions of one kind over its own tap strip. The blocks are listed from the bottom edge upwards in the
following table. Node 1 (z1) and node 2 (z2) leave the cell at the bottom
edge towards the MiM array of the oscillator, so the blocks that hold them
come first.

.. list-table::
   :header-rows: 1

   * - Block
     - Strips
     - Devices
     - Ring
   * - PMOS inversion mirrors (pi1a, pi1b, pi2b, pi3b, pp)
     - 1
     - 13 one-finger devices
     - N-well ring, shared
   * - PMOS reference, fold and input sources (pb gate)
     - 4
     - 86 fingers of 1 um by 2 um
     - N-well ring, shared
   * - NMOS cascodes (nc gate)
     - 1
     - 7 fingers of 2.7 um by 0.5 um
     - none
   * - Pair 1 (m1a, m1b)
     - 1
     - 8 fingers of 0.42 um by 2 um
     - P-substrate ring of its own
   * - Quad of transconductor 2 (m2a, m2b, m3a, m3b)
     - 1
     - 16 fingers of 0.42 um by 2 um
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
     - 64 fingers of 1 um by 4 um
     - none

The blocks are placed 1 um apart, measured between their drawn shapes. The
PMOS strips share one N-well ring, whose well covers all of them. The
outline is 81.325 um by 128.815 um and its area is 10476 um2 (signoff
figure do_cdta.area_um2 of the run in section 4). The cell holds the 241
devices of the schematic and 49 dummies.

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
   * - NMOS bias and tails (ibias 8, pb 8, t1 16, t2 32 fingers)
     - multi-output mirror array (mirror.centroid) on 4 strips of 8 units,
       two fingers around each drain. The units are placed with point
       symmetry, so every output shares the array's centroid.
   * - PMOS reference, fold and input sources
     - one common-centroid strip per matched set: n and p (11 fingers each),
       fa1 and fb1 (10 each), fa2, pb, vref and fb2 (8, 4, 4, 8), fa3, nc and
       fb3 (8, 4, 8). Each fold node therefore runs on one strip only.
   * - Pair 1
     - common-centroid pair (diffpair pattern of 4 fingers a side), end
       dummies shorted to the tail t1, five tracks above
   * - Quad of transconductor 2
     - common-centroid quad (quad.strip), units A B C D D C B A on one
       diffusion over the tail t2, shared end dummies shorted to the tail,
       gate tracks z2 and vref below the diffusion (design review R18)
   * - NMOS and PMOS one-finger mirrors
     - mirror.singles: two devices to a diffusion with a DUMMY on the rail
       between their sources and each drain at an end of the diffusion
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
cascodes and at the single fingers of n and p. Three places fall short of
an exact common centroid. The fold sources fa1 and fb1 have five units
each, so each has one unit at one of the two middle places of its strip,
and their centroids lie a fifth of a unit pitch either side of the middle.
The input sources n and p have 11 fingers each, so each has one finger at
an end of its strip (n on the left, p on the right) in place of the end
dummy. The one-finger mirrors cannot share a centroid, and each of their
devices has the same neighbours (a diffusion end at its drain and a DUMMY
at its source).

4. Sign-off and ring check
==========================

``signoff run signoff/qosc.toml --only drc,lvs,pex`` at commit 805fdcd
passed do_cdta in drc (KLayout deck and Magic), in lvs (241 devices and 13
ports match) and in pex (1115 fF of wiring). The oscillator's top cell is not drawn yet, and
signoff/qosc.toml keeps it on its schematic (layout = "" for qosc), so its
rows still run on the schematic and wait for the top cell on the pending
list.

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
the N-well ring. ``make check-rings`` then printed "rings: FAIL", which
signoff counted as caught. tests/test_do_cdta.py builds the same patched
copy and expects the quad to have no tap ring while pair 1 still passes.

5. Extracted node capacitances
==============================

5.1 Node figures
----------------

The extraction of the DO-CDTA layout gives each net its wiring capacitors
(to vss, to vdd and to the other nets) and each device its drain and source
area and perimeter. All figures of this section were made by ``make
layout-caps`` at commit 8805e7a, which runs ``signoff extract
signoff/qosc.toml do_cdta`` and then ``python -m ingle.design.wiring
build/extracted/do_cdta.spice``. The layout still holds the stand-in quad and
decap primitives. The wiring will move when the library versions land, and
the same command then remakes the figures below.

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
     - 3.97
     - 4.36
     - 18.51
     - node2 (5.92)
     - 13.80
     - 70.7
     - 14.96
     - 13.68
     - 13.18
     - 307 %
   * - node2
     - z2, x1b
     - 7.41
     - 7.64
     - 32.30
     - node1 (5.92)
     - 25.29
     - 130.9
     - 25.66
     - 25.28
     - 25.76
     - 282 %
   * - fa1
     - fa1
     - 5.00
     - 1.99
     - 22.15
     - pb (7.90)
     - 5.60
     - 37.2
     - 4.37
     - 6.51
     - 73.72
     - 48 %
   * - fa2
     - fa2
     - 5.38
     - 1.80
     - 29.75
     - pb (8.93)
     - 4.81
     - 32.6
     - 4.78
     - 5.65
     - 53.60
     - 79 %
   * - fa3
     - fa3
     - 5.49
     - 1.64
     - 22.20
     - fb3 (6.91)
     - 4.15
     - 29.4
     - 2.58
     - 4.87
     - 29.71
     - 115 %
   * - fb1
     - fb1
     - 6.59
     - 2.25
     - 22.82
     - n (6.10)
     - 5.60
     - 37.2
     - 4.37
     - 6.51
     - 98.65
     - 39 %
   * - fb2
     - fb2
     - 6.50
     - 1.76
     - 26.60
     - fa2 (8.66)
     - 4.81
     - 32.6
     - 4.78
     - 5.64
     - 53.77
     - 75 %
   * - fb3
     - fb3
     - 4.41
     - 1.27
     - 21.35
     - fa3 (6.91)
     - 4.15
     - 29.4
     - 2.58
     - 4.86
     - 29.57
     - 108 %
   * - n
     - n, x1a
     - 8.86
     - 6.44
     - 35.50
     - pb (9.25)
     - 18.23
     - 106.1
     - 17.06
     - 19.22
     - 122.21
     - 57 %
   * - p
     - p, x2a
     - 7.57
     - 8.06
     - 41.12
     - pb (14.17)
     - 16.89
     - 99.4
     - 21.28
     - 18.02
     - 60.96
     - 123 %
   * - pi1a
     - pi1a
     - 2.11
     - 6.77
     - 12.68
     - node2 (3.16)
     - 9.82
     - 52.2
     - 13.71
     - 9.68
     - 142.76
     - 22 %
   * - pi1b
     - pi1b
     - 2.01
     - 5.66
     - 12.48
     - fa2 (4.79)
     - 9.82
     - 52.2
     - 13.71
     - 9.68
     - 95.67
     - 31 %
   * - pi2b
     - pi2b
     - 7.38
     - 5.71
     - 7.44
     - p (3.37)
     - 8.11
     - 44.1
     - 14.01
     - 8.08
     - 94.16
     - 30 %
   * - pi3b
     - pi3b
     - 2.58
     - 4.27
     - 17.75
     - p (3.30)
     - 5.48
     - 31.6
     - 6.63
     - 5.60
     - 42.01
     - 72 %
   * - pp
     - pp
     - 3.87
     - 7.77
     - 19.57
     - p (8.82)
     - 15.72
     - 80.3
     - 18.88
     - 15.23
     - 276.52
     - 17 %
   * - cn
     - cn
     - 2.50
     - 0.00
     - 14.87
     - c1b (3.07)
     - 8.16
     - 44.7
     - 6.62
     - 11.17
     -
     -

Node 1 and node 2 couple by 5.92 fF, all of it between z1 and z2 (x1b has
no capacitor to z1). Their wiring of 26.8 fF and 47.4 fF is 0.9 % of C1 and
1.7 % of C2 (3.09 pF and 2.85 pF at tt, Sizing report, section 1). The
large added share of those two rows is taken over the small capacitance of
the DO-CDTA and not over the node. The diode nodes carry 20 fF (pi1b) to
57 fF (p) of wiring, near the 10 to 50 fF that finding R16 of the design
review assumed. With the junctions their capacitance grows by 17 % (pp) to
123 % (p), which lowers their poles by 15 % to 55 %. p, fa3 and fb3 more
than double.

Each dummy of the layout (78 of the 319 extracted devices) has its drain,
source and gate on one net, and its gate capacitance to the body loads that
net. Node 1 carries 15.0 um2 of dummy gate and node 2 25.7 um2. No column
gives that capacitance, because the loop model has no operating point of the
dummies. Its effect on the loop is given by the dummies netlist in the next
section.

5.2 Loop model with the extracted wiring
----------------------------------------

Four netlists of the oscillator were run at five conditions of the loop
model table, all at the nominal bias (tt at 1.8 V and 1.62 V, ss_cold at
1.62 V, ff_hot at 1.98 V and 1.62 V). They are listed below.

schematic
    The rendered schematic, as in the loop model table of the Sizing report,
    section 5.

wiring
    The schematic with the 520 extracted wiring capacitors added inside the
    do_cdta subcircuit.

junctions
    The wiring netlist with the extracted drain and source area and perimeter
    of each net shared equally between the schematic's drains and sources of
    that device kind on the net. Magic's perimeter leaves out the gate edge,
    which the kit's models subtract, and each share is therefore given its
    finger width back.

dummies
    The junctions netlist with the extracted dummies on signal nets added as
    devices, without areas of their own.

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
- sigma(eps), the halved gm2 pair, the tuning ends and the all-pass phase were
  not rerun. The MiM array and the wiring of the oscillator's top cell are not
  drawn yet, and C1 and C2 carry no wiring here.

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
     - 1.1848
     - 1.1690
     - +0.1522
     - +0.1614
     - +0.1604
     - +0.693
     - +0.471
   * - tt_nominal
     - wiring
     - 1.1600
     - 1.1382
     - +0.1741
     - +0.1871
     - +0.1858
     - +1.534
     - +1.469
   * - tt_nominal
     - junctions
     - 1.1503
     - 1.1287
     - +0.1781
     - +0.1909
     - +0.1897
     - +1.669
     - +1.637
   * - tt_nominal
     - dummies
     -
     - 1.1119
     -
     - +0.1981
     - +0.1969
     -
     - +1.777
   * - tt_1v62_nominal
     - schematic
     - 1.1656
     - 1.1497
     - +0.1322
     - +0.1416
     - +0.1406
     - +0.507
     - +0.283
   * - tt_1v62_nominal
     - wiring
     - 1.1416
     - 1.1200
     - +0.1540
     - +0.1673
     - +0.1661
     - +1.342
     - +1.271
   * - tt_1v62_nominal
     - junctions
     - 1.1319
     - 1.1105
     - +0.1580
     - +0.1712
     - +0.1700
     - +1.478
     - +1.440
   * - tt_1v62_nominal
     - dummies
     -
     - 1.0932
     -
     - +0.1780
     - +0.1770
     -
     - +1.579
   * - ss_cold_nominal
     - schematic
     - 1.0865
     - 1.0719
     - +0.0994
     - +0.1102
     - +0.1102
     - +0.325
     - +0.159
   * - ss_cold_nominal
     - wiring
     - 1.0678
     - 1.0484
     - +0.1173
     - +0.1315
     - +0.1316
     - +1.020
     - +0.967
   * - ss_cold_nominal
     - junctions
     - 1.0596
     - 1.0404
     - +0.1207
     - +0.1348
     - +0.1350
     - +1.142
     - +1.122
   * - ss_cold_nominal
     - dummies
     -
     - 1.0256
     -
     - +0.1404
     - +0.1406
     -
     - +1.252
   * - ff_hot_nominal
     - schematic
     - 1.2330
     - 1.2161
     - +0.1911
     - +0.1986
     - +0.1972
     - +0.960
     - +0.701
   * - ff_hot_nominal
     - wiring
     - 1.2021
     - 1.1783
     - +0.2168
     - +0.2284
     - +0.2266
     - +1.942
     - +1.896
   * - ff_hot_nominal
     - junctions
     - 1.1915
     - 1.1680
     - +0.2211
     - +0.2325
     - +0.2307
     - +2.082
     - +2.068
   * - ff_hot_nominal
     - dummies
     -
     - 1.1494
     -
     - +0.2411
     - +0.2393
     -
     - +2.215
   * - ff_hot_1v62_nominal
     - schematic
     - 1.2056
     - 1.1887
     - +0.1622
     - +0.1701
     - +0.1686
     - +0.626
     - +0.353
   * - ff_hot_1v62_nominal
     - wiring
     - 1.1759
     - 1.1525
     - +0.1881
     - +0.2002
     - +0.1984
     - +1.601
     - +1.533
   * - ff_hot_1v62_nominal
     - junctions
     - 1.1652
     - 1.1420
     - +0.1924
     - +0.2044
     - +0.2026
     - +1.744
     - +1.709
   * - ff_hot_1v62_nominal
     - dummies
     -
     - 1.1225
     -
     - +0.2126
     - +0.2108
     -
     - +1.854

The wiring raises eps_eq by 0.018 to 0.026 in the model and by 0.021 to 0.030
in all poles, lowers the frequency by 2.2 % to 3.1 % (all poles) and raises
the phase error by 0.70 to 0.98 degrees in the model. The junctions add about
0.004 to eps_eq and 0.12 to 0.14 degrees to the model's phase error, and the
dummies another 0.006 to 0.009 of eps_eq (all poles) and 1.4 % to 1.7 % less
frequency. With the wiring and the junctions the model lies within 0.015 of
all poles in eps_eq and 2.1 % in frequency, against 0.011 and 1.4 % on the
schematic. That is inside the bounds of its comparison with the schematic
(0.03 and 5 %).

The model with the wiring of one part of the nets alone gives the shares at
tt. The diode nodes raise eps_eq by 0.033 and the phase error by 0.81
degrees, while node 1 and node 2 with their coupling lower eps_eq by 0.011 and
raise the phase error by 0.05 degrees. The tails change neither. The loop lag
of the slower mirror poles therefore moves eps_eq and the phase, and the
capacitance of node 1 and node 2 moves them far less. At ss_cold and 1.62 V the
model gives +2.60e-4 of eps_eq per fF on node 1, -3.14e-4 per fF on node 2 and
-3.65e-4 per fF of coupling, against +2.7e-4, -3.2e-4 and -3.6e-4 from the
loop admittance in finding R17 of the design review.

At the nominal bias the schematic met two sizing targets (Sizing report,
section 4) that the wiring alone takes out of reach. eps_eq at ff_hot and
1.98 V is 0.217 in the model and 0.227 in all poles, over the ceiling of 0.2
(0.191 on the schematic). The model's nominal phase error is 1.94 degrees at
ff_hot and 1.98 V, 1.60 at ff_hot and 1.62 V and 1.53 at tt, over the
1.5 degree target (0.96 at most on the schematic), and with the junctions
and the dummies the .ac phase error reaches 2.2 degrees at ff_hot. eps_eq
rises at all five conditions, ss_cold included. Its floor was not rechecked,
because sigma(eps) was not rerun.
