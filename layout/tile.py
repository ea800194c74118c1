"""The tile: four rows by two columns of quatro10t over the slice's column periphery and sense amplifier."""
import gdstk

import column_io
import sense_amp
from draw import METAL1, METAL3, METAL4, VIA, VIA2, VIA3, Drawing, output_folder, write_gds
from quatro10t import HEIGHT, ROW_PITCH, WIDTH, draw, spacing

ROWS, COLUMNS = 4, 2
VSS_STRAP_X = 1.27  # the cell's Metal3 vss strap
VLOW_X = 3.90
VLOW_BOTTOM = 0.81  # lowest Metal1 of the vlow head in column_io


def bare(cell):
    """A flat copy without labels, so that the tile shows only its own net names."""
    copy = cell.copy(cell.name).flatten()
    copy.remove(*copy.labels)
    return copy


def assemble(sense_amp=None, height=0.0, name="tile"):
    """The tile over a sense amplifier cell `height` tall. Without one, column_io sits at y = 0 and dl and dlb
    are ports at the bottom edge."""
    sources = {"quatro10t": draw().cell, "column_io": column_io.draw().cell}
    if sense_amp is not None:
        sources["sense_amp"] = sense_amp
    cells = {key: bare(cell) for key, cell in sources.items()}
    top = Drawing(name, 0.0)
    labelled = set()

    def place(key, origin, names):
        """Reference a bare cell at `origin` and carry over the labels that `names` renames, once a net."""
        top.cell.add(gdstk.Reference(cells[key], origin))
        for label in sources[key].labels:
            text = names.get(label.text)
            if text and text not in labelled:
                labelled.add(text)
                x, y = label.origin
                top.cell.add(gdstk.Label(text, (origin[0] + x, origin[1] + y), layer=label.layer,
                                         texttype=label.texttype))

    # SENSE AMPLIFIER AND COLUMN PERIPHERY
    io_names = {net: net for net in ("pre_n", "sel0", "sel1", "wden", "wd", "wa", "vss")}
    io_names["vdd"] = "vdd_io"
    if sense_amp is None:
        io_names.update(dl="dl", dlb="dlb")
    else:
        place("sense_amp", (0.0, 0.0), {"se": "se", "q": "q", "vdd": "vdd_sa", "vss": "vss"})
    place("column_io", (0.0, height), io_names)

    # ARRAY
    base = height + column_io.HEIGHT
    for row in range(ROWS):
        for column in range(COLUMNS):
            names = {"vdd": "vdd_cell", "vss": "vss"}
            if column == 0:
                names["wl"] = f"wl{row}"
            if row == 0:
                names.update({net: f"{net}{column}" for net in ("bl", "blb", "vddc")})
            place("quatro10t", (column * WIDTH, base + row * ROW_PITCH), names)

    # VLOW TO THE LOWER VSS RAIL
    top.rect(METAL1, VLOW_X - 0.13, height + 0.30, VLOW_X + 0.13, height + VLOW_BOTTOM + 0.10)

    # VSS STRAP, Metal4 from the top of column_io's vss tie to the array's vss strap in column 1
    # column_io uses Metal3 across its width, so only Metal4 can cross it.
    tie = (column_io.TIE_X, height + column_io.UPPER_RAIL + 0.20)
    strap = (WIDTH + VSS_STRAP_X, base + 0.20)
    for layer, size in ((VIA2, VIA), (VIA3, VIA), (METAL3, 0.40)):
        top.rect(layer, tie[0] - size / 2, tie[1] - size / 2, tie[0] + size / 2, tie[1] + size / 2)
    top.rect(VIA3, strap[0] - VIA / 2, strap[1] - VIA / 2, strap[0] + VIA / 2, strap[1] + VIA / 2)
    top.wire(METAL4, [tie, (tie[0], strap[1]), strap], 0.40)
    return top.cell


def main():
    folder = output_folder()
    cell = draw()
    write_gds(folder / "quatro10t.gds", cell.cell)

    array = gdstk.Cell("quatro10t_4x2")
    for row in range(ROWS):
        for column in range(COLUMNS):
            origin = (column * WIDTH, row * ROW_PITCH)
            array.add(gdstk.Reference(cell.cell, origin))
            # word lines and rails are labelled in the first column, bit lines and column rails in the first row
            labels = {"wl": f"wl{row}", "vdd": "vdd", "vss": "vss"} if column == 0 else {}
            if row == 0:
                labels.update({name: f"{name}{column}" for name in ("bl", "blb", "vddc")})
            for name, text in labels.items():
                layer, x, y = cell.ports[name][0]
                array.add(gdstk.Label(text, (origin[0] + x, origin[1] + y), layer=layer[0], texttype=layer[1]))
    write_gds(folder / "quatro10t_4x2.gds", cell.cell, array)

    print(f"cell_um = {WIDTH:.2f} x {HEIGHT:.2f}")
    print(f"array_um = {COLUMNS * WIDTH:.2f} x {(ROWS - 1) * ROW_PITCH + HEIGHT:.2f}")
    print(f"spacing_ad_um = {spacing(cell.drains, 'a', 'd'):.3f}")
    print(f"spacing_bc_um = {spacing(cell.drains, 'b', 'c'):.3f}")

    tile = assemble(sense_amp.draw().cell, sense_amp.HEIGHT)
    write_gds(folder / "tile.gds", tile, *tile.dependencies(True))
    print(f"tile_um = {COLUMNS * WIDTH:.2f} x {sense_amp.HEIGHT + column_io.HEIGHT + (ROWS - 1) * ROW_PITCH + HEIGHT:.2f}")


if __name__ == "__main__":
    main()
