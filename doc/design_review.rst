.. ---------------------------------------------------------------------------
.. design_review.rst: design review findings and what covers them
.. ---------------------------------------------------------------------------

=============
Design review
=============

1. Findings of the first review
===============================

Ingle architecture was changed after the findings R1 to R9 of its first
design review (Design review of the architecture). The fix of each finding is
now part of the architecture, in the section that the fix column names. At
present the project contains the technology, the six primitives with the
ring enclosure check (Layout primitives), the DO-CDTA sizing with its report
(Sizing report), the DO-CDTA and oscillator schematics with the loop model of
their mirror poles, the DO-CDTA and oscillator layout with its extraction
(DO-CDTA and oscillator layout), and the start-up, tran and tune benches on
the schematic and after extraction (Bench report). The schematic tests of R1
and the hand against operating-point tests of R2, R3 and R9 are built, in
tests/test_schematic.py.
Where a test or run is not built yet, the table names the step of the build
order (Ingle architecture, section 8) that brings it.

The findings, their fixes and their covering tests are listed in the following
table. Section numbers in the fix column refer to Ingle architecture.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the p input copied once into an NMOS sink and the n input copied
       into a PMOS source, each z node receives In - Ip. The oscillator then
       latches to a rail and the all-pass filter has a right-half-plane pole.
     - High
     - The p input is mirrored twice so that a PMOS copy sources into z, and
       the n input is mirrored once into an NMOS sink (section 3.1).
     - Built for the oscillator: its operating point and pole pair at tt (a
       complex pair in the right half plane near the hand frequency), the
       pair moving to the left half plane with the gm2 pair halved, and a
       1 uA step into p with n held that raises V1 at the rate of the step
       over the node 1 capacitance (Sizing report, sections 5 and 9). The
       ngspice .pz of the oscillator does not converge and stays a listed
       miss, and the pole pair is taken from the loop admittance. The
       all-pass part comes with the all-pass filter (step 8).
   * - R2
     - In moderate inversion a W ratio of 1.32 gave gm2/gm1 = 1.12 instead of
       1.15 at nominal bias and 1.07 at a quarter of it. The output
       conductance of short copies took most of the rest, ff_hot at 1.62 V
       did not oscillate with 0.5 um copies, and copy sigmas of 3.5 to 11 %
       left about three quarters of the samples starting against the 95 %
       required.
     - High
     - The sizing code budgets the net excess eps with G1, G2 and the node
       capacitance ratio, takes sigma(eps) from device areas and holds eps at
       4 % plus 1.65 sigma at the worst corner and tuning end. Copies have
       1 % sigma and an L of 2 um or more, or are cascoded, and part of the
       excess is a tail ratio (section 3.2). Section 3.2 now asks 4 % plus
       2.33 sigma, and finding R20 added a 300-sample start-up share.
     - The sizing table against ngspice operating points at every corner and
       both tuning ends is built (Sizing report, sections 4 and 5). The
       eps_eq window that the sizing code checks is missed and listed. The
       40-sample start-up bench at 1.62 V at every corner and the tune bench
       at both ends run through signoff on the schematic (Bench report,
       section 4), where the start-up share at ss_cold was 0.925 against the
       specification's 0.95 with the first unit of 10.75 um (commit
       3f07cb4). After extraction every sample starts (finding R20). Corner
       closure comes with step 7.
   * - R3
     - The io1 output carries G2 V2 beside the C2 current and departs from
       quadrature by atan(G2 / (w C2)), which is 3.3 to 3.9 degrees with
       0.5 um copies before mismatch. A gain error between small z copies
       adds 2.6 to 4.3 degrees of sigma.
     - High
     - The sizing code holds G2 at 0.02 w C2 or less at ff_hot and 1.62 V,
       with long or cascoded copies at nodes 1 and 2 and in the io1 path and
       the largest area on the z copies (section 3.2).
     - G2 / (w C2) from the operating point is 0.00575 at ff_hot and
       1.62 V, against 0.02 (Sizing report, section 4, ``make sizing`` at
       commit b24f49f). The tran bench measures tran.phase_dev_deg at every
       corner at 1.62 V through signoff on the schematic (Bench report,
       section 4), and tests/test_benches.py compares its phase error with
       the loop model and its amplitude ratio with (j w C2t + G2) / gm2 at
       tt. Its rows also run after extraction (Bench report, section 5).
   * - R4
     - With eps near 12 % only pair compression limited the amplitude. Node 2
       reached 0.16 V peak against the 0.15 V saturation limit at ss_cold,
       THD was 9 to 11 %, the frequency fell 12.7 % below eq. (9), and the
       zero-crossing and fundamental phases differed by 4 to 7 degrees. The p
       input current reached the Ib0 that the architecture then set (5 uA).
     - Medium
     - eps at nominal is set near 8 to 10 %, C and gm are centred on the
       simulated large-signal frequency, the phase error is taken from fitted
       fundamentals with zero crossings as a cross-check, and Ib0 is at least
       1.5 times the measured peak input current (sections 3.1, 3.2 and 5.2).
     - The measurement test on a known distorted sine pair whose two phase
       methods disagree by the expected amount is built (tests/test_waves.py),
       and the sizing transients print the Ib0 margin over the peak input
       current (Sizing report, section 6). The tran bench prints the node 1
       and node 2 peaks, the fitted and zero-crossing phases and THD at
       every corner through signoff (Bench report, section 4), and THD is
       compared with ngspice's fourier command in tests/test_benches.py.
   * - R5
     - A 73-transistor stand-in took 28 s on one core for 80 us with a 10 ns
       noise step. About 250 start-up runs then needed 58 minutes on two
       cores against 60 minutes for all of CI.
     - High
     - A start-up bench of about 60 cycles with a noise step near
       1/(20 f0) carries the Monte Carlo rows, a longer tran bench runs at
       nominal only, and one start-up run is budgeted at 12 s including model
       loading (sections 3.4, 5.2 and 5.5).
     - make bench-time, which times one start-up run at ss_cold on one core,
       and the budget table of the Bench report, section 8, refreshed from
       it. On the extracted oscillator the noise step is 1/(10 f0), which
       halves the start-up run time and keeps every row's figure (same
       section).
   * - R6
     - Below the nominal bias the pairs enter moderate inversion. The gm ratio
       then departs from sqrt(I2/I1) by 38 % from 0.625 to 2.5 uA and by 14 %
       from 1.25 to 2.5 uA, and test currents in the lower half of the range
       fail the specification's bias_scaling limit of 10 %.
     - Medium
     - The scale bench uses the nominal bias of the all-pass filter and twice
       that bias. The study reports the error over the whole range and lists
       the lower region as a limit of eq. (2) (section 5.2).
     - The scale bench at both currents at every corner after extraction. Not
       built yet. It comes with the all-pass filter (step 8).
   * - R7
     - A fault that patches only the sizes and the netlist leaves the
       extracted layout at full width, and the start-up row still passes.
       Halving a 0.66 um finger gives 0.33 um, below the smallest model bin,
       and ngspice stops on a missing model instead of failing the row.
     - Medium
     - The fault halves the finger count with the finger W kept at 0.42 um or
       more, and its build is make so that the layout is remade
       (section 5.3).
     - The fault halves the fingers of the loop pair (4 to 2 at 0.84 um) in
       design/do_cdta.toml, and make re-renders the netlists and benches and
       rebuilds the layout, so that the halved pair is extracted. signoff
       judges it after extraction and catches it by startup_yield, which is 0
       in every sample at every corner (Bench report, section 7).
       tests/test_fault.py applies the patch and runs the start-up bench on
       the schematic once per corner.
   * - R8
     - A check that asks only for some closed tap ring around a pair still
       passes when the pair ring is deleted and a block-level ring remains.
     - Medium
     - The check requires a ring of the pair itself whose inner edge lies
       within a set distance of the pair diffusion (section 4.3).
     - The check is built (ingle/checks/rings.py, make check-rings, run by
       make test) with a limit of 3.5 um. tests/test_rings.py builds a pair
       in two nested rings and deletes the inner ring's tap by a patch to a
       copy of the generator, and the check then fails while the outer ring
       stays (Layout primitives, section 4). A ring that also holds another
       gated NMOS diffusion is not a ring of its own, and tests/test_rings.py
       holds two pairs in one ring, which fail. The fault on the oscillator
       layout comes with the DO-CDTA and oscillator layout (step 6).
   * - R9
     - The bias input, replica tail and PMOS references take 5 to 6 I0
       instead of 3 I0, and copies run about 6 % high from their larger Vds.
       The total at 1 MHz is about 75 uA, and the 2 MHz end draws about
       250 uA.
     - Low
     - The supply budget is recounted, the supply row is read at the 1 MHz
       bias, and the tune bench prints the supply current at both ends
       (sections 2 and 3.2).
     - The hand supply current against the operating point at every corner
       and both tuning ends is built (Sizing report, section 5). tran.idd_ua
       at every corner and the supply current of the tune bench at both ends
       are measured through signoff on the schematic (Bench report,
       section 4).

2. Cases of the second review
=============================

A second review of the architecture, made before the second round of its
design review, raised three cases. Each held for the architecture as it then
stood. Case 1 was simulated on a lone mirror (section 6). Cases 2 and 3
concern benches, and each is answered by a rule that the bench follows
(sections 2.2 and 2.3). The all-pass benches of case 2 are not built yet. The
tune bench of case 3 is built.

The cases and their status are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Case
     - Failing case
     - Status
   * - 1
     - A mirror pole delays every copy, and the architecture then left this
       delay out of the phase and start-up budgets. With 1 % copies the delay
       of the io2 output alone can exceed the phase_error limit, and the lag
       in the loop copies adds negative damping on top of the budgeted eps.
     - Holds. The simulation of section 6 gives a lag of 13.4 degrees on a
       direct copy and 16.8 degrees on an inverted copy at 1 MHz for 1 %
       copies, which is more than the case estimates. The architecture was
       changed for it (Ingle architecture, section 3.5), and the findings of
       the second round (section 3) cover the change. The loop model of the
       Sizing report, section 5, carries every mirror pole into eps_eq and
       the phase error.
   * - 2
     - An all-pass output has flat gain, so the pole is naturally read where
       the output phase crosses 90 degrees. Read that way, phase_at_pole
       returns 90 degrees for any filter, including one whose mirror delay
       leaves 80 degrees at gm1 / C1, and the row cannot fail. The scale
       bench invites the same reading.
     - Not built yet, and listed as pending. The rule of section 2.2 applies
       to the ac and scale benches of the all-pass filter.
   * - 3
     - The tune bench reads a frequency at each tuning end without testing
       that the loop oscillates. A damped loop driven by the trnoise source
       rings near its natural frequency, the fit returns that frequency, and
       tune_low or tune_high passes for an oscillator that does not run.
     - The tune bench follows the rule of section 2.3 (ingle/measure/bench.py,
       the started test of ingle/measure/envelope.py). tests/test_bench.py
       holds a case in which one end has not started and prints no frequency
       or phase. Both ends started at tt on the schematic (Bench report,
       section 4).

2.1 Rule for the DO-CDTA sizing
-------------------------------

The sizing code computes the pole of each mirror node from the operating
point, with the node capacitance taken as the gates of the diode and of all
its copies plus the drain capacitance of the devices on the node. Each
mirror pole enters the eps budget and the phase budget (beside
atan(G2 / (w C2))) at all corners and at both tuning ends. Copy area,
overdrive and branch current are chosen together against the phase_error,
amp_ratio, startup_yield and supply_current limits of the specification
before layout starts. The mirror poles of the sized branches are compared
once with an ngspice .ac, as section 6 does for a lone mirror.

2.2 Rule for the all-pass ac and scale benches
----------------------------------------------

The pole frequency of the all-pass filter is gm1 / (2 pi C1t). gm1 is taken
from the operating point of transconductor 1 and C1t is the total node 1
capacitance (C1 plus the extracted terminal and wiring capacitance), both at
the corner of the run. phase_at_pole is the output phase read at that
frequency. The pole is not taken from the output phase or from the frequency
at which it crosses 90 degrees. The scale bench takes the pole at each of its
two bias currents in the same way.

2.3 Rule for the tune bench
---------------------------

The tune bench applies the started test of the start-up bench at the lowest
and at the highest IBIAS. Both outputs must reach the set fraction of the
expected amplitude in the last ten cycles and must have grown or held
against the ten cycles before. When the test is not met at an end, the bench
prints no frequency or phase figure for that end, and tune_low or tune_high
stays unmet.

3. Findings of the second round
===============================

The change of the architecture for mirror poles (Ingle architecture,
section 3.5) brought the findings R10 to R14 (Design review of the
architecture, second round). Each is covered by the loop model of the Sizing
report, section 5 (``make loop``, ingle/design/model.py), its comparisons with
the schematic and tests/test_model.py, as the following table lists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - A small io2 copy on the same diode node as the x2a loop copy is no
       faster than that node, so io2 carries the loop lag into the phase
       error.
     - High
     - Transconductor 2 holds a loop half and an output half on one tail,
       and io2 is copied from the output half's own fold and inversion
       nodes, which carry no other copy. Loop copies are sized near 2.5 to
       3 % sigma, and the supply is recounted for the new branches.
     - The loop model table at every corner and both tuning ends, with every
       node's pole from its real load, and its comparisons with the
       schematic (all poles of the linearised schematic within 5 % and 0.03,
       the io1 - io2 phase of the damped case within 0.5 degrees). The supply
       of every loop run is in the targets (Sizing report, section 4).
       tests/test_model.py compares the model with the schematic poles at
       tt. tran.idd_ua is measured through signoff on the schematic at
       every corner (Bench report, section 4).
   * - R11
     - Halving the W of the gm2 pair at its own tail current removes far less
       than half of gm2, so a loop with a large lag still oscillates with the
       start-up fault.
     - High
     - The halved case runs at the halved pair's own operating point. The
       loop half shares its tail with the output half, so halving its
       fingers also moves tail current to the output half.
     - The halved column of the loop model at every corner and tuning end,
       from its own ngspice operating point and pole pair (Sizing report,
       section 5), and the halved pole pair against all poles of the
       schematic at tt and ss_cold. At ss_cold the halved eps_eq lies 0.025
       from the schematic, within 0.03 (``make sizing`` at commit b24f49f).
       The start-up fault is a [[fault]] of signoff/qosc.toml. After
       extraction startup_yield passes without it, and signoff catches the
       fault, whose 120 samples give started = 0 (Bench report, section 7).
   * - R12
     - The p path lag enters the all-pass output with nothing to cancel it,
       and the phase at the pole falls short of 85 to 95 degrees.
     - High
     - The model carries the all-pass connection, and its C1 is chosen from
       the model.
     - The all-pass column of the loop model and a schematic .ac of the
       all-pass connection at ss_cold and ff_hot, within 1 degree of the
       model (Sizing report, section 5). The model gives 82.7 to 84.5
       degrees at every corner and tuning end (``make sizing`` at commit
       b24f49f), under the target of 88, because the copy gains of x1a, x1c
       and the p path set the phase at gm1 / C1t (finding R21). The miss is
       listed.
       The ac bench after extraction comes with the all-pass filter (step 8).
   * - R13
     - The phase budget counted the mismatch of the repeated copies, which the
       binding row does not measure.
     - Medium
     - The nominal phase error is held within 1.5 degrees, and the mismatch
       part is left to the stretch Monte Carlo row.
     - The model phase error at every corner and tuning end and the transient
       phase error at 1.62 V at every corner (Sizing report, sections 4 and
       7), and tran.phase_dev_deg at every corner at 1.62 V through signoff.
       The transient phase error on the schematic reaches +1.53 degrees at
       ff_hot and 1.62 V, over the 1.5 degrees, and the miss is listed
       (``make sizing`` at commit b24f49f). After extraction every sample
       starts, and the stretch row phase_error_mc (the mean plus three sigma
       of startup.phase_dev_deg) misses 3 degrees at every corner and is
       listed (finding R22).
   * - R14
     - A single-pole model left out the input diode of the p path, served all
       outputs with one transfer and missed the excess phase of long devices.
     - Low
     - A pole per diode node from its real load, both poles of the p path
       (the p input diode and the p inversion), a transfer per copy, and each
       copy's shape fitted from an .ac of its node.
     - The fitted shapes and node poles (Sizing report, section 5), one fitted
       transfer against a node bench at another corner within 0.2 degrees,
       and tests/test_model.py, whose cases check a p path pole against an n
       path pole, the bench gain of each copy against the operating point and
       the fitted lag against the single pole.

4. Findings of the third round
==============================

The third round of the design review took the layout and closure steps of
the architecture before the oscillator layout was drawn, and brought the
findings R15 to R21 (Design review of the architecture, third round). The
architecture was changed for each, in the section that the fix column names.
R15 and R16 are covered in full. Each other row gives the part that is
built and the step of the build order (Ingle architecture, section 8) that
brings the rest.

The findings, their fixes and what covers them are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - The benches inject noise at xq.node1. When the extracted qosc holds no
       net of that name, ngspice makes a floating node, prints two gmin notes
       and runs on. With the source on a missing net, samples that start
       within 15 us at ss_cold and 1.62 V start after 60 us or not at all,
       and at tt the start moves from 7.5 us to 45 us. The start-up share is
       then measured on solver noise.
     - High
     - node1, node2 and every other net that a bench probes or injects into
       are labelled in the qosc top cell. Each post script fails when the
       injection node does not sit at its operating-point voltage at the
       start (Ingle architecture, sections 4.3 and 5.2).
     - Covered. node1, node2, n and p are labelled in the qosc top cell
       (DO-CDTA and oscillator layout, section 6.3), and signoff maps the
       benches' xq.node1 and xq.node2 on to the extracted oscillator by those
       labels. Each post script fails when node 1 is not within 0.4 V to
       1.5 V at t = 0 or is more than 0.14 V from node 2 (Bench report,
       section 2). tests/test_injection.py renders the start-up bench
       against a netlist without node1 and expects the post script to fail.
       It also holds that every bench injects at node 1, and it runs the
       start-up deck with its noise moved to node n, which must fail. Every
       start-up, tran and tune run after extraction at commit 5b262c7 had
       node 1 within 0.4 V to 1.5 V, and every such run of the CI at commit
       1209cd5 passed both checks (Bench report, section 5).
   * - R16
     - tune_high is 2.197 MHz on the schematic against at least 2.0. The MiM
       array adds about 6.4 % of wiring to each capacitor (mimcc_m
       extraction), which alone gives 2.074 MHz. Junctions and 10 to 50 fF of
       wiring on the mirror nodes and on nodes 1 and 2 give 2.02 to
       2.04 MHz. freq_typ falls by the same 6 %.
     - High
     - The MiM unit is shrunk by the wiring fraction that extraction adds to
       each capacitor, which keeps C1/C2 and eps_eq (Ingle architecture,
       section 4.3). The review puts the shrunk unit near 10.4 um a side.
     - Covered. The sizing code shrinks the unit by a wiring share of
       10.7 %, the geometric mean of 10.2 % on node 1 and 11.2 % on node 2
       (``make qosc-caps`` at commit b78d7c7, with units of 10.75 um), which
       sets it to 11.4 um a side with the present sizes. At commit e223703
       the oscillator adds 9.1 % of C1 and 9.3 % of C2 as wiring, more than
       the 6.4 % of mimcc_m, and ``make wiring-share`` gives 10.02 % on
       node 1 and 10.85 % on node 2, whose geometric mean lies 2.6 % under
       the 10.7 % (DO-CDTA and oscillator layout, sections 6.5 and 6.6). On
       the schematic with the 11.4 um unit the transient at tt and 1.8 V
       runs at 1.11 MHz at the nominal bias and 2.35 MHz at the high tuning
       end (Sizing report, section 7, ``make sizing`` at commit b24f49f).
       After extraction tune_high is 2.116 MHz and freq_typ 1.000 MHz
       (``signoff run signoff/qosc.toml`` at commit e6a0ba4, Bench report,
       section 5).
   * - R17
     - From the loop admittance at ss_cold and 1.62 V, eps_eq moves by
       -3.2e-4 per fF on node 2, +2.7e-4 per fF on node 1 and -3.6e-4 per fF
       of node 1 to node 2 coupling (-2.88e-4, +2.11e-4 and -3.75e-4 in the
       loop model of the present design, DO-CDTA and oscillator layout,
       section 5.2, at commit e223703). 20 fF of coupling and 30 fF more on
       node 2 take eps_eq from 0.110 to 0.093. The unequal 13/12 array cannot
       use the half turn that equalises the wiring of mimcc_m, and each
       column puts a C2 trunk beside the C1 trunk of the next column.
     - High
     - A vss met4 shield lies between the C1 and C2 trunks, and node 1 and
       node 2 are routed with equal length (Ingle architecture, section 4.3).
       The extracted node capacitances are reported.
     - Covered in part. A vss met4 shield lies between every C1 trunk and
       the C2 trunk beside it and between the two buses, with vss guards
       beside the plates of the other net, and node1 and node2 are both
       477.650 um long (DO-CDTA and oscillator layout, section 6.2). After
       extraction node 1 carries 347.5 fF of wiring and node 2 347.2 fF,
       with 5.65 fF of coupling, of which the array and channel add 0.67 fF.
       C1 then lies 23.6 fF under and C2 4.7 fF over the sizing's hand
       figures. With the coupling added, the sensitivities of the loop model
       at ss_cold and 1.62 V move eps_eq by about -0.007 and those of this
       finding by -0.008, against the -0.017 of the failing case (section
       6.6 of the same report, runs at commit e223703). Every sample starts
       after extraction (finding R20). eps_eq itself is not computed after
       extraction, because the loop model holds only the DO-CDTA's
       extraction.
   * - R18
     - A 2 mV offset of the output half against the loop half of
       transconductor 2 moves eps_eq by -0.008, because the stronger half
       also takes tail current from the other. A 1 % error of finger width
       (4 nm of 0.42 um) moves it by +0.009. No primitive holds four pair
       sides on one tail.
     - Medium
     - The two halves are drawn as one common-centroid quad with shared
       dummies (Ingle architecture, section 4.3). The quad lies on one
       diffusion.
     - Open. The loop and output halves share the tail t2 in
       netlist/do_cdta.spice. The quad primitive (ingle/primitives/quad.py)
       draws the four halves on one diffusion with shared dummies, and
       quad_s, quad_m and quad_l are clean in DRC and LVS through
       signoff/primitives.toml (Layout primitives, section 5). The DO-CDTA
       layout draws the quad of transconductor 2 with it, in a P-substrate
       ring of its own, and passes LVS with it (DO-CDTA and oscillator
       layout, sections 3 and 4). pair_offset is met on diffpair_m (Layout
       primitives, section 8), not on a quad. Every sample starts after
       extraction (finding R20). The offset figure of the quad is not
       measured. The ring check takes a quad drawn on separate diffusions
       as one matched group only where the caller declares it (--group),
       and fails it otherwise.
   * - R19
     - The gm of the Vref diode over its 600 um2 decap puts a pole at 0.35 to
       0.43 MHz, below f0, and Vref keeps 4 to 5 mV of ripple. At ss_cold
       eps_eq is 0.110 with 24 decap fingers, 0.123 with 12 and 0.153 with
       none, while the phase error moves from +0.15 to +0.42 and +2.16
       degrees. The loop model leaves the Vref node out.
     - Medium
     - The loop model holds the Vref node with its decap (Ingle
       architecture, section 3.5). The decap is sized with eps_eq and the
       phase at every corner.
     - Open. The loop model holds Vref at signal ground.
       ingle/design/nodes.py counts vref among the bias nets, and
       ingle/design/model.py therefore has no Vref node and drives no signal
       onto the reference gates of the pairs. The schematic holds the decap
       (24 nfet_01v8 fingers of 5 um by 5 um), and the pole pair of its loop
       admittance stands beside the model at every corner and tuning end
       (Sizing report, section 5). tests/test_model.py compares the model
       with the schematic at tt with the decap only. The sizing attempts
       record that the first attempt, without the decap, put the model
       eps_eq under the schematic's (Sizing report, section 5). The Vref
       node of the model, its comparison with the loop admittance with and
       without the decap, and the sizing of the decap come with the start-up
       closure (step 7).
   * - R20
     - 300 start-up samples at ss_cold and 1.62 V on the schematic start in
       285 cases (0.950). Seven are damped and eight grow too slowly for the
       bench. eps_eq there is 0.099 to 0.110 against the former floor of
       0.155, because a window reaching up to 0.2 at ff_hot and 1.98 V could
       not hold a corner spread of 0.092. The halved pair measures 0.5 to
       0.56 below the whole design, and the fault does not need the cap.
     - High
     - The cap of 0.2 is replaced by the headroom of node 1 and node 2 and
       by a nominal phase error within 1.5 degrees at ff_hot and 1.98 V. The
       floor becomes a start-up share of at least 0.99 over 300 samples at
       ss_cold, 1.62 V and the nominal bias, beside eps_eq of at least 4 %
       plus 2.33 sigma(eps) (Ingle architecture, sections 3.2 and 3.5).
     - Open. ingle/design/check.py still holds eps_eq to the former window
       (a floor of 0.04 plus 1.65 sigma(eps) and a ceiling of 0.2). The
       model misses the floor by 0.034 at the ss_cold low end and the
       ceiling with up to 0.300 at the ff_hot high end (Sizing report,
       section 4, ``make sizing`` at commit b24f49f), and both misses are
       listed. The 40-sample rows run through signoff on the schematic,
       where startup_yield missed at ss_cold with 0.925 with the first unit
       of 10.75 um (Bench report, section 4, commit 3f07cb4). After
       extraction every sample of 40 starts at tt, ss_cold and ff_hot at
       1.62 V (``signoff run signoff/qosc.toml`` at commit e6a0ba4). The
       1.5 degree cap at ff_hot and 1.98 V is missed (finding R23). The
       300-sample run of the review (signoff sim of
       the start-up bench at ss_cold on the schematic, at commit 3d0bebe)
       gave 0.950 against 0.99 (Design review of the architecture, third
       round). signoff catches the start-up fault after extraction (Bench
       report, section 7). The 300-sample
       run after extraction is recorded under finding R22, and ``make mc``
       runs the start-up bench over mismatch samples at every corner (Bench
       report, section 11).
   * - R21
     - The all-pass output at w = gm1 / C1t is (j + 1 - 2a) / (j + 1), where
       a is the gain of the doubled copy. a = 0.93 gives 85.7 degrees, at the
       edge of 85 to 95, and the 84.4 to 86.3 degrees of the loop model do
       not improve with a larger C1.
     - High
     - The copies that form the all-pass output are cascoded or drain-matched
       to within 3 % of their ratio at every corner (Ingle architecture,
       section 3.5). The model reports a beside the phase.
     - Open. The all-pass column of the loop model gives 82.7 to 84.5
       degrees at every corner and tuning end, and a schematic .ac of the
       all-pass connection agrees within 1 degree at ss_cold and ff_hot
       (Sizing report, section 5, ``make sizing`` at commit b24f49f). The
       miss is listed.
       ingle/design/model.py reports the all-pass phase and pole frequency
       but not the copy gain a. The gain of each copy at tt and the nominal
       bias is in the table of diode nodes (Sizing report, section 5), and
       tests/test_model.py::test_the_bench_gain_of_each_copy_matches_the_operating_point
       compares it with the operating point at tt. Of the copies that form
       the all-pass output, only the NMOS sides of z3 and x1c are cascoded,
       and the gains of x1a, x1c and the p path are 0.93 to 0.99 of unity
       (Sizing report, section 4). The ac bench after extraction at every
       corner and the copy gain from an operating point come with the
       all-pass filter (step 8).

5. Findings of the fourth round
===============================

The fourth round of the design review took the oscillator as drawn,
extracted and judged at commit 2bd63e9, and brought the findings R22 to R29
(Design review of the architecture, fourth round); R30 came from a later
fault report. For it the benches of the
project were run through signoff on further corners, crossings and mismatch
samples, beside a DC sweep of the fold currents and an all-pass .ac deck on
the extracted DO-CDTA with C1 of 13 to 256 units. The 300-sample start-up
run at ss_cold and 1.62 V on the extracted oscillator is ``signoff sim
signoff/qosc.toml startup --corner ss_cold --samples 300 --at vdd=1.62`` at
commit 2bd63e9. R24 corrects R21. The architecture was changed for the
findings, and no limit of the specification was changed. R22, R23, R28 and R29
are covered in part. Each other row is open and names the work that brings
what covers it.

The findings, their fixes and what covers them are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The phase_error row judges the nominal sample only. Of 300 start-up
       samples at ss_cold and 1.62 V after extraction, 292 start. Their
       phase error has a mean of +1.53 degrees and a sigma of 1.26 degrees,
       and 36 lie beyond 3 degrees (worst +5.18). The tran bench over 40
       samples at 1.62 V puts 5 beyond 3 degrees at tt, 7 at ff_hot and 15
       at the crossing of ff, -40 C and cap low.
     - High
     - The mean plus 3 sigma of the phase error is held within 3 degrees
       over 40 samples at every corner and crossing. The z2 and z3 copies
       and the x1b and x1c copies are matched better, and the lag of the io2
       path is brought under 0.5 degrees.
     - Covered in part. The stretch row phase_error_mc holds the mean plus
       3 sigma of startup.phase_dev_deg within 3 degrees over 40 samples at
       tt, ss_cold and ff_hot and 1.62 V, and signoff judges it in CI. The
       present sizes start from population attempt 13 (the copies of node
       1's path at twice the area and the io2 output copies at half, commit
       494f379) and add signal mirrors at gm/Id 14 (NMOS) and 13 (PMOS) and
       the x2b copies at 9/8 (Sizing report, section 5). On the schematic
       at 1.62 V the linear part of the phase error, which holds the mirror
       lags, is +0.150 to +0.195 degrees, and its sigma over 40 mismatch
       samples is 0.983 to 1.23 degrees (Sizing report, section 11,
       ``make sizing`` at commit b24f49f). After extraction
       every sample starts, and the mean plus 3 sigma is +4.69 (tt), +4.79
       (ss_cold) and +4.55 degrees (ff_hot) over 40 samples (``signoff run
       signoff/qosc.toml`` at commit e6a0ba4). That is worse than before the
       resizing, with +3.38, +3.31 and +3.41 degrees over 40 samples
       (signoff run at commit cf5ed80, Bench report, section 5) and +3.62,
       +3.55 and +3.59 degrees over 500 samples, with 7, 5 and 7
       of 500 beyond 3 degrees (``make mc`` at commit cf5ed80, Bench report,
       section 11). The miss is listed. The lag of the io2 path is not
       measured apart. ``make crossings`` runs the crossings at the nominal
       sample (Bench report, section 10), where the phase error is +1.40 to
       +2.02 degrees (``make crossings`` at commit cf09da1); the phase over
       40 samples at the crossings is not run.
   * - R23
     - At the node 2 peaks after extraction (0.18 to 0.29 V) the fa2 and fa3
       fold diodes fall from 2.1 uA to 0.04 to 0.5 uA (DC sweep). THD is 10
       to 21 %, and the nominal phase error at ff_hot is +2.04 degrees at
       1.62 V and +2.73 degrees at 1.98 V, against the 1.5 degree cap that
       R20 set at 1.98 V. A higher eps_eq for start-up raises the amplitude
       and the starvation with it.
     - High
     - The fold bias covers the peak current at every corner. The phase at
       ff_hot and 1.98 V is reported, and it is listed while it exceeds
       1.5 degrees. Amplitude control is planned as the lasting fix in the
       later phase.
     - Covered in part. The folds of transconductor 2 rest at 1.25 I0 (9
       PMOS units of the fold source) since commit 494f379, after the
       population attempts of the Sizing report, section 5. The Sizing
       report, section 10, gives the DC sweep of each fold current against
       the node 2 voltage at tt, ss_cold and ff_hot over a swing of 0.31 V,
       the largest extracted node 2 peak of the sizes of commit 494f379
       (``make sizing`` at commit b24f49f). Within that swing folds 2 and 3
       keep 0.19 to 0.30 of their rest current (0.48 to 0.81 uA of 2.48 to
       2.68 uA, and 0.02 to 0.14 before commit 494f379), under the half that
       the report asks, and the miss is listed. The tran bench runs at
       ff_hot and 1.98 V in CI. After extraction (``signoff run
       signoff/qosc.toml`` at commit e6a0ba4) its phase error there is
       +2.44 degrees, worse than the +2.21 degrees before the resizing
       (signoff run at commit cf5ed80), and THD over the three corners is
       16.7 to 22.6 % on io1 and 11.2 to 15.1 % on io2. The node 2 peak
       after extraction is 0.246 V at ff_hot and 1.98 V. THD is
       listed against its stretch rows, and the phase at ff_hot and 1.98 V
       is listed against the 1.5 degree cap. The amplitude control that would
       end the starvation is not built.
   * - R24
     - With the extracted DO-CDTA at tt the phase at the pole is 82.1, 86.2,
       87.6, 88.4 and 88.85 degrees for C1 of 13, 32, 64, 128 and 256 units.
       It does not level off near 86 degrees as R21 held. At 32 units the
       copy gain costs about 1 degree and the lag 2.6 degrees. Over 40
       samples at tt the phase has a mean of 86.3 degrees and a sigma of
       1.2 degrees, and 7 samples lie below 85 degrees.
     - High
     - C1 of the all-pass filter is sized for at least 87.5 degrees at every
       corner and crossing, which needs about 64 units. The copy match of
       R21 is kept.
     - Open. The all-pass filter is not built, and the [allpass] table of
       design/do_cdta.toml holds C1 of 32 units. The all-pass column of the
       loop model gives the phase at the pole on the schematic (82.7 to
       84.5 degrees with C1 of 32 units, finding R21), under the 87.5 degrees
       of the fix, but not the lag and the copy gain apart. The ac
       bench after extraction at every corner and a stretch row of the phase
       at the pole over 40 samples come with the all-pass filter, built
       from the same DO-CDTA through layout and extraction with C1 sized for
       this finding.
   * - R25
     - signoff renumbers the devices of an extracted netlist, so @m...[gm]
       needs the schematic. The hand gm1 is 8.8 % high at tt and 15.6 % high
       at ss_cold, which reads about 78 degrees there. The MiM unit of
       10.2 um is 243.3 fF at cap high and 187.2 fF at cap low against
       214.2 fF nominal (266.8 fF nominal at the present 11.4 um, DO-CDTA
       and oscillator layout, section 6.5, at commit e223703), and the
       nominal figure reads 79.0 degrees at ss_cold and
       94.4 degrees at ff_hot. Over mismatch an operating-point gm1 scatters
       the reading with a sigma of 2.8 to 3.0 degrees, against 1.0 to
       1.2 degrees at the true pole.
     - High
     - The ac and scale benches drive a unit AC current into node1 and take
       the pole where arg(V1 / I) is -45 degrees.
     - Open. No all-pass bench is built. The rule of section 2.2 still
       asks for the pole from gm1 and C1t, which is the reading that this
       finding replaces; the pending row that asked for it is removed, and
       the all-pass rows stay under ``allpass:*``. The ac and scale benches
       with the -45 degree reading, run after extraction, and a test of the
       reading on an RC node of known pole come with the all-pass filter.
   * - R26
     - A scale figure from the operating-point gm1 is a ratio of DC gm and
       cannot show a broken filter. At 4 uA, ss at 125 C and 1.62 V, the
       cascode-gate feed mpc is 34 mV out of saturation, and the gain ripple
       reaches 1.25 dB at ss_cold. The scaling itself is +1.3 to +7.2 %
       against the square root of two.
     - Medium
     - The scale bench reads the pole as in R25 at both currents, and the
       Sizing report gives the headroom at the second current at every
       corner and crossing.
     - Open. The scale bench is not built. The Sizing report, section 9,
       gives the smallest saturation margins of the oscillator at six
       conditions at the nominal bias and the tuning ends, not at twice the
       bias of the all-pass filter nor at ss and 125 C. At the high tuning
       end mpc keeps 84.1 mV at ss_cold and 51.0 mV at tt, both at 1.62 V,
       and lies 5.7 mV inside vdsat at ff_hot and 1.62 V, which is listed
       (``make sizing`` at commit b24f49f).
       The scale bench after extraction and the headroom table at the second
       current come with the all-pass filter.
   * - R27
     - 10 % of the transistor's 92.08 degrees is 9.2 degrees, so an ideal
       90 degree model passes at -2.3 %. A linear gm-C model runs 47 % fast
       (after extraction the tran frequency of the present design lies
       30.7 % below the eq. (20) hand figure at tt and 1.8 V, ``signoff run
       signoff/qosc.toml`` at commit e6a0ba4), 21 % fast with the mirror
       lags and 5 to 14 % fast with tanh compression. A model fitted to the
       tt transient and checked there shows nothing.
     - High
     - phase_err_pct is defined on the phase in degrees, and a goal of the
       sign-off configuration holds the plain difference within 0.5 degrees.
       The model holds the mirror poles, the pair compression and the fold
       limit, with parameters from operating points and .ac.
     - Open. The Verilog-A model and the vamodel bench are not written, and
       model_freq and model_phase are listed as pending. The vamodel bench
       with its goal on the plain phase difference, and the model's
       frequency at both tuning ends against the oscillator's, come with the
       hand-over views, whose model holds the mirror poles, the pair
       compression and the fold limit.
   * - R28
     - The tune bench over 40 samples at tt and 1.8 V does not start at the
       high end in 3 samples and at the low end in 1, and f_low reaches
       0.479 MHz against at most 0.5 MHz. The supply current at ff_hot and
       1.8 V over 100 samples is 92.9 uA nominal with a sigma of 3.4 uA, and
       2 samples exceed 100 uA (worst 102.8 uA).
     - Medium
     - Every sample oscillates at both tuning ends, and the mean plus
       3 sigma of the supply current is held within 100 uA at every corner.
       ``make mc`` gives the tune and supply figures over 40 samples.
     - Covered in part. On the present sizes the make mc calls at tt (commit
       e223703, Bench report, section 11.1) start both tuning ends in 40 of
       40 samples at 1.8 V, with f_low up to 0.459 MHz and f_high down to
       2.044 MHz, and the supply current at 1.8 V has a mean plus 3 sigma of
       98.9 uA. At 1.62 V the high end starts in 20 of 20 samples at tt,
       ss_cold and ff_hot, and the low end in 19 of 20 at ss_cold. The tune
       and supply figures at 1.8 V at ss_cold and ff_hot are not run on the
       present sizes (100.4, 99.9 and 100.9 uA at tt, ss_cold and ff_hot on
       the sizes of commit 494f379, make mc at commit cf5ed80), and the miss
       stays listed. The sign-off configuration judges the tune bench and
       supply_current on the nominal sample only.
   * - R29
     - Magic's sky130A plane order puts cap1 above metal5, so the met4 over
       each top plate is counted against the met3 bottom plate at
       84.03 aF/um2. That is 8.74 fF per 10.2 um unit, 113.6 fF on node1 and
       104.9 fF on node2 (10.9 fF per 11.4 um unit at commit e223703,
       DO-CDTA and oscillator layout, section 6.5). Silicon is expected
       about 3.8 % faster
       (0.974 MHz, tuning from 0.395 to 2.22 MHz), and about 40 % of the
       wiring share of R16 is this count.
     - Low
     - The unit shrink is kept, because signoff judges the rows on this
       extraction. The offset is stated with the floorplan of the
       architecture and in the datasheet.
     - Covered in part. The hand figure of ``make qosc-caps`` counts the
       met4 over each top plate against the bottom plate at 84.03 aF/um2,
       as the extraction does, and tests/test_qosc.py holds the wiring that
       the oscillator adds within a factor of 1.3 of it either way. At
       commit e223703 the extraction lies 7 % (node1) and 8 % (node2) above
       the hand figure (DO-CDTA and oscillator layout, section 6.5). The
       hand figure does not give this part apart.
       ``make wiring-share``, which CI runs after the sign-off, fails when
       the geometric mean of the node 1 and node 2 wiring shares of the
       extraction lies more than 10 % from the share by which the sizing
       shrinks the unit (tests/test_wiring_share.py). The part apart and the
       expected offset of silicon come with the datasheet of the hand-over
       views.
   * - R30
     - At 1.62 V the oscillator did not start at the top of its bias
       range: PMOS inversion diodes starved their feeds.
     - High
     - Wider pairs and mirrors lower the top bias and each Vsg.
     - tune_start_high; make mc; make crossings.

6. Mirror delay study
=====================

6.1 Testbench
-------------

The testbench contains one pfet_01v8 diode with two equal copies, fed by
2.5 uA with a unit AC current. The first copy drives a sense source at 0.9 V
(the direct copy). The second copy drives an nfet_01v8 diode with one equal
copy, which drives a second sense source at 0.9 V (the inverted copy). The
run is at tt, 1.8 V and 27 C. An AC analysis gives the -3 dB frequency of the
direct copy current (the PMOS pole), the -3 dB frequency of the inverted copy
relative to the direct copy (the NMOS pole), and the phase of both copy
currents at 1 MHz. The diode node capacitance is the diode conductance
divided by 2 pi times the PMOS pole. The input current source is ideal and
no pair drain loads the node, so the capacitance is a lower bound for a load
of transconductor 2.

6.2 Copy geometry
-----------------

W/L is chosen for an overdrive (Vsg minus the model threshold) near 0.2 V at
2.5 uA, which gives W/L = 1.37 for pfet_01v8 and 0.5 for nfet_01v8. The sigma
of a copy current relative to the input current counts the threshold
mismatch of the diode and of the copy. It is gm/Id times the threshold
mismatch coefficient times sqrt(2 / (W L)), with the coefficient of the
SKY130 model library (5.856 mV um for pfet_01v8 and 3.356 mV um for
nfet_01v8, scaled by 1 / sqrt(W L mult) in the model) and gm/Id from the
operating point. At the measured gm/Id of 8.1 for pfet_01v8, a 1 % copy needs
49 um2 of gate (W/L = 8.2/6). At gm/Id = 9.4 a 1 % nfet_01v8 copy needs
20 um2 (W/L = 3.15/6.3). The nominal size uses these geometries and the two
other sizes halve and double the area at the same W/L. The half-area size
(24.7 um2) is the 1 % copy of the case when the mismatch of the copy alone
is counted.

6.3 Results
-----------

The results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Half area
     - Nominal
     - Double area
   * - pfet_01v8 W/L (um)
     - 5.8/4.25
     - 8.2/6
     - 11.6/8.5
   * - pfet_01v8 gate area (um2)
     - 24.7
     - 49.2
     - 98.6
   * - pfet_01v8 overdrive (V)
     - 0.208
     - 0.208
     - 0.209
   * - pfet_01v8 gm (uS)
     - 20.4
     - 20.4
     - 20.2
   * - PMOS copy sigma (%)
     - 1.36
     - 0.96
     - 0.68
   * - Gate capacitance of one pfet_01v8, cgg (fF)
     - 127
     - 254
     - 508
   * - Diode node capacitance from the pole (fF)
     - 335
     - 668
     - 1335
   * - PMOS pole (MHz)
     - 9.71
     - 4.86
     - 2.42
   * - Direct copy phase at 1 MHz (degrees)
     - -6.75
     - -13.37
     - -25.93
   * - nfet_01v8 W/L (um)
     - 2.25/4.45
     - 3.15/6.3
     - 4.45/8.9
   * - NMOS copy sigma (%)
     - 1.42
     - 1.00
     - 0.72
   * - NMOS pole (MHz)
     - 41.7
     - 21.0
     - 10.8
   * - Inverted copy phase at 1 MHz (degrees)
     - -8.47
     - -16.78
     - -32.57

The figures were made with ngspice-45 by ``make study-mirror-pole`` at commit
6d090b2, which writes the model include and runs the deck in
build/study/mirror_pole.

6.4 Result for case 1
---------------------

The pole and phase lag part of case 1 holds. The gate capacitance is
5.2 fF/um2, close to the 110 fF for 20 um2 of the case. The gm at 0.2 V
overdrive is 20.4 uS instead of 25 uS, and a 1 % copy counted on both the
diode and the copy needs 49 um2 instead of 20 um2. At that size the PMOS pole
is 4.9 MHz, and the copies lag by 13.4 degrees (direct) and 16.8 degrees
(inverted) at 1 MHz. The half-area size, close to the geometry of the case,
gives a 9.7 MHz pole and lags of 6.8 and 8.5 degrees, against the 4.7 and
about 8 degrees that the case estimates.
The measured lag exceeds the single-pole value atan(1 MHz / pole), 5.9
degrees at half area and 11.6 degrees at nominal, and the excess grows with
the gate area.

At one overdrive and current, halving the area doubles the pole frequency and
raises the copy sigma by a factor of 1.41. A lag of this size on io2, with no
matching lag on the io1 path, would exceed the phase_error limit of the
specification (-3 to +3 degrees). Its effect on phase_error and eps depends
on how the delays of the io1 and io2 paths and of the loop copies combine in
the DO-CDTA. That part of the case is answered by the rule of section 2.1
through the loop model of the Sizing report, section 5, whose missed targets
are listed as pending.
