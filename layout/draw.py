"""Layers, rules and the drawing primitives that every block's layout shares."""
import argparse
import math
import pathlib

import gdstk

# LAYERS (layer, datatype) from the kit's layer map
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)

# RULES (um)
CONTACT = 0.16
CONTACT_PITCH = 0.34
ENCLOSURE = 0.07  # Activ and GatPoly around Cont
NECK = 0.08  # Activ at gate width beside a gate, so that a wider head clears the end cap (Gat.d)
HEAD = CONTACT + 2 * ENCLOSURE
ENDCAP = 0.18
VIA = 0.19
VIA_PAD = 0.29
WIRE1 = 0.26
WIRE2 = 0.20
GATE_SPACE = 0.18  # GatPoly space (Gat.b)

class Drawing:
    """One block drawn in its own coordinates, x measured from its centre line at `center`. The drains of the
    nets in `tracked` are recorded, so that their spacing can be measured."""

    def __init__(self, name, center, tracked=()):
        self.cell = gdstk.Cell(name)
        self.center = center
        self.tracked = set(tracked)
        self.drains = {}  # node: [drain diffusion rectangles]
        self.ports = {}  # name: [(text layer, x, y)]

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((self.center + x0, y0), (self.center + x1, y1), layer=layer[0], datatype=layer[1]))

    def wire(self, layer, points, width):
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (self.center + x, y), layer=layer[0], texttype=layer[1]))
        self.ports.setdefault(text, []).append((layer, self.center + x, y))

    def contacts(self, x, y, height):
        count = max(1, math.floor((height - HEAD) / CONTACT_PITCH + 1e-9) + 1)
        first = y - (count - 1) * CONTACT_PITCH / 2
        for row in range(count):
            cy = first + row * CONTACT_PITCH
            self.rect(CONT, x - CONTACT / 2, cy - CONTACT / 2, x + CONTACT / 2, cy + CONTACT / 2)
        top = first + (count - 1) * CONTACT_PITCH + CONTACT / 2 + 0.05
        bottom = first - CONTACT / 2 - 0.05
        if top - bottom < 0.36:
            top, bottom = y + 0.18, y - 0.18
        self.rect(METAL1, x - WIRE1 / 2, bottom, x + WIRE1 / 2, top)

    def poly_contact(self, x, y, width=WIRE1, height=WIRE1):
        half = HEAD / 2
        self.rect(GATPOLY, x - half, y - half, x + half, y + half)
        self.rect(CONT, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
        self.rect(METAL1, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via(self, x, y):
        # narrow across, end caps above and below, so that a via fits beside a wire
        self.rect(VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.rect(METAL1, x - VIA / 2 - 0.01, y - VIA_PAD / 2, x + VIA / 2 + 0.01, y + VIA_PAD / 2)
        self.rect(METAL2, x - VIA / 2 - 0.005, y - VIA_PAD / 2, x + VIA / 2 + 0.005, y + VIA_PAD / 2)

    def strip(self, y, items, x=0.0):
        """One Activ row of source/drain heads and gates, centred on `x`; items alternate ('sd', net) and
        ('gate', w, l), and ('join',) in place of a head joins two gates in series without a contact. Returns the
        x of each head's contacts and each gate's (left, right) edges."""
        lengths = [GATE_SPACE if item[0] == "join" else
                   HEAD + NECK if index in (0, len(items) - 1) else HEAD + 2 * NECK if item[0] == "sd" else item[2]
                   for index, item in enumerate(items)]
        x -= sum(lengths) / 2
        places = []
        for index, (item, length) in enumerate(zip(items, lengths)):
            if item[0] == "join":
                w = min(items[index - 1][1], items[index + 1][1])
                self.rect(ACTIV, x, y - w / 2, x + length, y + w / 2)
                places.append(x + length / 2)
            elif item[0] == "gate":
                _, w, l = item
                self.rect(ACTIV, x - NECK, y - w / 2, x + l + NECK, y + w / 2)
                self.rect(GATPOLY, x, y - w / 2 - ENDCAP, x + l, y + w / 2 + ENDCAP)
                places.append((x, x + l))
            else:
                widths = [items[near][1] for near in (index - 1, index + 1) if 0 <= near < len(items)]
                height = max([HEAD] + widths)
                left = x + (NECK if index > 0 else 0)
                self.rect(ACTIV, left, y - height / 2, left + HEAD, y + height / 2)
                self.contacts(left + HEAD / 2, y, height)
                if item[1] in self.tracked:
                    # the drain is the head and the necks beside the gates
                    drain = self.drains.setdefault(item[1], [])
                    drain.append((self.center + left, y - height / 2, self.center + left + HEAD, y + height / 2))
                    for near, start in ((index - 1, left - NECK), (index + 1, left + HEAD)):
                        if 0 <= near < len(items):
                            w = items[near][1]
                            drain.append((self.center + start, y - w / 2, self.center + start + NECK, y + w / 2))
                places.append(left + HEAD / 2)
            x += length
        return places



    def substrate_rail(self, bottom, left, right, net="vss"):
        """A 0.40 um Metal1 rail over a p+ substrate tie, from x = left to right, labelled `net`."""
        self.rect(PSD, left, bottom, right, bottom + 0.40)
        self.rect(ACTIV, left + 0.20, bottom + 0.05, right - 0.20, bottom + 0.35)
        count = math.floor((right - left - 0.40 - HEAD) / CONTACT_PITCH) + 1
        first = (left + right) / 2 - (count - 1) * CONTACT_PITCH / 2
        for step in range(count):
            x = first + step * CONTACT_PITCH
            self.rect(CONT, x - CONTACT / 2, bottom + 0.12, x + CONTACT / 2, bottom + 0.28)
        self.rect(METAL1, left, bottom, right, bottom + 0.40)
        self.label(METAL1_TEXT, net, (left + right) / 2, bottom + 0.20)


def output_folder():
    """The folder named by --out, made if missing."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout", help="output folder")
    folder = pathlib.Path(parser.parse_args().out)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def write_gds(path, *cells):
    library = gdstk.Library("reiquad", unit=1e-6, precision=1e-9)
    library.add(*cells)
    library.write_gds(path)
