import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import column_io  # noqa: E402

TOP_LINES = {"bl0": 0.60, "vddc0": 1.95, "blb0": 3.30, "bl1": 4.50, "vddc1": 5.85, "blb1": 7.20}
BOTTOM_LINES = {"dl": 3.20, "dlb": 4.60}
METALS = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0)}


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    subprocess.run([sys.executable, str(ROOT / "layout" / "column_io.py"), "--out", str(folder)],
                   capture_output=True, text=True, check=True)
    drawn = db.Layout()
    drawn.read(str(folder / "column_io.gds"))
    return drawn


def ports():
    text = (ROOT / "cells" / "column_io.sp").read_text()
    return set(re.search(r"^\.subckt column_io (.+)$", text, re.M).group(1).split())


def test_width_and_origin(layout):
    box = layout.cell("column_io").dbbox()
    assert (box.left, box.bottom) == pytest.approx((0.0, 0.0), abs=1e-6)
    assert box.width() == pytest.approx(column_io.WIDTH) == pytest.approx(7.80)
    assert box.height() == pytest.approx(column_io.HEIGHT)


def test_every_port_is_labelled_on_metal(layout):
    top = layout.cell("column_io")
    seen = set()
    for text_layer, metal_layer in METALS.items():
        metal = db.Region(top.begin_shapes_rec(layout.layer(*metal_layer)))
        for shape in top.shapes(layout.layer(*text_layer)).each():
            point = shape.text.trans.disp
            assert metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() > 0, shape.text.string
            seen.add(shape.text.string)
    assert ports() <= seen


def edge_lines(layout, y):
    """Centres and widths of the Metal2 shapes that cross the edge at y (um)."""
    top = layout.cell("column_io")
    metal = db.Region(top.begin_shapes_rec(layout.layer(10, 0))).merged()
    dbu = layout.dbu
    probe = db.Region(db.Box(0, round(y / dbu) - 1, round(column_io.WIDTH / dbu), round(y / dbu) + 1))
    return sorted((round(box.center().x * dbu, 3), round(box.width() * dbu, 3))
                  for box in (polygon.bbox() for polygon in (metal & probe).each()))


def test_metal2_meets_the_array_at_the_top(layout):
    lines = edge_lines(layout, column_io.HEIGHT)
    assert lines == sorted((x, 0.20) for x in TOP_LINES.values())


def test_data_lines_leave_at_the_bottom(layout):
    lines = edge_lines(layout, 0.0)
    assert lines == sorted((x, 0.20) for x in BOTTOM_LINES.values())
