import klayout.db as db

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("bias_mirror")

ACTIV = ly.layer(1, 0)
POLY = ly.layer(5, 0)
CONT = ly.layer(6, 0)
METAL1 = ly.layer(8, 0)
METAL1_LABEL = ly.layer(8, 25)
VIA1 = ly.layer(19, 0)
METAL2 = ly.layer(10, 0)
NWELL = ly.layer(31, 0)
THICK_OXIDE = ly.layer(44, 0)


def um(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))


def place(kind, x, y, **params):
    cell = ly.create_cell(kind, "SG13_dev", params)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
    return cell


def poly_contact(x, y):
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(METAL1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def via(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL1, x - 0.175, y - 0.145, x + 0.175, y + 0.145)
    box(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def vertical(layer, x, y1, y2, width):
    box(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def label(name, x, y):
    top.shapes(METAL1_LABEL).insert(db.Text(name, db.Trans(um(x), um(y))))


# row origins and columns (um)
PMOS_Y = 0.0
PAIR_Y = -2.24
ROW_B_TOP = -4.0
DUMMY_LEFT = -1.89
DUMMY_RIGHT = 9.27
INVERTER_X = 11.16
M5_X = 2.89

# Every matched device stays one 1 um finger, the unit of the preamp tail, so each pair is
# mirrored about its shared source instead of being split into narrower fingers.

# pmos row: m3 | m4 on a shared vdda source, dummies, m6
place("pmosHV", 0, PMOS_Y, w="2u", l="4u", ng="2")
place("pmosHV", DUMMY_LEFT, PMOS_Y, w="1u", l="1u", ng="1")
place("pmosHV", DUMMY_RIGHT, PMOS_Y, w="1u", l="1u", ng="1")
place("pmosHV", INVERTER_X, PMOS_Y, w="0.3u", l="0.45u", ng="1")

# nmos pair: m2 | m1 on a shared vssa source, dummies, m7
place("nmosHV", 0, PAIR_Y, w="2u", l="4u", ng="2")
place("nmosHV", DUMMY_LEFT, PAIR_Y, w="1u", l="1u", ng="1")
place("nmosHV", DUMMY_RIGHT, PAIR_Y, w="1u", l="1u", ng="1")
place("nmosHV", INVERTER_X, PAIR_Y + 0.7, w="0.3u", l="0.45u", ng="1")

# row b: m8 and m5, sources toward the substrate rail
place("nmosHV", 0, ROW_B_TOP - 0.3, w="0.3u", l="2u", ng="1")
place("nmosHV", M5_X, ROW_B_TOP - 1.0, w="1u", l="8u", ng="1")

# taps
place("ntap1", DUMMY_LEFT, 1.75, w="14.18u", l="0.6u")
place("ptap1", DUMMY_LEFT, -3.3, w="14.18u", l="0.3u")

# wells and thick oxide
box(NWELL, DUMMY_LEFT - 0.62, -0.62, INVERTER_X + 1.13 + 0.62, 2.97)
box(THICK_OXIDE, DUMMY_LEFT - 0.62, -5.9, INVERTER_X + 1.13 + 0.62, 2.97)

# supply rails
box(METAL1, DUMMY_LEFT + 0.08, 1.77, DUMMY_LEFT + 14.1, 2.33)
box(METAL1, DUMMY_LEFT + 0.08, -3.28, DUMMY_LEFT + 14.1, -3.02)

# dummies tied off, gates, sources and drains under one strap
for x in (DUMMY_LEFT, DUMMY_RIGHT):
    box(POLY, x + 0.34, 1.18, x + 1.34, 1.54)
    poly_contact(x + 0.84, 1.39)
    box(METAL1, x + 0.07, 0.0, x + 1.61, 1.77)
    box(POLY, x + 0.34, PAIR_Y - 0.54, x + 1.34, PAIR_Y - 0.18)
    poly_contact(x + 0.84, PAIR_Y - 0.39)
    box(METAL1, x + 0.07, -3.02, x + 1.61, PAIR_Y + 1.0)

# vbp: m3 drain and gates, m2 drain, down to m8 drain
box(POLY, 0.0, 1.18, 8.72, 1.54)
poly_contact(0.15, 1.39)
vertical(METAL1, 0.15, 1.52, -2.63, 0.16)
via(0.15, -2.63)
vertical(METAL2, 0.15, -2.63, ROW_B_TOP - 0.15, 0.2)
via(0.15, ROW_B_TOP - 0.15)

# vdda: pair source and m6 source up to the rail
vertical(METAL1, 4.53, 1.0, 1.77, 0.16)
vertical(METAL1, INVERTER_X + 0.15, 0.0, 1.77, 0.16)

# iref: m1 drain and gates, down to the m5 gate
box(POLY, 0.34, PAIR_Y - 0.54, 9.06, PAIR_Y - 0.18)
poly_contact(8.91, PAIR_Y - 0.39)
vertical(METAL1, 8.91, PAIR_Y, PAIR_Y - 0.39, 0.16)
via(8.91, PAIR_Y - 0.39)
vertical(METAL2, 8.91, PAIR_Y - 0.39, ROW_B_TOP + 0.38, 0.2)
box(POLY, 8.76, ROW_B_TOP + 0.18, 9.06, ROW_B_TOP + 0.53)
poly_contact(8.91, ROW_B_TOP + 0.38)
via(8.91, ROW_B_TOP + 0.38)
label("iref", 8.91, PAIR_Y + 0.5)

# vssa: pair source, m7, m8 and m5 sources to the rail
vertical(METAL1, 4.53, PAIR_Y, -3.02, 0.16)
vertical(METAL1, INVERTER_X + 0.15, PAIR_Y + 0.7, -3.02, 0.16)
vertical(METAL1, 2.53, ROW_B_TOP, -3.28, 0.16)
vertical(METAL1, M5_X + 0.15, ROW_B_TOP, -3.28, 0.16)

# sense: m4 drain to the inverter gate and down to the m5 drain
vertical(METAL1, 8.91, 0.0, -0.7, 0.16)
box(METAL1, 8.83, -0.7, INVERTER_X + 0.69, -0.54)
box(POLY, INVERTER_X + 0.34, -1.06, INVERTER_X + 0.79, -0.18)
poly_contact(INVERTER_X + 0.565, -0.62)
via(INVERTER_X + 0.26, -0.62)
box(METAL1, INVERTER_X + 0.115, -0.765, INVERTER_X + 0.695, -0.475)
vertical(METAL2, INVERTER_X + 0.26, -0.62, ROW_B_TOP - 0.5, 0.2)
via(M5_X + 8.53, ROW_B_TOP - 0.5)

# boost: inverter drains down to the m8 gate
vertical(METAL1, INVERTER_X + 0.98, 0.3, -1.9, 0.16)
via(INVERTER_X + 0.98, -1.9)
vertical(METAL2, INVERTER_X + 0.98, -1.9, -5.4, 0.2)
via(INVERTER_X + 0.98, -5.4)
box(METAL1, 1.21, -5.5, INVERTER_X + 1.12, -5.3)
box(POLY, 1.19, -5.55, 1.49, ROW_B_TOP - 0.48)
poly_contact(1.34, -5.4)

# port labels
label("vbp", 0.15, -0.3)
label("vdda", 4.53, 2.05)
label("vssa", 4.53, -3.15)

ly.write(output)
