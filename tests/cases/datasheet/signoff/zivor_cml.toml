include = "signoff/zivor_cml.limits.toml"

[library]
lef = ["lef/{cell}.lef"]
bias = {VBIAS = "open"}
fixture = """
xbias IREF VBIAS VCC VSS cml_bias
isink VBIAS VSS 320u
"""

# the Liberty of each corner
[[corner]]
name = "tt"
lib = ["lib/zivor_cml_tt.lib"]

[[corner]]
name = "ss"
lib = ["lib/zivor_cml_ss.lib"]

[[cell]]
name = "cml_dff_di_1"
ports = "D D_N CK CK_N Q Q_N VCC VSS VBIAS"

[[spec]]
name = "cml_dff_di_1_vre"
figure = "cml_dff_di_1.vre_min_v"
cell = "cml_dff_di_1"
min = 0.5
unit = "V"
about = "least drop across a tail resistor"
at = {vdd = [3.135, 3.465]}
