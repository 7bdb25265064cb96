include = "signoff/zivor_cmos.limits.toml"

[library]
lef = ["lef/{cell}.lef"]

[[cell]]
name = "sync2_rb"
ports = "CLK D RESET_B Q VDD VSS"

# the Liberty of each corner
[[corner]]
name = "tt"
lib = ["lib/zivor_cmos_tt.lib"]

[[corner]]
name = "ss"
lib = ["lib/zivor_cmos_ss.lib"]
