[[corner]]
name = "tt"
vdd = 1.8

[[corner]]
name = "ss_hot"
temp = 85
