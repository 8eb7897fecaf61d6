# Ingle

Ingle is a current-mode quadrature oscillator for the SkyWater SKY130 process,
built from one DO-CDTA (dual-output current differencing transconductance
amplifier) and two grounded MiM capacitors, at 1 MHz from a single 1.8 V
supply. A first-order current-mode all-pass filter reuses the same DO-CDTA.
Every layout is generated from Python on laygo2 with the project's own SKY130
templates and grids.

## 1. Status

The technology (layers, rules, transistor, tap, ring and MiM templates,
grids) and the primitive library are built: common-centroid multi-output NMOS
and PMOS current mirrors with dummies (mirror_n_s, mirror_n_m, mirror_n_l,
mirror_p_s, mirror_p_m, mirror_p_l), the common-centroid NMOS differential
pair (diffpair_s, diffpair_m, diffpair_l), the common-centroid NMOS quad of
four halves on one tail (quad_s, quad_m, quad_l), the NMOS gate-capacitor
decap (decap_s, decap_m, decap_l), the common-centroid MiM capacitor
pair (mimcc_s, mimcc_m, mimcc_l), P-substrate and N-well guard rings
around the pairs and PMOS mirrors (ring_p_s, ring_p_m, ring_p_l, ring_n_s,
ring_n_m, ring_n_l), and NMOS mirrors with cascoded branches (cascode_s,
cascode_m, cascode_l). The ring enclosure check (ingle/checks/rings.py) runs on
the built rings. The primitives and their figures are described in
doc/primitives.rst.

The DO-CDTA is sized by code from the reference paper's equations and kit
fits, and the DO-CDTA and oscillator schematics are rendered from those sizes.
The sizing report (doc/sizing.rst) compares every sizing target with ngspice
at the three corners and both tuning ends. The start-up, tran and tune benches
of the oscillator run through signoff on the schematic, with the start-up
fault, and the bench report (doc/benches.rst) gives their figures. The
DO-CDTA is drawn from the primitives (ingle/cells/do_cdta.py), and
signoff/qosc.toml signs it off in DRC, LVS and extraction. Its floorplan,
matched groups and extracted figures are in doc/layout.rst. The oscillator's
top cell (ingle/cells/qosc.py) places the DO-CDTA above a shielded
common-centroid array of C1 and C2 (ingle/cells/capacitors.py), and
signoff/qosc.toml signs it off in DRC, LVS and extraction and judges every
oscillator row on its extracted netlist. The figures after extraction are in
doc/benches.rst. Everything that the specification names and that is not
built or met yet is listed in signoff/pending.

After extraction (`signoff run signoff/qosc.toml` on commit e6a0ba4) the
oscillator meets every binding row that is built: it starts in 40 of 40
mismatch samples at tt, ss_cold and ff_hot at 1.62 V, runs at 1.000 MHz at tt
and 1.8 V, tunes from 0.421 to 2.116 MHz at tt and 1.8 V with ibias from
0.669 to 6.482 uA, and starts at both ends of that bias range at 1.62 V at
tt, ss_cold and ff_hot (tune_start_low and tune_start_high). At ss, 125 C it
starts at both ends at 1.62 V and at 1.8 V, and at every crossing of
signoff/crossings.toml it meets the binding limits (`make crossings` at commit
cf09da1). Over mismatch the high end at 1.62 V starts in 20 of 20 samples at
tt, ss_cold and ff_hot (the make mc tune calls at commit e223703, Bench report,
section 11.1). The phase and amplitude-ratio rows are judged at the nominal
bias on the nominal part: at 1.62 V and 125 C the phase error leaves
-3 to +3 degrees toward the top of the tuning range, and over mismatch some
parts leave the amplitude ratio's -1 to +1 dB (one of 40 at tt).

## 2. Set-up and use

The two commands below do all set-up on a fresh machine. The first builds the
Python environment, every netlist, bench and layout, and runs the sign-off.
The second runs the tests and then the sign-off.

| Command | Result |
|---|---|
| `make signoff` | venv, netlists in netlist/, benches in benches/, layouts in build/gds/, then `signoff run` on every configuration |
| `make test` | the same build, pytest, then the sign-off |

`make` alone builds without the sign-off, which is what the start-up fault of
signoff/qosc.toml rebuilds. `make test` also runs `make check-rings`, the
guard ring enclosure check on the built ring cells and on the two ringed
pairs of the DO-CDTA (pair 1 and the quad of transconductor 2). After
`make test`, CI (.ci/run) runs `make wiring-share` on the extraction that the
sign-off has just made.

The targets below remake the generated design files or give figures of the
layouts and the populations. They are run by hand, not by CI, except
`make wiring-share`. The design files that they remake are committed.

| Command | Result |
|---|---|
| `make fit` | design/kit_fit.toml, the square-law and Pelgrom fits of the kit devices |
| `make loop` | the loop model table of mirror poles at every corner and tuning end, with its comparisons against the schematic (build/loop) |
| `make sizing` | design/do_cdta.toml, the DO-CDTA and oscillator netlists, the loop model and ngspice checks in build/sizing and doc/sizing.rst |
| `make noise` | design/noise.toml, the injected noise level of node 1 from .noise on the damped static case at every corner, then the benches |
| `make study-injection-op` | every node of the start-up bench's operating point on the schematic against node 2, at the three corners, 1.62 to 1.98 V and both tuning ends, for the window of the injection guard (build/study/injection_op) |
| `make bench-time` | one start-up run at ss_cold on one core, timed and printed |
| `make pair-caps` | the d1 and d2 junction and wiring capacitance of the extracted pairs (signoff extract) |
| `make layout-caps` | the wiring and junctions of node 1, node 2 and every diode node of the extracted DO-CDTA, and the loop model and its second simulations with them (build/wiring) |
| `make qosc-caps` | the MiM and wiring capacitance of node1 and node2 of the extracted oscillator against a hand figure of the drawn shapes |
| `make mc` | the start-up bench over 500 mismatch samples (MC_STARTUP) at tt, ss_cold and ff_hot at 1.62 V, the tran bench over 40 samples (MC_SAMPLES) at 1.62 and 1.8 V and the tune bench over 40 samples at 1.62 and 1.8 V at each corner, on the extracted netlist and on at most 6 cores (SIM_CORES). Each `signoff sim` call leaves its runs in build/mc/BENCH_CORNER_VDD and its log beside them. build/mc/summary.txt gives the start-up share with the samples that did not start, the spreads of phase error, supply current and tuning ends, the share of samples that start at each tuning end at 1.62 V against the bound of startup_yield with the least share over the corners, the commit and the commands. The target fails when a call fails or a run gives no figures |
| `make crossings` | the start-up and tran benches at the nominal sample on the extracted netlist, at the crossings of signoff/crossings.toml (ss at 125 C, ff at -40 C and at 125 C, ff with high and ss with low passives at 27 C, all at 1.62 V), and the tune bench at ss at 125 C at 1.62 V and 1.8 V. build/crossings/summary.txt judges each crossing against the specification's limits, and the tune bench's start at each end against tune_start_low and tune_start_high at both supplies. A failed run fails the target, and a missed limit is only reported |
| `make wiring-share` | the wiring share of node1 and node2 in the oscillator's extraction that `signoff run` leaves (build/signoff/qosc/netlists/qosc.spice), against the WIRING_SHARE of the sizing; it fails when their geometric mean is more than 10 % from it |

## 3. Tools

The tools below must be on PATH. CI (.ci/run) stops with a message naming the
one that is missing.

| Tool | Use |
|---|---|
| signoff | the sign-off tool: DRC, LVS, extraction and the specification's rows |
| ngspice 45 | benches, run by signoff; the sizing checks and the schematic tests |
| Magic 8.3, netgen | extraction and LVS, run by signoff |
| KLayout 0.30 | DRC deck run by signoff, and klayout.db for writing GDS |
| Python 3.11 | generators and tests, in a venv made by make. make takes `python3.11` where it is on PATH and `python3` otherwise, and stops with "Python 3.11 is needed" when that is another version; `make PYTHON=...` names another interpreter |
| make, patch | build, and the fault patches of signoff |
| taskset | holds the run of make bench-time to one core |

The sign-off is `signoff run signoff/NAME.toml`. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, and that is not a sign-off.

The SKY130 kit is read from $PDK_ROOT (sky130A). The Python packages are
listed in requirements.txt and are all taken from PyPI as named. Only packages
that the code imports are listed. jinja2 renders the DO-CDTA and oscillator
netlists and the sizing report. scipy gives the Welch density of the noise
bench (scipy.signal.welch), the least-residual frequency of the waveform fits
(scipy.optimize.minimize_scalar) and the root searches of the sizing and the
loop model. The linear least-squares fits (kit fits, harmonic fits, mirror
transfer) stay with numpy.linalg.lstsq, which scipy would only repeat.
laygo2 writes GDS through gdspy, which is not used here (Tool usage, section
1, gives the reason).

spicelib is not installed, for two reasons. The benches are run by signoff,
which calls ngspice itself, and their post scripts read the wrdata text files
that the decks write, which spicelib has no reader for. The sizing runs need a
.spiceinit of their own in each run folder, a time-out and a scan of the log
for ngspice's error lines, which ingle/design/spice.py does in one subprocess
call, so spicelib's runner would add a layer without taking any of that away.

## 4. Repository

The repository holds the sources, the generated views that are committed
with their generators, and the sign-off configuration, as listed in the
following table.

| Path | Contents |
|---|---|
| ingle/tech | SKY130 layer map, rule file, laygo2 templates and grids, GDS writer |
| ingle/primitives | one primitive generator per file, and the build script |
| ingle/checks | own layout checks: the guard ring enclosure check |
| ingle/measure | waveform measurements (frequency, quadrature phase, distortion), the started test, the noise density and its match, the figures of each bench from its run folder, the summaries of the mismatch and crossing runs, and the junctions and wiring of extracted netlists |
| ingle/design | kit fits, DO-CDTA sizing, loop model, the loop model with the extracted wiring, ngspice checks of the sizing, the injected noise level, the wiring share check of the extracted oscillator, the operating-point study of the injection guard, report generator |
| design | generated sizes (do_cdta.toml), kit fits (kit_fit.toml) and the injected noise level (noise.toml) |
| netlist | primitive schematics typed out from the cells' descriptions by netlist/primitives.py, netlist/mimcc.py and netlist/rings.py, DO-CDTA and oscillator schematics rendered by netlist/cells.py from netlist/templates |
| benches | ngspice decks of the specification's rows (the oscillator's rendered by benches/render.py from benches/templates), their post scripts (benches/post.py), sizing decks in benches/sizing, studies in benches/study |
| signoff | configurations, locked limits, pending list, and the crossing corners that make crossings runs (crossings.toml) |
| doc | design review table, sizing report, bench report, primitive figures and tool record |
| tests | pytest cases, own inputs in tests/cases, files taken from elsewhere in tests/fixtures, fault patches in tests/faults |

The Python packages stand in layers, and each imports only from itself and
the layers below it: ingle/tech, ingle/primitives, ingle/checks, netlist,
ingle/measure, ingle/design, benches. ingle/measure holds the measurements
alone, so that the sizing checks of ingle/design can use them. The noise
level, which runs the noise bench through the sizing's ngspice runner, is
therefore in ingle/design, and the post scripts, which compare the tran
frequency with the sizing's hand figure, are in benches. tests/test_layers.py
holds this order and finds any import loop.
