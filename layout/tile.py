"""The tile: four rows by two columns of quatro10t over the slice's column periphery and sense amplifier."""
import gdstk

from draw import output_folder, write_gds
from quatro10t import HEIGHT, ROW_PITCH, WIDTH, draw, spacing

ROWS, COLUMNS = 4, 2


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


if __name__ == "__main__":
    main()
