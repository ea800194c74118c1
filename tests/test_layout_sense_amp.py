import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import sense_amp  # noqa: E402

METALS = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0)}


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    subprocess.run([sys.executable, str(ROOT / "layout" / "sense_amp.py"), "--out", str(folder)],
                   capture_output=True, text=True, check=True)
    drawn = db.Layout()
    drawn.read(str(folder / "sense_amp.gds"))
    return drawn


def metal(layout, layer):
    top = layout.cell("sense_amp")
    return db.Region(top.begin_shapes_rec(layout.layer(layer, 0))).merged()


def crossing(layout, layer, y):
    """Centres and widths of the shapes on a metal that cross the line at y (um)."""
    dbu = layout.dbu
    probe = db.Region(db.Box(0, round(y / dbu) - 1, round(sense_amp.WIDTH / dbu), round(y / dbu) + 1))
    return sorted((round(box.center().x * dbu, 3), round(box.width() * dbu, 3))
                  for box in (polygon.bbox() for polygon in (metal(layout, layer) & probe).each()))


def test_width_and_origin(layout):
    box = layout.cell("sense_amp").dbbox()
    assert (box.left, box.bottom) == pytest.approx((0.0, 0.0), abs=1e-6)
    assert (box.right, box.top) == pytest.approx((sense_amp.WIDTH, sense_amp.HEIGHT))


def test_every_port_is_labelled_on_metal(layout):
    top = layout.cell("sense_amp")
    seen = set()
    for text_layer, metal_layer in METALS.items():
        under = db.Region(top.begin_shapes_rec(layout.layer(*metal_layer)))
        for shape in top.shapes(layout.layer(*text_layer)).each():
            point = shape.text.trans.disp
            assert under.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() > 0, shape.text.string
            seen.add(shape.text.string)
    schematic = (ROOT / "cells" / "sense_amp.sp").read_text()
    assert seen == set(re.search(r"^\.subckt sense_amp (.+)$", schematic, re.M).group(1).split())


def test_data_lines_enter_at_the_top_where_the_column_periphery_leaves_them(layout):
    assert crossing(layout, 10, sense_amp.HEIGHT) == [(3.20, 0.20), (4.60, 0.20)]


def test_top_rail_abuts_the_column_periphery(layout):
    assert crossing(layout, 8, sense_amp.HEIGHT - 0.01) == [(sense_amp.WIDTH / 2, sense_amp.WIDTH)]
    assert crossing(layout, 8, sense_amp.HEIGHT - 0.39) == [(sense_amp.WIDTH / 2, sense_amp.WIDTH)]


def test_sense_enable_crosses_the_whole_slice(layout):
    assert (sense_amp.WIDTH / 2, sense_amp.WIDTH) in crossing(layout, 30, sense_amp.SE_Y)
