# klayout -zz -r flow/stream.py -rd tech=LYT -rd lefs="..." -rd gds="..." -rd def_file=DEF -rd top=NAME -rd out=GDS
import os
import sys

import pya


def stream(tech_file, lef_files, gds_files, def_file, top_name, out_file):
    tech = pya.Technology()
    tech.load(tech_file)
    options = tech.load_layout_options
    options.lefdef_config.lef_files = [os.path.abspath(lef) for lef in lef_files]
    options.lefdef_config.map_file = os.path.join(
        os.path.dirname(os.path.abspath(tech_file)), options.lefdef_config.map_file)
    options.lefdef_config.read_lef_with_def = False

    # KLayout reads a DEF that stops early without a word
    with open(def_file) as channel:
        words = channel.read().split()
    if words[-2:] != ["END", "DESIGN"]:
        print(f"stream: {def_file} does not end with END DESIGN")
        return 1

    layout = pya.Layout()
    layout.read(def_file, options)
    top = layout.cell(top_name)
    if top is None:
        print(f"stream: {def_file} has no cell {top_name}")
        return 1

    # The DEF reader fills each master with its LEF abstract, which the cell's
    # own GDS must replace, so every master is emptied before the GDS is read.
    masters = set()
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA_"):
            cell.clear()
            masters.add(cell.name)

    for gds in gds_files:
        layout.read(gds)

    result = pya.Layout()
    result.dbu = layout.dbu
    result.create_cell(top_name).copy_tree(top)

    errors = 0
    for cell in result.each_cell():
        if cell.is_empty():
            print(f"stream: no GDS for {cell.name}")
            errors += 1
    if errors:
        return 1

    result.write(out_file)
    print(f"stream: {out_file} holds {len(masters)} masters from {len(gds_files)} GDS files")
    return 0


sys.exit(stream(tech, lefs.split(), gds.split(), def_file, top, out))  # noqa: F821
