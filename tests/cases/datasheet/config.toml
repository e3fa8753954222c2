include = "tests/cases/datasheet/limits.toml"

[[cell]]
name = "prop_amp"
layout = "build/layout/prop_amp.gds"
schematic = ["circuits/prop_amp.sp", "circuits/prop_fc.sp", "circuits/boost_n.sp"]

[[spec]]
name = "boost_margin"
figure = "boost.pm_deg"
min = 45
unit = "deg"
about = "worst gain-boost loop"

[[bench]]
name = "loop"
deck = "benches/loop.sp"
