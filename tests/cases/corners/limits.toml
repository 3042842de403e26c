kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 2.375
temp = 85

[[corner]]
name = "hot"
process = "ff"
vdd = 2.625
temp = 85

[[spec]]
name = "gain_high"
figure = "sparams.s21_1g_db"
min = 9
at = {range_high = 1}

[[spec]]
name = "gain_low"
figure = "sparams.s21_1g_db"
min = 2
max = 6
at = {range_high = 0}
