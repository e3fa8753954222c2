# Crossings of the specification's ranges beyond the locked corners, run by `make crossed`
include = "signoff/nyapipe.toml"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.71
temp = 105
res = "low"
cap = "low"

[[corner]]
name = "ss_rc_low"
process = "ss"
vdd = 1.71
temp = 105
res = "low"
cap = "low"

[[corner]]
name = "ff_rc_high"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"
