# A corner whose R and C differ, which the simulation driver cannot take
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_mixed"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "low"
