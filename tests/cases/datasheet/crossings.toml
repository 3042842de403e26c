include = "gielink.toml"
name = "gielink_crossings"

[[corner]]
name = "hot"
process = "ff"
vdd = 2.625
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {iref = 119.32e-6}
