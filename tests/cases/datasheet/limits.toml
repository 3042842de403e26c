# corners, benches and rows of the datasheet tests

[[bench]]
name = "sparams"
deck = "benches/sparams.sp"
post = "python3 -m gielink.sparams"

[[bench]]
name = "eye"
deck = "benches/eye.sp"
post = "python3 -m gielink.eye"

[[bench]]
name = "supply"
deck = "benches/supply.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"
post = "python3 -m gielink.noise"

[[bench]]
name = "compression"
deck = "benches/compression.sp"
post = "python3 -m gielink.compression"

[[bench]]
name = "headroom"
deck = "benches/headroom.sp"

[[bench]]
name = "model"
command = "python3 -m gielink.modelbench"
cell = "gl_core"

[[bench]]
name = "range_switch"
deck = "benches/range_switch.sp"
post = "python3 -m gielink.switching"

[[bench]]
name = "power_down"
deck = "benches/power_down.sp"

[[corner]]
name = "typical"
process = "tt"
vdd = 2.5
temp = 27
params = {iref = 100e-6}

[[corner]]
name = "slow"
process = "ss"
vdd = 2.375
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {iref = 119.32e-6}

[[spec]]
name = "function_typical"
figure = "sparams.s21_1g_db"
min = 9
unit = "dB"
at = {range_high = 1}
corners = ["typical"]

[[spec]]
name = "gain_high"
figure = "sparams.s21_1g_db"
min = 9
unit = "dB"
at = {range_high = 1}

[[spec]]
name = "bandwidth_high"
figure = "sparams.bw_3db_ghz"
min = 14
unit = "GHz"
at = {range_high = 1}

[[spec]]
name = "gain_low"
figure = "sparams.s21_1g_db"
min = 2
max = 6
unit = "dB"
at = {range_high = 0}

[[spec]]
name = "s11_high"
figure = "sparams.s11_max_db"
max = -8
unit = "dB"
at = {range_high = 1}

[[spec]]
name = "s22_high"
figure = "sparams.s22_max_db"
max = -8
unit = "dB"
at = {range_high = 1}

[[spec]]
name = "eye_high"
figure = "eye.opening_pct"
min = 55
unit = "%"
at = {range_high = 1}

[[spec]]
name = "supply_current_high"
figure = "supply.idd_ma"
max = 14
unit = "mA"
at = {range_high = 1}
corners = ["typical"]

[[spec]]
name = "model_agreement"
figure = "model.s21_error_db"
max = 0.5
unit = "dB"

[[spec]]
name = "gain_high_mismatch"
figure = "sparams.s21_1g_db"
min = 9
unit = "dB"
at = {range_high = 1}
samples = 3

[[spec]]
name = "gain_low_mismatch"
figure = "sparams.s21_1g_db"
min = 2
max = 6
unit = "dB"
at = {range_high = 0}
samples = 3

[[spec]]
name = "noise_figure_high"
figure = "noise.nf_5g_db"
max = 6
unit = "dB"
at = {range_high = 1}
stretch = true

[[spec]]
name = "compression_high"
figure = "compression.op1db_dbm"
min = -10
unit = "dBm"
at = {range_high = 1}
stretch = true

[[spec]]
name = "power_down_current"
figure = "power_down.idd_pd_ua"
max = 10
unit = "uA"

[[spec]]
name = "power_down_wake"
figure = "power_down.wake_ns"
max = 500
unit = "ns"
