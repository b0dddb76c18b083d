include = "tests/cases/datasheet.limits.toml"

[[spec]]
name = "ring_supply"
figure = "ring.supply_ratio"
max = 0.333
