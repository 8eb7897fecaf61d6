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
this document were made at commit 16d1468 unless a section names another
run.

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
     - 3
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
outline is 81.325 um by 132.110 um and its area is 10744 um2 (signoff
figure do_cdta.area_um2 of the run in section 4).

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
     - mirror.singles: two devices to a diffusion around a shared source on
       the rail, a dummy shorted to each drain at the ends
   * - Cascodes
     - cascode.segments: one diffusion per cascode with a dummy shorted to
       each of its columns
   * - Vref decap
     - decap.strip: two strips of 12 gate capacitors with DUMMY ends on vss

A dummy is either wholly on the rail (a DUMMY finger) or shorted (gate and
both columns on one net). LVS drops both, so the schematic holds no dummy
lines. Four places fall short of an exact common centroid. The fold sources
fa1 and fb1 have five units each, so each has one unit at one of the two
middle places of its strip, and their centroids lie a fifth of a unit pitch
either side of the middle. The input sources n and p have 11 fingers each,
so each has one finger at an end of its strip (n on the left, p on the
right), without a dummy beyond its drain but with a dummy shorted to it.
The one-finger mirrors cannot share a centroid, and each of their devices
has the same neighbours (a shorted dummy at its drain and a device or
DUMMY at its source).

4. Sign-off and ring check
==========================

``signoff run signoff/qosc.toml`` at commit 16d1468 passed do_cdta in drc
(KLayout deck and Magic), in lvs (241 devices and 13 ports match) and in pex
(1190 fF of wiring). The oscillator's top cell is not drawn yet, and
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
