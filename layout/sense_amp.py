"""Layout of the double-tail sense amplifier under the column periphery, with the kit's gates for its output."""
import math
import os
import pathlib

import gdstk

from draw import (ACTIV, CONT, CONTACT, GATPOLY, HEAD, METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, METAL3, METAL4,
                  NWELL, PSD, VIA, VIA2, VIA3, VIA_PAD, WIRE1, WIRE2, Drawing, output_folder, write_gds)

WIDTH = 7.80
HEIGHT = 26.65
METAL3_TEXT = (30, 25)
STDCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# kit gates: two rows sharing the vdd rail, row A upright, row B flipped over it
ROW_A, ROW_B = 0.22, 7.78
ROW_A_CELLS = [("xs0", "nand2_1", 0.78), ("xq0", "buf_2", 2.70), ("xs1", "nand2_1", 5.10)]
ROW_B_CELLS = [("xi1", "inv_1", 1.74, False), ("xi0", "inv_1", 3.18, False), ("xi2", "inv_1", 6.06, True)]
PINS = {"inv_1": {"A": (0.465, 1.685), "Y": (0.97, 2.0)},
        "nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 2.5)},
        "buf_2": {"A": (1.945, 1.68), "X": (1.105, 1.2)}}

# tracks on Metal2 from the output gates up to the latch, mirror images about the centre line
Y1, OUTP, OUTN, Y2 = 1.86, 3.04, 4.76, 5.94
FN_X, FP_X = 0.87, 6.93  # fn and fp from the input pair down to the latch stage's reset drains
SE_X = 3.645  # se on Metal3 from the se inverter up to its line
VSS_X, VDD_X = 0.20, 7.60  # vss on Metal4 on the left edge, vdd on Metal2 on the right

# heights
LATCH_Y = 9.75
GN3_Y, GN4_Y = 10.80, 11.30
XP4_Y, XP3_Y = 11.80, 12.30
UPPER_P_Y = 13.75
VDD_RAIL = 15.55
LOWER_P_Y = 17.60
FN_Y, FP_Y = 19.50, 20.05  # the latch stage's gate buses
NWELL_TOP = 19.45
SE_Y = 20.65
VSS_RAIL = 21.25
TAIL_SWITCH_Y = 22.05
TAIL_GATE_Y = 22.60
TAIL_Y = 23.10
INPUT_Y = 24.15
DLB_Y, DL_Y = 25.30, 25.85  # the input pair's gate buses


def kit_cells():
    """The kit's gates, copied without their labels so that only the amplifier's nets are named."""
    library = gdstk.read_gds(str(STDCELLS))
    cells = {}
    for cell in library.cells:
        name = cell.name.removeprefix("sg13g2_")
        if name in PINS:
            copy = gdstk.Cell(cell.name)
            copy.add(*[polygon.copy() for polygon in cell.polygons])
            cells[name] = copy
    return cells


def stack(cell, x, y):
    """Metal1 up to Metal3 at one point."""
    cell.via(x, y)
    cell.rect(VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    cell.rect(METAL2, x - 0.19, y - 0.19, x + 0.19, y + 0.19)  # area
    cell.rect(METAL3, x - VIA_PAD / 2, y - VIA / 2 - 0.005, x + VIA_PAD / 2, y + VIA / 2 + 0.005)


def via2(cell, x, y):
    cell.rect(VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    cell.rect(METAL2, x - VIA / 2 - 0.005, y - VIA_PAD / 2, x + VIA / 2 + 0.005, y + VIA_PAD / 2)
    cell.rect(METAL3, x - VIA_PAD / 2, y - VIA / 2 - 0.005, x + VIA_PAD / 2, y + VIA / 2 + 0.005)


def m1(cell, points):
    cell.wire(METAL1, points, WIRE1)


def m2(cell, points):
    cell.wire(METAL2, points, WIRE2)


def m3(cell, points):
    cell.wire(METAL3, points, WIRE2)


def gate(w, l):
    return ("gate", w, l)


def rail(cell, y, tie):
    """A 0.40 um Metal1 rail across the amplifier, over a substrate tie ("p"), a well tie ("n") or nothing."""
    cell.rect(METAL1, 0.0, y - 0.20, WIDTH, y + 0.20)
    if tie is None:
        return
    if tie == "p":
        cell.rect(PSD, 0.0, y - 0.20, WIDTH, y + 0.20)
    cell.rect(ACTIV, 0.40, y - 0.15, WIDTH - 0.40, y + 0.15)
    count = math.floor((WIDTH - 0.80 - HEAD) / 0.34) + 1
    first = WIDTH / 2 - (count - 1) * 0.34 / 2
    for step in range(count):
        x = first + step * 0.34
        cell.rect(CONT, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)


def gates_to_bar(cell, places, indices, edge, bar):
    """Gate poly from the Activ edge to a 0.30 um poly bar centred at `bar`, under the chosen gates."""
    lefts = [places[i][0] for i in indices]
    rights = [places[i][1] for i in indices]
    for left, right in zip(lefts, rights):
        cell.rect(GATPOLY, left, edge, right, bar)
    cell.rect(GATPOLY, min(lefts), bar - HEAD / 2, max(rights), bar + HEAD / 2)


def output_gates(cell, kit):
    """The kit's inverters, NAND latch and Q buffer, and their wiring on Metal2 and Metal3."""
    pins = {}
    for name, kind, x in ROW_A_CELLS:
        cell.cell.add(gdstk.Reference(kit[kind], (x, ROW_A)))
        pins[name] = {pin: (x + px, ROW_A + py) for pin, (px, py) in PINS[kind].items()}
    for name, kind, x, turned in ROW_B_CELLS:
        if turned:
            cell.cell.add(gdstk.Reference(kit[kind], (x, ROW_B), rotation=math.pi))
            pins[name] = {pin: (x - px, ROW_B - py) for pin, (px, py) in PINS[kind].items()}
        else:
            cell.cell.add(gdstk.Reference(kit[kind], (x, ROW_B), x_reflection=True))
            pins[name] = {pin: (x + px, ROW_B - py) for pin, (px, py) in PINS[kind].items()}
    # rails run the full width, so that the vdd and vss straps at the edges reach them
    for y in (ROW_A, ROW_A + 3.78, ROW_B):
        cell.rect(METAL1, 0.0, y - 0.22, WIDTH, y + 0.22)

    # QI AND QI_N on Metal3
    qi_x, qi_n_x = pins["xs0"]["Y"][0], pins["xs1"]["Y"][0]
    qi_y, qi_n_y = 2.77, 3.27
    stack(cell, qi_x, qi_y)
    m3(cell, [(qi_x, qi_y), (pins["xs1"]["B"][0], qi_y)])
    for name, pin in (("xq0", "A"), ("xs1", "B")):
        x, y = pins[name][pin]
        cell.via(x, y)
        m2(cell, [(x, y), (x, qi_y)])
        via2(cell, x, qi_y)
    stack(cell, qi_n_x, qi_n_y)
    x, y = pins["xs0"]["B"]
    x -= 0.055  # left in the B pin, clear of the qi stack
    cell.via(x, y)
    m2(cell, [(x, y), (x, qi_n_y)])
    via2(cell, x, qi_n_y)
    m3(cell, [(x, qi_n_y), (qi_n_x, qi_n_y)])

    # SP_N AND SN_N from the inverters down to the NAND inputs
    x, y = pins["xi1"]["Y"][0], 4.80
    cell.via(x, y)
    a = pins["xs0"]["A"]
    m2(cell, [(x, y), (x, 2.32), (a[0], 2.32), a])
    cell.via(*a)
    x = pins["xi2"]["Y"][0]
    cell.via(x, y)
    a = pins["xs1"]["A"]
    a = (6.60, a[1])  # right end of the A pin, clear of the qi_n stack
    m2(cell, [(x, y), (x, 3.80), (a[0], 3.80), a])
    cell.via(*a)

    # Q to the bottom edge
    x, y = pins["xq0"]["X"]
    cell.via(x, y)
    m2(cell, [(x, y), (x, 0.10)])
    cell.rect(METAL2, x - WIRE2 / 2, 0.0, x + WIRE2 / 2, 0.30)
    cell.label(METAL2_TEXT, "q", x, 0.15)

    # OUTP, OUTN, SE AND SE_N up from row B
    for name, track in (("xi1", OUTP), ("xi2", OUTN)):
        a = pins[name]["A"]
        cell.via(*a)
        m2(cell, [a, (a[0], 6.60), (track, 6.60)])
    a = pins["xi0"]["A"]
    stack(cell, *a)
    m3(cell, [a, (SE_X, SE_Y)])
    x = pins["xi0"]["Y"][0]
    stack(cell, x, 7.00)
    m3(cell, [(x, 7.00), (6.60, 7.00)])
    via2(cell, 6.60, 7.00)


def latch(cell):
    """Cross-coupled NMOS of the latch stage with the reset switches of its outputs and inner nodes."""
    reset_in, reset_out, cross = gate(0.30, 0.13), gate(0.50, 0.13), gate(1.50, 0.40)
    places = cell.strip(LATCH_Y, [("sd", "y1"), reset_in, ("sd", "vss"), reset_out, ("sd", "outp"), cross,
                                  ("sd", "vss"), cross, ("sd", "outn"), reset_out, ("sd", "vss"), reset_in,
                                  ("sd", "y2")], WIDTH / 2)
    top = LATCH_Y + 0.75

    # se_n: the reset gates on a poly bar under the strip, contacted right of it
    bar = LATCH_Y - 1.30
    for index in (1, 3, 9, 11):
        left, right = places[index]
        cell.rect(GATPOLY, left, bar, right, LATCH_Y)
    cell.rect(GATPOLY, places[1][0], bar - 0.10, 6.75, bar + 0.10)
    cell.poly_contact(6.60, bar, height=0.36)
    cell.via(6.60, bar)
    m2(cell, [(6.60, 7.00), (6.60, bar)])

    # cross-coupled gates contacted above, outn at the first level and outp at the second
    for index, y, track in ((5, GN3_Y, OUTN), (7, GN4_Y, OUTP)):
        left, right = places[index]
        x = (left + right) / 2
        cell.rect(GATPOLY, left, top, right, y)
        cell.poly_contact(x, y)
        m1(cell, [(x, y), (track, y)])
        cell.via(track, y)

    # heads: vss down to the rail of row B, the rest onto their tracks
    for index in (2, 6, 10):
        m1(cell, [(places[index], LATCH_Y), (places[index], ROW_B)])
    for track in (Y1, OUTP, OUTN, Y2):
        cell.via(track, LATCH_Y)


def upper_pmos(cell):
    """The latch stage's cross-coupled PMOS, one each side of the centre line, gates contacted below."""
    left = cell.strip(UPPER_P_Y, [("sd", "y1"), gate(2.00, 0.20), ("sd", "outp")], 2.71)
    right = cell.strip(UPPER_P_Y, [("sd", "outn"), gate(2.00, 0.20), ("sd", "y2")], WIDTH - 2.71)
    bottom, top = UPPER_P_Y - 1.00, UPPER_P_Y + 1.00
    for (x0, x1), y, track in ((left[1], XP3_Y, OUTN), (right[1], XP4_Y, OUTP)):
        cell.rect(GATPOLY, x0, y, x1, bottom)
        cell.poly_contact((x0 + x1) / 2, y)
        m1(cell, [((x0 + x1) / 2, y), (track, y)])
        cell.via(track, y)
    for x, track in ((left[0], Y1), (right[2], Y2)):
        m1(cell, [(x, UPPER_P_Y), (track, UPPER_P_Y)])
        cell.via(track, UPPER_P_Y)
    for track in (OUTP, OUTN):
        cell.via(track, UPPER_P_Y)
        m2(cell, [(track, 6.60), (track, UPPER_P_Y)])
    cell.rect(PSD, 0.0, bottom - 0.30, WIDTH, top + 0.30)


def lower_pmos(cell):
    """The latch stage's input pair XP5 and XP6, interdigitated A B A B so that the halves are mirror images,
    with the fn and fp resets at its ends."""
    a, b, reset = gate(3.00, 0.15), gate(3.00, 0.15), gate(1.50, 0.13)
    places = cell.strip(LOWER_P_Y, [("sd", "fn"), reset, ("sd", "vdd"), a, ("sd", "y1"), a, ("sd", "vdd"), b,
                                    ("sd", "y2"), b, ("sd", "vdd"), a, ("sd", "y1"), a, ("sd", "vdd"), b,
                                    ("sd", "y2"), b, ("sd", "vdd"), reset, ("sd", "fp")], WIDTH / 2)
    top = LOWER_P_Y + 1.50
    cell.rect(PSD, 0.0, LOWER_P_Y - 1.80, WIDTH, top + 0.30)

    # gate buses above: fn on the A pairs at the lower level, fp on the B pairs at the upper one
    for indices, y in (((3, 5), FN_Y), ((11, 13), FN_Y), ((7, 9), FP_Y), ((15, 17), FP_Y)):
        gates_to_bar(cell, places, indices, top, y)
        x = places[indices[0] + 1]
        cell.poly_contact(x, y, height=0.36)
        cell.via(x, y)
    m2(cell, [(FN_X, FN_Y), (places[12], FN_Y)])
    m2(cell, [(places[8], FP_Y), (FP_X, FP_Y)])

    # reset drains onto the fn and fp lines, which run on down from the input pair
    for x in (FN_X, FP_X):
        cell.via(x, LOWER_P_Y + 0.50)

    # resets: se through a poly jog to a contact at each edge, clear of the fn and fp lines
    for index, x in ((1, 0.35), (19, WIDTH - 0.35)):
        x0, x1 = places[index]
        cell.rect(GATPOLY, x0, LOWER_P_Y, x1, SE_Y + 0.10)
        cell.rect(GATPOLY, min(x, x0), SE_Y - 0.10, max(x, x1), SE_Y + 0.10)
        cell.poly_contact(x, SE_Y, height=0.36)
        stack(cell, x, SE_Y)

    # y1 and y2: a bus each inside the strip, both leaving from the upper level
    y1_bus, y2_bus = LOWER_P_Y - 0.80, LOWER_P_Y + 0.80
    for index in (4, 12):
        cell.via(places[index], y1_bus)
    for index in (8, 16):
        cell.via(places[index], y2_bus)
    m2(cell, [(places[12], y1_bus), (Y1, y1_bus)])
    m2(cell, [(places[8], y2_bus), (Y2, y2_bus)])
    for track in (Y1, Y2):
        m2(cell, [(track, y2_bus), (track, LATCH_Y)])
    cell.rect(METAL2, Y1 - WIRE2 / 2, y1_bus - VIA_PAD / 2, places[4] + 0.105, y1_bus + VIA_PAD / 2)
    cell.rect(METAL2, places[16] - 0.105, y2_bus - VIA_PAD / 2, Y2 + WIRE2 / 2, y2_bus + VIA_PAD / 2)

    # vdd heads down to the well tie rail
    for index in (2, 6, 10, 14, 18):
        m1(cell, [(places[index], LOWER_P_Y), (places[index], VDD_RAIL)])


def input_stage(cell):
    """Input pair XN1 and XN2, interdigitated A B A B between source heads, and the tail switch under it.
    The eight fingers fill the slice and leave no room for end dummies; A and B each have one end finger."""
    pair = gate(1.50, 0.40)
    items = [("sd", "tail")]
    for net in ("fn", "fp", "fn", "fp"):
        items += [pair, ("sd", net), pair, ("sd", "tail")]
    places = cell.strip(INPUT_Y, items, WIDTH / 2)
    top = INPUT_Y + 0.75
    heads = places[::2]
    fn_heads, fp_heads, tails = [heads[1], heads[5]], [heads[3], heads[7]], heads[0::2]

    # drains: a bus each inside the strip, then down the edges to the latch stage's gates and resets
    fn_bus, fp_bus = INPUT_Y - 0.25, INPUT_Y + 0.25
    for x in fn_heads:
        cell.via(x, fn_bus)
    for x in fp_heads:
        cell.via(x, fp_bus)
    m2(cell, [(FN_X, fn_bus), (fn_heads[1], fn_bus)])
    m2(cell, [(fp_heads[0], fp_bus), (FP_X, fp_bus)])
    # fn runs up to the fp bus level too, so that both lines are as long
    for x in (FN_X, FP_X):
        m2(cell, [(x, fp_bus), (x, LOWER_P_Y + 0.50)])

    # tail: every source head down to a bar, and the switch under it in two mirrored fingers
    for x in tails:
        m1(cell, [(x, INPUT_Y), (x, TAIL_Y)])
    m1(cell, [(tails[0], TAIL_Y), (tails[-1], TAIL_Y)])
    half = gate(0.25, 0.50)
    switch = cell.strip(TAIL_SWITCH_Y, [("sd", "tail"), half, ("sd", "vss"), half, ("sd", "tail")], WIDTH / 2)
    for x in (switch[0], switch[4]):
        m1(cell, [(x, TAIL_SWITCH_Y), (x, TAIL_Y)])
    m1(cell, [(switch[2], TAIL_SWITCH_Y), (switch[2], VSS_RAIL)])
    for x0, x1 in (switch[1], switch[3]):
        cell.rect(GATPOLY, x0, TAIL_SWITCH_Y, x1, TAIL_GATE_Y)
    cell.rect(GATPOLY, switch[1][0], TAIL_GATE_Y - HEAD / 2, switch[3][1], TAIL_GATE_Y + HEAD / 2)
    cell.poly_contact(WIDTH / 2, TAIL_GATE_Y, width=0.36)
    cell.via(WIDTH / 2, TAIL_GATE_Y)
    m2(cell, [(WIDTH / 2, TAIL_GATE_Y), (WIDTH / 2, SE_Y)])
    via2(cell, WIDTH / 2, SE_Y)

    # gates: dl on the A pairs and dlb on the B pairs, each on a Metal3 bus well above the drain buses, with
    # the contacts of the inner pairs moved out so that the Metal2 risers pass them
    gates = places[1::2]
    for group, y, x in (((0, 1), DL_Y, heads[1]), ((2, 3), DLB_Y, 2.68), ((4, 5), DL_Y, 5.12),
                        ((6, 7), DLB_Y, heads[7])):
        for index in group:
            cell.rect(GATPOLY, gates[index][0], top, gates[index][1], y)
        cell.rect(GATPOLY, gates[group[0]][0], y - HEAD / 2, gates[group[1]][1], y + HEAD / 2)
        cell.poly_contact(x, y, height=0.36)
        stack(cell, x, y)
    m3(cell, [(heads[1], DL_Y), (5.12, DL_Y)])
    m3(cell, [(2.68, DLB_Y), (heads[7], DLB_Y)])

    # dl and dlb down from the top edge on Metal2
    for x, y in ((3.20, DL_Y), (4.60, DLB_Y)):
        m2(cell, [(x, y), (x, HEIGHT - 0.10)])
        via2(cell, x, y)
    for name, x in (("dl", 3.20), ("dlb", 4.60)):
        cell.rect(METAL2, x - WIRE2 / 2, HEIGHT - 0.30, x + WIRE2 / 2, HEIGHT)
        cell.label(METAL2_TEXT, name, x, HEIGHT - 0.15)


def vss_stack(cell, x, y):
    """Metal1 up to Metal4 at one point of a vss rail."""
    cell.via(x, y)
    for layer, via in ((METAL2, VIA2), (METAL3, VIA3)):
        cell.rect(via, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        cell.rect(layer, x - 0.19, y - 0.19, x + 0.19, y + 0.19)  # area
    cell.rect(METAL4, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def draw():
    cell = Drawing("sense_amp", 0.0)
    kit = kit_cells()
    output_gates(cell, kit)
    latch(cell)

    # NWELL with its tie rail, then the PMOS
    cell.rect(NWELL, 0.0, UPPER_P_Y - 1.31, WIDTH, NWELL_TOP)
    rail(cell, VDD_RAIL, "n")
    upper_pmos(cell)
    lower_pmos(cell)

    # SE across the amplifier
    cell.rect(METAL3, 0.0, SE_Y - WIRE2 / 2, WIDTH, SE_Y + WIRE2 / 2)
    cell.label(METAL3_TEXT, "se", 0.20, SE_Y)

    rail(cell, VSS_RAIL, "p")
    input_stage(cell)
    # the top rail abuts the column periphery's, whose substrate tie serves both
    rail(cell, HEIGHT - 0.20, None)

    # SUPPLY STRAPS
    # vss joins its four rails on Metal4, above the fn line; vdd joins the gates' rail to the well tie
    for y in (ROW_A, ROW_B, VSS_RAIL, HEIGHT - 0.20):
        vss_stack(cell, VSS_X + 0.10, y)
    cell.rect(METAL4, VSS_X - 0.10, ROW_A - 0.19, VSS_X + 0.29, HEIGHT - 0.01)
    for y in (ROW_A + 3.78, VDD_RAIL):
        cell.via(VDD_X, y)
    m2(cell, [(VDD_X, ROW_A + 3.78), (VDD_X, VDD_RAIL)])
    cell.label(METAL1_TEXT, "vss", WIDTH / 2, HEIGHT - 0.20)
    cell.label(METAL1_TEXT, "vdd", WIDTH / 2, VDD_RAIL)
    cell.kit = list(kit.values())
    return cell


def main():
    folder = output_folder()
    cell = draw()
    write_gds(folder / "sense_amp.gds", cell.cell, *cell.kit)
    print(f"sense_amp_um = {WIDTH:.2f} x {HEIGHT:.2f}")


if __name__ == "__main__":
    main()
