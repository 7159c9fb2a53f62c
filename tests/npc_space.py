# KLayout batch script: npc spacing and notches of a GDS, as Magic wrote them.
# klayout -b -r tests/npc_space.py -rd gds=FILE prints "npc_space N" and the
# first few places, and exits 1 when the file or its npc cannot be read.
import sys

import klayout.db as db

path = globals().get("gds")
layout = db.Layout()
try:
    layout.read(path)
except Exception as error:
    print(f"npc_space: cannot read {path}: {error}")
    sys.exit(1)
top = layout.top_cells()
if len(top) != 1:
    print(f"npc_space: {path} has {len(top)} top cells")
    sys.exit(1)

npc = db.Region(top[0].begin_shapes_rec(layout.layer(95, 20))).merged()
if npc.is_empty():
    print(f"npc_space: {path} has no npc")
    sys.exit(1)

# npc.2, between shapes and within one shape
limit = int(round(0.27 / layout.dbu))
errors = npc.space_check(limit) + npc.notch_check(limit)
places = sorted({str(error.bbox().center().to_dtype(layout.dbu)) for error in errors.each()})
print(f"npc_space {len(places)} {' '.join(places[:4])}")
