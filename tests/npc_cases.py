# KLayout batch script: writes GDS files of two npc shapes 0.265 and 0.275 um
# apart, and of a U-shaped npc with a notch of each width, into the folder given
# as -rd out=DIR.
import klayout.db as db

out = globals().get("out")


def write(name, boxes):
    layout = db.Layout()
    layout.dbu = 0.005
    cell = layout.create_cell(name)
    layer = layout.layer(95, 20)
    for box in boxes:
        cell.shapes(layer).insert(db.DBox(*box))
    layout.write(f"{out}/{name}.gds")


for gap in (0.265, 0.275):
    tag = int(round(gap * 1000))
    write(f"space_{tag}", [(0, 0, 0.37, 0.37), (0.37 + gap, 0, 0.74 + gap, 0.37)])
    write(f"notch_{tag}", [(0, 0, 0.37, 0.37), (0.37 + gap, 0, 0.74 + gap, 0.37), (0, -0.37, 0.74 + gap, 0)])
