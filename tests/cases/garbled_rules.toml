# a rule file cut off in the middle of a table
[rules]
"m1.2" = 0.14
"m1.1" =
