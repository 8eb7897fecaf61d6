.. ---------------------------------------------------------------------------
.. primitives.rst: mirrors, pairs, quads, decaps, MiM arrays and rings
.. ---------------------------------------------------------------------------

=================
Layout primitives
=================

1. Transistor rows
==================

Each mirror and pair is one transistor row over one diffusion. A tap strip at
the bottom carries the body net on its met1 rail (vss for NMOS rows, vdd for
PMOS rows, with the N-well drawn over the row and its tap). Every signal gate
is contacted on a poly bar above the diffusion, and the dummy gates at both
ends are contacted on bars below it and tied to the rail in li1. Sources,
drains and gates rise on met1 to one met2 track per signal net. The ports are
labelled on the met2 tracks and on the met1 rail.

An output unit of a mirror is two fingers around its drain, so that
neighbouring units share a source column on the rail. A one-unit reference is
split into the two end fingers of the row, and a two-unit reference puts one
unit at each end. The output units are placed symmetrically between them, so
that the reference and every output share one centroid in all three sizes.
mirror_m therefore repeats each output twice (out1 out2 out2 out1) with a
two-unit reference, which keeps its ratio at 1:1:1. The end dummies of a
one-unit reference sit on the reference's end column, and those of a
two-unit reference lie wholly on the rail.

The mirror cells are listed in the following table (finger W = 2 um,
L = 2 um).

.. list-table::
   :header-rows: 1

   * - Cell
     - Ratio in:out
     - Finger order from the left (r is a reference finger)
     - Ports
     - Size (um)
   * - mirror_n_s, mirror_p_s
     - 1:1
     - r, out1 out1, r
     - in out1 vss (vdd)
     - 15.19 x 4.79, 15.30 x 4.85
   * - mirror_n_m, mirror_p_m
     - 1:1:1
     - r r, out1 out1, out2 out2, out2 out2, out1 out1, r r
     - in out1 out2 vss (vdd)
     - 34.55 x 5.25, 34.66 x 5.31
   * - mirror_n_l, mirror_p_l
     - 1:2:2:1
     - r, out1 out1, out2 out2, out3 out3, out2 out2, out1 out1, r
     - in out1 out2 out3 vss (vdd)
     - 34.55 x 5.71, 34.66 x 5.77

The pair's two sides A (g1, d1) and B (g2, d2) are placed in ABBA order, so
that both sides share one centroid. With four or more fingers per side each
unit is two fingers around its drain, the row ends on the common source, and
each end dummy is shorted on it. With two fingers per side each unit is one
finger and d1 lies at both ends. Two dummies on a middle source column then
split d2 into two columns, and each end dummy runs from d1 to an outer source
column. Each drain column of diffpair_s therefore lies beside one signal gate
and one dummy gate, and d1 and d2 have equal diffusion. The met2 tracks are
ordered g1, d1, d2, g2, s in every size, so that d1 and d2 lie side by side
with a gate track beyond each.

The pair cells are listed in the following table (finger W = 2 um, L = 1 um,
ports d1 d2 g1 g2 s vss, D is a dummy).

.. list-table::
   :header-rows: 1

   * - Cell
     - Fingers per side
     - Gate order
     - Size (um)
   * - diffpair_s
     - 2
     - D A B D D B A D
     - 12.03 x 6.17
   * - diffpair_m
     - 4
     - D AA BB BB AA D
     - 14.87 x 6.17
   * - diffpair_l
     - 8
     - D AA BB BB AA AA BB BB AA D
     - 26.23 x 6.17

The quad, the decaps, the cascoded mirrors and the DO-CDTA are drawn as
strips (ingle/primitives/strip.py). A strip generalises the row: it holds
several diffusions of one kind side by side over one tap strip, each with
its own finger width and length, 0.63 um apart so that their implants keep
their spacing. Gates whose net has a track below the diffusions are
contacted on bottom bars, and the others on top bars. A dummy finger is
either a DUMMY on the rail, as in a row, or a shorted dummy, whose gate and
both columns lie on one net and whose gate rises to that net's track. LVS
drops both kinds. A track is drawn over the risers of its net only. A strip
refuses a gate group on the rail and a track without a riser. A strip and a
row both refuse a gate length under 0.38 um, at which a column riser would
lie within a met1 space of the gate contacts beside it.

2. Schematics
=============

The schematics of the rows are typed out by netlist/primitives.py from each
cell's description in ingle/primitives (its ports, the units of each port or
the fingers per side, the finger size and the dummies), and not from the row
pattern that the layout draws. LVS therefore compares two descriptions. Every
finger is one line, so that each carries its own mismatch in simulation. A
dummy that lies wholly on the rail is left out, because LVS drops it, and
every other dummy is a line of its own. The quads are typed out from the
finger count of each half and the decaps from their finger count. The
shorted end dummies of a quad (gate and both columns on s) and the end
dummies of a decap (wholly on vss) are left out, because LVS drops them. The
MiM arrays are typed out by
netlist/mimcc.py from the units of each capacitor, and each ring cell by
netlist/rings.py as one instance of the primitive it wraps.

The [[fault]] pair_columns_swapped of signoff/primitives.toml swaps the first
d1 and d2 columns of diffpair_s in the row pattern only, and its build remakes
the layouts. LVS of diffpair_s must then fail. It did in the run of section 8.

3. MiM arrays
=============

mimcc_s, mimcc_m and mimcc_l hold two sky130_fd_pr__cap_mim_m3_1 capacitors
C1 and C2 of equal value, interleaved in common centroid. The unit is a capm
square of 10.75 um (the oscillator's unit) with a full via3 array to a met4
plate of the same size. Units sit in ABBA and BAAB rows (a checkerboard at two
columns) on one met3 sheet, which is the bottom plate of every unit and is
labelled vss outside every capm. One ring of dummy units surrounds the array.
Each dummy's met4 plate steps down to the sheet through a row of via3 beyond
its outer edge, so every dummy is a capacitor from vss to vss, which LVS drops.
Each array column has a met4 trunk of C1 on its left and of C2 on its right,
so no two nets cross. The C1 trunks rise to a bus above the array and the C2
trunks fall to a bus below it. A half turn of the medium and large arrays
swaps C1 and C2, so that both nets carry the same wiring. The ports are c1,
c2 (the top plates) and vss.

The arrays are listed in the following table. The capacitance is the kit's
area and perimeter value of one capacitor at tt, without wiring.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units (rows x columns)
     - Units per capacitor
     - Size (um)
     - Area (um2)
     - Each capacitor (pF)
   * - mimcc_s
     - 2 x 2
     - 2
     - 50.16 x 48.13
     - 2414
     - 0.475
   * - mimcc_m
     - 4 x 4
     - 8
     - 75.86 x 71.31
     - 5410
     - 1.901
   * - mimcc_l
     - 4 x 8
     - 16
     - 127.26 x 71.31
     - 9075
     - 3.802

A 2 x 2 array cannot be common-centroid and swap its nets under a half turn
at once, so the wiring of mimcc_s is not equal. Its extracted wiring to vss
is 36.77 fF on C1 and 36.33 fF on C2, which is a systematic ratio error of
about +0.09 %. Wiring adds about 6.4 % to each capacitor of mimcc_m in the
extraction.

4. Guard rings
==============

ingle/primitives/ring.py wraps any cell in a closed tap ring. ring_p is a
P-substrate ring of p-tap on vss, and ring_n an N-well ring of n-tap on vdd
whose N-well also covers the wrapped PMOS cell. On each side the ring's inner
edge sits at the least distance from the wrapped cell's shapes that the
spacing rules between the ring's layers and the cell's layers allow. The tap
is 0.41 um wide, and its met1 is strapped to both ends of the cell's body
rail. Each ring cell has the ports of the cell it wraps.

The ring cells are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Wraps
     - Size (um)
     - Area (um2)
   * - ring_p_s
     - diffpair_s
     - 14.11 x 7.82
     - 110.3
   * - ring_p_m
     - diffpair_m
     - 16.95 x 7.82
     - 132.5
   * - ring_p_l
     - diffpair_l
     - 28.31 x 7.82
     - 221.2
   * - ring_n_s
     - mirror_p_s
     - 17.38 x 6.54
     - 113.8
   * - ring_n_m
     - mirror_p_m
     - 36.74 x 7.00
     - 257.4
   * - ring_n_l
     - mirror_p_l
     - 36.74 x 7.46
     - 274.3

Guard rings do not change an extraction, so LVS cannot see a missing ring or
strap. The enclosure check (ingle/checks/rings.py, ``make check-rings``, run
by ``make test``) reads a built GDS with klayout.db. A pair is an NMOS
diffusion that holds poly. A pair passes when a merged tap polygon has a hole
that holds its whole diffusion, reaches no more than 3.5 um beyond it on any
side and holds no other NMOS diffusion with poly. The distance limit keeps a
ring around a whole block from counting as the pair's own (finding R8 of the
design review). The second condition fails two pairs drawn in one ring,
because Ingle architecture, section 4.3 asks for a ring for each pair. A
diffusion with poly inside a nested ring in the same hole counts as well.
Each verdict names its diffusions by their boxes in um, and a failing verdict
also names the other diffusions in the ring.

The check is limited and grouped by the options in the following table. Each
box is given as X0,Y0,X1,Y1 in um, and each option can be repeated.

.. list-table::
   :header-rows: 1

   * - Option
     - Effect
   * - ``--region``
     - Only the NMOS diffusions with poly inside the box are judged, each
       clipped to the box as a pair of its own. Without it every such
       diffusion is judged. Diffusions outside every region still count when
       they share a ring with a judged pair.
   * - ``--group``
     - The NMOS diffusions with poly inside the box, each clipped to it, form
       one matched group such as the common-centroid quad of transconductor 2
       (finding R18 of the design review). The group passes when one hole
       holds all of them, reaches no more than the limit beyond their
       bounding box and holds no other NMOS diffusion with poly. A group is
       judged whether or not a region holds it.
   * - ``--reach``
     - The distance limit in um (3.5 by default).

A box whose first value is negative is written with an equals sign
(``--group=-1,0,4,3``). A missing or unreadable GDS, a layout with no pair, a
garbled box, a region or group that holds no gate, a diffusion in two groups
and any case the check cannot decide fail.

In ``make check-rings`` at the commit of section 8 each ring_p cell passed,
with the inner edge 0.630 um from the diffusion on the left and right,
1.730 um below and 3.015 um above, where the pair's met2 tracks lie inside the
ring. tests/test_rings.py covers the limit at 3.495, 3.500 and 3.505 um, a
ring with a gap (a patch to a copy of the generator, and a cut in a copy of
the GDS), and a pair in two nested rings whose inner ring is deleted by a
patch to a copy of the generator. That patch deletes only the inner ring's
tap, because a ring deleted whole lets the outer ring move in to where the
inner one was, where it is the pair's own ring. The margin under the limit is
0.485 um, so a block ring drawn within 3.5 um of a pair on every side would
pass as its own. The tests also draw two 1.5 um by 2 um diffusions with poly
0.3 um apart in one ring, which fail as two pairs and pass as one group, a
group with a third diffusion in its ring and a group split over two rings,
which fail, and two pairs in rings of their own, which pass. Each of these is
drawn in both orders.

5. Common-centroid quad
=======================

quad_s, quad_m and quad_l hold the loop half and the output half of
transconductor 2 as four NMOS halves on one diffusion over one tail (s), with
shared dummies (Ingle architecture, section 4.3). The halves are listed in
the following table.

.. list-table::
   :header-rows: 1

   * - Half
     - Drain
     - Gate
     - Role
   * - A
     - d1
     - g1
     - loop pair
   * - B
     - d2
     - g2
     - loop pair
   * - C
     - d3
     - g1
     - output pair
   * - D
     - d4
     - g2
     - output pair

Each unit is two fingers around its drain, and neighbouring units share a
source column on the tail. Whole pairs of units of every half are placed as a
palindrome, taken in the turn A, B, C, D, so that every half with an even
unit count has the centroid of the row. An odd unit of a half is placed in
the middle of the row, with A and B innermost and C and D beyond them. The
finger at each end is a dummy whose gate and both columns lie on the tail,
which LVS drops. The gates are contacted on bars below the diffusion and run
on two met2 tracks between the diffusion and the tap rail (g1 above g2). The
drains and the tail rise to five met2 tracks above the diffusion, ordered d3,
d1, s, d2, d4 from the bottom. d1 and d2 therefore each lie between the tail
and an output drain, and d3 and d4 each between a loop drain and the edge of
the cell.

The quad cells are listed in the following table (finger W = 0.42 um,
L = 2 um, ports d1 d2 d3 d4 g1 g2 s vss). The unit order excludes the tail
dummy at each end.

.. list-table::
   :header-rows: 1

   * - Cell
     - Fingers per half
     - Unit order from the left
     - Size (um)
     - Area (um2)
   * - quad_s
     - 2
     - C A B D
     - 24.870 x 5.375
     - 133.68
   * - quad_m
     - 4
     - A B C D D C B A
     - 44.230 x 5.375
     - 237.74
   * - quad_l
     - 8
     - A B C D A B C D D C B A D C B A
     - 82.950 x 5.375
     - 445.86

At two fingers per half each half is one unit, and no palindrome exists.
quad_s therefore keeps the centroid of each pair and not of each half. A and
B lie half a unit either side of the centre, and C and D one and a half
units. The generator (quad.strip in ingle/primitives/quad.py) takes the
finger count of each half and the net names from its caller, so that the
DO-CDTA layout draws the quad on its own nets. With the loop pair halved by
the start-up fault (2, 2, 4 and 4 fingers) the units are C D A B D C. C and D
then keep the centroid of the row, and A and B lie half a unit either side of
it. An odd finger count, a missing half or net and a count that is not a
positive whole number raise GeometryError.

A P-substrate ring around the quad is drawn by the DO-CDTA layout. Its inner
edge lies 0.630 um from the diffusion on the left and right, 2.510 um below
and 3.015 um above at all three sizes, which is within the 3.5 um reach of
the ring check. These distances are those of the ring generator of
section 4 around each quad cell, which tests/test_quad.py asserts
(``.venv/bin/python -m pytest -q tests/test_quad.py`` passed at commit
c02aeb8).

The drains of the extracted quads are listed in the following table. They
were read by ``python -m ingle.measure.parasitics`` from the netlists that
``signoff run signoff/primitives.toml`` extracted at commit 2f57640 (the run
named at the end of section 6).

.. list-table::
   :header-rows: 1

   * - Cell
     - d1 junction (um2, um)
     - d2 junction (um2, um)
     - d1 wiring (fF)
     - d2 wiring (fF)
   * - quad_s
     - 0.176, 1.68
     - 0.176, 1.68
     - 5.906
     - 5.723
   * - quad_m
     - 0.353, 3.36
     - 0.353, 3.36
     - 10.526
     - 10.312
   * - quad_l
     - 0.706, 6.72
     - 0.706, 6.72
     - 19.763
     - 19.486

6. Gate-capacitor decaps
========================

decap_s, decap_m and decap_l are NMOS gate capacitors from g to vss on one
diffusion over the tap. All source and drain columns lie on the vss rail,
and the gates are contacted on bars above the diffusion and rise to one met2
track g. The finger at each end is a dummy whose gate is tied to the rail in
li1, and it lies wholly on vss, which LVS drops. The Vref decap of the
DO-CDTA (24 fingers of 5 um by 5 um) is two strips of 12 fingers, the size of
decap_l. The generator (decap.strip in ingle/primitives/decap.py) also takes
the gate net, the rail and the kind, and a finger count that is not a
positive whole number raises GeometryError.

The decap cells are listed in the following table (finger W = 5 um,
L = 5 um, ports g vss). The gate area is the drawn W times L of all signal
fingers.

.. list-table::
   :header-rows: 1

   * - Cell
     - Fingers
     - Gate area (um2)
     - Size (um)
     - Area (um2)
   * - decap_s
     - 2
     - 50
     - 22.350 x 7.335
     - 163.94
   * - decap_m
     - 6
     - 150
     - 44.030 x 7.335
     - 322.96
   * - decap_l
     - 12
     - 300
     - 76.550 x 7.335
     - 561.49

Each size of the quad and the decap is one description entry (fingers, W
and L in nm). An unknown size, an entry that is not three positive whole
numbers, a finger width under the kit's 0.42 um and, for the quad, an odd
finger count per half raise GeometryError in both the layout and the
schematic.

The quad and decap figures of sections 5 and 6 were made by ``signoff run
signoff/primitives.toml -v -j 2`` at commit 2f57640, held to two cores, and
the sizes were read from the same build with klayout.db. The quad and
decap cells were clean in KLayout and Magic DRC and in LVS, and the run
ended SIGNOFF PASS.

7. Cascoded mirrors
===================

cascode_s, cascode_m and cascode_l are NMOS current mirrors with cascoded
branches, as used by transconductor 1 and the current differencing unit of
the DO-CDTA. Each branch has a bottom device whose source is on vss and whose
gate is on in. A plain branch ends at the bottom device's drain. In a
cascoded branch the bottom device's drain is an inner node (the port's name
with _mid, such as out1_mid), and a cascode device whose gate is on casc
connects that node to the port. A diode reference ties the drain of its
bottom device to in. A cascoded reference is a diode across both of its
devices, because the bottom device's gate is on in, the drain of its cascode,
as in the current differencing unit. Every device is one finger with its
body on vss. The bottom fingers are 2.85 um wide and 1.85 um long, and the
cascode fingers 2.7 um wide and 0.5 um long.

The cells are listed in the following table. The area is the signoff figure
(area_um2) of the run at the end of this section.

.. list-table::
   :header-rows: 1

   * - Cell
     - Reference
     - Outputs
     - Ports
     - Area (um2)
   * - cascode_s
     - diode
     - out1 cascoded
     - in out1 casc vss
     - 94.29
   * - cascode_m
     - diode
     - out1 plain, out2 and out3 cascoded
     - in out1 out2 out3 casc vss
     - 221.59
   * - cascode_l
     - cascoded
     - out1, out2 and out3 cascoded
     - in out1 out2 out3 casc vss
     - 256.87

Each cell is two strips of NMOS diffusions, stacked 1 um apart. The bottom
strip holds the bottom devices, two to a diffusion with a dummy on the vss
rail between their source columns, and each drain at an end of its
diffusion, so that no dummy loads a branch. An odd last device is drawn with
the rail dummy beside its source. The cascode strip above holds one
diffusion for each cascode, with a dummy shorted to the inner node (drain,
gate and source on one net, which LVS drops), the source column, the cascode
gate and the drain column at the end of the diffusion. Its tap rail is vss as well,
because its tap is the substrate too. Both strips draw the branches from the
left in the same order, which puts the reference near the middle (out1, in,
out2, out3, and in, out1 in cascode_s). Each strip has one met2 track above
its diffusions for each of its nets, drawn over the risers of that net, and
spines may meet the tracks of both strips anywhere over the width of the
wider strip.

The strips are joined by one met3 spine for each port and for each net that
is used in both strips. A spine is 0.4 um wide, and the spines are placed
0.7 um apart from the left. Each spine has a via2 on every track of its net
and a via1 and via2 stack on every tap rail of its net. The nets whose
tracks share the narrowest span take their places first, each at the free
place nearest the middle of its tracks, and a track that ends short of its
spine is drawn on to it. Every port's spine
runs down to the bottom edge of the cell, where it carries the port's met3
pin. The pins of the strips are removed, and the met3 pins are therefore the
only labels of a cell.

netlist/primitives.py types out each schematic from the description in
ingle/primitives/cascode.py (the kind of the reference and of each output,
and the two finger sizes), with one line for each finger and none for the
shorted dummies. tests/test_cascode.py compares the devices that both strips
draw with that description.

All three cells were clean in KLayout and Magic DRC, in LVS and in
extraction in ``signoff run signoff/primitives.toml`` at commit 62d0535 (in
``bash .ci/run`` on a clean clone, held to six cores), which ended SIGNOFF
PASS and gave the areas of the table. No bench of the library measures the
cascoded mirrors.

8. Measured figures
===================

The figures below were made by ``signoff run signoff/primitives.toml`` at
commit 28e6618 (through ``bash .ci/run`` on a clean clone, held to two cores), on the netlists
that Magic extracted from the layouts (wire capacitance, no wire resistance).
Every cell is clean in KLayout and Magic DRC and in LVS. The pair offset
bench holds both drains at 0.4 V below the supply, biases the medium pair with
a 5 uA tail at a 1.0 V common mode, and reads the differential gate voltage
at which both drain currents are equal. The mirror bench feeds 10 uA into
each reference unit and holds every output at half the supply. The MiM bench
reads the capacitance of C1 and C2 of the medium array from an .ac at one
frequency.

The figures are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - pair.offset_mv, mean - 3 sigma to mean + 3 sigma of 40 samples
     - -6.29 to 6.43
     - -6.29 to 6.44
     - -6.30 to 6.45
     - -10 to 10
   * - mirror.copy_err_pct, NMOS copies
     - +0.76
     - +0.00
     - +1.39
     - -2 to 2 (stretch)
   * - mirror.copy_err_pct, PMOS copies
     - -0.55
     - -0.74
     - -0.33
     - -2 to 2 (stretch)
   * - mimcc.ratio_err_pct, mean - 3 sigma to mean + 3 sigma of 40 samples
     - -0.062 to +0.054
     - -0.062 to +0.054
     - -0.062 to +0.054
     - -0.5 to 0.5 (stretch)

The copy error has the sign of the drain voltage difference. The NMOS
reference diode sits below half the supply and its copies see more drain
voltage, and the PMOS diode drop exceeds half the supply and its copies see
less. All copies of one polarity give the same error, because the bench holds
every output at one voltage and feeds each reference unit the same current.
The MiM figure is nearly the same at the three corners because signoff draws
the same seeds at each, and only the unit's size term changes.

The drain capacitances of the extracted pairs (``make pair-caps`` at the
commit above) are listed in the following table. The junction is the sum of
the drain and source area and perimeter that Magic gives the devices on the
net, and the wiring is the sum of its wire capacitors to all other nets.

.. list-table::
   :header-rows: 1

   * - Cell
     - d1 junction (um2, um)
     - d2 junction (um2, um)
     - d1 wiring (fF)
     - d2 wiring (fF)
   * - diffpair_s
     - 1.680, 9.68
     - 1.680, 9.68
     - 4.154
     - 4.297
   * - diffpair_m
     - 1.680, 9.68
     - 1.680, 9.68
     - 5.016
     - 5.198
   * - diffpair_l
     - 3.360, 19.36
     - 3.360, 19.36
     - 9.273
     - 9.637

The junctions are equal and agree with the drawn columns (each 0.42 um by
2 um), which tests/test_parasitics.py checks against an extracted diffpair_s.
d2 carries 3 to 4 % more wiring than d1, because its riser crosses the d1
track.

9. Figures against hand estimates
=================================

The kit's mismatch model gives each finger a threshold shift of
3.356 mV / sqrt(W L) with W and L in um, times the kit's size factors
(1.056 for L = 1 um, 1.0875 for W = 2 um and 1.027 for the area). One finger of
the pair therefore has a sigma of 2.80 mV. Four fingers per side average to
1.40 mV, and the difference of two sides gives 1.98 mV, or 5.9 mV at three
sigma. The 40-sample figure above (about 6.4 mV at three sigma about a mean of
+0.07 mV) lies 7 % above the estimate, which is within the 11 % sampling
error of a sigma taken from 40 samples. The figure is nearly the same at all
three corners because the kit's mismatch model for this device shifts the
threshold alone, and with equal drain voltages the offset is then the
threshold difference at any bias.

The kit gives one MiM unit a sigma of sw_mm_cmim / sqrt(wc lc) with
sw_mm_cmim = 4.7e-3 um, where the side wc is the drawn 10.75 um grown by
0.15 um at the nominal capacitor corner. That is 0.0431 % per unit, and the
ratio of two capacitors of 8 units has a sigma of 0.0431 % times sqrt(2 / 8),
which is 0.0216 %. The 40 samples of the run above give 0.0193 %, or 0.89 of
the estimate. About 6.4 % of each extracted capacitor is wiring, which
carries no mismatch, and with it the estimate becomes 0.0202 %, to which the
samples come to 0.955. tests/test_mimcc.py compares the estimate with 40
copies of the mimcc_m schematic in one ngspice run at tt.
