kind = "models"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = 85

[[corner]]
name = "fast"  # a comment
vdd = 1.98
temp = -40

[[spec]]
name = "insertion_loss"
max = 2.5
