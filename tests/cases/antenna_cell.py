import klayout.db as db

from censize.layout.tech import DBU_UM, LAYERS

# gate of the one transistor, in nm
GATE_LENGTH = 500
GATE_WIDTH = 1000
GATE_AREA_UM2 = GATE_LENGTH * GATE_WIDTH * DBU_UM**2


def write(path, plate_um, cell="antenna_cell"):
    """An sg13_lv_nmos-like gate whose poly is contacted to one Metal1 plate of plate_um (width, height)."""
    layout = db.Layout()
    layout.dbu = DBU_UM
    top = layout.create_cell(cell)

    def draw(name, left, bottom, right, top_edge):
        top.shapes(layout.layer(*LAYERS[(name, "drawing")])).insert(db.Box(left, bottom, right, top_edge))

    # transistor, drain and source left open
    draw("Activ", 0, 0, GATE_LENGTH + 700, GATE_WIDTH)
    draw("GatPoly", 350, -180, 350 + GATE_LENGTH, GATE_WIDTH + 600)

    # poly contact on field, under the plate
    draw("Cont", 520, GATE_WIDTH + 300, 680, GATE_WIDTH + 460)
    width, height = (round(side / DBU_UM) for side in plate_um)
    draw("Metal1", 0, GATE_WIDTH + 250, width, GATE_WIDTH + 250 + height)

    layout.write(str(path))
    return path


if __name__ == "__main__":
    import sys

    write(sys.argv[1], (float(sys.argv[2]), float(sys.argv[3])))
