# ---------------------------------------------------------------------------
# rules_without_pitch.toml: rule file that lost its layout pitches
# ---------------------------------------------------------------------------
[rules]
"m1.2" = 0.14

[areas]
"m1.6" = 0.083
