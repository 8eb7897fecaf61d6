.. ---------------------------------------------------------------------------
.. tools.rst: where the project leaves laygo2, and why
.. ---------------------------------------------------------------------------

==========
Tool usage
==========

1. laygo2 and its substitutes
=============================

Every layout is built as a laygo2 design. The transistor row, tap strip,
guard ring, MiM unit, mcon and via1 are laygo2 user-defined templates. Rows
are placed on a laygo2 placement grid of one poly pitch per column, and MiM
units on one of one unit pitch per column and row. The met1 risers and met2
tracks of a row are drawn on a laygo2 routing grid with the via1 template in
its via map, and the met4 stubs, trunks, buses and pins of a MiM array on a
met4 routing grid. Magic draws nothing; signoff runs it for DRC and
extraction. The cases below are done with other tools or outside the grids.
Each is listed with its reason.

.. list-table:: Jobs done outside laygo2
   :header-rows: 1

   * - Job
     - Tool
     - Reason
   * - Writing GDS (ingle/tech/gds.py)
     - klayout.db
     - laygo2 0.6.9 exports GDS through gdspy, which the project does not
       install, and its exporter writes every pin label on layer 0. SKY130
       needs the label on the pin purpose of its metal (met1 on 68/16, met2
       on 69/16) for Magic to read it as a port. The writer flattens each
       design, merges each layer and writes the label on the pin purpose.
   * - Reading design rules
     - Python tomllib
     - laygo2 has no rule deck. The generators read ingle/tech/rules.toml,
       whose keys are the rule names of the SkyWater periphery rules.
   * - Short wires that leave the routing grid (a source column down to the
       tap rail, a dummy gate's li1 down to the tap)
     - laygo2 Rect objects placed directly
     - The tap rail and the bottom contact bars do not lie on met2 tracks of
       the routing grid, so these wires are added as plain rectangles.
   * - The met3 bottom-plate sheet of a MiM array and its vss pin
     - laygo2 Rect and Pin objects placed directly
     - The sheet is one plate under every unit, not a wire of fixed width on
       a routing grid.
   * - Placing a guard ring around a cell
     - own Python on the cell's flattened shapes
     - The ring's inner edge is set from the spacing rules between the ring's
       layers and every layer of the wrapped cell, which needs the cell's
       shapes by layer. The wrapped cell itself is placed unchanged as a
       laygo2 virtual instance, and the straps from the ring to the cell's
       body rail are laygo2 Rect objects.
   * - The met2 tracks of a strip (ingle/primitives/strip.py), which run
       only over the risers of their net
     - laygo2 Rect and Pin objects placed directly
     - A strip holds diffusions of several finger lengths side by side, so
       its risers lie on one routing grid per diffusion (as in a row), and a
       track that joins them spans several grids.
   * - The met3 spines, via2 and rail via stacks that join the strips of a
       stack (ingle/primitives/stack.py)
     - laygo2 Rect, Pin and user-defined via templates placed directly
     - The x of each spine is chosen per net from the span of the tracks it
       meets, and the y of each via from the track or rail that it lands on,
       so the places do not form a fixed grid.
   * - The met3 jumpers, tongues, drops and pin stubs, the via3 and the net
       labels of the oscillator's top cell (ingle/cells/capacitors.py,
       ingle/cells/qosc.py)
     - laygo2 Rect, Pin and Text objects and a user-defined via3 template
       placed directly
     - The met4 routing grids of the array and the channel carry no via,
       and the met3 wires cross their tracks at places set by the DO-CDTA's
       pins. The labels name nets without making them ports, which a laygo2
       pin would do.
   * - Net labels on the label purpose of a metal (ingle/tech/gds.py)
     - klayout.db
     - The writer puts each laygo2 Text as a lone label on the label purpose
       of its metal (met3 on 70/5, met4 on 71/5), which Magic reads as a net
       name and not as a port.
   * - The DO-CDTA placed in the oscillator without its pins
     - own Python copy of the laygo2 virtual instances
     - The DO-CDTA's pins and the labels of its strips would name the
       oscillator's nets by DO-CDTA port names (z1, x1b), so the copy leaves
       every Pin object out.
   * - The hand figure of the node capacitances (ingle/measure/nodecaps.py)
     - klayout.db
     - Region operations (merge, boolean, separation check with projection)
       on the generator's shapes give each node's area over the bottom
       plate, its free edge length and the met4 that faces it.
   * - Clearance of the ring straps, and the ring enclosure check
     - klayout.db
     - Region operations (merge, holes, interaction) on the built GDS. The
       clearance test draws nothing, and the check (ingle/checks/rings.py)
       reads the GDS that make writes.
