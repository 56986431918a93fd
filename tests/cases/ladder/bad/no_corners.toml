kind = "models"

[[spec]]
name = "insertion_loss"
max = 2.5
