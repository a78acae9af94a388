# ------------------------------------------------------------------------------
# pad_strip.py             pc_pad between sg13g2_io pads, for DRC
# ------------------------------------------------------------------------------
#
# usage: $PYTHON_EXE layout/pad_strip.py PC_PAD.gds OUT.gds
# The kit's pads are instanced from its GDS, never redrawn; the strip is a
# build product only.

import os
import sys

import klayout.db as db

# left to right; a leading ~ mirrors the cell about its vertical axis
ORDER = ['sg13g2_IOPadIn', 'pc_pad', 'sg13g2_IOPadVdd', '~pc_pad', 'sg13g2_IOPadOut4mA']
BOUNDARY = (189, 4)

# Port labels of the strip, um: each pc_pad's core-side PC pin on TopMetal1
# and the supplies on their Metal3 bands inside pc_pad
#   name     layer      x       y
LABELS = [
    ('pc_a',   (126, 25), 154.0,  178.0),
    ('pc_b',   (126, 25), 246.0,  178.0),
    ('iovdd',  (30, 25),  120.0,  80.0),
    ('vdd',    (30, 25),  120.0,  170.0),
    ('ground', (30, 25),  120.0,  150.0),
]


def main(pad_gds, out):
    kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.ref', 'sg13g2_io', 'gds', 'sg13g2_io.gds')
    layout = db.Layout()
    layout.read(kit)
    layout.read(pad_gds)
    top = layout.create_cell('pc_pad_strip')
    boundary = layout.layer(*BOUNDARY)

    x = 0
    for entry in ORDER:
        name = entry.lstrip('~')
        cell = layout.cell(name)
        if cell is None:
            sys.exit(f'pad_strip: no cell {name}')
        width = db.Region(cell.begin_shapes_rec(boundary)).bbox().width()
        if width <= 0:
            sys.exit(f'pad_strip: {name} has no boundary')
        if entry.startswith('~'):
            trans = db.Trans(db.Trans.M90, x + width, 0)
        else:
            trans = db.Trans(db.Trans.R0, x, 0)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        x += width

    for name, layer, x, y in LABELS:
        top.shapes(layout.layer(*layer)).insert(db.Text(name, db.Trans(int(round(x * 1000)), int(round(y * 1000)))))

    for index in [cell.cell_index() for cell in layout.top_cells() if cell.name != 'pc_pad_strip']:
        layout.prune_cell(index, -1)
    layout.write(out)


if __name__ == '__main__':
    if len(sys.argv) != 3:
        sys.exit('usage: pad_strip.py PC_PAD.gds OUT.gds')
    main(*sys.argv[1:])
