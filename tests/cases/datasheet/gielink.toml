include = "limits.toml"

[library]
cells = ["gl_core"]
schematic = "ip/{cell}.spice"
layout = "build/gds/{cell}.gds"
parasitics = "c"

[[spec]]
name = "headroom_vcb"
figure = "headroom.vcb_min_v"
min = 0
unit = "V"
at = {range_high = [0, 1]}
