# ---------------------------------------------------------------------------
# mc_figures.toml: figures of make mc and of make sizing, typed by hand from
# their outputs, for tests/test_mc_figures.py
# ---------------------------------------------------------------------------

# Start-up at ss_cold, 1.62 V on the extracted oscillator: samples 1 to 300
# of signoff sim signoff/qosc.toml startup --corner ss_cold --samples 500
# --at vdd=1.62 in make mc at commit cf5ed80 (signoff seeds a sample by its
# number, so these are the samples of a 300-sample run). eps_eq and
# sigma(eps) are the loop model's at ss_cold and the nominal bias on the
# schematic (make sizing at commit 494f379, same sizes).
[tail]
samples   = 300
failed    = 0
eps_eq    = 0.1568
sigma_eps = 0.0571

# Sample sigma of phase_dev_deg over the 500 start-up samples at 1.62 V
# (make mc at commit cf5ed80), and the sizing's estimate from the copy
# errors of the z2/z3 and x1b/x1c pairs, d radians for a copy error d
# (plain_deg) and with each copy error taken through its gain share
# (estimate_deg), make sizing at commit 494f379, Sizing report, section 11.
[phase.tt]
mc_sigma_deg = 0.789
estimate_deg = 0.750
plain_deg    = 1.229

[phase.ss_cold]
mc_sigma_deg = 0.883
estimate_deg = 0.855
plain_deg    = 1.441

[phase.ff_hot]
mc_sigma_deg = 0.693
estimate_deg = 0.647
plain_deg    = 1.027
