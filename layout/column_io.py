"""Layout of the column periphery under two quatro10t columns: precharge, mux, write driver and rail assist."""
from draw import (ACTIV, CONT, CONTACT, GATPOLY, HEAD, METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, METAL3, NWELL,
                  PSD, VIA, VIA2, VIA_PAD, WIRE1, WIRE2, Drawing, output_folder, write_gds)

WIDTH = 7.80
HEIGHT = 15.20
METAL3_TEXT = (30, 25)

# bit line strips: Activ columns under the array's Metal2 lines, gates across them
STRIPS = [(0.32, 1.32), (2.60, 3.60), (4.20, 5.20), (6.48, 7.48)]
BIT_LINES = [("bl0", 0.60), ("blb0", 3.30), ("bl1", 4.50), ("blb1", 7.20)]
COLUMN_RAILS = [("vddc0", 1.95, 1.52), ("vddc1", 5.85, 6.28)]  # array x, x inside
DATA_STUBS = [1.10, 2.78, 5.02, 6.70]  # dl, dlb, dl, dlb from each strip's data head
LOGIC_STEP = 5.02  # second rail assist gate pair, drawn as the first moved right
ASSIST_STEP = 5.70  # second header and pull-down
ROW1, ROW2, ROW3 = 2.46, 3.00, 3.56  # contact rows in the N/P gap of the write driver
UPPER_RAIL = 9.70
SEL1_X = 1.96 + LOGIC_STEP
OFF_X = 0.61  # rail assist gate output, left of the logic strip
OFF1_X = OFF_X + ASSIST_STEP
TIE_X = 7.57
OFF_Y = 7.88
VDD_TIE_X = 0.19


def contact_row(cell, x0, x1, y):
    """Contacts across an Activ head from x0 to x1 at height y, under one Metal1 bar."""
    count = int((x1 - x0 - HEAD) / 0.34 + 1e-9) + 1
    first = (x0 + x1) / 2 - (count - 1) * 0.34 / 2
    for step in range(count):
        x = first + step * 0.34
        cell.rect(CONT, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
    cell.rect(METAL1, first - 0.13, y - 0.13, first + (count - 1) * 0.34 + 0.13, y + 0.13)


def via2(cell, x, y, upright=False):
    """Via2 with its Metal3 end caps left and right, or above and below on a vertical Metal3 wire."""
    cell.rect(VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    cell.rect(METAL2, x - VIA / 2 - 0.005, y - VIA_PAD / 2, x + VIA / 2 + 0.005, y + VIA_PAD / 2)
    if upright:
        cell.rect(METAL3, x - WIRE2 / 2, y - VIA_PAD / 2, x + WIRE2 / 2, y + VIA_PAD / 2)
    else:
        cell.rect(METAL3, x - VIA_PAD / 2, y - VIA / 2 - 0.005, x + VIA_PAD / 2, y + VIA / 2 + 0.005)


def stack(cell, x, y):
    """Metal1 up to Metal3 at one point."""
    cell.via(x, y)
    via2(cell, x, y)


def control_line(cell, name, y):
    cell.rect(METAL3, 0.0, y - WIRE2 / 2, WIDTH, y + WIRE2 / 2)
    cell.label(METAL3_TEXT, name, 0.20, y)


def bit_line_block(cell, top):
    """Precharge, equalize and PMOS mux in one NWell, NMOS mux below it; returns the data bus height."""
    a_top = top - 0.81
    pre = (a_top - 0.51, a_top - 0.38)
    bar = (pre[0] - 0.61, pre[0] - 0.11)
    sel_p = (bar[0] - 0.49, bar[0] - 0.36)
    a_bottom = sel_p[0] - 0.38
    well = a_bottom - 0.31
    b_top = well - 0.31
    sel_n = (b_top - 0.51, b_top - 0.38)
    b_bottom = sel_n[0] - 0.38

    # PMOS STRIPS
    for x0, x1 in STRIPS:
        cell.rect(ACTIV, x0, a_bottom, x1, a_top)
        cell.rect(ACTIV, x0, b_bottom, x1, b_top)
    cell.rect(GATPOLY, STRIPS[0][0] - 0.18, pre[0], STRIPS[-1][1] + 0.18, pre[1])
    for left, right in ((STRIPS[0][0], STRIPS[1][1]), (STRIPS[2][0], STRIPS[3][1])):
        cell.rect(GATPOLY, left - 0.18, sel_p[0], right + 0.18, sel_p[1])
        cell.rect(GATPOLY, left - 0.18, sel_n[0], right + 0.18, sel_n[1])
    cell.rect(NWELL, 0.0, well, WIDTH, top - 0.50)
    tie_y = a_top - 0.08
    cell.rect(PSD, 0.0, a_bottom - 0.18, WIDTH, tie_y - 0.18)
    for x0, x1 in STRIPS:
        # run to the edge where a neighbouring slice's implant would come closer than pSD.b
        left = 0.0 if x0 - 0.30 < 0.31 else x0 - 0.30
        right = WIDTH if WIDTH - x1 - 0.30 < 0.31 else x1 + 0.30
        cell.rect(PSD, left, tie_y - 0.18, right, top - 0.55)

    # equalizers: an Activ bar between the two bit line heads, its gate tied up into the pre_n line
    for left, right in ((STRIPS[0][1], STRIPS[1][0]), (STRIPS[2][1], STRIPS[3][0])):
        middle = (left + right) / 2
        cell.rect(ACTIV, left, bar[0], right, bar[1])
        cell.rect(GATPOLY, middle - 0.065, bar[0] - 0.18, middle + 0.065, pre[0])

    # NWELL TIES AND VDD RAIL
    rail = (top - 0.50, top - 0.22)  # 0.22 below the array's vss rail, both wide and long (M1.e)
    cell.rect(METAL1, 0.0, rail[0], WIDTH, rail[1])
    cell.label(METAL1_TEXT, "vdd", WIDTH / 2, (rail[0] + rail[1]) / 2)
    for left, right in ((STRIPS[0][1], STRIPS[1][0]), (STRIPS[2][1], STRIPS[3][0])):
        middle = (left + right) / 2
        cell.rect(ACTIV, middle - 0.30, tie_y - 0.15, middle + 0.30, tie_y + 0.15)
        cell.rect(CONT, middle - 0.08, tie_y - 0.08, middle + 0.08, tie_y + 0.08)
        cell.rect(METAL1, middle - 0.13, tie_y - 0.13, middle + 0.13, rail[0])
    for x0, x1 in STRIPS:
        contact_row(cell, x0, x1, a_top - 0.15)
        cell.rect(METAL1, x0 + 0.03, a_top - 0.15, x1 - 0.03, rail[0])

    # BIT LINES
    bit_y = (pre[0] + sel_p[1]) / 2
    data_y = a_bottom + 0.15
    n_bit_y = b_top - 0.15
    n_data_y = b_bottom + 0.15
    for (x0, x1), (name, x), stub in zip(STRIPS, BIT_LINES, DATA_STUBS):
        contact_row(cell, x0, x1, bit_y)
        contact_row(cell, x0, x1, data_y)
        contact_row(cell, x0, x1, n_bit_y)
        contact_row(cell, x0, x1, n_data_y)
        cell.via(x, bit_y)
        cell.via(x, n_bit_y)
        cell.rect(METAL2, x - WIRE2 / 2, n_bit_y, x + WIRE2 / 2, top)
        cell.label(METAL2_TEXT, name, x, top - 0.25)
        cell.via(stub, data_y)
        cell.via(stub, n_data_y)
    for stub in (DATA_STUBS[0], DATA_STUBS[2]):
        cell.rect(METAL2, stub - WIRE2 / 2, n_data_y, stub + WIRE2 / 2, data_y)

    # COLUMN RAILS, moved aside in the top margin to leave the gap centres for the gate contacts
    jog = top - 0.30
    for name, x, inside in COLUMN_RAILS:
        cell.rect(METAL2, x - WIRE2 / 2, jog - WIRE2 / 2, x + WIRE2 / 2, top)
        cell.rect(METAL2, min(x, inside) - WIRE2 / 2, jog - WIRE2 / 2, max(x, inside) + WIRE2 / 2, jog + WIRE2 / 2)
        cell.label(METAL2_TEXT, name, x, top - 0.10)

    # GATE CONTACTS AND CONTROL LINES
    pre_y = (pre[0] + pre[1]) / 2
    cell.poly_contact(WIDTH / 2, pre_y, height=0.36)
    stack(cell, WIDTH / 2, pre_y)
    control_line(cell, "pre_n", pre_y)
    sel1_y = sel_p[1] - 0.15
    sel0_y = a_bottom - 0.45
    n_sel_y = (sel_n[0] + sel_n[1]) / 2
    left, right = (STRIPS[0][1] + STRIPS[1][0]) / 2, (STRIPS[2][1] + STRIPS[3][0]) / 2
    for x in (left, right):
        cell.rect(GATPOLY, x - HEAD / 2, sel_p[1] - HEAD, x + HEAD / 2, sel_p[1])  # tab below, clear of the equalizer gate
        cell.poly_contact(x, sel1_y, height=0.36)
        cell.via(x, sel1_y)
        cell.poly_contact(x, n_sel_y, height=0.36)
        cell.via(x, n_sel_y)
    control_line(cell, "sel1", sel1_y)
    control_line(cell, "sel0", sel0_y)
    via2(cell, left, sel1_y)
    cell.rect(METAL2, left - WIRE2 / 2, sel1_y - 0.145, left + WIRE2 / 2, sel1_y + 0.575)  # area
    cell.rect(METAL2, left - WIRE2 / 2, n_sel_y, left + WIRE2 / 2, sel0_y)
    via2(cell, left, sel0_y)
    cell.rect(METAL2, right - WIRE2 / 2, sel0_y, right + WIRE2 / 2, sel1_y)
    via2(cell, right, sel0_y)
    aside = right - 0.41
    cell.rect(METAL2, aside - WIRE2 / 2, n_sel_y - VIA_PAD / 2, right, n_sel_y + VIA_PAD / 2)
    cell.rect(METAL2, aside - WIRE2 / 2, n_sel_y, aside + WIRE2 / 2, sel1_y)
    via2(cell, aside, sel1_y)

    # DATA BUSES: dl on Metal1, dlb on Metal3
    bus_y = b_bottom - 0.31
    cell.rect(METAL1, STRIPS[0][0] + 0.03, bus_y - 0.13, STRIPS[2][1] - 0.03, bus_y + 0.13)
    for x0, x1 in (STRIPS[0], STRIPS[2]):
        cell.rect(METAL1, x0 + 0.03, bus_y, x1 - 0.03, n_data_y)
    cell.rect(METAL3, DATA_STUBS[1], bus_y - WIRE2 / 2, DATA_STUBS[3], bus_y + WIRE2 / 2)
    for stub in (DATA_STUBS[1], DATA_STUBS[3]):
        cell.rect(METAL2, stub - WIRE2 / 2, bus_y, stub + WIRE2 / 2, data_y)
        via2(cell, stub, bus_y)
    return dict(bus_y=bus_y, sel0=left, sel1=aside, pre_n=WIDTH / 2, pre_y=pre_y, sel_y=n_sel_y, vddc_y=jog,
                vdd_y=a_top - 0.15)


def draw():
    cell = Drawing("column_io", 0.0)
    cell.substrate_rail(0.0, 0.0, WIDTH)
    levels = bit_line_block(cell, HEIGHT)
    logic_rows(cell)
    wire_lower(cell, levels)
    return cell


def gate(w):
    return ("gate", w, 0.13)


def logic_rows(cell):
    """Write driver and column gates in two rows around the lower vdd rail, rail assist and inverters above."""
    n_logic, p_logic = 1.83, 4.36
    for column in (0, 1):
        nand, inv = f"off{column}_n", f"off{column}"
        n_items = [("sd", inv), gate(0.74), ("sd", "vss"), gate(0.74), ("sd", "net1"), gate(0.74), ("sd", nand)]
        p_items = [("sd", inv), gate(1.12), ("sd", "vdd"), gate(1.12), ("sd", nand), gate(1.12), ("sd", "vdd")]
        cell.strip(n_logic, n_items, 1.435 + column * LOGIC_STEP)
        cell.strip(p_logic, p_items, 1.435 + column * LOGIC_STEP)
    wide = gate(1.50)
    cell.strip(1.45, [("sd", "dl"), wide, ("join",), wide, ("sd", "vlow"), wide, ("join",), wide,
                                     ("sd", "dlb")], WIDTH / 2)
    cell.strip(4.55, [("sd", "dl"), wide, ("join",), wide, ("sd", "vdd"), wide, ("join",), wide,
                                     ("sd", "dlb")], WIDTH / 2)

    # VDD RAIL AND NWELL TIE
    cell.rect(NWELL, 0.0, 3.00, WIDTH, 8.00)
    cell.rect(PSD, 0.0, 3.50, WIDTH, 5.61)
    cell.rect(ACTIV, 0.40, 5.65, WIDTH - 0.40, 5.95)
    for step in range(20):
        x = 0.58 + 0.34 * step
        cell.rect(CONT, x - 0.08, 5.72, x + 0.08, 5.88)
    cell.rect(METAL1, 0.0, 5.60, WIDTH, 6.00)

    # HEADERS, DATA LINE PRECHARGE AND INVERTERS
    one = gate(1.00)
    p_upper = 7.05
    cell.strip(p_upper, [("sd", "vdd"), one, ("sd", "vddc0"), one, ("sd", "vdd")], 1.05)
    cell.strip(p_upper, [("sd", "vdd"), one, ("sd", "vddc1"), one, ("sd", "vdd")], 1.05 + ASSIST_STEP)
    cell.strip(p_upper, [("sd", "vdd"), one, ("sd", "dlb"), gate(0.50), ("sd", "dl"), one,
                                         ("sd", "vdd")], 3.035)
    cell.strip(7.11, [("sd", "wd_n"), gate(1.12), ("sd", "vdd"), gate(1.12), ("sd", "wden_n")], 5.02)
    cell.rect(PSD, 0.0, 6.25, WIDTH, 7.97)

    # RAIL ASSIST PULL-DOWNS AND INVERTERS
    half = gate(0.50)
    cell.strip(8.60, [("sd", "vddc0"), half, ("join",), half, ("sd", "vss")], 1.50)
    cell.strip(8.60, [("sd", "vddc1"), half, ("join",), half, ("sd", "vss")], 1.50 + ASSIST_STEP)
    cell.strip(8.72, [("sd", "wd_n"), gate(0.74), ("sd", "vss"), gate(0.74), ("sd", "wden_n")], 5.02)

    # UPPER VSS RAIL, high enough for the inverter input contacts under it
    cell.rect(PSD, 0.0, UPPER_RAIL + 0.02, WIDTH, UPPER_RAIL + 0.38)
    cell.rect(ACTIV, 0.40, UPPER_RAIL + 0.05, WIDTH - 0.40, UPPER_RAIL + 0.35)
    for step in range(20):
        x = 0.58 + 0.34 * step
        cell.rect(CONT, x - 0.08, UPPER_RAIL + 0.12, x + 0.08, UPPER_RAIL + 0.28)
    cell.rect(METAL1, 0.0, UPPER_RAIL, WIDTH, UPPER_RAIL + 0.40)


def metal(cell, layer, x0, y0, x1, y1, width=WIRE2):
    """A straight Metal2 or Metal3 wire between two points."""
    cell.wire(layer, [(x0, y0), (x1, y1)], width)


def strap(cell, x, y0, y1):
    cell.rect(METAL1, x - WIRE1 / 2, y0, x + WIRE1 / 2, y1)


def through_poly(cell, x0, x1, y0, y1):
    cell.rect(GATPOLY, x0, y0, x1, y1)


def pad(cell, x0, y0, x1, y1):
    """Metal1 around a contact and its via, large enough for the Metal1 area rule."""
    cell.rect(METAL1, x0, y0, x1, y1)


def logic_column(cell, dx, sel_x, off_top):
    """NAND and inverter of one rail assist: gates through the N/P gap, output on Metal2 at the left head."""
    for g0 in (0.78, 1.37, 1.96):
        through_poly(cell, g0 + dx, g0 + 0.13 + dx, 2.20, 3.80)
    for x in (1.14 + dx, 2.32 + dx):
        strap(cell, x, 4.36, 5.60)
    strap(cell, 1.14 + dx, 0.40, 1.83)

    # off_n: NAND output to the inverter gate
    cell.rect(METAL1, 0.77 + dx, ROW2 - 0.13, 2.45 + dx, ROW2 + 0.13)
    strap(cell, 1.73 + dx, ROW2, 4.36)
    strap(cell, 2.32 + dx, 1.83, ROW2)
    cell.poly_contact(0.90 + dx, ROW2)

    # sel on the NMOS side input, wa on the output side input
    cell.poly_contact(1.27 + dx, ROW3)
    cell.via(1.27 + dx, ROW3)
    pad(cell, 1.10 + dx, ROW3 - 0.15, 1.41 + dx, ROW3 + 0.15)
    metal(cell, METAL2, 1.27 + dx, ROW3, sel_x, ROW3)
    cell.poly_contact(1.85 + dx, ROW1)
    cell.via(1.85 + dx, ROW1)
    pad(cell, 1.70 + dx, ROW1 - 0.15, 2.01 + dx, ROW1 + 0.15)
    cell.rect(METAL2, 1.75 + dx, ROW1 - 0.575, 1.95 + dx, ROW1 + 0.145)
    via2(cell, 1.85 + dx, ROW1)

    # off: output heads to Metal2
    for y in (1.83, 4.36):
        cell.via(OFF_X + dx, y)
    metal(cell, METAL2, OFF_X + dx, 1.83, OFF_X + dx, off_top)


def assist_column(cell, dx):
    """Header gates joined over the header, the pull-down gate straight under one of them, diode gate to vddc."""
    cell.rect(GATPOLY, 0.40 + dx, 7.70, 1.41 + dx, 7.90)
    through_poly(cell, 1.28 + dx, 1.41 + dx, 7.55, 8.35)
    cell.poly_contact(OFF_X + dx, OFF_Y)
    cell.via(OFF_X + dx, OFF_Y)
    pad(cell, OFF_X - 0.13 + dx, OFF_Y - 0.175, OFF_X + 0.13 + dx, OFF_Y + 0.175)
    strap(cell, 1.05 + dx, 7.05, 8.60)
    cell.rect(METAL1, 1.05 + dx, 7.97, 1.87 + dx, 8.23)
    cell.poly_contact(1.74 + dx, 8.10)
    for x in (0.46 + dx, 1.64 + dx):
        strap(cell, x, 6.00, 7.05)
    strap(cell, 1.95 + dx, 8.60, UPPER_RAIL)


def wire_lower(cell, levels):
    # CONTROL AND DATA INPUT LINES through the write driver gap
    for name, y in (("wa", ROW1), ("wd", ROW2), ("wden", ROW3)):
        control_line(cell, name, y)

    # RAIL ASSIST LOGIC
    logic_column(cell, 0.0, levels["sel0"], OFF_Y)
    logic_column(cell, LOGIC_STEP, SEL1_X, 5.00)
    metal(cell, METAL2, OFF_X + LOGIC_STEP, 5.00, OFF1_X, 5.00)
    metal(cell, METAL2, OFF1_X, 5.00, OFF1_X, OFF_Y)
    metal(cell, METAL2, levels["sel0"], levels["sel_y"], levels["sel0"], ROW3)

    # sel1 crosses vddc1 on a Metal3 jumper under the data buses
    jumper = UPPER_RAIL + 0.30
    metal(cell, METAL2, levels["sel1"], levels["sel_y"], levels["sel1"], jumper)
    via2(cell, levels["sel1"], jumper)
    metal(cell, METAL3, levels["sel1"], jumper, SEL1_X, jumper)
    via2(cell, SEL1_X, jumper)
    metal(cell, METAL2, SEL1_X, jumper, SEL1_X, ROW3)

    # HEADERS AND PULL-DOWNS
    assist_column(cell, 0.0)
    assist_column(cell, ASSIST_STEP)
    metal(cell, METAL2, 1.52, levels["vddc_y"], 1.52, 8.10)
    cell.via(1.52, 8.10)
    metal(cell, METAL2, 6.28, levels["vddc_y"], 6.28, 8.60)
    cell.via(6.28, 8.60)
    cell.rect(METAL1, 6.18, 8.47, 1.05 + ASSIST_STEP, 8.73)

    # WRITE DRIVER GATES: wden above the NMOS, wden_n under the PMOS, wd_n and wd straight through
    for x0 in (3.23, 4.44):
        cell.rect(GATPOLY, x0, 2.20, x0 + 0.13, ROW1)
        cell.rect(GATPOLY, x0, ROW3, x0 + 0.13, 3.80)
    for y in (ROW1, ROW3):
        for x in (3.21, 4.59):
            cell.poly_contact(x, y)
        cell.rect(METAL1, 3.21, y - 0.13, 4.59, y + 0.13)
    for x0 in (3.54, 4.13):
        through_poly(cell, x0, x0 + 0.13, 2.20, 3.80)
    cell.rect(GATPOLY, 3.26, ROW2 - 0.15, 3.67, ROW2 + 0.15)
    for x in (3.41, 4.24):
        cell.poly_contact(x, ROW2)
        pad(cell, x - 0.155, ROW2 - 0.15, x + 0.155, ROW2 + 0.15)
    strap(cell, 3.90, 4.55, 5.60)
    cell.label(METAL1_TEXT, "vlow", 3.90, 1.45)

    # wden: bar to its line; wd: contact onto its line
    cell.via(3.83, ROW1)
    cell.rect(METAL2, 3.73, ROW1 - 0.145, 3.93, ROW3 + 0.145)
    via2(cell, 3.83, ROW3)
    cell.via(4.24, ROW2)
    cell.rect(METAL2, 4.14, ROW2 - 0.575, 4.34, ROW2 + 0.145)
    via2(cell, 4.24, ROW2)

    # wd_n and wden_n up to the inverter heads
    cell.via(3.41, ROW2)
    cell.wire(METAL2, [(3.41, ROW2), (3.41, 5.95), (4.43, 5.95), (4.43, 6.80)], WIRE2)
    cell.via(4.24, ROW3)
    cell.wire(METAL2, [(4.24, ROW3), (4.24, 5.50), (5.61, 5.50), (5.61, 6.80)], WIRE2)
    for x in (4.43, 5.61):
        cell.via(x, 6.80)

    # INVERTERS, inputs contacted under the upper vss rail
    for x0 in (4.66, 5.25):
        through_poly(cell, x0, x0 + 0.13, 7.67, 8.35)
    for x in (4.43, 5.61):
        strap(cell, x, 7.11, 8.72)
    strap(cell, 5.02, 6.00, 7.11)
    strap(cell, 5.02, 8.72, UPPER_RAIL)
    for x, gate_x0, gate_x1, left in ((4.56, 4.41, 4.79, 4.42), (5.46, 5.25, 5.61, 5.33)):
        cell.poly_contact(x, 9.33)
        cell.rect(GATPOLY, gate_x0, 9.18, gate_x1, 9.48)
        cell.via(x, 9.36)
        pad(cell, left, 9.20, left + 0.29, 9.52)
        cell.rect(METAL2, x - 0.10, 9.36 - 0.575, x + 0.10, 9.36 + 0.145)
        via2(cell, x, 9.36, upright=True)
    cell.wire(METAL3, [(4.56, 9.36), (4.56, 8.55), (5.21, 8.55), (5.21, 4.05)], WIRE2)
    via2(cell, 5.21, 4.05, upright=True)
    metal(cell, METAL2, 5.21, 4.05, 5.21, ROW2)
    via2(cell, 5.21, ROW2)
    cell.wire(METAL3, [(5.46, 9.36), (5.46, 9.00), (5.87, 9.00), (5.87, ROW3)], WIRE2)

    # DATA LINE PRECHARGE GATES
    cell.rect(GATPOLY, 2.38, 7.70, 3.90, 7.90)
    cell.rect(GATPOLY, 2.97, 7.30, 3.10, 7.90)
    cell.poly_contact(3.90, 7.85)
    cell.via(3.90, 7.85)
    pad(cell, 3.745, 7.70, 4.055, 8.00)
    metal(cell, METAL2, levels["pre_n"], levels["pre_y"], levels["pre_n"], 7.85)
    for x in (2.15, 3.92):
        strap(cell, x, 6.00, 7.05)

    # DL: bus, precharge head, both driver heads, out at the bottom
    for y in (1.45, 4.55):
        cell.via(3.00, y)
    cell.rect(METAL2, 3.10, 0.0, 3.30, 0.55)
    cell.wire(METAL2, [(3.20, 0.55), (3.00, 0.55), (3.00, 6.37), (3.33, 6.37), (3.33, levels["bus_y"])],
              WIRE2)
    cell.via(3.33, 7.05)
    cell.via(3.33, levels["bus_y"])
    cell.label(METAL2_TEXT, "dl", 3.20, 0.20)

    # DLB: Metal3 bus through the precharge head, over the inverter wires on Metal3, down the driver heads
    metal(cell, METAL2, DATA_STUBS[1], levels["bus_y"], DATA_STUBS[1], 6.85)
    cell.via(DATA_STUBS[1], 7.05)
    via2(cell, DATA_STUBS[1], 6.85)
    cell.wire(METAL3, [(DATA_STUBS[1], 6.85), (4.79, 6.85), (4.79, 4.55)], WIRE2)
    via2(cell, 4.79, 4.55, upright=True)
    for y in (1.45, 4.55):
        cell.via(4.79, y)
    cell.wire(METAL2, [(4.79, 4.55), (4.79, 0.55), (4.60, 0.55)], WIRE2)
    cell.rect(METAL2, 4.50, 0.0, 4.70, 0.55)
    cell.label(METAL2_TEXT, "dlb", 4.60, 0.20)

    # VSS TIE between the two substrate rails, along the right edge
    for y in (0.20, UPPER_RAIL + 0.20):
        cell.via(TIE_X, y)
    metal(cell, METAL2, TIE_X, 0.20, TIE_X, UPPER_RAIL + 0.20)

    # VDD TIE from the lower rail up to the precharge sources, along the left edge
    cell.via(VDD_TIE_X, 5.80)
    cell.via(VDD_TIE_X, levels["vdd_y"])
    cell.rect(METAL1, VDD_TIE_X - 0.105, levels["vdd_y"] - 0.145, STRIPS[0][0] + 0.05, levels["vdd_y"] + 0.145)
    metal(cell, METAL2, VDD_TIE_X, 5.80, VDD_TIE_X, levels["vdd_y"])


def main():
    folder = output_folder()
    write_gds(folder / "column_io.gds", draw().cell)
    print(f"column_io_um = {WIDTH:.2f} x {HEIGHT:.2f}")


if __name__ == "__main__":
    main()
