# A configuration with two rows of its own, one of them a stretch row
include = "tests/cases/datasheet_words.limits.toml"

[[spec]]
name = "overshoot"
figure = "settling.overshoot_pct"
max = 10
unit = "%"

[[spec]]
name = "supply_current_corners"
figure = "current.idd_ma"
max = 1.2
unit = "mA"
stretch = true
