kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "lonely"
process = "tt"
vdd = 1.2
temp = 27
