.. ---------------------------------------------------------------------------
.. benches.rst: oscillator benches on the schematic, their figures and budget
.. ---------------------------------------------------------------------------

============
Bench report
============

1. Benches
==========

The oscillator's specification rows are measured by four ngspice decks in
benches/, rendered by benches/render.py from design/do_cdta.toml and
design/noise.toml (``make`` renders them with the netlists). Each deck is a
plain ngspice deck with a title line, fed from {vdd}, and instantiates the
qosc or do_cdta cell by name. signoff supplies the models, the corner, the
seed and the cells (signoff/qosc.toml). Each deck writes its waveforms with
wrdata and a parameter record of its own length and expected amplitude, and a
post script (``python -m benches.post``) prints the figures that
ingle/measure/bench.py takes from the run folder.

Every transient injects a noise current at node 1 whose level is the device
noise of that node (section 3), with one noise sample per 100 ns, which is
1/(10 f0). Ingle architecture, section 3.4, sets the step near 1/(20 f0).
The coarser step halves the run time of the start-up bench, because every
noise sample is a simulator breakpoint (section 8), and it lowers the held
noise at f0 by 0.14 dB. Ingle architecture, section 3.4, names ngspice's trnoise source,
which does not repeat from run to run, so a signoff run and its fault run
would draw different noise. The benches use ngspice's trrandom source instead,
Gaussian and held for each step, which repeats for the seed of each sample.
Lengths are counted in cycles of 0.8 times the frequency that the sizing
centres the design on, because the transients at ss_cold run near 0.93 of it.
The benches are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Bench
     - Run
     - Figures
   * - startup
     - 60 cycles of 0.8 MHz (75 us) from noise, time step 100 ns
     - started, tail_rms_ua (the rms of io1 over the last quarter, an analog
       figure that shows mismatch at work also where nothing starts),
       oscillating (1 where the started test finds twenty cycles),
       growth_ratio and amp_share (only where oscillating, the io1 amplitude
       of the last ten cycles over the ten before and over the expected
       amplitude), phase_dev_deg (only where started)
   * - tran
     - 60 cycles of 0.8 MHz from noise, time step at most 6.25 ns, the last
       20 whole cycles measured
     - started (only where it did not start), freq_mhz, phase_dev_deg,
       phase_zc_dev_deg, amp_ratio_db, idd_ua, thd_io1_pct, thd_io2_pct,
       v1_peak_v, v2_peak_v, and at tt freq_hand_err_pct with c1t_ff,
       c2t_ff, node1_wiring_ff and node2_wiring_ff (section 5)
   * - tune
     - the lowest IBIAS (0.669 uA) for 60 cycles of 0.336 MHz, then the
       highest (6.48 uA) for 60 cycles of 1.68 MHz, noise step 24 ns
     - started_low, started_high, f_low_mhz, phase_dev_low_deg, f_high_mhz,
       phase_dev_high_deg (each only where its end started), idd_low_ua,
       idd_high_ua
   * - noise
     - .noise of V1 from 0.4 to 1.6 MHz, then 420 us of noise transient,
       on the damped static case
     - noise_match_db, noise_peak_mhz, noise_input_pa, noise_level_pa

No row uses the noise bench, so signoff does not run it. ``make noise`` and
tests/test_benches.py run it at every corner.

2. Measurements
===============

The fundamental of each output is a least-squares fit of an offset and seven
harmonics over a whole number of cycles, at the one frequency common to both
outputs (ingle/measure/waves.py), found as the frequency of least fit
residual by a bounded Brent search (scipy.optimize.minimize_scalar). The
phase error is the io1 to io2
fundamental phase minus 90 degrees, and the amplitude ratio is that of io2 to
io1. Zero crossings give phase_zc_dev_deg, which is a cross-check only.
THD is the root sum of harmonics 2 to 7 over the fundamental. The supply
current is the mean of the current from vdd over the measured cycles,
the bias reference included.

The started test (ingle/measure/envelope.py) fits both outputs over the last
ten cycles and over the ten before, at the frequency of the last twenty. An
output has started when its last amplitude is at least 0.25 of the expected
amplitude and at least 0.9 of the amplitude before. The expected amplitude is
the output pair's share of the gm2 tail current, at which the pair takes its
whole share (4 uA at the nominal bias). A trace with fewer than 21 rising
crossings has not started. A trace that ends before the bench's stop time, a
missing file and an unparsed line are errors, and the post script then exits
non-zero.

Each post script first checks that the noise enters node 1. Every
transient of a bench writes the injection node (node 1) and node 2 as the
first two vectors of its wrdata file, and the first sample, at t = 0, is the
operating point of the transient. The post script exits non-zero and names
the file when node 1 at that sample lies outside 0.4 to 1.5 V, or more than
0.14 V from node 2. A noise source on a net that the netlist does not hold
makes a new node in ngspice, which floats at 0 V at t = 0 because the source
is dc 0, and a start-up share would then be measured on solver noise
(finding R15 of the design review). A source moved to a biased mirror node
of the DO-CDTA would measure the start-up of another loop. A probed net that
the netlist does not hold is an ngspice error (no such vector), so only the
injection node needs the check.

Node 1 sits near Vref, the voltage of the Vref diode, which rises with IBIAS
(within 40 mV of it in the runs below). The voltages of node 1 and node 2 at t = 0 on the
schematic, nominal sample, are listed in the following table. They come from
``signoff sim signoff/qosc.toml startup tran tune noise --corner
tt,ss_cold,ff_hot --samples 0``, the same command for the noise bench alone
with ``--schematic``, and ``signoff sim signoff/qosc.toml tune --corner
tt,ss_cold,ff_hot --at vdd=1.62,1.98``, on the decks and netlists of commit
f1f1d35, which hold an earlier design. At that commit the noise bench wrote
node 1 alone, and its node 2 was taken from the operating point in the run
log. It now writes node 2 as well.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Bench and supply, node 1 and node 2 (V)
     - tt
     - ss_cold
     - ff_hot
   * - startup, tran and noise at the corner's own supply
     - 0.8927, 0.8953
     - 0.9275, 0.9362
     - 0.8541, 0.8512
   * - tran at 1.62 V
     - 0.8881, 0.8939
     - 0.9275, 0.9362
     - 0.8458, 0.8485
   * - tran at 1.8 V
     - 0.8927, 0.8953
     - 0.9325, 0.9374
     - 0.8501, 0.8498
   * - tune, low end at 1.62, 1.8 and 1.98 V (node 1)
     - 0.7349, 0.7385, 0.7419
     - 0.7898, 0.7937, 0.7974
     - 0.6730, 0.6764, 0.6797
   * - tune, low end at 1.62, 1.8 and 1.98 V (node 2)
     - 0.7371, 0.7380, 0.7389
     - 0.7949, 0.7958, 0.7967
     - 0.6716, 0.6725, 0.6734
   * - tune, high end at 1.62, 1.8 and 1.98 V (node 1)
     - 1.2040, 1.2357, 1.2454
     - 1.1936, 1.2313, 1.2408
     - 1.2215, 1.2592, 1.2702
   * - tune, high end at 1.62, 1.8 and 1.98 V (node 2)
     - 1.2518, 1.2541, 1.2557
     - 1.2532, 1.2508, 1.2522
     - 1.2619, 1.2774, 1.2798

Ten mismatch samples of the start-up bench at each corner and 1.62 V
(``signoff sim signoff/qosc.toml startup --corner tt,ss_cold,ff_hot
--samples 10 --at vdd=1.62``, same commit) put node 1 from 23 mV below to
15 mV above its nominal value, and the nominal values of the table span 0.673
to 1.270 V. On the present schematic node 1 lies from 0.685 to 1.198 V at the
operating points of the study below (``make study-injection-op`` at commit
3fe0660). The window of 0.4 to 1.5 V leaves 0.28 V below the lowest and
0.30 V above the highest, while a floating node misses it by 0.4 V.

Node 2 sits at the same Vref as node 1, so the second check compares the
two. On the nominal sample of the present schematic the widest gap is
12.0 mV (node 1 below node 2), at ss_cold, 1.62 V and the high tuning end
(``make study-injection-op``, which prints every node of the start-up
bench's operating point against node 2 at the three corners, 1.62, 1.8 and
1.98 V and the low, nominal and high bias, at commit 3fe0660). At the
nominal bias, where the start-up bench runs, it is 5.9 mV (ss_cold,
1.62 V). The window of 0.14 V was set on an earlier design as its widest
gap, 58.9 mV at the same condition (the same study at commit 1209cd5), plus
4.5 times the largest sigma of the gap over mismatch, rounded down. Over the
40 samples of the start-up bench at each corner and 1.62 V after extraction
that sigma was 17.0 mV (tt), 18.2 mV (ss_cold) and 16.3 mV (ff_hot), from
52.9 mV below to 31.9 mV above, and on the nominal sample of the tran bench
the gap was 8.6 mV at most (ss_cold, 1.62 V), both from ``signoff run
signoff/qosc.toml`` in the CI run at commit 1209cd5. At the sigma of
18.2 mV of that design, the window leaves 7.4 sigma beyond the widest gap of
the present schematic at the nominal bias.

Noise moved to a biased node of the DO-CDTA fails the check in a run where
that node lies more than 0.14 V from node 2. On the present schematic (the
same study at commit 3fe0660) every biased node but Vref and the cascode
gate nc lies that far from node 2 in the nominal sample of at least one run
of each bench. The nearest are the fold diode nodes fb3 (0.215 V from node 2
in the start-up bench at ff_hot, 1.62 V), fa3 (0.218 V) and fb2 (0.226 V).
At tt, 1.8 V node n lies 221 mV below node 2, which the moved deck of
tests/test_injection.py reads. Vref lies within 9.0 mV of node 2 at every
corner, supply and tuning end (ss_cold, 1.62 V, high end). The cascode gate
nc lies 23 to 136 mV above node 2 over the study, and 116 mV at most in the
runs that the benches make (the high end of the tune bench at tt, 1.8 V and
at ff_hot, 1.62 V). The check therefore cannot tell noise at Vref or at nc
from noise at node 1. tests/test_injection.py holds the node that each bench
injects into: node 1 of the qosc cell in the start-up, tran and tune
benches, and node1 in the noise bench, which wires the DO-CDTA itself, each
written with node 2 as the first two vectors of its wrdata files.

tests/test_injection.py renders the start-up bench against a copy of the
schematic whose qosc cell has no node1, runs it at tt with ngspice and
expects the post script to fail with the guard's message. It also runs the
start-up deck with its noise source and first written vector moved from
node 1 to node n, which must fail with the message that names the gap from
node 2. The same bench on the schematic passes.

3. Noise level
==============

The damped static case is the DO-CDTA with C1 of 13 units and C2 raised from
12 to 18 units, which puts its pole pair in the left half plane without a
change to the cell. Ingle architecture, section 3.4, damps the loop by a
smaller gm2 tail instead. The capacitor keeps the bench on the signed-off
cell, so that the same bench runs on the extracted netlist later. The input
noise density of node 1 is read from .noise at the peak of the output density,
which lies near f0.

The densities of ``make noise`` on the present DO-CDTA with its MiM unit of
11.4 um (ingle/design/noise_level.py, 1.62 V, the run whose output commit
78cfd7d holds) are listed in the following table. The benches inject the
lowest, 5.150 pA/rtHz at ss_cold, which is a Gaussian amplitude of 11.5 nA
held for 100 ns. The earlier designs injected 4.864 pA/rtHz (unit of
10.3 um, commit cf5ed80), 5.318 pA/rtHz (10.2 um, commit c45bbb1) and
5.443 pA/rtHz (10.75 um, commit d4e8308).

.. list-table::
   :header-rows: 1

   * - Corner
     - Damped peak (MHz)
     - Input density (pA/rtHz)
   * - tt
     - 1.150
     - 5.351
   * - ss_cold
     - 1.120
     - 5.150
   * - ff_hot
     - 1.150
     - 5.590

The match is the density of V1 from the noise transient over the .noise
output density, averaged over 0.7 to 1.3 times the damped peak. The density
of V1 is Welch's estimate (scipy.signal.welch) with Hann windows of eight
periods of the peak, half overlapped. The transient drops its first 20 us
and must not grow. ``python -m ingle.design.noise_level`` at commit 3fe0660
(the sizes of commit 78cfd7d) gave the densities of the table again and a
match of -0.35 dB at tt, +0.04 dB at ss_cold and -0.51 dB at ff_hot, against
the 2 dB of Ingle architecture, section 3.4. With the trrandom source the
earlier designs matched within 0.37 dB (10.75 um unit at commit d4e8308,
10.2 um unit and the 100 ns step at commit 6192e43), and with trnoise the
match had scattered from -0.39 to +0.53 dB over three runs.
tests/test_benches.py runs the noise bench at every corner and requires each
match to lie within the 2 dB.

4. Figures on the schematic
===========================

The figures of ``signoff run signoff/qosc.toml`` at commit 3f07cb4 (run in
``bash .ci/run`` on a clean clone) are listed below. They are a record of the
schematic of an earlier design, with the first MiM unit of 10.75 um, before
the oscillator was laid out and the unit shrunk (section 5) and before the
resizings of commits 494f379 and 78cfd7d, and they are not rerun. The
transients of the present schematic are listed in the Sizing report,
section 7 (``make sizing`` at commit b24f49f). At commit 3f07cb4 every row was held on the schematic
(the item ROW/schematic). The noise repeats for each seed, so a run at the
same commit gives the same figures.

The binding rows are listed in the following table. The start-up share is
the mean of started over 40 mismatch samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 22 18 15 15 15 15

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - startup_yield (1.62 V)
     - at least 0.95
     - 0.975
     - 0.925
     - 1.000
     - missed at ss_cold
   * - freq_typ (1.8 V), MHz
     - 0.85 to 1.15
     - 0.980
     -
     -
     - met
   * - tune_low (1.8 V), MHz
     - at most 0.5
     - 0.395
     -
     -
     - met, started
   * - tune_high (1.8 V), MHz
     - at least 2.0
     - 2.197
     -
     -
     - met, started
   * - phase_error (1.62 V), deg
     - -3 to +3
     - +0.74
     - +0.44
     - +0.92
     - met
   * - amp_ratio, dB
     - -1 to +1
     - -0.20
     - +0.09
     - -0.38
     - met
   * - supply_current (1.8 V), uA
     - at most 100
     - 91.4
     - 89.8
     - 93.1
     - met

At ss_cold one sample of 40 is damped and two grow too slowly to reach a
quarter of the expected amplitude within the bench. At tt one sample is
damped (sample 31, which is damped at ss_cold too). The cause is the eps_eq
window of the Sizing report, section 5, whose floor is missed at ss_cold.
The tune bench draws 28.2 uA at the lowest bias and 340.0 uA at the highest.

The stretch rows and the other figures of the tran bench at each corner's
own supply are listed in the following table. phase_error_mc is not
measured, because the samples that do not start print no phase. Over the
samples that started, its mean plus three sigma is +3.80 (tt, 39 samples),
+3.96 (ss_cold, 37 samples) and +3.54 degrees (ff_hot, 40 samples), and its
mean minus three sigma is -2.09, -2.78 and -1.55 degrees.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt, 1.8 V
     - ss_cold, 1.62 V
     - ff_hot, 1.98 V
   * - frequency (MHz)
     - 0.980
     - 0.950
     - 0.978
   * - phase error, fitted (deg)
     - +1.09
     - +0.44
     - +1.63
   * - phase error, zero crossings (deg)
     - +10.54
     - +5.70
     - +13.35
   * - THD of io1 and io2 (%), limit 2 (stretch)
     - 15.8, 11.5
     - 11.6, 8.3
     - 18.9, 13.7
   * - node 1 and node 2 peaks (V)
     - 0.130, 0.215
     - 0.103, 0.166
     - 0.158, 0.263
   * - supply current (uA)
     - 91.4
     - 87.5
     - 94.6
   * - freq_hand_err_pct (%), limit -10 to +10 (stretch)
     - -29.0
     -
     -
   * - tune phase at the low and high ends (deg), limit -3 to +3 (stretch)
     - +0.96, -2.26
     -
     -

The zero-crossing phase differs from the fitted phase by 5 to 12 degrees at
these distortions, as finding R4 of the design review expects, so only the
fitted phase is judged. Node 2 swings 0.166 V at ss_cold.

5. Figures after extraction
===========================

The oscillator's top cell is drawn (DO-CDTA and oscillator layout, section
6), and signoff judges every row on the netlist that it extracts from it, at
the row's corners and, for startup_yield and phase_error_mc, with the 40
samples. The design was resized at commit 78cfd7d for the top of the bias
range at 1.62 V (pairs of twice the W/L, signal mirrors at gm/Id 14 and 13,
the cascode-gate diode at 3.5 um, pair 1's tail at 18 units, the x2b copies
at 9/8), and the sizing code gives it a MiM unit of 11.4 um and tuning ends
of 0.669 and 6.482 uA. The figures of ``signoff run signoff/qosc.toml`` on
commit e6a0ba4 (outside CI), with the noise level of section 3, are listed
below. Every binding row but model_freq and model_phase, whose bench comes
with the hand-over views, is met after extraction, and the four faults are
caught.

The binding rows after extraction are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 20 16 16 16

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - startup_yield (1.62 V)
     - at least 0.95
     - 1.000
     - 1.000
     - 1.000
   * - freq_typ (1.8 V), MHz
     - 0.85 to 1.15
     - 1.000
     -
     -
   * - tune_low (1.8 V), MHz
     - at most 0.5
     - 0.421
     -
     -
   * - tune_high (1.8 V), MHz
     - at least 2.0
     - 2.116
     -
     -
   * - tune_start_low (1.62 V)
     - at least 1
     - 1
     - 1
     - 1
   * - tune_start_high (1.62 V)
     - at least 1
     - 1
     - 1
     - 1
   * - phase_error (1.62 V), deg
     - -3 to +3
     - +1.70
     - +1.36
     - +2.02
   * - amp_ratio, dB
     - -1 to +1
     - -0.00
     - +0.24
     - -0.16
   * - supply_current (1.8 V), uA
     - at most 100
     - 91.6
     - 90.0
     - 93.4
   * - area, um2
     - at most 40000
     - 25836
     -
     -

The phase_error and amp_ratio rows are judged at the nominal bias of 2 uA and
on the nominal sample. amp_ratio holds for the nominal part, and some parts
fail it over mismatch: one of 40 tran samples at tt leaves -1 dB at 1.62 V
and at 1.8 V (section 11.1). At 1.62 V and 125 C the phase error leaves the
-3 to +3 degree limit toward the top of the tuning range: it is -3.70 degrees
at ff_hot at the high end of the tune bench (6.482 uA, this run) and
-6.72 degrees at ss, 125 C (``make crossings`` at commit cf09da1, section 10).
The biases between the nominal and the top of the range were not run on the
present sizes, so where the limit is crossed is not known.

Every sample starts at all three corners (40 of 40 each), and both tuning ends
start at 1.62 V at every corner and at tt, 1.8 V. At 1.62 V the tune bench
gives, at the low and the high end, 0.422 and 2.246 MHz at tt, 0.438 and
2.244 MHz at ss_cold and 0.391 and 2.175 MHz at ff_hot. The tuning range is
specified at tt and 1.8 V; the start at both ends is specified at every corner
at 1.62 V. Every start-up, tran and tune run of the extracted oscillator
passed the injection guard of section 2, with node1 named by its label in the
top cell, and the check against node 2. Over the 137 transients (120 of the
start-up bench, 9 of the tran bench and the two ends of the four tune runs)
the first sample of the wrdata files puts node 1 from 21.7 mV below to
19.5 mV above node 2 at t = 0.

phase_error_mc is measured, because every sample prints a phase. Over the
40 samples of the start-up bench at 1.62 V, phase_dev_deg has a mean of
+1.65 (tt), +1.31 (ss_cold) and +1.94 degrees (ff_hot) and a sample sigma of
1.02, 1.16 and 0.87 degrees. The mean plus three sigma is +4.69, +4.79 and
+4.55 degrees, and the mean minus three sigma is -1.40, -2.18 and
-0.66 degrees. The stretch row phase_error_mc is therefore missed at every
corner, and most at ss_cold (+4.79 degrees).

The stretch rows and the other figures of the tran bench at each corner's
own supply after extraction are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt, 1.8 V
     - ss_cold, 1.62 V
     - ff_hot, 1.98 V
   * - frequency (MHz)
     - 1.000
     - 1.030
     - 0.948
   * - phase error, fitted (deg)
     - +1.93
     - +1.36
     - +2.44
   * - THD of io1 and io2 (%), limit 2 (stretch)
     - 20.0, 13.6
     - 16.7, 11.2
     - 22.6, 15.1
   * - node 1 and node 2 peaks (V)
     - 0.108, 0.194
     - 0.086, 0.148
     - 0.134, 0.246
   * - supply current (uA)
     - 91.6
     - 87.8
     - 94.9
   * - freq_hand_err_pct (%), limit -10 to +10 (stretch)
     - -30.7
     -
     -
   * - tune phase at the low and high ends (deg), limit -3 to +3 (stretch)
     - +1.65, +1.36
     -
     -

The stretch rows tune_phase_low and tune_phase_high are met at tt and 1.8 V.
At 1.62 V the tune bench gives a phase error of +1.44 and -2.23 degrees at
tt, +1.09 and -0.46 degrees at ss_cold and +1.73 and -3.70 degrees at ff_hot
at the low and the high end; no row judges the phase at 1.62 V away from the
nominal bias.

The hand frequency of freq_hand_err_pct takes C1, C2 and the wiring of
node1 and node2 from the extracted netlist of the run (section 6). With the
device terminal capacitances node 1 holds 3857.7 fF and node 2 3623.8 fF, of
which 347.5 fF and 347.2 fF are wiring. The tran frequency lies 30.7 % below
the hand figure, because the large-signal frequency falls with pair
compression and the mirror poles lower the linear pair below eq. (20)
(Sizing report, section 6). The tune bench draws 31.7 uA at the lowest bias
and 288.0 uA at the highest at tt and 1.8 V.


6. Second computations
======================

Each kind of figure that signoff does not re-simulate is compared once with a
second computation in tests/test_benches.py, on the tran bench at tt and
1.8 V. The figures of those computations on the present schematic, made by
the functions of tests/test_benches.py at commit 3fe0660 (the sizes of
commit 78cfd7d), are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Bench
     - Second computation
     - Bound
   * - frequency, fit against an FFT of 40 cycles
     - 1.11080 MHz
     - 1.11175 MHz
     - 0.2 %
   * - phase error, fit against FFT bins of the same 20 cycles
     - +1.4800 deg
     - +1.4796 deg
     - 0.05 deg
   * - THD of io1 and io2, fit against ngspice fourier
     - 19.19 and 13.24 %
     - 18.96 and 13.09 %
     - 15 %
   * - amplitude ratio against (j w C2t + G2) / gm2, with gm2 from the
       io2 and V2 fundamentals and C2t = 3.241 pF and G2 = 0.116 uS from
       the operating point
     - +0.038 dB
     - +0.085 dB
     - 0.5 dB
   * - phase error against the loop model at tt, nominal bias
     - +1.480 deg
     - +0.585 deg
     - 0.5 deg
   * - eq. (20) hand frequency against all poles of the linearised schematic
     - 1.591 MHz
     - 1.371 MHz, 0.862 of the hand figure
     - 0.82 +/- 0.05
   * - injected noise level against .noise at every corner
     - see section 3
     -
     - 2 dB

The phase error against the loop model is missed. The tran phase error lies
0.90 degrees above the model's, against the bound of 0.5 degrees, and
tests/test_benches.py holds that case as an expected failure (the listed miss
phase_model). Every other computation lies within its bound. The poles of the
linearised schematic lie at 0.862 of the hand figure, 0.008 inside the upper
end of the bound.

The noise bench prints the injected level noise_level_pa, the rms of the
source times the square root of twice its step. tests/test_noise.py compares
it with a hand figure (17.21 nA held for 50 ns gives 5.442 pA/rtHz) and with the Welch density of Gaussian samples held for one
step, below a twentieth of the step rate. At commit ddb538f the held samples
of 1 nA for 50 ns gave 0.3161 pA/rtHz against a level of 0.3162 pA/rtHz
(bound 3 %).

ngspice .pz of the oscillator reaches its iteration limit (Sizing report,
section 5), so the hand frequency is compared with all poles of the linearised
schematic from ngspice matrix dumps. The eq. (20) figure is freq_hand_err_pct
of the tran bench, at tt only and at the measured bias. gm1, gm2 and the
device terminal capacitances Cz1, Cz2 and Cx1 are those of the sizing code for
the committed sizes. C1 and C2 are the sky130_fd_pr__cap_mim_m3_1 devices on
node1 and node2 of the qosc cell in the run folder's cells.spice
(ingle/measure/node_capacitance.py), at 2 fF/um2 of (w + 0.15 um)(l + 0.15 um)
as in the sizing code. Every C element from node1 to another net is added to
Cz1, and every C element from node2 to Cz2 + Cx1, so a capacitor between node1
and node2 counts on both nodes. On the schematic the cell holds 13 and 12 MiM
units and no C element, which gives the sizing code's figure. After extraction
the flat qosc cell holds the MiM devices and the wiring. A card on node1 or
node2 that is not a transistor, a MiM device, a C element or a subcircuit
without capacitors is an error, and so are a garbled card and a missing qosc
cell. The bench prints the totals c1t_ff and c2t_ff and the wiring
node1_wiring_ff and node2_wiring_ff beside freq_hand_err_pct. On the present
schematic the tran bench of tests/test_benches.py at commit 3fe0660 printed
c1t_ff = 3510.19, c2t_ff = 3276.60, no wiring on either node and
freq_hand_err_pct = -30.17, which the eq. (20) figure of the sizing code alone
(1.591 MHz) also gives. tests/test_node_capacitance.py checks the reading
against hand figures of a flat cell written by hand in extraction form, with
unequal nodes in both orders, and compares the hand figure of the schematic
flattened into one cell with the sizing code's figure (bound 0.1 %).

7. Start-up fault
=================

The fault gm2_half_width of signoff/qosc.toml applies
tests/faults/gm2_half_width.patch, which halves the fingers of the loop pair
of transconductor 2 (four fingers of 0.84 um to two, finger W kept) in
design/do_cdta.toml. Its build ``make`` re-renders the netlists and benches
and rebuilds the layouts, so that the halved pair is drawn and extracted.
signoff judges a fault only where its row passes without it. startup_yield
passes after extraction (section 5), and signoff caught the fault by
startup_yield, which was 0 in every one of the 120 samples at the three
corners, on the earlier designs whose pair had four fingers of 0.42 um
(``signoff run signoff/qosc.toml`` in ``bash .ci/run`` at commits c45bbb1
and 5b262c7, and ``signoff run signoff/qosc.toml`` on commit cf5ed80
(outside CI)). The start-up bench prints tail_rms_ua beside started, so that
equal counts of a run where mismatch did not act can be told apart.
tests/test_fault.py also applies the patch to a copy, renders the netlists
and the start-up bench, and runs one sample per corner at 1.62 V on the
schematic. The design must start at every corner and the faulty copy at
none. On the present design it passed (``python -m pytest -q
tests/test_fault.py`` at commit 3fe0660, 3 passed).

8. CI budget
============

``make bench-time`` times one start-up run at ss_cold (nominal sample) on one
core, signoff's own set-up included. Since the oscillator is laid out it runs
on the extracted netlist. The figures are listed in the following table, each
the first of two runs on an otherwise loaded machine.

.. list-table::
   :header-rows: 1

   * - Netlist and noise step
     - Commit
     - One start-up run
   * - schematic, 50 ns
     - f1f1d35
     - 8.6 s
   * - extracted, 50 ns
     - c45bbb1
     - 13.1 s
   * - extracted, 100 ns
     - 9bff652
     - 9.5 s

At those commits the extracted netlist held 49 shorted dummy transistors, 24
dummy MiM units and 431 wiring capacitors beside the 241 transistors of the
schematic. The present schematic holds 249 transistors (commit 78cfd7d),
against 244 at commit 494f379. The number of time points does not change (6590
in the 75 us run with the 50 ns step), because every noise sample is a
breakpoint and each takes about four points. The start-up runs on the
extracted netlist therefore took 1.5 times as long as on the schematic.
Halving the number of noise samples (a step of 1/(10 f0) in place of
1/(20 f0)) halves the time points, and the run takes 0.7 times as long.

The noise step was changed against the run before it. ``signoff run
signoff/qosc.toml --only spec`` with the 100 ns step (commit 6192e43, two
cores) gave every row within 0.2 % of the frequency and 0.03 degrees of the
phase of the CI run at c45bbb1 with the 50 ns step. The same sample (7 at
ss_cold) does not start, the started shares are equal, and the mean phase of
the start-up samples moves by -0.07 to -0.09 degrees. No row, corner or
sample count changed, and the length of the start-up bench stays at
60 cycles.

CI was timed on two cores: ``bash .ci/run`` on a clean clone, held to two
cores with taskset, with an empty HOME. The times of its parts, as pytest and
signoff print them (the sum of a configuration's checks), are listed in the
following table, beside the budget of Ingle architecture, section 5.5. Both
runs shared the machine with other runs on the other cores, the first with
more of them.

.. list-table::
   :header-rows: 1
   :widths: 34 18 12 18 18

   * - Item
     - Runs
     - Budget
     - c45bbb1, 50 ns
     - 9bff652, 100 ns
   * - Python set-up, make and the ring check
     - 1
     - 4 min
     - not timed apart
     - not timed apart
   * - pytest (934 cases)
     - 1
     - 3 min
     - 6.5 min
     - 3.6 min
   * - primitives sign-off (27 cells, pair, mirror and MiM samples, one
       fault)
     - DRC, LVS, PEX, operating points and .ac
     - 10 min
     - 2.0 min
     - 1.9 min
   * - qosc DRC, LVS and PEX
     - 2 cells
     - (below)
     - 0.2 min
     - 0.2 min
   * - qosc spec after extraction (start-up 120 runs, tran 9, tune 1)
     - 130
     - 24 min with the fault
     - 16.1 min
     - 10.0 min
   * - qosc faults (start-up fault 120 runs, c2_open, metal_spacing,
       ring_deleted, each with its build)
     - 120 and three builds
     - (above)
     - 23.1 min
     - 13.8 min
   * - vamodel and the allpass sign-off
     -
     - 12 min
     - not built
     - not built
   * - Total
     -
     - 60 min
     - 48.2 min
     - 29.7 min

Both runs ended with exit status 0. The run with the 50 ns step took
48.2 minutes, near the 50 minutes that leave room for the Verilog-A bench
and the all-pass sign-off, so the noise step was coarsened. With it CI takes
29.7 minutes on two cores. The sample count stays as the specification sets
it (40 samples at three corners).

The CI run at commit 1209cd5, which adds the check of node 1 against node 2
and the wiring share check after the sign-off, took 33.0 minutes on two
cores with an empty HOME, beside a second CI run on two other cores whose
python3 was 3.13. pytest took 4.2 minutes (1019 cases), the qosc spec
11.2 minutes and its faults 15.1 minutes. Both runs ended with exit status
0.

The CI run at commit 214fd01, on the resized design whose tune bench the
sign-off runs at tt and 1.8 V and at every corner at 1.62 V, took
44.8 minutes on two cores with an empty HOME and no other run on those
cores, and ended with exit status 0. pytest took 5.0 minutes (1224 cases and
9 listed misses), the qosc faults 18.7 minutes and the qosc spec most of the
rest. That leaves about 15 minutes of the 60, against the 12 minutes that
the budget above holds for the Verilog-A bench and the all-pass sign-off.

9. Trial of a larger C1
=======================

This trial is a record of the earlier design of section 4, whose MiM unit
was 10.75 um. Because the start-up share at ss_cold missed 0.95 on that
design, C1 of 14 units was tried on a copy of the working tree, first with
the unit kept (10.75 um) and then with the unit that the sizing code gave
for 14 units (10.55 um). The figures of ``signoff sim`` on those copies are
listed in the following table. The trial was not kept, because the tt
frequency moved 6 to 9 % toward the lower limit of freq_typ before
extraction, THD rose, and the sample at ss_cold that was damped stayed
damped.

.. list-table::
   :header-rows: 1

   * - C1
     - Unit (um)
     - Start-up share at ss_cold
     - Frequency at tt, 1.8 V (MHz)
     - THD of io1 at ff_hot (%)
   * - 13 units (design)
     - 10.75
     - 0.925
     - 0.980
     - 18.8
   * - 14 units
     - 10.75
     - 0.975
     - 0.890
     - 22.9
   * - 14 units
     - 10.55
     - 0.975
     - 0.920
     - 23.2

10. Crossings
=============

``make crossings`` runs the start-up and tran benches once, at the nominal
sample, on the extracted oscillator at the crossings of signoff/crossings.toml,
all at 1.62 V: ss at 125 C with high passives, ff at -40 C with low passives,
ff at 125 C with low passives, and at 27 C ff with high passives and ss with
low passives. It also runs the tune bench at ss, 125 C with high passives
at 1.62 V and 1.8 V, and the summary judges started_low and started_high
against the specification's tune_start_low and tune_start_high at both
supplies, because the use case asks for a start at every supply. The run
below is ``make crossings SIM_CORES=3`` at commit cf09da1 (the sizes of
commit 78cfd7d): ``signoff sim signoff/crossings.toml startup tran --corner
ss_hot,ff_cold,ff_hot_1v62,ff_rc_high,ss_rc_low --samples 0 --at vdd=1.62
-j 3`` and ``signoff sim signoff/crossings.toml tune --corner ss_hot
--samples 0 --at vdd=1.62,1.8 -j 3``, judged by python -m
ingle.measure.crossings against the limits of the specification. It misses
no binding limit. Both signoff sim calls exit 1 because they also judge rows
where those are not specified: freq_typ at the crossings (the nominal
frequency is 0.777 MHz at ss, 125 C and 1.259 MHz at ff, -40 C) and the
tuning rows at ss, 125 C. The figures are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Figure
     - ss, 125 C
     - ff, -40 C
     - ff, 125 C
     - ff, 27 C, passives high
     - ss, 27 C, passives low
   * - start-up (started), nominal sample
     - 1
     - 1
     - 1
     - 1
     - 1
   * - start-up phase error (deg)
     - +1.28
     - +1.54
     - +1.83
     - +1.34
     - +1.71
   * - tran phase error (deg), limit -3 to +3
     - +1.40
     - +1.78
     - +2.02
     - +1.49
     - +1.92
   * - amplitude ratio (dB), limit -1 to +1
     - +0.20
     - -0.05
     - -0.05
     - +0.03
     - +0.11
   * - THD of io1 and io2 (%), limit 2 (stretch)
     - 17.3, 11.7
     - 21.0, 13.6
     - 21.6, 14.0
     - 17.7, 12.1
     - 20.9, 13.6
   * - frequency (MHz)
     - 0.777
     - 1.259
     - 0.952
     - 0.926
     - 1.087
   * - supply current at 1.62 V (uA)
     - 90.9
     - 88.7
     - 91.8
     - 90.2
     - 89.2

At ss, 125 C the tune bench starts at both ends at 1.62 V and at 1.8 V. The
high end runs at 1.792 MHz with a phase error of -6.72 degrees at 1.62 V, and
at 1.568 MHz with -1.43 degrees at 1.8 V; these figures are shown only,
because tune_high and tune_phase_high are judged at tt and 1.8 V.

The crossings are run at the nominal sample only. The phase error over
40 mismatch samples at the crossings, which finding R22 of the design review
asks for, is not run.


11. Populations
===============

``make mc`` runs the start-up bench over MC_STARTUP mismatch samples (500 by
default) at 1.62 V, and the tran bench and the tune bench over MC_SAMPLES
samples (40) each at 1.62 V and 1.8 V, at tt, ss_cold and ff_hot on the
extracted oscillator, outside CI. signoff seeds a sample by its number, so
the first samples of a longer call are those of a shorter one.

For the tune runs at 1.62 V the summary gives, at each corner, the share of
samples in which the high end starts (started_high) and the share in which
the low end starts (started_low), and then the least of each share over the
corners. Each share is held to the bound of startup_yield, which is the bar
asked of the population. The rows tune_start_low and tune_start_high judge
the nominal sample only. The spread of f_high_mhz and phase_dev_high_deg over
the samples that start at the high end is shown only, because tune_high and
tune_phase_high are judged at tt and 1.8 V. A sample in which an end does not
start is counted, and a sample without a start flag fails the summary.

11.1 Present sizes
------------------

``make mc`` was not run whole on the sizes of commit 78cfd7d. The calls of
it that were run, at commit e223703 (tracked files clean, the sizes of
78cfd7d) on the extracted oscillator, are those of tt with MC_STARTUP=100
(``make mc SIM_CORES=6 MC_STARTUP=100``, stopped after the tune call at
1.8 V at tt), and the tune call at 1.62 V at tt, ss_cold and ff_hot over
20 samples each (``signoff sim signoff/qosc.toml tune --corner CORNER
--samples 20 --at vdd=1.62 -j 2``, each through python -m
ingle.measure.runs with its log and checked by python -m
ingle.measure.population check). The 1.62 V tune runs are the longest of
``make mc`` and were cut from 40 to 20 samples for time. The summary of
``make mc`` needs every call at every corner, so it was not written; the
lines below come from the summary's own line functions (startup_lines,
tran_lines, tune_lines and low_tune_lines of python -m
ingle.measure.population) run on each call's folder. The start-up calls at
ss_cold and ff_hot, their tran calls and their tune calls at 1.8 V were not
run on the present sizes.

At the top of the bias range at 1.62 V the high end starts in 20 of 20
samples at tt, ss_cold and ff_hot (share 1.00 against the 0.95 bar of
startup_yield), and the low end in 20 of 20 at tt and ff_hot and 19 of 20 at
ss_cold (share 0.95, at the bar: sample 10 does not start at the low end,
where the eps_eq floor of the Sizing report, section 4, is missed). Over the
samples the high end runs at 2.240, 2.237 and 2.171 MHz on average with a
sigma near 0.03 MHz, and its phase error has a mean of -2.08, -0.30 and
-3.50 degrees with a sigma of 0.59, 0.64 and 0.50 degrees at tt, ss_cold and
ff_hot; no row judges the phase at 1.62 V away from the nominal bias.

At tt every one of the 100 start-up samples starts. The phase error of the
start-up bench at 1.62 V has a mean of +1.65 degrees and a sigma of
0.94 degrees over the 100 samples, a mean plus 3 sigma of +4.46 degrees
(phase_error_mc missed), and 6 samples lie beyond 3 degrees (12, 13, 44, 58,
72 and 87). The tran bench starts in 40 of 40 samples at 1.62 V and 1.8 V,
with a phase error of +1.83 and +2.08 degrees on average and a sigma of
1.02 degrees at both. Both tuning ends start in 40 of 40 samples at 1.8 V;
f_low reaches 0.459 MHz (sample 8) and f_high falls to 2.044 MHz
(sample 16). The supply current at 1.8 V has a mean of 91.69 uA and a sigma
of 2.41 uA, a mean plus 3 sigma of 98.91 uA against the 100 uA that the
design review's R28 holds over samples.

amp_ratio judges the nominal part only. Over mismatch sample 31 of the 40
tran samples at tt leaves -1 to +1 dB at both supplies (-1.38 dB at 1.62 V and
-1.43 dB at 1.8 V), with a sigma of 0.40 dB about a mean of -0.06 and
-0.14 dB; the ratio over mismatch at ss_cold and ff_hot was not run on the
present sizes.

11.2 The whole run on the earlier sizes
---------------------------------------

The whole ``make mc`` was made at commit cf5ed80 on the sizes of commit
494f379, before the resizing of commit 78cfd7d and before ``make mc`` held
the tune runs at 1.62 V, and took about 90 minutes on six cores beside other
runs. Its figures are a record of that design.

Every one of the 1500 start-up samples starts, 300 of 300 at ss_cold among
them (292 of 300 at commit 2bd63e9, before the resizing). Over the first 300
samples at ss_cold the phase error has a mean of +0.93 degrees and a sigma of
0.89 degrees, and 3 lie beyond 3 degrees (+1.53, 1.26 and 36 of 292 at
2bd63e9). The stretch row phase_error_mc, the mean plus 3 sigma within
3 degrees, is missed at every corner: +3.62 (tt), +3.55 (ss_cold) and
+3.59 degrees (ff_hot) over 500 samples. The same few samples lie beyond
3 degrees at all three corners (144, 161, 162, 396 and 403), so the tail is
set by mismatch more than by the corner. Both tuning ends start in 119 of
the 120 tune samples at 1.8 V; sample 15 at ss_cold does not start at the low
end.
The supply current at 1.8 V has a mean plus 3 sigma of 100.35 uA (tt),
99.92 uA (ss_cold) and 100.86 uA (ff_hot), with a sigma of 2.5 to 3.2 uA,
against the 100 uA that the design review's R28 holds over samples
(supply_current itself judges the mean at the nominal sample, 93.4 uA at
ff_hot).

The start-up tail gives a check on the loop model's sigma(eps). With no
failure in 300 samples, the failing share at ss_cold is at most 0.99 % at
95 % confidence, which allows a sigma(eps) of at most 0.050 about the model
eps_eq of 0.157 with 0.04 needed to start (Sizing report, section 4). The
model's sigma(eps) at ss_cold is 0.057, 1.14 times that bound
(tests/test_mc_figures.py holds it within 1.5 times; a model twice as wide
would fail). The phase sigma of the 500 samples lies at 1.03 to 1.07 times
the sizing's estimate through each copy's gain share (0.750, 0.855 and
0.647 degrees, Sizing report, section 11), and at 0.61 to 0.68 of the plain
estimate of d radians for a copy error d (1.229, 1.441 and 1.027 degrees),
which is listed as a miss at tt and ss_cold.

The summary that python -m ingle.measure.population wrote for the run
(build/mc/summary.txt) follows.

.. code-block:: text

   qosc mismatch population on the extracted netlist (make mc, outside CI)
   commit cf5ed80, tracked files clean when the calls were made

   commands (exit status)
     signoff sim signoff/qosc.toml startup --corner tt --samples 500 --at vdd=1.62 -j 6 --out build/mc/startup_tt_1.62  (0)
     signoff sim signoff/qosc.toml tran --corner tt --samples 40 --at vdd=1.62 -j 6 --out build/mc/tran_tt_1.62  (0)
     signoff sim signoff/qosc.toml tran --corner tt --samples 40 --at vdd=1.8 -j 6 --out build/mc/tran_tt_1.8  (0)
     signoff sim signoff/qosc.toml tune --corner tt --samples 40 --at vdd=1.8 -j 6 --out build/mc/tune_tt_1.8  (0)
     signoff sim signoff/qosc.toml startup --corner ss_cold --samples 500 --at vdd=1.62 -j 6 --out build/mc/startup_ss_cold_1.62  (0)
     signoff sim signoff/qosc.toml tran --corner ss_cold --samples 40 --at vdd=1.62 -j 6 --out build/mc/tran_ss_cold_1.62  (0)
     signoff sim signoff/qosc.toml tran --corner ss_cold --samples 40 --at vdd=1.8 -j 6 --out build/mc/tran_ss_cold_1.8  (0)
     signoff sim signoff/qosc.toml tune --corner ss_cold --samples 40 --at vdd=1.8 -j 6 --out build/mc/tune_ss_cold_1.8  (0)
     signoff sim signoff/qosc.toml startup --corner ff_hot --samples 500 --at vdd=1.62 -j 6 --out build/mc/startup_ff_hot_1.62  (0)
     signoff sim signoff/qosc.toml tran --corner ff_hot --samples 40 --at vdd=1.62 -j 6 --out build/mc/tran_ff_hot_1.62  (0)
     signoff sim signoff/qosc.toml tran --corner ff_hot --samples 40 --at vdd=1.8 -j 6 --out build/mc/tran_ff_hot_1.8  (0)
     signoff sim signoff/qosc.toml tune --corner ff_hot --samples 40 --at vdd=1.8 -j 6 --out build/mc/tune_ff_hot_1.8  (0)

   tt, 1.62 V
     startup  started 500 of 500 (1.0000; startup_yield at least 0.95)
              damped (io1 shrinking, or no oscillation found): 0
              too slow (io1 growing, under 0.25 of the expected amplitude): 0
              io2 short (io1 grown past both bounds, io2 not): 0
              phase_dev_deg over 500 started: mean +1.257, sigma 0.789, mean+3sigma +3.623, mean-3sigma -1.109 deg; beyond -3 to +3 deg 7 (samples 144, 161, 162, 248, 396, 403, 404)
     tran     started 40 of 40, not started 0
              phase_dev_deg over 40 started: mean +1.511, sigma 0.677, mean+3sigma +3.543, mean-3sigma -0.521 deg; beyond -3 to +3 deg 0

   tt, 1.8 V
     tran     started 40 of 40, not started 0
              phase_dev_deg over 40 started: mean +1.832, sigma 0.690, mean+3sigma +3.903, mean-3sigma -0.239 deg; beyond -3 to +3 deg 3 (samples 3, 18, 21)
              idd_ua over 40 started: mean 91.718, sigma 2.878, mean+3sigma 100.351 uA (supply_current at most 100)
     tune     started at both ends 40 of 40, failing 0
              f_low_mhz max 0.4312 (sample 34, of 40 started low; tune_low at most 0.5), f_high_mhz min 2.0821 (sample 8, of 40 started high; tune_high at least 2)

   ss_cold, 1.62 V
     startup  started 500 of 500 (1.0000; startup_yield at least 0.95)
              damped (io1 shrinking, or no oscillation found): 0
              too slow (io1 growing, under 0.25 of the expected amplitude): 0
              io2 short (io1 grown past both bounds, io2 not): 0
              phase_dev_deg over 500 started: mean +0.906, sigma 0.883, mean+3sigma +3.554, mean-3sigma -1.741 deg; beyond -3 to +3 deg 5 (samples 144, 161, 162, 396, 403)
     tran     started 40 of 40, not started 0
              phase_dev_deg over 40 started: mean +1.155, sigma 0.767, mean+3sigma +3.455, mean-3sigma -1.145 deg; beyond -3 to +3 deg 0

   ss_cold, 1.8 V
     tran     started 40 of 40, not started 0
              phase_dev_deg over 40 started: mean +1.478, sigma 0.769, mean+3sigma +3.784, mean-3sigma -0.828 deg; beyond -3 to +3 deg 0
              idd_ua over 40 started: mean 90.242, sigma 3.226, mean+3sigma 99.920 uA (supply_current at most 100)
     tune     started at both ends 39 of 40, failing 1 (sample 15)
              f_low_mhz max 0.4390 (sample 34, of 39 started low; tune_low at most 0.5), f_high_mhz min 2.0101 (sample 8, of 40 started high; tune_high at least 2)

   ff_hot, 1.62 V
     startup  started 500 of 500 (1.0000; startup_yield at least 0.95)
              damped (io1 shrinking, or no oscillation found): 0
              too slow (io1 growing, under 0.25 of the expected amplitude): 0
              io2 short (io1 grown past both bounds, io2 not): 0
              phase_dev_deg over 500 started: mean +1.512, sigma 0.693, mean+3sigma +3.592, mean-3sigma -0.568 deg; beyond -3 to +3 deg 7 (samples 144, 161, 162, 248, 396, 403, 404)
     tran     started 40 of 40, not started 0
              phase_dev_deg over 40 started: mean +1.770, sigma 0.604, mean+3sigma +3.583, mean-3sigma -0.043 deg; beyond -3 to +3 deg 0

   ff_hot, 1.8 V
     tran     started 40 of 40, not started 0
              phase_dev_deg over 40 started: mean +2.127, sigma 0.616, mean+3sigma +3.974, mean-3sigma +0.280 deg; beyond -3 to +3 deg 4 (samples 3, 18, 21, 32)
              idd_ua over 40 started: mean 93.375, sigma 2.495, mean+3sigma 100.859 uA (supply_current at most 100)
     tune     started at both ends 40 of 40, failing 0
              f_low_mhz max 0.3982 (sample 34, of 40 started low; tune_low at most 0.5), f_high_mhz min 2.1320 (sample 20, of 40 started high; tune_high at least 2)
