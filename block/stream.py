# Stream the routed block to GDS with our cells' own layouts
# klayout -b -r block/stream.py (from the project's root, after block/block.tcl);
# ODCML_BLOCK names the folder that block/block.tcl wrote into

import glob
import os
import sys

import klayout.db as db

design = "odcml_block"
folder = os.environ.get("ODCML_BLOCK", "build/block")
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")


def fail(message):
    print(f"odcml: stream: {message}", file=sys.stderr)
    sys.exit(1)


cell_lefs = sorted(os.path.abspath(p) for p in glob.glob("build/lef/odcml_*.lef") if not p.endswith("odcml_site.lef"))
cell_gds = [os.path.join(os.path.abspath("build/gds"), os.path.basename(p)[:-4] + ".gds") for p in cell_lefs]
tech_lef = os.path.join(kit, "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
layer_map = os.path.join(kit, "libs.tech/klayout/tech/sg13g2.map")
def_path = os.path.join(folder, design + ".def")
for path in [tech_lef, layer_map, def_path, *cell_gds]:
    if not os.path.exists(path):
        fail(f"{path} is missing")

# Macros come from the cells' GDS, never from their LEF abstracts
options = db.LoadLayoutOptions()
config = options.lefdef_config
config.map_file = layer_map
config.lef_files = [tech_lef, os.path.abspath("build/lef/odcml_site.lef"), *cell_lefs]
config.read_lef_with_def = False
config.macro_resolution_mode = 2
config.macro_layout_files = cell_gds
config.dbu = 0.001

layout = db.Layout()
layout.read(def_path, options)
top = layout.top_cells()
if len(top) != 1 or top[0].name != design:
    fail(f"expected one top cell {design}, found {[c.name for c in top]}")

# A macro that fell back to an empty shell would leave the block hollow
for name in [os.path.basename(p)[:-4] for p in cell_lefs]:
    cell = layout.cell(name)
    if cell is None:
        continue
    if cell.bbox().empty() or cell.child_cells() == 0:
        fail(f"{name} has no layout of its own in the block")

layout.write(os.path.join(folder, design + ".gds"))
print(f"wrote {folder}/{design}.gds")
