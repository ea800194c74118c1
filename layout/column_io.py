"""Layout of the column periphery under two quatro10t columns: precharge, mux, write driver and rail assist."""
import argparse
import pathlib

import gdstk

from draw import (ACTIV, CONT, CONTACT, GATPOLY, HEAD, METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, METAL3, NWELL,
                  PSD, VIA, VIA2, VIA_PAD, WIRE1, WIRE2, Drawing)

WIDTH = 7.80
HEIGHT = 15.00
METAL3_TEXT = (30, 25)

# bit line strips: Activ columns under the array's Metal2 lines, gates across them
STRIPS = [(0.32, 1.32), (2.60, 3.60), (4.20, 5.20), (6.48, 7.48)]
BIT_LINES = [("bl0", 0.60), ("blb0", 3.30), ("bl1", 4.50), ("blb1", 7.20)]
COLUMN_RAILS = [("vddc0", 1.95, 1.52), ("vddc1", 5.85, 6.28)]  # array x, x inside
DATA_STUBS = [1.10, 2.78, 5.02, 6.70]  # dl, dlb, dl, dlb from each strip's data head


def contact_row(cell, x0, x1, y):
    """Contacts across an Activ head from x0 to x1 at height y, under one Metal1 bar."""
    count = int((x1 - x0 - HEAD) / 0.34 + 1e-9) + 1
    first = (x0 + x1) / 2 - (count - 1) * 0.34 / 2
    for step in range(count):
        x = first + step * 0.34
        cell.rect(CONT, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
    cell.rect(METAL1, first - 0.13, y - 0.13, first + (count - 1) * 0.34 + 0.13, y + 0.13)


def via2(cell, x, y):
    cell.rect(VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    cell.rect(METAL2, x - VIA / 2 - 0.005, y - VIA_PAD / 2, x + VIA / 2 + 0.005, y + VIA_PAD / 2)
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
        cell.rect(PSD, max(0.0, x0 - 0.30), tie_y - 0.18, min(WIDTH, x1 + 0.30), top - 0.55)

    # equalizers: an Activ bar between the two bit line heads, its gate tied up into the pre_n line
    for left, right in ((STRIPS[0][1], STRIPS[1][0]), (STRIPS[2][1], STRIPS[3][0])):
        middle = (left + right) / 2
        cell.rect(ACTIV, left, bar[0], right, bar[1])
        cell.rect(GATPOLY, middle - 0.065, bar[0] - 0.18, middle + 0.065, pre[0])

    # NWELL TIES AND VDD RAIL
    rail = (top - 0.50, top - 0.20)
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
    return dict(bus_y=bus_y, sel0=left, sel1=aside, pre_n=WIDTH / 2, sel_y=n_sel_y)


def draw():
    cell = Drawing("column_io", 0.0)
    top = HEIGHT

    cell.substrate_rail(0.0, 0.0, WIDTH)
    levels = bit_line_block(cell, top)
    logic_rows(cell)
    return cell


def gate(w):
    return ("gate", w, 0.13)


def logic_rows(cell):
    """Write driver and column gates in two rows around the lower vdd rail, rail assist and inverters above."""
    n_logic, p_logic = 1.83, 4.36
    places = {}
    for column, center in ((0, 1.435), (1, WIDTH - 1.435)):
        nand, inv = f"off{column}_n", f"off{column}"
        sel = f"sel{column}"
        n_items = [("sd", nand), gate(0.74), ("sd", "net1"), gate(0.74), ("sd", "vss"), gate(0.74), ("sd", inv)]
        p_items = [("sd", "vdd"), gate(1.12), ("sd", nand), gate(1.12), ("sd", "vdd"), gate(1.12), ("sd", inv)]
        if column:
            n_items, p_items = n_items[::-1], p_items[::-1]
        places[f"n{column}"] = cell.strip(n_logic, n_items, center)
        places[f"p{column}"] = cell.strip(p_logic, p_items, center)
    wide = gate(1.50)
    places["wn"] = cell.strip(1.45, [("sd", "dl"), wide, ("join",), wide, ("sd", "vlow"), wide, ("join",), wide,
                                     ("sd", "dlb")], WIDTH / 2)
    places["wp"] = cell.strip(4.55, [("sd", "dl"), wide, ("join",), wide, ("sd", "vdd"), wide, ("join",), wide,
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
    places["h0"] = cell.strip(p_upper, [("sd", "vdd"), one, ("sd", "vddc0"), one, ("sd", "vdd")], 1.05)
    places["h1"] = cell.strip(p_upper, [("sd", "vdd"), one, ("sd", "vddc1"), one, ("sd", "vdd")], WIDTH - 1.05)
    places["pre"] = cell.strip(p_upper, [("sd", "vdd"), one, ("sd", "dlb"), gate(0.50), ("sd", "dl"), one,
                                         ("sd", "vdd")], 3.035)
    places["ip"] = cell.strip(7.11, [("sd", "wd_n"), gate(1.12), ("sd", "vdd"), gate(1.12), ("sd", "wden_n")], 5.02)
    cell.rect(PSD, 0.0, 6.25, WIDTH, 7.97)

    # RAIL ASSIST PULL-DOWNS AND INVERTERS
    half = gate(0.50)
    places["s0"] = cell.strip(8.60, [("sd", "vddc0"), half, ("join",), half, ("sd", "vss")], 1.50)
    places["s1"] = cell.strip(8.60, [("sd", "vss"), half, ("join",), half, ("sd", "vddc1")], 6.57)
    places["in"] = cell.strip(8.72, [("sd", "wd_n"), gate(0.74), ("sd", "vss"), gate(0.74), ("sd", "wden_n")], 5.02)

    # UPPER VSS RAIL
    cell.rect(PSD, 0.0, 9.42, WIDTH, 9.78)
    cell.rect(ACTIV, 0.40, 9.45, WIDTH - 0.40, 9.75)
    for step in range(20):
        x = 0.58 + 0.34 * step
        cell.rect(CONT, x - 0.08, 9.52, x + 0.08, 9.68)
    cell.rect(METAL1, 0.0, 9.40, WIDTH, 9.80)
    return places


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout", help="output folder")
    options = parser.parse_args()
    folder = pathlib.Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    cell = draw()
    library = gdstk.Library("reiquad", unit=1e-6, precision=1e-9)
    library.add(cell.cell)
    library.write_gds(folder / "column_io.gds")
    print(f"column_io_um = {WIDTH:.2f} x {HEIGHT:.2f}")


if __name__ == "__main__":
    main()
