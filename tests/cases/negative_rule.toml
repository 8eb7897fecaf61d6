# ---------------------------------------------------------------------------
# negative_rule.toml: rule file with a spacing of the wrong sign
# ---------------------------------------------------------------------------
[rules]
"m1.2" = -0.14

[areas]
"m1.6" = 0.083

[pitch]
grid = 0.005
