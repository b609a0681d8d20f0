# Two rows of a specification, one of them a stretch row
[[spec]]
name = "pm"
figure = "stability.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "psrr"
figure = "psrr.psrr_10k_db"
min = 60
unit = "dB"
stretch = true
