# ------------------------------------------------------------------------------
# pad_strip.py             PC pads and ring cells between sg13g2_io pads
# ------------------------------------------------------------------------------
#
# usage: $PYTHON_EXE layout/pad_strip.py OUT.gds CELL.gds ...
# The kit's pads are instanced from its GDS, never redrawn; the strip is a
# build product only.

import os
import sys

import klayout.db as db

# left to right; a leading ~ mirrors the cell about its vertical axis. The
# PC rail runs over pc_pad and its fillers, and a kit pad or pc_railbreak
# ends it.
ORDER = ['sg13g2_IOPadIn', 'pc_filler_1', 'pc_pad', 'pc_filler_5', 'sg13g2_IOPadVdd',
         'pc_filler_10', '~pc_pad', 'pc_railbreak', 'pc_pad', '~pc_filler_1', 'sg13g2_IOPadOut4mA']
BOUNDARY = (189, 4)
TOPMETAL1_LABEL = (126, 25)
METAL3_LABEL = (30, 25)

# Supply labels inside the first pc_pad, um from its left side
#   name      x      y
SUPPLIES = [
    ('iovdd',  40.0,  80.0),
    ('vdd',    40.0,  170.0),
    ('ground', 40.0,  150.0),
]

# Core-side PC pin of pc_pad, um from its left side, and its height
PC_PIN_X = 74.0
PC_PIN_Y = 178.0


def main(out, sources):
    kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.ref', 'sg13g2_io', 'gds', 'sg13g2_io.gds')
    layout = db.Layout()
    layout.read(kit)
    for source in sources:
        layout.read(source)
    top = layout.create_cell('pc_pad_strip')
    boundary = layout.layer(*BOUNDARY)

    x = 0
    pads = []
    for entry in ORDER:
        name = entry.lstrip('~')
        cell = layout.cell(name)
        if cell is None:
            sys.exit(f'pad_strip: no cell {name}')
        width = db.Region(cell.begin_shapes_rec(boundary)).bbox().width()
        if width <= 0:
            sys.exit(f'pad_strip: {name} has no boundary')
        mirrored = entry.startswith('~')
        if mirrored:
            trans = db.Trans(db.Trans.M90, x + width, 0)
        else:
            trans = db.Trans(db.Trans.R0, x, 0)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        if name == 'pc_pad':
            pin = x + width - int(round(PC_PIN_X * 1000)) if mirrored else x + int(round(PC_PIN_X * 1000))
            pads.append((x, pin))
        x += width

    # one port a PC rail segment, and the supplies
    def label(name, layer, x_nm, y_um):
        top.shapes(layout.layer(*layer)).insert(db.Text(name, db.Trans(x_nm, int(round(y_um * 1000)))))

    for index, (left, pin) in enumerate(pads):
        label('pc_' + 'abc'[index], TOPMETAL1_LABEL, pin, PC_PIN_Y)
    for name, supply_x, supply_y in SUPPLIES:
        label(name, METAL3_LABEL, pads[0][0] + int(round(supply_x * 1000)), supply_y)

    for index in [cell.cell_index() for cell in layout.top_cells() if cell.name != 'pc_pad_strip']:
        layout.prune_cell(index, -1)
    layout.write(out)


if __name__ == '__main__':
    if len(sys.argv) < 3:
        sys.exit('usage: pad_strip.py OUT.gds CELL.gds ...')
    main(sys.argv[1], sys.argv[2:])
