import os
import pya

devices = [
    ("zv_npn13g2_nx2", "npn13G2", {"Nx": 2, "le": "0.9u", "we": "0.07u"}),
    ("zv_rppd_w1_l2p05", "rppd", {"w": "1u", "l": "2.05u", "b": "0", "Calculate": "R"}),
    ("zv_rppd_w1_l3p6", "rppd", {"w": "1u", "l": "3.6u", "b": "0", "Calculate": "R"}),
    ("zv_rppd_w0p5_l22", "rppd", {"w": "0.5u", "l": "22u", "b": "0", "Calculate": "R"}),
    ("zv_rppd_w1_l44", "rppd", {"w": "1u", "l": "44u", "b": "0", "Calculate": "R"}),
    ("zv_rppd_w0p5_l26", "rppd", {"w": "0.5u", "l": "26u", "b": "0", "Calculate": "R"}),
    ("zv_rppd_w0p5_l32", "rppd", {"w": "0.5u", "l": "32u", "b": "0", "Calculate": "R"}),
    ("zv_rppd_w1_l3p7", "rppd", {"w": "1u", "l": "3.7u", "b": "0", "Calculate": "R"}),
    ("zv_rppd_w0p5_l9", "rppd", {"w": "0.5u", "l": "9u", "b": "0", "Calculate": "R"}),
    ("zv_rppd_w1_l5p87", "rppd", {"w": "1u", "l": "5.87u", "b": "0", "Calculate": "R"}),
    ("zv_npn13g2_nx4", "npn13G2", {"Nx": 4, "le": "0.9u", "we": "0.07u"}),
    ("zv_rppd_w2_l2p05", "rppd", {"w": "2u", "l": "2.05u", "b": "0", "Calculate": "R"}),
    ("zv_rppd_w2_l3p6", "rppd", {"w": "2u", "l": "3.6u", "b": "0", "Calculate": "R"}),
    ("zv_rppd_w1_l4", "rppd", {"w": "1u", "l": "4u", "b": "0", "Calculate": "R"}),
]

output = os.environ.get("DEVICES_DIR", "build/devices")
os.makedirs(output, exist_ok=True)

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("SG13_dev not found, set KLAYOUT_PATH to the kit's klayout folder")

for name, pcell, parameters in devices:
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise RuntimeError(f"cannot make {pcell} {parameters}")
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(-1, True)
    layout.cleanup()
    bbox = top.dbbox()
    print(f"{name}: {bbox.width():.3f} x {bbox.height():.3f} {bbox}")
    # no dates in the GDS, so that the Magic views come out the same each build
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(os.path.join(output, name + ".gds"), options)
