# ---------------------------------------------------------------------------
# garbled_rules.toml: rule file cut off inside a table
# ---------------------------------------------------------------------------
[rules]
"m1.2" = 0.14
"m1.1" =
