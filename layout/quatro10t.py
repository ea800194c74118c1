"""Layout of the Quatro-10T cell: A and D, B and C at opposite corners."""
import math

from draw import (ACTIV, CONT, GATPOLY, METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, METAL3, NWELL, PSD, VIA, VIA2,
                  VIA_PAD, WIRE1, WIRE2, Drawing)

WIDTH = 3.90
HEIGHT = 11.35
CENTER = WIDTH / 2

# rows overlap by their shared vss rail and substrate tie
ROW_PITCH = HEIGHT - 0.40


def draw():
    cell = Drawing("quatro10t", CENTER, tracked="abcd")

    # SUBSTRATE TIES AND VSS RAILS
    for bottom in (0.0, HEIGHT - 0.40):
        cell.rect(PSD, -CENTER, bottom, CENTER, bottom + 0.40)
        cell.rect(ACTIV, -CENTER + 0.20, bottom + 0.05, CENTER - 0.20, bottom + 0.35)
        for x in [-1.50 + 0.34 * step for step in range(10)]:
            cell.rect(CONT, x - 0.08, bottom + 0.12, x + 0.08, bottom + 0.28)
        cell.rect(METAL1, -CENTER, bottom, CENTER, bottom + 0.40)
        cell.label(METAL1_TEXT, "vss", 0.0, bottom + 0.20)

    # ACCESS AND PULL-DOWNS OF A AND B
    y1 = 1.51
    bl, n5, a1, n1, vss1, n3, b1, n6, blb = cell.strip(y1, [
        ("sd", "bl"), ("gate", 0.30, 0.30), ("sd", "a"), ("gate", 0.50, 0.13), ("sd", "vss"),
        ("gate", 0.50, 0.13), ("sd", "b"), ("gate", 0.30, 0.30), ("sd", "blb")])
    top1 = y1 + 0.25

    # word line in poly under the row, with a Metal1 contact at each end
    wl_y = 0.78
    cell.rect(GATPOLY, -CENTER, wl_y - 0.10, CENTER, wl_y + 0.10)
    for gate in (n5, n6):
        cell.rect(GATPOLY, gate[0], wl_y, gate[1], y1)
    for x in (bl - 0.15, blb + 0.15):
        cell.poly_contact(x, wl_y, height=0.36)
    cell.label(METAL1_TEXT, "wl", bl - 0.15, wl_y)
    cell.wire(METAL1, [(vss1, y1), (vss1, 0.2)], WIRE1)

    # A to the gate of N3 at h1, B to the gate of N1 at h2, crossing over poly
    h1, h2 = top1 + 0.30, top1 + 0.80
    cell.rect(GATPOLY, n3[0], top1, n3[1], h1)
    cell.rect(GATPOLY, -0.04, h1 - 0.15, n3[1], h1 + 0.15)
    cell.poly_contact(0.11, h1)
    cell.wire(METAL1, [(a1, y1), (a1, h1), (0.11, h1)], WIRE1)
    cell.rect(GATPOLY, n1[0], top1, n1[1], h2)
    cell.rect(GATPOLY, n1[0], h2 - 0.15, 0.04, h2 + 0.15)
    cell.poly_contact(-0.11, h2)
    cell.wire(METAL1, [(b1, y1), (b1, h2), (-0.11, h2)], WIRE1)

    # NWELL TIE AND VDD RAIL
    rail = 3.12
    cell.rect(NWELL, -CENTER, 2.68, CENTER, 6.25)
    cell.rect(ACTIV, -CENTER + 0.30, rail - 0.15, CENTER - 0.30, rail + 0.15)
    for x in [-1.36 + 0.34 * step for step in range(9)]:
        cell.rect(CONT, x - 0.08, rail - 0.08, x + 0.08, rail + 0.08)
    cell.rect(METAL1, -CENTER, rail - 0.20, CENTER, rail + 0.20)
    cell.label(METAL1_TEXT, "vdd", 0.0, rail)
    cell.rect(PSD, -CENTER, rail + 0.18, CENTER, 6.17)

    # P1 AND P2 (gates C and D)
    y2 = 3.71
    a2, p1, vdd2, p2, b2 = cell.strip(y2, [("sd", "a"), ("gate", 0.15, 0.35), ("sd", "vdd"),
                                           ("gate", 0.15, 0.35), ("sd", "b")])
    cell.wire(METAL1, [(vdd2, y2), (vdd2, rail)], WIRE1)
    top2 = y2 + 0.15

    # P3 AND P4 (gates D and C)
    q1 = y2 + 0.15 + 0.44
    q2 = q1 + 0.48
    q3 = q2 + 0.48
    y3 = q3 + 0.38 + 0.15
    c3, p3, vddc3, p4, d3 = cell.strip(y3, [("sd", "c"), ("gate", 0.15, 1.00), ("sd", "vddc"),
                                            ("gate", 0.15, 1.00), ("sd", "d")])
    bottom3 = y3 - 0.15

    # channel between the PMOS rows: P1 gate contact, D poly bar to P2 and P3, P4 gate contact
    p1_x = (p1[0] + p1[1]) / 2
    cell.rect(GATPOLY, p1[0], top2, p1[1], q1 + 0.15)
    cell.poly_contact(p1_x, q1)
    cell.rect(GATPOLY, p2[0], top2, p2[1], q2)
    cell.rect(GATPOLY, p3[0], q2, p3[1], bottom3)
    cell.rect(GATPOLY, p3[0], q2 - 0.15, d3 + 0.15, q2 + 0.15)
    cell.poly_contact(d3, q2)
    p4_x = p4[0] + 0.15
    cell.rect(GATPOLY, p4[0], q3 - 0.15, p4[1], bottom3)
    cell.poly_contact(p4_x, q3)
    cell.wire(METAL1, [(p1_x, q1), (p1_x, q3)], WIRE1)
    cell.wire(METAL1, [(c3, y3), (c3, q3), (p4_x, q3)], WIRE1)
    cell.wire(METAL1, [(d3, q2), (d3, y3)], WIRE1)

    # N2 AND N4 (gates A and B)
    y4 = 8.65
    c4, n2, vss4, n4, d4 = cell.strip(y4, [("sd", "c"), ("gate", 4.00, 0.40), ("sd", "vss"),
                                           ("gate", 4.00, 0.40), ("sd", "d")])
    bottom4 = y4 - 2.00
    cell.wire(METAL1, [(vss4, y4), (vss4, HEIGHT - 0.2)], WIRE1)
    r1 = 6.40
    cell.wire(METAL1, [(c3, y3), (c3, r1), (c4, r1), (c4, y4)], WIRE1)
    cell.wire(METAL1, [(d3, y3), (d3, r1), (d4, r1), (d4, y4)], WIRE1)
    gates = {}
    for gate, node in ((n2, "a"), (n4, "b")):
        x = (gate[0] + gate[1]) / 2
        cell.rect(GATPOLY, gate[0], r1 - 0.15, gate[1], bottom4)
        cell.poly_contact(x, r1, width=0.21, height=0.44)
        cell.via(x, r1)
        gates[node] = x

    # A AND B ON METAL2
    cell.via(a1, h1)
    cell.via(a2, y2)
    cell.wire(METAL2, [(a1, h1), (a1, y2), (a2, y2)], WIRE2)
    cell.rect(METAL2, a2, y2 - VIA_PAD / 2, a1, y2 + VIA_PAD / 2)
    cell.wire(METAL2, [(a1, y2), (a1, r1), (gates["a"], r1)], WIRE2)
    cell.via(b1, h2)
    cell.via(b2, y2)
    cell.wire(METAL2, [(b1, h2), (b1, y2), (b2, y2)], WIRE2)
    cell.rect(METAL2, b2, y2 - VIA_PAD / 2, b1, y2 + VIA_PAD / 2)
    cell.wire(METAL2, [(b1, y2), (b1, r1), (gates["b"], r1)], WIRE2)

    # BIT LINES AND COLUMN RAIL ON METAL2
    for x, name in ((bl, "bl"), (blb, "blb"), (vddc3, "vddc")):
        cell.rect(METAL2, x - WIRE2 / 2, 0.0, x + WIRE2 / 2, HEIGHT)
        cell.label(METAL2_TEXT, name, x, HEIGHT / 2)
    cell.via(bl, y1)
    cell.via(blb, y1)
    cell.via(vddc3, y3)

    # STRAPS
    # vdd on Metal2 joins the rows of an array; vss on Metal3 joins the two rails of the cell by metal
    strap = -CENTER + 0.15
    cell.rect(METAL2, strap - WIRE2 / 2, 0.0, strap + WIRE2 / 2, HEIGHT)
    cell.via(strap, rail)
    strap = -0.68
    cell.rect(METAL3, strap - WIRE2 / 2, 0.0, strap + WIRE2 / 2, HEIGHT)
    for y in (0.20, HEIGHT - 0.20):
        cell.via(strap, y)
        cell.rect(VIA2, strap - VIA / 2, y - VIA / 2, strap + VIA / 2, y + VIA / 2)
        cell.rect(METAL2, strap - 0.205, y - 0.18, strap + 0.205, y + 0.18)
    return cell


def distance(first, second):
    dx = max(0.0, first[0] - second[2], second[0] - first[2])
    dy = max(0.0, first[1] - second[3], second[1] - first[3])
    return math.hypot(dx, dy)


def spacing(drains, one, other):
    """Closest approach of two nodes' drain diffusions (um)."""
    return min(distance(first, second) for first in drains[one] for second in drains[other])


