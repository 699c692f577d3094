import klayout.db as db

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("reset_switch")

ACTIV = ly.layer(1, 0)
POLY = ly.layer(5, 0)
CONT = ly.layer(6, 0)
METAL1 = ly.layer(8, 0)
METAL1_PIN = ly.layer(8, 2)
METAL1_TEXT = ly.layer(8, 25)
NWELL = ly.layer(31, 0)
THICK_OXIDE = ly.layer(44, 0)


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))


def place(name, params, x, y):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def port(name, x1, y1, x2, y2):
    box(METAL1_PIN, x1, y1, x2, y2)
    top.shapes(METAL1_TEXT).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# device origins (bottom left of each active area), and the growth of the top edge with the width
bloom_x = 0.0
switch_x = 3.0
tap_p_x = -1.35
tap_n_x = switch_x + 2.0
bloom_w = 4.0
bloom_l = 0.45
rise = bloom_w - 0.6

# substrate tie
place("ptap1", {"w": "0.78u", "l": "0.78u"}, tap_p_x, -0.09)

# anti-blooming nmos: vdd_logic on the left, pd on the right
place("nmosHV", {"w": f"{bloom_w:g}u", "l": f"{bloom_l:g}u", "ng": "1"}, bloom_x, 0.0)

# reset pmos: pd on the left, vdda on the right
place("pmosHV", {"w": "0.6u", "l": "0.4u", "ng": "1"}, switch_x, 0.0)

# nwell tie, outside the thick oxide
place("ntap1", {"w": "1u", "l": "1u"}, tap_n_x, -0.2)

# one thick oxide over both devices, since their own are closer than TGO.e
box(THICK_OXIDE, bloom_x - 0.27, -0.62, switch_x + 1.7, 1.22 + rise)

# one nwell for the pmos and its tie, kept short, because a taller one makes the deck derive
# a buried layer under it
box(NWELL, switch_x - 0.62, -0.62, tap_n_x + 1.24, 1.82)

# bloom gate to vdd_logic
box(POLY, bloom_x + 0.34, 0.6 + rise, bloom_x + 0.64, 0.98 + rise)
box(CONT, bloom_x + 0.41, 0.75 + rise, bloom_x + 0.57, 0.91 + rise)
box(METAL1, bloom_x + 0.07, 0.0, bloom_x + 0.23, 0.96 + rise)
box(METAL1, bloom_x + 0.07, 0.7 + rise, bloom_x + 0.62, 0.96 + rise)

# pd strap, bloom source to switch drain
box(METAL1, bloom_x + bloom_l + 0.45, 0.1, switch_x + 0.23, 0.5)

# rst_b gate contact below the switch, on the vdda side and away from pd
box(POLY, switch_x + 0.34, -0.57, switch_x + 0.74, -0.18)
box(CONT, switch_x + 0.51, -0.5, switch_x + 0.67, -0.34)
box(METAL1, switch_x + 0.43, -0.62, switch_x + 0.75, -0.29)

# vdda from the switch source to the nwell tie
box(METAL1, switch_x + 0.85, 0.1, tap_n_x + 0.08, 0.5)

# vssa tie strap
box(METAL1, tap_p_x + 0.14, -0.09, tap_p_x + 0.64, 1.22 + rise)

# ports
port("vssa", tap_p_x + 0.14, 0.7 + rise, tap_p_x + 0.64, 1.22 + rise)
port("vdd_logic", bloom_x + 0.07, 0.7 + rise, bloom_x + 0.62, 0.96 + rise)
port("pd", bloom_x + 2.0, 0.1, bloom_x + 2.4, 0.5)
port("rst_b", switch_x + 0.43, -0.62, switch_x + 0.75, -0.29)
port("vdda", tap_n_x + 0.08, 0.03, tap_n_x + 0.92, 0.77)

ly.write(output)
