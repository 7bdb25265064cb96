kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["sync2_rb", "sync3_rb", "rstsync_ad"]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125

[[goal]]
figure = "sync3_rb.area_um2"
max = 157.86

[[goal]]
figure = "sync2_rb.area_um2"
max = 105.24

[[goal]]
figure = "rstsync_ad.area_um2"
max = 105.24
