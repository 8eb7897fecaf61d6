.. ---------------------------------------------------------------------------
.. primitives.rst: current mirrors and common-centroid pair
.. ---------------------------------------------------------------------------

=====================
Layout primitives
=====================

1. Cells
========

Each primitive is one transistor row over one diffusion. A tap strip at the
bottom carries the body net on its met1 rail (vss for NMOS rows, vdd for PMOS
rows, with the N-well drawn over the row and its tap). Every signal gate is
contacted on a poly bar above the diffusion, and the dummy gates at both ends
are contacted on bars below it and tied to the rail in li1. Sources, drains and
gates rise on met1 to one met2 track per signal net. The ports are labelled on
the met2 tracks and on the met1 rail.

The cells and their sizes are listed below. An output unit of a mirror is
two fingers around its drain, so that neighbouring units share a source
column on the rail. The reference unit is split into the two end fingers of
the row, and the output units are placed symmetrically between them. The
reference then shares the centroid of the outputs, and in mirror_n_l and
mirror_p_l every output has that centroid too. Each dummy shares the
reference's end column on both of its sides and so is shorted.

.. list-table:: Mirror cells (finger W = 2 um, L = 2 um)
   :header-rows: 1

   * - Cell
     - Ratio in:out
     - Finger order from the left (r is the reference)
     - Ports
     - Size (um)
   * - mirror_n_s, mirror_p_s
     - 1:1
     - r, out1 out1, r
     - in out1 vss (vdd)
     - 15.19 x 4.80, 15.30 x 4.85
   * - mirror_n_m, mirror_p_m
     - 1:1:1
     - r, out1 out1, out2 out2, r
     - in out1 out2 vss (vdd)
     - 20.03 x 5.26, 20.14 x 5.31
   * - mirror_n_l, mirror_p_l
     - 1:2:2:1
     - r, out1 out1, out2 out2, out3 out3, out2 out2, out1 out1, r
     - in out1 out2 out3 vss (vdd)
     - 34.55 x 5.72, 34.66 x 5.77

The pair's two sides A (g1, d1) and B (g2, d2) are placed in ABBA order, so
that both sides share one centroid and each side has as many fingers with its
drain on the left as on the right. With two fingers per side each unit is one
finger and the row ends on d1. With four or more each unit is two fingers
around its drain and the row ends on the common source. Each dummy shares the
end column on both of its sides and so is shorted.

.. list-table:: Pair cells (finger W = 2 um, L = 1 um, ports d1 d2 g1 g2 s vss)
   :header-rows: 1

   * - Cell
     - Fingers per side
     - Gate order
     - Size (um)
   * - diffpair_s
     - 2
     - A B B A
     - 9.19 x 6.18
   * - diffpair_m
     - 4
     - AA BB BB AA
     - 14.87 x 6.18
   * - diffpair_l
     - 8
     - AA BB BB AA AA BB BB AA
     - 26.23 x 6.18

2. Measured figures
===================

The figures below were made by ``signoff run signoff/primitives.toml`` at
commit 2e92d95 (through ``bash .ci/run`` on a clean clone), on the netlists that
Magic extracted from the layouts (wire capacitance, no wire resistance). The pair offset bench holds both drains at
0.4 V below the supply, biases the medium pair with a 5 uA tail at a 1.0 V
common mode, and reads the differential gate voltage at which both drain
currents are equal. The mirror bench feeds 10 uA into each reference unit and
holds every output at half the supply.

.. list-table:: Primitive figures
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

The copy error has the sign of the drain voltage difference. The NMOS
reference diode sits below half the supply and its copies see more drain
voltage, and the PMOS diode drop exceeds half the supply and its copies see
less. All copies of one polarity give the same error, because the bench holds
every output at one voltage.

3. Offset against a hand estimate
=================================

The kit's mismatch model gives each finger a threshold shift of
3.356 mV / sqrt(W L) with W and L in um, times the kit's size factors
(1.056 for L = 1 um, 1.0875 for W = 2 um and 1.027 for the area). One finger of
the pair therefore has a sigma of 2.80 mV. Four fingers per side average to
1.40 mV, and the difference of two sides gives 1.98 mV, or 5.9 mV at three
sigma. The 40-sample figure above (about 6.4 mV at three sigma about a mean of
+0.07 mV) lies 7 % above the estimate, which is within the 11 % sampling
error of a sigma taken from 40 samples. The figure is nearly the same at all three
corners because the kit's mismatch model for this device shifts the threshold
alone, and with equal drain voltages the offset is then the threshold
difference at any bias.
